* ==============================================================================
* hold_stub.sp    Stand-in for srd_lpf1 whose shared nodes load its pole
* ==============================================================================

* iin sits on 1 kohm and drives x, on 1 Mohm and stub_cap, a pole at
* 200 kHz and a current gain of 1. Each shared node couples a quarter of
* stub_share times stub_cap onto x and leaks to its rail through 1 Tohm.
* Drawn, each coupling is in series with its leak and loads x by about
* 1 pS. Held, the couplings add to stub_cap, which puts the pole at
* 200 kHz / (1 + stub_share).
.param stub_share = 0.01
.param stub_cap = {1 / (2 * 3.141592653589793 * 1e6 * 2e5)}

.subckt srd_lpf1 vdd vss iin iout itune ibias
rin    iin    vss    1k
gin    vss    x      iin    vss    1m
rx     x      vss    1meg
cx     x      vss    {stub_cap}
gout   iout   vss    x      vss    1u
cbn    x      bn     {stub_share * stub_cap / 4}
rbn    bn     vss    1e12
cn5    x      n5     {stub_share * stub_cap / 4}
rn5    n5     vss    1e12
cbp    x      bp     {stub_share * stub_cap / 4}
rbp    bp     vdd    1e12
cp6    x      p6     {stub_share * stub_cap / 4}
rp6    p6     vdd    1e12
rtune  itune  vss    1meg
rbias  ibias  vss    1meg
.ends srd_lpf1
