Sontank hold: one trim code over temperature and supply (row trim_hold)
* The datasheet's procedure (trim_search.inc) picks the code at the deck's
* corner (tt: 27 C, 1.8 V); that code is then held while the part moves to
* -40 C and 85 C, each at 1.71 V and 1.89 V, with the trim pins' and en's high
* level moved with the supply (the next level drives them from the same rail).
* At each condition resonance.inc measures the resonance (peak of
* |v(rf_out)/v(rf_in)|, two AC sweeps). Prints the signed error of each
* condition (err_pct_<temp>_<supply>, % of 915 MHz; cold is -40 C, hot 85 C, 171
* is 1.71 V) and f0_err_pct, the worst
* abs(f0 - 915 MHz) / 915 MHz of the four.
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
Vrf src 0 dc 0 ac 1

.control
set num_threads=1
save rf_in rf_out vdd
set trim_b = 40
.include benches/trim_search.inc
if $trim_ok = 1
  let code = $trim_code
  let trim_err_pct = ($trim_f0 - 915e6) / 915e6 * 100
  print code trim_err_pct
  set hd_worst = 0
  set hd_fail = 0
  foreach hd_k 1 2 3 4
    if $hd_k = 1
      set hd_c = cold_171
      set hd_temp = -40
      set rs_vdd = 1.71
    end
    if $hd_k = 2
      set hd_c = cold_189
      set hd_temp = -40
      set rs_vdd = 1.89
    end
    if $hd_k = 3
      set hd_c = hot_171
      set hd_temp = 85
      set rs_vdd = 1.71
    end
    if $hd_k = 4
      set hd_c = hot_189
      set hd_temp = 85
      set rs_vdd = 1.89
    end
    option temp=$hd_temp
    alter vdd dc = $rs_vdd
    alter ven dc = $rs_vdd
    set rs_c = $trim_code
.include benches/resonance.inc
    if $rs_ok = 1
      let err_pct_$hd_c = ($rs_f - 915e6) / 915e6 * 100
      print err_pct_$hd_c
      let hd_a = abs($rs_f - 915e6) / 915e6 * 100
      if hd_a > $hd_worst
        set hd_worst = "$&hd_a"
      end
    else
      echo "hold: error: no resonance at $hd_temp C, $rs_vdd V"
      set hd_fail = 1
    end
  end
  if $hd_fail = 0
    let f0_err_pct = $hd_worst
    print f0_err_pct
  end
end
.endc
.end
