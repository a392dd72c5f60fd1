v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -60 100 -60 100 60 -100 60 -100 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
T {vdd} -95 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
T {vss} -95 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=inout}
T {in} -95 -6 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=out dir=inout}
T {out} 95 14 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=inout}
T {ibias} -95 34 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vdf dir=inout}
T {vdf} -95 14 0 0 0.2 0.2 {}
T {@symname} -100 -85 0 0 0.25 0.25 {}
T {@name} -100 65 0 0 0.25 0.25 {}
