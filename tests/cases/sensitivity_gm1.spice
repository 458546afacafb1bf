* ==============================================================================
* sensitivity_gm1.spice    Stand-in for GM1 with two square-law devices
* ==============================================================================

* XIP draws k v(inp)^2 out of the output with k = 0.25 mA/V2, so that one
* mV at its gate reads as 2.0011 mV at the input. XIN drives vdd alone and
* moves nothing.
.subckt srd_transconductor vdd vss itune inp inn out
rtune  itune  vss  1meg
XIP out inp vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.0 W=1.0 nf=1 m=1
XIN vdd inn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.0 W=4.0 nf=1 m=1
.ends
