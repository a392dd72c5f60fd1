Made-up test input: an RC low-pass with |H| = 0.5 at 915 MHz under the window gain measurement
* The known answer for benches/window_gain.inc: a 10 uV 915 MHz tone drives
* rf_in; rf_out is the node of r and c, |H| = 1 / sqrt(1 + (w r c)^2), 0.5 with
* w r c = sqrt(3) (c = 301.25 fF with r = 1 kohm). The source starts at t = 0;
* the RC's time constant (0.3 ns) is gone before the first window. Prints
* settle_ns when measured, and wg_ok either way.
.param r = 1k
.param c = 301.25f
Vin rf_in 0 sin(0 10u 915e6)
R1 rf_in rf_out {r}
C1 rf_out 0 {c}
.control
set num_threads=1
save rf_in rf_out
tran 10p 110n 0 10p
set wg_starts = ( 20n 50n 80n )
set wg_ref = 0.5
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
