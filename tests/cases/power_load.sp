Supply power known answer: a 1.2 kohm resistor on a 1.8 V supply, 2.7 mW
* The known answer for benches/power_measure.inc: the supply Vdd (vdd to
* ground, pw_v) loads into the resistor rload (pw_r) alone, so the power it
* delivers is pw_v^2 / pw_r = 2.7 mW. The trim sources vt0..vt5 drive the
* pins trim0..trim5 through 1 kohm, loaded by nothing, as the amplifier's
* gates draw no DC current. Prints p_mw when measured, and pw_ok either way.
.param pw_v = 1.8
.param pw_r = 1.2k
Vdd vdd 0 {pw_v}
Rload vdd 0 {pw_r}
Vt0 t0s 0 dc 0
Vt1 t1s 0 dc 0
Vt2 t2s 0 dc 0
Vt3 t3s 0 dc 0
Vt4 t4s 0 dc 0
Vt5 t5s 0 dc 0
Rt0 t0s trim0 1k
Rt1 t1s trim1 1k
Rt2 t2s trim2 1k
Rt3 t3s trim3 1k
Rt4 t4s trim4 1k
Rt5 t5s trim5 1k
.control
set num_threads=1
save vdd
set rs_vdd = 1.8
set pw_code = 20
set pw_ok = 0
.include benches/power_measure.inc
echo "power_case: pw_ok $pw_ok"
if $pw_ok = 1
  let p_mw = pw_mw
  print p_mw
else
  echo "power_case: the measurement failed: no p_mw"
end
.endc
.end
