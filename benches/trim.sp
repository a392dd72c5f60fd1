Sontank trim: the datasheet's trim procedure, the trimmed response, and the trim range
* Gain is v(rf_out)/v(rf_in): from the matched core input to the buffer output,
* into the mixer load. The procedure (trim_search.inc) picks the code; one AC
* sweep at that code gives the peak gain, the gain at 915 MHz and the -3 dB
* band; a 10 MHz - 3 GHz sweep shows the low-frequency plateau behind Cc
* (DR-3); then codes 0, 32 and 63 give the trim range's ends and the
* untrimmed mid code (f_lo_mhz, f_mid_mhz, f_hi_mhz). The f0(code) curve of
* all 64 codes and the best code are the sweep bench's (benches/sweep.sp),
* which runs on the nominal part only: every mismatch sample of this bench
* needs just these three codes.
* Written for the datasheet's plots: gain_trimmed.txt, the trimmed sweep's
* gain in dB (0.4-1.8 GHz).
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
Vrf src 0 dc 0 ac 1

.control
set num_threads=1
save rf_in rf_out vdd
set trim_b = 40
.include benches/trim_search.inc
if $trim_ok = 1
  set rs_c = $trim_code
.include benches/resonance.inc
  ac lin 1401 0.4e9 1.8e9
  let g = mag(v(rf_out)/v(rf_in))
  let gdb = db(v(rf_out)/v(rf_in))
  let fr = real(frequency)
  let gpk = vecmax(g)
  meas ac g915_db find gdb at=915e6
  let g3 = gpk / sqrt(2)
  meas ac f_3lo when g=g3 rise=1
  meas ac f_3hi when g=g3 fall=last
  let f0_mhz = $trim_f0 / 1e6
  let f0_err_pct = abs($trim_f0 - 915e6) / 915e6 * 100
  let code = $trim_code
  let gain_db = db(gpk)
  let bw_mhz = (f_3hi - f_3lo) / 1e6
  print f0_err_pct code f0_mhz gain_db g915_db bw_mhz
* the trimmed gain curve for the datasheet (sontank/plots.py): frequency (Hz)
* and |v(rf_out)/v(rf_in)| (dB) of this 1 MHz sweep, in the run's folder
  set wr_singlescale
  set wr_vecnames
  wrdata gain_trimmed.txt gdb
  ac dec 100 10e6 3e9
  let gl = db(v(rf_out)/v(rf_in))
  meas ac lf_gain_db max gl from=10e6 to=400e6
  print lf_gain_db
end
* the trim range's ends and the untrimmed mid code
foreach tr_c 0 32 63
  set rs_c = $tr_c
.include benches/resonance.inc
  if $rs_ok = 1
    echo "trim_code: code $tr_c f0 $rs_f Hz peak $rs_gpk"
    if $tr_c = 0
      let f_lo_mhz = $rs_f / 1e6
      print f_lo_mhz
    end
    if $tr_c = 32
      let f_mid_mhz = $rs_f / 1e6
      print f_mid_mhz
    end
    if $tr_c = 63
      let f_hi_mhz = $rs_f / 1e6
      print f_hi_mhz
    end
  end
end
.endc
.end
