* trim_pins.inc: check, in a transient's plot, that the trim pins start (its
* first point) at the levels of code $tc_code (within 1 mV), as ngspice
* control lines; the plot must have saved trim0..trim5. Leaves tc_ok = 1, or
* tc_ok = 0 with the first wrong pin in tc_bad, its level in tc_p0v and the
* level it should have in tc_want (V); a missing pin vector reads as wrong.
set tc_ok = 1
foreach tc_k 0 1 2 3 4 5
  let tc_v = $rs_vdd * (floor($tc_code / 2 ^ $tc_k) - 2 * floor($tc_code / 2 ^ ($tc_k + 1)))
  let tc_p0 = -1e30
  let tc_pin = -1e30
  let tc_pin = v(trim$tc_k)
  let tc_p0 = tc_pin[0]
  if abs(tc_p0 - tc_v) > 1m
    if $tc_ok = 1
      set tc_ok = 0
      set tc_bad = $tc_k
      set tc_p0v = "$&tc_p0"
      set tc_want = "$&tc_v"
    end
  end
end
