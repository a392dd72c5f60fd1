* window_gain.inc: the gain at 915 MHz in short windows of one transient, and
* the time from which every window stays within a tolerance of a reference,
* as ngspice control lines. Included inside the .control block of a deck
* (benches/wake.sp, benches/powerup.sp and the known-answer cases
* tests/cases/window_*.sp), after a transient whose plot is the current
* plot and that saved v(rf_in) and v(rf_out). The deck provides:
*   - wg_starts: the windows' start times (s), rising, e.g. ( 1.02u 2.02u );
*     each window is 18 periods of 915 MHz (19.67 ns) from its start, and the
*     deck's tone must be on and steady over it;
*   - wg_ref: the reference gain |v(rf_out) / v(rf_in)| (V/V), e.g. the AC
*     gain at 915 MHz at the same code;
*   - wg_tol: the tolerance (dB) about the reference.
*
* In each window a one-bin DFT at 915 MHz gives the fundamentals of v(rf_in)
* and v(rf_out), and the gain G = |out| / |in|; dB = 20 log10 (G / wg_ref).
* The means are trapezoidal over the transient's own steps that lie wholly
* inside the window (no interpolation: a part-step at either edge, a few ps
* of the 19.7 ns, is left out). Each node's straight line over the span
* (least squares with the same weights) is taken out before the bin, so a
* constant or a steady drift leaves nothing in it: the nodes' DC moves by
* volts while the bias wakes, and the tone is 10 uV. With u the time from the window's start and m() the
* mean over the span:
*   k = (m(uv) - m(u) m(v)) / (m(u^2) - m(u)^2)
*   re = m(v cos) - m(v) m(cos) - k (m(u cos) - m(u) m(cos)), im likewise
* The settled start is the start of the earliest window from which every
* window (that one and all later ones) lies within wg_tol dB; when the last
* window is out, it is the run's end plus 1 us: past the run, never a pass.
*
* Checks, each of which leaves wg_ok = 0 and a line starting 'window: error:':
* the inputs are set and are numbers, the starts >= 0 and rising, wg_ref > 0,
* wg_tol > 0; the plot holds v(rf_in) and v(rf_out); each window ends inside
* the run; each window holds at least 16 steps a period (the tone resolved);
* the input fundamental is not zero (over 1 nV, half the amplitude) in the
* window and in its two halves (9 periods each), and the halves agree within
* 1 % (the tone is steady in the window, not on its ramp).
*
* Leaves: wg_ok (1 when every window was measured), wg_db (the windows' dB,
* a list), wg_last (the last window's dB), wg_settle (s, the settled start).
* A failed let keeps the old value and an if on a missing vector is false:
* each value starts at a marker that no measurement gives.

set wg_ok = 0
set wg_fail = 0
if $?wg_starts = 0 or $?wg_ref = 0 or $?wg_tol = 0
  echo "window: error: the deck set no wg_starts, wg_ref or wg_tol"
  set wg_fail = 1
end
if $wg_fail = 0
  let wg_rv = -1
  let wg_rv = $wg_ref
  let wg_tv = -1
  let wg_tv = $wg_tol
  if wg_rv <= 0 or wg_tv <= 0
    echo "window: error: wg_ref ($wg_ref) and wg_tol ($wg_tol) must be numbers above 0"
    set wg_fail = 1
  end
end
if $wg_fail = 0
  if $#wg_starts < 1
    echo "window: error: wg_starts holds no window"
    set wg_fail = 1
  end
end
if $wg_fail = 0
  let wg_n = 0
  let wg_nvi = 0
  let wg_nvo = 0
  let wg_n = length(time)
  let wg_nvi = length(v(rf_in))
  let wg_nvo = length(v(rf_out))
  if wg_n < 3 or wg_nvi <> wg_n or wg_nvo <> wg_n
    echo "window: error: the plot holds no transient with v(rf_in) and v(rf_out)"
    set wg_fail = 1
  end
end
if $wg_fail = 0
  let wg_w = 2 * pi * 915e6
  let wg_tp = 1 / 915e6
  let wg_len = 18 * wg_tp
  let wg_tend = time[wg_n - 1]
* the steps: t0 to t1, the trapezoid's weight dt and each product's mean over
* the step (the value at the step's two ends, halved)
  let wg_t0 = time[0, wg_n - 2]
  let wg_t1 = time[1, wg_n - 1]
  let wg_dt = wg_t1 - wg_t0
  let wg_c = cos(wg_w * time)
  let wg_s = sin(wg_w * time)
  let wg_vi = v(rf_in)
  let wg_vo = v(rf_out)
  let wg_prev = -1
  set wg_db = ( )
  set wg_settle = -1
  foreach wg_t $wg_starts
    let wg_a = -1
    let wg_a = $wg_t
    if wg_a < 0 or wg_a <= wg_prev
      echo "window: error: '$wg_t' in wg_starts is not a time above the window before it"
      set wg_fail = 1
      break
    end
    let wg_prev = wg_a
    let wg_b = wg_a + wg_len
    let wg_m = wg_a + wg_len / 2
    if wg_b > wg_tend
      echo "window: error: the window from $wg_t s ends after the run ($&wg_tend s)"
      set wg_fail = 1
      break
    end
    let wg_np = mean((wg_t0 ge wg_a) * (wg_t1 le wg_b)) * (wg_n - 1)
    if wg_np < 16 * 18
      echo "window: error: the window from $wg_t s holds $&wg_np steps, under 16 a period"
      set wg_fail = 1
      break
    end
* u in ns from the window's start (keeps the sums near 1)
    let wg_u = (time - wg_a) * 1e9
    set wg_names = ( c s u uu uc us vi vo ci si co so ui uo )
    let wg_f_c = wg_c
    let wg_f_s = wg_s
    let wg_f_u = wg_u
    let wg_f_uu = wg_u * wg_u
    let wg_f_uc = wg_u * wg_c
    let wg_f_us = wg_u * wg_s
    let wg_f_vi = wg_vi
    let wg_f_vo = wg_vo
    let wg_f_ci = wg_vi * wg_c
    let wg_f_si = wg_vi * wg_s
    let wg_f_co = wg_vo * wg_c
    let wg_f_so = wg_vo * wg_s
    let wg_f_ui = wg_u * wg_vi
    let wg_f_uo = wg_u * wg_vo
* the whole window (w) and its halves (h1, h2)
    set wg_spans = ( w h1 h2 )
    foreach wg_sp $wg_spans
      strcmp wg_is1 "$wg_sp" "h1"
      strcmp wg_is2 "$wg_sp" "h2"
      let wg_f = wg_a
      let wg_e = wg_b
      if $wg_is1 = 0
        let wg_e = wg_m
      end
      if $wg_is2 = 0
        let wg_f = wg_m
      end
      let wg_wt = wg_dt * (wg_t0 ge wg_f) * (wg_t1 le wg_e)
      let wg_ws = mean(wg_wt)
      foreach wg_v $wg_names
        let wg_x = wg_f_$wg_v
        let wg_m$wg_v = mean(wg_wt * (wg_x[0, wg_n - 2] + wg_x[1, wg_n - 1]) / 2) / wg_ws
      end
      let wg_vu = wg_muu - wg_mu ^ 2
      let wg_ki = (wg_mui - wg_mu * wg_mvi) / wg_vu
      let wg_ko = (wg_muo - wg_mu * wg_mvo) / wg_vu
      let wg_uc = wg_muc - wg_mu * wg_mc
      let wg_us = wg_mus - wg_mu * wg_ms
      let wg_ai_$wg_sp = sqrt((wg_mci - wg_mvi * wg_mc - wg_ki * wg_uc) ^ 2 + (wg_msi - wg_mvi * wg_ms - wg_ki * wg_us) ^ 2)
      let wg_ao_$wg_sp = sqrt((wg_mco - wg_mvo * wg_mc - wg_ko * wg_uc) ^ 2 + (wg_mso - wg_mvo * wg_ms - wg_ko * wg_us) ^ 2)
    end
* the bin holds half the tone's amplitude: a floor of 1 nV (the benches'
* tone is 10 uV at rf_in), far above what rounding leaves of a drift
    let wg_ai = -1
    let wg_ai = wg_ai_w
    let wg_ah1 = -1
    let wg_ah1 = wg_ai_h1
    let wg_ah2 = -1
    let wg_ah2 = wg_ai_h2
    let wg_ao = -1
    let wg_ao = wg_ao_w
    if wg_ai < 1n or wg_ah1 < 1n or wg_ah2 < 1n or wg_ao < 0
      echo "window: error: no input tone in the window from $wg_t s"
      set wg_fail = 1
      break
    end
    let wg_steady = abs(wg_ah1 / wg_ah2 - 1)
    if wg_steady > 0.01
      echo "window: error: the input tone is not steady in the window from $wg_t s (halves $&wg_steady apart)"
      set wg_fail = 1
      break
    end
    let wg_g = wg_ao / wg_ai
    let wg_gdb = 20 * log10(wg_g / $wg_ref)
    echo "window: from $wg_t s: gain $&wg_g V/V, $&wg_gdb dB against $wg_ref V/V ($&wg_np steps)"
    set wg_db = ( $wg_db "$&wg_gdb" )
    set wg_last = "$&wg_gdb"
* the settled start: the first window after the last one out of tolerance
* (gt, not '>': in a let line '>' sends the output to a file)
    let wg_out = abs(wg_gdb) gt $wg_tol
    if wg_out
      set wg_settle = -1
    else
      if $wg_settle = -1
        set wg_settle = "$&wg_a"
      end
    end
  end
end
if $wg_fail = 0
  if $wg_settle = -1
    let wg_past = wg_tend + 1u
    set wg_settle = "$&wg_past"
  end
  set wg_ok = 1
end
