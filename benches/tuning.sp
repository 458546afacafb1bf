* tuning.sp    Cutoff of srd_lpf1 at both ends of the tuning range

.include $ROOT/build/tresd/srd_lpf1.param
.param vdd = 3.3

* GM1 is read alone at its pins with its inputs steered fully apart, so
* that its output carries the whole tail current through one mirror path.
.param steer_low  = 0.6
.param steer_high = 1.25
.param out_mid    = 2.1

vdd    vdd    0      {vdd}
vss    vss    0      0
vload  iout   0      {vdd / 2}
iin    0      iin    dc 0 ac 1
itune  itune  0      {ib_min}
ibias  ibias  0      {isb}

xdut vdd vss iin iout itune ibias srd_lpf1

vgm    gvdd   0      {vdd}
igm    gtune  0      {ib_min}
vinp   ginp   0      {steer_high}
vinn   ginn   0      {steer_low}
vgout  gout   0      {out_mid}
xgm1 gvdd 0 gtune ginp ginn gout srd_transconductor

* design values as nodes, for the control script
bmin   nmin   0      v = {ib_min}
bmax   nmax   0      v = {ib_max}
blow   nlow   0      v = {fc_ib_min}
bhigh  nhigh  0      v = {fc_ib_max}
bsl    nsl    0      v = {steer_low}
bsh    nsh    0      v = {steer_high}

.control
set num_threads = 1
op
set tune_min = $&v(nmin)
set tune_max = $&v(nmax)
set fc_low_predicted = $&v(nlow)
set fc_high_predicted = $&v(nhigh)
set in_low = $&v(nsl)
set in_high = $&v(nsh)

* Tail current at the bottom of the range, as the mean of the output
* current steered each way. GM1 sources into out while inp sits high.
let sourced = i(vgout)
set sourced_low = $&sourced
alter vinp dc = $in_low
alter vinn dc = $in_high
op
let tail_low_na = 1e9 * ($sourced_low - i(vgout)) / 2
let tail_low_error_pct = 100 * (tail_low_na * 1e-9 / (2 * $tune_min) - 1)
print tail_low_na tail_low_error_pct

ac dec 200 10 100meg
let response = db(-i(vload))
meas ac low find response at = 10
let level = low - 3.0103
meas ac fc_low when response = level fall = 1
set cutoff_low = $&fc_low
let fc_low_khz = fc_low / 1e3
let fc_low_error_pct = 100 * (fc_low - $fc_low_predicted) / $fc_low_predicted
print fc_low_khz fc_low_error_pct

* Top of the range, steered the other way first
alter itune dc = $tune_max
alter igm dc = $tune_max
op
let sunk = i(vgout)
set sunk_high = $&sunk
alter vinp dc = $in_high
alter vinn dc = $in_low
op
let tail_high_ua = 1e6 * (i(vgout) - $sunk_high) / 2
let tail_high_error_pct = 100 * (tail_high_ua * 1e-6 / (2 * $tune_max) - 1)
print tail_high_ua tail_high_error_pct

ac dec 200 10 100meg
let response = db(-i(vload))
meas ac high find response at = 10
let level = high - 3.0103
meas ac fc_high when response = level fall = 1
meas ac peak_high max response
let peaking_high_db = peak_high - high
let fc_high_khz = fc_high / 1e3
let fc_high_error_pct = 100 * (fc_high - $fc_high_predicted) / $fc_high_predicted
let fc_ratio = fc_high / $cutoff_low
print fc_high_khz fc_high_error_pct peaking_high_db fc_ratio
.endc

.end
