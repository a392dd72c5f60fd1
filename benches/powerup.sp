Sontank power-up: a 100 us supply ramp with the trimmed code set and en high
* The trim procedure (trim_search.inc) runs first at the normal operating
* point and picks the code; the AC gain |v(rf_out) / v(rf_in)| at 915 MHz at
* that code is the reference. Then one transient from an unpowered start
* (uic: every node at 0 V): vdd ramps from 0 to {vdd} over 0-100 us, and with
* it en (high) and the trim pins at the code's bits, since their sources are
* {vdd}-level sources behind 1 kohm (amp_fixture.inc) that follow the supply.
*
* The tone: -90 dBm available from the 50 ohm source (20 uV EMF peak), 915
* MHz, on only in one burst: an envelope pwl (puenv, set in the control
* block) rises over one period 24 periods (26.2 ns) before the window, holds
* over the window's 18 periods (19.7 ns, window_gain.inc) from 200 us (100 us
* after the ramp ends) and falls over the 20th. Inside the burst a bench
* pacer (a 5.49 GHz sine on the same envelope into its own RC, joined to
* nothing else) makes the step control take about 45 steps a period of 915
* MHz; elsewhere the maximum step is 50 ns. (A tone written as a pwl of its
* own points, one every 1/16 period, read 0.20 dB low here: ngspice takes a
* backward-Euler step after every breakpoint; see wake.sp.) window_gain.inc
* gives the gain in the window (one-bin DFT, each node's drifting DC taken
* out as a straight line, the tone checked resolved and steady, the window
* inside the run).
* Prints pu_db = |gain in the window (dB) - AC gain (dB)|.
* No figure when: the trim procedure fails; the transient stops early; the
* start is not the unpowered one (v(vdd) and the bias output xdut.ib_cg above
* 1 mV at t = 0); vdd, en or a trim pin is not at its level at the end (within
* 1 mV); the window measurement fails.
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
* the RF source: ac 1 for the procedure and the reference; in the transient
* the tone on the envelope puenv (zero until the control block sets it)
.param va = '2 * sqrt(2 * 50 * 1e-3 * pow(10, -90 / 10))'
Vrf src srcb dc 0 ac 1
Brf srcb 0 V = {va} * v(puenv) * sin(2 * 3.141592653589793 * 915e6 * time)
Vpuenv puenv 0 dc 0 pwl(0 0 1u 0)
* the pacer (bench part, joined to nothing): its 5.49 GHz sine on the envelope
* into 100 ohm and 1 pF makes the step control resolve the burst
Bpace pace 0 V = v(puenv) * sin(2 * 3.141592653589793 * 5.49e9 * time)
Rpace pace pacec 100
Cpace pacec 0 1p

.control
set num_threads=1
save rf_in rf_out vdd
set trim_b = 40
* the ramp's end (s) and the window's start (s)
set pu_ramp = 100u
set pu_win = 200u
.include benches/trim_search.inc
if $trim_ok = 1
  set tc_code = $trim_code
.include benches/trim_code.inc
  ac lin 1 915e6 915e6
  let pu_g = -1
  let pu_g = mag(v(rf_out) / v(rf_in))
  set wg_ref = "$&pu_g"
  echo "powerup: code $trim_code, AC gain at 915 MHz $wg_ref V/V"
* the supply, en and the trim sources: 0 to their levels over the ramp
* (alter @vt$k[...] reads $k[...] as an index: one line a pin)
  alter @vdd[pwl] = [ 0 0 $pu_ramp $rs_vdd ]
  alter @ven[pwl] = [ 0 0 $pu_ramp $rs_vdd ]
  let pu_l = $rs_vdd * (floor($trim_code / 1) - 2 * floor($trim_code / 2))
  alter @vt0[pwl] = [ 0 0 $pu_ramp $&pu_l ]
  let pu_l = $rs_vdd * (floor($trim_code / 2) - 2 * floor($trim_code / 4))
  alter @vt1[pwl] = [ 0 0 $pu_ramp $&pu_l ]
  let pu_l = $rs_vdd * (floor($trim_code / 4) - 2 * floor($trim_code / 8))
  alter @vt2[pwl] = [ 0 0 $pu_ramp $&pu_l ]
  let pu_l = $rs_vdd * (floor($trim_code / 8) - 2 * floor($trim_code / 16))
  alter @vt3[pwl] = [ 0 0 $pu_ramp $&pu_l ]
  let pu_l = $rs_vdd * (floor($trim_code / 16) - 2 * floor($trim_code / 32))
  alter @vt4[pwl] = [ 0 0 $pu_ramp $&pu_l ]
  let pu_l = $rs_vdd * (floor($trim_code / 32) - 2 * floor($trim_code / 64))
  alter @vt5[pwl] = [ 0 0 $pu_ramp $&pu_l ]
* the envelope: 0 at 24 periods before the window, 1 one period later, 1 at
* 19 periods after the window's start, 0 at 20
  let pu_tp = 1 / 915e6
  let pu_t1 = $pu_win - 24 * pu_tp
  let pu_t2 = $pu_win - 23 * pu_tp
  let pu_t3 = $pu_win + 19 * pu_tp
  let pu_t4 = $pu_win + 20 * pu_tp
  alter @vpuenv[pwl] = [ $&pu_t1 0 $&pu_t2 1 $&pu_t3 1 $&pu_t4 0 ]
* the run ends 5 ns after the burst
  let pu_tend = pu_t4 + 5n
  set pu_tend = "$&pu_tend"
  save rf_in rf_out vdd en trim0 trim1 trim2 trim3 trim4 trim5 xdut.ib_cg
  set pu_prev = "$curplot"
  tran 10n $pu_tend 0 50n uic
  strcmp pu_same "$curplot" "$pu_prev"
  set pu_ok = 1
  if $pu_same = 0
    echo "powerup: error: the transient made no plot: no pu_db"
    set pu_ok = 0
  end
  if $pu_ok = 1
    let pu_tlast = -1
    let pu_tlast = time[length(time) - 1]
    if pu_tlast < $pu_tend - 1p
      echo "powerup: error: the transient stopped at $&pu_tlast s: no pu_db"
      set pu_ok = 0
    end
  end
  if $pu_ok = 1
* the start is the unpowered state: the supply and the bias output at 0 V
    let pu_v = 1e30
    let pu_v = v(vdd)
    let pu_vdd0 = pu_v[0]
    let pu_vdd1 = pu_v[length(pu_v) - 1]
    let pu_v = 1e30
    let pu_v = v(xdut.ib_cg)
    let pu_ib0 = pu_v[0]
    let pu_ib1 = pu_v[length(pu_v) - 1]
    let pu_v = -1e30
    let pu_v = v(en)
    let pu_en1 = pu_v[length(pu_v) - 1]
    echo "powerup: at t = 0 v(vdd) $&pu_vdd0 V, v(xdut.ib_cg) $&pu_ib0 V; at the end $&pu_vdd1 V, $&pu_ib1 V"
    if abs(pu_vdd0) > 1m or abs(pu_ib0) > 1m
      echo "powerup: error: the transient does not start unpowered: no pu_db"
      set pu_ok = 0
    end
    if abs(pu_vdd1 - $rs_vdd) > 1m or abs(pu_en1 - $rs_vdd) > 1m
      echo "powerup: error: vdd or en does not end at $rs_vdd V ($&pu_vdd1 V, $&pu_en1 V): no pu_db"
      set pu_ok = 0
    end
    foreach pu_b 0 1 2 3 4 5
      let pu_pw = $rs_vdd * (floor($trim_code / 2 ^ $pu_b) - 2 * floor($trim_code / 2 ^ ($pu_b + 1)))
      let pu_v = -1e30
      let pu_v = v(trim$pu_b)
      let pu_pe = abs(pu_v[length(pu_v) - 1] - pu_pw)
      if pu_pe > 1m
        echo "powerup: error: trim pin $pu_b ends $&pu_pe V off the code's level: no pu_db"
        set pu_ok = 0
      end
    end
  end
  if $pu_ok = 1
    set wg_starts = ( $pu_win )
    set wg_tol = 1
.include benches/window_gain.inc
    if $wg_ok = 1
      let pu_db = abs($wg_last)
      print pu_db
    else
      echo "powerup: no pu_db"
    end
  end
else
  echo "powerup: the trim procedure failed: no pu_db"
end
.endc
.end
