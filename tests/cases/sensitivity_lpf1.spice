* ==============================================================================
* sensitivity_lpf1.spice    Stand-in for srd_lpf1 with two square-law devices
* ==============================================================================

* iin sits on 1 kohm. XN of stub_sink draws k (1 V + v(iin))^2 into iout,
* and XP of stub_source drives 2k (0.5 V - v(iin))^2 out of it, with k =
* 0.25 mA/V2, so that the current gain at zero input is 1. One mV at XN's
* gate raises the gain to 1.0005 and the output by 500.25 nA, and one mV
* at XP's gate lowers the gain to 0.999 and raises the output by 499.5 nA.
.subckt srd_lpf1 vdd vss iin iout itune ibias
rin    iin    vss  1k
rtune  itune  vss  1meg
rbias  ibias  vss  1meg
XS vdd vss iin iout stub_sink
XU vdd vss iin iout
+ stub_source
.ends

.subckt stub_sink vdd vss iin iout
vbias  gate  iin  1.0
XN iout gate vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.0 W=1.0 nf=1 m=1
.ends

.subckt stub_source vdd vss iin iout
efollow  shifted  vdd   iin  vss  1
vbias    shifted  gate  0.5
XP iout gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=2.0 nf=1 m=1
.ends
