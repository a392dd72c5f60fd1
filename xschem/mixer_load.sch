v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {mixer_load: the next stage's passive-mixer switch pair as the bench load (not part of the IP).} 0 -480 0 0 0.3 0.3 {}
T {One LO phase at the top level: lo_p = vdd (switch on), lo_n = vss (switch off); no clock.} 0 -450 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=rf}
C {devices/lab_pin.sym} 0 -380 2 0 {name=l3 sig_type=std_logic lab=rf}
C {devices/iopin.sym} 0 -350 0 0 {name=p4 lab=lo_p}
C {devices/lab_pin.sym} 0 -350 2 0 {name=l5 sig_type=std_logic lab=lo_p}
C {devices/iopin.sym} 0 -320 0 0 {name=p6 lab=lo_n}
C {devices/lab_pin.sym} 0 -320 2 0 {name=l7 sig_type=std_logic lab=lo_n}
C {devices/iopin.sym} 0 -290 0 0 {name=p8 lab=vss}
C {devices/lab_pin.sym} 0 -290 2 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M1 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -130 2 0 {name=l11 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l12 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 120 -70 2 0 {name=l13 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 120 -100 2 0 {name=l14 sig_type=std_logic lab=vss}
T {W 5 L 0.15 nf 1: the load's switch size as stated; on from lo_p} 190 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=M2 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 120 2 0 {name=l17 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 80 150 0 0 {name=l18 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 120 180 2 0 {name=l19 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 120 150 2 0 {name=l20 sig_type=std_logic lab=vss}
T {W 5 L 0.15 nf 1: the second switch, off from lo_n; its junctions load rf} 190 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 2 0 {name=l23 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 700 -70 2 0 {name=l24 sig_type=std_logic lab=vss}
T {1.0 pF IF hold cap: (22.2+0.15)^2 um2 x 2 fF/um2; bottom plate (c1, met3) to vss} 790 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 150 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 120 2 0 {name=l27 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 700 180 2 0 {name=l28 sig_type=std_logic lab=vss}
T {1.0 pF, as C1} 790 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 400 0 0 {name=R1 W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 370 2 0 {name=l31 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 700 430 2 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 400 0 0 {name=l33 sig_type=std_logic lab=vss}
T {20.0 kohm IF load: W 0.35 L 19.13, 325 ohm/sq body plus two heads (20.0 kohm at tt in simulation)} 790 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 650 0 0 {name=R2 W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 620 2 0 {name=l36 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 700 680 2 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 650 0 0 {name=l38 sig_type=std_logic lab=vss}
T {20.0 kohm, as R1} 790 610 0 0 0.2 0.2 {}
