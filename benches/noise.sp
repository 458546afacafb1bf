* noise.sp    Output noise current of srd_lpf1

.include $ROOT/build/tresd/srd_lpf1.param
.param vdd = 3.3

* ngspice takes no current as a noise output, so the load's current is
* sensed by a 1 ohm CCVS and the noise is read at its node.
vdd    vdd    0      {vdd}
vss    vss    0      0
vload  iout   0      {vdd / 2}
hsense nsense 0      vload  1
iin    0      iin    dc 0 ac 1
itune  itune  0      {ib_nom}
ibias  ibias  0      {isb}

xdut vdd vss iin iout itune ibias srd_lpf1

.control
set num_threads = 1
op
noise v(nsense) iin dec 50 10 1meg
setplot noise2
let noise_na = 1e9 * onoise_total
print noise_na
.endc

.end
