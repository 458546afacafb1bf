v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {srd_capacitor, written by tresd size, do not edit} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vcap}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p4 lab=bn}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=bp}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=n5}
C {iopin.sym} -400 -200 0 0 {name=p7 lab=p6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C2 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l3 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 260 30 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C3 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 520 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C4 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l7 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 780 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C5 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l9 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 1040 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C6 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l11 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 1300 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C7 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l13 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 0 230 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 200 0 0 {name=C8 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l15 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 260 230 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=C9 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l17 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 520 230 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 200 0 0 {name=C10 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 170 0 1 {name=l19 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 780 230 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=C11 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l21 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 1040 230 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=C12 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l23 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 1300 230 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C13 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l25 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 0 430 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 400 0 0 {name=C14 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l27 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 260 430 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 400 0 0 {name=C15 model=cap_mim_m3_1 W=18.07 L=18.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l29 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 520 430 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 400 0 0 {name=DN L=20.0 W=60.39 nf=3 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 400 0 0 {name=l32 sig_type=std_logic lab=bn}
C {lab_pin.sym} 800 430 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 400 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 400 0 0 {name=DP L=20.0 W=118.62 nf=3 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l36 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1060 370 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 400 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 400 0 0 {name=HN L=20.0 W=40.26 nf=2 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 400 0 0 {name=l40 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1320 430 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=HP L=20.0 W=79.08 nf=2 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l44 sig_type=std_logic lab=p6}
C {lab_pin.sym} 20 570 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l46 sig_type=std_logic lab=vdd}
