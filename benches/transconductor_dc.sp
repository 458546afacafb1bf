* transconductor_dc.sp    DC figures of srd_transconductor over the tuning range

.include $ROOT/build/tresd/srd_lpf1.param
.param vdd = 3.3

* The inputs span the followers' sources, 0.6 to 1.25 V, and the output
* the capacitor node, 1.6 to 2.7 V (architecture, section 1.2).
.param vin_low   = 0.6
.param vin_mid   = 0.9
.param vin_high  = 1.25
.param out_low   = 1.6
.param out_mid   = 2.1
.param out_high  = 2.7

vdd   vdd    0  {vdd}
vss   vss    0  0
it    itune  0  {ib_nom}
vcm   cm     0  {vin_mid}
vd    diff   0  dc 0 ac 1
ep    inp    0  vol = {v(cm) + v(diff) / 2}
en    inn    0  vol = {v(cm) - v(diff) / 2}
vo    out    0  {out_mid}

xdut vdd vss itune inp inn out srd_transconductor

* design values as nodes, for the control script
bmin   nmin   0  v = {ib_min}
bnom   nnom   0  v = {ib_nom}
bmax   nmax   0  v = {ib_max}
bratio nratio 0  v = {gm1_ratio}
blow   nlow   0  v = {vin_low}
bhigh  nhigh  0  v = {vin_high}
bolow  nolow  0  v = {out_low}
bohigh nohigh 0  v = {out_high}

.control
set num_threads = 1
* Keep the design values as variables, because vectors of this plot
* are out of reach once the next analysis runs.
op
set tune_min = $&v(nmin)
set tune_nom = $&v(nnom)
set tune_max = $&v(nmax)
set ratio    = $&v(nratio)
set in_low   = $&v(nlow)
set in_high  = $&v(nhigh)
set out_lo   = $&v(nolow)
set out_hi   = $&v(nohigh)

* gm at the three tuning currents, from the slope at zero difference
alter it dc = $tune_min
dc vd -10m 10m 0.5m
let slope = deriv(i(vo))
meas dc gm_low find slope at = 0
meas dc off_low find v(diff) when i(vo) = 0
let gm1_100n_us = 1e6 * gm_low
let offset_100n_mv = 1e3 * off_low
print gm1_100n_us offset_100n_mv

alter it dc = $tune_nom
dc vd -10m 10m 0.5m
let slope = deriv(i(vo))
meas dc gm_nom find slope at = 0
meas dc off_nom find v(diff) when i(vo) = 0
let gm1_1u_us = 1e6 * gm_nom
let offset_1u_mv = 1e3 * off_nom
print gm1_1u_us offset_1u_mv

alter it dc = $tune_max
dc vd -10m 10m 0.5m
let slope = deriv(i(vo))
meas dc gm_high find slope at = 0
meas dc off_high find v(diff) when i(vo) = 0
let gm1_10u_us = 1e6 * gm_high
let offset_10u_mv = 1e3 * off_high
print gm1_10u_us offset_10u_mv

* Output range at the top of the tuning range, the output current within
* 5 % of the branch's m I_B of its value at 2.1 V. The sweep starts at
* 0 V, since a branch under m = 1 holds its current below 0.2 V.
dc vo 0 3.6 5m
let iout  = i(vo)
meas dc i_mid find iout at = 2.1
let shift = abs(iout - i_mid) / ($tune_max * $ratio)
meas dc out_bottom_v when shift = 0.05 fall = 1
meas dc out_top_v    when shift = 0.05 rise = last
print out_bottom_v out_top_v

* Node voltages at 10 uA, inputs and output at the top of their spans,
* then at the bottom
alter vcm dc = $in_high
alter vo  dc = $out_hi
op
let v_vdd_top = v(vdd)
let v_cs_top  = v(xdut.cs)
let v_da_top  = v(xdut.da)
let v_db_top  = v(xdut.db)
let v_dc_top  = v(xdut.dc)
let v_x_top   = v(xdut.x)
let v_out_top = v(out)
let v_in_top  = v(inn)
print v_vdd_top v_cs_top v_da_top v_db_top v_dc_top v_x_top v_out_top v_in_top

alter vcm dc = $in_low
alter vo  dc = $out_lo
op
let v_vdd_bottom = v(vdd)
let v_cs_bottom  = v(xdut.cs)
let v_da_bottom  = v(xdut.da)
let v_db_bottom  = v(xdut.db)
let v_dc_bottom  = v(xdut.dc)
let v_x_bottom   = v(xdut.x)
let v_out_bottom = v(out)
let v_in_bottom  = v(inn)
print v_vdd_bottom v_cs_bottom v_da_bottom v_db_bottom v_dc_bottom v_x_bottom v_out_bottom v_in_bottom

* supply at the nominal tuning current with the inputs at the middle
alter it  dc = $tune_nom
alter vcm dc = 0.9
alter vo  dc = 2.1
op
let idd_1u_ua = -1e6 * i(vdd)
print idd_1u_ua

* delay of the output current behind the input difference at 200 kHz
ac lin 1 200k 200k
let delay_ns = -1e9 * cph(i(vo)) / (2 * pi * 200e3)
print delay_ns
.endc

.end
