* drive_fixture.inc: the bench side of the amplifier's pins, shared by the
* transistor fixture (amp_fixture.inc) and the model's (model/model_fixture.inc).
* - vdd from {vdd}; the 50 ohm RF source with an off-chip DC block (bench part);
* - en high ({vdd} through 1 kohm), the amplifier on;
* - trim pins from {vdd}-level sources through 1 kohm, each set by the bit of
*   .param code (alterparam code = N; reset) or by `alter vtK dc` (the
*   procedure, resonance.inc). The sources are dc: no bench switches the code
*   inside a transient, each transient starts from the operating point at its
*   code (a pwl that starts at 0 V would re-bias the DAC at t = 0 and leave the
*   200 ns mirror filters settling through the run).
* The deck itself defines the RF source vrf from node src to ground.
.param code = 32
.param b0 = 'floor(code/1) - 2*floor(code/2)'
.param b1 = 'floor(code/2) - 2*floor(code/4)'
.param b2 = 'floor(code/4) - 2*floor(code/8)'
.param b3 = 'floor(code/8) - 2*floor(code/16)'
.param b4 = 'floor(code/16) - 2*floor(code/32)'
.param b5 = 'floor(code/32) - 2*floor(code/64)'
Vdd vdd 0 {vdd}
Vt0 t0s 0 dc {vdd*b0}
Vt1 t1s 0 dc {vdd*b1}
Vt2 t2s 0 dc {vdd*b2}
Vt3 t3s 0 dc {vdd*b3}
Vt4 t4s 0 dc {vdd*b4}
Vt5 t5s 0 dc {vdd*b5}
Rt0 t0s trim0 1k
Rt1 t1s trim1 1k
Rt2 t2s trim2 1k
Rt3 t3s trim3 1k
Rt4 t4s trim4 1k
Rt5 t5s trim5 1k
* en, the enable pin, held high like a trim pin: {vdd} through 1 kohm (the
* enable benches drive their own en).
Ven ens 0 dc {vdd}
Ren ens en 1k
Rsrc src srcr 50
Cblk srcr rf_in 1n
