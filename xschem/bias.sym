v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=ib_cg dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=ib_dac dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=ib_buf dir=inout}
T {vdd} -75 -6 0 0 0.2 0.2 {}
T {vss} -75 14 0 0 0.2 0.2 {}
T {ib_cg} -75 34 0 0 0.2 0.2 {}
T {ib_dac} 75 -6 0 1 0.2 0.2 {}
T {ib_buf} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ib_bst dir=inout}
T {ib_bst} 75 34 0 1 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=inout}
T {en} -75 54 0 0 0.2 0.2 {}
T {@symname} -40 85 0 0 0.25 0.25 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
T {constant-gm bias, four 20 uA outputs, enable en} -80 100 0 0 0.15 0.15 {}
