v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {srd_transconductor, written by tresd size, do not edit} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=itune}
C {ipin.sym} -400 -260 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=TB L=4.0 W=40.0 nf=2 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=itune}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=itune}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=T1 L=4.0 W=40.0 nf=2 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=cs}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=itune}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=T2 L=4.0 W=40.0 nf=2 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=cs}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=itune}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=IA1 L=8.0 W=19.03 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 sig_type=std_logic lab=da}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 -30 0 1 {name=l15 sig_type=std_logic lab=cs}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=cs}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=IB1 L=8.0 W=19.03 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=db}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=cs}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=IB2 L=8.0 W=19.03 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=db}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=cs}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=IA2 L=8.0 W=19.03 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 170 0 1 {name=l27 sig_type=std_logic lab=cs}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=cs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 200 0 0 {name=NA L=20.0 W=15.0 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l29 sig_type=std_logic lab=da}
C {lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=da}
C {lab_pin.sym} 280 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 200 0 0 {name=NC L=20.0 W=15.0 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 sig_type=std_logic lab=dc}
C {lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=da}
C {lab_pin.sym} 540 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 200 0 0 {name=NB L=20.0 W=15.0 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l37 sig_type=std_logic lab=db}
C {lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=db}
C {lab_pin.sym} 800 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 200 0 0 {name=NO L=20.0 W=15.0 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=db}
C {lab_pin.sym} 1060 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 200 0 0 {name=PM L=4.0 W=40.0 nf=2 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l45 sig_type=std_logic lab=dc}
C {lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1320 170 0 1 {name=l47 sig_type=std_logic lab=x}
C {lab_pin.sym} 1320 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=PC L=6.0 W=120.0 nf=6 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=dc}
C {lab_pin.sym} 20 370 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 400 0 0 {name=PO L=6.0 W=120.0 nf=6 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 400 0 0 {name=l54 sig_type=std_logic lab=dc}
C {lab_pin.sym} 280 370 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 400 0 1 {name=l56 sig_type=std_logic lab=vdd}
