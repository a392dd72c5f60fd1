Sontank wake: en rising with the trimmed code set, gain at 915 MHz in windows
* The trim procedure (trim_search.inc, en high) picks the code; the AC gain
* |v(rf_out) / v(rf_in)| at 915 MHz at that code is the settled reference.
* Then en is held low (its source Ven, through 1 kohm, amp_fixture.inc) from
* the operating point, rises at 20 ns with a 1 ns edge, and one transient runs
* with the code on the trim pins (dc sources) from t = 0.
*
* The tone: -90 dBm available from the 50 ohm source (20 uV EMF peak, 10 uV at
* the matched rf_in), 915 MHz, on only in one burst a window: an envelope pwl
* (wkenv, set in the control block) rises over one period 24 periods (26.2
* ns, about five of the tank's 5 ns time constants) before the window, holds
* over the window's 18 periods (19.7 ns, window_gain.inc) and falls over the
* 20th. The tone is 10 uV, under what the step control resolves alone: inside
* the bursts a bench pacer (a 5.49 GHz sine on the same envelope into its own
* RC, joined to nothing else) makes the step control take about 45 steps a
* period of 915 MHz; elsewhere the maximum step is 5 ns. The tone is not a pwl
* of its own points: every pwl point is a breakpoint, after which ngspice
* takes a backward-Euler step, and a point every 1/16 period damped the
* tank's 915 MHz response: the power-up bench at tt (schematic, settled) read
* 0.20 dB under AC with a point every 1/16 period, 0.11 dB with 1/32, and
* 0.02 dB with a 7.32 GHz pacer; with this one, extracted, 0.022 dB. The
* envelope adds four breakpoints a burst.
* Windows start wk_after after the edge (the list below); window_gain.inc gives
* the gain in each (one-bin DFT, each node's drifting DC taken out as a
* straight line, the tone checked resolved and steady, the window inside the
* run).
* Prints wake_us: from the edge to the start of the earliest window from which
* every window is within 1 dB of the AC gain; when the last window is still
* out, the run's end plus 1 us from the edge (past the run: never a pass).
* No figure when the trim procedure fails, the transient stops early, en does
* not start low (t = 0) and end high, or a trim pin is not at the code's level
* at the first and the last point.
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
* the RF source: ac 1 for the procedure and the reference; in the transient
* the tone on the envelope wkenv (zero until the control block sets it)
.param va = '2 * sqrt(2 * 50 * 1e-3 * pow(10, -90 / 10))'
Vrf src srcb dc 0 ac 1
Brf srcb 0 V = {va} * v(wkenv) * sin(2 * 3.141592653589793 * 915e6 * time)
Vwkenv wkenv 0 dc 0 pwl(0 0 1u 0)
* the pacer (bench part, joined to nothing): its 5.49 GHz sine on the envelope
* into 100 ohm and 1 pF makes the step control resolve the bursts
Bpace pace 0 V = v(wkenv) * sin(2 * 3.141592653589793 * 5.49e9 * time)
Rpace pace pacec 100
Cpace pacec 0 1p

.control
set num_threads=1
save rf_in rf_out vdd
set trim_b = 40
* en's edge (s) and the windows' starts after it (s)
set wk_edge = 20n
set wk_after = ( 1u 2u 2.5u 3u 3.5u 5u )
.include benches/trim_search.inc
if $trim_ok = 1
  set tc_code = $trim_code
.include benches/trim_code.inc
  ac lin 1 915e6 915e6
  let wk_g = -1
  let wk_g = mag(v(rf_out) / v(rf_in))
  set wg_ref = "$&wk_g"
  echo "wake: code $trim_code, AC gain at 915 MHz $wg_ref V/V"
* en: low from the operating point, up at the edge in 1 ns
  let wk_e1 = $wk_edge
  let wk_e2 = $wk_edge + 1n
  alter @ven[pwl] = [ 0 0 $&wk_e1 0 $&wk_e2 $rs_vdd ]
* the envelope: one burst a window, four pwl points (time, value pairs):
* 0 at 24 periods before the window, 1 one period later, 1 at 19 periods
* after the window's start, 0 at 20
  let wk_tp = 1 / 915e6
  let wk_nw = 0
  foreach wk_a $wk_after
    let wk_nw = wk_nw + 1
  end
  let wk_ix = vector(8 * wk_nw)
  let wk_q = floor(wk_ix / 2)
  let wk_odd = wk_ix - 2 * wk_q
  let wk_j = floor(wk_q / 4)
  let wk_k = wk_q - 4 * wk_j
  let wk_ws = 0 * wk_ix
  set wg_starts = ( )
  let wk_i = 0
  foreach wk_a $wk_after
    let wk_w = $wk_edge + $wk_a
    set wg_starts = ( $wg_starts "$&wk_w" )
    let wk_ws = wk_ws + (wk_j eq wk_i) * wk_w
    let wk_i = wk_i + 1
  end
  let wk_pt = wk_ws - 24 * wk_tp + (wk_k ge 1) * wk_tp + (wk_k ge 2) * 42 * wk_tp + (wk_k ge 3) * wk_tp
  let wk_pv = (wk_k eq 1) + (wk_k eq 2)
  let wk_pwl = (1 - wk_odd) * wk_pt + wk_odd * wk_pv
  alter @vwkenv[pwl] = wk_pwl
* the run ends 5 ns after the last burst
  let wk_tend = wk_pt[length(wk_pt) - 1] + 5n
  set wk_tend = "$&wk_tend"
  save rf_in rf_out en trim0 trim1 trim2 trim3 trim4 trim5
  set wk_prev = "$curplot"
  tran 1n $wk_tend 0 5n
  strcmp wk_same "$curplot" "$wk_prev"
  set wk_ok = 1
  if $wk_same = 0
    echo "wake: error: the transient made no plot: no wake_us"
    set wk_ok = 0
  end
  if $wk_ok = 1
    let wk_tlast = -1
    let wk_tlast = time[length(time) - 1]
    if wk_tlast < $wk_tend - 1p
      echo "wake: error: the transient stopped at $&wk_tlast s: no wake_us"
      set wk_ok = 0
    end
  end
  if $wk_ok = 1
    let wk_en = -1
    let wk_en = v(en)
    let wk_en0 = wk_en[0]
    let wk_en1 = wk_en[length(wk_en) - 1]
    if wk_en0 > 1m or wk_en1 < $rs_vdd - 1m
      echo "wake: error: en does not start low and end high ($&wk_en0 V, $&wk_en1 V): no wake_us"
      set wk_ok = 0
    end
  end
  if $wk_ok = 1
.include benches/trim_pins.inc
    if $tc_ok = 0
      echo "wake: error: trim pin $tc_bad starts at $tc_p0v V, not $tc_want V: no wake_us"
      set wk_ok = 0
    end
  end
  if $wk_ok = 1
* the pins at the last point (trim_pins.inc reads the first)
    foreach wk_b 0 1 2 3 4 5
      let wk_pw = $rs_vdd * (floor($trim_code / 2 ^ $wk_b) - 2 * floor($trim_code / 2 ^ ($wk_b + 1)))
      let wk_pv = -1e30
      let wk_pv = v(trim$wk_b)
      let wk_pe = abs(wk_pv[length(wk_pv) - 1] - wk_pw)
      if wk_pe > 1m
        echo "wake: error: trim pin $wk_b ends $&wk_pe V off the code's level: no wake_us"
        set wk_ok = 0
      end
    end
  end
  if $wk_ok = 1
    set wg_tol = 1
.include benches/window_gain.inc
    if $wg_ok = 1
      let wake_us = ($wg_settle - $wk_edge) * 1e6
      echo "wake: windows (us after the edge) $wk_after: dB against AC $wg_db; the last $wg_last dB"
      print wake_us
    else
      echo "wake: no wake_us"
    end
  end
else
  echo "wake: the trim procedure failed: no wake_us"
end
.endc
.end
