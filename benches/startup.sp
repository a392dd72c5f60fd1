Sontank start-up: the beta-multiplier bias after a slow supply ramp, loaded by its consumers
* vdd ramps from 0 to {vdd} in 200 us and holds for 100 us more. iref_ua is the
* current that the ib_cg output (XMOCG, a 1:1 PMOS mirror copy of the beta
* multiplier's reference branch) sources into an nfet diode at the end of the
* run (mean over 290-300 us). ib_dac drives the trim DAC as in the amplifier,
* ib_buf and ib_bst nfet diodes; the DAC's idac is held by a pfet diode to vdd like the
* active inductor's bias input. Every load here is a bench part.

Vdd vdd 0 PWL(0 0 200u {vdd} 300u {vdd})
xbias vdd 0 ib_cg ib_dac ib_buf ib_bst vdd bias

* ib_cg, ib_buf and ib_bst: 0 V ammeters into nfet diodes like the consumers' (about 0.7 V at 20 uA)
Vacg ib_cg lcg 0
XLCG lcg lcg 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Vabuf ib_buf lbuf 0
XLBUF lbuf lbuf 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Vabst ib_bst lbst 0
XLBST lbst lbst 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* ib_dac into the trim DAC at code 0, trim pins held low through 1 kohm
Vtrim tlo 0 0
Rt0 t0 tlo 1k
Rt1 t1 tlo 1k
Rt2 t2 tlo 1k
Rt3 t3 tlo 1k
Rt4 t4 tlo 1k
Rt5 t5 tlo 1k
xdac vdd 0 ib_dac t0 t1 t2 t3 t4 t5 idac trim_dac
* idac: a diode-connected pfet to vdd (about 1.0 V at 40 uA), as the active inductor's input
XPAI idac idac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

.control
set num_threads=1
save i(vacg) i(vabuf) v(vdd)
tran 0.2u 300u
* a failed meas keeps an old value: start from a marker that no measurement
* gives; and an avg window past the run's end reads 0 without failing, so the
* run must also have reached 300 us
let icg_end = 1e30
meas tran icg_end avg i(vacg) from=290u to=300u
let tend = time[length(time) - 1]
if tend < 2.999e-4
  echo "startup: the transient stopped at $&tend s, no iref_ua"
else
  if icg_end < 1e29
    let iref_ua = icg_end * 1e6
    print iref_ua
  else
    echo "startup: measurement of the ib_cg current failed, no iref_ua"
  end
end
.endc
.end
