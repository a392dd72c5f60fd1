v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP0 W=68 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {reference diode for the DAC current (B+code) uA: lvt so ibias sits near 1.0 V, inside the DAC switches room; L 2 as J1} 160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=RF1 W=0.35 L=98 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 130 2 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 0 190 2 0 {name=l7 sig_type=std_logic lab=pg}
T {gate filter of J1 and the replicas: ~100 kohm with CF1 2 pF, corner 0.8 MHz (DR-10)} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=CF1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 2 0 {name=l8 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 0 350 2 0 {name=l9 sig_type=std_logic lab=vdd}
T {gate filter cap, 2 pF to vdd so the gate follows supply noise with the sources} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MJ1 W=816 L=2 nf=96 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 510 2 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 480 0 0 {name=l12 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 480 2 0 {name=l13 sig_type=std_logic lab=vdd}
T {J1: 12 x MP0, ~0.87 mA at code 32; L 2 keeps gds ~50 uS at Vsd 0.6 V (G_X, Q_s); its Cgd and Cdb are most of C_X} 160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MPU2 W=34 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 610 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 670 2 0 {name=l15 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 640 0 0 {name=l16 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 640 2 0 {name=l17 sig_type=std_logic lab=vdd}
T {half-unit copy feeding the J2 diode} 160 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN2D W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 2 0 {name=l18 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 830 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l20 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 800 2 0 {name=l21 sig_type=std_logic lab=vss}
T {J2 reference diode, long L for matching with MJ2} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=RF2 W=0.35 L=98 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 960 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 930 2 0 {name=l23 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 0 990 2 0 {name=l24 sig_type=std_logic lab=n2f}
T {J2 gate filter ~100 kohm with CF2: J2 noise enters lx directly (DR-10)} 160 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1120 0 0 {name=CF2 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1090 2 0 {name=l25 sig_type=std_logic lab=n2f}
C {devices/lab_pin.sym} 0 1150 2 0 {name=l26 sig_type=std_logic lab=vss}
T {J2 gate filter cap 2 pF to vss, where J2 source is} 160 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MJ2 W=3 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1250 2 0 {name=l27 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 20 1310 2 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l29 sig_type=std_logic lab=n2f}
C {devices/lab_pin.sym} 20 1280 2 0 {name=l30 sig_type=std_logic lab=vss}
T {J2: 1.5 x MN2D, ~54 uA at code 32; sets M2 bias and so gm2} 160 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=MPU3 W=17 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1410 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l32 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l33 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 1440 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {quarter-unit copy feeding the cascode bias diode} 160 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MVC W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l35 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l37 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 20 1600 2 0 {name=l38 sig_type=std_logic lab=vss}
T {M3 gate bias: a weak diode, so vc tracks the code and node a sits 0.35-0.6 V} 160 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=CVC model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1730 2 0 {name=l39 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 0 1790 2 0 {name=l40 sig_type=std_logic lab=vss}
T {M3 gate decoupling 2 pF: the cascode gate is AC ground} 160 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M1 W=300 L=0.15 nf=60 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -30 2 0 {name=l41 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1120 30 2 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l43 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l44 sig_type=std_logic lab=vss}
T {M1 transconductor: wide lvt in weak/moderate inversion, gm1 ~17 mS at 0.87 mA; its Cgs is part of C_T} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 160 0 0 {name=M3 W=80 L=0.5 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 130 2 0 {name=l45 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1120 190 2 0 {name=l46 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l47 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1120 160 2 0 {name=l48 sig_type=std_logic lab=vss}
T {M3 cascode: L 0.5 for low gds on X; its gm3 against node a capacitance sets the excess phase that lifts Q} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 320 0 0 {name=M2 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 290 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 350 2 0 {name=l50 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l51 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1120 320 2 0 {name=l52 sig_type=std_logic lab=lx}
T {M2 follower: body on lx (isolated p-well) so Vgs2 stays low and X has room; gm2 ~1 mS at 54 uA} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 480 0 0 {name=CT model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 450 2 0 {name=l53 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 1100 510 2 0 {name=l54 sig_type=std_logic lab=vss}
T {C_T 17x17 (~0.6 pF): with Cgs1 and the coupled tank side puts 915 MHz at code 26 at tt (trim bench), codes to spare both ways} 1260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 640 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 610 2 0 {name=l55 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 1100 670 2 0 {name=l56 sig_type=std_logic lab=lx}
T {Cc 12x12 (~0.3 pF): carries the CG current to lx; the n = Cc/(Cc + C_lx) split steps R_D up by 1/n^2 so BW ~109 MHz at tt, at a 1/n^2 cost in noise at lx} 1260 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 800 0 0 {name=CWX m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 770 2 0 {name=l57 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1100 830 2 0 {name=l58 sig_type=std_logic lab=vss}
T {estimated wire load on X until drawn (a parasitic, not a device)} 1260 780 0 0 0.2 0.2 {}
T {active_inductor: Thanachayanont-Payne cascode active inductor with its tank caps} -600 -400 0 0 0.35 0.35 {}
T {Y(lx) = gm2 + gm1 gm2 / (G_X + jw C_X): L = C_X / (gm1 gm2), loss G_X / (gm1 gm2) and gm2 (body on lx, no gmb2).} -600 -360 0 0 0.22 0.22 {}
T {The trim DAC sinks (B + code) uA from MP0; J1, J2 and the cascode bias copy it, so gm1 gm2 and f0 follow the code.} -600 -335 0 0 0.22 0.22 {}
C {devices/iopin.sym} -500 -150 0 0 {name=p59 lab=vdd}
C {devices/lab_pin.sym} -500 -150 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -500 -120 0 0 {name=p61 lab=vss}
C {devices/lab_pin.sym} -500 -120 2 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -500 -90 0 0 {name=p63 lab=tank}
C {devices/lab_pin.sym} -500 -90 2 0 {name=l64 sig_type=std_logic lab=tank}
C {devices/iopin.sym} -500 -60 0 0 {name=p65 lab=lx}
C {devices/lab_pin.sym} -500 -60 2 0 {name=l66 sig_type=std_logic lab=lx}
C {devices/iopin.sym} -500 -30 0 0 {name=p67 lab=ibias}
C {devices/lab_pin.sym} -500 -30 2 0 {name=l68 sig_type=std_logic lab=ibias}
