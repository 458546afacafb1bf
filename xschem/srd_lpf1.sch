v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {srd_lpf1, written by tresd size, do not edit} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=iin}
C {opin.sym} -400 -260 0 0 {name=p4 lab=iout}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=itune}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=ibias}
C {srd_bias.sym} 0 0 0 0 {name=XB}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=bias_e}
C {lab_pin.sym} -100 60 0 0 {name=l5 sig_type=std_logic lab=bp}
C {srd_expander.sym} 400 0 0 0 {name=XE}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 20 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 40 0 0 {name=l8 sig_type=std_logic lab=bias_e}
C {lab_pin.sym} 300 60 0 0 {name=l9 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=vin}
C {lab_pin.sym} 500 20 0 1 {name=l11 sig_type=std_logic lab=vg}
C {lab_pin.sym} 500 40 0 1 {name=l12 sig_type=std_logic lab=n5}
C {lab_pin.sym} 500 60 0 1 {name=l13 sig_type=std_logic lab=gp}
C {lab_pin.sym} 500 80 0 1 {name=l14 sig_type=std_logic lab=iout}
C {lab_pin.sym} 500 100 0 1 {name=l15 sig_type=std_logic lab=bn}
C {lab_pin.sym} 500 120 0 1 {name=l16 sig_type=std_logic lab=bp}
C {lab_pin.sym} 500 140 0 1 {name=l17 sig_type=std_logic lab=p6}
C {lab_pin.sym} 500 160 0 1 {name=l18 sig_type=std_logic lab=nd}
C {lab_pin.sym} 500 180 0 1 {name=l19 sig_type=std_logic lab=pf}
C {srd_transresistor.sym} 800 0 0 0 {name=XR}
C {lab_pin.sym} 700 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 20 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 40 0 0 {name=l22 sig_type=std_logic lab=iin}
C {lab_pin.sym} 900 0 0 1 {name=l23 sig_type=std_logic lab=vxs}
C {lab_pin.sym} 900 20 0 1 {name=l24 sig_type=std_logic lab=vxg}
C {lab_pin.sym} 700 60 0 0 {name=l25 sig_type=std_logic lab=n5}
C {lab_pin.sym} 700 80 0 0 {name=l26 sig_type=std_logic lab=bn}
C {lab_pin.sym} 700 100 0 0 {name=l27 sig_type=std_logic lab=bp}
C {lab_pin.sym} 700 120 0 0 {name=l28 sig_type=std_logic lab=nd}
C {lab_pin.sym} 700 140 0 0 {name=l29 sig_type=std_logic lab=pf}
C {srd_transconductor.sym} 1200 0 0 0 {name=XT}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 20 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 40 0 0 {name=l32 sig_type=std_logic lab=itune}
C {lab_pin.sym} 1100 60 0 0 {name=l33 sig_type=std_logic lab=vxg}
C {lab_pin.sym} 1100 80 0 0 {name=l34 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1300 0 0 1 {name=l35 sig_type=std_logic lab=vcap}
C {srd_capacitor.sym} 1600 0 0 0 {name=XC}
C {lab_pin.sym} 1500 0 0 0 {name=l36 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 1500 20 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 40 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 60 0 0 {name=l39 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1500 80 0 0 {name=l40 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1500 100 0 0 {name=l41 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1500 120 0 0 {name=l42 sig_type=std_logic lab=p6}
