* trim_resonator.sp: netlist lines of a synthetic resonator with trim pins,
* included by the trim_law_*.sp decks in place of the amplifier. It has what
* benches/trim_search.inc needs: trim sources vt0..vt5, nodes vdd, rf_in, rf_out.
* A transconductance drives a parallel R, L, C at rf_out, so the peak of
* |v(rf_out)/v(rf_in)| lies exactly at f0 = 1 / (2 pi sqrt(L C)).
* The capacitance follows the code read from the trim sources,
*   code = sum_k 2^k v(t<k>s) / v(vdd)   (exact at the 0 and vdd levels),
*   C(code) = 1 / ((2 pi law_a)^2 law_l (law_b + code)^(2 law_p)),
* so that f0(code) = law_a (law_b + code)^law_p exactly.
* The deck sets .param law_a (Hz), law_b and law_p. A B source holding
* C(code) * ddt(v) is not linearised by ngspice's AC analysis, so the
* capacitor is built from a 1 pF reference: rf_out is copied onto it by an
* ideal buffer, and its current, scaled by C(code) / 1 pF, is drawn from rf_out.
.param law_l = 5n
* 287 ohm: Q = R / (2 pi f0 L) is 10 at 915 MHz, near the amplifier's
.param law_r = 287
.param law_c1 = '1 / (39.47841760435743 * law_a * law_a * law_l)'
Vdd vdd 0 1.8
Vt0 t0s 0 dc 0
Vt1 t1s 0 dc 0
Vt2 t2s 0 dc 0
Vt3 t3s 0 dc 0
Vt4 t4s 0 dc 0
Vt5 t5s 0 dc 0
Vrf rf_in 0 dc 0 ac 1
Gin 0 rf_out rf_in 0 10m
Rtk rf_out 0 {law_r}
Ltk rf_out 0 {law_l}
Ecp cref 0 rf_out 0 1
Vcs cref cq 0
Ccs cq 0 1p
Bct rf_out 0 i = law_c1 / 1p * pow(law_b + (v(t0s) + 2*v(t1s) + 4*v(t2s) + 8*v(t3s) + 16*v(t4s) + 32*v(t5s)) / v(vdd), -2 * law_p) * i(Vcs)
