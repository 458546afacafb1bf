# tresd

tresd sizes and builds a first-order, current-mode, class-AB square-root-domain low-pass filter on SKY130. The filter uses the 5 V devices nfet_g5v0d10v5 and pfet_g5v0d10v5 and one cap_mim_m3_1 capacitor, and runs from 3.0 to 3.6 V over −40 to 125 C. tresd writes the xschem schematics and the parameters that the Magic Tcl layout generators and the sign-off benches read. The circuit follows "Class AB Square Root Domain Filter", sections 2 to 4.

## 1. Set-up and use

Two commands do all the work on a fresh machine of the project's kind, from the project's root.

| command | what it does |
|---|---|
| `make` | sizes the default design with tresd, writes the schematics and their netlists, draws the layouts and runs the whole sign-off |
| `make test` | runs the unit tests of tresd, the kit fit, the bench scripts and the layout generator, then the whole sign-off, the capm.10 check of every layout, the check of the mismatch prediction, the start-up test and the hold bench |

CI runs `.ci/run`, which installs the Debian packages it uses, creates `$HOME/.xschem`, runs `make test`, and prints its own user and system CPU time and then `signoff/pending`. `make fit` regenerates the committed device-fit table `kit/fit.tsv` and the mismatch table `kit/mismatch.tsv` from the kit's models, and `make mismatch` regenerates the mismatch table alone. The mismatch table gives each role's sigma of V_GS at tt and at its working current, over 1000 copies of the device with the kit's mismatch switched on as in the sign-off, and its area constant sigma sqrt(W L). Its sampling error is about 2.2 % of sigma, so roles of one device type that differ by a few percent are not told apart. `make law` regenerates the committed table `benches/expander_law.tsv`, the transfer of the extracted expander at tt and the four extreme corners. The sign-off holds that table equal to a fresh run, so a change to the expander's sizes or layout is followed by `make law`. `make loop` runs the ideal loop deck on that table and on tresd's parameters and rewrites the committed report `doc/loop_study.md`. `make coverage` sizes a fixed grid of cutoffs (50 to 400 kHz) by capacitors (5 to 25 pF) at the default tuning range, supply and standby, closes each sized design's schematics into the loop with an ideal capacitor of the layout's wiring beside srd_capacitor at tt and fast_cold, at 1 uA and 10 uA, and rewrites the committed report `doc/coverage.md`. `make sensitivity` runs the schematic netlist of srd_lpf1 at tt and slow_cold with 1 mV at each gate in turn and rewrites the committed report `doc/sensitivity.md`, which gives each device's change of DC gain and output offset, its share of the predicted DC-gain sigma and GM1's input-referred offset per mV. The same run writes the table `benches/sensitivity.tsv`, which holds each transistor's DC-gain figure in dB per mV and GM1's offset figure in mV per mV at each corner, with its role and size, and the nominal DC gain at each corner. `make prediction` compares the DC-gain sigma at tt and GM1's offset sigma of the last sign-off run with the predictions sigma_gain and sigma_gm1 of `build/tresd/srd_lpf1.param`, and fails when either ratio lies outside 1/1.5 to 1.5. It also holds GM1's delay at tt against gm1_delay and the wiring on the capacitor node of the extracted top against cap_layout, each within 1/1.05 to 1.05, since both are fits of tresd to the extracted default design. It fails when an input is missing. `make startup` ramps the supply of the extracted srd_lpf1 of the last sign-off run from 0 V to the corner's vdd in 20 us at slow_cold and fast_hot, with no input and each reference drawn as a 1 uA sink that falls to zero below 0.1 V on its pin. It fails unless the capacitor node and the supply current each come within 1 % of their operating point at the full supply and stay there for at least the last tenth of a 200 us run, or when an input is missing. The load follows the ramp at half the supply, since half of the final supply at a low vdd would forward-bias the output pfet's drain into its well. The transient integrates by gear, because trapezoidal integration left the supply current ringing from step to step by up to 1 %. `make capm` runs the project's own check of the kit's rule capm.10 in KLayout on all six layouts, since no deck that the kit ships runs it as shipped, and fails on an edge of nwell, diff, tap, poly, li1 or met1 inside a MIM plate, on a layout it cannot read and on a missing layer map. `make hold` runs the response of the extracted srd_lpf1 of the last sign-off run at tt and fast_cold as drawn and with 1 nF from bn and n5 to vss and from bp and p6 to vdd, and fails when the drawn cutoff lies more than 2 % from the held one.

The default design is 200 kHz at a tuning current of 1 uA, a tuning range of 100 nA to 10 uA, 10 pF and a supply of 3.0 to 3.6 V, with a standby current of 1 uA.

    bin/tresd size --cutoff 200k --tuning 100n:10u --cap 10p --vdd 3.0:3.6 --standby 1u

tresd sizes the five cells below and writes their schematics, symbols, role sizes and device lists into build/tresd and xschem/, with the predicted cutoff and the estimates of supply current and area in build/tresd/report.txt. The predicted cutoff at the top of the tuning range is not held by the sign-off, and the report marks it so. The stretch row tuning_cutoff_high_error prints its error, +24.4 % at tt in the sign-off of commit 624d752. It also writes the top schematic xschem/srd_lpf1.sch, which places the five cells, and the parameter file build/tresd/srd_lpf1.param that the benches read.

| cell | function | devices |
|---|---|---|
| srd_expander | class-AB expander with its input follower, a second follower into GM1 and the reference chain that GM2 shares, the level shift's feed XPT1 and XPT2 and its diode XPD each a stack of two | 26 |
| srd_transresistor | GM2, a diode-connected replica of the expander's signal path on the expander's reference chain, its feed stacked as the expander's, with the gate XDG that holds bp in its pfet row | 15 |
| srd_transconductor | GM1, a pfet pair in a well tied to its common source, with a mirror output from vdd whose diode's drain XPM sets near the capacitor node | 14 |
| srd_bias | the standby reference, a pfet diode on ibias and one nfet copy into the expander, with the gate XDB on bp | 5 |
| srd_capacitor | the MIM array, 15 cap_mim_m3_1 units of 18.07 um square for 10 pF, over the gates XDN, XDP, XHN and XHP that hold the chain's nodes bn, bp, n5 and p6 | 19 |

The cells of the default design are drawn in the boxes below, read from the GDS of commit 624d752. The units of srd_capacitor sit one column over each gate finger, inside its poly and diffusion, so that rule capm.10 sees no edge under a plate. tresd's area estimate follows each cell's rows and the top's floor plan, and a test holds it within 5 % of the drawn boxes of the default design and of 100 kHz with 5 pF.

| cell | box (um2) | tresd's estimate (um2) |
|---|---|---|
| srd_expander | 11,246 | 11,525 |
| srd_transresistor | 8,219 | 8,112 |
| srd_transconductor | 7,379 | 7,379 |
| srd_bias | 4,480 | 4,423 |
| srd_capacitor | 8,156 | 8,156 |
| srd_lpf1 | 42,818 | 43,086 |

The top cell srd_lpf1 has the ports below. Signal currents are positive into the pin, and both references are drawn out of their pins.

| port | function |
|---|---|
| vdd | supply, 3.0 to 3.6 V |
| vss | ground and the only substrate tie |
| iin | signal current into GM2's node vx, from a high-impedance current source such as a cascoded output. The benches use an ideal source. A resistance across the source takes a part of the current that follows vx. On the distortion deck at slow_cold, on the 30 samples of the sign-off of commit 624d752, 1 Mohm or more keeps the THD under -30 dB and 500 kohm fails it at -27.05 dB. |
| iout | filtered current from the expander's output pair, the load holds the pin at vdd/2 |
| itune | tuning current I_B, 100 nA to 10 uA, drawn from GM1's own pfet diode |
| ibias | standby current I_SB, 1 uA, drawn from the pfet diode of srd_bias |

The predicted cutoff is w_c = g_f gm1 / (k C), with the gm1 of the pair drawn, the follower gain g_f, k = 1 and C the MIM array's value with the followers' gates, GM1's drains and the layout's wiring on the capacitor node. The wiring counts 0.128 fF per um2 of the array's plate and 80 fF of routes outside it, 707 fF in the default design. GM1's mirrors delay its output by tau, counted from their gates and drains and scaled by 1.112 to the extracted cell. The pair's gates load the followers that drive GM1's inputs, which adds their charge time through the follower's 1 / (gm + gmb) to tau, 12.9 ns beside GM1's 196.2 ns at tt in the default design. XPM's gate on inn is left out of that charge time, since it raised the cutoff of the schematic's loop by 0.5 % where the model would count 1.7 %. The loop w_c exp(-s tau) / s then falls by 3 dB at x w_c, where x first solves x^2 - 2 x sin(x w_c tau) = 1. Both fits come from the extracted default design, and `make prediction` holds them to it. tresd writes the cutoff at every corner into the parameter file as fc_tt, fc_slow_hot and so on, and the response bench prints the error against the corner's own figure. `--well vdd` puts GM1's well at vdd for the headroom check, a case that the tests keep.

The expander and GM2 share one reference chain, so that its mismatch moves both slopes together and leaves the DC gain alone. GM2's level shift and mirrors hang their gates on the chain's nodes bn, bp, n5 and p6, which would carry GM2's signal around the integrator. Gates under the MIM array, in GM2 and in srd_bias therefore hold each node to its own rail. bn takes 18 times GM2's level-shift gate XM3, 3.44 pF in the default design. bp takes 59 times GM2's XM4, 17.3 pF from the array, GM2's XDG and srd_bias's XDB. n5 and p6 each take enough to put the node's pole at five times the cutoff or lower, 2.22 and 3.01 pF as drawn. The level shift of each cell runs at 20 um, fed by XPT1 and XPT2 and drained by XNB1 and XNB2. These copy two long diodes of the chain, XPD on pf and XND on nd, in strong inversion at 20 um, since the narrow level shift multiplies their error into the DC gain. In strong inversion a copy's current error falls with its length alone, and the kit's models end at 20 um, so XPT1, XPT2 and XPD are each drawn as a stack of series devices, each as many times the role's width at 20 um. A stack of two holds four times the gate area at the same W/L. The level shift itself is not stacked, because it cuts off on the signal's peaks and the stack's middle node then stores charge.

GM1's tail carries m I_B a side through one ratioed copy of the itune diode at its length, and the loads and the output mirror carry m I_B as well, so GM1 draws I_B + 4 m I_B. The kit's 5 V pfet gives about 7 % more current for each volt of V_SD, and at slow_cold the capacitor node leaves the output pfet XPO 0.46 V less than its diode XPC. XPM, a pfet at the tail's density in the vdd well, therefore takes XPC's drain a gate-source voltage over inn, near the capacitor node, where the supply is short, and falls into triode where it is ample. Without it GM1 held 2 mV of offset in the loop at slow_cold, which set the DC gain's mean there at +0.198 dB and most of the corner's second harmonic. tresd keeps m = 1 while gm1 / I_B at tt lies from 14 to 15 /V, which holds the default design at 14.2 /V. Outside that band it sets m so that gm1 / (m I_B) is 15 /V, and more gm1 comes from m, not from a denser pair. Above m = 1 the loads and the output pfets widen with m. Below it they keep their widths, because their share of GM1's offset grows as the area falls. The pair is drawn at 8 um first. It goes to 12 and 16 um when a matching budget is passed, since a longer pair holds more gate area at the same W/L, and to 4 um when the followers' pole is too low. When the corner spread closes the window of tresd's error, the band's top falls by 4 % a step, up to eight steps. `--tail` holds m at a given ratio instead.

tresd predicts the spread under mismatch at tt and slow_cold from the committed sensitivity table `benches/sensitivity.tsv` and the kit's mismatch fit `kit/mismatch.tsv`. Each transistor counts its figure times the sigma of its gate offset at the design's own size. A stack counts the sum of its devices' figures at the sigma of its whole gate area, so that a table taken with one count predicts another. The DC gain's budget holds the nominal DC gain of the table's run at each of the two corners, with three predicted sigma about it, inside the specification's 1 dB. tresd takes the least stack of the feed, from one to three devices, that keeps it. It prints the mean and sigma at both corners, and three sigma of GM1's offset with the followers' against 5 mV, and writes sigma_gain, sigma_gain_slow_cold, gain_mean_tt, gain_mean_slow_cold, sigma_gm1, sigma_follow and spread_gm1 into the parameter file. The other sizes follow the densities and lengths of tresd's plans, and a design past a budget with the largest stack is refused. The default design takes stacks of two, with a mean of +0.029 dB and a sigma of 0.313 dB at slow_cold, 0.967 dB together. The table holds the default design's figures, so another design is predicted with the default's sensitivities at its own sizes. A change of the device lists needs a new table, and its first `make sensitivity` sizes with `TRESD_ARGS="--sensitivity none --series 2"`, which skips the prediction and holds the stack at two. `--series` holds the stack at a given count.

tresd stops with a message and writes nothing in the cases below. A refusal of a design names its bound first, as in "follower pole bound:", and gives the figure in its own unit. Where several pair lengths were tried, the message is that of the attempt that came furthest through the checks.

| case | the message names |
|---|---|
| an input is missing or unparsable | the option |
| a range is reversed or empty, `--tail` is not auto or a ratio from 0.05 to 20, or `--series` is not auto or a count from 1 to 3 | the option |
| a device is under the kit's 0.42 um width or the layout's 0.7 um length | the device limits bound and the role |
| a level-shift device is under 0.84 um, so that the level-shift fault would halve it below the kit's width | the device limits bound and the role |
| GM1 needs more gm1 than its pair reaches at m I_B a side, where m I_B / (n U_T) with n from the fit sets the limit | the weak inversion bound, the gm1 needed, reached and at the limit |
| a device of any of the four transistor cells leaves saturation at the lowest supply at any corner, with I_B at the top of the tuning range | the pair saturation bound for GM1's pair, the headroom bound otherwise, the device, its role and cell, the corner, and the supply needed where one mends it |
| the predicted spread over the corners leaves a window of tresd's error narrower than 5 % either way | the corner spread bound, the corner, its ratio to tt and gm1 / (m I_B) |
| the followers' pole at any corner is less than five times the cutoff at the top of the tuning range | the follower pole bound, the pair's size, the pole and the cutoff |
| a device would run outside the densities of the kit's fit | the fit range bound and the role |
| the supply current estimate passes 40 uA | the supply bound and m |
| the area estimate passes 50,000 um2 | the area bound, the MIM, m and the pair's length |
| the DC gain's predicted mean with three sigma passes 1 dB at tt or slow_cold with the feed's largest stack, or three sigma of GM1's offset with the followers' passes 5 mV | the matching bound, the corner and the figure |
| the sensitivity table or the mismatch fit is missing or garbled, or names a device that the design lacks | the table |
| the limits file lacks a corner of the kit table | the limits file |

On the grid of `make coverage` tresd sizes the designs below, at the default tuning range, supply and standby, in the run on the tree 546b524. The report `doc/coverage.md` gives each design's loop on the schematic and the bound of every refusal. The area bound refuses 17 designs, the DC-gain budget 8 and the followers' pole 1. Four designs that tresd sized under the former budget at tt alone are refused now. The DC-gain budget at slow_cold refuses 50 kHz with 15 pF, 100 kHz with 10 pF and 150 kHz with 5 pF. At 150 kHz with 10 pF the MIM array's search, which takes the least footprint of the array alone, picks an array of two columns whose height raises the expander, and the top's estimate reaches 74,218 um2.

| cutoff | capacitor | m | loop on the schematic against tresd |
|---|---|---|---|
| 100 kHz | 5 pF | 0.22 | -5.8 % |
| 200 kHz | 5 pF | 0.42 | -8.6 % |
| 200 kHz | 10 pF | 1.00 | +0.1 % |
| 400 kHz | 5 pF | 0.75 | -10.4 % |

The schematic lacks the wiring that tresd's delay fit counts for the extracted GM1, so the loop on the schematic reads low where the delay raises the cutoff most. 240 kHz with 10 pF at m = 1.077 and 200 kHz with 5 pF at m = 0.41 were built and signed off whole on the first top, and "tresd design review, findings and cover", section 18, gives their figures. Section 20 of that document gives the packed top and the holds of the shared nodes.

## 2. Sign-off

The project is signed off by the machine's `signoff` command, which the project needs and does not provide.

    signoff run signoff/srd_lpf1.toml

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason, and no release is cut while that list holds a row. The specification table `signoff/srd_lpf1.limits.toml` is a locked copy and is never edited here.

The distortion bench finds the cutoff by AC and drives a sine of four times tresd's standby current at a tenth of it. Its script measures THD over harmonics 2 to 9 on the last 4 of 12 periods, and fails when the 4 periods before them differ, as a run that has not settled. The sign-off runs it at every corner, on 30 mismatch samples at tt for the row thd_mismatch, and on 30 at slow_cold for the project row thd_mismatch_slow_cold. The noise bench integrates the output noise current from 10 Hz to 1 MHz, sensed by a 1 ohm CCVS in the load. The range bench runs at tt only. It steps the input up by the square root of 2 from one standby current until the THD passes -30 dB, halves that bracket six times, and prints the largest input within the limit over the output noise. The fault entry level_shift_half halves the expander's level-shift widths in tresd and must fail the row thd.

## 3. Tools

The tools below are used where they lie on the machine. None is copied into the repository.

| tool | use |
|---|---|
| tclsh 8.6 and tcllib | tresd, the kit generator, the layout drivers and the tests (tcltest) |
| ngspice | kit fit, tresd's prediction tests and every sign-off bench |
| xschem | netlists of the schematics that tresd writes |
| Magic | layout generators and, through signoff, DRC and extraction |
| netgen | LVS, through signoff |
| signoff | DRC, LVS, extraction and the specification over corners, and the extracted netlist that `make law` reads |
| KLayout | the capm.10 check and its test layouts |
| sky130A at `$PDK_ROOT` | models, device generators, xschem symbols |

CACE, which the plan names for the datasheet, is served by PyPI and is not used yet, since the datasheet is not built. OpenVAF for the Verilog-A model is on the machine and not used yet either.

## 4. Run times

The times below were measured on the development machine (8 cores) on 2026-12-23. `make` ran from a fresh clone of main once the top cell was first drawn (commit b6784c1), with the committed tables. `.ci/run` ran from a fresh clone of main with an empty HOME on 2026-12-24 once the feed was stacked and GM1 took XPM (commit 49168b7), and printed 23 min 10 s of user and 1 min 3 s of system CPU time. `make capm` and `make hold` ran within that run, in about 10 s and 2 s. `make fit` ran with JOBS=6 on 2026-12-24 for commit 5e66316, whose fit and mismatch tables it wrote, with GM1's pair at four lengths and every role down to 1 nA. `make mismatch` ran with JOBS=6 once the mismatch fit was added, and its table equalled the one that `make fit` wrote then. `make law` ran on the shared chain (commit f9c9f5a) after the layouts were built, and the sign-off of commit 357da25 found its table equal to a fresh run. `make loop` ran on commit 1f991a3. `make coverage` ran with JOBS=4 on commit ce0ff52 and took 5 min 51 s of user and system CPU time. `make sensitivity` ran with JOBS=6 on commit ca0a001 and took 18 min 24 s of user and system CPU time.

The wall times of those runs are listed below.

| command | wall time |
|---|---|
| `make` | 6 min 56 s |
| `.ci/run` with an empty HOME | 9 min 41 s |
| `make fit` | 2 min 9 s |
| `make mismatch` | 58 s |
| `make law` | 2 min 29 s |
| `make loop` | 10 s |
| `make coverage` | 1 min 59 s |
| `make sensitivity` | 3 min 31 s |

## 5. Folders

The repository holds the folders below.

| folder | content |
|---|---|
| bin/ | the tresd command |
| tresd/ | the tresd Tcl packages and their tests |
| kit/ | the device-fit generator, its roles and the device-fit and mismatch tables it writes |
| xschem/ | schematics and cell symbols written by tresd, the top schematic srd_lpf1 among them |
| layout/ | Magic Tcl generators and their tests |
| benches/ | sign-off decks of the cells and of the filter's response, tuning range, supply current, distortion and output noise, the dynamic-range search, their scripts, the THD measure, the expander law generator and its table, the ideal loop study, the gate-offset sensitivity bench and its table, the coverage bench of tresd's grid, the check of the mismatch prediction, the start-up test, and their tests |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review table, ideal loop study, gate-offset sensitivity, coverage of tresd's grid |
| tests/cases/ | inputs written for the tests, behavioural stand-ins for the expander and for srd_lpf1 (one for the start-up test, and one with a square term and a known noise for the distortion, noise and range benches) and the ideal loop deck among them |
| tests/faults/ | deliberate test bugs, patches that the sign-off's fault entries apply to a copy |
