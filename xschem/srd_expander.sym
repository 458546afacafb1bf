v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
note="srd_expander, written by tresd size, do not edit"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 7 -100 0 -80 0 {}
T {vdd} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
L 7 -100 40 -80 40 {}
T {ibias} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vcap dir=in}
L 7 -100 60 -80 60 {}
T {vcap} -75 55 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vin dir=out}
L 7 100 0 80 0 {}
T {vin} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vg dir=out}
L 7 100 20 80 20 {}
T {vg} 75 15 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=n5 dir=out}
L 7 100 40 80 40 {}
T {n5} 75 35 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=gp dir=out}
L 7 100 60 80 60 {}
T {gp} 75 55 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=out dir=out}
L 7 100 80 80 80 {}
T {out} 75 75 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=bn dir=out}
L 7 100 100 80 100 {}
T {bn} 75 95 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=bp dir=out}
L 7 100 120 80 120 {}
T {bp} 75 115 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=p6 dir=out}
L 7 100 140 80 140 {}
T {p6} 75 135 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=nd dir=out}
L 7 100 160 80 160 {}
T {nd} 75 155 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=pf dir=out}
L 7 100 180 80 180 {}
T {pf} 75 175 0 1 0.15 0.15 {}
T {@symname} -80 -40 0 0 0.2 0.2 {}
T {@name} -80 205 0 0 0.2 0.2 {}
