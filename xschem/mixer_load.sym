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
P 4 5 -100 -50 100 -50 100 50 -100 50 -100 -50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rf dir=inout}
T {rf} -95 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=lo_p dir=inout}
T {lo_p} -95 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=lo_n dir=inout}
T {lo_n} -95 4 0 0 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
T {vss} 95 24 0 1 0.2 0.2 {}
T {@symname} -100 -75 0 0 0.25 0.25 {}
T {@name} -100 55 0 0 0.25 0.25 {}
