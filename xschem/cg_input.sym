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
B 5 -102.5 -2.5 -97.5 2.5 {name=rf_in dir=inout}
T {rf_in} -95 -6 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=tank dir=inout}
T {tank} 95 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ibias dir=inout}
T {ibias} 95 34 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ibst dir=inout}
T {ibst} 95 -6 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vdd_d dir=inout}
T {vdd_d} 95 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vdd_b dir=inout}
T {vdd_b} 95 -26 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=inout}
T {en} -95 14 0 0 0.2 0.2 {}
T {@symname} -100 -85 0 0 0.25 0.25 {}
T {@name} -100 65 0 0 0.25 0.25 {}
