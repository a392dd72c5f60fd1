* resonance.inc: the resonance at one trim code, as ngspice control lines.
* Sets the trim sources vt0..vt5 (trim_code.inc, the bench sources behind the pin
* resistors) to the bits of code $rs_c at level $rs_vdd, runs an AC sweep over
* 0.4-1.8 GHz in 10 MHz steps, takes the largest |v(rf_out)/v(rf_in)|, sweeps
* again +-12 MHz around it in 1 MHz steps and refines the peak with a parabola.
* A peak on either edge of the window is no resonance (the plateau behind Cc
* and the notch below f0 sit outside it, DR-3): rs_ok = 0 and an error line.
* Leaves: rs_ok, rs_f (Hz), rs_gpk (peak gain, V/V).
set rs_ok = 0
set tc_code = $rs_c
.include benches/trim_code.inc
set rs_f = 0
set rs_gpk = 0
ac lin 141 0.4e9 1.8e9
* markers first: a failed let keeps the old value, and an if on a missing
* vector is false, so a sweep without v(rf_out) must not pass as a peak
let rs_n = 0
let rs_g = mag(v(rf_out)/v(rf_in))
let rs_n = length(rs_g)
let rs_km = 0
if rs_n >= 3
  let rs_ix = vector(rs_n)
  let rs_top = rs_g >= vecmax(rs_g)
  let rs_km = floor(mean(rs_top * rs_ix) / mean(rs_top))
end
if rs_n < 3
  echo "resonance: error: the sweep at code $rs_c gave no gain vector"
else
if rs_km = 0 or rs_km = rs_n - 1
  let rs_fe = real(frequency[rs_km]) / 1e6
  echo "resonance: error: the peak at code $rs_c lies on the window edge ($&rs_fe MHz): no resonance in 0.4-1.8 GHz"
else
  let rs_f1 = real(frequency[rs_km]) - 12e6
  let rs_f2 = real(frequency[rs_km]) + 12e6
  ac lin 25 $&rs_f1 $&rs_f2
  let rs_g = mag(v(rf_out)/v(rf_in))
  let rs_n = length(rs_g)
  let rs_ix = vector(rs_n)
  let rs_top = rs_g >= vecmax(rs_g)
  let rs_km = floor(mean(rs_top * rs_ix) / mean(rs_top))
  if rs_km = 0 or rs_km = rs_n - 1
    echo "resonance: error: the fine sweep at code $rs_c did not hold the peak"
  else
    let rs_fv = real(frequency)
    let rs_y0 = rs_g[rs_km - 1]
    let rs_y1 = rs_g[rs_km]
    let rs_y2 = rs_g[rs_km + 1]
    let rs_d = 0.5 * (rs_y0 - rs_y2) / (rs_y0 - 2 * rs_y1 + rs_y2)
    let rs_fpk = rs_fv[rs_km] + rs_d * (rs_fv[rs_km + 1] - rs_fv[rs_km])
    set rs_f = "$&rs_fpk"
    set rs_gpk = "$&rs_y1"
    set rs_ok = 1
  end
end
end
