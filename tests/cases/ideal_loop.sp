* ==============================================================================
* ideal_loop.sp    Compressor loop of srd_lpf1 in ideal elements
* ==============================================================================

* Include tresd's srd_lpf1.param and one law file written by
* benches/loop_study.tcl, which defines table_law(u), before this file.
* Voltages are taken from the standby point, u = v - v0.

* ------------------------------------------------------------------------------
* Square law of an ideal class-AB pair
* ------------------------------------------------------------------------------

.param square_v0   = {4 * isb / fprime_tt}
.param square_beta = {fprime_tt * fprime_tt / (8 * isb)}

.func square_law(u) = square_beta / 2 * ((u > -square_v0) * (square_v0 + u) * (square_v0 + u)
+                                      - (u <  square_v0) * (square_v0 - u) * (square_v0 - u))

* law 0 is the square law, law 1 the table
.func expander_law(u, law) = (law < 0.5) * square_law(u) + (law >= 0.5) * table_law(u)

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------

* standby   expander's standby over GM2's
* offset    GM1's input offset with the followers' mismatch, in V
* cap_x     capacitance of GM2's node

.subckt ideal_loop x out law=0 standby=1 offset=0 cap_x=0.3p

* GM2, diode-connected replica at x
brep   x      0      i = expander_law(v(x), law)
cx     x      0      {cap_x}

* GM1 through an all-pass of its mirrors' delay and the followers' lag,
* (1 - s T / 2) / (1 + s T / 2), flat in magnitude and lagging by gm1_delay
* and follow_lag. Its nodes carry 1 V a uA so
* that they stay far above ngspice's voltage tolerance.
bgm1   0      direct i = gm1_tt * (gain_tt * (v(x) - v(cap)) + offset)
rdirect direct 0     1meg
bhalf  0      drive  i = v(direct) / 1meg
rpole  drive  0      1meg
cpole  drive  0      {(gm1_delay + follow_lag) / 2 / 1meg}
bcap   0      cap    i = (2 * v(drive) - v(direct)) / 1meg
ccap   cap    0      {cap + cap_node}

* expander at standby ratio, sinking its current at out
bexp   out    0      i = standby * expander_law(v(cap) / sqrt(standby), law)

.ends
