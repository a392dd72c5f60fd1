Sontank level: gain and detuning of the trimmed amplifier against input level (transistor transients)
* The trim procedure picks the code (small signal). Then, at that code, a
* 915 MHz tone of available power P from the 50 ohm source (open-circuit
* amplitude 2 sqrt(2 * 50 ohm * P)) runs 150 ns from the operating point at
* that code (the trim pins are held at the code from t = 0, so no bias filter
* is still settling); the last 50 periods (95.36-150 ns) give the
* fundamentals of v(rf_in) and v(rf_out) by a one-bin DFT. The mirror-gate
* filters (about 200 ns) see no RF directly; a slow shift of their bias
* with level would not be complete in 150 ns.
* The gain's drop from the -80 dBm run is the compression; the turn of the
* output phase is read as a shift of the resonance through the tank's phase
* slope of a tuned stage H = H0 / (1 + j 2 Q_L (f - f0) / f0) near f0, with
* Q_L = f0 / BW from the AC sweep at the same code: a lower f0 turns the phase
* at 915 MHz negative, df0 / f0 = dphi / (2 Q_L). The -80 dBm phase is checked
* against the AC phase at 915 MHz (echoed). Prints, for each level L in dBm:
*   comp_db_m{-L}     gain at L less gain at -80 dBm (dB, negative = compression)
*   detune_pct_m{-L}  resonance shift at L from the phase (%, negative = lower)
* and p1db_dbm, the input level where comp_db crosses -1 dB (linear in dB
* between the levels run); none is printed when no level run reaches -1 dB.
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
.param pin_dbm = -80
.param va = '2 * sqrt(2 * 50 * 1e-3 * pow(10, pin_dbm / 10))'
Vrf src 0 dc 0 ac 1 sin(0 {va} 915e6 0 0 0)

.control
set num_threads=1
save rf_in rf_out vdd trim0 trim1 trim2 trim3 trim4 trim5
set trim_b = 40
.include benches/trim_search.inc
if $trim_ok = 1
* the procedure leaves the sources at the last code it tried: apply the
* chosen one, then the loaded Q at that code, from its -3 dB band
  set rs_c = $trim_code
.include benches/resonance.inc
  ac lin 701 0.6e9 1.3e9
  let lv_g = mag(v(rf_out)/v(rf_in))
  let lv_g3 = vecmax(lv_g) / sqrt(2)
  meas ac lv_flo when lv_g=lv_g3 rise=1
  meas ac lv_fhi when lv_g=lv_g3 fall=last
  let lv_q = $trim_f0 / (lv_fhi - lv_flo)
  meas ac lv_ph_ac find vp(rf_out) at=915e6
  meas ac lv_ph_in find vp(rf_in) at=915e6
  let lv_pac = lv_ph_ac - lv_ph_in
  set lv_phac = "$&lv_pac"
  set lv_ql = "$&lv_q"
  echo "level: code $trim_code, f0 $trim_f0 Hz, loaded Q $lv_ql"
  set lv_ok = 1
  set lv_prev_l = 0
  set lv_prev_c = 0
  set lv_p1 = 0
  foreach lv_l -80 -70 -60 -50 -40
    alterparam pin_dbm = $lv_l
    reset
* reset restores the trim sources: set the code again
    set rs_c = $trim_code
    foreach lv_k 0 1 2 3 4 5
      let lv_v = $rs_vdd * (floor($trim_code / 2 ^ $lv_k) - 2 * floor($trim_code / 2 ^ ($lv_k + 1)))
      alter vt$lv_k dc = $&lv_v
    end
    tran 10p 150n 95.355n
    let lv_pin = v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4) + 32 * v(trim5)
    let lv_code = floor(lv_pin[0] / $rs_vdd + 0.5)
    if lv_code <> $trim_code
      echo "level: error: the pins hold code $&lv_code in the transient, not $trim_code: no more figures"
      set lv_ok = 0
      break
    end
    linearize v(rf_in) v(rf_out)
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
    let lv_gain = sqrt((lv_co ^ 2 + lv_so ^ 2) / (lv_ci ^ 2 + lv_si ^ 2))
    let lv_ph = ph((lv_co - j(lv_so)) / (lv_ci - j(lv_si)))
    if $lv_l = -80
      set lv_g0 = "$&lv_gain"
      set lv_ph0 = "$&lv_ph"
      echo "level: -80 dBm: fundamental gain $&lv_gain V/V, phase $&lv_ph rad (AC: $lv_phac rad)"
    else
      let lv_dph = lv_ph - $lv_ph0
      let lv_dph = lv_dph - 2 * pi * floor((lv_dph + pi) / (2 * pi))
      let comp_db = db(lv_gain / $lv_g0)
      let detune_pct = 100 * lv_dph / (2 * $lv_ql)
      let lv_n = 0 - ($lv_l)
      echo "comp_db_m$&lv_n = $&comp_db"
      echo "detune_pct_m$&lv_n = $&detune_pct"
      if $lv_p1 = 0
        if comp_db <= -1
          if $lv_prev_l = 0
            echo "level: error: -1 dB compression at the first level run"
            set lv_ok = 0
          else
            let p1db_dbm = $lv_prev_l + ($lv_l - $lv_prev_l) * (-1 - $lv_prev_c) / (comp_db - $lv_prev_c)
            print p1db_dbm
          end
          set lv_p1 = 1
        end
      end
      set lv_prev_l = $lv_l
      set lv_prev_c = "$&comp_db"
    end
  end
  if $lv_p1 = 0 and $lv_ok = 1
    echo "level: no level run reaches -1 dB of compression: no p1db_dbm"
  end
end
.endc
.end
