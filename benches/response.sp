* response.sp    Cutoff and DC gain of srd_lpf1 against tresd's prediction

.include $ROOT/build/tresd/srd_lpf1.param
.param vdd = 3.3

* The load holds iout at half the supply. Both bias references are drawn
* out of their pins, and the signal current is positive into iin.
vdd    vdd    0      {vdd}
vss    vss    0      0
vload  iout   0      {vdd / 2}
iin    0      iin    dc 0 ac 1
itune  itune  0      {ib_nom}
ibias  ibias  0      {isb}

xdut vdd vss iin iout itune ibias srd_lpf1

* design values as nodes, for the control script
bfc    nfc    0      v = {fc_tt}
bisb   nisb   0      v = {isb}

.control
set num_threads = 1
op
set fc_predicted = $&v(nfc)
set standby = $&v(nisb)

* DC gain from the slope at zero input, over a tenth of the standby
let step = $standby / 10
let top = $standby / 2
dc iin -$&top $&top $&step
let gain = -deriv(i(vload))
meas dc slope find gain at = 0
let dc_gain_db = 20 * log10(abs(slope))
print dc_gain_db

* Cutoff where the gain falls 3 dB below its value at 10 Hz
ac dec 200 10 100meg
let response = db(-i(vload))
meas ac low find response at = 10
let level = low - 3.0103
meas ac fc when response = level fall = 1
let fc_khz = fc / 1e3
let fc_error_pct = 100 * (fc - $fc_predicted) / $fc_predicted
print fc_khz fc_error_pct
.endc

.end
