v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP0 W=34 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {reference diode for the DAC current (B+code) uA: lvt so ibias sits near 1.0 V, inside the DAC switches room; L 1 as J1 (mirror devices share L)} 160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=RF1 W=0.35 L=98 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 130 2 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 0 190 2 0 {name=l7 sig_type=std_logic lab=pg}
T {gate filter of J1 and the replicas: ~100 kohm with CF1 2 pF, corner 0.8 MHz (DR-10); drawn as two 49 um segments in one guard ring} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=CF1 W=592 L=0.5 nf=37 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 350 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 320 0 0 {name=l1006 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 320 2 0 {name=l1007 sig_type=std_logic lab=vdd}
T {CF1, J1's gate filter cap to the rail as a MOS cap (pfet_01v8_lvt, gate pg, source, drain and n-well on vdd, inverted at Vsg 0.59-0.88 V): ~2 pF, 1.83-2.07 pF over the corners, with RF1 the 0.8 MHz corner (DR-10). pg is J1's gate at RF (X's swing enters through J1's Cgd), so L 0.5: about 10 ohm in series (channel, both gate bars, contacts) where L 1 had 22 ohm and cost 0.35 dB of gain at tt; 37 fingers of 16 um fill the right column} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MJ1 W=408 L=1 nf=48 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 510 2 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 480 0 0 {name=l12 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 480 2 0 {name=l13 sig_type=std_logic lab=vwj1}
T {J1: 12 x MP0, ~0.8 mA at code 21; L 1 halves its drain and contact capacitance on X against L 2 (extracted, most of C_X), gds ~0.12 mS} 160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MPU2 W=17 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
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
T {J2 gate filter ~100 kohm with CF2: J2 noise enters lx directly (DR-10); drawn as two 49 um segments in one guard ring} 160 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=CF2 W=127.4 L=2 nf=13 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1090 2 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1150 2 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l1008 sig_type=std_logic lab=n2f}
C {devices/lab_pin.sym} 20 1120 2 0 {name=l1009 sig_type=std_logic lab=vss}
T {CF2, J2's gate filter cap as a MOS cap (nfet_01v8, gate n2f at 1.0-1.25 V, source, drain and body on vss): ~2 pF, 1.98-1.99 pF over the corners, with RF2 the 0.8 MHz corner (DR-10); n2f carries no RF, so L 2 (about 18 ohm in series) for the least area; 13 fingers of 9.8 um fill the right column} 160 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MJ2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1250 2 0 {name=l27 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 20 1310 2 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l29 sig_type=std_logic lab=n2f}
C {devices/lab_pin.sym} 20 1280 2 0 {name=l30 sig_type=std_logic lab=vss}
T {J2: 1 x MN2D, ~33 uA at code 21; sets M2 bias and so gm2 (~0.65 mS): Q_p = 1/(w0 L gm2) and M2 noise both fall with it} 160 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=MPU3 W=8.5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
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
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=CVC W=207 L=1 nf=23 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1730 2 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1790 2 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l1010 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 20 1760 2 0 {name=l1011 sig_type=std_logic lab=vss}
T {CVC, M3's gate decoupling as a MOS cap (nfet_01v8, gate vc at 1.16-1.51 V, source, drain and body on vss): 1.67 pF, flat over the corners. vc's small RF swing (X's, through M3's Cgd) is part of the damping at code 63: with 1.92 pF (23 x 10.35 um) the ring at ff_cold decayed in 9.6 ns (limit 10; the 31 x 31 MIM, 1.72 pF there, 7.9 ns), with 1.67 pF 8.7 ns, for 137 against 133 MHz of bandwidth at ss_hot; L 1 with both gate bars fed keeps about 7 ohm in series against 104 ohm of reactance at 915 MHz; 23 fingers of 9 um fill the right column} 160 1740 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1120 290 2 0 {name=l49 sig_type=std_logic lab=vdm2}
C {devices/lab_pin.sym} 1120 350 2 0 {name=l50 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l51 sig_type=std_logic lab=xg}
C {devices/lab_pin.sym} 1120 320 2 0 {name=l52 sig_type=std_logic lab=lx}
T {M2 follower: body on lx (isolated p-well) so Vgs2 stays low and X has room; gm2 ~0.65 mS at 33 uA, weak inversion; gate from X through RTAU} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 480 0 0 {name=CT model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 450 2 0 {name=l53 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 1100 510 2 0 {name=l54 sig_type=std_logic lab=vss}
T {C_T 12x12 (~0.3 pF): lx carries ~0.9 pF in all with Cgs1, the tank side and wiring; M1 and J1 noise grow as C_lx^2 (R3-1)} 1260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 640 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 610 2 0 {name=l55 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 1100 670 2 0 {name=l56 sig_type=std_logic lab=lx}
T {Cc 30x30 (~1.8 pF): n = v_lx/v_tank ~1, so the inductor noise at lx is not stepped up by 1/n^2 (R3-1); blocks the CG DC from lx (R3-9)} 1260 620 0 0 0.2 0.2 {}
T {active_inductor: Thanachayanont-Payne cascode active inductor with its tank caps} -600 -400 0 0 0.35 0.35 {}
T {Y(lx) = gm2 + gm1 gm2 / (G_X + jw C_X): L = C_X / (gm1 gm2), loss G_X / (gm1 gm2) and gm2 (body on lx, no gmb2). RTAU || CPT delays X on its way to M2 by tau: - w0^2 C_lx tau at resonance.} -600 -360 0 0 0.22 0.22 {}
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
C {devices/iopin.sym} -500 0 0 0 {name=p69 lab=vwj1}
C {devices/lab_pin.sym} -500 0 2 0 {name=l70 sig_type=std_logic lab=vwj1}
C {devices/iopin.sym} -500 30 0 0 {name=p71 lab=vdm2}
C {devices/lab_pin.sym} -500 30 2 0 {name=l72 sig_type=std_logic lab=vdm2}
T {vwj1: J1's n-well (its body) on a pin of its own. X swings hundreds of times v(rf_in), and J1's drain-to-well junction (about 57 % of C_X) carries that current into the well: the top feeds the well through a resistor from vdd and closes it to vss beside J1 (no DC flows). vdm2: M2's drain, which carries the tank's circulating current; the top feeds it through a filter of its own (R5-3).} -600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=RTAU W=5.73 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l1001 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 -30 2 0 {name=l1002 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2200 30 2 0 {name=l1003 sig_type=std_logic lab=xg}
T {RTAU ~0.18 kohm X to the M2 gate: with the M2 gate capacitance a small fixed lag, a negative conductance -w0^2 C_lx tau at lx that takes back part of the losses (R3-2); larger values ring at code 63 at ff_cold (extracted)} 2360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 160 0 0 {name=CPT model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 130 2 0 {name=l1004 sig_type=std_logic lab=xg}
C {devices/lab_pin.sym} 2200 190 2 0 {name=l1005 sig_type=std_logic lab=x}
T {CPT 19x19 (~0.75 pF) across RTAU: the lag, about w RTAU C_g / (1 + (w RTAU CPT)^2), falls off above 1/(2 pi RTAU CPT) ~1.2 GHz, so code 63 (1.3-1.7 GHz) keeps more of its loss than the trimmed codes (R3-13); 14x14 left a 12.5 ns decay at ff_cold, code 63 (R4-5), 19x19 7.9 ns (8.6 ns with the MOS filter capacitors)} 2360 140 0 0 0.2 0.2 {}
