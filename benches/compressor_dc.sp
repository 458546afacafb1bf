* compressor_dc.sp    srd_expander and its replica srd_transresistor swept together

.include $ROOT/build/tresd/srd_lpf1.param
.param vdd = 3.3

vdd   vdd    0  {vdd}
vss   vss    0  0
ibe   ibe    0  {isb}
vcap  vcap   0  2.0
vout  out    0  {vdd/2}

* GM2's node follows the expander's capacitor port, so both see one v
evx   vx     0  vcap 0 1
vsx   vx     vxd  0

* GM2 runs on the expander's reference chain, as in srd_lpf1
xexp vdd vss ibe vcap vin vg n5 gp out bn bp p6 nd pf srd_expander
xrep vdd vss vxd vxs vxg n5 bn bp nd pf srd_transresistor

* standby current as a node, for the control script
bisb  nisb   0  v = {isb}

.control
set num_threads = 1

* f'(v) of the expander and gm2 of the replica at each v
dc vcap 1.0 3.0 0.5m
let iout   = -i(vout)
let ix     = i(vsx)
let fprime = deriv(iout)
let gm2    = deriv(ix)
let ratio  = gm2 / fprime
let isb    = v(nisb)[0]
let ineg8  = -8 * isb
let ipos8  =  8 * isb
meas dc v_neg8 when iout = ineg8
meas dc v_zero when iout = 0
meas dc v_pos8 when iout = ipos8
meas dc ratio_max_at max ratio from = v_neg8 to = v_pos8
meas dc ratio_min_at min ratio from = v_neg8 to = v_pos8
meas dc ratio_zero   find ratio at = v_zero
meas dc ix_zero      find ix at = v_zero

* The ends count as the interior extremes do.
meas dc ratio_neg8 find ratio at = v_neg8
meas dc ratio_pos8 find ratio at = v_pos8
compose ratio_ends values $&ratio_neg8 $&ratio_max_at $&ratio_min_at $&ratio_pos8
let k_max      = vecmax(ratio_ends)
let k_min      = vecmin(ratio_ends)
let k_zero     = ratio_zero
let ix_zero_na = 1e9 * ix_zero
print k_max k_min k_zero ix_zero_na

* Followers into GM1 at the expander's standby, one v on both gates
alter vcap dc = $&v_zero
op
let follower_offset_mv = 1e3 * (v(vg) - v(vxg))
let v_vx  = v(vx)
let v_vxs = v(vxs)
let v_vxg = v(vxg)
let idd_ua = -1e6 * i(vdd)
print follower_offset_mv v_vx v_vxs v_vxg idd_ua
.endc

.end
