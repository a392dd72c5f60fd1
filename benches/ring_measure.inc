* ring_measure.inc: ringing after a 5 mV input step, worst of a list of trim
* codes, as ngspice control lines. Included inside the .control block of a
* deck (benches/step.sp and the known-answer cases tests/cases/ring_*.sp),
* after the deck's `save ... rf_out ...`. The deck provides:
*   - the RF source vrf (a pwl source; this file rewrites its pwl), the output
*     node rf_out;
*   - trim sources vt0..vt5 behind the trim pins trim0..trim5, and rs_vdd,
*     their high level (V), as for resonance.inc;
*   - st_codes: the list of codes, e.g. set st_codes = ( 0 20 63 ).
*
* At each code: the trim sources are set with `alter vtK dc`, so both
* transients start from the DC point at that code; two transients, one idle,
* one with a 5 mV step of vrf at 10 ns (100 ps edge), measured to 210 ns,
* 200 ns after the step. They run to 212 ns: ending at 210 ns, ngspice failed
* at ss_hot with 'timestep too small' on its very last step. d(t) = v(rf_out) with the step - v(rf_out) idle, on a
* common 20 ps grid (the idle run removes whatever the bias still does, so d
* is the step response alone); the ratio = pp(d, 150-200 ns after the step) /
* pp(d, 0-50 ns after the step), pp = max - min in the window. Peak-to-peak
* needs no final value: it equals the spread about any settled value, and a
* slow tail counts in full. The figure is the worst (largest) ratio of the
* codes; on equal ratios the first code listed is kept.
*
* Checks, each of which stops the measurement (st_ok = 0, a line starting
* 'step: error:'): every code is a whole number 0..63; each run makes its plot
* and reaches 210 ns; the trim pins start (t = 0 of the idle run) at the
* code's levels; v(rf_out) is there and both runs lie on the same grid; every
* meas gave a value; the response in 0-50 ns is at least 0.25 mV (1/20 of the
* step; less means no amplifier); the idle output moves less than 5 % of that
* response over the run (the bias is settled); every code listed was measured.
*
* Leaves: st_ok (1 when every code was measured), st_worst (the worst ratio)
* and st_wc (its code). A failed meas keeps the old value and an if on a
* missing vector is false, so each value starts at a marker (-1) that no
* measurement gives.

set st_ok = 0
set st_fail = 0
set st_worst = -1
set st_wc = -1
if $?st_codes = 0 or $?rs_vdd = 0
  echo "step: error: the deck set no st_codes or no rs_vdd"
  set st_fail = 1
end
if $st_fail = 0
  foreach st_c $st_codes
    let st_cv = -1
    let st_cv = $st_c
    set st_cs = "$&st_cv"
    strcmp st_same "$st_cs" "$st_c"
    if $st_same <> 0 or st_cv < 0 or st_cv > 63 or st_cv <> floor(st_cv)
      echo "step: error: '$st_c' in st_codes is no code 0..63"
      set st_fail = 1
    end
  end
end
if $st_fail = 0
  save trim0 trim1 trim2 trim3 trim4 trim5
  set st_ncodes = 0
  foreach st_c $st_codes
* ---- trim sources at code $st_c ----
    set tc_code = $st_c
.include benches/trim_code.inc
* ---- idle run ----
    alter vrf pwl = [ 0 0 1n 0 ]
    set st_prev = "$curplot"
    tran 20p 212n 0 20p
    set st_rn = $curplot
    strcmp st_same "$curplot" "$st_prev"
    if $st_same = 0
      echo "step: error: the idle transient at code $st_c made no plot"
      set st_fail = 1
      break
    end
    let st_tend = -1
    let st_tend = time[length(time) - 1]
    if st_tend < 209.9n
      echo "step: error: the idle transient at code $st_c stopped at $&st_tend s"
      set st_fail = 1
      break
    end
    set tc_code = $st_c
.include benches/trim_pins.inc
    if $tc_ok = 0
      echo "step: error: trim pin $tc_bad at code $st_c starts at $tc_p0v V, not $tc_want V"
      set st_fail = 1
    end
    if $st_fail = 1
      break
    end
    linearize v(rf_out)
    set st_pn = $curplot
    strcmp st_same "$st_pn" "$st_rn"
    let st_nv = -1
    let st_nv = length(v(rf_out))
    if $st_same = 0 or st_nv < 1
      echo "step: error: no v(rf_out) to put on the grid at code $st_c"
      set st_fail = 1
      break
    end
    let st_n = length(time)
    let st_h = -1
    meas tran st_h pp v(rf_out) from=0 to=210n
* ---- step run ----
    alter vrf pwl = [ 0 0 10n 0 10.1n 5m ]
    set st_prev = "$curplot"
    tran 20p 212n 0 20p
    set st_rs = $curplot
    strcmp st_same "$curplot" "$st_prev"
    if $st_same = 0
      echo "step: error: the step transient at code $st_c made no plot"
      set st_fail = 1
      break
    end
    let st_tend = -1
    let st_tend = time[length(time) - 1]
    if st_tend < 209.9n
      echo "step: error: the step transient at code $st_c stopped at $&st_tend s"
      set st_fail = 1
      break
    end
    linearize v(rf_out)
    set st_ps = $curplot
    strcmp st_same "$st_ps" "$st_rs"
    let st_nv = -1
    let st_nv = length(v(rf_out))
    if $st_same = 0 or st_nv < 1
      echo "step: error: no v(rf_out) to put on the grid at code $st_c"
      set st_fail = 1
      break
    end
    let st_nd = -1
    let st_nd = length(time) - {$st_pn}.st_n
    if st_nd <> 0
      echo "step: error: the two runs at code $st_c are on different grids"
      set st_fail = 1
      break
    end
    let st_d = {$st_ps}.v(rf_out) - {$st_pn}.v(rf_out)
    let st_e = -1
    let st_l = -1
    meas tran st_e pp st_d from=10n to=60n
    meas tran st_l pp st_d from=160n to=210n
    let st_hv = -1
    let st_hv = {$st_pn}.st_h
    if st_e < 0.25m or st_l < 0 or st_hv < 0
      echo "step: error: no step response at code $st_c (0-50 ns peak-to-peak $&st_e V)"
      set st_fail = 1
      break
    end
    if st_hv > 0.05 * st_e
      echo "step: error: the idle output at code $st_c drifts $&st_hv V over the run: the bias is not settled"
      set st_fail = 1
      break
    end
    let st_r = st_l / st_e
    echo "step: code $st_c: peak-to-peak 0-50 ns $&st_e V, 150-200 ns $&st_l V, ratio $&st_r, idle drift $&st_hv V"
    if st_r > $st_worst
      set st_worst = "$&st_r"
      set st_wc = $st_c
    end
    destroy $st_rn $st_pn $st_rs $st_ps
    let st_nc = $st_ncodes + 1
    set st_ncodes = "$&st_nc"
  end
end
if $st_fail = 0
  if $st_ncodes > 0 and $st_ncodes = $#st_codes and $st_wc >= 0
    set st_ok = 1
    echo "step: worst at code $st_wc"
  else
    echo "step: error: $st_ncodes of the codes ( $st_codes ) were measured"
  end
end
