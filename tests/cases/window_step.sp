Made-up test input: a gain that steps between four windows, on drifting DC, under the window gain measurement
* The known answer for benches/window_gain.inc (tests/test_window_gain.py sets
* the windows' gains g1..g4 in dB against gref, the reference, in
* window_signal.sp). The settled start is the start of the earliest window from
* which every window lies within 1 dB of gref. Prints settle_ns when measured,
* and wg_ok either way.
.include window_signal.sp
.control
set num_threads=1
save rf_in rf_out
tran 10p 170n 0 10p
set wg_starts = ( 20n 60n 100n 140n )
set wg_ref = 30
set wg_tol = 1
.include benches/window_gain.inc
echo "window_case: wg_ok $wg_ok"
if $wg_ok = 1
  let settle_ns = $wg_settle * 1e9
  print settle_ns
else
  echo "window_case: the measurement failed: no settle_ns"
end
.endc
.end
