* ==============================================================================
* sensitivity_fets.lib    Square-law stand-ins for the 5 V devices
* ==============================================================================

* Each device carries 0.25 mA/V2 times W / L times the square of its gate
* drive, with no threshold, so that a step at its gate moves its current
* and its slope by known amounts. Every process section holds the same.

.lib devices
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b l=1 w=1 nf=1 m=1
.param k = {0.25m * w / l}
bd  d  s  i = k * v(g, s) * v(g, s)
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b l=1 w=1 nf=1 m=1
.param k = {0.25m * w / l}
bd  s  d  i = k * v(s, g) * v(s, g)
.ends
.endl devices

.lib tt
.lib sensitivity_fets.lib devices
.endl tt

.lib ss
.lib sensitivity_fets.lib devices
.endl ss

.lib ff
.lib sensitivity_fets.lib devices
.endl ff

.lib sf
.lib sensitivity_fets.lib devices
.endl sf

.lib fs
.lib sensitivity_fets.lib devices
.endl fs
