Sontank power: supply power at the trimmed code, RF source idle
* The datasheet's trim procedure (trim_search.inc) gives the trimmed code; then
* a 200 ns transient at that code with the RF source idle (the control lines in
* power_measure.inc). p_mw is the mean supply current over 100-200 ns times the
* mean v(vdd) over the same window, as the power delivered by Vdd (positive),
* in mW. The trim pins draw no DC current (they drive gates through 1 kohm):
* Vdd is the only supply.
*
* Settling: the trim sources are dc (amp_fixture.inc) and are set to the
* trimmed code with `alter vtK dc`, as resonance.inc does, so the transient
* starts from the DC point at that code (the active inductor's RC-filtered bias
* would take microseconds to follow a code switched inside the run); the
* current is then taken from the transient.
* Checks, each of which leaves no figure: the run reaches 200 ns; the trim pins
* start at the code's levels; the means over 100-150 ns and 150-200 ns agree
* within 0.1 % (settled); the transient's current agrees within 1 % with the
* operating point at which the procedure measured its resonance (the bias is
* the live state that showed gain, not the dead one).
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
Vrf src 0 dc 0 ac 1

.control
set num_threads=1
save rf_in rf_out vdd
set trim_b = 40
.include benches/trim_search.inc
if $trim_ok = 1
  set pw_code = $trim_code
  set pw_ok = 0
.include benches/power_measure.inc
  if $pw_ok = 1
    let p_mw = pw_mw
    print p_mw
  else
    echo "power: no p_mw"
  end
else
  echo "power: the trim procedure failed: no p_mw"
end
.endc
.end
