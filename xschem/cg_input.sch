v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MCG W=200 L=0.15 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {common gate: gm+gmb ~17.5 mS at ~0.8 mA in weak inversion, so R_B || 1/(gm+gmb) = 50 ohm} 160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=RB W=5.73 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 130 2 0 {name=l6 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 0 190 2 0 {name=l7 sig_type=std_logic lab=vss}
T {R_B ~400 ohm to vss: carries the CG current, rf_in ~0.32 V; most source current enters MCG} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=RD W=2.85 L=7.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 320 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 290 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 350 2 0 {name=l10 sig_type=std_logic lab=tank}
T {R_D ~1 kohm DC load, tank ~1.0 V; reaches lx through Cc, scaled by n^2} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MR W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 2 0 {name=l11 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 510 2 0 {name=l12 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} -20 480 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 480 2 0 {name=l14 sig_type=std_logic lab=vss}
T {replica of MCG at 1/40: diode on ibias (~20 uA)} 160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=RBR W=0.35 L=15.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 610 2 0 {name=l16 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 0 670 2 0 {name=l17 sig_type=std_logic lab=vss}
T {replica R_B: 40 x R_B (16 kohm), so the gate tracks R_B and Vgs} 160 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RG W=0.35 L=98 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 770 2 0 {name=l19 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 0 830 2 0 {name=l20 sig_type=std_logic lab=g}
T {gate feed ~100 kohm: with CG filters the replica noise} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=CG1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 930 2 0 {name=l21 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 0 990 2 0 {name=l22 sig_type=std_logic lab=vss}
T {gate decoupling ~5 pF MIM: the common gate is AC ground at 915 MHz} 160 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MCD W=60 L=4 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1090 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1150 2 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l25 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 1120 2 0 {name=l26 sig_type=std_logic lab=vss}
T {gate decoupling ~2 pF more as MOS capacitance} 160 1100 0 0 0.2 0.2 {}
T {cg_input: common-gate input stage, broadband 50 ohm match} -600 -400 0 0 0.35 0.35 {}
T {Rin = R_B || 1/(gm+gmb) = 50 ohm. The gate comes from a 1/40 replica on ibias with its own 40 x R_B.} -600 -360 0 0 0.22 0.22 {}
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
