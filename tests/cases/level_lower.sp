Synthetic amplifier under the level measurement: the resonance falls with level, -1 dB crossed between -60 and -50 dBm
* The known answer for benches/level_measure.inc (tests/test_level_measure.py
* works out comp_db, detune_pct and p1db_dbm from the .param lines). At the
* reference, -80 dBm, the tank resonates at 910 MHz, Q 8.5, gain 30 mS times
* 243 ohm; gm drops 0.003 r dB (0.3 dB at -60, 3 dB at -50 dBm) and C grows
* 0.0006 a (the resonance about 0.9 % lower at -50, 2.9 % at -40 dBm).
* Prints the figures when measured, and lv_ok, lv_p1.
.param la_f0 = 910e6
.param la_q = 8.5
.param la_gm = 30m
.param la_kg = 0.003
.param la_kc = 0.0006
.param la_ref = -80
.param la_code = 20
.include level_amplifier.sp
.control
set num_threads=1
save rf_in rf_out vdd trim0 trim1 trim2 trim3 trim4 trim5
set rs_vdd = 1.8
set lv_c = 20
set lv_levels = ( -80 -70 -60 -50 -40 )
.include benches/level_measure.inc
echo "level_case: lv_ok $lv_ok lv_p1 $lv_p1"
.endc
.end
