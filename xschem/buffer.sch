v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {buffer: nfet source follower from the tank node lx to rf_out, AC-coupled by CB, gate biased from a replica; sink mirrored from ibias.} 0 -560 0 0 0.3 0.3 {}
T {out DC = V(nd) + Vgs(MR) - Vgs(MF): MR is one 2-finger slice of MF run at about 1/6 of its current density, so out sits about 60 mV below nd.} 0 -530 0 0 0.25 0.25 {}
T {MF and MR have their bodies on their sources: each sits in its own isolated p-well (deep n-well, tied to vdd) when drawn.} 0 -500 0 0 0.25 0.25 {}
T {ibias pin: about 20 uA sourced in by the bias block's PMOS mirror; the pin sits at V(nd) + Vgs(MR): 1.25 V at tt, 1.12-1.38 V over the corners.} 0 -470 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -420 0 0 {name=p4 lab=vdd}
C {devices/lab_pin.sym} 0 -420 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} 0 -390 0 0 {name=p6 lab=vss}
C {devices/lab_pin.sym} 0 -390 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 0 -360 0 0 {name=p8 lab=in}
C {devices/lab_pin.sym} 0 -360 2 0 {name=l9 sig_type=std_logic lab=in}
C {devices/iopin.sym} 0 -330 0 0 {name=p10 lab=out}
C {devices/lab_pin.sym} 0 -330 2 0 {name=l11 sig_type=std_logic lab=out}
C {devices/iopin.sym} 0 -300 0 0 {name=p12 lab=ibias}
C {devices/lab_pin.sym} 0 -300 2 0 {name=l13 sig_type=std_logic lab=ibias}
C {devices/iopin.sym} 0 -270 0 0 {name=p14 lab=vdf}
C {devices/lab_pin.sym} 0 -270 2 0 {name=l15 sig_type=std_logic lab=vdf}
T {vdf: MF's drain on a pin of its own. MF carries the mixer load's RF current; the top feeds vdf through a resistor from vdd with a capacitor to vss beside MF, so that current closes on chip (R5-3). vdd stays for the p-wells' deep n-well tie.} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -150 0 0 {name=CB model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -180 2 0 {name=l15 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 100 -120 2 0 {name=l16 sig_type=std_logic lab=in}
T {CB 1.27 pF: about 35x the bootstrapped gate load (36 fF seen at in), so only about 0.25 dB is lost at g; bottom plate (c1, met3) on in, the tank side} 190 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 100 0 0 {name=RB W=0.35 L=99.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 70 2 0 {name=l19 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 100 130 2 0 {name=l20 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 80 100 0 0 {name=l21 sig_type=std_logic lab=vss}
T {RB 100 kohm: carries the replica's gate DC to g; alone it loads in with about 110 kohm; RB-CB corner 1.25 MHz} 190 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 350 0 0 {name=MF W=80 L=0.15 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 320 2 0 {name=l24 sig_type=std_logic lab=vdf}
C {devices/lab_pin.sym} 80 350 0 0 {name=l25 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 120 380 2 0 {name=l26 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 120 350 2 0 {name=l27 sig_type=std_logic lab=out}
T {follower W 80 (16 x 5 um) L 0.15, lvt: gm 15.8 mS at 1.0 mA (gm/Id 15) against the mixer load's 2.3 + j1.2 mS; body on source removes gmb (1.7 mS, about 0.5 dB)} 190 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 600 0 0 {name=MR W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 570 2 0 {name=l30 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 80 600 0 0 {name=l31 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 630 2 0 {name=l32 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 120 600 2 0 {name=l33 sig_type=std_logic lab=nd}
T {replica of MF: 2 of its 5 um fingers, same L and body tie; sets gate DC so out tracks nd over corners} 190 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 850 0 0 {name=MD W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 820 2 0 {name=l36 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 80 850 0 0 {name=l37 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 120 880 2 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 850 2 0 {name=l39 sig_type=std_logic lab=vss}
T {sink reference, one unit W 4 L 1: Vgs 0.67 V at 20 uA sets out near 0.6 V; long L for low gds in the sink} 190 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1100 0 0 {name=MS[49:0] W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1070 2 0 {name=l42 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l43 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 120 1130 2 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1100 2 0 {name=l45 sig_type=std_logic lab=vss}
T {sink: 50 separate units equal to MD, 1.0 mA; L 1 keeps gds at 0.12 mS beside the 2.3 mS load (drain 0.16 pF on out); Vds = out about equals Vgs(MD)} 190 1060 0 0 0.2 0.2 {}
