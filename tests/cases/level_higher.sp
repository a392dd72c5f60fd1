Synthetic amplifier under the level measurement: the resonance rises with level, reference -78 dBm, -1 dB crossed between -63 and -59 dBm
* The known answer for benches/level_measure.inc (tests/test_level_measure.py
* works out comp_db, detune_pct and p1db_dbm from the .param lines). The
* levels are not the bench's: the first, -78 dBm, is the reference, and the
* steps are unequal. At -80 dBm the tank resonates at 920 MHz (above
* 915 MHz), Q 8, gain 25 mS times 231 ohm; gm drops 0.015 r dB (0.84 dB at
* -63, 2.1 dB at -59 dBm with the tank) and C falls 0.002 a (the resonance
* about 0.6 % higher at -63, 1 % at -59 dBm than at -78 dBm).
* Prints the figures when measured, and lv_ok, lv_p1.
.param la_f0 = 920e6
.param la_q = 8
.param la_gm = 25m
.param la_kg = 0.015
.param la_kc = -0.002
.param la_ref = -80
.param la_code = 43
.include level_amplifier.sp
.control
set num_threads=1
save rf_in rf_out vdd trim0 trim1 trim2 trim3 trim4 trim5
set rs_vdd = 1.8
set lv_c = 43
set lv_levels = ( -78 -72 -67 -63 -59 )
.include benches/level_measure.inc
echo "level_case: lv_ok $lv_ok lv_p1 $lv_p1"
.endc
.end
