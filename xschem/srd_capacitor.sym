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
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcap dir=inout}
L 7 -100 0 -80 0 {}
T {vcap} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout}
L 7 -100 40 -80 40 {}
T {vdd} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=bn dir=inout}
L 7 -100 60 -80 60 {}
T {bn} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=bp dir=inout}
L 7 -100 80 -80 80 {}
T {bp} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=n5 dir=inout}
L 7 -100 100 -80 100 {}
T {n5} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=p6 dir=inout}
L 7 -100 120 -80 120 {}
T {p6} -75 115 0 0 0.15 0.15 {}
T {@symname} -80 -40 0 0 0.2 0.2 {}
T {@name} -80 145 0 0 0.2 0.2 {}
