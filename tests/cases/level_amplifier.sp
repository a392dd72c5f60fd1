* level_amplifier.sp: netlist lines of a synthetic linear amplifier with trim
* pins whose gain and tuning follow the input level, included by the
* level_*.sp decks in place of the amplifier. It has what
* benches/level_measure.inc needs: .param pin_dbm setting the 915 MHz tone of
* the RF source vrf (ac 1 as well), trim sources vt0..vt5 behind 1 kohm into
* the pins trim0..trim5, nodes vdd, rf_in and rf_out.
* vrf (open-circuit amplitude 2 sqrt(2 * 50 ohm * P), as benches/level.sp)
* behind rsrc (50 ohm) into rin (50 ohm): v(rf_in) = v(src) / 2. A
* transconductance gm drives a parallel R, L, C at rf_out, so
*   v(rf_out) / v(rf_in) = gm / (1 / R + j (w C - 1 / (w L))).
* gm and C are functions of .param pin_dbm alone: within each run (one level)
* every element is linear, so AC and the transient agree. With
*   r = 10^((pin_dbm - la_ref) / 10) - 1   (power over the reference's, less 1)
*   a = 10^((pin_dbm - la_ref) / 20) - 1   (amplitude over the reference's, less 1)
*   gm = la_gm 10^(-la_kg r / 20)            (gm's drop: la_kg r dB)
*   C = C_ref (1 + la_kc a)                  (la_kc > 0: the resonance falls)
* and at pin_dbm = la_ref the tank resonates at la_f0 with Q = la_q:
* C_ref = 1 / ((2 pi la_f0)^2 la_l), R = la_q 2 pi la_f0 la_l.
* The transconductance is la_gm only at the code la_code read from the trim
* sources (code = sum_k 2^k v(t<k>s) / v(vdd)), half at any other code: the
* trim sources are dc, so the B element is a plain linear transconductance
* within each run.
* The deck sets .param la_f0 (Hz), la_q, la_gm (S), la_kg (dB), la_kc,
* la_ref (dBm) and la_code.
.param la_l = 5n
.param la_cref = '1 / (39.47841760435743 * la_f0 * la_f0 * la_l)'
.param la_r = '6.283185307179586 * la_f0 * la_l * la_q'
.param pin_dbm = -80
.param va = '2 * sqrt(2 * 50 * 1e-3 * pow(10, pin_dbm / 10))'
.param la_gmp = 'la_gm * pow(10, -la_kg * (pow(10, (pin_dbm - la_ref) / 10) - 1) / 20)'
.param la_cp = 'la_cref * (1 + la_kc * (pow(10, (pin_dbm - la_ref) / 20) - 1))'
Vdd vdd 0 1.8
Vt0 t0s 0 dc 0
Vt1 t1s 0 dc 0
Vt2 t2s 0 dc 0
Vt3 t3s 0 dc 0
Vt4 t4s 0 dc 0
Vt5 t5s 0 dc 0
Rt0 t0s trim0 1k
Rt1 t1s trim1 1k
Rt2 t2s trim2 1k
Rt3 t3s trim3 1k
Rt4 t4s trim4 1k
Rt5 t5s trim5 1k
Vrf src 0 dc 0 ac 1 sin(0 {va} 915e6 0 0 0)
Rsrc src rf_in 50
Rin rf_in 0 50
Bcode code 0 v = (v(t0s) + 2*v(t1s) + 4*v(t2s) + 8*v(t3s) + 16*v(t4s) + 32*v(t5s)) / v(vdd)
Rcode code 0 1meg
Bgm 0 rf_out i = la_gmp * v(rf_in) * (abs(v(code) - la_code) < 0.5 ? 1 : 0.5)
Rtk rf_out 0 {la_r}
Ltk rf_out 0 {la_l}
Ctk rf_out 0 {la_cp}
