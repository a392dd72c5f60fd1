Synthetic resonator f0(code) = 50e6 (40 + code)^1 Hz under the trim procedure: resonance above 1.8 GHz, the peak sits on the window's upper edge
* The known answer for benches/trim_search.inc. Prints code and f0_hz when the
* procedure succeeds, and trim_ok either way.
.param law_a = 50e6
.param law_b = 40
.param law_p = 1
.include trim_resonator.sp
.control
set num_threads=1
save rf_in rf_out vdd
set trim_b = 40
.include benches/trim_search.inc
echo "trim_law: trim_ok $trim_ok"
if $trim_ok = 1
  let code = $trim_code
  let f0_hz = $trim_f0
  print code f0_hz
else
  echo "trim_law: the procedure failed: no code, no f0"
end
.endc
.end
