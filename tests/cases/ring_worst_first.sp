Synthetic resonator under the ring measurement: ratios 0.2, 0.02, 0.05 at codes 0, 20, 63 (the worst first)
* The known answer for benches/ring_measure.inc. tau = 150 ns / ln(1 / r)
* gives a ring ratio near r (the exact value is worked out from the waveform
* by tests/test_step_power_measure.py). Prints ring_ratio when measured, and
* st_ok either way.
.param ring_c1 = 0
.param ring_tau1 = 93.2002n
.param ring_c2 = 20
.param ring_tau2 = 38.3442n
.param ring_c3 = 63
.param ring_tau3 = 50.0712n
.include ring_resonator.sp
.control
set num_threads=1
save rf_in rf_out vdd
set rs_vdd = 1.8
set st_codes = ( 0 20 63 )
set st_ok = 0
.include benches/ring_measure.inc
echo "ring_case: st_ok $st_ok"
if $st_ok = 1
  let ring_ratio = $st_worst
  print ring_ratio
else
  echo "ring_case: the measurement failed: no ring_ratio"
end
.endc
.end
