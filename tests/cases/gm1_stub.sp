* ==============================================================================
* gm1_stub.sp    Behavioural stand-in for srd_transconductor's full steer
* ==============================================================================

* out sources stub_tail times twice the current out of itune while inp
* sits 0.65 V over inn, and sinks as much the other way.
.param stub_tail = 1
.subckt srd_transconductor vdd vss itune inp inn out
rtune  itune  vss  1meg
bout   vss    out  i = stub_tail * 2 * (-v(itune)) * 1u * (v(inp) - v(inn)) / 0.65
.ends
