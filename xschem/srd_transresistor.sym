v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
note="srd_transresistor, written by tresd size, do not edit"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 7 -100 0 -80 0 {}
T {vdd} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vx dir=inout}
L 7 -100 40 -80 40 {}
T {vx} -75 35 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vxs dir=out}
L 7 100 0 80 0 {}
T {vxs} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vxg dir=out}
L 7 100 20 80 20 {}
T {vxg} 75 15 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=n5 dir=in}
L 7 -100 60 -80 60 {}
T {n5} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=bn dir=in}
L 7 -100 80 -80 80 {}
T {bn} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=bp dir=in}
L 7 -100 100 -80 100 {}
T {bp} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=nd dir=in}
L 7 -100 120 -80 120 {}
T {nd} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=pf dir=in}
L 7 -100 140 -80 140 {}
T {pf} -75 135 0 0 0.15 0.15 {}
T {@symname} -80 -40 0 0 0.2 0.2 {}
T {@name} -80 165 0 0 0.2 0.2 {}
