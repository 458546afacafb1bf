* distortion.sp    Harmonic distortion of srd_lpf1 at a tenth of its cutoff

.include $ROOT/build/tresd/srd_lpf1.param
.param vdd = 3.3

* Input peak in standby currents, and the sine's run in periods
.param drive   = 4
.param periods = 12
.param steps   = 400

* The sine's frequency is the voltage of nsignal, set once the AC run has
* found the cutoff. The AC source carries no current in the transient.
vdd    vdd    0      {vdd}
vss    vss    0      0
vload  iout   0      {vdd / 2}
iac    0      iin    dc 0 ac 1
vsig   nsignal 0     0
bin    0      iin    i = {drive * isb} * sin(2 * pi * v(nsignal) * time)
itune  itune  0      {ib_nom}
ibias  ibias  0      {isb}

xdut vdd vss iin iout itune ibias srd_lpf1

* design values as nodes, for the control script
bpk    npk    0      v = {drive * isb}
bper   nper   0      v = {periods}
bstp   nstp   0      v = {steps}

.control
set num_threads = 1
op
set peak = $&v(npk)
set periods = $&v(nper)
set steps = $&v(nstp)

* Cutoff where the gain falls 3 dB below its value at 10 Hz
ac dec 200 10 100meg
let response = db(-i(vload))
meas ac low find response at = 10
let level = low - 3.0103
meas ac fc when response = level fall = 1
let fc_khz = fc / 1e3

* Sine at a tenth of the cutoff, written out for the THD measure
let signal_hz = fc / 10
let step = 1 / (signal_hz * $steps)
let stop = $periods / signal_hz
let input_peak_ua = 1e6 * $peak
print fc_khz signal_hz input_peak_ua
alter vsig dc = signal_hz
tran $&step $&stop 0 $&step
let output = -i(vload)
wrdata distortion.dat output
.endc

.end
