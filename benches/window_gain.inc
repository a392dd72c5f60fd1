* window_gain.inc: the gain at 915 MHz in short windows of one transient, and
* the time from which every window stays within a tolerance of a reference,
* as ngspice control lines. Included inside the .control block of a deck
* (benches/wake.sp, benches/powerup.sp and the known-answer cases
* tests/cases/window_*.sp), after a transient whose plot is the current
* plot and that saved v(rf_in) and v(rf_out). The deck provides:
*   - wg_starts: the windows' start times (s), rising, e.g. ( 270n 520n );
*     each window is 18 periods of 915 MHz (19.67 ns) from its start, and the
*     deck's tone must be on and steady over it;
*   - wg_ref: the reference gain |v(rf_out) / v(rf_in)| (V/V), e.g. the AC
*     gain at 915 MHz at the same code;
*   - wg_tol: the tolerance (dB) about the reference.
*
* In each window a one-bin DFT at 915 MHz (trapezoidal means over the raw
* steps, meas avg; the window's own mean taken out) gives the fundamentals
* of v(rf_in) and v(rf_out), and the gain G = |out| / |in|; dB = 20 log10 (G
* / wg_ref). The settled start is the start of the earliest window from which
* every later window (that one included) lies within wg_tol dB; when the last
* window is out, it is the run's end plus 1 us: past the run, never a pass.
*
* Checks, each of which leaves wg_ok = 0 and a line starting 'window: error:':
* the inputs are set, the starts are numbers >= 0 and rising, wg_ref > 0,
* wg_tol > 0; each window ends inside the run; each window holds at least 16
* steps a period (the tone resolved); the input fundamental is not zero and
* its first and second halves (9 periods each) agree within 1 % (the tone is
* steady in the window, not on its ramp); every meas gave a value.
*
* Leaves: wg_ok (1 when every window was measured), wg_db (the windows' dB,
* a list), wg_last (the last window's dB), wg_settle (s, the settled start).
* A failed meas keeps the old value: each value starts at a marker.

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
    echo "window: error: wg_ref ($wg_ref) and wg_tol ($wg_tol) must be above 0"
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
  let wg_w = 2 * pi * 915e6
  let wg_tp = 1 / 915e6
  let wg_len = 18 * wg_tp
  let wg_tend = -1
  let wg_tend = time[length(time) - 1]
  let wg_tnum = time
  let wg_xc = cos(wg_w * time)
  let wg_xs = sin(wg_w * time)
  let wg_xci = v(rf_in) * wg_xc
  let wg_xsi = v(rf_in) * wg_xs
  let wg_xco = v(rf_out) * wg_xc
  let wg_xso = v(rf_out) * wg_xs
  let wg_prev = -1
  set wg_db = ( )
  set wg_settle = -1
  foreach wg_t $wg_starts
    let wg_a = -1
    let wg_a = $wg_t
    set wg_as = "$&wg_a"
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
    let wg_inw = (wg_tnum >= wg_a) * (wg_tnum <= wg_b)
    let wg_np = mean(wg_inw) * length(wg_inw)
    if wg_np < 16 * 18
      echo "window: error: the window from $wg_t s holds $&wg_np steps, under 16 a period"
      set wg_fail = 1
      break
    end
* the DFT over the whole window, and of the input over its two halves (9
* periods each). Each node's straight line over the span (least squares, in
* u = time - window start) is taken out first, with the same trapezoidal
* weights as the bin, so a constant or a steady drift leaves nothing in it
* (the nodes' DC moves by volts while the bias wakes; the tone is 10 uV):
*   k = (m(uv) - m(u) m(v)) / (m(u^2) - m(u)^2)
*   re = m(v cos) - m(v) m(cos) - k (m(u cos) - m(u) m(cos)), im likewise
    let wg_xu = (time - wg_a) * 1e9
    let wg_xuu = wg_xu * wg_xu
    let wg_xuc = wg_xu * wg_xc
    let wg_xus = wg_xu * wg_xs
    let wg_xui = wg_xu * v(rf_in)
    let wg_xuo = wg_xu * v(rf_out)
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
      set wg_names = ( xci xsi xco xso xc xs xu xuu xuc xus xui xuo )
      set wg_bad = 0
      foreach wg_v $wg_names
        let wg_m$wg_v = 1e30
        meas tran wg_m$wg_v avg wg_$wg_v from=$&wg_f to=$&wg_e
        if wg_m$wg_v > 1e29
          set wg_bad = 1
        end
      end
      let wg_mvi = 1e30
      let wg_mvo = 1e30
      meas tran wg_mvi avg v(rf_in) from=$&wg_f to=$&wg_e
      meas tran wg_mvo avg v(rf_out) from=$&wg_f to=$&wg_e
      if $wg_bad = 1 or wg_mvi > 1e29 or wg_mvo > 1e29
        echo "window: error: a measurement in the window from $wg_t s failed"
        set wg_fail = 1
        break
      end
      let wg_vu = wg_mxuu - wg_mxu ^ 2
      let wg_ki = (wg_mxui - wg_mxu * wg_mvi) / wg_vu
      let wg_ko = (wg_mxuo - wg_mxu * wg_mvo) / wg_vu
      let wg_uc = wg_mxuc - wg_mxu * wg_mxc
      let wg_us = wg_mxus - wg_mxu * wg_mxs
      let wg_ai_$wg_sp = sqrt((wg_mxci - wg_mvi * wg_mxc - wg_ki * wg_uc) ^ 2 + (wg_mxsi - wg_mvi * wg_mxs - wg_ki * wg_us) ^ 2)
      let wg_ao_$wg_sp = sqrt((wg_mxco - wg_mvo * wg_mxc - wg_ko * wg_uc) ^ 2 + (wg_mxso - wg_mvo * wg_mxs - wg_ko * wg_us) ^ 2)
    end
    if $wg_fail = 1
      break
    end
    if wg_ai_w <= 0 or wg_ai_h1 <= 0 or wg_ai_h2 <= 0
      echo "window: error: no input tone in the window from $wg_t s"
      set wg_fail = 1
      break
    end
    let wg_steady = abs(wg_ai_h1 / wg_ai_h2 - 1)
    if wg_steady > 0.01
      echo "window: error: the input tone is not steady in the window from $wg_t s (halves $&wg_steady apart)"
      set wg_fail = 1
      break
    end
    let wg_g = wg_ao_w / wg_ai_w
    let wg_gdb = 20 * log10(wg_g / $wg_ref)
    echo "window: from $wg_t s: gain $&wg_g V/V, $&wg_gdb dB against $wg_ref V/V ($&wg_np steps)"
    set wg_db = ( $wg_db "$&wg_gdb" )
    set wg_last = "$&wg_gdb"
* the settled start: the first window after the last one out of tolerance
    let wg_out = abs(wg_gdb) > $wg_tol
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
