Sontank stability: Re(Z_in) at rf_in and the slowest natural decay, rf_in open and shorted
* Stability for any source (architecture.md; R4-5). The datasheet's trim
* procedure (trim_search.inc) gives the trimmed code; at each of codes 0,
* trimmed and 63 (set with `alter vtK dc`, trim_code.inc; the trim pins are
* checked on an operating point at that code, within 1 mV):
*
* Z_in. The chip's own input impedance: the fixture's DC block is set to
* 1 aF (16 Mohm at 10 GHz: the 50 ohm source and block are gone from rf_in)
* and a 1 A AC current (Iin, 0 A at DC, so the chip sets rf_in's bias and
* nothing loads it) drives rf_in; Z_in = v(rf_in). AC sweep 10 MHz to
* 10 GHz, 1000 points a decade (steps of 0.23 %: 3.8 MHz at 1.63 GHz,
* under 40 % of the 10 MHz -3 dB width of a Q = 160 mode there), min
* Re(Z_in) over the sweep. The output load is fixed (the mixer load, LO held), so
* Re(Z_in) > 0 over the band means no passive source can make the amplifier
* oscillate there. Figure re_zin_min_ohm: the least over the three codes;
* its frequency and code on the line 'stability: re_zin min ...'.
*
* Decay (benches/decay_measure.inc). The same DC point, two terminations:
* rf_in open (block 1 aF) and rf_in shorted for AC (the fixture's 1 nF
* block to the 0 V source through 1 mohm: 0.64 ohm at 250 MHz, the lowest
* ringing that the measurement reads, 0.1 ohm at 1.6 GHz; the block is open
* at DC, so rf_in keeps its own bias, and the shorted case takes the open
* case's idle run: same DC point, same nodes). A 10 uF block made each
* shorted transient about twice as slow. Two current sources kick the circuit together, 50 uA for
* 50 ps (2.5 fC) each: into lx, the tank node, where the active inductor's
* modes (the gyrator loop through X, M2's gate network RTAU || CPT) sit, and
* into rf_in, where the input's modes (the CG source, the booster's loop
* through CBI and CBO, the input wiring) sit. A mode that one node hardly
* reaches through the circuit (the cascoded CG is nearly one-way, so the
* tank's kick barely reaches the input's modes) is kicked at its own node;
* two kicks cancel a mode only at one ratio of its two weights. The lx kick
* alone gives 4.6 mV peak-to-peak at lx at tt, code 63: small signal. The
* response is recorded at rf_in, lx and rf_out; decay_measure.inc subtracts
* an idle run, fits out the slow RC tails in 8 ns windows and reads tau from
* the decay of the windowed rms over 9-41 ns (the worst node), with the
* ringing's frequency. A response that does not decay reads as 10 us.
* Figure tau_ns: the largest over the three codes and both terminations;
* its code, termination, node and frequency on 'stability: tau max ...'.
*
* Any step that fails (a trim pin off its level, a sweep without v(rf_in), a
* decay measurement that fails) leaves no figure at all. Gain
* steps: the amplifier has none yet (no gain pins); every code is at full
* gain.
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
Vrf src 0 dc 0 ac 1
* Z_in's AC test current into rf_in: 0 A at DC and in every transient
Iin 0 rf_in dc 0 ac 0
* the kicks (decay_measure.inc writes their pwl)
Ikl 0 xdut.lx dc 0 pwl(0 0 1n 0)
Iki 0 rf_in dc 0 pwl(0 0 1n 0)

.control
set num_threads=1
save rf_in rf_out vdd
set trim_b = 40
.include benches/trim_search.inc
if $trim_ok = 1
  set sb_codes = ( 0 $trim_code 63 )
  set sb_fail = 0
  set sb_zmin = 1e30
  set sb_zf = -1
  set sb_zc = -1
  set sb_zn = 0
  set sb_tmax = -1
  set sb_tc = -1
  set sb_tt = none
  set sb_tn = 0
  set dm_kick = ( ikl iki )
  set dm_amp = 50u
  set dm_nodes = ( rf_in xdut.lx rf_out )
  foreach sb_c $sb_codes
* ---- trim sources at code $sb_c, checked on an operating point ----
    set tc_code = $sb_c
.include benches/trim_code.inc
    alter cblk = 1e-18
    alter rsrc = 50
    save rf_in rf_out vdd trim0 trim1 trim2 trim3 trim4 trim5
    op
    foreach sb_k 0 1 2 3 4 5
      let sb_pw = $rs_vdd * (floor($sb_c / 2 ^ $sb_k) - 2 * floor($sb_c / 2 ^ ($sb_k + 1)))
      let sb_pv = -1e30
      let sb_pv = v(trim$sb_k)
      if abs(sb_pv - sb_pw) > 1m
        echo "stability: error: trim pin $sb_k at code $sb_c is at $&sb_pv V, not $&sb_pw V"
        set sb_fail = 1
      end
    end
    if $sb_fail = 1
      break
    end
* ---- Z_in, rf_in free of the bench ----
    save rf_in
    alter vrf ac = 0
    alter iin ac = 1
    ac dec 1000 10meg 10g
    let sb_n = 0
    let sb_zr = real(v(rf_in))
    let sb_n = length(sb_zr)
    if sb_n < 3001
      echo "stability: error: the Z_in sweep at code $sb_c gave no v(rf_in)"
      set sb_fail = 1
      break
    end
    let sb_zm = vecmin(sb_zr)
    let sb_ix = vector(sb_n)
    let sb_at = sb_zr <= sb_zm
    let sb_km = floor(mean(sb_at * sb_ix) / mean(sb_at))
    let sb_fm = real(frequency[sb_km])
    echo "stability: code $sb_c: min Re(Z_in) $&sb_zm ohm at $&sb_fm Hz"
    if sb_zm < $sb_zmin
      set sb_zmin = "$&sb_zm"
      set sb_zf = "$&sb_fm"
      set sb_zc = $sb_c
    end
    let sb_zk = $sb_zn + 1
    set sb_zn = "$&sb_zk"
    alter iin ac = 0
    alter vrf ac = 1
* ---- decay, rf_in open and shorted ----
    save rf_in xdut.lx rf_out
    foreach sb_term open short
      strcmp sb_isopen "$sb_term" "open"
      if $sb_isopen = 0
        alter cblk = 1e-18
        alter rsrc = 50
        set dm_idle = new
      else
        alter cblk = 1n
        alter rsrc = 1m
        set dm_idle = last
      end
.include benches/decay_measure.inc
      if $dm_ok = 0
        echo "stability: error: no decay at code $sb_c, rf_in $sb_term"
        set sb_fail = 1
        break
      end
      let sb_tv = $dm_tau * 1e9
      echo "stability: code $sb_c, rf_in $sb_term: tau $&sb_tv ns at $dm_node ($dm_how), ringing at about $dm_freq Hz"
      if $dm_tau > $sb_tmax
        set sb_tmax = $dm_tau
        set sb_tc = $sb_c
        set sb_tt = $sb_term
        set sb_tf = $dm_freq
        set sb_tnd = $dm_node
      end
      let sb_tk = $sb_tn + 1
      set sb_tn = "$&sb_tk"
    end
    alter cblk = 1n
    alter rsrc = 50
    if $sb_fail = 1
      break
    end
  end
  if $sb_fail = 0 and $sb_zn = 3 and $sb_tn = 6
    echo "stability: re_zin min $sb_zmin ohm at $sb_zf Hz, code $sb_zc"
    let re_zin_min_ohm = $sb_zmin
    print re_zin_min_ohm
    let sb_tv = $sb_tmax * 1e9
    echo "stability: tau max $&sb_tv ns at code $sb_tc, rf_in $sb_tt, node $sb_tnd, ringing at about $sb_tf Hz"
    let tau_ns = $sb_tmax * 1e9
    print tau_ns
  else
    echo "stability: error: $sb_zn of 3 Z_in sweeps and $sb_tn of 6 decays were measured: no figure"
  end
else
  echo "stability: the trim procedure failed: no figure"
end
.endc
.end
