* power_measure.inc: the power that the supply Vdd delivers at one trim code,
* as ngspice control lines. Included inside the .control block of a deck
* (benches/power.sp and the known-answer case tests/cases/power_load.sp),
* after the deck's `save ... vdd ...`. The deck provides:
*   - the supply: a voltage source named vdd from node vdd (+) to ground (-),
*     the one supply of the circuit;
*   - trim sources vt0..vt5 behind the trim pins trim0..trim5, and rs_vdd,
*     their high level (V), as for resonance.inc;
*   - pw_code: the code.
*
* The trim sources are set to the code with `alter vtK dc`, so the transient
* starts from the DC point at that code; the operating point at the code
* comes first (as the trim procedure's AC sweep saw it). Then a 200 ns
* transient; p = -(mean i(vdd) over 100-200 ns) * (mean v(vdd) over the same
* window), in mW. ngspice counts a source's current from its + node through
* the source: a supply that delivers power has i(vdd) < 0, so p > 0.
*
* Checks, each of which leaves no figure (pw_ok = 0, a line starting
* 'power: error:'): the code is a whole number 0..63; the operating point
* gives a supply current; the transient makes its plot and reaches 200 ns; the
* trim pins start (t = 0) at the code's levels; every meas gave a value; the
* means over 100-150 ns and 150-200 ns agree within 0.1 % (settled); the mean
* current agrees within 1 % with the operating point's (the bias is the live
* state that showed gain, not a dead one); p > 0 (Vdd delivers power: a supply
* source turned round, or a circuit that drives the supply, gives none).
*
* Leaves: pw_ok (1 when measured) and, in the transient's plot (the current
* plot), the vector pw_mw (mW). A failed meas keeps the old value and an if on
* a missing vector is false, so each value starts at a marker (1e30) that no
* measurement gives.

set pw_ok = 0
set pw_fail = 0
if $?pw_code = 0 or $?rs_vdd = 0
  echo "power: error: the deck set no pw_code or no rs_vdd"
  set pw_fail = 1
end
if $pw_fail = 0
  let pw_cv = -1
  let pw_cv = $pw_code
  set pw_cs = "$&pw_cv"
  strcmp pw_same "$pw_cs" "$pw_code"
  if $pw_same <> 0 or pw_cv < 0 or pw_cv > 63 or pw_cv <> floor(pw_cv)
    echo "power: error: '$pw_code' is no code 0..63"
    set pw_fail = 1
  end
end
if $pw_fail = 0
  save i(vdd) trim0 trim1 trim2 trim3 trim4 trim5
  set tc_code = $pw_code
.include benches/trim_code.inc
* the operating point at the code, as the procedure's AC sweep saw it
  set pw_prev = "$curplot"
  op
  strcmp pw_same "$curplot" "$pw_prev"
  let pw_iop = 1e30
  let pw_iop = -i(vdd)
  if $pw_same = 0 or pw_iop > 1e29
    echo "power: error: no operating point with a supply current i(vdd)"
    set pw_fail = 1
  end
end
if $pw_fail = 0
  set pw_iop = "$&pw_iop"
  set pw_prev = "$curplot"
  tran 0.1n 200n 0 0.1n
  strcmp pw_same "$curplot" "$pw_prev"
  if $pw_same = 0
    echo "power: error: the transient made no plot"
    set pw_fail = 1
  end
end
if $pw_fail = 0
  let pw_tend = -1
  let pw_tend = time[length(time) - 1]
  if pw_tend < 199.9n
    echo "power: error: the transient stopped at $&pw_tend s"
    set pw_fail = 1
  end
  set tc_code = $pw_code
.include benches/trim_pins.inc
  if $tc_ok = 0
    echo "power: error: trim pin $tc_bad starts at $tc_p0v V, not $tc_want V"
    set pw_fail = 1
  end
end
if $pw_fail = 0
  let pw_i = 1e30
  let pw_i1 = 1e30
  let pw_i2 = 1e30
  let pw_v = 1e30
  meas tran pw_i avg i(vdd) from=100n to=200n
  meas tran pw_i1 avg i(vdd) from=100n to=150n
  meas tran pw_i2 avg i(vdd) from=150n to=200n
  meas tran pw_v avg v(vdd) from=100n to=200n
  if pw_i > 1e29 or pw_i1 > 1e29 or pw_i2 > 1e29 or pw_v > 1e29
    echo "power: error: a supply measurement failed"
    set pw_fail = 1
  end
end
if $pw_fail = 0
  let pw_set = abs(pw_i1 - pw_i2) / abs(pw_i)
  let pw_agree = abs(-pw_i - $pw_iop) / abs(pw_i)
  echo "power: code $pw_code: mean supply current $&pw_i A (100-150 ns $&pw_i1 A, 150-200 ns $&pw_i2 A), operating point $pw_iop A"
  if pw_set > 1m
    echo "power: error: the supply current is still moving (100-150 ns against 150-200 ns: $&pw_set)"
    set pw_fail = 1
  end
  if pw_agree > 0.01
    echo "power: error: the transient's current is not the operating point's at which the procedure measured gain ($&pw_agree apart)"
    set pw_fail = 1
  end
end
if $pw_fail = 0
  let pw_mw = -pw_i * pw_v * 1e3
  if pw_mw > 0
    set pw_ok = 1
  else
    echo "power: error: Vdd delivers no power ($&pw_mw mW)"
  end
end
