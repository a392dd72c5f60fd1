v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -620 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} -400 -580 0 0 {name=p4 lab=trim0}
C {devices/iopin.sym} -400 -540 0 0 {name=p5 lab=trim1}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=trim2}
C {devices/iopin.sym} -400 -460 0 0 {name=p7 lab=trim3}
C {devices/iopin.sym} -400 -420 0 0 {name=p8 lab=trim4}
C {devices/iopin.sym} -400 -380 0 0 {name=p9 lab=trim5}
C {devices/iopin.sym} -400 -340 0 0 {name=p10 lab=idac}
T {trim_dac: 6-bit binary current DAC. idac sinks (40 + code) I_u, I_u = iref / 20 = 1 uA at tt, code = sum trim_k 2^k (trim5 MSB).
Every unit is its own nfet 1/4 instance mirrored from the 20-unit diode on iref; each unit has its own series switch
(1/0.5 nfet, gate on its trim pin or on vdd for the 40 base units) that also acts as a cascode: its source sits at
about vdd - Vgs(switch) = 0.95 V, so unit Vds is the same for base and switched units. Pins are driven to vdd or 0.
Matching: unit sigma(I)/I about 1.8 % (60 separate units, tt_mm, scratch); so sigma of the 31 -> 32 step is about
sqrt(63) x 1.8 % = 0.14 LSB and of the full scale (103 units) about 0.2 %.
idac is flat (under 0.1 %) for v(idac) 1.0-1.4 V, where the switches cascode; 2 % low at 0.6 V.} -400 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=D[19:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {XD[19:0]: 20 diode-connected units in parallel, separate instances: iref = 20 I_u.
nfet 1/4 unit (W L = 4 um^2): gm/Id about 9 at 1 uA, sigma(I)/I about 1.8 %; Vgs 0.74 V tt, 0.79 V ss -40 C} 70 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=B[39:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l5 sig_type=std_logic lab=db[39:0]}
C {devices/lab_pin.sym} 20 330 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l7 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {XB[39:0]: 40 always-on base units (B = 40 sets the 2.2:1 trim range with p about 0.85).
nfet 1/4 unit (W L = 4 um^2): gm/Id about 9 at 1 uA, sigma(I)/I about 1.8 %; Vgs 0.74 V tt, 0.79 V ss -40 C} 70 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=SB[39:0] W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 20 230 0 1 {name=l10 sig_type=std_logic lab=db[39:0]}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {XSB[39:0]: base-unit switches held on (gate vdd) so base units see the switched units' Vds.
nfet 1/0.5 switch, one per unit: gate at vdd it is a cascode (source about 0.95 V), off leakage pA} 70 160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=U0 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l13 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l15 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {XU0: 1 unit(s) for trim0 (2^0 I_u), each its own instance, nfet 1/4 like XB} 1870 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=S0 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 70 0 1 {name=l17 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 920 130 0 1 {name=l18 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 880 100 0 0 {name=l19 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 920 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {XS0: series switch of each trim0 unit, gate on trim0; nfet 1/0.5 like XSB} 970 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=U1[1:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l21 sig_type=std_logic lab=d1[1:0]}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l23 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {XU1[1:0]: 2 unit(s) for trim1 (2^1 I_u), each its own instance, nfet 1/4 like XB} 1870 360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=S1[1:0] W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 370 0 1 {name=l25 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 920 430 0 1 {name=l26 sig_type=std_logic lab=d1[1:0]}
C {devices/lab_pin.sym} 880 400 0 0 {name=l27 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 920 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {XS1[1:0]: series switch of each trim1 unit, gate on trim1; nfet 1/0.5 like XSB} 970 360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=U2[3:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l29 sig_type=std_logic lab=d2[3:0]}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l31 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l32 sig_type=std_logic lab=vss}
T {XU2[3:0]: 4 unit(s) for trim2 (2^2 I_u), each its own instance, nfet 1/4 like XB} 1870 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=S2[3:0] W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 670 0 1 {name=l33 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 920 730 0 1 {name=l34 sig_type=std_logic lab=d2[3:0]}
C {devices/lab_pin.sym} 880 700 0 0 {name=l35 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 920 700 0 1 {name=l36 sig_type=std_logic lab=vss}
T {XS2[3:0]: series switch of each trim2 unit, gate on trim2; nfet 1/0.5 like XSB} 970 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=U3[7:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l37 sig_type=std_logic lab=d3[7:0]}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l39 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l40 sig_type=std_logic lab=vss}
T {XU3[7:0]: 8 unit(s) for trim3 (2^3 I_u), each its own instance, nfet 1/4 like XB} 1870 960 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=S3[7:0] W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 970 0 1 {name=l41 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l42 sig_type=std_logic lab=d3[7:0]}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l43 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l44 sig_type=std_logic lab=vss}
T {XS3[7:0]: series switch of each trim3 unit, gate on trim3; nfet 1/0.5 like XSB} 970 960 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=U4[15:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l45 sig_type=std_logic lab=d4[15:0]}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l47 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {XU4[15:0]: 16 unit(s) for trim4 (2^4 I_u), each its own instance, nfet 1/4 like XB} 1870 1260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=S4[15:0] W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l49 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l50 sig_type=std_logic lab=d4[15:0]}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l51 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l52 sig_type=std_logic lab=vss}
T {XS4[15:0]: series switch of each trim4 unit, gate on trim4; nfet 1/0.5 like XSB} 970 1260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=U5[31:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l53 sig_type=std_logic lab=d5[31:0]}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l55 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {XU5[31:0]: 32 unit(s) for trim5 (2^5 I_u), each its own instance, nfet 1/4 like XB} 1870 1560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=S5[31:0] W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l57 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l58 sig_type=std_logic lab=d5[31:0]}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l59 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {XS5[31:0]: series switch of each trim5 unit, gate on trim5; nfet 1/0.5 like XSB} 970 1560 0 0 0.18 0.18 {}
