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
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=iref dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=trim0 dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=trim1 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=trim2 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=trim3 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=trim4 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=trim5 dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=idac dir=inout}
T {vdd} -75 -6 0 0 0.2 0.2 {}
T {vss} -75 14 0 0 0.2 0.2 {}
T {iref} -75 34 0 0 0.2 0.2 {}
T {trim0} -75 54 0 0 0.2 0.2 {}
T {trim1} -75 74 0 0 0.2 0.2 {}
T {trim2} 75 -6 0 1 0.2 0.2 {}
T {trim3} 75 14 0 1 0.2 0.2 {}
T {trim4} 75 34 0 1 0.2 0.2 {}
T {trim5} 75 54 0 1 0.2 0.2 {}
T {idac} 75 74 0 1 0.2 0.2 {}
T {@symname} -40 105 0 0 0.25 0.25 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
T {6-bit current DAC, idac sinks (40+code) x iref/20} -80 120 0 0 0.15 0.15 {}
