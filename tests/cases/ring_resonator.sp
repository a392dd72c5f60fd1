* ring_resonator.sp: netlist lines of a synthetic linear resonator with trim
* pins, included by the ring_*.sp decks in place of the amplifier. It has
* what benches/ring_measure.inc needs: the RF source vrf, trim sources
* vt0..vt5 behind 1 kohm into the pins trim0..trim5, the output rf_out.
* vrf behind rsrc (50 ohm) into rin (50 ohm): v(rf_in) = v(src) / 2. A
* transconductance ring_gm drives a parallel R, L, C at rf_out. Its step
* response is a damped sine with envelope exp(-t / tau), tau = 2 R C, at
* f0 = 1 / (2 pi sqrt(L C)) = 915 MHz (ring_l = 5 nH).
* The damping follows the code read from the trim sources,
*   code = sum_k 2^k v(t<k>s) / v(vdd)   (exact at the 0 and vdd levels),
* from a table of three: code ring_c1 gives tau = ring_tau1, and so on; any
* other code gives ring_tau3. The resistor is a B element holding
* i = v(rf_out) / R(code): the trim sources are dc, so within each run it is
* a plain linear resistor, R = tau / (2 C).
* The deck sets .param ring_c1..ring_c3 (codes) and ring_tau1..ring_tau3 (s).
.param ring_l = 5n
.param ring_cap = '1 / (39.47841760435743 * 915e6 * 915e6 * ring_l)'
* 40 mS: a 5 mV step gives about 5 mV peak-to-peak at rf_out (20 times the
* 0.25 mV the measurement asks for)
.param ring_gm = 40m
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
Vrf src 0 dc 0 pwl(0 0 1n 0)
Rsrc src rf_in 50
Rin rf_in 0 50
Gin 0 rf_out rf_in 0 {ring_gm}
Ltk rf_out 0 {ring_l}
Ctk rf_out 0 {ring_cap}
Bcode code 0 v = (v(t0s) + 2*v(t1s) + 4*v(t2s) + 8*v(t3s) + 16*v(t4s) + 32*v(t5s)) / v(vdd)
Rcode code 0 1meg
Bdamp rf_out 0 i = v(rf_out) * 2 * ring_cap / (abs(v(code) - ring_c1) < 0.5 ? ring_tau1 : (abs(v(code) - ring_c2) < 0.5 ? ring_tau2 : ring_tau3))
