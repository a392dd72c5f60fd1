Noise figure known answer: a 50 ohm source, a shunt and a series resistor, and an ideal voltage gain
* The known answer for benches/noise_measure.inc. The source (vrf behind
* rsrc, 50 ohm) drives rf_in, which rp loads to ground; rser joins rf_in to
* the input of an ideal voltage gain (a noiseless E source with no input
* current), whose output is rf_out. With Rs = 50 ohm, at temperature T:
*   F = 1 + (T / 290 K) * (Rs / Rp + Rser * (Rs + Rp)^2 / (Rs * Rp^2))
* and the output noise shares go as Rs Rp^2 : Rp Rs^2 : Rser * (Rs + Rp)^2
* (source, rp, rser). With rp = 200 and rser = 10 at 85 C: F = 1.6947,
* NF = 2.291 dB; had the source been left at 85 C, NF would be 1.938 dB.
* The deck saves two nodes first, as the benches do, which the measurement
* must clear for .noise to run. Prints nf_db when measured, and nm_ok.
.param rp = 200
.param rser = 10
.temp 85
Vrf src 0 dc 0 ac 1
Rsrc src rf_in 50
Rp rf_in 0 {rp}
Rser rf_in amp {rser}
Eamp rf_out 0 amp 0 10
Rload rf_out 0 1k
.control
set num_threads=1
save rf_in rf_out
set nm_f = 915e6
set nm_top = 3
set nm_groups = ( onoise_rp onoise_rs )
.include benches/noise_measure.inc
echo "noise_case: nm_ok $nm_ok"
if $nm_ok = 1
  let nf_db = nm_nf_db
  print nf_db
else
  echo "noise_case: the measurement failed: no nf_db"
end
.endc
.end
