Sontank level: gain and detuning of the trimmed amplifier against input level (transistor transients)
* The trim procedure picks the code (small signal). Then, at that code, a
* 915 MHz tone of available power P from the 50 ohm source (open-circuit
* amplitude 2 sqrt(2 * 50 ohm * P)) runs 150 ns from the operating point at
* that code (the trim pins are held at the code from t = 0, so no bias filter
* is still settling); the last 50 periods (95.36-150 ns) give the
* fundamentals of v(rf_in) and v(rf_out) by a one-bin DFT. The mirror-gate
* filters (about 200 ns) see no RF directly; a slow shift of their bias
* with level would not be complete in 150 ns.
* The gain's drop from the -100 dBm run is the compression; the turn of the
* output phase is read as a shift of the resonance through the tank's phase
* slope of a tuned stage H = H0 / (1 + j 2 Q_L (f - f0) / f0) near f0, with
* Q_L = f0 / BW from the AC sweep at the same code: a lower f0 turns the phase
* at 915 MHz negative, df0 / f0 = dphi / (2 Q_L). The -100 dBm run must agree
* with AC at 915 MHz (gain within 3 %, phase within 0.05 rad), or no figure
* is printed. Prints, for each level L in dBm:
*   comp_db_m{-L}     gain at L less gain at -100 dBm (dB, negative = compression)
*   detune_pct_m{-L}  resonance shift at L from the phase (%, negative = lower)
* and p1db_dbm, the input level where comp_db crosses -1 dB (linear in dB
* between the levels run); none is printed when no level run reaches -1 dB.
* The figures print only when every level was measured. The control lines
* of the measurement (resonance and loaded Q at the code, the AC reference,
* the level runs, the DFT, the checks) are in level_measure.inc, whose
* known answers are tests/test_level_measure.py.
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
.param pin_dbm = -100
.param va = '2 * sqrt(2 * 50 * 1e-3 * pow(10, pin_dbm / 10))'
Vrf src 0 dc 0 ac 1 sin(0 {va} 915e6 0 0 0)

.control
set num_threads=1
save rf_in rf_out vdd trim0 trim1 trim2 trim3 trim4 trim5
set trim_b = 40
.include benches/trim_search.inc
if $trim_ok = 1
  set lv_c = $trim_code
* the reference is -100 dBm: at -80 dBm the second circuit already turns the
* output phase 0.077 rad from AC (about 0.26 % of resonance at its loaded Q)
  set lv_levels = ( -100 -90 -80 -70 -60 )
.include benches/level_measure.inc
else
  echo "level: the trim procedure failed: no figures"
end
.endc
.end
