v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MCG W=80 L=0.25 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {common gate, gm-boosted: gm ~5.7 mS at ~0.32 mA (16 x MR); gm (1 + A) + gmb ~ 20 mS matches 50 ohm with A ~2.3 at 915 MHz; drain to the cascode MCC} 160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=RB W=1.41 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 130 2 0 {name=l6 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 0 190 2 0 {name=l7 sig_type=std_logic lab=vss}
T {R_B ~0.7 kohm to vss (RBR / 16): carries the CG current, rf_in ~0.23 V (room for the cascode); takes ~7 % of the source current} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=RD W=1.41 L=7.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 320 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 290 2 0 {name=l9 sig_type=std_logic lab=vdd_d}
C {devices/lab_pin.sym} 0 350 2 0 {name=l10 sig_type=std_logic lab=tank}
T {R_D ~2 kohm DC load, tank ~1.15 V: the CG carries 1/(1 + A) of a plain CG current, so R_D is ~(1 + A) times larger at the same drop; loads lx through the large Cc at n ~1 (0.5 mS)} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MR W=5 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 2 0 {name=l11 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 510 2 0 {name=l12 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} -20 480 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 480 2 0 {name=l14 sig_type=std_logic lab=vss}
T {replica of MCG at 1/16 (same L): diode on ibias (~20 uA)} 160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=RBR W=0.35 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 610 2 0 {name=l16 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 0 670 2 0 {name=l17 sig_type=std_logic lab=vss}
T {replica R_B: 16 x R_B (~11 kohm), so the gate tracks R_B and Vgs} 160 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RG W=0.35 L=98 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 770 2 0 {name=l19 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 0 830 2 0 {name=l20 sig_type=std_logic lab=g}
T {gate feed ~90 kohm from the replica: the booster drives g through CBO at RF} 160 780 0 0 0.2 0.2 {}
T {cg_input: common-gate input stage, broadband 50 ohm match} -600 -400 0 0 0.35 0.35 {}
T {Rin = R_B || 1/(gm (1 + A) + gmb) = 50 ohm, A the booster gain from rf_in to the gate (R3-10). The gate DC comes from a 1/16 replica on ibias with its own 16 x R_B; the booster MB (bias from ibst) drives the gate at RF.} -600 -360 0 0 0.22 0.22 {}
C {devices/iopin.sym} -500 -150 0 0 {name=p27 lab=vdd}
C {devices/lab_pin.sym} -500 -150 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -500 -120 0 0 {name=p29 lab=vss}
C {devices/lab_pin.sym} -500 -120 2 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -500 -90 0 0 {name=p31 lab=rf_in}
C {devices/lab_pin.sym} -500 -90 2 0 {name=l32 sig_type=std_logic lab=rf_in}
C {devices/iopin.sym} -500 -60 0 0 {name=p33 lab=tank}
C {devices/lab_pin.sym} -500 -60 2 0 {name=l34 sig_type=std_logic lab=tank}
C {devices/iopin.sym} -500 -30 0 0 {name=p35 lab=ibias}
C {devices/lab_pin.sym} -500 -30 2 0 {name=l36 sig_type=std_logic lab=ibias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=MBD W=4 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -30 2 0 {name=l1001 sig_type=std_logic lab=ibst}
C {devices/lab_pin.sym} 1120 30 2 0 {name=l1002 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l1003 sig_type=std_logic lab=ibst}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l1004 sig_type=std_logic lab=vss}
T {booster reference diode on ibst (~20 uA): MB is 67 x MBD, same L} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 160 0 0 {name=RBG W=0.35 L=98 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l1005 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 130 2 0 {name=l1006 sig_type=std_logic lab=bg}
C {devices/lab_pin.sym} 1100 190 2 0 {name=l1007 sig_type=std_logic lab=ibst}
T {booster gate feed ~90 kohm from MBD: DC only, bg AC-coupled from rf_in by CBI} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 320 0 0 {name=CBI model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 290 2 0 {name=l1008 sig_type=std_logic lab=bg}
C {devices/lab_pin.sym} 1100 350 2 0 {name=l1009 sig_type=std_logic lab=rf_in}
T {CBI ~4 pF rf_in to the booster gate: 0.9 of rf_in reaches bg past MB input and Miller capacitance; bottom plate on rf_in (low impedance)} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 480 0 0 {name=MB W=270 L=0.25 nf=54 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 450 2 0 {name=l1010 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1120 510 2 0 {name=l1011 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 480 0 0 {name=l1012 sig_type=std_logic lab=bg}
C {devices/lab_pin.sym} 1120 480 2 0 {name=l1013 sig_type=std_logic lab=vss}
T {booster (R3-10): common source from rf_in, gm_b ~27 mS at ~2.0 mA in weak/moderate inversion (67 x MBD): its input noise counts (A/(1+A))^2 / (gm_b Rs)} 1260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 640 0 0 {name=RLB W=11.46 L=2.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l1014 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 610 2 0 {name=l1015 sig_type=std_logic lab=vdd_b}
C {devices/lab_pin.sym} 1100 670 2 0 {name=l1016 sig_type=std_logic lab=bd}
T {booster load ~110 ohm: A = gm_b R_LB ~3, ~2.3 at the CG gate at 915 MHz; same poly as the bias R_S, so A holds over corners} 1260 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 800 0 0 {name=CBO model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 2 0 {name=l1017 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1100 830 2 0 {name=l1018 sig_type=std_logic lab=bd}
T {CBO ~2 pF booster drain to the CG gate: large against the gate and its Cgd; bottom plate on bd (110 ohm)} 1260 780 0 0 0.2 0.2 {}
C {devices/iopin.sym} -500 0 0 0 {name=p37 lab=ibst}
C {devices/lab_pin.sym} -500 0 2 0 {name=l38 sig_type=std_logic lab=ibst}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=MCC W=80 L=0.15 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -30 2 0 {name=l1001 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 2220 30 2 0 {name=l1002 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l1003 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2220 0 2 0 {name=l1004 sig_type=std_logic lab=vss}
T {cascode (R3-12): output resistance ~0.16 Mohm, so the tank impedance does not raise the input impedance (Zin = (1 + Z_tank/r_out)/gm_tot) and the tank does not reach the gate through Cgd} 2360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 160 0 0 {name=RCT W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 160 0 0 {name=l1005 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 130 2 0 {name=l1006 sig_type=std_logic lab=vct}
C {devices/lab_pin.sym} 2200 190 2 0 {name=l1007 sig_type=std_logic lab=vcas}
T {cascode gate divider, top ~29 kohm from vct (vdd through the switch XMSWC): vcas ~0.70 vdd (1.26 V at 1.8 V), cd ~0.7 V: the CG keeps 100 mV over Vdsat at ss_hot (1.71 V), the cascode 0.4 V} 2360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 320 0 0 {name=RCB W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l1008 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 290 2 0 {name=l1009 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2200 350 2 0 {name=l1010 sig_type=std_logic lab=vss}
T {cascode gate divider, bottom ~67 kohm (~19 uA through both)} 2360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 480 0 0 {name=MCVC W=20 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 450 2 0 {name=l1011 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 510 2 0 {name=l1012 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l1013 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2220 480 2 0 {name=l1014 sig_type=std_logic lab=vss}
T {cascode gate decoupling, MOS capacitor ~0.7 pF: the gate is AC ground at 915 MHz} 2360 460 0 0 0.2 0.2 {}
C {devices/iopin.sym} -500 30 0 0 {name=p38 lab=vdd_d}
C {devices/iopin.sym} -500 60 0 0 {name=p39 lab=vdd_b}
C {devices/iopin.sym} -500 90 0 0 {name=p40 lab=en}
T {Enable (pin en, high = on): the bias block clamps ibias and ibst at vss while en is low, so the CG gate (through RG) and the booster gate (through RBG) sit at vss; XMSWC opens the cascode divider, RCB then holds vcas at vss (the cascode off) and the divider draws nothing.} 2200 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=MSWC W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 830 2 0 {name=lmswcd sig_type=std_logic lab=vct}
C {devices/lab_pin.sym} 2220 770 2 0 {name=lmswcs sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 800 0 0 {name=lmswcg sig_type=std_logic lab=enbc}
C {devices/lab_pin.sym} 2220 800 2 0 {name=lmswcb sig_type=std_logic lab=vdd}
T {XMSWC pfet 10/0.15: series switch at the top of the divider, on while en is high; about 0.2 kohm on, 3 mV at 17 uA (vcas 2 mV lower)} 2360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 960 0 0 {name=MCIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 990 2 0 {name=lmcipd sig_type=std_logic lab=enbc}
C {devices/lab_pin.sym} 2220 930 2 0 {name=lmcips sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 960 0 0 {name=lmcipg sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2220 960 2 0 {name=lmcipb sig_type=std_logic lab=vdd}
T {XMCIP pfet 1/0.15: enbc inverter pull-up (enbc = not en), a local copy of the bias block's enb} 2360 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1120 0 0 {name=MCIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 1090 2 0 {name=lmcind sig_type=std_logic lab=enbc}
C {devices/lab_pin.sym} 2220 1150 2 0 {name=lmcins sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 1120 0 0 {name=lmcing sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2220 1120 2 0 {name=lmcinb sig_type=std_logic lab=vss}
T {XMCIN nfet 0.5/0.15: enbc inverter pull-down, half the pfet's width for a mid-rail threshold} 2360 1100 0 0 0.2 0.2 {}
