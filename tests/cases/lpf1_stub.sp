* ==============================================================================
* lpf1_stub.sp    Behavioural stand-in for srd_lpf1, a known first order
* ==============================================================================

* The pole is stub_fc at 1 uA out of itune and scales with that current.
* The current gain is stub_gain. iin sits on 1 kohm and x holds the
* filtered input, its conductance 1 S at 1 uA. vdd supplies stub_tune
* times the current out of itune and stub_bias times that out of ibias.
.param stub_tune = 5 stub_bias = 17
.subckt srd_lpf1 vdd vss iin iout itune ibias
rin    iin    vss  1k
gin    vss    x    cur = {v(iin) / 1k}
bx     x      vss  i = v(x) * (-v(itune))
cx     x      vss  {1 / (2 * 3.141592653589793 * stub_fc)}
gout   iout   vss  cur = {stub_gain * v(x) * (-v(itune))}
rtune  itune  vss  1meg
rbias  ibias  vss  1meg
bdd    vdd    vss  i = stub_tune * (-v(itune)) * 1u + stub_bias * (-v(ibias)) * 1u
.ends
