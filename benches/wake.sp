Sontank wake: en rising with the trimmed code set, gain at 915 MHz in windows
* The trim procedure (trim_search.inc, en high) picks the code; the AC gain
* |v(rf_out) / v(rf_in)| at 915 MHz at that code is the settled value. Then en
* is held low (its source Ven, through 1 kohm, amp_fixture.inc) from the
* operating point, rises at 20 ns with a 1 ns edge, and a 7.1 us transient
* runs with the code on the trim pins from t = 0. A -90 dBm 915 MHz tone from
* the 50 ohm source is on only in eight gates (5 ns linear ramps, 51 ns flat)
* whose flat parts hold the measurement windows at 0.25, 0.5, 1, 2, 3, 4, 5
* and 6 us after the edge starts; window_gain.inc gives the gain in each
* window (18 periods, one-bin DFT, the tone checked steady and resolved).
* The tone starts 30 ns (about six of the tank's 5 ns time constants)
* before its window. Steps at most 40 ps (27 a period of 915 MHz) all through:
* the tone is 10 uV at rf_in, under what the step control resolves alone.
* Prints wake_us: the start of the earliest window (us after the edge) from
* which every window is within 1 dB of the AC gain; the run's end plus 1 us
* (a fail) when the last window is still out. No figure when the last window
* (6 us) disagrees with AC by more than 0.2 dB (the transient is not the
* state that the AC gain describes), or en does not start low and end high,
* or the trim pins do not hold the code.
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
.param va = '2 * sqrt(2 * 50 * 1e-3 * pow(10, -90 / 10))'
Vrf src srcb dc 0 ac 1
Brf srcb 0 V = {va} * v(wkenv) * sin(2 * 3.141592653589793 * 915e6 * time)
Vwkenv wkenv 0 pwl(0 0 235n 0 240n 1 291n 1 296n 0 485n 0 490n 1 541n 1 546n 0 985n 0 990n 1 1041n 1 1046n 0 1985n 0 1990n 1 2041n 1 2046n 0 2985n 0 2990n 1 3041n 1 3046n 0 3985n 0 3990n 1 4041n 1 4046n 0 4985n 0 4990n 1 5041n 1 5046n 0 5985n 0 5990n 1 6041n 1 6046n 0)

.control
set num_threads=1
save rf_in rf_out vdd
set trim_b = 40
.include benches/trim_search.inc
if $trim_ok = 1
  set tc_code = $trim_code
.include benches/trim_code.inc
  ac lin 1 915e6 915e6
  let wk_g = mag(v(rf_out) / v(rf_in))
  set wg_ref = "$&wk_g"
  echo "wake: code $trim_code, AC gain at 915 MHz $wg_ref V/V"
* en: low from the operating point, up at 20 ns in 1 ns
  alter @ven[pwl] = [ 0 0 20n 0 21n $rs_vdd ]
  save rf_in rf_out en trim0 trim1 trim2 trim3 trim4 trim5
  set wk_prev = "$curplot"
  tran 10p 7.1u 0 40p
  strcmp wk_same "$curplot" "$wk_prev"
  let wk_tend = -1
  let wk_tend = time[length(time) - 1]
  let wk_en = -1
  let wk_en = v(en)
  set wk_ok = 1
  if $wk_same = 0 or wk_tend < 7.09u
    echo "wake: error: the transient made no plot or stopped early: no wake_us"
    set wk_ok = 0
  else
    if wk_en[0] > 1m or wk_en[length(wk_en) - 1] < $rs_vdd - 1m
      echo "wake: error: en does not start low and end high: no wake_us"
      set wk_ok = 0
    end
.include benches/trim_pins.inc
    if $tc_ok = 0
      echo "wake: error: trim pin $tc_bad starts at $tc_p0v V, not $tc_want V: no wake_us"
      set wk_ok = 0
    end
  end
  if $wk_ok = 1
    set wg_starts = ( 270n 520n 1020n 2020n 3020n 4020n 5020n 6020n )
    set wg_tol = 1
.include benches/window_gain.inc
    if $wg_ok = 1
      let wk_last = abs($wg_last)
      if wk_last > 0.2
        echo "wake: error: the last window is $wg_last dB from the AC gain (over 0.2 dB): no wake_us"
      else
        let wake_us = ($wg_settle - 20n) * 1e6
        print wake_us
      end
    else
      echo "wake: no wake_us"
    end
  end
else
  echo "wake: the trim procedure failed: no wake_us"
end
.endc
.end
