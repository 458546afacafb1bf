* supply.sp    Current drawn from vdd by srd_lpf1 with no input

.include $ROOT/build/tresd/srd_lpf1.param
.param vdd = 3.3

* Both references are drawn out of their pins, and iin carries no current.
vdd    vdd    0      {vdd}
vss    vss    0      0
vload  iout   0      {vdd / 2}
iin    0      iin    0
itune  itune  0      {ib_nom}
ibias  ibias  0      {isb}

xdut vdd vss iin iout itune ibias srd_lpf1

* design values as nodes, for the control script
bmax   nmax   0      v = {ib_max}
best   nest   0      v = {idd_tresd}

.control
set num_threads = 1
op
set tune_max = $&v(nmax)
let idd_ua = -1e6 * i(vdd)
let idd_tresd_ua = 1e6 * v(nest)
let idd_error_pct = 100 * (idd_ua - idd_tresd_ua) / idd_tresd_ua
print idd_ua idd_tresd_ua idd_error_pct

* The same at the top of the tuning range
alter itune dc = $tune_max
op
let idd_high_ua = -1e6 * i(vdd)
print idd_high_ua
.endc

.end
