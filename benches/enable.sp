Sontank enable: supply current with en low, trim pins at code 63
* The amplifier powered down: en driven low from its source through 1 kohm
* (Ven, amp_fixture.inc), the trim pins held at code 63 (every bit high, the
* most gate area held at vdd) and the RF source idle. The supply current is
* taken from a transient by power_measure.inc (the one that the power bench
* uses): the operating point at the code and en low, then a 200 ns transient
* from it; mean supply current over 100-200 ns, the two halves within 0.1 %
* of each other, the transient within 1 % of the operating point, the trim pins
* at the code's levels at t = 0. Prints:
*   off_ua   the supply current Vdd delivers, uA
*   pins_na  the current drawn from the trim and en sources (gate and
*            junction leakage fed from the pins), nA, from the operating point
* and fails (no off_ua) when en is not at vss (within 1 mV) over the window.
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
Vrf src 0 dc 0 ac 1

.control
set num_threads=1
save rf_in rf_out vdd en
op
let en_vdd = v(vdd)
set rs_vdd = "$&en_vdd"
set tc_code = 63
.include benches/trim_code.inc
alter ven dc = 0
* the pins' own current, from an operating point at the code with en low
save vdd en i(vt0) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5) i(ven)
op
let pins_na = 1e30
let pins_na = (abs(i(vt0)) + abs(i(vt1)) + abs(i(vt2)) + abs(i(vt3)) + abs(i(vt4)) + abs(i(vt5)) + abs(i(ven))) * 1e9
* let vectors live in their plot: carry the value in a variable
set en_pins = "$&pins_na"
set pw_code = 63
set pw_ok = 0
.include benches/power_measure.inc
if $pw_ok = 1
  let en_hi = 1e30
  meas tran en_hi max v(en) from=0 to=200n
  if en_hi > 1m
    echo "enable: error: en is not at vss over the transient (max $&en_hi V): no off_ua"
  else
    let off_ua = -pw_i * 1e6
    print off_ua
    let pins_na = $en_pins
    if pins_na < 1e29
      print pins_na
    end
  end
else
  echo "enable: no off_ua"
end
.endc
.end
