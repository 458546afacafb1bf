v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
note="srd_bias, written by tresd size, do not edit"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 7 -100 0 -80 0 {}
T {vdd} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
L 7 -100 40 -80 40 {}
T {ibias} -75 35 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=bias_e dir=out}
L 7 100 0 80 0 {}
T {bias_e} 75 -5 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=bp dir=inout}
L 7 -100 60 -80 60 {}
T {bp} -75 55 0 0 0.15 0.15 {}
T {@symname} -80 -40 0 0 0.2 0.2 {}
T {@name} -80 85 0 0 0.2 0.2 {}
