* ==============================================================================
* coverage_second.sp    Behavioural cells of srd_lpf1 closing a second order
* ==============================================================================

* As coverage_first.sp, leaks included, but GM1 lags through a pole of
* stub_density I_B over stub_lag, so that the loop has Q = sqrt(stub_lag / C)
* and w0 = stub_density I_B / sqrt(C stub_lag). stub_lag = 40p gives Q = 2
* at 10 pF.
.param stub_density = 12.566370614359172
.param stub_gain = 0.5
.param stub_lag = 40p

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

* mid follows the input difference through the lag, 1 V a volt
.subckt srd_transconductor vdd vss itune inp inn out
rtune  itune  vss  1meg
bmid   vss    mid  i = stub_density * (-v(itune)) * 1u * (v(inp) - v(inn) - v(mid))
cmid   mid    vss  {stub_lag}
rmid   mid    vss  1e12
bout   vss    out  i = stub_density * (-v(itune)) * 1u * v(mid)
rleak  out    vss  1e12
.ends
