Sontank cg: the common gate's headroom and output resistance at the trimmed code (R3-12)
* The datasheet's trim procedure (trim_search.inc) picks the code; a 40 ns
* transient at that code (RF source idle, started from the DC point at the
* code) gives the bias: the means over 30-40 ns of the CG device's drain
* (xcg.cd, the cascode's source), its source (rf_in) and the tank node. The
* operating point must agree with those means within 5 mV on each node (the
* op's device parameters are then those of the live state), and the means
* over 20-30 ns within 1 mV (settled). From the op, for the CG device XMCG
* and its cascode XMCC:
*   cg_margin_mv  Vds - Vdsat of XMCG, Vds from the transient, Vdsat the
*                 model's own (mV); the architecture's budget is 100 mV
*   cg_rout_kohm  the output resistance at the tank node of the cascoded
*                 pair, r_cc + r_cg + (gm_cc + gmb_cc) r_cc r_cg, with
*                 r = 1/gds of each device (kohm); the CG's source sees the
*                 50 ohm source and R_B, which raise it further, not counted
* Echoed: each device's gm, gmb, gds and vdsat, and the cascode's Vds - Vdsat.
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
Vrf src 0 dc 0 ac 1

.control
set num_threads=1
save rf_in rf_out vdd
set trim_b = 40
.include benches/trim_search.inc
if $trim_ok = 0
  echo "cg: the trim procedure failed: no figures"
else
  set rs_c = $trim_code
.include benches/resonance.inc
  save rf_in xdut.xcg.cd xdut.tank trim0 trim1 trim2 trim3 trim4 trim5
  tran 0.1n 40n
  let tend = time[length(time) - 1]
  let cg_s2 = 1e30
  let cg_d2 = 1e30
  let cg_t2 = 1e30
  let cg_d1 = -1e30
  meas tran cg_s2 avg v(rf_in) from=30n to=40n
  meas tran cg_d2 avg v(xdut.xcg.cd) from=30n to=40n
  meas tran cg_t2 avg v(xdut.tank) from=30n to=40n
  meas tran cg_d1 avg v(xdut.xcg.cd) from=20n to=30n
  set tc_code = $trim_code
.include benches/trim_pins.inc
  if tend < 39.9e-9
    echo "cg: the transient stopped at $&tend s: no figures"
  else
  if $tc_ok = 0
    echo "cg: trim pin $tc_bad starts at $tc_p0v V, not $tc_want V: no figures"
  else
  if abs(cg_d2 - cg_d1) > 1m or cg_t2 > 1e29 or cg_s2 > 1e29
    echo "cg: the drain has not settled or a mean failed: no figures"
  else
    set cg_vs = "$&cg_s2"
    set cg_vd = "$&cg_d2"
    set cg_vt = "$&cg_t2"
    op
    let cg_ok = 1
    if abs(v(rf_in) - $cg_vs) > 5m or abs(v(xdut.xcg.cd) - $cg_vd) > 5m or abs(v(xdut.tank) - $cg_vt) > 5m
      let cg_ok = 0
      echo "cg: the operating point is more than 5 mV from the transient: no figures"
    end
    if cg_ok = 1
      let gds_cg = @m.xdut.xcg.xmcg.msky130_fd_pr__nfet_01v8_lvt[gds]
      let gm_cg = @m.xdut.xcg.xmcg.msky130_fd_pr__nfet_01v8_lvt[gm]
      let vdsat_cg = @m.xdut.xcg.xmcg.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let gds_cc = @m.xdut.xcg.xmcc.msky130_fd_pr__nfet_01v8_lvt[gds]
      let gm_cc = @m.xdut.xcg.xmcc.msky130_fd_pr__nfet_01v8_lvt[gm]
      let gmb_cc = @m.xdut.xcg.xmcc.msky130_fd_pr__nfet_01v8_lvt[gmbs]
      let vdsat_cc = @m.xdut.xcg.xmcc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      if gds_cg <= 0 or gds_cc <= 0 or vdsat_cg <= 0
        echo "cg: a device parameter is not positive: no figures"
      else
        let cg_margin_mv = ($cg_vd - $cg_vs - vdsat_cg) * 1000
        let cc_margin_mv = ($cg_vt - $cg_vd - vdsat_cc) * 1000
        let r_cg = 1 / gds_cg
        let r_cc = 1 / gds_cc
        let cg_rout_kohm = (r_cc + r_cg + (gm_cc + gmb_cc) * r_cc * r_cg) / 1000
        echo "cg: code $trim_code: XMCG gm $&gm_cg S, gds $&gds_cg S, vdsat $&vdsat_cg V; XMCC gm $&gm_cc S, gmb $&gmb_cc S, gds $&gds_cc S, vdsat $&vdsat_cc V"
        echo "cg: Vds - Vdsat of the cascode XMCC $&cc_margin_mv mV"
        print cg_margin_mv cg_rout_kohm
      end
    end
  end
  end
  end
end
.endc
.end
