* ==============================================================================
* expander_stub.sp    Behavioural stand-in for srd_expander, laws of known shape
* ==============================================================================

* law 1  steepest at -8 I_SB       1u (exp(x/0.2) - exp(-x/0.08))
* law 2  steepest at +8 I_SB       1u (exp(x/0.08) - exp(-x/0.2))
* law 3  steepest inside the range  25u x + 2u tanh((x - 0.05)/0.02)
* law 4  never reaches 8 I_SB       6u tanh(x/0.1)
* with x = v(vcap) - 2.0 V, current into out

.subckt srd_expander vdd vss ibias vcap vin vg n5 gp out bn bp p6 nd pf
.param x0 = 2.0
bout  out  vss  i = law_current(v(vcap) - x0)
rdd   vdd  vss  1meg
rib   ibias vss 1meg
rin   vin  vss  1meg
rvg   vg   vss  1meg
rgp   gp   vss  1meg
rbn   bn   vss  1meg
rn5   n5   vss  1meg
rp6   p6   vss  1meg
rbp   bp   vss  1meg
rnd   nd   vss  1meg
rpf   pf   vss  1meg
* Compare the law number within half a unit: ngspice 45 takes law == 3 as
* false for a parameter law = 3, while 1, 2 and 4 compare true.
.func law_current(x) { (abs(law - 1) < 0.5) * 1u * (exp(x / 0.2) - exp(-x / 0.08))
+                    + (abs(law - 2) < 0.5) * 1u * (exp(x / 0.08) - exp(-x / 0.2))
+                    + (abs(law - 3) < 0.5) * (25u * x + 2u * tanh((x - 0.05) / 0.02))
+                    + (abs(law - 4) < 0.5) * 6u * tanh(x / 0.1) }
.ends
