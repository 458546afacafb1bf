v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {srd_transresistor, written by tresd size, do not edit} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=vx}
C {opin.sym} -400 -260 0 0 {name=p4 lab=vxs}
C {opin.sym} -400 -240 0 0 {name=p5 lab=vxg}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=n5}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=bn}
C {ipin.sym} -400 -180 0 0 {name=p8 lab=bp}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=nd}
C {ipin.sym} -400 -140 0 0 {name=p10 lab=pf}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MF L=16.0 W=25.0 nf=2 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vx}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vxs}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=NF L=16.0 W=25.0 nf=2 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=vxs}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=n5}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MG L=16.0 W=25.0 nf=2 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=vx}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=vxg}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=NG L=16.0 W=25.0 nf=2 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=vxg}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=n5}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=PT1 L=20.0 W=8.0 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 sig_type=std_logic lab=xpt1_1}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=PT1B L=20.0 W=8.0 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=xpt1_1}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=pf}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=PT2 L=20.0 W=8.0 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=pf}
C {lab_pin.sym} 20 170 0 1 {name=l27 sig_type=std_logic lab=xpt2_1}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 200 0 0 {name=PT2B L=20.0 W=8.0 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l29 sig_type=std_logic lab=xpt2_1}
C {lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=pf}
C {lab_pin.sym} 280 170 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 200 0 0 {name=M3 L=20.0 W=3.13 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 sig_type=std_logic lab=gp}
C {lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=bn}
C {lab_pin.sym} 540 230 0 1 {name=l35 sig_type=std_logic lab=vxs}
C {lab_pin.sym} 540 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 200 0 0 {name=M4 L=16.0 W=6.42 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l37 sig_type=std_logic lab=vxs}
C {lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=bp}
C {lab_pin.sym} 800 170 0 1 {name=l39 sig_type=std_logic lab=gp}
C {lab_pin.sym} 800 200 0 1 {name=l40 sig_type=std_logic lab=gp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 200 0 0 {name=NB1 L=20.0 W=5.0 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 sig_type=std_logic lab=vxs}
C {lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1060 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 200 0 0 {name=NB2 L=20.0 W=5.0 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 sig_type=std_logic lab=vxs}
C {lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1320 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M1 L=4.0 W=6.25 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=vx}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=vxs}
C {lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 400 0 0 {name=M2 L=4.0 W=16.04 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l53 sig_type=std_logic lab=vx}
C {lab_pin.sym} 240 400 0 0 {name=l54 sig_type=std_logic lab=gp}
C {lab_pin.sym} 280 370 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 400 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 400 0 0 {name=DG L=20.0 W=64.16 nf=4 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=bp}
C {lab_pin.sym} 540 370 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
