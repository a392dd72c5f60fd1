Sontank step: ringing after a 5 mV input step at codes 0, trimmed and 63
* The datasheet's trim procedure (trim_search.inc) gives the trimmed code. At
* each of codes 0, trimmed and 63 two 210 ns transients start from the same DC
* point: one idle, one with a 5 mV step of the 50 ohm source's EMF at 10 ns
* (100 ps edge), leaving 200 ns after the step.
*
* ring_ratio (the control lines in ring_measure.inc), per code: d(t) =
* v(rf_out) with the step - v(rf_out) idle, on a common 20 ps grid (the idle
* run removes whatever the bias still does, so d is the step response alone);
* ring_ratio = pp(d, 150-200 ns after the step) / pp(d, 0-50 ns after the
* step), pp = max - min in the window. Peak-to-peak needs no final value: it
* equals the spread about any settled value, and a slow tail counts in full.
* The figure is the worst of the three codes.
*
* The DC block: the fixture's 1 nF block and the ~90 ohm input (at low
* frequency) plus the 50 ohm source would turn the step into a 140 ns decay at
* rf_in, a fixture effect that is no ringing of the amplifier. The block is
* set to 10 uF for the transients (time constant 1.4 ms: the step at rf_in
* droops by 0.015 % over the 200 ns), so the amplifier sees a true step; any
* slow tail of the amplifier's own (DR-3) stays in the late window.
*
* Settling: the trim sources are dc (amp_fixture.inc) and are set for each
* code with `alter vtK dc`, as resonance.inc does, so each transient starts
* from the DC point at its code (the active inductor's RC-filtered bias would
* take microseconds to follow a code switched inside the run). The bias is
* then read from the transient: the idle run must hold still (its drift under
* 5 % of the step response), and the trim pins are checked at t = 0. A
* response under 0.25 mV (1/20 of the step) means no amplifier: no figure.
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
Vrf src 0 dc 0 ac 1 pwl(0 0 1n 0)

.control
set num_threads=1
save rf_in rf_out vdd
set trim_b = 40
.include benches/trim_search.inc
if $trim_ok = 1
  alter cblk 10u
  set st_codes = ( 0 $trim_code 63 )
  set st_ok = 0
.include benches/ring_measure.inc
  if $st_ok = 1
    let ring_ratio = $st_worst
    print ring_ratio
  else
    echo "step: no ring_ratio"
  end
else
  echo "step: the trim procedure failed: no ring_ratio"
end
.endc
.end
