v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {srd_bias, written by tresd size, do not edit} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -260 0 0 {name=p4 lab=bias_e}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=bp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=RP L=4.0 W=16.04 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=RC L=4.0 W=16.04 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=rn}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=RN L=4.0 W=6.25 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=rn}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=rn}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=RE L=4.0 W=6.25 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=bias_e}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=rn}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=DB L=20.0 W=120.25 nf=5 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
