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
C {devices/lab_pin.sym} -100.0 680.0 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100.0 700.0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100.0 720.0 0 0 {name=l13 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 100.0 740.0 2 0 {name=l14 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 100.0 760.0 2 0 {name=l15 sig_type=std_logic lab=idac}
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
C {sky130_fd_pr/res_generic_po.sym} 0 1800 0 0 {name=RDMP W=16 L=1 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1830 2 0 {name=l32 sig_type=std_logic lab=vdec}
T {damping ~3 ohm (48 ohm/sq, W 16 / L 1) in series with the bulk decoupling: damps the 1.4 nH bond wire against bulk and RF capacitors together (DR-5)} 160 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MDEC W=200 L=10 nf=20 mult=18 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -30 2 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 30 2 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l35 sig_type=std_logic lab=vdec}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l36 sig_type=std_logic lab=vss}
T {bulk MOS decoupling behind RDMP: 18 x 200/10 um, ~290 pF (~8 fF/um2 of gate). 1.5 times MRF, so that the 1.4 nH wire's resonance with both
(~230 MHz) stays damped: peak |Z(vdd)| 4.9 ohm, as with 9 units and no MRF (4.7 ohm); 9 units with MRF gave 10 ohm, Q ~4 (DR-5)} 1260 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 160 0 0 {name=CWT m=1 value=15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 130 2 0 {name=l37 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 1100 190 2 0 {name=l38 sig_type=std_logic lab=vss}
T {estimated load of the top-level route from the drawn core to the CG drain (not drawn; the core's own wiring on tank is extracted)} 1260 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 320 0 0 {name=CWL m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 290 2 0 {name=l39 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 1100 350 2 0 {name=l40 sig_type=std_logic lab=vss}
T {estimated load of the top-level route from the drawn core to the buffer (not drawn; the core's own wiring on lx is extracted)} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=MRF W=500 L=2 nf=100 mult=25 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 450 2 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 510 2 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 480 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 480 2 0 {name=l64 sig_type=std_logic lab=vss}
T {RF decoupling straight across vdd-vss, no series R: 25 x nfet 500/2 um (fingers 5 um), 25000 um2 of gate, ~200 pF, 0.87 ohm at 915 MHz.
Sized on the pads bench (R3-4): the tank current M2 draws from vdd made vdd swing 0.52 x v(rf_in) through the wire and the damped bulk
(3.4 ohm at 915 MHz; supply_delta_db 0.47 at tt); 150 pF left 0.23 dB (S11), 200 pF 0.18. L 2 um: channel ESR ~0.07 ohm (about 4.8 kohm/sq / 12,
ss_hot), 7 % of the reactance; per area about 3 x lower |Z| at 915 MHz than cap_mim_m3_1 (2 fF/um2). The kit's models are quasi-static (acnqsmod 0):
that ESR is not simulated.} 1260 440 0 0 0.2 0.2 {}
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
