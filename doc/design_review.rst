..  ============================================================================
..  design_review.rst    Findings of the plan's review and their cover
..  ============================================================================

=======================================
tresd design review, findings and cover
=======================================

1. Scope
========

This document carries the eighteen findings of "Design review of the tresd plan", sections 1 to 3, into the project, together with the findings made while the expander was built. Each row gives the failing case, its severity, the fix or the reason for none, and the test or sign-off run that covers it. A cover that is not built yet says so and names the issue that builds it.

Figures named "after extraction" come from the expander bench in the sign-off run of ``make test`` on the default design. Figures named "on the schematic" come from local ngspice runs on the schematic netlist, which CI does not repeat.

2. Findings
===========

The findings are listed below in the review's order.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The cross-coupled GM1 of the reference's equation 11 gives twice the cutoff of equation 21, so the default design lands at +100 % of tresd's prediction.
     - high
     - GM1 is a pfet pair with I_B in each device, and tresd uses the one equation w_c = gm1 / (k C) with the gm of the cell drawn.
     - Partly built. tresd/tests/loop.test holds fc_tt within 2 % of the ideal-element loop deck tests/cases/ideal_loop.sp at tt, with the square law and with the measured law, and a prediction at half the cutoff fails it. The loop reads 199.97 kHz against tresd's 200.01 kHz with 0.3 pF on GM2's node (doc/loop_study.md). The response bench at tt comes with the top cell.
   * - R2
     - A two-point fit at W = L = 4 um predicts the gm of GM1 10 % to 19 % high at the W/L that headroom forces, which moves slow_hot past the cutoff bar.
     - high
     - The kit generator fits the effective beta = gm^2 / (2 I_D), the threshold, V_GS and the body transconductance of every device role at its length, drain voltage and body bias, over a current sweep at tt and at every locked corner. tresd interpolates at each device's own density.
     - Built. Every role is fitted at its width in the default design. The kit test compares the table's gm with a one-device ngspice operating point off the fitted grid, within 2 % (pair_p at tt, pair_n at slow_cold, shift_p at slow_cold, follow_n at fast_hot). The tresd prediction test holds the expander's f'(0) within 3 % of ngspice at tt and slow_cold. The gate capacitance on the capacitor node is counted once GM1 and GM2 are built.
   * - R3
     - At slow_cold, 3.0 V and I_B = 10 uA, GM1 at W/L = 4 with its well at vdd leaves 0.985 V for the capacitor node against the expander's 1.009 V gate drive.
     - high
     - GM1 sits in its own n-well tied to the common source, and tresd checks headroom with V_SG at the drawn body bias and the lowest supply.
     - Partly built. tresd checks the saturation of every device of the expander and the headroom of the capacitor node at the lowest supply at every corner, and stops 5 mV below the need. The transconductor's DC bench at slow_cold and 10 uA, the tuning bench and the tresd case with the well at vdd come with the transconductor.
   * - R4
     - A distortion bench that probes the expander pair by device name reads nothing on the extracted netlist, which voids every THD run and the level-shift fault.
     - high
     - The input peak is four times the nominal standby from tresd's parameter file. The standby is read only at the expander's pins by its DC bench.
     - Partly built. The expander DC bench reads the standby at the fb pin on the extracted netlist and probes no device by name. The distortion bench comes with the distortion rows.
   * - R5
     - Halving the expander's level-shift width moves its standby against GM2's, yet the ideal loop keeps THD at -43 dB to -55 dB, so row thd cannot be failed by this fault.
     - high
     - None in the design, which is not weakened. The expander's level-shift pair XM3 and XM4 has the roles shift_n and shift_p of its own, apart from the standby reference diodes and from GM2. A second fault entry holds the same patch against cutoff_typical.
     - Partly built. benches/loop_study.tcl sweeps the standby ratio from 0.001 to 9 in the ideal loop on the square law and on the measured law at tt, and doc/loop_study.md holds the table. In the loop as drawn GM2 takes I_in alone, so a standby ratio bends the static transfer f_r(f^-1(I_in)) rather than moving the cutoff. The square law gives -40.6 dB at 0.53 and no distortion from 1 upwards, and the measured law gives -21.7 dB at 0.53 and passes -30 dB only from 0.8 to 1.6. The two fault entries come with the distortion rows. The separate roles exist and a tresd test holds them apart.
   * - R6
     - With the real gm1 at W/L = 4, 100 kHz needs kC = 44 pF, which passes the area limit or, at 10 pF, drives the supply to 35 to 38 uA.
     - medium
     - tresd chooses GM1's W/L and k together against the supply and area limits, prints both estimates and refuses a design that passes either. The default design is 200 kHz with 10 pF.
     - Partly built. tresd refuses a standby whose expander current passes 40 uA, with cases just inside and just past it. The full estimates come with GM1 and GM2.
   * - R7
     - A single supply value passes a check fixed at 3.0 V, and a reversed tuning range checks headroom at the wrong end.
     - medium
     - --vdd and --tuning take MIN:MAX ranges. A reversed or empty range stops tresd, and headroom is checked at the low end of the supply.
     - Built. The tresd case file holds a single value, both orders of each range, an empty range, a supply below the stacks' need, and the need itself, each with its outcome. No case writes a file when it stops.
   * - R8
     - ngspice rejects .noise on a current, which voids the noise run and the dynamic range.
     - low
     - The load current is sensed by a 1 ohm CCVS and .noise runs on its node.
     - Not built yet. The noise bench comes with the distortion rows.
   * - R9
     - At fast_cold the pfet GM1 at L = 1 um moves the cutoff +37.5 % with an exact prediction, so a typical error of +5 % passes the 40 % bar.
     - high
     - GM1 is drawn at L = 2 um or longer, and tresd's typical error is held inside the asymmetric window that its chosen size leaves.
     - Not built yet. The window test and the response bench on the schematic at fast_cold and slow_hot come with GM1 and the top cell.
   * - R10
     - With the level shift and its diodes at the pair's W/L, M4 cuts off near -3.7 I_SB, M3 then pins vin, and the largest f' over +-8 I_SB is 115 to 247 times f'(0).
     - high
     - XM3 with XM7 and XM4 with XM8 are drawn at a tenth of their pair's W/L and 16 um long. tresd holds both pairs of roles at that ratio and checks their headroom.
     - Built. The project row expander_slope_ratio holds the largest f' over +-8 I_SB at 8 times f'(0) or less at every corner after extraction, where it reads 6.24 to 6.78. A tresd test holds the ratio of the four roles at a tenth.
   * - R11
     - A level shift at a sixteenth of the pair's W/L starves the pfet reference at slow_cold and 3.0 V, and the standby then follows the supply.
     - high
     - tresd checks every device that is not a diode for saturation at the lowest supply, XPS, XPT1, XPT2, XNS, XNB1, XNB2, XNF and the stack XM6, XM8 and XNS included, with 2 I / gm at the standby current as the saturation voltage. A design that fails is refused with the device, its role and the corner named.
     - Built. tresd cases 5 mV under the need stop and name XNS at slow_cold, and the need itself passes. The expander bench prints the least margin with the current sources counted at every corner after extraction, 134.7 mV at slow_cold (XNS). See also P1.
   * - R12
     - tresd refuses the rebuild of the level-shift fault, whose halved widths fail the headroom check.
     - high
     - The fault's patch halves the widths where tresd writes them, after its checks. tresd refuses a level-shift width under 0.84 um, so that the halved device stays at 0.42 um or more.
     - Partly built. tresd cases at 0.83 um stop and at 0.84 um pass, for both level-shift roles and from the command line. The fault entries come with the distortion rows.
   * - R13
     - A GM2 that copies only the output pair misses the level shift's share of f'(v) and moves the slow_cold cutoff by about -44 %.
     - high
     - GM2 is a scaled replica of the whole expander, its roles derived from the expander's and kept apart from them.
     - Not built yet. GM2 and the DC bench that bounds the ratio of gm2 to f'(v) come with the transconductor and the transresistor. The expander's level-shift roles are its own today, and a tresd test holds them apart.
   * - R14
     - The fault figures of the plan no longer hold once the level shift is long, because the halved expander runs in weak inversion.
     - medium
     - The ideal-loop sweep is driven by the expander's measured f(v) table and taken down to a standby ratio of 0.001.
     - Partly built. benches/expander_law.tcl writes the transfer of the extracted expander at tt and the four extreme corners into benches/expander_law.tsv, which the rebuilt check holds equal to a fresh run. With XM3 and XM4 halved, the expander bench on the schematic reads a standby of 81 nA and 86 nA (n and p halves) and f'(0) of 2.83 uS at tt, and 70 nA, 74 nA and 3.15 uS at slow_cold and 3.0 V. Unfaulted it reads 1017 nA, 1047 nA and 25.3 uS, and 990 nA, 1021 nA and 31.6 uS. The faulted slope ratio is 66 and 73, far past the expander_slope_ratio row. benches/loop_study.tcl drives the ideal loop with this table, interpolated by cubic Hermite and continued past +-10 I_SB as the square law that meets each end row, down to a standby ratio of 0.001 (doc/loop_study.md). From a ratio of 0.3 downwards the law's argument passes the table's rows.
   * - R15
     - With the capacitor on vin, the capacitor node carries the level-shift currents, and the loop's THD reaches 2.33 % at slow_cold with the long level shift.
     - high
     - The expander takes the capacitor voltage at the gate of its own nfet follower XMF, whose source is vin, over the sink XNF mirrored from XM5.
     - Built. The project row expander_cap_current holds the current into vcap over +-8 I_SB at 1 nA or less at every corner after extraction, where it reads 0 nA, since the models give the gate no leakage.
   * - R16
     - An offset of GM1 reaches the input times f'(v), and 2 mV gives 4.4 % to 10.1 % of THD with the expander as first drawn.
     - high
     - The long level shift keeps f'(v) flat enough over +-4 I_SB. GM1 is drawn long and in common centroid, and its offset is printed by its cell bench.
     - Partly built. benches/loop_study.tcl sweeps the combined offset from -10 to +10 mV in the ideal loop on the measured law at each of its five corners (doc/loop_study.md), and benches/tests/loop_study.test holds THD under -30 dB at +-5 mV at each of them. GM1 and the thd_mismatch row come with the transconductor and the distortion rows.
   * - R17
     - The follower puts the capacitor node at 1.6 to 2.7 V, above a pfet pair's input range at 3.0 V.
     - high
     - GM1 takes its inputs at the followers' sources. vin stays a port of the expander for this, and tresd checks that the capacitor node leaves a pfet saturation voltage under the lowest supply.
     - Partly built. tresd's headroom holds vcap under vdd less a pfet saturation voltage at every corner, and a tresd test recomputes that entry from the fit. The capacitor node spans 1.59 V (fast_hot) to 2.53 V (slow_cold) over +-8 I_SB after extraction, in the law table. GM1's DC bench comes with the transconductor.
   * - R18
     - Two 4/4 followers with mirrored sinks differ by sigma = 3.4 mV, and with GM1's offset -10 mV gives 3.40 % of THD at slow_cold.
     - high
     - tresd sizes the follower and its sink at the pair's W/L and 16 um long, 25/16 at the default standby, so that each holds at least 16 by 16 um of gate.
     - Partly built. A mismatch run on the schematic, two follower and sink pairs with 60 fixed seeds, gave sigma = 0.64 mV and a worst of 1.49 mV at tt, and 0.63 mV at slow_cold. The same run with 4/4 devices gave 3.21 mV, which checks it against the review's 3.4 mV. A tresd test holds the gate area. In the ideal loop on the measured law, the worst THD within the 5 mV budget is -31.4 dB at slow_cold with -5 mV, and -10 mV gives -25.5 dB there, past -30 dB as benches/tests/loop_study.test expects (doc/loop_study.md). The common-centroid placement with GM2's copy and the slow_cold THD mismatch row come with the transconductor and the transresistor and with the distortion rows.

3. Findings of the expander build
=================================

The findings below were made while the long level shift and the follower were sized and drawn. Each was run on the schematic before the layout was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - P1
     - The plan's sizes, a tenth at a pair density of 2.5e-7 A/um (1.6/16 n and 4.0/16 p), need 3.025 V at slow_cold by tresd's check. On the schematic the standby there falls to 0.75 uA at 3.0 V.
     - high
     - The pairs run at 1.6e-7 A/um (6.25/4 n), with the level shift still at a tenth. This needs 2.878 V at slow_cold. A lower density lowers every V_GS but raises the slope ratio, which reached 8.24 at 1.25e-7 A/um.
     - tresd's headroom cases and the least margin printed by the expander bench after extraction.
   * - P2
     - The narrow level shift multiplies any difference between the current that XPT1 and XPT2 feed into gp and the two reference currents by gm1 / gm3, about 3.5. With XPT1 and XPT2 mirrored from ibias, XPS and XNS lose 2 % to 7 % at low V_DS, and the standby at slow_cold reads 0.75 uA at 3.0 V and 0.90 uA at 3.3 V.
     - high
     - XPT1 and XPT2 copy XM6 at its own V_SD, since gp sits one pfet V_SG under vdd, so that the level-shift pair carries what the reference branches carry.
     - The expander bench prints the standby of both halves and its error against tresd's value at every corner after extraction, -1.0 % to +3.4 %. The tresd prediction test holds the standby within 5 % of ngspice at tt and at slow_cold at 3.0 V.
   * - P3
     - A long pfet fitted at 4 um wide and used at 6.16 um wide gives a gm 2.5 % low, past the kit test's 2 %.
     - low
     - Every role is fitted at its width in the default design.
     - The kit test at shift_p, slow_cold, 0.7 uA, 6.16/16.
   * - P4
     - The largest slope over +-8 I_SB sits at the -8 I_SB end, where f' is about 6.5 times f'(0) and 4.3 times f' at +8 I_SB. The bench's interior maximum misses that end.
     - medium
     - The bench takes the largest of the interior maximum and both ends.
     - The bench test on behavioural laws steepest at either end and inside the range, worked in Tcl.
   * - P5
     - The narrow level shift multiplies the mismatch of the bias chain as it does the systematic error of P2. On 30 fixed mismatch samples after extraction at tt, the standby spreads by 7.8 % (sigma over mean) and the slope ratio runs from 5.04 to 7.68. A local run of 30 seeds on the schematic gave slope ratios up to 8.79 at tt (1 of 30 past 8) and up to 9.92 at slow_cold and 3.0 V (4 of 30 past 8).
     - medium
     - None yet. A 1 mV offset put on each gate in turn at tt names XPB, XPS, XM5, XNS, XM6, XPT1 and XPT2 as the largest contributors to the slope ratio, all 4 um long. Halving their offset takes four times their gate area, in the expander and again in GM2's replica, against the area row. The thd_mismatch rows at tt and at slow_cold decide whether the filter needs it, since the loop divides by GM2's replica of the same law.
     - The stretch rows expander_slope_ratio_mismatch and expander_standby_mismatch print both figures on 30 samples at tt in every sign-off run.

4. Expander design notes
========================

The expander is built as a class-AB pair XM1 and XM2 whose gates are held apart by the level-shift pair XM3 and XM4. The nfet follower XMF drives vin from the capacitor port vcap, over its sink XNF. Two translinear loops set the standby. The nfet loop runs through XM1 and XM3 against the reference diodes XM5 and XM7, and the pfet loop runs through XM2 and XM4 against XM6 and XM8. The floating pair carries twice the reference current, fed by XPT1 and XPT2, which copy XM6, and drained by XNB1 and XNB2, which copy XM5.

The level-shift pair shares a fixed current. In the square law the square roots of the two output currents then lie on a circle, whose radius grows with the ratio of the level shift's overdrive to the pair's. With the level shift at the pair's W/L, M4 cuts off near -3.7 I_SB and vin is pinned. At a tenth of the pair's W/L, the steep part of f(v) lies past -12 I_SB, where f' is 15.9 times f'(0) at slow_cold and 3.0 V on the schematic, and 34.5 times at -16 I_SB. This, not moderate inversion, is what made the negative side of the first drawn cell steep.

Within +-8 I_SB the law is still asymmetric. After extraction at tt, f' reads 160.6, 70.2, 25.3, 27.5 and 37.8 uS at -8, -4, 0, +4 and +8 I_SB. The source of XM3 moves with vin over a body at vss, so gp moves (gm3 + gmb3) / gm4 volts for each volt at vin, and the follower passes gm / (gm + gmb) of the capacitor's swing to vin. tresd counts both terms in f'(0), which lands within 2 % of the bench at every corner.
