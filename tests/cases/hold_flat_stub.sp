* ==============================================================================
* hold_flat_stub.sp    Stand-in for srd_lpf1 with a flat response
* ==============================================================================

* iout draws 1 A for each ampere into iin at every frequency, so that the
* response never falls 3 dB. The shared nodes rest on 1 Mohm.
.subckt srd_lpf1 vdd vss iin iout itune ibias
rin    iin    vss    1k
gout   iout   vss    iin    vss    1m
rbn    bn     vss    1meg
rn5    n5     vss    1meg
rbp    bp     vdd    1meg
rp6    p6     vdd    1meg
rtune  itune  vss    1meg
rbias  ibias  vss    1meg
.ends srd_lpf1
