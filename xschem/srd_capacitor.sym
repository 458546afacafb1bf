v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
note="srd_capacitor, written by tresd size, do not edit"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 40 80 40 {}
L 4 -80 -20 -80 40 {}
L 4 80 -20 80 40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcap dir=inout}
L 7 -100 0 -80 0 {}
T {vcap} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 15 0 0 0.15 0.15 {}
T {@symname} -80 -40 0 0 0.2 0.2 {}
T {@name} -80 45 0 0 0.2 0.2 {}
