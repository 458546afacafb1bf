v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {srd_capacitor, written by tresd size, do not edit} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vcap}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=28.68 L=28.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C2 model=cap_mim_m3_1 W=28.68 L=28.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l3 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 260 30 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C3 model=cap_mim_m3_1 W=28.68 L=28.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 520 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C4 model=cap_mim_m3_1 W=28.68 L=28.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l7 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 780 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C5 model=cap_mim_m3_1 W=28.68 L=28.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l9 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 1040 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C6 model=cap_mim_m3_1 W=28.68 L=28.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l11 sig_type=std_logic lab=vcap}
C {lab_pin.sym} 1300 30 0 1 {name=l12 sig_type=std_logic lab=vss}
