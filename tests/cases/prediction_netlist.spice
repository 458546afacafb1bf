* prediction_netlist.spice    Extracted top whose capacitor node holds 600 fF of wiring
.subckt srd_lpf1 vdd vss iin iout itune ibias
X0 vdd vcap vg vss sky130_fd_pr__nfet_g5v0d10v5 ad=3.625 pd=25.58 as=1.8125 ps=12.79 w=12.5 l=16
X1 vcap vss sky130_fd_pr__cap_mim_m3_1 l=28.68 w=28.68
Cw0 vcap vss 5.0e-13
Cw1 vg vcap 1.0e-13
Cw2 vg vss 3.0e-15
.ends srd_lpf1
