* ==============================================================================
* square_stub.sp    Stand-in for srd_lpf1 with a square term and white noise
* ==============================================================================

* The pole stub_fc holds at every tuning current. The output current is
* y + stub_square y^2 / 1 uA for the filtered input y, so a sine of peak A
* through the pole's gain h gives a THD of stub_square A h / 2 uA, all in
* the second harmonic. The only noise is that of stub_noise from iout to
* vss. The other resistors are B sources, which make no noise.
.param stub_fc = 200k stub_square = 0.01 stub_noise = 1k
.subckt srd_lpf1 vdd vss iin iout itune ibias
bin    iin    vss  i = v(iin) / 1k
gin    vss    x    cur = {v(iin) / 1k}
bx     x      vss  i = v(x)
cx     x      vss  {1 / (2 * 3.141592653589793 * stub_fc)}
bout   iout   vss  i = v(x) + stub_square * v(x) * v(x) / 1u
rnoise iout   vss  {stub_noise}
btune  itune  vss  i = v(itune) / 1meg
bbias  ibias  vss  i = v(ibias) / 1meg
.ends
