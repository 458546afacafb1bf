* expander_dc.sp    DC transfer of srd_expander from its capacitor port

.include $ROOT/build/tresd/srd_lpf1.param
.param vdd = 3.3

vdd   vdd    0  {vdd}
vss   vss    0  0
ib    ibias  0  {isb}
vcap  vcap   0  2.0
vout  out    0  {vdd/2}

xdut vdd vss ibias vcap vin vg n5 gp out bn bp p6 nd pf srd_expander

* standby current as a node, for the control script
bisb  nisb   0  v = {isb}

.control
set num_threads = 1

* transfer and slope at the output currents of the rows
dc vcap 1.0 3.0 0.5m
let iout  = -i(vout)
let slope = deriv(iout)
let icap  = abs(i(vcap))
let isb   = v(nisb)[0]
let ineg8 = -8 * isb
let ineg4 = -4 * isb
let ipos4 =  4 * isb
let ipos8 =  8 * isb
meas dc v_neg8 when iout = ineg8
meas dc v_neg4 when iout = ineg4
meas dc v_zero when iout = 0
meas dc v_pos4 when iout = ipos4
meas dc v_pos8 when iout = ipos8
meas dc slope_neg8 find slope at = v_neg8
meas dc slope_neg4 find slope at = v_neg4
meas dc slope_zero find slope at = v_zero
meas dc slope_pos4 find slope at = v_pos4
meas dc slope_pos8 find slope at = v_pos8
meas dc slope_max  max  slope from = v_neg8 to = v_pos8
meas dc icap_max   max  icap  from = v_neg8 to = v_pos8

* The interior maximum misses the ends, and f' is steepest at -8 I_SB.
compose slope_ends values $&slope_neg8 $&slope_max $&slope_pos8
let slope_peak = vecmax(slope_ends)
let isb_tresd_ua    = 1e6 * isb
let fprime_neg8_us  = 1e6 * slope_neg8
let fprime_neg4_us  = 1e6 * slope_neg4
let fprime0_us      = 1e6 * slope_zero
let fprime_pos4_us  = 1e6 * slope_pos4
let fprime_pos8_us  = 1e6 * slope_pos8
let fprime_max_us   = 1e6 * slope_peak
let slope_ratio     = slope_peak / slope_zero
let icap_max_na     = 1e9 * icap_max
let vcap_span_neg_v = v_zero - v_neg8
let vcap_span_pos_v = v_pos8 - v_zero
print isb_tresd_ua fprime_neg8_us fprime_neg4_us fprime0_us fprime_pos4_us fprime_pos8_us
print fprime_max_us slope_ratio icap_max_na vcap_span_neg_v vcap_span_pos_v

* standby at the pins
alter vcap dc = $&v_zero
op
let v_vdd   = v(vdd)
let v_vcap  = v(vcap)
let v_vin   = v(vin)
let v_vg    = v(vg)
let v_ibias = v(ibias)
let v_gp    = v(gp)
let v_bn    = v(bn)
let v_n5    = v(n5)
let v_p6    = v(p6)
let v_bp    = v(bp)
let v_nd    = v(nd)
let v_pf    = v(pf)
let v_out   = v(out)
let idd_ua  = -1e6 * i(vdd)
print v_vdd v_vcap v_vin v_vg v_ibias v_gp v_bn v_n5 v_p6 v_bp v_nd v_pf v_out idd_ua

* The pair's pfet has no drain voltage with out at vdd, so the pin reads
* the nfet half alone, and the pfet half with out at vss.
alter vout dc = $&v_vdd
op
let isb_n_ua      = -1e6 * i(vout)
let isb_error_pct = 100 * (isb_n_ua / (1e6 * v(nisb)) - 1)
print isb_n_ua isb_error_pct
alter vout dc = 0
op
let isb_p_ua = 1e6 * i(vout)
print isb_p_ua
.endc

.end
