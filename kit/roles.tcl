# ==============================================================================
# roles.tcl    Device roles and currents that kit/fit.tcl fits
# ==============================================================================

# Lengths and widths in um, |V_DS| and |V_SB| in V. A diode has V_DS = V_GS.
# The nfet body is vss, and the own-well pfets have their body at the source.
# GM1's match_p shares the vdd well, which lies about 0.7 V above its source
# where it matters, at slow_cold.
# Each role is fitted at its width in the default design, since a 4 um wide
# long pfet already differs from a 6 um one by 2.5 % in gm. GM1's pair is
# fitted at four lengths for tresd to choose among, each at about the width
# that the default cutoff gives it there.

#    role           device  l     w_ref  vds    vsb
role pair_n         nfet    4.0   6.25   1.5    0.0
role pair_p         pfet    4.0   15.39  1.5    0.0
role shift_n        nfet    20.0  3.125  0.7    1.0
role shift_p        pfet    16.0  6.16   0.7    0.0
role stack_n        nfet    20.0  3.125  diode  1.0
role stack_p        pfet    16.0  6.16   diode  0.0
role mirror_n       nfet    4.0   6.25   0.5    0.0
role mirror_p       pfet    4.0   15.39  0.7    0.0
role feed_p         pfet    20.0  4.0    1.0    0.0
role feed_n         nfet    20.0  5.0    0.8    0.0
role follow_n       nfet    16.0  25.0   2.0    0.9
role sink_n         nfet    16.0  25.0   0.9    0.0
role input_short_p  pfet    4.0   24.0   1.0    0.0
role input_p        pfet    8.0   32.0   1.0    0.0
role input_medium_p pfet    12.0  20.0   1.0    0.0
role input_long_p   pfet    16.0  16.0   1.0    0.0
role tail_p         pfet    4.0   40.0   0.7    0.0
role output_p       pfet    6.0   120.0  0.6    0.0
role load_n         nfet    20.0  15.0   diode  0.0
role match_p        pfet    4.0   64.0   0.5    0.7

currents 1e-9 2e-9 5e-9 10e-9 25e-9 50e-9 100e-9 200e-9 500e-9 1e-6 2e-6 5e-6 10e-6 20e-6 50e-6

# The level shift and its diodes, at a tenth of the pair's W/L, stop short
# of the common list's top below 5 V. Their steps are finer, because their
# kp still moves fast at the standby density.
role_currents shift_n 10e-9 25e-9 50e-9 100e-9 200e-9 300e-9 500e-9 700e-9 1e-6 1.5e-6 2e-6 3e-6 5e-6
role_currents shift_p 10e-9 25e-9 50e-9 100e-9 200e-9 300e-9 500e-9 700e-9 1e-6 1.5e-6 2e-6 3e-6 5e-6
role_currents stack_n 10e-9 25e-9 50e-9 100e-9 200e-9 300e-9 500e-9 700e-9 1e-6 1.5e-6 2e-6 3e-6 5e-6
role_currents stack_p 10e-9 25e-9 50e-9 100e-9 200e-9 300e-9 500e-9 700e-9 1e-6 1.5e-6 2e-6 3e-6 5e-6

# The feed of the level shift runs in strong inversion at the standby
# current, and no design takes it past 5 uA.
role_currents feed_p  10e-9 25e-9 50e-9 100e-9 200e-9 300e-9 500e-9 700e-9 1e-6 1.5e-6 2e-6 3e-6 5e-6
role_currents feed_n  10e-9 25e-9 50e-9 100e-9 200e-9 300e-9 500e-9 700e-9 1e-6 1.5e-6 2e-6 3e-6 5e-6

# GM1's pair halves carry m I_B / 2, from about 5 nA to 25 uA, and see
# about 1.0 V source to drain in the filter, where they are fitted. GM1's
# loads and output pfets keep their m = 1 widths under m = 1. The common
# list therefore starts at 1 nA, under 0.07 nA/um at every w_ref of the
# pair, where the weak-inversion limit and not the fit bounds a wide pair.
# The fit counts the body current into the drain current. At the pair's
# lengths the body takes about 1 pA, the solver's gmin across the drain
# junction, at every corner.

# Working currents of the mismatch fit, each at the role's l and w_ref.
# The three pair roles, each a half of GM1's pair, carry half of the
# nominal tuning current.
#
# The kit's mismatch section moves vth0 alone in both devices, through
# delvto with AGAUSS / sqrt(l w mult), and its oxide-thickness line is
# commented out. Runs of pair_n, pair_p, stack_n, stack_p, follow_n and
# tail_p on one seed, 400 copies at 25 nA to 50 uA, gave an offset that grows
# with the current. Against 25 nA it was up to 0.7 % higher at 100 nA, 0.1 %
# to 4.2 % at 1 uA, 1.2 % to 17 % at 10 uA and 4 % to 34 % at 50 uA, the
# long narrow stack diodes highest. At 25 nA the three roles of each device
# gave one area constant within 0.3 %. A table value holds at its role's
# working current only.

#        role           id
mismatch pair_n         1e-6
mismatch pair_p         1e-6
mismatch shift_n        1e-6
mismatch shift_p        1e-6
mismatch stack_n        1e-6
mismatch stack_p        1e-6
mismatch mirror_n       1e-6
mismatch mirror_p       1e-6
mismatch feed_p         1e-6
mismatch feed_n         1e-6
mismatch follow_n       1e-6
mismatch sink_n         1e-6
mismatch input_short_p  0.5e-6
mismatch input_p        0.5e-6
mismatch input_medium_p 0.5e-6
mismatch input_long_p   0.5e-6
mismatch tail_p         1e-6
mismatch output_p       1e-6
mismatch load_n         1e-6
mismatch match_p        1e-6
