v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {bias.sym} 0 0 0 0 {name=xbias}
C {devices/lab_pin.sym} -100.0 0.0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100.0 20.0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100.0 40.0 0 0 {name=l3 sig_type=std_logic lab=ib_cg}
C {devices/lab_pin.sym} 100.0 0.0 2 0 {name=l4 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 100.0 20.0 2 0 {name=l5 sig_type=std_logic lab=ib_buf}
T {constant-gm bias with start-up} 160 -120 0 0 0.2 0.2 {}
C {cg_input.sym} 0 360 0 0 {name=xcg}
C {devices/lab_pin.sym} -100.0 320.0 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100.0 340.0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100.0 360.0 0 0 {name=l8 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 100.0 380.0 2 0 {name=l9 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 100.0 400.0 2 0 {name=l10 sig_type=std_logic lab=ib_cg}
T {common-gate input} 160 240 0 0 0.2 0.2 {}
C {active_inductor.sym} 0 720 0 0 {name=xai}
C {devices/lab_pin.sym} -100.0 700.0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100.0 720.0 0 0 {name=l13 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 100.0 740.0 2 0 {name=l14 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 100.0 760.0 2 0 {name=l15 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} -100.0 740.0 0 0 {name=l71 sig_type=std_logic lab=vwj1}
C {devices/lab_pin.sym} -100.0 760.0 0 0 {name=l72 sig_type=std_logic lab=vdm2}
T {active-inductor tank} 160 600 0 0 0.2 0.2 {}
C {trim_dac.sym} 0 1080 0 0 {name=xdac}
C {devices/lab_pin.sym} -100.0 1080.0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100.0 1100.0 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100.0 1120.0 0 0 {name=l18 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} -100.0 1140.0 0 0 {name=l19 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} -100.0 1160.0 0 0 {name=l20 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 100.0 1080.0 2 0 {name=l21 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 100.0 1100.0 2 0 {name=l22 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 100.0 1120.0 2 0 {name=l23 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 100.0 1140.0 2 0 {name=l24 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 100.0 1160.0 2 0 {name=l25 sig_type=std_logic lab=idac}
T {6-bit trim DAC} 160 960 0 0 0.2 0.2 {}
C {buffer.sym} 0 1440 0 0 {name=xbuf}
C {devices/lab_pin.sym} -100.0 1400.0 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100.0 1420.0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100.0 1440.0 0 0 {name=l28 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 100.0 1460.0 2 0 {name=l29 sig_type=std_logic lab=rf_out}
C {devices/lab_pin.sym} -100.0 1480.0 0 0 {name=l30 sig_type=std_logic lab=ib_buf}
T {source-follower buffer} 160 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 1800 0 0 {name=RDMP W=8 L=1 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1830 2 0 {name=l32 sig_type=std_logic lab=vdec}
T {damping ~6 ohm (48 ohm/sq, W 8 / L 1) in series with the bulk decoupling: about sqrt(L/C) of the two 1.4 nH bond wires (vdd and vss) against the bulk, so their resonance (about 0.37 GHz) stays damped (R4-10)} 160 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MDEC W=200 L=10 nf=20 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -30 2 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 30 2 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l35 sig_type=std_logic lab=vdec}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l36 sig_type=std_logic lab=vss}
T {bulk MOS decoupling behind RDMP: 4 x 200/10 um, 8000 um2 of gate, ~67 pF (~8.4 fF/um2). The RF currents close in the local filters (RWJ1/CWJ1, RDM2/CDM2, RVF/CVF, RAI/CAI), so the bulk only holds the rail and damps the bond wires' resonance with the on-chip capacitance (R4-10)} 1260 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 160 0 0 {name=CWT m=1 value=15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 130 2 0 {name=l37 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 1100 190 2 0 {name=l38 sig_type=std_logic lab=vss}
T {estimated load of the top-level route from the drawn core to the CG drain (not drawn; the core's own wiring on tank is extracted)} 1260 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 320 0 0 {name=CWL m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 290 2 0 {name=l39 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 1100 350 2 0 {name=l40 sig_type=std_logic lab=vss}
T {estimated load of the top-level route from the drawn core to the buffer (not drawn; the core's own wiring on lx is extracted)} 1260 300 0 0 0.2 0.2 {}
T {sontank: 915 MHz tuned amplifier with a trimmed active-inductor tank} -600 -400 0 0 0.35 0.35 {}
T {rf_in: 50 ohm common-gate input (DC-blocked off chip). rf_out: source follower into the passive mixer.} -600 -360 0 0 0.22 0.22 {}
C {devices/iopin.sym} -500 -150 0 0 {name=p41 lab=vdd}
C {devices/lab_pin.sym} -500 -150 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -500 -120 0 0 {name=p43 lab=vss}
C {devices/lab_pin.sym} -500 -120 2 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -500 -90 0 0 {name=p45 lab=rf_in}
C {devices/lab_pin.sym} -500 -90 2 0 {name=l46 sig_type=std_logic lab=rf_in}
C {devices/iopin.sym} -500 -60 0 0 {name=p47 lab=rf_out}
C {devices/lab_pin.sym} -500 -60 2 0 {name=l48 sig_type=std_logic lab=rf_out}
C {devices/iopin.sym} -500 -30 0 0 {name=p49 lab=trim0}
C {devices/lab_pin.sym} -500 -30 2 0 {name=l50 sig_type=std_logic lab=trim0}
C {devices/iopin.sym} -500 0 0 0 {name=p51 lab=trim1}
C {devices/lab_pin.sym} -500 0 2 0 {name=l52 sig_type=std_logic lab=trim1}
C {devices/iopin.sym} -500 30 0 0 {name=p53 lab=trim2}
C {devices/lab_pin.sym} -500 30 2 0 {name=l54 sig_type=std_logic lab=trim2}
C {devices/iopin.sym} -500 60 0 0 {name=p55 lab=trim3}
C {devices/lab_pin.sym} -500 60 2 0 {name=l56 sig_type=std_logic lab=trim3}
C {devices/iopin.sym} -500 90 0 0 {name=p57 lab=trim4}
C {devices/lab_pin.sym} -500 90 2 0 {name=l58 sig_type=std_logic lab=trim4}
C {devices/iopin.sym} -500 120 0 0 {name=p59 lab=trim5}
C {devices/lab_pin.sym} -500 120 2 0 {name=l60 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 100.0 40.0 2 0 {name=l901 sig_type=std_logic lab=ib_bst}
C {devices/lab_pin.sym} 100.0 360.0 2 0 {name=l902 sig_type=std_logic lab=ib_bst}
C {devices/iopin.sym} -500 150 0 0 {name=p65 lab=en}
C {devices/lab_pin.sym} -500 150 2 0 {name=l66 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -100.0 60.0 0 0 {name=l67 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -100.0 380.0 0 0 {name=l68 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 100.0 320.0 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100.0 340.0 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RWJ1 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 2 0 {name=l5001 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 30 2 0 {name=l5002 sig_type=std_logic lab=vwj1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l5003 sig_type=std_logic lab=vss}
T {RWJ1 ~1.9 kohm (6 squares of high_po): J1's n-well feed. No DC flows in it (junction leakage only), so it costs no headroom; with CWJ1 it keeps J1's drain-to-well current, which X drives, on chip (R5-3)} 2560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MCWJ1 W=30 L=5 nf=6 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 170 2 0 {name=l5004 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l5005 sig_type=std_logic lab=vwj1}
C {devices/lab_pin.sym} 2420 230 2 0 {name=l5006 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 200 2 0 {name=l5007 sig_type=std_logic lab=vss}
T {CWJ1: MOS capacitor, gate on vwj1 (1.8 V, inverted), 8 x 30/5 um, 1200 um2 of gate, ~10 pF: 17 ohm at 915 MHz against RWJ1, so under 1 % of the well's RF current reaches vdd} 2560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 400 0 0 {name=RDM2 W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 370 2 0 {name=l5008 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 430 2 0 {name=l5009 sig_type=std_logic lab=vdm2}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l5010 sig_type=std_logic lab=vss}
T {RDM2 ~1 kohm (3 squares): M2's drain feed. M2 draws 23-49 uA (codes 0-63), 23-49 mV off its drain, where Vds is above 1 V; M2 carries the tank's circulating current, which closes through CDM2} 2560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MCDM2 W=30 L=5 nf=6 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 570 2 0 {name=l5011 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l5012 sig_type=std_logic lab=vdm2}
C {devices/lab_pin.sym} 2420 630 2 0 {name=l5013 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 600 2 0 {name=l5014 sig_type=std_logic lab=vss}
T {CDM2: MOS capacitor on M2's drain, 8 x 30/5 um, ~10 pF: 17 ohm at 915 MHz against RDM2's 1 kohm} 2560 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 1460 0 0 {name=l5001 sig_type=std_logic lab=vdf}
C {devices/lab_pin.sym} -100 680 0 0 {name=l5002 sig_type=std_logic lab=vdd_ai}
C {sky130_fd_pr/res_high_po.sym} 2400 800 0 0 {name=RVF W=2 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 770 2 0 {name=l5003 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 830 2 0 {name=l5004 sig_type=std_logic lab=vdf}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l5005 sig_type=std_logic lab=vss}
T {RVF ~0.5 kohm (0.95 square of high_po with its heads): the buffer follower's drain feed. 1.0 mA drops 0.5 V; MF's drain then sits about 0.7 V above rf_out, far above its 0.15 V of overdrive} 2560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MCVF W=30 L=5 nf=6 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 970 2 0 {name=l5006 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l5007 sig_type=std_logic lab=vdf}
C {devices/lab_pin.sym} 2420 1030 2 0 {name=l5008 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 1000 2 0 {name=l5009 sig_type=std_logic lab=vss}
T {CVF: MOS capacitor on the follower's drain, 16 x 30/5 um, 2400 um2 of gate, ~20 pF: 9 ohm at 915 MHz against RVF, so about 2 % of the mixer load's RF current reaches vdd} 2560 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2400 1200 0 0 {name=RAI W=12 L=5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1170 2 0 {name=l5010 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 1230 2 0 {name=l5011 sig_type=std_logic lab=vdd_ai}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l5012 sig_type=std_logic lab=vss}
T {RAI ~20 ohm (0.42 square of generic poly, 48 ohm/sq): the active inductor's PFET rail (MP0, J1, MPU2, MPU3 and CF1 together, so a drop is common to the mirror). J1's output conductance and X's wiring draw X's swing from this rail; about 1 mA drops 20 mV, taken from x_headroom. 40 ohm halved the RF current reaching vdd but took X's room at ss_hot, code 49: gain -1.4 dB, bandwidth 124 to 147 MHz (doc/design_notes.md)} 2560 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1400 0 0 {name=MCAI W=30 L=5 nf=6 mult=40 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1370 2 0 {name=l5013 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l5014 sig_type=std_logic lab=vdd_ai}
C {devices/lab_pin.sym} 2420 1430 2 0 {name=l5015 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 1400 2 0 {name=l5016 sig_type=std_logic lab=vss}
T {CAI: MOS capacitor on the inductor's rail, 40 x 30/5 um, 6000 um2 of gate (the budget of J1's rail filter), ~50 pF: 3.5 ohm at 915 MHz against RAI's 20 ohm, so about 17 % of the rail's RF current (X's swing through J1's output conductance, its drain and wiring capacitance) reaches vdd} 2560 1380 0 0 0.2 0.2 {}
