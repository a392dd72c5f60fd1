v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=ib_cg}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=ib_dac}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=ib_buf}
T {bias: constant-gm beta multiplier (M1 : M2 = 1 : 4, R_S), PMOS mirror with three 1:1 outputs sourcing about 20 uA (tt)
into each consumer's nfet diode (0.45-1.0 V), start-up branch off (about 0.3-0.5 uA) once running.
I_ref = gm/R_S law: I = 2 (1 - 1/sqrt(4))^2 / (beta1 R_S^2) in strong inversion, n Ut ln4 / R_S in weak;
M1 is in moderate inversion (Vgs about 0.69 V at tt) so it lies between. Total about 0.1 mA at tt.} -400 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP2 W=24 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {XMP2 pfet 24/2: diode of the mirror on the M2 side; W/L 12 keeps Vsg about 1.25 V at tt,
1.31 V at ss -40 C so M2 keeps 0.3 V of Vds at 1.71 V; L 2 for output resistance} 70 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MP1 W=24 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l7 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {XMP1 pfet 24/2: 1:1 copy into the M1 diode, same size as XMP2} 570 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MOCG W=24 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l10 sig_type=std_logic lab=ib_cg}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l11 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {XMOCG pfet 24/2: ib_cg output, 1:1; Vdsat about 0.2 V leaves room to a 1.0 V
consumer diode at 1.71 V (0.7 % change 0.45 -> 1.0 V)} 1070 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MODAC W=24 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l14 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l15 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {XMODAC pfet 24/2: ib_dac output, 1:1, into the trim DAC's 20-unit diode} 1570 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MOBUF W=24 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l18 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l19 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {XMOBUF pfet 24/2: ib_buf output, 1:1} 2070 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=MC W=15 L=15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l23 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {XMC pfet 15/15 MOS capacitor, about 1.5 pF (tt, Vsg 1.25 V) on the mirror gate pg:
holds pg against supply and output steps} 2570 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2[3:0] W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l25 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l26 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} -20 0 0 0 {name=l27 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {XM2[3:0] nfet 10/1 x4 separate instances: the K = 4 side of the beta multiplier;
each like XM1 so mismatch averages, 5 uA each} 70 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M1 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l29 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 0 0 0 {name=l31 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {XM1 nfet 10/1 diode: moderate inversion at 20 uA (Vgs 0.69 V tt),
L 1 keeps short-channel effects small} 570 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=RS L=0.67 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l33 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 0 330 0 1 {name=l34 sig_type=std_logic lab=nsm}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 300 0 0 {name=RS2 L=0.67 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 270 0 1 {name=l34a sig_type=std_logic lab=nsm}
C {devices/lab_pin.sym} -900 330 0 1 {name=l34b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -920 300 0 0 {name=l34c sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l35 sig_type=std_logic lab=vss}
T {XRS + XRS2: two res_high_po 0.35 x 0.67 um in series, about 3.2 kohm: R_S sets I_ref = 20 uA at tt
(dI/I about -1.45 dR/R); drop about 65 mV. Short segments: half of each is the contact head, which
carries no temperature coefficient in the kit's model, so R_S rises about 290 ppm/K against 450 with
one long body, and the resonance falls less when hot (the kit's poly bodies all rise with temperature)} 70 260 0 0 0.18 0.18 {}
T {Start-up: weak pull-up (four series 0.42/8 pfets, gates at vss) lifts sd when the core is dead (n1 = 0);
XMS3 then pulls the mirror gate pg down, the PMOS mirror drives the M1 diode, n1 rises, XMS2 pulls sd to a few mV
and XMS3 turns off. Branch current once started = pull-up current, 0.25-0.48 uA over the corners.} 1000 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MS1A W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l37 sig_type=std_logic lab=su1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l38 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {XMS1A-D pfet 0.42/8 each, in series (L total 32 um), gates at enb (vss while en is high):
the weak pull-up; under 0.5 uA at ff -40 C 1.89 V; off while en is low} 1070 160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 350 0 0 {name=MS1B W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l40 sig_type=std_logic lab=su1}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l41 sig_type=std_logic lab=su2}
C {devices/lab_pin.sym} 980 350 0 0 {name=l42 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {XMS1B: see XMS1A} 1070 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MS1C W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l44 sig_type=std_logic lab=su2}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l45 sig_type=std_logic lab=su3}
C {devices/lab_pin.sym} 980 500 0 0 {name=l46 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {XMS1C: see XMS1A} 1070 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 650 0 0 {name=MS1D W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l48 sig_type=std_logic lab=su3}
C {devices/lab_pin.sym} 1020 680 0 1 {name=l49 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 980 650 0 0 {name=l50 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {XMS1D: see XMS1A} 1070 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=MS2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l52 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 1620 380 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l54 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l55 sig_type=std_logic lab=vss}
T {XMS2 nfet 2/1, gate on n1: a 1/5 copy of XM1 (2.9-5.5 uA capability over the corners)
against a 0.5 uA pull-up, so sd falls to a few mV once the core runs} 1670 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 650 0 0 {name=MS3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 620 0 1 {name=l56 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1620 680 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l58 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l59 sig_type=std_logic lab=vss}
T {XMS3 nfet 1/0.5: start-up injector, pulls pg to vss while sd is high;
source on vss (not n1) so it can't clamp pg to n1 in a low state} 1670 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MOBST W=24 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l917 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l918 sig_type=std_logic lab=ib_bst}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l919 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l920 sig_type=std_logic lab=vdd}
T {XMOBST pfet 24/2: ib_bst output (the booster of cg_input), 1:1} 2070 -140 0 0 0.18 0.18 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=ib_bst}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=en}
T {Enable (pin en, high = on): a small inverter makes enb. While en is low, XMENP pulls the mirror gate pg to vdd (every PMOS
output off), XMENN1 holds the beta-multiplier gates n1 at vss, the start-up pull-up is off (gates at enb) and XMENSD holds sd at vss,
and XMEN* clamp the four outputs at vss, so each consumer's diode, and the gate it feeds through its resistor, sits at vss.
When en rises the clamps let go and the start-up branch starts the core as after a supply ramp.} 3000 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 230 0 1 {name=lminvpd sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3020 170 0 1 {name=lminvps sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 200 0 0 {name=lminvpg sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3020 200 0 1 {name=lminvpb sig_type=std_logic lab=vdd}
T {XMINVP pfet 1/0.15: enb inverter pull-up; drives only small gates (about 10 fF), so sub-ns edges} 3070 160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 350 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 320 0 1 {name=lminvnd sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3020 380 0 1 {name=lminvns sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 350 0 0 {name=lminvng sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3020 350 0 1 {name=lminvnb sig_type=std_logic lab=vss}
T {XMINVN nfet 0.5/0.15: enb inverter pull-down, half the pfet's width for a mid-rail threshold} 3070 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 500 0 0 {name=MENP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 530 0 1 {name=lmenpd sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3020 470 0 1 {name=lmenps sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 500 0 0 {name=lmenpg sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3020 500 0 1 {name=lmenpb sig_type=std_logic lab=vdd}
T {XMENP pfet 1/0.15: pulls pg to vdd while en is low; nothing pulls pg down then (n1 and sd held at vss), so a minimum device} 3070 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 650 0 0 {name=MENN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 620 0 1 {name=lmenn1d sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3020 680 0 1 {name=lmenn1s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 650 0 0 {name=lmenn1g sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3020 650 0 1 {name=lmenn1b sig_type=std_logic lab=vss}
T {XMENN1 nfet 1/0.15: holds n1 (the XM1/XM2 gates and XMS2) at vss while en is low; its leakage at en high is pA beside 20 uA} 3070 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MENSD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 770 0 1 {name=lmensdd sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 3020 830 0 1 {name=lmensds sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 800 0 0 {name=lmensdg sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3020 800 0 1 {name=lmensdb sig_type=std_logic lab=vss}
T {XMENSD nfet 1/0.15: holds sd at vss while en is low, so the injector XMS3 stays off against XMENP} 3070 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=MENCG W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 170 0 1 {name=lmenib_cgd sig_type=std_logic lab=ib_cg}
C {devices/lab_pin.sym} 3520 230 0 1 {name=lmenib_cgs sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 200 0 0 {name=lmenib_cgg sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3520 200 0 1 {name=lmenib_cgb sig_type=std_logic lab=vss}
T {XMENCG nfet 1/0.15: clamps ib_cg at vss while en is low (the consumer's diode and the gate behind it off); about 1 fF on the pin} 3570 160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 350 0 0 {name=MENDAC W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 320 0 1 {name=lmenib_dacd sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 3520 380 0 1 {name=lmenib_dacs sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 350 0 0 {name=lmenib_dacg sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3520 350 0 1 {name=lmenib_dacb sig_type=std_logic lab=vss}
T {XMENDAC nfet 1/0.15: clamps ib_dac at vss while en is low (the consumer's diode and the gate behind it off); about 1 fF on the pin} 3570 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 500 0 0 {name=MENBUF W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 470 0 1 {name=lmenib_bufd sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 3520 530 0 1 {name=lmenib_bufs sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 500 0 0 {name=lmenib_bufg sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3520 500 0 1 {name=lmenib_bufb sig_type=std_logic lab=vss}
T {XMENBUF nfet 1/0.15: clamps ib_buf at vss while en is low (the consumer's diode and the gate behind it off); about 1 fF on the pin} 3570 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 650 0 0 {name=MENBST W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 620 0 1 {name=lmenib_bstd sig_type=std_logic lab=ib_bst}
C {devices/lab_pin.sym} 3520 680 0 1 {name=lmenib_bsts sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 650 0 0 {name=lmenib_bstg sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3520 650 0 1 {name=lmenib_bstb sig_type=std_logic lab=vss}
T {XMENBST nfet 1/0.15: clamps ib_bst at vss while en is low (the consumer's diode and the gate behind it off); about 1 fF on the pin} 3570 610 0 0 0.18 0.18 {}
