* trim_search.inc: the datasheet's trim procedure, as ngspice control lines.
* Included inside the .control block of a bench, after `save rf_in rf_out vdd`.
* The bench provides: trim pin sources vt0..vt5 (resonance.inc sets them),
* nodes vdd, rf_in and rf_out, and `set trim_b = 40` (the DAC's base units B).
*
* 1. Measure the resonance at codes 16 and 48. The resonance is the peak of
*    |v(rf_out)/v(rf_in)| in 0.4-1.8 GHz (1 MHz steps, parabolic refinement);
*    a peak on either edge of that window is no resonance: the run fails.
* 2. Fit f0 = a (B + code)^p through the two points, predict the code for
*    915 MHz, round and clamp it to 0..63 (a prediction outside is printed as
*    an end-of-range miss).
* 3. Measure at the predicted code and step by one code while the error falls,
*    never past 0 or 63; a step that the range stops is printed as an
*    end-of-range miss.
* Leaves: variables trim_code (the chosen code) and trim_f0 (Hz), trim_ok = 1.
* On failure it prints a line starting 'trim_search: error:' and leaves
* trim_ok = 0; the bench then prints no figure of the procedure.

set trim_ok = 0
* the trim sources' high level: the supply, read from an operating point
op
let ts_vdd = v(vdd)
set rs_vdd = "$&ts_vdd"
set trim_state = 0
set trim_fail = 0
set trim_done = 0
set ts_target = 915e6
while $trim_done = 0
  if $trim_state = 0
    set ts_c = 16
  end
  if $trim_state = 1
    set ts_c = 48
  end
* ---- the resonance at code $ts_c ----
  set rs_c = $ts_c
.include benches/resonance.inc
  if $rs_ok = 0
    echo "trim_search: error: no resonance at code $ts_c"
    set trim_fail = 1
    set trim_done = 1
    break
  end
  set ts_fc = $rs_f
  echo "trim_search: code $ts_c resonance $ts_fc Hz"
* ---- what the procedure does with it ----
  if $trim_state = 0
    set ts_f16 = $ts_fc
    set trim_state = 1
    continue
  end
  if $trim_state = 1
    set ts_f48 = $ts_fc
    if $ts_f48 <= $ts_f16
      echo "trim_search: error: resonance does not rise with code ($ts_f16 Hz at 16, $ts_f48 Hz at 48)"
      set trim_fail = 1
      set trim_done = 1
      break
    end
    let ts_p = ln($ts_f48 / $ts_f16) / ln(($trim_b + 48) / ($trim_b + 16))
    let ts_a = $ts_f16 / ($trim_b + 16) ^ ts_p
    let ts_cp = floor(($ts_target / ts_a) ^ (1 / ts_p) - $trim_b + 0.5)
    echo "trim_search: fitted exponent p = $&ts_p, predicted code $&ts_cp"
    if ts_cp > 63
      echo "trim_search: end-of-range miss: the fit asks for code $&ts_cp, clamped to 63"
      let ts_cp = 63
    end
    if ts_cp < 0
      echo "trim_search: end-of-range miss: the fit asks for code $&ts_cp, clamped to 0"
      let ts_cp = 0
    end
    set ts_c = "$&ts_cp"
    set trim_state = 2
    continue
  end
  if $trim_state = 2
* the first measured point of the stepping: keep it, choose the direction
    set ts_best_c = $ts_c
    set ts_best_f = $ts_fc
    let ts_e = abs($ts_fc - $ts_target)
    set ts_best_e = "$&ts_e"
    if $ts_fc < $ts_target
      set ts_dir = 1
    else
      set ts_dir = -1
    end
    set trim_state = 3
  else
    let ts_e = abs($ts_fc - $ts_target)
    if ts_e < $ts_best_e
      set ts_best_c = $ts_c
      set ts_best_f = $ts_fc
      set ts_best_e = "$&ts_e"
    else
      set trim_done = 1
      break
    end
  end
  let ts_next = $ts_best_c + $ts_dir
  if ts_next > 63 or ts_next < 0
* a miss only where 915 MHz lies beyond the end: the best code is still on
* the side that the step was heading away from
    let ts_side = ($ts_best_f - $ts_target) * $ts_dir
    if ts_side < 0
      echo "trim_search: end-of-range miss: code $ts_best_c leaves $ts_best_f Hz and the range ends there"
    end
    set trim_done = 1
    break
  end
  set ts_c = "$&ts_next"
end
if $trim_fail = 0
  set trim_code = $ts_best_c
  set trim_f0 = $ts_best_f
  set trim_ok = 1
  echo "trim_search: chose code $trim_code, resonance $trim_f0 Hz"
end
