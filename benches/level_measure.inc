* level_measure.inc: gain and detuning against input level at one trim code,
* as ngspice control lines. Included inside the .control block of a deck
* (benches/level.sp and the known-answer cases tests/cases/level_*.sp). A
* reset clears the deck's save list: after each reset this file saves the
* nodes it reads, rf_in rf_out trim0..trim5. The deck provides:
*   - .param pin_dbm, the available power of the RF source vrf in dBm, which
*     sets the amplitude of vrf's 915 MHz sin (vrf also has ac 1); the input
*     node rf_in and the output node rf_out;
*   - trim sources vt0..vt5 behind the trim pins trim0..trim5, and rs_vdd,
*     their high level (V), as for resonance.inc;
*   - lv_c: the code;
*   - lv_levels: the input levels in dBm, whole numbers under 0, rising; the
*     first is the small-signal reference, e.g. ( -80 -70 -60 -50 -40 ).
*
* At the reference level (alterparam pin_dbm, reset) resonance.inc applies
* the code and finds its resonance f0; an AC sweep (0.6-1.3 GHz, 1 MHz steps)
* gives the loaded Q, Q_L = f0 / BW (BW between the -3 dB points of
* |v(rf_out)/v(rf_in)|), and the AC gain and phase of v(rf_out)/v(rf_in) at
* 915 MHz. Then for each level: alterparam pin_dbm, reset (which restores the
* trim sources, so the code is set again with `alter vtK dc`), a 150 ns
* transient from the operating point at that code, saved from 95.355 ns: the
* last 50 periods of 915 MHz. The trim pins there must hold the code. On a
* 10 ps grid (linearize), each node's mean is taken out, and a one-bin DFT at
* 915 MHz gives the fundamentals of v(rf_in) and v(rf_out): gain G(L) and
* phase phi(L) of v(rf_out)/v(rf_in).
*
* The reference run must agree with AC at 915 MHz (gain within 3 %, phase
* within 0.05 rad), or the transient is not what the rows think it is (a code
* not held, a bias still settling, a wrong DFT). For each later level L:
*   comp_db_m{-L}     20 log10(G(L) / G(ref)) (dB, negative = compression)
*   detune_pct_m{-L}  100 (phi(L) - phi(ref)) / (2 Q_L), the phase turn
*                     wrapped to (-pi, pi] (%, negative = resonance lower)
* The detuning reads the turn of the output phase as a shift of the resonance
* through the phase slope of a tuned stage H = H0 / (1 + j 2 Q_L (f - f0) / f0)
* near f0: a lower f0 turns the phase at 915 MHz negative,
* df0 / f0 = dphi / (2 Q_L).
* p1db_dbm: the level where comp_db first reaches -1 dB, linear in dB between
* that level and the one run before it. None when no level reaches -1 dB
* (a message line instead), nor when the first level after the reference
* already does (an error line; the comp and detune figures still print).
*
* Figures print only when every level was measured: a failed check prints a
* line starting 'level: error:' and no figure at all. Checks: lv_c is a code
* 0..63, lv_levels whole, under 0, rising, at least two; the resonance is
* found; the AC sweep makes its plot, every meas gives a value, the band
* lies in the sweep; each transient makes its plot, reaches 150 ns, holds
* the code on the pins; v(rf_in) and v(rf_out) are on the grid over the
* window; the input fundamental is not zero; the reference agrees with AC.
* A failed meas or let keeps the old value and an if on a missing vector is
* false, so each value starts at a marker that no measurement gives.
*
* Leaves: lv_ok (1 when every level was measured and the figures printed),
* lv_p1 (1 when p1db_dbm printed).

set lv_ok = 0
set lv_p1 = 0
set lv_fail = 0
if $?lv_c = 0 or $?lv_levels = 0 or $?rs_vdd = 0
  echo "level: error: the deck set no lv_c, no lv_levels or no rs_vdd"
  set lv_fail = 1
end
if $lv_fail = 0
  let lv_cv = -1
  let lv_cv = $lv_c
  set lv_cs = "$&lv_cv"
  strcmp lv_same "$lv_cs" "$lv_c"
  if $lv_same <> 0 or lv_cv < 0 or lv_cv > 63 or lv_cv <> floor(lv_cv)
    echo "level: error: '$lv_c' in lv_c is no code 0..63"
    set lv_fail = 1
  end
end
if $lv_fail = 0
  if $#lv_levels < 2
    echo "level: error: lv_levels holds $#lv_levels levels, fewer than two"
    set lv_fail = 1
  end
end
if $lv_fail = 0
  let lv_lp = 0
  foreach lv_l $lv_levels
    let lv_lv = 1
    let lv_lv = $lv_l
    set lv_ls = "$&lv_lv"
    strcmp lv_same "$lv_ls" "$lv_l"
    if $lv_same <> 0 or lv_lv >= 0 or lv_lv <> floor(lv_lv)
      echo "level: error: '$lv_l' in lv_levels is no whole number of dBm under 0"
      set lv_fail = 1
      break
    end
    if lv_lp < 0 and lv_lv <= lv_lp
      echo "level: error: $lv_l in lv_levels is not above the level before it"
      set lv_fail = 1
      break
    end
    let lv_lp = lv_lv
  end
end

* ---- the reference level: resonance, loaded Q and AC reference ----
if $lv_fail = 0
  set lv_ref = $lv_levels[1]
  alterparam pin_dbm = $lv_ref
  reset
  save rf_in rf_out trim0 trim1 trim2 trim3 trim4 trim5
  set rs_c = $lv_c
* resonance.inc sets rs_ok = 1 even where its vectors are missing (an if on
* a missing vector is false): rs_f is cleared first and checked
  unset rs_f
.include benches/resonance.inc
  let lv_f0v = -1
  if $?rs_f
    let lv_f0v = $rs_f
  end
  if $rs_ok = 0 or lv_f0v <= 0
    echo "level: error: no resonance at code $lv_c"
    set lv_fail = 1
  else
    set lv_f0 = $rs_f
  end
end
if $lv_fail = 0
  set lv_prev = "$curplot"
  ac lin 701 0.6e9 1.3e9
  strcmp lv_same "$curplot" "$lv_prev"
  if $lv_same = 0
    echo "level: error: the AC sweep at code $lv_c made no plot"
    set lv_fail = 1
  end
end
if $lv_fail = 0
  let lv_g = -1
  let lv_g = mag(v(rf_out)/v(rf_in))
  let lv_g3 = vecmax(lv_g) / sqrt(2)
  let lv_flo = -1
  let lv_fhi = -1
  meas ac lv_flo when lv_g=lv_g3 rise=1
  meas ac lv_fhi when lv_g=lv_g3 fall=last
  let lv_ph_ac = -1e30
  let lv_ph_in = -1e30
  let lv_g915 = -1
  meas ac lv_ph_ac find vp(rf_out) at=915e6
  meas ac lv_ph_in find vp(rf_in) at=915e6
  meas ac lv_g915 find lv_g at=915e6
  if lv_g3 <= 0 or lv_flo <= 0 or lv_fhi <= lv_flo or lv_flo > $lv_f0 or lv_fhi < $lv_f0
    echo "level: error: no -3 dB band about $lv_f0 Hz in the AC sweep at code $lv_c"
    set lv_fail = 1
  else
    if lv_ph_ac < -1e29 or lv_ph_in < -1e29 or lv_g915 <= 0
      echo "level: error: no AC gain or phase at 915 MHz at code $lv_c"
      set lv_fail = 1
    end
  end
end
if $lv_fail = 0
  let lv_q = $lv_f0 / (lv_fhi - lv_flo)
  let lv_pac = lv_ph_ac - lv_ph_in
  set lv_phac = "$&lv_pac"
  set lv_gac = "$&lv_g915"
  set lv_ql = "$&lv_q"
  echo "level: code $lv_c, f0 $lv_f0 Hz, loaded Q $lv_ql"
end

* ---- the levels ----
if $lv_fail = 0
  set lv_prev_l = 0
  set lv_prev_c = 0
  set lv_p1err = 0
  set lv_p1plot = none
  set lv_fn = ( )
  set lv_fc = ( )
  set lv_fd = ( )
  foreach lv_l $lv_levels
    alterparam pin_dbm = $lv_l
    reset
    save rf_in rf_out trim0 trim1 trim2 trim3 trim4 trim5
* reset restores the trim sources: set the code again
    set tc_code = $lv_c
.include benches/trim_code.inc
    set lv_prev = "$curplot"
    tran 10p 150n 95.355n
    set lv_rn = "$curplot"
    strcmp lv_same "$curplot" "$lv_prev"
    if $lv_same = 0
      echo "level: error: the transient at $lv_l dBm made no plot"
      set lv_fail = 1
      break
    end
    let lv_tend = -1
    let lv_tend = time[length(time) - 1]
    if lv_tend < 149.99n
      echo "level: error: the transient at $lv_l dBm stopped at $&lv_tend s"
      set lv_fail = 1
      break
    end
    let lv_code = -1
    let lv_pin = v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4) + 32 * v(trim5)
    let lv_code = floor(lv_pin[0] / $rs_vdd + 0.5)
    if lv_code <> $lv_c
      echo "level: error: the pins hold code $&lv_code in the transient at $lv_l dBm, not $lv_c"
      set lv_fail = 1
      break
    end
    linearize v(rf_in) v(rf_out)
    strcmp lv_same "$curplot" "$lv_rn"
    let lv_ni = -1
    let lv_no = -1
    let lv_ni = length(v(rf_in))
    let lv_no = length(v(rf_out))
    let lv_t0 = -1
    let lv_t1 = -1
    let lv_t0 = time[0]
    let lv_t1 = time[length(time) - 1]
    if $lv_same = 0 or lv_ni < 5000 or lv_no < 5000 or abs(lv_t0 - 95.355n) > 10p or lv_t1 < 149.99n
      echo "level: error: no v(rf_in) and v(rf_out) on the grid over 95.355-150 ns at $lv_l dBm"
      set lv_fail = 1
      break
    end
    let lv_t = time
    let lv_w = 2 * pi * 915e6
* the nodes' DC is taken out first: the window holds 50 periods only to a
* grid step, and 0.6 V of DC would leak into the bin as much as a -80 dBm tone
    let lv_vi = v(rf_in) - mean(v(rf_in))
    let lv_vo = v(rf_out) - mean(v(rf_out))
    let lv_ci = mean(lv_vi * cos(lv_w * lv_t))
    let lv_si = mean(lv_vi * sin(lv_w * lv_t))
    let lv_co = mean(lv_vo * cos(lv_w * lv_t))
    let lv_so = mean(lv_vo * sin(lv_w * lv_t))
    let lv_ai = -1
    let lv_ai = lv_ci ^ 2 + lv_si ^ 2
    if lv_ai <= 0
      echo "level: error: no input fundamental at $lv_l dBm"
      set lv_fail = 1
      break
    end
    let lv_gain = -1
    let lv_gain = sqrt((lv_co ^ 2 + lv_so ^ 2) / lv_ai)
    let lv_ph = ph((lv_co - j(lv_so)) / (lv_ci - j(lv_si)))
    if lv_gain <= 0
      echo "level: error: no output fundamental at $lv_l dBm"
      set lv_fail = 1
      break
    end
    strcmp lv_isref "$lv_l" "$lv_ref"
    if $lv_isref = 0
      set lv_g0 = "$&lv_gain"
      set lv_ph0 = "$&lv_ph"
      echo "level: $lv_l dBm: fundamental gain $&lv_gain V/V, phase $&lv_ph rad (AC: $lv_gac V/V, $lv_phac rad)"
* the small-signal run must agree with AC, or the transient is not what the
* rows think it is (a code not held, a bias still settling, a wrong DFT)
      let lv_dg = abs(lv_gain / $lv_gac - 1)
      let lv_dp = lv_ph - $lv_phac
      let lv_dp = abs(lv_dp - 2 * pi * floor((lv_dp + pi) / (2 * pi)))
      if lv_dg > 0.03 or lv_dp > 0.05
        echo "level: error: at $lv_l dBm the transient gives $&lv_gain V/V, $&lv_ph rad against AC $lv_gac V/V, $lv_phac rad: no figures"
        set lv_fail = 1
        break
      end
    else
      let lv_dph = lv_ph - $lv_ph0
      let lv_dph = lv_dph - 2 * pi * floor((lv_dph + pi) / (2 * pi))
      let comp_db = db(lv_gain / $lv_g0)
      let detune_pct = 100 * lv_dph / (2 * $lv_ql)
      let lv_n = 0 - ($lv_l)
      set lv_fn = ( $lv_fn $&lv_n )
      set lv_fc = ( $lv_fc $&comp_db )
      set lv_fd = ( $lv_fd $&detune_pct )
      if $lv_p1 = 0 and $lv_p1err = 0
        if comp_db <= -1
          if $lv_prev_l = 0
            set lv_p1err = 1
          else
            let p1db_dbm = $lv_prev_l + ($lv_l - $lv_prev_l) * (-1 - $lv_prev_c) / (comp_db - $lv_prev_c)
            set lv_p1plot = "$curplot"
            set lv_p1 = 1
          end
        end
      end
      set lv_prev_l = $lv_l
      set lv_prev_c = "$&comp_db"
    end
  end
end

* ---- the figures, only when every level was measured ----
if $lv_fail = 0
  let lv_nf = $#lv_fn
  let lv_nl = $#lv_levels - 1
  if lv_nf <> lv_nl
    echo "level: error: $&lv_nf of the $&lv_nl levels after the reference were measured"
    set lv_fail = 1
    set lv_p1 = 0
  end
end
if $lv_fail = 0
* (an index into a list must be a vector whose name has no underscore)
  let lvpos = 1
  foreach lv_n $lv_fn
    set lv_x = $lv_fc[$&lvpos]
    set lv_y = $lv_fd[$&lvpos]
    echo "comp_db_m$lv_n = $lv_x"
    echo "detune_pct_m$lv_n = $lv_y"
    let lvpos = lvpos + 1
  end
  set lv_ok = 1
  if $lv_p1 = 1
    let p1db_dbm = {$lv_p1plot}.p1db_dbm
    print p1db_dbm
  else
    if $lv_p1err = 1
      echo "level: error: -1 dB compression at the first level run: no p1db_dbm"
    else
      echo "level: no level run reaches -1 dB of compression: no p1db_dbm"
    end
  end
else
  set lv_p1 = 0
  echo "level: the measurement failed: no figures"
end
