..  ============================================================================
..  design_review.rst    Findings of the plan's review and their cover
..  ============================================================================

=======================================
tresd design review, findings and cover
=======================================

1. Scope
========

This document carries the findings R1 to R27 of "Design review of the tresd plan", sections 1 to 3, 5 and 6, into the project, together with the findings made while the expander, the transconductor GM1, the transresistor GM2, the top cell srd_lpf1 and the shared reference chain were built. Each row gives the failing case, its severity, the fix or the reason for none, and the test or sign-off run that covers it. A cover that is not built yet says so and names the bench that will build it. Sections 17 and 18 carry the findings R28 to R32 of section 7 of that review, on the range of specifications, and the findings made while tresd's tail ratio was built. Sections 19 and 20 carry the findings R33, R34 and R37 of section 8, on area, and the findings made while the holding gates moved under the MIM array, with P41 on the DC gain at slow_cold.

Figures named "after extraction" in R1 to R18 and P1 to P13 come from the sign-off run of ``make signoff`` on the default design at commit f0e117c, which tied the expander's output copy to vdd in the top layout. Figures named "after extraction" in R19 to R27 and in sections 9 and 10 come from the run of ``make signoff`` at commit 322aa50, with one reference chain and all four of its nodes held. Figures named "after extraction" in R19, R20, R25, R26 as now written and in sections 11 and 12 come from the run of ``make signoff`` at commit 0855192, with the level-shift feed on its own diodes and GM1 resized. Figures named "after extraction" in R6 and R23 as now written and in sections 13 and 14 come from the run of ``make signoff`` at commit a568646, with tresd counting the layout's wiring and GM1's extracted delay, and the start-up figures from ``make startup`` on that run. Figures named "after extraction" in R4, R5, R8, R12, R14, R16, R18 and R22 as now written and in sections 15 and 16 come from the run of ``make signoff`` at commit 078a52d, with the distortion, noise and range benches and the level-shift fault added. Figures named "on the schematic" come from local ngspice runs on the schematic netlist, which CI does not repeat.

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
     - GM1 is a pfet pair with I_B in each device, and tresd uses the one equation w_c = g_f gm1 / (k C) with the gm1 of the pair drawn, the follower gain g_f, k = 1 (see P7) and C the MIM with the followers' gates and GM1's drains.
     - Built. A tresd test holds fc_tt within 2 % of the ideal-element loop deck tests/cases/ideal_loop.sp at tt, with the square law and with the measured law, and a prediction at half the cutoff fails it. The loop reads 199.99 kHz against tresd's 200.01 kHz with 0.3 pF on GM2's node ("Ideal loop study", section 3). A second tresd test closes the three schematics into the loop with an ideal 10 pF and holds its cutoff inside tresd's window (see P6). The response bench reads 196.04 kHz at tt after extraction, -1.99 % against tresd's 200.01 kHz, in the row cutoff_typical. A bench test holds its cutoff search within 0.1 % of a first-order stand-in of known pole and gain.
   * - R2
     - A two-point fit at W = L = 4 um predicts the gm of GM1 10 % to 19 % high at the W/L that headroom forces, which moves slow_hot past the cutoff bar.
     - high
     - The kit generator fits the effective beta = gm^2 / (2 I_D), the threshold, V_GS and the body transconductance of every device role at its length, drain voltage and body bias, over a current sweep at tt and at every locked corner. tresd interpolates at each device's own density.
     - Built. Every role is fitted at its width in the default design. The kit test compares the table's gm with a one-device ngspice operating point off the fitted grid, within 2 % (pair_p at tt, pair_n at slow_cold, shift_p at slow_cold, follow_n at fast_hot). The tresd prediction test holds the expander's f'(0) within 3 % of ngspice at tt and slow_cold, and GM1's gm1 at 1 uA within 3 % of a one-pfet run at tt. The project row transconductor_gm_error holds gm1 at 1 uA within 3 % of tresd at tt after extraction, where it reads +0.88 %, and stretch rows print -2.0 % (slow_cold) to +2.3 % (fast_cold) at the other corners, -3.3 % to +3.8 % at 100 nA and -0.8 % to +1.2 % at 10 uA. tresd counts the followers' gates on the capacitor node at 0.75 fF per um2 of gate, and a tresd test holds that within 15 % of an AC run.
   * - R3
     - At slow_cold, 3.0 V and I_B = 10 uA, GM1 at W/L = 4 with its well at vdd leaves 0.985 V for the capacitor node against the expander's 1.009 V gate drive.
     - high
     - GM1 sits in its own n-well tied to the common source, and tresd checks headroom with V_SG at the drawn body bias and the lowest supply.
     - Built. tresd checks every device of the three cells that is not a diode at the lowest supply and every corner, GM1 at the top of the tuning range with its inputs and output over their spans, and stops 5 mV below the need. The project row transconductor_margin holds GM1's least margin at 10 uA, inputs at 0.6 and 1.25 V and output at 1.6 and 2.7 V, at zero or more at every corner after extraction, where it reads 88.2 mV (slow_hot) to 444.4 mV. The tresd case at 14 uA and 2.9 V passes with the well at the source and stops with it at vdd, naming XT1 at slow_cold. The tuning bench comes with the tuning row.
   * - R4
     - A distortion bench that probes the expander pair by device name reads nothing on the extracted netlist, which voids every THD run and the level-shift fault.
     - high
     - The input peak is four times the nominal standby from tresd's parameter file. The standby is read only at the expander's pins by its DC bench.
     - Built. The expander DC bench reads the standby at its out pin, held at vdd and then at vss (see R27), on the extracted netlist and probes no device by name. The distortion bench finds the cutoff by AC, drives a sine of four times isb from tresd's parameter file at a tenth of that cutoff for 12 periods at 400 steps a period, and measures THD over harmonics 2 to 9 on the last 4 periods with the measure of benches/thd.tcl. It names no device. After extraction the row thd reads -37.49 dB at worst (slow_cold) and -56.73 dB at tt. A bench test holds the THD of a stand-in with a known square term within 0.05 dB of the hand figure, and a test with twice the standby in the parameter file reads twice the drive.
   * - R5
     - Halving the expander's level-shift width moves its standby against GM2's, yet the ideal loop keeps THD at -43 dB to -55 dB, so row thd cannot be failed by this fault.
     - high
     - None in the design, which is not weakened. The expander's level-shift pair XM3 and XM4 has the roles shift_n and shift_p of its own, apart from the standby reference diodes and from GM2. A second fault entry holds the same patch against cutoff_typical.
     - Built. benches/loop_study.tcl sweeps the standby ratio from 0.001 to 9 in the ideal loop on the square law and on the measured law at tt, and "Ideal loop study", section 4, holds the table. In the loop as drawn GM2 takes I_in alone, so a standby ratio bends the static transfer f_r(f^-1(I_in)) rather than moving the cutoff. The square law gives -40.6 dB at 0.53 and no distortion from 1 upwards, and the measured law gives -21.7 dB at 0.53 and passes -30 dB only from 0.8 to 1.6. The separate roles exist and a tresd test holds them apart. The fault entry level_shift_half halves XM3 and XM4 of the expander, and the sign-off catches it in thd at every corner, -9.78 dB (slow_cold) to -10.13 dB (fast_hot) after extraction. The entry against cutoff_typical is withdrawn (see R22).
   * - R6
     - With the real gm1 at W/L = 4, 100 kHz needs kC = 44 pF, which passes the area limit or, at 10 pF, drives the supply to 35 to 38 uA.
     - medium
     - tresd prints the supply and area estimates beside the limits and refuses a design that passes either. k stays at 1 (see P7), so GM1's width alone reaches the cutoff. The default design is 200 kHz with 10 pF.
     - Built. tresd estimates 22 uA (10 I_SB for the expander, 5 I_SB for GM2, 5 I_B for GM1 and 2 I_SB for srd_bias) and 48,710 um2. tresd cases stop at a standby of 1.057 uA and pass at 1.056 uA on the area, stop at 2.06 uA on the supply, and stop at 10.95 pF and pass at 10.9 pF with the cutoff scaled to keep k C. After extraction the supply bench reads 22.27 uA (slow_cold) to 23.37 uA (fast_slow) at I_B = 1 uA, 16.6 uA inside the limit, and 66.5 to 68.3 uA at I_B = 10 uA. A test holds the schematic at tt within 10 % of the sum of its 22 drawn branches, 17 I_SB and 5 I_B (22.86 uA against 22 uA, and 67.70 uA against 67 uA at 10 uA). The area row reads 46,113 um2.
   * - R7
     - A single supply value passes a check fixed at 3.0 V, and a reversed tuning range checks headroom at the wrong end.
     - medium
     - --vdd and --tuning take MIN:MAX ranges. A reversed or empty range stops tresd, and headroom is checked at the low end of the supply.
     - Built. The tresd case file holds a single value, both orders of each range, an empty range, a supply below the stacks' need, and the need itself, each with its outcome. No case writes a file when it stops.
   * - R8
     - ngspice rejects .noise on a current, which voids the noise run and the dynamic range.
     - low
     - The load current is sensed by a 1 ohm CCVS and .noise runs on its node.
     - Built. The noise bench senses the load's current with a 1 ohm CCVS and integrates the output noise from 10 Hz to 1 MHz. After extraction it reads 5.50 nA (slow_hot) to 6.43 nA (slow_cold), 6.04 nA at tt, so the stretch row output_noise misses its 1 nA at every corner (see P28). A bench test reads 4kT/R of a 1 kohm stand-in within 0.5 %. On the schematic at tt the channel noise of the expander's output pair reads 0.679 nA against 0.553 nA for 4kT (2/3) (gm_n + gm_p) with gm_n = 13.89 uS and gm_p = 13.74 uS, and a test holds that ratio within 0.75 to 1.6. The review names the output copy, which is not drawn (see R21), so the comparison takes the output pair XM1 and XM2.
   * - R9
     - At fast_cold the pfet GM1 at L = 1 um moves the cutoff +37.5 % with an exact prediction, so a typical error of +5 % passes the 40 % bar.
     - high
     - GM1 is drawn at L = 2 um or longer, and tresd's typical error is held inside the asymmetric window that its chosen size leaves.
     - Built. tresd prints the window that its predicted spread leaves, -16.8 % to +5.0 % for the default design, and a tresd test holds the cutoff of the three schematics closed into the loop at tt inside it (+3.4 %, see P6). GM1's pair is drawn 4 um long, not 2 um, for its offset (see P8). Before the layout was drawn, the response bench on the schematic of srd_lpf1 read +41.2 % at fast_cold and -26.8 % at slow_hot, with +3.5 % at tt. After extraction the row cutoff_corners reads +32.7 % at fast_cold and -30.2 % at slow_hot, inside +-40 % at every corner (see P13).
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
     - Built. tresd cases at 0.83 um stop and at 0.84 um pass, for both level-shift roles and from the command line. The patch of level_shift_half halves the widths of shift_n and shift_p in tresd size after the design is checked, to 1.25 and 3.21 um, and the copy rebuilds with ``make views`` from tresd onwards. The sign-off catches it in thd. The fault beta_double rebuilds the same way, and the sign-off catches it in cutoff_typical at -38.7 %.
   * - R13
     - A GM2 that copies only the output pair misses the level shift's share of f'(v) and moves the slow_cold cutoff by about -44 %.
     - high
     - GM2 is a scaled replica of the whole expander, its roles derived from the expander's and kept apart from them.
     - Built. GM2 is srd_transresistor, the expander's devices less XF1 and XF2 on roles of its own with the prefix ``replica_``, and tresd tests hold the roles apart. The project rows compressor_ratio_max and compressor_ratio_min hold gm2 / f'(v) over -8 to +8 I_SB, with GM2's node and the expander's capacitor port at one voltage, between 0.95 and 1.05 at every corner after extraction, where it reads 0.988 (slow_cold) to 1.006 (slow_cold).
   * - R14
     - The fault figures of the plan no longer hold once the level shift is long, because the halved expander runs in weak inversion.
     - medium
     - The ideal-loop sweep is driven by the expander's measured f(v) table and taken down to a standby ratio of 0.001.
     - Partly built. benches/expander_law.tcl writes the transfer of the extracted expander at tt and the four extreme corners into benches/expander_law.tsv, which the rebuilt check holds equal to a fresh run. With XM3 and XM4 halved, the expander bench on the schematic reads a standby of 81 nA and 86 nA (n and p halves) and f'(0) of 2.83 uS at tt, and 70 nA, 74 nA and 3.15 uS at slow_cold and 3.0 V. Unfaulted it reads 1017 nA, 1047 nA and 25.3 uS, and 990 nA, 1021 nA and 31.6 uS. The faulted slope ratio is 66 and 73, far past the expander_slope_ratio row. benches/loop_study.tcl drives the ideal loop with this table, interpolated by cubic Hermite and continued past +-10 I_SB as the square law that meets each end row, down to a standby ratio of 0.001 ("Ideal loop study", section 5). From a ratio of 0.3 downwards the law's argument passes the table's rows. After extraction the faulted filter reads -9.95 dB at tt and -9.78 to -10.13 dB over the corners, against -9.8 to -10.2 dB on the schematic in the plan, with its cutoff at 214.9 kHz at tt (199.0 kHz unfaulted) and its DC gain at -7.53 dB.
   * - R15
     - With the capacitor on vin, the capacitor node carries the level-shift currents, and the loop's THD reaches 2.33 % at slow_cold with the long level shift.
     - high
     - The expander takes the capacitor voltage at the gate of its own nfet follower XMF, whose source is vin, over the sink XNF mirrored from XM5.
     - Built. The project row expander_cap_current holds the current into vcap over +-8 I_SB at 1 nA or less at every corner after extraction, where it reads 0 nA, since the models give the gate no leakage.
   * - R16
     - An offset of GM1 reaches the input times f'(v), and 2 mV gives 4.4 % to 10.1 % of THD with the expander as first drawn.
     - high
     - The long level shift keeps f'(v) flat enough over +-4 I_SB. GM1 is drawn long and in common centroid, and its offset is printed by its cell bench.
     - Partly built. The ideal loop sweeps the combined offset from -10 to +10 mV on the measured law at each of its five corners ("Ideal loop study", section 5), and a bench test holds THD under -30 dB at +-5 mV at each of them. GM1 is drawn A B B A in one well and its cell bench prints its offset at every corner (-1.08 to +0.76 mV after extraction) and its spread on 30 samples at tt (sigma 2.56 mV, see P8). After extraction thd_mismatch reads -32.46 dB at worst on its 30 samples at tt (sample 24, DC gain -0.66 dB), 2.46 dB inside the limit, with a median of -43.19 dB.
   * - R17
     - The follower puts the capacitor node at 1.6 to 2.7 V, above a pfet pair's input range at 3.0 V.
     - high
     - GM1 takes its inputs at the followers' sources. vin stays a port of the expander for this, and tresd checks that the capacitor node leaves a pfet saturation voltage under the lowest supply.
     - Built. GM1 takes its inputs at the followers' sources vg and vxg and drives the capacitor from the mirror XPC and XPO. tresd checks XPO against the capacitor node's top, one follower V_GS over vin at +8 I_SB, and a tresd test recomputes that margin from the fit. The cell bench finds GM1's output within 5 % of I_B of its value at 2.1 V up to 2.78 V (slow_hot and fast_hot, 3.0 V) and 3.34 V (fast_cold, 3.6 V) at 10 uA after extraction.
   * - R18
     - Two 4/4 followers with mirrored sinks differ by sigma = 3.4 mV, and with GM1's offset -10 mV gives 3.40 % of THD at slow_cold.
     - high
     - tresd sizes the follower and its sink at the pair's W/L and 16 um long, 25/16 at the default standby, so that each holds at least 16 by 16 um of gate.
     - Partly built. A mismatch run on the schematic, two follower and sink pairs with 60 fixed seeds, gave sigma = 0.64 mV and a worst of 1.49 mV at tt, and 0.63 mV at slow_cold. The followers into GM1, XMG of the expander and of GM2, sit in the same row order, orientation and neighbours in both cells, and GM2's sink takes the expander's n5 (see P9). The stretch row follower_offset_mismatch prints their spread on 30 samples after extraction, sigma 0.61 mV. The placement is not common centroid across the two cells, and the models' mismatch does not see placement. In the ideal loop the worst THD within the 5 mV budget is -31.4 dB at slow_cold, 1.4 dB inside the limit, not the 6 dB that the plan gives. The project row thd_mismatch_slow_cold runs the distortion bench on 30 samples at slow_cold. After extraction it reads -31.93 dB at worst (sample 27) in the sign-off of commit 624d752 (see P27).
   * - R19
     - Each of the expander and GM2 set its standby with a reference chain of its own, which srd_bias fed through two copies of ibias. The DC gain is the ratio of the two cells' slopes, so it saw every device of both chains, and 30 samples after extraction at tt ran from -2.37 to +3.40 dB (sigma 1.36 dB), 15 outside 1 dB.
     - high
     - The chain XPB, XPS, XM7, XM5, XM6, XM8 and XNS stays in the expander and serves GM2 through the ports n5, bn, bp and p6. GM2 keeps only its signal path (XMF, XNF, XMG, XNG, XPT1, XPT2, XM3, XM4, XNB1, XNB2, XM1 and XM2), and srd_bias keeps one copy of ibias, XRE into XPB. The chain sits in the expander, beside the translinear partners of the expander's own pair and level shift, and the expander's bench and law table then still measure a whole cell. GM2's own pair and level shift lie two rows below it, across GM1's row, wherever the chain sits.
     - Built. After extraction the 30 samples at tt give a DC gain sigma of 0.243 dB, with the worst sample at -0.480 dB, so dc_gain_mismatch is met and leaves the pending list. tresd predicts 0.294 dB from the kit's mismatch fit and the sensitivity table (measured over predicted 0.83), and on the schematic the same seeds gave 0.246 dB, -0.400 to +0.429 dB. Before the change the samples ran from -1.11 to +1.50 dB (sigma 0.63 dB). The fix departs from the plan's units of the partner's W and L (see P18 and P19). ``make prediction`` holds the measured sigma against tresd's within a factor of 1.5 after every sign-off, and a tresd test holds that the committed table is of the present design.
   * - R20
     - GM1's offset has sigma 2.56 mV after extraction, 7.7 mV for 3 sigma against the 5 mV budget that it shares with the followers. Its four 8/8 loads give most of it.
     - high
     - The loads are 15/20, the output pfets 120/6 and the pair 19.10/8, each at the density of its plan entry (see P20). The tail takes twice its old density to hold the area.
     - Built. After extraction GM1's offset sigma is 1.19 mV on 30 samples and the followers' 0.65 mV, so the two give 4.06 mV as 3 sigma against the 5 mV budget. tresd predicts 1.47 and 0.62 mV, 4.77 mV together (measured over predicted 0.81 for GM1). The stretch row transconductor_offset_3sigma prints 4.48 mV about the mean. GM1's delay rose from 52.6 to 194.9 ns at tt and its least margin from 88.2 to 65.8 mV (slow_cold), both on the sign-off's rows. The THD rows, which this budget serves, are not built yet.
   * - R21
     - The expander's output copy XF1 and XF2 fed nothing in srd_lpf1. Tied to vdd, XF1 drew the nfet half's current from vdd, I_SB at standby and more with signal.
     - medium
     - The copy and the port fb are not drawn. The supply estimate drops its branch.
     - Built. A tresd test holds that the expander has no device XF1 or XF2 and no port fb, and LVS matches srd_expander with 19 devices. tresd's supply estimate at I_B = 1 uA falls from 24 uA to 20 uA (8 I_SB for the expander, 5 I_SB for GM2, 5 I_B for GM1 and 2 I_SB for srd_bias). The supply row comes with the supply bench.
   * - R22
     - The plan's entry level_shift_half_cutoff held the level-shift fault against cutoff_typical, which a standby ratio between the expander and GM2 cannot move.
     - medium
     - The entry is withdrawn. level_shift_half is held against row 4 alone.
     - Built. signoff/srd_lpf1.toml holds level_shift_half against spec:thd alone, and the sign-off catches it. The faulted filter's cutoff reads 214.9 kHz at tt against 199.0 kHz unfaulted, +8.0 %, which the withdrawn entry could not have failed at 20 %.
   * - R23
     - tresd leaves out about 0.6 pF of layout on the capacitor node and predicts GM1's delay about 19 % short, and the two omissions nearly cancel at tt.
     - medium
     - tresd counts the array's extracted wiring at 0.111 fF per um2 of plate and 80 fF of routes outside the array, 628 fF for the default design, and scales its model of GM1's delay by 1.112 to the extracted cell. It takes the loop as w_c exp(-s tau) / s, since GM1's phase follows a delay to the cutoff while its magnitude holds within 2 % (see P23). Both fits come from the extracted default design, and the inputs stay the cutoff, the tuning range, the capacitor, the supply and the standby current.
     - Built. ``make prediction`` holds tresd's wiring within 5 % of the sum over the capacitor node of the extracted top (628.6 fF against 628.3 fF) and its delay within 5 % of the transconductor bench at tt (195.2 ns against 194.9 ns). The stretch row cutoff_corner_error reads -0.50 % at tt and -3.46 % (slow_cold) to +1.08 % (fast_cold) against tresd's prediction at the same corner. cutoff_typical reads -0.50 % and cutoff_corners -27.6 % (slow_hot) to +32.7 % (fast_cold), 7.3 points inside the bar. With an exact prediction fast_cold stays inside 40 %, so the spread needs no change of the table.
   * - R24
     - Every bench adds CI time, and a 2-core machine must end within 60 minutes.
     - medium
     - ``.ci/run`` prints its own user and system CPU time, its children included, before the pending list. The budget is 100 minutes.
     - Built. The closing figures of each change name the time of its run.
   * - R25
     - A shared chain is a path around the integrator. GM2's level shift and mirrors hang their gates on bn, bp, p6 and n5, and with no decoupling the cutoff on the schematic read 264.1 kHz at tt and 373.7 kHz at fast_cold, against 208.7 and 285.7 kHz with 1 nF on every shared node.
     - high
     - srd_bias holds every shared node to its own rail with a 5 V gate. bn takes the nfet XDN and bp the pfet XDP, now 48/20 in 3 fingers (2.74 pF) and 96/20 in 6 fingers (5.47 pF), at 18 times GM2's level-shift gate on each node (see P14 and P22). n5 takes the nfet XHN, 48/20 in 3 fingers, 2.65 pF, and p6 the pfet XHP, 64/20 in 4 fingers, 2.43 pF, each putting its diode node's pole at five times the cutoff or lower (see P17). tresd counts all four in its area estimate. The chain stays at I_SB, since twice the current did worse (see P15).
     - Built. The cutoff lies within 1.4 % of its figure with 1 nF on every shared node at every corner, on the schematic and after extraction (section 10). After extraction cutoff_typical reads -0.8 % and cutoff_corners -29.1 % (slow_hot) to +34.1 % (fast_cold). Without the four gates the extracted cutoff would read +24.7 % at tt and +73.5 % at fast_cold. A tresd test holds each gate's capacitance within 5 % of an AC run at tresd's own bn, bp, n5 and p6 at tt (-1.3, +1.2, -0.1 and 0.0 %), and tests hold the gates' nets, their sizing rules and the inversion margin of XDN and XDP at slow_cold and 3.0 V.
   * - R26
     - Doubling W and L of XPT1, XPT2, XM3 and XM4 put them in other model bins than XM6, XM7 and XM8, and the standby rose 32 % at tt.
     - medium
     - No device grows by W and L alone. The feed XPT1 and XPT2 copies its own diode XPD at XPD's W and L, and XNB1 and XNB2 copy XND, and every translinear pair and mirror stays at one length.
     - Built. A tresd test holds XM1 with XM5, XM2 with XM6, XM3 with XM7, XM4 with XM8, XPB with XPS, XM6 with XPN, XPD with XPT1 and XPT2, XND with XNP, XNB1 and XNB2, and XM5 with XNS at one length each. After extraction the standby reads -4.42 % at tt and -3.41 to -5.32 % over the corners against tresd, since XPT1 and XPT2 run at a lower V_SD than XPD (see P21). The follower sinks XNF and XNG are 16 um long on XM5's 4 um gate. They only bias the followers, and both cells' sinks share that error.
   * - R27
     - Without the output copy the expander and compressor benches would lose their standby readout at fb.
     - low
     - The expander bench reads the nfet half with out held at vdd and the pfet half with out held at vss.
     - Built. After extraction expander_standby_n reads 0.990 to 1.034 uA and expander_standby_p 1.021 to 1.068 uA over the corners, 1.017 and 1.047 uA at tt, as read at fb before.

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
     - The narrow level shift multiplies the mismatch of the bias chain as it does the systematic error of P2. On 30 fixed mismatch samples after extraction at tt, the standby spreads by 8.0 % (sigma over mean) and the slope ratio runs from 5.70 to 8.20, 2 of 30 past 8, with the second follower of P6 drawn. Before it, the same samples gave 7.8 % and 5.04 to 7.68. A local run of 30 seeds on the schematic gave slope ratios up to 8.79 at tt (1 of 30 past 8) and up to 9.92 at slow_cold and 3.0 V (4 of 30 past 8).
     - medium
     - None yet. A 1 mV offset put on each gate in turn at tt names XPB, XPS, XM5, XNS, XM6, XPT1 and XPT2 as the largest contributors to the slope ratio, all 4 um long. Halving their offset takes four times their gate area, in the expander and again in GM2's replica, against the area row. The thd_mismatch rows at tt and at slow_cold decide whether the filter needs it, since the loop divides by GM2's replica of the same law.
     - The stretch rows expander_slope_ratio_mismatch and expander_standby_mismatch print both figures on 30 samples at tt in every sign-off run.

4. Findings of the transconductor and transresistor build
==========================================================

The findings below were made while GM1 and GM2 were sized, drawn and closed into the loop. The runs named "on the schematic" closed the three schematic netlists into the loop with an ideal capacitor of the MIM's value at its corner, with I_B = 1 uA, and are local runs that CI does not repeat.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - P6
     - With GM1's inputs at the expanders' vin, as the plan draws them, the loop on the schematic cut off at 235.2 kHz at tt against tresd's 200 kHz (+17.6 %) and at 321.7 kHz at fast_cold (+61 % against the typical prediction). Two lags raise it. The level shift's gp node loads vin above its pole, which delays vin by 6 degrees at 250 kHz, and GM1's mirrors delay its output by 3.5 degrees at 200 kHz. A lag of phi radians at the crossing raises a first-order loop's 3 dB point by about phi.
     - high
     - Each of the expander and GM2 gets a second follower XMG over its sink XNG, whose source (vg, vxg) feeds GM1 alone and lags 0.4 degrees. tresd adds the rise from GM1's mirror delay, tau = (tau_a + tau_b + tau_c) / 2 from the kit's gm and the gate area, by solving r^2 x^4 + (1 - 2 r) x^2 = 1 with r = w_c tau. On the schematic the loop then cuts off at 207.5 kHz at tt (+3.8 %), 281.7 kHz at fast_cold and 147.5 kHz at slow_hot. tresd's per-corner predictions are 200.0, 266.7 and 144.2 kHz.
     - The tresd test of the schematic loop at tt against the window, and GM1's cell bench, which prints its delay beside tresd's. Not fixed: fast_cold lands at +40.9 % of the typical prediction on the schematic, past the 40 % of cutoff_corners, because tresd still predicts 3.8 % low at tt and 5.6 % low at fast_cold. GM1's delay reads 52.7 ns on the schematic at tt against tresd's 45.6 ns, and 58.0 ns after extraction. tresd now counts the junctions on GM1's inner nodes too and predicts 48.5 ns, so the stretch row transconductor_delay_error reads +18.6 % to +21.6 % at every corner. The top cell's response bench passes cutoff_corners after extraction (see P13).
   * - P7
     - The plan writes GM2 as giving v_x = (I_in - I_out) / f'(v) with k set by a replica ratio. A replica of the whole expander does this as a diode-connected copy at node x fed by I_in, which settles at f_R^-1(I_in), so v_x - v equals (I_in - I_out) / f'(v) to first order only. A copy scaled by k then gives a DC gain of 1 / k.
     - high
     - k = 1, and GM1's width alone reaches the cutoff. tresd prints k with the supply and area estimates. The static transfer is f(f_R^-1(I_in)), so a standby ratio between the expander and GM2 bends it rather than moving the cutoff. The level-shift fault, near a ratio of 0.08, then gives about -8 dB in the ideal loop, and the DC gain follows the ratio of the two cells' f'(0).
     - "Ideal loop study", section 4, and the tresd test that k is 1. The DC gain rows are run with the response bench, and the fault entries come with the distortion rows.
   * - P8
     - GM1 with its pair 2 um long (halves 10.78/2, 43 um2 a side) gave an input offset of sigma 3.6 mV on 30 seeds of the schematic at tt, mean -1.35 mV and worst 7.7 mV, against a 3-sigma budget of 5 mV shared with the followers.
     - high
     - The pair is drawn 4 um long (halves 16.07/4 in the default design) with the output mirror 80/4 and the loads 8/8, which gave 2.1 mV on the schematic. The cost is spread. At 1 uA the pfet's gm moves +18 % and -19 % at fast_cold and slow_hot when 4 um long, against +13.6 % and -16.8 % when 2 um long, and tresd's window narrows to -16.8 % to +5.0 %.
     - The stretch row transconductor_offset_mismatch, sigma 2.56 mV on 30 samples after extraction with halves of 16.07 um (2.79 mV with halves of 16.38 um, and 2.44 mV with halves of 16.58 um, as tresd's delay model changed). Not met: 3 sigma is 7.7 mV, and in the ideal loop -5 mV gives -33.6 dB at tt and -31.4 dB at slow_cold. The thd_mismatch rows decide it.
   * - P9
     - With each cell's follower sink mirrored from its own XM5, the followers into GM1 differed by sigma 2.91 mV on 30 samples after extraction, five times the followers' own mismatch, because the two cells' bias chains differ by the spread of P5.
     - high
     - The expander's n5 is a port, and GM2's XNG takes its gate from it at the port sink.
     - The stretch row follower_offset_mismatch, sigma 0.61 mV on 30 samples after extraction.

5. Expander design notes
========================

The expander is built as a class-AB pair XM1 and XM2 whose gates are held apart by the level-shift pair XM3 and XM4. The nfet follower XMF drives vin from the capacitor port vcap, over its sink XNF. Two translinear loops set the standby. The nfet loop runs through XM1 and XM3 against the reference diodes XM5 and XM7, and the pfet loop runs through XM2 and XM4 against XM6 and XM8. The floating pair carries twice the reference current, fed by XPT1 and XPT2, which copy XM6, and drained by XNB1 and XNB2, which copy XM5. A second follower XMG over its sink XNG drives vg, which feeds GM1 alone (P6), and n5 leaves the cell for GM2's copy of XNG (P9).

The level-shift pair shares a fixed current. In the square law the square roots of the two output currents then lie on a circle, whose radius grows with the ratio of the level shift's overdrive to the pair's. With the level shift at the pair's W/L, M4 cuts off near -3.7 I_SB and vin is pinned. At a tenth of the pair's W/L, the steep part of f(v) lies past -12 I_SB, where f' is 15.9 times f'(0) at slow_cold and 3.0 V on the schematic, and 34.5 times at -16 I_SB. This, not moderate inversion, is what made the negative side of the first drawn cell steep.

Within +-8 I_SB the law is still asymmetric. After extraction at tt, f' reads 160.6, 70.2, 25.3, 27.5 and 37.8 uS at -8, -4, 0, +4 and +8 I_SB. The source of XM3 moves with vin over a body at vss, so gp moves (gm3 + gmb3) / gm4 volts for each volt at vin, and the follower passes gm / (gm + gmb) of the capacitor's swing to vin. tresd counts both terms in f'(0), which lands within 2 % of the bench at every corner.

6. Transconductor and transresistor design notes
================================================

GM1, srd_transconductor, is a pfet pair whose sides are each two halves, drawn A B B A in one n-well tied to the common source cs. The tail is two copies, XT1 and XT2, of the diode XTB on the itune pin, so it carries 2 I_B. The A side drives the nfet diode XNA, which XNC copies into the pfet diode XPC, and XPO copies that onto the output. The B side drives XNB, which XNO copies onto the output. The output current is the A side's less the B side's, sourced from vdd, so the capacitor node can rise to within one saturation voltage of vdd. inn takes the expander's vg and inp takes GM2's vxg.

GM2, srd_transresistor, is the expander without its output copy XF1 and XF2. Its capacitor port and its output are one node, vx, which the input current feeds. vx settles where the copy sinks that current, and vxg follows it into GM1. GM1 drives the capacitor until vg equals vxg, so the expander's capacitor voltage tracks vx through the MIM at w_c = g_f gm1 / C.

The sizes of the default design are listed below, from tresd's report. GM2's roles equal the expander's at k = 1.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Role
     - Devices
     - W (um)
     - L (um)
     - Fingers
   * - input_p
     - XIA1, XIA2, XIB1, XIB2
     - 16.07
     - 4
     - 1
   * - tail_p
     - XTB, XT1, XT2
     - 80
     - 4
     - 4
   * - output_p
     - XPC, XPO
     - 80
     - 4
     - 4
   * - load_n
     - XNA, XNB, XNC, XNO
     - 8
     - 8
     - 1


7. Findings of the top cell build
=================================

The findings below were made while srd_bias, srd_capacitor and srd_lpf1 were built. The response bench ran on the schematic netlist of srd_lpf1 at every corner before the layout was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - P10
     - With the expander's output copy fb left open in the top cell, its drain swings from rail to rail, and the Miller capacitance of XF1 and XF2 loads vin and gp. On the schematic the cutoff read 134.9 kHz at tt, -32.6 % against tresd. With fb held at a supply it read 218.3 kHz.
     - high
     - fb is tied to vdd in the top schematic and layout. XF1 then carries the nfet half's current from vdd, and XF2 sits at zero V_SD.
     - Superseded by R21. The copy is no longer drawn, and a tresd test holds that the expander has no fb port.
   * - P11
     - The first srd_bias copied itune through a pfet diode, a pfet copy, an nfet diode and an nfet copy into GM1's own diode. Each stage's drain voltage differs from its diode's, and on the schematic at tt GM1's tail carried 1.075 uA per side for 1 uA on the pin, +7.5 %. With that chain the cutoff read +9.2 % at tt on the schematic, past tresd's window.
     - high
     - itune meets GM1's diode XTB directly, and srd_bias mirrors the standby reference alone. With the chain removed the cutoff read +3.9 % at tt on the schematic. The standby copies XRE and XRR still carry 1.046 uA each on the schematic at tt, +4.6 %, which moves the expander and GM2 together.
     - A tresd test holds itune on GM1's tuning port. The tuning bench will read the tail over the range.
   * - P12
     - The top generator loaded the last run's srd_lpf1.mag from its search path and drew the new wiring over it. An old metal3 route of ibias then shorted the top's ibias to the expander's bias pin, which LVS found as a merged net.
     - high
     - The generator deletes the old .mag before it starts.
     - A layout test runs the top generator over a .mag that holds a stray metal3 square and checks that the square is gone. The test fails with the deletion taken out.
   * - P13
     - On the schematic the cutoff reads +3.5 % at tt and +41.2 % at fast_cold against tresd's typical prediction, so fast_cold fails cutoff_corners there. In a local AC run of the schematic loop at tt, with the pair then at 16.39 um, the loop's 3 dB point sat 9.1 % above g_f gm1 / C as measured in the same run, where tresd added 5.7 %. GM1's phase at 200 kHz equalled 49.7 ns of delay against tresd's 45.6 ns of that time, the follower into GM1 lagged 0.4 degrees and the capacitor node's admittance 0.26 degrees. These account for under half of the excess, and the rest is not explained.
     - medium
     - None in tresd yet. After extraction the capacitor node carries about 0.6 pF more than tresd counts, from the array's wiring and Magic's extraction of the MIM units, and the cutoff falls by 4.6 % to 6.0 % at every corner. The two omissions nearly cancel, so the rows pass by a balance of errors rather than by a model that covers both.
     - cutoff_typical reads -1.99 % and cutoff_corners +32.7 % (fast_cold) to -30.2 % (slow_hot) after extraction. The spread after extraction, fast_cold over tt, is 1.354. A tresd that counted the capacitance alone would move the typical error to about +3.5 % and fast_cold to about +41 %. One that counted both terms exactly would leave about 0 % and +35 %.

8. Top cell design notes
========================

As first drawn, srd_lpf1 held the five cells in three rows beside the capacitor. The expander ran along the top, GM2 along the bottom, and srd_bias and GM1 shared the middle row upside down, so that each shared a supply band with its neighbours. The MIM array stood to the right of all three rows, as it still does beside the four rows of section 10. vdd and vss run down the left edge on metal2 straps, and the reference pins leave there on metal4. The capacitor node runs on metal4 from the expander's vcap track and GM1's output straight onto the array's spine. GM1's inputs vg and vxg rise and fall as neighbouring metal3 columns 1 um apart, 37.0 and 48.3 um long with 31.8 and 30.0 fF of wiring.

srd_capacitor is six cap_mim_m3_1 units of 28.68 um square in three rows of two, the right column mirrored, for 10.001 pF at cap_nom. The units share one metal3 bottom plate on vss, so that the bottom plate's capacitance to the substrate lands on ground, and metal4 joins the top plates to vcap. tresd takes the fewest units that form an array with at most twice as many rows as columns, by a rule that the layout generator sources from tresd, so that a need of 5, 7, 10 or 17 units grows to 6, 8, 12 or 18. Before that rule, tresd wrote counts such as 5 that the generator refused.

srd_bias held the pfet diode XRP on ibias, its copy XRC into the nfet diode XRN, and the two nfet copies XRE and XRR that drew I_SB out of the expander's and GM2's own pfet diodes. With one reference chain XRR is gone (section 10). No loop of the filter holds itself at zero current while the reference pins are driven, so no start-up path is drawn. A local transient on the extracted netlist ramped vdd from 0 V in 20 us with each reference a 1 uA sink that falls to zero below 0.1 V on its pin. At tt, slow_cold and fast_hot the capacitor node settled at 2.08, 2.29 and 1.78 V and the supply current at 25.0, 24.4 and 24.9 uA. ``make startup`` now keeps that run at slow_cold and fast_hot (section 14).

The response bench holds iout at vdd / 2, draws both references from their pins and drives iin with an AC current. It reads the DC gain from the slope over a tenth of the standby and the cutoff 3 dB under the gain at 10 Hz. The table below gives its figures before the layout and after extraction, against tresd's 200.01 kHz.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Corner
     - Schematic (kHz)
     - Error (%)
     - Extracted (kHz)
     - Error (%)
     - tresd at the corner (kHz)
   * - tt
     - 207.05
     - +3.52
     - 196.04
     - -1.99
     - 200.01
   * - slow_hot
     - 146.48
     - -26.76
     - 139.59
     - -30.21
     - 144.21
   * - fast_cold
     - 282.46
     - +41.23
     - 265.44
     - +32.72
     - 266.66
   * - slow_cold
     - 209.89
     - +4.94
     - 199.73
     - -0.14
     - 211.42
   * - fast_hot
     - 188.87
     - -5.57
     - 177.66
     - -11.18
     - 181.47
   * - slow_fast
     - 204.45
     - +2.22
     - 193.55
     - -3.23
     - 199.05
   * - fast_slow
     - 209.68
     - +4.84
     - 198.55
     - -0.73
     - 200.97

9. Findings of the shared chain
===============================

The findings below were made while the reference chain was shared and its nodes decoupled. The response bench ran on the schematic netlist of srd_lpf1 before the layout was drawn, with the decoupling as ideal capacitors and then as the drawn 5 V gates.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - P14
     - Ideal capacitors from every shared node to its rail left the cutoff on the schematic at tt, against 208.69 kHz with 1 nF, at +26.5 % with none, +6.6 % with 2 pF and -3.9 % with 10 pF. The error changes sign, so a figure of 10 pF a node misses the 2 % bar from below. On bn and bp alone, with n5 and p6 left to their diodes, 5, 7, 8, 10, 12 and 20 pF gave +2.6, +1.1, +0.8, +0.4, +0.3 and +0.4 %, and 1 nF gave +1.6 % (fast_cold +1.8, +0.6, +0.4, +0.2, +0.1, +0.5 and +1.9 %).
     - high
     - bn and bp each take 27 times the larger of GM2's level-shift gates, 8.21 pF drawn. With n5 and p6 held by 1 nF, these gates leave -0.41 % at tt and -0.19 % at fast_cold on the schematic, so they hold bn and bp without help from an error of the other nodes. n5 and p6 take holds of their own (see P17).
     - The table of section 10 and the cutoff rows after extraction. The rule was run on the default design alone. Another standby or cutoff was not run.
   * - P15
     - A chain at k I_SB, its diodes k times wider at one length, lowers the shared nodes' impedance by about k. With no decoupling the cutoff at tt stood +12.8 %, +5.9 % and +2.9 % off at k = 2, 4 and 8, for 2, 6 and 14 uA more supply. With 10 pF on bn and bp alone, k = 2, 3 and 4 gave +1.7, +2.5 and +2.7 %, worse than +0.4 % at k = 1.
     - medium
     - The chain stays at I_SB.
     - The figures above, from ideal capacitors on the schematic at tt.
   * - P16
     - With the four gate capacitors srd_bias grew from 536 to 11,199 um2 and the top from 33,909 to 44,702 um2. tresd's area estimate of 46,900 um2 passes the limit above 11.9 pF with the cutoff scaled to keep k C, where the hold of p6 takes a fifth finger, and above a standby of 1.12 uA. Before the change these bounds were 29.1 pF and 1.84 uA, the latter set by the supply. The estimate overstates the drawn top by 4.9 %, most of it in srd_transconductor (6,891 against 4,718 um2).
     - medium
     - None in this change. The decoupling of bn and bp scales with GM2's level shift, and the holds of n5 and p6 with the diodes' conductance over the cutoff.
     - tresd cases at 11.9 and 11.95 pF and at 1.12 and 1.13 uA, and the area row.
   * - P17
     - With bn and bp held and n5 and p6 left to their diodes, the extracted cutoff stood +2.1 % to +2.7 % above its figure with 1 nF on every shared node, at every corner (+2.3 % at tt, +2.1 % at fast_cold), past the 2 % bar. On the schematic it had stood +0.3 % to +1.2 %. The extraction adds wiring capacitance from n5 to GM2's vx, gp, vxg and vxs (9.4, 7.9, 6.4 and 4.9 fF inside GM2) and to vcap and vin in the expander, and from p6 to gp.
     - high
     - XHN holds n5 and XHP holds p6, each sized to put its diode node's pole at five times the cutoff or lower. On the extracted netlist 2, 3 and 4 pF on both nodes left at most +1.7, +0.7 and -1.4 %, 3 pF on p6 alone +1.2 %, and 8 pF on both, whose pole falls near the cutoff, -3.6 %. XHP sits at V_SG of about 1.1 V in moderate inversion and gives 1.90 fF/um2, so tresd counts each hold at its own density.
     - The table of section 10, and the tresd test of the four gates against an AC run.

10. Shared chain design notes
=============================

The expander holds the reference chain. XPB takes I_SB from srd_bias's copy XRE, XPS feeds the nfet stack XM7 and XM5, and XNS feeds the pfet stack XM8 and XM6. GM2's level-shift feed XPT1 and XPT2 copies XM6 at p6, its sinks XNB1, XNB2, XNF and XNG copy XM5 at n5, and its level shift XM3 and XM4 takes its gates from bn and bp. srd_bias draws on top of the expander, upside down so that their vdd rails meet, and its four gate capacitors run along both rows and over the MIM array's column, which sits lowered beneath it. The top is 281.78 by 158.64 um, 44,702 um2, against tresd's estimate of 46,900 um2.

The table below gives the cutoff on the schematic before the layout was drawn and after extraction, each with no gate capacitor, with the four drawn gates, and with 1 nF on each of bn, n5, bp and p6 in their place. The runs without the gates and with 1 nF reuse the sign-off's decks with the netlist changed, and are local runs. tresd predicts 200.01 kHz at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Schematic, none (kHz)
     - Schematic, drawn (kHz)
     - Schematic, 1 nF (kHz)
     - Extracted, none (kHz)
     - Extracted, drawn (kHz)
     - Extracted, 1 nF (kHz)
     - Drawn against 1 nF, schematic and extracted (%)
   * - tt
     - 264.10
     - 207.12
     - 208.69
     - 249.34
     - 198.43
     - 197.79
     - -0.75, +0.32
   * - slow_hot
     - 178.35
     - 147.16
     - 147.12
     - 170.67
     - 141.74
     - 140.28
     - +0.03, +1.04
   * - fast_cold
     - 373.73
     - 281.71
     - 285.68
     - 347.10
     - 268.13
     - 268.79
     - -1.39, -0.25
   * - slow_cold
     - 259.67
     - 210.62
     - 211.66
     - 247.32
     - 202.44
     - 201.64
     - -0.49, +0.40
   * - fast_hot
     - 244.55
     - 188.65
     - 190.31
     - 229.04
     - 179.79
     - 179.17
     - -0.87, +0.35
   * - slow_fast
     - 263.55
     - 204.59
     - 206.21
     - 248.36
     - 196.06
     - 195.42
     - -0.79, +0.33
   * - fast_slow
     - 264.91
     - 209.70
     - 211.23
     - 250.49
     - 200.84
     - 200.21
     - -0.72, +0.31

After extraction the errors against tresd's typical prediction are -0.79 % (tt), -29.13 % (slow_hot), +34.06 % (fast_cold), +1.22 % (slow_cold), -10.11 % (fast_hot), -1.97 % (slow_fast) and +0.42 % (fast_slow). The DC gain reads -0.089 dB (fast_hot) to +0.148 dB (slow_cold) at the corners. With only bn and bp held, the first drawn shared chain read 202.40 kHz at tt and 274.49 kHz at fast_cold after extraction (see P17).

11. Findings of the matching change
===================================

The findings below were made while the signal path and GM1 were sized for matching. Each schematic figure comes from 30 fixed seeds of the sign-off's response or cell bench, run locally with the netlist changed.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - P18
     - The plan grows XPT1 and XPT2 as series and parallel units of XM6's 16.04/4. With the kit's fit (12.3 mV um for mirror_p) and the sensitivities of the shared chain, 0.3 dB needs 16 units a device, about 4,100 um2 of gate over both cells. Drawn in the two-row cells, each unit 4 fingers wide, this lengthens the expander's and GM2's rows by about 180 um each, past the area limit.
     - high
     - XPT1 and XPT2 copy a long pfet diode XPD of the chain, 4/20 in strong inversion, at a fifth of the gm / I_D of a copy of XM6, and XNB1 and XNB2 copy a long nfet diode XND, 5/20. XPN feeds XND from p6, and XNP feeds XPD from nd. Both diodes are shared by the two cells and drop out of the DC gain.
     - On the schematic the DC-gain sigma fell from 0.671 dB to 0.344 dB with XPT1 and XPT2 alone on XPD, to 0.274 dB with XNB1 and XNB2 on XND, and to 0.246 dB with GM1 resized. With 2/16, 4/16, 4/20 and 6/20 devices it read 0.360, 0.362, 0.344 and 0.275 dB, as the offset of a device in strong inversion falls with its length alone. The kit's models stop at 20 um, and 4/32 failed to run.
   * - P19
     - With XPD fed from n5 through a copy of XM5 and XND from p6, the cutoff on the schematic rose from 206.4 to 214.2 kHz at tt and from 280.6 to 296.5 kHz at fast_cold, which would put fast_cold past +40 % after extraction. 1 pF on pf and nd raised it further to 216.4 kHz, and 10 pF left 212.8 kHz. Each cell on diodes of its own gave 211.9 kHz and a DC-gain sigma of 0.942 dB.
     - high
     - Both diodes take their current from p6, XND through XPN and XPD through XNP, which gave 199.4 kHz at tt and 271.5 kHz at fast_cold with the same sigma (0.276 dB). pf and nd are not held.
     - cutoff_typical and cutoff_corners after extraction, -1.39 % at tt and +31.3 % at worst. On the schematic the drawn filter now reads 4.6 % under its figure with 1 nF on all six chain nodes at tt and 5.8 % under at fast_cold, where P14 had held it within 2 %. The cause of the coupling through pf and nd was not traced further.
   * - P20
     - With the feed fixed, GM1's offset sigma of 2.13 mV on the schematic gave 3 sigma of 6.6 mV with the followers, and the kit's fit put the output pfets first (1.39 of 2.83 mV2 predicted).
     - high
     - The pair runs at 8 um, the loads at 15/20 and the output pfets at 120/6, each at the density of its plan entry. Pair at 8 um and loads at 8/16 gave 1.37 mV on the schematic and stopped tresd's headroom check by 81 mV at fast_hot, and loads at 12/16 with the output pfets at 80/4 gave 1.45 mV on the schematic, for which a hand sum over the kit's fit gave 5.39 mV with the followers.
     - The transconductor bench's rows and transconductor_offset_3sigma after extraction, and tresd's predicted 4.77 mV against its 5 mV budget.
   * - P21
     - XPT1 and XPT2 sit at XM6's V_SG, about 1.1 V, while XPD sits at its own V_SG of about 1.7 V. The feed runs short and the standby reads -4.4 % at tt, -5.3 % at fast_cold. tresd's slope f'(0) at tt then reads 4.6 % over ngspice, past the 3 % of its test.
     - medium
     - None in this change. tresd does not model the feed's V_DS.
     - The standby rows after extraction, and the tresd test prediction-slope-tt, kept as a listed miss under the knownBug constraint. The stretch row expander_slope_ratio_mismatch reads 8.64 at worst after extraction, 4 of 30 samples past its bound of 8, against 7.35 before.
   * - P22
     - With srd_bias at 27 times the larger level-shift gate on both bn and bp, tresd's area estimate of the resized design read 52,556 um2.
     - medium
     - Each of XDN and XDP takes 18 times GM2's level-shift gate on its own node. On the schematic this moved the cutoff by -0.9 % at tt and -1.4 % at fast_cold against 27 times the larger gate, and tresd's estimate fell to 48,660 um2.
     - The cutoff rows after extraction, and the tresd tests of the per-node rule with unequal gates in both orders.

12. Matching design notes
=========================

The kit's mismatch section varies vth0 alone for both 5 V devices, through delvto and AGAUSS over sqrt(l w mult), and its oxide-thickness line is commented out. The fit of ``make mismatch`` gives 8.2 to 8.6 mV um for the nfet roles and 11.9 to 13.0 mV um for the pfet roles over 1000 copies each, against the single 9.9 mV um of the plan's estimate. The offset rises with the current by up to 4.2 % at 1 uA against 25 nA.

The table below gives the figures of the matching budgets, predicted by tresd and measured after extraction.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tresd
     - After extraction
     - Budget
   * - DC-gain sigma at tt (dB)
     - 0.294
     - 0.243
     - 0.30
   * - GM1 offset sigma (mV)
     - 1.47
     - 1.19
     -
   * - followers' offset sigma (mV)
     - 0.62
     - 0.65
     -
   * - 3 sigma of both (mV)
     - 4.77
     - 4.06
     - 5.0

tresd does not enlarge devices to meet the budgets. It predicts both figures for the sizes of its plans and refuses a design past either, so the standby current of 957 nA and below now stops on the DC-gain sigma. The sensitivity table is of the default design, and another design is predicted with the default's figures at its own sizes, which was not checked against a run. The top is 46,113 um2 after the redraw, and tresd's estimate is 48,660 um2 with a supply estimate of 22 uA.

After the pair moved to 19.63/8 (see P23), the same rows read 0.368 dB, 1.30 mV and 0.65 mV after extraction, where tresd predicts 0.294 dB, 1.45 mV and 0.62 mV (see P25).

13. Findings of the tuning, supply and prediction change
========================================================

The findings below were made while the tuning and supply benches were built and tresd's cutoff prediction was given the layout's wiring and GM1's extracted delay.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - P23
     - With the wiring and the fitted delay counted and the loop taken as w_c / (s (1 + s tau)), tresd widened the pair to 22.62/8 in two fingers, and the extracted filter read +4.5 % at tt and +40.2 % at fast_cold, failing cutoff_corners. In the schematic loop at tt, closed on an ideal capacitor of the array and the wiring, an ideal GM1 with no delay gave 163.0 kHz against g_f gm1 / C of 163.1 kHz, and the drawn GM1 gave 205.3 kHz, 4.3 % over the pole form with the schematic's own delay.
     - high
     - tresd takes the loop as w_c exp(-s tau) / s, whose 3 dB point is where x = w / w_c first solves x^2 - 2 x sin(x r) = 1 with r = w_c tau. GM1 on the schematic lags 189 ns from 1 kHz to 250 kHz, with its magnitude 2.1 % under its DC value at 250 kHz, so a delay fits it and a pole does not. The pair came back to 19.63/8.
     - cutoff_typical, cutoff_corners and cutoff_corner_error after extraction. tresd tests hold the solution at r = 0.005, 0.05 and 0.2 against hand figures. The ideal loop deck now drives the capacitor through a first-order all-pass of the delay and reads within 0.16 % of tresd at tt.
   * - P24
     - At I_B = 10 uA the extracted filter reads 1,013.9 kHz at tt against tresd's 814.9 kHz, +24.4 %, and +70.8 % at fast_cold, with no peaking (0.067 dB at most), in the sign-off of commit 624d752. GM1's delay on the schematic at 10 uA and 1 MHz is 51.2 ns, against 44.6 ns of tresd's model before its extraction scale.
     - low
     - None in the circuit. tresd's delay fit is taken at the nominal tuning current and does not follow GM1 at the top of the range. tresd's report marks its cutoff there as not held, and the README says so.
     - The stretch rows tuning_cutoff_high_error and tuning_peaking_high. tuning_ratio holds at every corner with 35.7 at worst.
   * - P25
     - Redrawing GM1 with a pair 0.53 um wider renumbered the devices of the extracted top, so each of the 30 fixed seeds now falls on other devices. The DC-gain sigma reads 0.368 dB against 0.243 dB before and 0.246 dB on the schematic, and the worst sample +0.839 dB against the bar of 1 dB.
     - medium
     - None. The circuit is the same one, and tresd predicts 0.294 dB. The margin of dc_gain_mismatch now rests on which samples the layout's numbering draws, so a later redraw may move it either way.
     - dc_gain_mismatch and dc_gain_mismatch_sigma after extraction, and ``make prediction`` (ratio 1.25, within 1.5).

14. Tuning, supply and start-up notes
=====================================

The tuning bench reads the cutoff at I_B = 100 nA and 10 uA and their ratio. It also holds a second GM1 alone, with its inputs 0.65 V apart each way and its output at 2.1 V, and takes the mean of the two output currents as the tail current, so that an error of the tail copy or of either mirror path shows as a figure. The supply bench reads the current into vdd with no input, at I_B = 1 uA and at 10 uA, with both references drawn out of their pins.

The table below gives the figures of both benches after extraction at each corner, with the cutoff at 1 uA against tresd's prediction at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Cutoff error at 1 uA (%)
     - Cutoff at 100 nA (kHz)
     - Cutoff at 10 uA (kHz)
     - fc_ratio
     - Supply at 1 uA (uA)
     - Supply at 10 uA (uA)
   * - tt
     - -0.50
     - 26.17
     - 1044.3
     - 39.9
     - 22.86
     - 67.70
   * - slow_hot
     - -1.38
     - 17.60
     - 784.5
     - 44.6
     - 22.90
     - 67.67
   * - fast_cold
     - +1.08
     - 37.50
     - 1410.2
     - 37.6
     - 22.87
     - 67.85
   * - slow_cold
     - -3.46
     - 26.44
     - 964.2
     - 36.5
     - 22.27
     - 66.52
   * - fast_hot
     - -1.78
     - 23.00
     - 1081.1
     - 47.0
     - 22.77
     - 67.71
   * - slow_fast
     - -1.17
     - 25.86
     - 1027.4
     - 39.7
     - 22.38
     - 67.14
   * - fast_slow
     - +0.17
     - 26.49
     - 1061.5
     - 40.1
     - 23.37
     - 68.30

tuning_ratio holds at every corner with 36.5 at slow_cold against its floor of 8, and supply_current with 23.37 uA at fast_slow against 40 uA. tresd predicts 26.14 kHz at 100 nA and 773 kHz at 10 uA at tt. The cutoff at 100 nA reads +0.1 % against it at tt, and its spread over the corners follows gm1 near weak inversion, -32.7 % at slow_hot and +43.4 % at fast_cold. GM1's tail reads +0.5 % (slow_cold) to +8.7 % (fast_cold) over 2 I_B at 100 nA and -1.9 % to +0.8 % at 10 uA. A test holds the tuning bench on a stand-in whose pole follows I_B, where a swap of the two currents would read 0.01 and a halved end 50 or 200 against the hand figure of 100.

``make startup`` ramps vdd from 0 V in 20 us on the extracted netlist with no input. Each reference is a 1 uA sink that falls to zero below 0.1 V on its pin, and the load follows the ramp at half the supply. The table below gives the time from the start of the ramp until each figure stays within 1 % of its operating point at the full supply.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Capacitor node settles (us)
     - Supply current settles (us)
     - Operating point
     - Peak supply current (uA)
   * - slow_cold
     - 37.22
     - 38.82
     - 2.2828 V, 22.27 uA
     - 285.3
   * - fast_hot
     - 31.71
     - 32.71
     - 1.7718 V, 22.77 uA
     - 216.1

The capacitor node stays under about 30 mV during the ramp, then rises at about 0.16 V/us and overshoots a little before it settles. The peak of the supply current flows mostly out of iout, as the class-AB output drives the capacitor node from far off its final value. A run of 200 us passes, and the same runs stopped at 30 us fail at both corners. Each figure must stay in its band for at least the last tenth of the run, so a run that ends as a figure enters its band fails. A test on a stand-in whose capacitor node charges through 2 us shows a run stopped at 5 us failing and one of 20 us passing.

15. Findings of the distortion change
=====================================

The findings below were made while the distortion, noise and range benches were built and the level-shift fault was planted.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - P26
     - At slow_cold the nominal filter reads -37.49 dB after extraction, almost all of it second harmonic (-37.57 dB), with a DC gain of +0.197 dB. Plan section 1.4 gives -42.2 dB at fast_hot as the worst of the seven corners, and the bench reads -48.01 dB there. ngspice's own fourier on the same slow_cold run, over the last period at 2048 points and harmonics 2 to 8, gives 1.33434 % against the bench's 1.3343 %.
     - medium
     - The DC gain of +0.197 dB and the second harmonic came from 2 mV of GM1's offset in the loop at slow_cold, which XPM removes (P41).
     - The row thd, -50.25 dB at slow_cold and -46.78 dB at worst (fast_cold) in the sign-off of commit 624d752.
   * - P27
     - On 30 samples at slow_cold after extraction 3 samples pass -30 dB, -26.14 dB (sample 25), -27.31 dB (sample 13) and -29.09 dB (sample 22). Their DC gains are +0.996, +1.362 and +0.817 dB. The DC gain over the 30 samples has a mean of +0.249 dB and a sigma of 0.465 dB at slow_cold, and sample 13 lies outside +-1 dB, which no row sees because dc_gain_mismatch runs at tt.
     - high
     - XPM takes GM1's offset out of the slow_cold mean, and tresd stacks the feed until the DC gain's mean with 3 sigma keeps 1 dB at tt and slow_cold (P41).
     - The project rows thd_mismatch_slow_cold and dc_gain_mismatch_slow_cold, -31.93 dB and -0.390 to +0.536 dB on their 30 samples in the sign-off of commit 624d752.
   * - P28
     - The output noise reads 5.50 to 6.43 nA from 10 Hz to 1 MHz after extraction, six times the stretch row's 1 nA. On the schematic at tt the largest shares come from the level-shift feed of the expander, XNP 3.04 nA, XND 1.77 nA and XPN 1.58 nA, then srd_bias's XRE 1.54 nA and XRN 1.52 nA, against 0.68 nA of the output pair. With 10 pF on nd and on pf the total fell to 4.66 nA, and with 10 pF on all six shared nodes to 3.51 nA.
     - low
     - None. Each device at I_SB = 1 uA gives about 0.5 nA over 1 MHz, so the stretch figure needs filtered feeds and more standby current than the supply row leaves.
     - The stretch row output_noise.
   * - P29
     - The THD at tt rises steeply past 16 I_SB, from -35.51 dB at 16 I_SB to -26.95 dB at 22.6 I_SB, and a sweep on the same netlist read -23.00 dB at 32 I_SB and -24.28 dB at 64 I_SB, so it is not monotonic above its first crossing. A bisection between fixed ends could land on a later crossing.
     - medium
     - The range search steps up by the square root of 2 from 1 I_SB until a step passes -30 dB, for at most 17 steps, and then halves that bracket six times, so it returns the first crossing within 0.54 % of amplitude. It fails if the first step misses or if no step misses up to 256 I_SB.
     - The stretch row dynamic_range, 67.24 dB at tt. Range tests hold the search on laws with a later dip under the limit, with crossings just under and just over a step, and on stand-ins of known crossing.

16. Distortion, noise and range notes
=====================================

The distortion bench runs an AC sweep for the cutoff, then a transient of 12 periods of a sine at a tenth of that cutoff with a peak of four times tresd's standby current, at 400 steps a period. Its script measures THD over harmonics 2 to 9 on the last 4 periods, after 8 periods of settling, and prints the fundamental at the output beside it. It fails unless the 4 periods before the last give the same fundamental within 0.01 % and the same THD within 0.01 percentage points. Over every run of the sign-off at 078a52d, the fault run and the range search included, the two windows differed by at most 8e-6 % and 2e-5 points. A run takes about 3.4 s of one core. The noise bench senses the load's current with a 1 ohm CCVS, since ngspice takes no current as a noise output. The range bench is a command of its own, which runs the noise deck and then the distortion deck at each drive of its search.

The table below gives the figures of the distortion and noise benches after extraction at each corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Cutoff (kHz)
     - DC gain at 10 Hz (dB)
     - THD (dB)
     - Second (dB)
     - Third (dB)
     - Output noise (nA)
   * - tt
     - 199.00
     - -0.079
     - -56.73
     - -59.09
     - -62.79
     - 6.04
   * - slow_hot
     - 144.79
     - -0.078
     - -56.73
     - -59.31
     - -62.30
     - 5.50
   * - fast_cold
     - 265.33
     - -0.129
     - -47.61
     - -47.78
     - -63.37
     - 6.30
   * - slow_cold
     - 194.52
     - +0.197
     - -37.49
     - -37.57
     - -63.02
     - 6.43
   * - fast_hot
     - 189.10
     - -0.123
     - -48.01
     - -48.25
     - -62.12
     - 5.63
   * - slow_fast
     - 196.18
     - -0.097
     - -53.51
     - -54.49
     - -62.37
     - 6.15
   * - fast_slow
     - 201.88
     - -0.060
     - -59.98
     - -69.59
     - -63.19
     - 5.94

The mismatch samples are summarised below, 30 at each corner on the sign-off's seeds.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - Corner
     - Worst THD (dB)
     - Median THD (dB)
     - Samples past -30 dB
     - DC gain mean (dB)
     - DC gain sigma (dB)
   * - tt
     - -32.46 (sample 24)
     - -43.19
     - 0
     - -0.042
     - 0.368
   * - slow_cold
     - -26.14 (sample 25)
     - -36.75
     - 3
     - +0.249
     - 0.465

The level-shift fault halves XM3 and XM4 of the expander and leaves GM2's copies whole. The table below gives the faulted filter after extraction, from the sign-off's fault run.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Cutoff (kHz)
     - DC gain at 10 Hz (dB)
     - THD (dB)
   * - tt
     - 214.89
     - -7.53
     - -9.95
   * - slow_hot
     - 154.91
     - -7.46
     - -10.07
   * - fast_cold
     - 288.73
     - -7.47
     - -9.98
   * - slow_cold
     - 208.57
     - -7.91
     - -9.78
   * - fast_hot
     - 206.40
     - -7.60
     - -10.13
   * - slow_fast
     - 211.95
     - -7.56
     - -9.95
   * - fast_slow
     - 217.96
     - -7.50
     - -9.95

The expander's standby falls to about a tenth of GM2's, so the DC gain drops by 7.5 dB and the second harmonic sets the THD. The cutoff rises 8.0 % at tt.

The range search at tt read the THD below at the drives it stepped through, in standby currents of tresd's 1 uA.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Drive (I_SB)
     - THD (dB)
   * - 1
     - -65.01
   * - 2
     - -60.87
   * - 4
     - -56.73
   * - 5.66
     - -53.41
   * - 8
     - -49.37
   * - 11.31
     - -43.88
   * - 16
     - -35.51
   * - 19.66
     - -30.07
   * - 19.76
     - -29.94
   * - 22.63
     - -26.95

The largest drive within -30 dB is 19.66 I_SB, a peak of 19.66 uA, and over the output noise of 6.04 nA at tt the dynamic range is 67.24 dB. The range bench takes about 48 s of one core.

17. Findings of the range change
================================

The findings R28 to R32 come from section 7 of "Design review of the tresd plan", and P30 to P36 were made while tresd's tail ratio and its bounds were built. Figures named "on the schematic" come from ``make coverage`` on commit ce0ff52. The whole-flow figures come from ``signoff run`` on designs built outside CI, 240 kHz with 10 pF at commit e28d3fb, 200 kHz with 5 pF at commit 6260fad and 100 kHz with 5 pF at commit c60a682.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R28
     - GM1's pair gates hang on vg and vxg, which the followers drive at about 50 kohm. With 430 um halves the loop cut off 62 % above g_f gm1 / (2 pi C) and peaked 7.5 dB at 10 uA.
     - high
     - tresd adds the followers' lag, the pair's gate load over the follower's gm + gmb, to GM1's delay in its prediction, and refuses a design whose followers' pole lies under five times the cutoff at the top of the tuning range at any corner. The pair's gate load counts 0.8 fF per um2 of each half. More gm1 comes from the tail ratio m, and the pair goes to 4 um when the pole is too low at 8 um.
     - Built. A tresd test holds the pair's gate load on one input within 10 % of an AC run of GM1's schematic at tt, 238.6 fF against 239.3 fF. The default design's lag is 12.6 ns at tt beside GM1's 194.8 ns, and its pole is 9.81 MHz at fast_hot, 11.42 times the top cutoff. tresd cases stop just past the bound by the cutoff (227.52 kHz at 10 pF and m = 1) and by the capacitor (3.0462 pF at 380 kHz and m = 0.3) and pass just inside it. On the schematic the loop peaks by at most 0.67 dB at 10 uA over the sized designs of the grid, at 400 kHz with 5 pF, whose pole is 5.09 times its top cutoff. The ideal loop deck counts the lag as well and reads -0.19 % against tresd ("Ideal loop study", section 3).
   * - R29
     - At 59.5 um halves, gm1 / I_B of 18.9 /V at tt, fast_cold read 1.42 times tt, so an exact prediction lands at +42 % at fast_cold.
     - high
     - The corner spread is a bound of its own. tresd refuses a design whose predicted spread leaves a window of its typical error narrower than 5 % either way. With m free, tresd keeps gm1 / (m I_B) at tt at 15 /V or less and lowers that top by 4 % a step, up to eight steps, when the window's top edge closes.
     - Built. tresd cases stop just past the bound by the cutoff (261.55 kHz at 5 pF and m = 0.5, 15.46 /V) and by the capacitor (5.1635 pF at 250 kHz) and pass just inside it. On the schematic fast_cold reads 1.373 to 1.402 times tt at 1 uA over the sized designs of the grid (see P30).
   * - R30
     - The plan's 330 kHz at 10 pF assumed n = 1.44, where the fit gives 1.96 at its lowest density.
     - medium
     - tresd refuses a pair that cannot reach gm1 within the fit, and gives m I_B / (n U_T) with n from the fit's lowest density at tt, 1.85 now that the fit reaches 1 nA. It is taken at tt, where gm1 is sized, and not at each corner, since the other corners' gm1 follows from the fit at the same density.
     - Built. tresd cases by the cutoff (445.75 kHz at 3 pF and m = 0.3) and by the capacitor (5.4095 pF at 350 kHz and m = 0.5) stop at the weak inversion bound. Just inside it the corner spread has already closed, so the cases there stop at the corner spread bound.
   * - R31
     - The output mirror carries each side's current, so GM1 draws I_B + 4 m I_B, and 2 (m - 1) would read 7.6 uA low at m = 4.8.
     - medium
     - tresd's supply estimate counts I_B in the itune diode and m I_B in each of the two tail copies and the two output branches.
     - Built. A tresd test holds the estimate of GM1 at m = 2, 9.000 uA, within 3 % of an operating point of its devices at tt, 9.105 uA (-1.15 %), and a second holds the tail copy of a mirror with the itune diode at 2.017 uA against 2 uA (+0.86 %). In the whole flow at m = 1.077 the supply row reads 23.70 uA at worst against tresd's 22.31 uA, and at m = 0.4135 20.98 uA against 19.65 uA.
   * - R32
     - 200 kHz with 5 pF was refused with "the filter needs inf V", since input_p was fitted at 0.6 V.
     - medium
     - input_p and the pair's other lengths are fitted at their working 1.0 V. A margin that no supply mends names no supply, and the pair's margin is named as the pair saturation bound in mV.
     - Built. 200 kHz with 5 pF now sizes, at m = 0.41 with the pair at 12 um, a case that the tests keep. tresd cases stop at the pair saturation bound just past it by the tuning top (15.19 uA) and by the cutoff (311.12 kHz), and pass just inside it.
   * - P30
     - On the schematic the loop at fast_cold reads 1.373 times tt in the default design against tresd's predicted 1.311, and 1.380 to 1.402 in the other sized designs of the grid. After extraction at 078a52d the default read 265.33 against 199.00 kHz, 1.333 times tt. tresd's spread is low by about 3 % to 5 %, which narrows the real window's top edge by as much.
     - medium
     - None in this change. The bound's 5 % allowance covers it in the designs built.
     - The stretch row cutoff_corner_error at fast_cold, and the coverage report.
   * - P31
     - The default design's pair went from 19.63 to 18.64 um a half. Counting the followers' lag raised tresd's predicted cutoff, and the fit at 1.0 V moved input_p's gm by -0.3 % at 500 nA. m stays 1 and the length 8 um.
     - low
     - None. The sizes follow the prediction. On the schematic the default loop reads -3.4 % against tresd, and after extraction cutoff_typical reads -2.18 %, 195.65 kHz against tresd's 200.01 kHz, in the sign-off of ``.ci/run`` at commit dabe0ea, where it read -0.50 % at 078a52d.
     - The row cutoff_typical.
   * - P32
     - The fit's body-current check at 1.0 V failed on a false operating point, with the gate driven 17 V off and the gate-induced drain leakage carrying the forced current into the body, not on a real body current. At the pair's lengths the body takes the solver's 1 pA.
     - medium
     - The fit's gate amplifier is held within 3 V of its reference, and the fit counts the body current into the drain current and fails past 1 % of it.
     - Kit tests of the body share just inside and past 1 %, a sum just off the forced current, a missing body vector and the false solution.
   * - P33
     - On the grid of ``make coverage``, 21 of the 24 refusals are the area estimate. The gate capacitors that hold n5 and p6 grow as the cutoff falls, and tresd's estimate of GM1 reads above the drawn cell.
     - high
     - None in this change. The decoupling under the MIM array and an estimate held to the drawn cells come next (plan section 8.2).
     - The coverage report.
   * - P34
     - The top could not place GM1 at m = 1.077, 207.88 um wide, beside the capacitor, and a 5 pF array at m = 0.22 was pushed past the end of the expander's capacitor-node track.
     - high
     - The floor plan widens for the widest of the rows with the capacitor, GM1's input columns move by pair pitches until they clear the chain's columns, and the expander's column runs along its track to a capacitor past its end.
     - The whole flow of the designs of section 18 passes DRC and LVS. Geometry tests place a GM1 and a GM2 0.01 um too wide.
   * - P36
     - tresd's typical error on the schematic loop grows with the cutoff at 5 pF, from -2.4 % at 100 kHz to -5.8 %, -8.3 % and -16.0 % at 150, 200 and 400 kHz, and after extraction 200 kHz with 5 pF reads -8.14 %. The default reads -3.4 % on the schematic. Under m = 1 GM1's loads and output pfets keep their widths at a fraction of their current, so their mirrors' delay rises, and the loop's phase is no longer that of a pure delay, which tresd's raise of the cutoff assumes.
     - medium
     - None in this change. Every sized design's error lies inside its window, -16.0 % against -16.5 % at 400 kHz with 5 pF the closest.
     - The coverage report's window check, and cutoff_typical in the whole flow.
   * - P35
     - 100 kHz with 5 pF, which tresd sizes at m = 0.221 with the pair at 16 um and an area estimate of 47,970 um2, reads 50,034.87 um2 after extraction and fails the area row by 35 um2. GM1's 16 um pair widens its row past the expander's, and the top widens with it. The design's other rows read cutoff_typical -2.28 %, cutoff_corners at most 30.74 %, supply 20.21 uA at worst against tresd's 18.89 uA, and thd -36.94 dB at worst.
     - high
     - None in this change. tresd's area estimate does not follow the top's floor plan (R37), and the packed top of plan section 8.2 is the fix.
     - Listed as a miss. The design stays in the coverage report as sized, since that report closes the schematic loop and draws no layout.

18. Range notes
===============

GM1's tail carries m I_B a side through one ratioed copy of the itune diode at its length, XT1 and XT2 on the role tail_copy_p. Its loads XNA to XNO and its output pfets XPC and XPO carry m I_B too. Above m = 1 they widen with m to keep their densities, and below it they keep their m = 1 widths, since their share of GM1's offset grows as 1 / sqrt(W L). The pair is fitted at 4, 8, 12 and 16 um, each at 1.0 V, and the kit's common current list starts at 1 nA.

tresd sizes GM1 in the steps below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Rule
   * - tail ratio
     - m = 1 while gm1 / I_B at tt lies from 14 to 15 /V. Outside that band m puts gm1 / (m I_B) at 15 /V, the least current and the widest gate for the gm1.
   * - pair length
     - 8 um first. 12 and 16 um when a matching budget is passed, 4 um when the followers' pole is too low.
   * - band's top
     - lowered by 4 % a step, up to eight steps, while the corner spread closes the window's top edge and m is free
   * - refusal
     - the attempt that came furthest through the checks, in the order of device limits, fit range and weak inversion, headroom, corner spread, follower pole, supply, area and matching

Two designs off the default were built and signed off whole outside CI, with m above and below 1. Their figures after extraction are listed below beside tresd's.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Design
     - m and pair
     - Cutoff at tt
     - Supply, worst corner
     - Sign-off
   * - 240 kHz, 10 pF
     - 1.077, 25.29/8 um
     - 232.72 kHz, -3.03 % against tresd's 240.00 kHz
     - 23.70 uA, tresd 22.31 uA
     - DRC, LVS, extraction and both faults pass, and every row but thd_mismatch_slow_cold (-27.21 dB), which stays in signoff/pending as for the default design
   * - 200 kHz, 5 pF
     - 0.4135, 14.64/12 um
     - 184.65 kHz, -8.14 % against tresd's 201.02 kHz
     - 20.98 uA, tresd 19.65 uA
     - DRC, LVS, extraction and both faults pass, and every row, thd_mismatch_slow_cold at -30.02 dB. The verdict reads FAIL only because signoff/pending lists that row, which this design meets.

The third design built, 100 kHz with 5 pF at m = 0.221, fails the area row by 35 um2 (P35). At 200 kHz with 5 pF tresd's typical error of -8.14 % is the largest of the three, and the loop on the schematic read -8.3 % for it. The error grows as GM1's delay takes a larger share of the loop's phase (P36).

19. Findings of the area change
===============================

The findings R33, R34 and R37 come from section 8 of "Design review of the tresd plan", and P37 to P40 were made while the holding gates were moved under the MIM array and the top was packed. Figures named "after extraction" come from the run of ``make signoff`` at commit e795068, and the hold figures from ``make hold`` on that run. Figures of the first top come from the sign-off at commit dabe0ea, and its hold figures from the build in place at commit 84b5cb1. Figures named "on the schematic" come from ``make coverage`` on the tree ceabc9d.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R33
     - No deck that the kit ships runs capm.10 as shipped. sky130A.lydrc sets its FEOL switch to false and never reads the option that would set it, and the sign-off's deck and Magic's rules have no such rule.
     - high
     - The project's own check, layout/capm.py, reads the layer numbers of capm, nwell, diff, tap, poly, li1 and met1 from the kit's layer properties and flags every edge of those layers that lies inside a capm shape, as the kit's deck writes the rule. ``make capm`` runs it on all six layouts in ``make test``.
     - Built. Its tests draw their layouts at test time with a KLayout script and commit no GDS. A gate wholly under a plate fails with 24 errors, a gate larger than the plate passes, a poly edge 10 nm inside the plate fails where one 10 nm outside passes, one straddling shape of each of the seven layers fails, and a missing, empty, garbled or cut GDS, a GDS with two top cells and a missing or incomplete layer map each fail. On the build of commit e795068 all six layouts are clean, with 15 capm shapes in srd_capacitor and in srd_lpf1.
   * - R34
     - A unit of 28.68 um cannot sit over a gate, since the kit's models end at L = 20 um and the unit must lie inside the gate's poly.
     - medium
     - Each unit sits over one finger of L = 20 um with its plate 0.5 um or more inside the finger's poly and diffusion. The kit's unit carries its bottom-plate contact 1.64 um past one side, which must clear the next plate by 0.36 um, so the side is at most 18.29 um on the nfets' 20.29 um finger pitch. tresd chooses the columns and the units a finger of each row, and each node's gate takes whole fingers.
     - Built. The default array is 15 units of 18.07 um, 5 columns with 2 units a finger over the pfet row and 1 over the nfet row. The capm check, DRC and LVS of srd_capacitor (gates compared) pass after extraction.
   * - R37
     - tresd's estimate read 6,398 um2 for srd_transresistor against 7,857 um2 drawn and 10,070 um2 for srd_transconductor against 6,930 um2, and the top did not follow the array's size.
     - medium
     - The estimate draws each two-row cell's rows from the kit's ring sizes (nf L plus 0.29 um a strip plus 1.66 um wide, a finger's W plus 1.93 um for an nfet or 2.02 um for a pfet tall), its wells and its channel, and the top from the floor plan of layout/srd_lpf1.tcl. The floor plan sets the capacitor right of GM1 and raises the expander where the array reaches its channel.
     - Built. ``layout/tests/range.test`` sizes and draws the default design, 100 kHz with 5 pF and the smallest array (400 kHz with 5 pF, 8 units). Every top builds and passes the capm check, and each cell and top of the default and the 100 kHz design lies within 5 % of its drawn box. 50 kHz with 15 pF, the largest array once sized, is now refused by the DC-gain budget and stands as a listed miss.
   * - P37
     - Two units stacked over one pfet finger take a finger of 39.54 um, and Magic's rules flagged LU.3 (p-diffusion more than 15 um from an n-tap) three times in srd_capacitor.
     - high
     - Every pfet finger of the array stands in a ring of its own, at a pitch of 21.66 um, so that no diffusion lies more than about 11 um from an n-tap. The nfet fingers share their strips.
     - Built. The sign-off's DRC passes on all six layouts.
   * - P38
     - On the build of commit 84b5cb1, the extracted cutoff stood 4.77 % at tt and 5.93 % at fast_cold under its figure with 1 nF from bn, bp, n5 and p6 to their rails. After the gates moved under the array it stood 3.80 % and 4.73 % under. Held alone, bp raises the cutoff most. With bp held by 1 nF the other three nodes leave +1.51 % at tt, and 3, 5, 7 and 10 pF more on bp left -2.60, -2.01, -1.55 and -1.05 % at tt and -3.24, -2.54, -2.01 and -1.44 % at fast_cold.
     - high
     - bp's gates together take 59 times GM2's XM4 gate. The array's XDP gives 6.76 pF, GM2's XDG fills GM2's pfet row with 3.66 pF, and srd_bias's XDB takes the remaining 6.85 pF in five fingers that keep srd_bias within GM2's height, right of GM2 under the capacitor.
     - Built. ``make hold``, run by ``make test`` on the extracted top of the sign-off of commit 624d752, reads -1.85 % at tt (203.44 against 207.28 kHz) and -1.64 % at fast_cold (274.98 against 279.58 kHz).
   * - P39
     - The coverage bench stood an ideal capacitor for srd_capacitor, which would now drop the gates, and its fast_cold deck took the kit's ff section, whose passives are typical, so the MIM units would not follow cap low.
     - medium
     - The loop instantiates srd_capacitor's schematic, its MIM units and gates, with an ideal capacitor of cap_layout beside it, and each corner takes its process section with the corner's passives.
     - Built. The bench's tests hold the instance lines, the corner's passive files and a missing srd_capacitor netlist. The default design reads +0.4 % at tt on the schematic.
   * - P40
     - With bp held, the extracted cutoff reads +2.07 % at tt against tresd and +37.73 % at fast_cold against the 40 % limit, where it read -1.14 % and +32.53 % with bp held by the array alone. tresd does not count the chain's coupling, which the holds now leave at about -1.4 % of the figure with 1 nF, and the cutoff with 1 nF lies 3.6 % above tresd at tt.
     - medium
     - None in this change. The margin of cutoff_corners at fast_cold is 2.5 points in the sign-off of commit 624d752.
     - cutoff_typical and cutoff_corners in the sign-off, and ``make hold``.
   * - P41
     - Sample 8 read +1.196 dB at slow_cold. XPO, 0.46 V under its diode's V_SD, offset GM1 2 mV.
     - medium
     - XPM moves XPC's drain near vcap. tresd stacks the feed until mean and 3 sigma keep 1 dB.
     - dc_gain_mismatch_slow_cold.

20. Area notes
==============

The holding gates lie in srd_capacitor under the MIM units, and the top packs the cells round the array. The cells are listed below with their drawn boxes, their gate area (poly over diff) and their MIM, read from the GDS of commit 624d752, with the level shift's feed in stacks of two and GM1's XPM.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Cell
     - Box (um2)
     - Gate (um2)
     - MIM (um2)
   * - srd_expander, flush-left rows
     - 11,246
     - 3,686
     -
   * - srd_transresistor, with XDG
     - 8,219
     - 3,978
     -
   * - srd_transconductor
     - 7,379
     - 3,889
     -
   * - srd_bias, with XDB
     - 4,480
     - 2,583
     -
   * - srd_capacitor, 15 units over XDN, XDP, XHN and XHP
     - 8,156
     - 5,967
     - 4,898
   * - srd_lpf1, 327.18 by 130.87 um
     - 42,818
     - 20,103
     - 4,898

The top stacks GM2 at the bottom, GM1 on GM2's vss and the expander on top, its vdd facing GM1's. The capacitor stands on GM1's vss right of GM1, at least 1.5 um away, where the columns of bn, bp, n5 and p6 climb from its ports to the expander's tracks. It rises beside the expander's pfet row, which stands flush left, and stands 2 um clear of that row's end, which the feed's stacks carry past GM1. The expander rises when the array would come within 2 um of its channel. srd_bias stands right of GM2 under the capacitor, its vss on GM2's and its vdd down to the bottom band on a jumper, and GM2 with srd_bias sets the top's width. The drawn top is 85.6 % of the 50,000 um2 limit, against 92.2 % as first drawn and 73.7 % before the feed's stacks.

The holds of the shared nodes are listed below with their needs.

.. list-table::
   :header-rows: 1
   :widths: 16 34 25 25

   * - Node
     - Gates
     - Drawn
     - Rule
   * - bn
     - XDN, 3 fingers of 20.13/20 um
     - 3.44 pF
     - 18 times GM2's XM3 gate, 3.21 pF
   * - bp
     - XDP, 3 fingers of 39.54/20 um, GM2's XDG, 4 of 16.04/20 um, srd_bias's XDB, 5 of 24.05/20 um
     - 17.27 pF
     - 59 times GM2's XM4 gate
   * - n5
     - XHN, 2 fingers of 20.13/20 um
     - 2.22 pF
     - the diode's pole at five times the cutoff or lower
   * - p6
     - XHP, 2 fingers of 39.54/20 um
     - 3.01 pF
     - the same

The extracted figures of the default design are listed below beside those of the first top and of the packed top before the feed's stacks.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - First top (sign-off at commit dabe0ea)
     - Packed top (commit e795068)
     - Stacked feed and XPM (sign-off at commit 624d752)
   * - area
     - 46,113 um2
     - 36,826 um2
     - 42,818 um2
   * - cutoff_typical
     - -2.18 %
     - +2.07 %
     - +1.71 %
   * - cutoff_corners, worst
     - +30.17 %
     - +37.73 % (fast_cold)
     - +37.48 % (fast_cold)
   * - thd, worst corner
     - -37.41 dB
     - -37.41 dB
     - -46.78 dB (fast_cold)
   * - thd_mismatch, worst sample
     - -32.96 dB
     - -36.67 dB
     - -35.90 dB
   * - thd_mismatch_slow_cold, worst sample
     - -26.40 dB
     - -30.07 dB
     - -31.93 dB
   * - dc_gain_mismatch_slow_cold, range of 30 samples
     -
     - -0.350 to +1.196 dB
     - -0.390 to +0.536 dB
   * - cutoff against bn, bp, n5 and p6 held by 1 nF, tt and fast_cold
     - -4.77 % and -5.93 %
     - -1.45 % and -1.86 %
     - -1.85 % and -1.64 %

The tresd cases of the bounds of section 17 were found again on this design, each just inside and just past: the corner spread at 260.90 and 260.95 kHz and at 5.1550 and 5.1560 pF, weak inversion at 443.70 and 443.80 kHz and at 5.3890 and 5.3900 pF, the follower pole at 226.10 and 226.15 kHz and at 3.0352 and 3.0360 pF, and the pair's saturation at a tuning top of 15.246 and 15.247 uA and at 309.10 and 309.20 kHz. The area bound stops the standby current past 1.2472 uA and the capacitor at 183 kHz past 12.299 pF, and the DC-gain budget stops the standby current under 0.9224 uA. With its well at vdd, GM1's tail copy stops the design at 2.92 V past a tuning top of 12.768 uA, and with its well on the common source XPC stops the default design at 2.9 V.

On the grid of six cutoffs by five capacitors tresd now sizes 4 of 30 designs, against 8 before the feed's stacks. The area bound refuses 17, the DC-gain budget 8 and the followers' pole 1. thd_mismatch_slow_cold meets its limit by 1.93 dB and dc_gain_mismatch_slow_cold by 0.46 dB in the sign-off of commit 624d752.
