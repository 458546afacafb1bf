* ==============================================================================
* lpf1_stub.sp    Behavioural stand-in for srd_lpf1, a known first order
* ==============================================================================

* The pole is stub_fc and the current gain stub_gain, both set by the
* test. iin sits on 1 kohm, and x holds the filtered input on 1 ohm.
.subckt srd_lpf1 vdd vss iin iout itune ibias
rin    iin    vss  1k
gin    vss    x    cur = {v(iin) / 1k}
rx     x      vss  1
cx     x      vss  {1 / (2 * 3.141592653589793 * stub_fc)}
gout   iout   vss  cur = {stub_gain * v(x)}
rdd    vdd    vss  1meg
rtune  itune  vss  1meg
rbias  ibias  vss  1meg
.ends
