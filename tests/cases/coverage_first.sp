* ==============================================================================
* coverage_first.sp    Behavioural cells of srd_lpf1 closing a first order
* ==============================================================================

* GM1 gives stub_density times I_B per volt, I_B drawn out of itune. GM2
* gives 1 V an ampere and the expander stub_gain amperes a volt, so that
* the loop is stub_gain / (1 + s C / gm1) with the pole at
* stub_density I_B / (2 pi C). C is the MIM of coverage_capacitor.sp and
* the bench's cap_layout together. The gain of one half keeps the 10 Hz
* level 6 dB off 0 dB. Every other pin rests on 1 Mohm.
*
* GM1's nodes leak through 1 Tohm, which keeps the operating point's first
* step, with no current out of itune yet, off a singular matrix.
.param stub_density = 12.566370614359172
.param stub_gain = 0.5

.subckt srd_bias vdd vss ibias bias_e bp
rbias  ibias  vss  1meg
re     bias_e vss  1meg
rbp    bp     vss  1meg
.ends

.subckt srd_expander vdd vss ibias vcap vin vg n5 gp out bn bp p6 nd pf
evg    vg     vss  vcap vss 1
gout   out    vss  vcap vss {stub_gain}
rin    vin    vss  1meg
rgp    gp     vss  1meg
rnd    nd     vss  1meg
rpf    pf     vss  1meg
.ends

.subckt srd_transresistor vdd vss vx vxs vxg n5 bn bp nd pf
rx     vx     vss  1
exg    vxg    vss  vx vss 1
rxs    vxs    vss  1meg
.ends

.subckt srd_transconductor vdd vss itune inp inn out
rtune  itune  vss  1meg
bout   vss    out  i = stub_density * (-v(itune)) * 1u * (v(inp) - v(inn))
rleak  out    vss  1e12
.ends
