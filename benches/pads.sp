Sontank pads: S11 of the amplifier input and of an active-inductor test structure through the GSG pad, with dummies
* The procedure (trim_search.inc) trims the amplifier fixture (amp_fixture.inc,
* ideal supply) and the deck is reset at the code it picks. One `sp` analysis
* then measures every structure below, each on its own 50 ohm port (port k at
* its probe). They share no node but ground and ideal sources, so S_k_k is
* each structure's one-port S11; each is written with wrdata to NAME.txt in
* the run's folder for benches/pads_post.py (de-embedding, AI figures):
*   port 1 amp_dut    rf_in through the pad, packaged (below)
*   port 2 amp_open   the pad, DUT node open; also written as ai_open
*   port 3 amp_short  the pad, DUT node to ground through the short's via
*                     stack (below); also written as ai_short
*   port 4 amp_intr   rf_in with no pad, packaged
*   port 5 ai_dut     the AI test structure's lx through the pad
*   port 6 ai_intr    the AI test structure's lx with no pad
*   port 7 (no file)  rf_in with no pad, ideal supply: the reference of
*                     supply_gain_db
* The two structures sit behind one pad model, so one open and one short
* dummy serve both (ngspice-45's sp took 7 times as long with 9 ports as
* with 8 on this netlist).
* Packaged (DR-4, R4-4, R5-4): vdd through a 1.4 nH bond wire with the
* supply pad (1.3 pF, pad to the on-chip vss) and vss through a 1.4 nH bond
* wire to the bench ground; each trim pin and en through a bond wire and a
* bias pad (1.3 pF at the pad, 2.1 kohm to the pin). The RF port's ground
* and the GSG pad's ground pads land on the on-chip vss (as a probe's ground
* pads do, and as the receiver's input return does), and the mixer load, the
* next stage on the same die, returns to the on-chip vss, its LO gate from
* the bench supply: the two wires carry the supply current alone. Figures of
* the packaged amplifier without a pad (port 4), each across the chip:
*   supply_swing    |v(vdd) - v(vss)| / |v(rf_in) - v(vss)| at 915 MHz
*   supply_gain_db  |change of |v(rf_out) - v(vss)| / |v(rf_in) - v(vss)||
*                   at 915 MHz, dB, against the ideal supply (port 7)
* The change of the worst in-band S11 is printed beside them. The on-chip
* supply impedance between vdd and vss (bond wires, pads, decoupling, local
* filters, the amplifier at the code, rf_in on its port), 10 MHz to 5 GHz,
* is printed with its peak and that peak's Q (its -3 dB width) as
* information: the wires' resonance must stay damped (R4-10).
* Samples: each amplifier here is its own instance and so its own mismatch
* draw; the code is the fixture's.
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
Vrf src 0 dc 0 ac 1

* GSG pad (architecture.md): probe - C1 to ground, probe - R - DUT node,
* DUT node - C2; gnd is the ground pads' node (the die's vss where a chip is
* behind the pad, the bench ground for the dummies)
.subckt gsg_pad probe dut gnd
C1 probe gnd 0.53p
R1 probe dut 4
C2 dut gnd 0.1p
.ends

* bias pad of a trim pin: bond wire, 1.3 pF at the pad, 2.1 kohm from pad to pin
.subckt bias_pad src pin
Lbw src pad 1.4n
Cpad pad 0 1.3p
Rpad pad pin 2.1k
.ends

* the amplifier packaged: vsrc is the bench supply, lo the LO level of the
* mixer load (a bench part, on the bench supply), t0..t5 the trim sources,
* vdd and vss the on-chip supply and ground behind their bond wires
.subckt amp_pkg vsrc lo rf_in rf_out t0 t1 t2 t3 t4 t5 ten vdd vss
Lvdd vsrc vdd 1.4n
Lvss 0 vss 1.4n
Cvdd vdd vss 1.3p
xp0 t0 trim0 bias_pad
xp1 t1 trim1 bias_pad
xp2 t2 trim2 bias_pad
xp3 t3 trim3 bias_pad
xp4 t4 trim4 bias_pad
xp5 t5 trim5 bias_pad
xpen ten en bias_pad
xamp vdd vss rf_in rf_out trim0 trim1 trim2 trim3 trim4 trim5 en sontank
xload rf_out lo vss vss mixer_load
.ends

* Active-inductor test structure: active_inductor alone, its one port lx,
* where the inductor is (M2's source, M1's gate, C_T). Its tank pin is tied
* to vdd, an AC ground: Cc (MIM, no voltage coefficient) then sits from lx to
* ground beside C_T, and lx sees the inductor with its own tank capacitance:
* inductive from the bottom of the sweep up to the self-resonance, which is
* the structure's f0 (at the tank pin, behind Cc, it was inductive only in a
* narrow band under its SRF). Biased as in the
* product by the bias and trim_dac blocks, so its current is the trimmed
* amplifier's AI current at every corner (an ideal current source would not
* follow the beta multiplier's corner). The unused bias outputs ib_cg,
* ib_buf and ib_bst sit at vdd (their mirrors carry nothing). vdd is ideal: the
* structure has none of the top cell's decoupling, and the figure it serves
* compares it with its own no-pad copy. The trim pins are gates, held by the
* trim sources. No wire loads of the top cell here.
.subckt ai_test vdd lx t0 t1 t2 t3 t4 t5
xb vdd 0 vdd ib_dac vdd vdd vdd bias
xd vdd 0 ib_dac t0 t1 t2 t3 t4 t5 idac trim_dac
xa vdd 0 vdd lx idac vdd vdd active_inductor
.ends

* The ports in front of an amplifier's rf_in and of the AI's lx go through
* the VNA bias tee's DC block (calibrated out at the probe: 10 uF, under 5e-5
* ohm from 0.4 GHz; 1 F loses precision in the sp solve) so the 50 ohm port
* does not load rf_in's 0.2-0.3 V bias or lx's 0.6-0.7 V, which the AI's own
* loop sets. With 1 mF blocks ngspice's transient took 3 ps steps (2 ns
* in 10 s at ss_cold, and over 30 minutes a run at ss_hot with the second
* circuit); 100 uF and less ran at normal steps. The dummies carry
* no DC and need none (an open behind a DC block would float).
Vp1 p1 vss1 dc 0 ac 1 portnum 1 z0 50
Cdc1 p1 q1 10u
xg1 q1 d1 vss1 gsg_pad
xpa vdd vdd d1 out_pa t0s t1s t2s t3s t4s t5s ens vch1 vss1 amp_pkg

Vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
xg2 p2 d2 0 gsg_pad

* The short dummy, as drawn, does not short the DUT node itself: it reaches
* ground through a stacked via from the top metal down to the substrate
* ties, which the device under test does not have ("De-Embedding
* Considerations for High Q RFIC Inductors", section I: an ideal short is
* hard to make where stacked vias reach the lower metals). Estimate of that
* stack, typed in here: 0.2 ohm (a via array at each of five levels) and
* 5 pH (about 5 um of stack at about 1 pH/um). The pad fit takes it as part of the pad, so
* the de-embedded results carry its error, and deembedded_resonance can fail.
Vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
xg3 p3 s3 0 gsg_pad
Rvs3 s3 s3v 0.2
Lvs3 s3v 0 5p

Vp4 p4 vss4 dc 0 ac 1 portnum 4 z0 50
Cdc4 p4 in_pk 10u
Vspk vspk 0 {vdd}
xin vspk vdd in_pk out_pk t0s t1s t2s t3s t4s t5s ens vch4 vss4 amp_pkg
* test current from the on-chip vss into the on-chip vdd, for the supply
* impedance across the chip (ac 0 but there)
Iz vss4 vch4 dc 0 ac 0

Vp5 p5 0 dc 0 ac 1 portnum 5 z0 50
Cdc5 p5 q5 10u
xg5 q5 d5 0 gsg_pad
xaip vdd d5 t0s t1s t2s t3s t4s t5s ai_test

Vp6 p6 0 dc 0 ac 1 portnum 6 z0 50
Cdc6 p6 q6 10u
xaii vdd q6 t0s t1s t2s t3s t4s t5s ai_test

* ideal supply: vdd straight from its own source, trim pins from the trim sources
Vp7 p7 0 dc 0 ac 1 portnum 7 z0 50
Cdc7 p7 in_id 10u
Vsid vsid 0 {vdd}
xid vsid 0 in_id out_id t0s t1s t2s t3s t4s t5s ens sontank
xlid out_id vdd 0 0 mixer_load

.control
set num_threads=1
save rf_in rf_out vdd
set trim_b = 40
.include benches/trim_search.inc
if $trim_ok = 0
  echo "pads: the trim procedure failed: no S-parameter files, no figures"
else
* every structure at the procedure's code: the trim sources from .param code
  alterparam code = $trim_code
  reset
* save everything: the sp analysis keeps its S vectors only then
  delete all
  sp lin 1401 0.4e9 1.8e9
  set wr_singlescale
  set wr_vecnames
  wrdata amp_dut.txt S_1_1
  wrdata amp_open.txt S_2_2
  wrdata amp_short.txt S_3_3
  wrdata amp_intr.txt S_4_4
  wrdata ai_dut.txt S_5_5
  wrdata ai_open.txt S_2_2
  wrdata ai_short.txt S_3_3
  wrdata ai_intr.txt S_6_6
  echo "pads: wrote the eight S11 files at code $trim_code (1 MHz steps, 0.4-1.8 GHz)"
* S11 over 863-928 MHz (grid points 863, 864 ... 928 MHz). Its change is
* taken on the band's worst S11, the specification's figure: point by point,
* the dB change is magnified wherever the match dips deep (a -25 dB dip moved
* by 1 MHz reads as 1 dB), so that one is printed for information only.
  let fsp = real(frequency)
  let inband = (fsp gt 862.5e6) * (fsp lt 928.5e6)
  let s11_pk = db(S_4_4)
  let s11_id = db(S_7_7)
  let s11w_pk = vecmax(s11_pk * inband - 1000 * (1 - inband))
  let s11w_id = vecmax(s11_id * inband - 1000 * (1 - inband))
  let ds11w = abs(s11w_pk - s11w_id)
  let ds11 = abs(s11_pk - s11_id) * inband
  let ds11pt = vecmax(ds11)
  let ds11f = vecmax(fsp * (ds11 ge ds11pt)) / 1e6
  echo "pads: worst S11 863-928 MHz at rf_in, no pad: packaged $&s11w_pk dB, ideal supply $&s11w_id dB; change $&ds11w dB"
  echo "pads: largest change of S11 at one frequency in the band: $&ds11pt dB at $&ds11f MHz"
* gain at 915 MHz (point 5 of 910-920 MHz in 1 MHz steps), each node
* against the on-chip vss of its own amplifier
  save in_pk out_pk vss4 in_id out_id vch4
  ac lin 11 910e6 920e6
  let fac = real(frequency)
  if abs(fac[5] - 915e6) > 1
    echo "pads: error: the gain sweep has no 915 MHz point: no supply_swing, no supply_gain_db"
  else
    let vin_pk = v(in_pk) - v(vss4)
    let g_pk = db((v(out_pk) - v(vss4)) / vin_pk)
    let g_id = db(v(out_id) / v(in_id))
    let g915_pk = g_pk[5]
    let g915_id = g_id[5]
    let supply_gain_db = abs(g915_pk - g915_id)
    echo "pads: gain at 915 MHz: packaged $&g915_pk dB, ideal supply $&g915_id dB; change $&supply_gain_db dB"
    let vsw = abs((v(vch4) - v(vss4)) / vin_pk)
    let vdw = abs(v(vch4) / vin_pk)
    let vsg = abs(v(vss4) / vin_pk)
    let supply_swing = vsw[5]
    let vdw915 = vdw[5]
    let vsg915 = vsg[5]
    echo "pads: at 915 MHz, packaged: on-chip vdd $&vdw915 and vss $&vsg915 times v(rf_in) - v(vss), each against the bench ground"
    print supply_swing supply_gain_db
  end
* on-chip supply impedance of the packaged amplifier (information, R4-10):
* 1 A from its vss into its vdd, every port off; its peak and the peak's Q
* from the -3 dB points around it (on the 100-point-a-decade grid)
  alter vp1 ac = 0
  alter vp2 ac = 0
  alter vp3 ac = 0
  alter vp4 ac = 0
  alter vp5 ac = 0
  alter vp6 ac = 0
  alter vp7 ac = 0
  alter iz ac = 1
  save vch4 vss4
  ac dec 100 10e6 5e9
  let zs = abs(v(vch4) - v(vss4))
  let fz = real(frequency)
  let zs_pk = vecmax(zs)
  let fz_pk = vecmax(fz * (zs ge zs_pk))
  let zhalf = zs ge (zs_pk / sqrt(2))
  let fz_lo = vecmin(fz * zhalf + 1e12 * (1 - zhalf))
  let fz_hi = vecmax(fz * zhalf)
  let fz_pkm = fz_pk / 1e6
  set sz_pk = "$&zs_pk"
  set sz_fpk = "$&fz_pkm"
  if fz_lo > fz[0] and fz_hi < fz[length(fz) - 1]
    let zq = fz_pk / (fz_hi - fz_lo)
    set sz_q = "$&zq"
  else
    set sz_q = "not found (a -3 dB point lies outside 10 MHz-5 GHz)"
  end
  ac lin 1 915e6 915e6
  let zs915 = abs(v(vch4) - v(vss4))
  echo "pads: on-chip supply impedance vdd-vss, packaged: peak $sz_pk ohm at $sz_fpk MHz, Q $sz_q; $&zs915 ohm at 915 MHz"
  alter iz ac = 0
* The supply current with the bond wire against the ideal supply (DR-4) is
* not taken here: at the cold corners a transient after the sp and AC
* analyses above ran for minutes per nanosecond (over 30 minutes for 100 ns
* at ss_cold, more than 6 minutes for 20 ns). The last runs that made it,
* 200 ns at tt, ff_hot and ff_cold with the second circuit, gave the two
* currents equal within 4e-8 % (doc/design_notes.md).
end
.endc
.end
