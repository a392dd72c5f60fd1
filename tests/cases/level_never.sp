Synthetic amplifier under the level measurement: compression never reaches -1 dB
* The known answer for benches/level_measure.inc (tests/test_level_measure.py
* works out comp_db and detune_pct from the .param lines). At -80 dBm the
* tank resonates at 918 MHz, Q 9, gain 30 mS times 260 ohm; gm drops
* 0.00005 r dB (0.5 dB at -40 dBm) and C grows 0.0002 a (the resonance about
* 1 % lower at -40 dBm). As the resonance falls towards 915 MHz the tank's
* gain rises: comp_db is above 0 at -70 and -60 dBm, -0.55 dB at -40 dBm.
* No level reaches -1 dB: no p1db_dbm, a message line instead.
* Prints the figures when measured, and lv_ok, lv_p1.
.param la_f0 = 918e6
.param la_q = 9
.param la_gm = 30m
.param la_kg = 0.00005
.param la_kc = 0.0002
.param la_ref = -80
.param la_code = 0
.include level_amplifier.sp
.control
set num_threads=1
save rf_in rf_out vdd trim0 trim1 trim2 trim3 trim4 trim5
set rs_vdd = 1.8
set lv_c = 0
set lv_levels = ( -80 -70 -60 -50 -40 )
.include benches/level_measure.inc
echo "level_case: lv_ok $lv_ok lv_p1 $lv_p1"
.endc
.end
