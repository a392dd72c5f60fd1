* trim_code.inc: set the trim pins to one code, as ngspice control lines.
* Sets the bench's trim sources vt0..vt5 (behind the 1 kohm pin resistors of
* amp_fixture.inc) to the bits of code $tc_code (vt5 the MSB) at level
* $rs_vdd, by their dc values: the next AC sweep, operating point or
* transient (from its DC point) is at that code. `reset` restores the
* netlist's values, so a bench that resets includes this again after.
foreach tc_k 0 1 2 3 4 5
  let tc_v = $rs_vdd * (floor($tc_code / 2 ^ $tc_k) - 2 * floor($tc_code / 2 ^ ($tc_k + 1)))
  alter vt$tc_k dc = $&tc_v
end
