* ==============================================================================
* startup_stub.sp    Stand-in for srd_lpf1 whose capacitor node charges by RC
* ==============================================================================

* vcap settles at vdd/2 through 1 Mohm to each rail and 4 pF, a time
* constant of 2 us. The supply current is that divider's and the two
* references', each drawn through 1 Mohm from vdd.
.subckt srd_lpf1 vdd vss iin iout itune ibias
rup    vdd    vcap   1meg
rdown  vcap   vss    1meg
cvcap  vcap   vss    4p
rin    iin    vss    1k
rout   iout   vss    1meg
rtune  vdd    itune  1meg
rbias  vdd    ibias  1meg
.ends
