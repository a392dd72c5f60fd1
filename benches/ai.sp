Sontank ai: the active inductor's inductance, losses (DR-2) and headroom on X (DR-6)
* Codes 0, 63 and the trimmed code (the datasheet's procedure, trim_search.inc,
* on the amplifier xdut; the chosen code is then applied again with
* resonance.inc, since the procedure leaves the last code it tried). For each
* code the trim sources are set with `alter vtK dc`, as resonance.inc does.
*
* DR-2: a copy of the active inductor alone (xai_p, its bias from its own
* bias and trim_dac copies on the same trim pins; tank pin at vdd, so Cc is a
* capacitor from lx to AC ground; the CG, buffer and wire loads of the top are
* absent) is driven by a 1 A AC current into lx, Y = 1 / v(plx), at 915 MHz,
* twice: with node X free, and with X held at AC ground by 1 uF (Cxp, 1 aF
* otherwise). The architecture's Y = G_p + gm1 gm2 / (G_X + jw C_X) is split
* term by term:
*   G_p = Re Y(X held): the conductance at lx with the gyrator cut (gm2, M2's
*         gds, J2, M1's input);
*   Z_L = 1 / (Y(X free) - Y(X held)) = R_s + jw L: the branch through X.
* L = Im Z_L / w0, Q_p = 1 / (w0 L G_p), Q_s = w0 L / R_s, w0 = 2 pi 915 MHz.
* R_s = (G_X - w0^2 C_X tau) / (gm1 gm2) carries the excess phase tau of the
* loop (node a behind the cascode M3): a negative R_s, printed as a negative
* Q_s, is a branch that returns energy. q_t = 1 / (w0 L Re Y(X free)) is the
* whole inductor's Q at 915 MHz (1/Q_t = 1/Q_p + Q_s / (1 + Q_s^2)); it does
* not depend on how the loss is split. Prints l_nh_cN (nH), q_p_cN, q_s_cN,
* q_t_cN, N = 0, 63, t (trimmed). Checks, each of which leaves no figure of
* that code: the copy sits at the amplifier's bias (V(X), V(lx) within 20 mV
* of the transient below); X swings more than lx when free and less than 1e-3
* of it when held; L > 0. The amplifier's own Re Y(lx) (1 A into xdut's lx,
* RF source AC off) is echoed beside the inductor's, as context.
*
* DR-6: headroom_mv_cN = vdd - V(X) - Vdsat(J1), in mV, at the amplifier's
* own AI. V(X), V(lx) and vdd are the means over 30-40 ns of a 40 ns
* transient started from the DC point at the code (RF source idle; the means
* over 20-30 ns must agree within 1 mV). Vdsat(J1) is taken from a saturation
* test of J1 in place: xdut's lx and X are held (0.1 ohm to DC sources, 1 Tohm
* otherwise; 0.1 ohm moves X by under 0.1 mV at J1's 1 mA) at the
* transient's values, and X is swept up to vdd in 5 mV steps. The X
* source's current is M3's (fixed by the held lx, through the cascode) less
* J1's, so its change is J1's loss of current; J1's current at the operating
* point is that change at X = vdd (J1 at Vsd = 0). Vdsat(J1) is the
* source-drain voltage at which J1 has lost 5 % of its current, so the
* headroom is how far X can rise from its DC value before J1 loses 5 %. The
* 5 % includes J1's channel-length modulation and the cascode's small output
* conductance, both of which make the figure smaller; on a square-law device
* the 5 % point lies at 0.78 Vdsat, and on this J1 (tt and ss_cold, codes 0
* and 63) it lies 13-71 mV above the model's own vdsat. A J1 already out of
* saturation at its operating point reads as a small margin, never below 0.
* Checks: the run reaches 40 ns, the trim pins start at the code, X holds
* still, the held X draws no current at the transient's values (under 1 % of
* J1's), J1's current is positive. Under mismatch samples the inductor copy
* of DR-2 is its own draw; the DR-6 test is on xdut itself.
.include build/xschem/sontank.spice
.include benches/amp_fixture.inc
Vrf src 0 dc 0 ac 1
* DR-2: the active inductor alone, with its bias chain, on the same trim pins
xbias_p vdd 0 vdd p_dac vdd vdd vdd bias
xdac_p vdd 0 p_dac trim0 trim1 trim2 trim3 trim4 trim5 p_idac trim_dac
xai_p vdd 0 vdd plx p_idac vdd vdd active_inductor
Iport 0 plx dc 0 ac 0
Cxp xai_p.x 0 1e-18
* the amplifier's lx, for the context line
Iamp 0 xdut.lx dc 0 ac 0
* DR-6: holders on the amplifier's X and lx, open (1 Tohm) until the test
Rhx xdut.xai.x hxn 1e12
Vhx hxn 0 dc 0
Rhl xdut.lx hln 1e12
Vhl hln 0 dc 0

.control
set num_threads=1
save rf_in rf_out vdd
set trim_b = 40
.include benches/trim_search.inc
set ai_codes = ( 0 63 )
if $trim_ok = 1
  set rs_c = $trim_code
.include benches/resonance.inc
  if $rs_ok = 1
    echo "ai: trimmed code $trim_code, resonance $rs_f Hz"
    set ai_codes = ( 0 63 $trim_code )
  else
    echo "ai: error: no resonance at the trimmed code $trim_code: no _ct figures"
  end
else
  echo "ai: the trim procedure failed: no _ct figures"
end
save vdd xdut.xai.x xdut.lx trim0 trim1 trim2 trim3 trim4 trim5 plx xai_p.x i(vhx)
let ai_w0 = 2 * pi * 915e6
set ai_w0 = "$&ai_w0"
set ai_n = 0
foreach ai_c $ai_codes
  if $ai_n = 2
    set ai_tag = t
  else
    set ai_tag = $ai_c
  end
  let ai_nn = $ai_n + 1
  set ai_n = "$&ai_nn"
  set tc_code = $ai_c
.include benches/trim_code.inc
* ---- the amplifier's bias at this code, from a transient ----
  set ai_tok = 1
  tran 0.1n 40n
  let ai_tend = time[length(time) - 1]
  if ai_tend < 39.9n
    echo "ai: error: the transient at code $ai_c stopped at $&ai_tend s"
    set ai_tok = 0
  end
  set tc_code = $ai_c
.include benches/trim_pins.inc
  if $tc_ok = 0
    echo "ai: error: trim pin $tc_bad at code $ai_c starts at $tc_p0v V, not $tc_want V"
    set ai_tok = 0
  end
  if $ai_tok = 1
    let ai_vx = -1
    let ai_vx2 = -1
    let ai_vl = -1
    let ai_vd = -1
    meas tran ai_vx avg v(xdut.xai.x) from=30n to=40n
    meas tran ai_vx2 avg v(xdut.xai.x) from=20n to=30n
    meas tran ai_vl avg v(xdut.lx) from=30n to=40n
    meas tran ai_vd avg v(vdd) from=30n to=40n
    if ai_vx < 0 or ai_vx2 < 0 or ai_vl < 0 or ai_vd < 0
      echo "ai: error: a bias measurement failed at code $ai_c"
      set ai_tok = 0
    else
      if abs(ai_vx - ai_vx2) > 1m
        echo "ai: error: X still moves at code $ai_c ($&ai_vx2 V at 20-30 ns, $&ai_vx V at 30-40 ns)"
        set ai_tok = 0
      end
    end
  end
  if $ai_tok = 1
    set ai_vx = "$&ai_vx"
    set ai_vl = "$&ai_vl"
    set ai_vd = "$&ai_vd"
    echo "ai: code $ai_c: vdd $ai_vd V, V(X) $ai_vx V, V(lx) $ai_vl V (transient)"
* ---- DR-6: J1's saturation test in place ----
    set ai_hok = 1
    let ai_room = $ai_vd - $ai_vx
    if ai_room < 10m
      echo "ai: error: X sits at $ai_vx V, within 10 mV of vdd, at code $ai_c: J1 has no room"
      set ai_hok = 0
    end
    if $ai_hok = 1
      alter vhx dc = $ai_vx
      alter vhl dc = $ai_vl
      alter rhx = 0.1
      alter rhl = 0.1
      let ai_stop = $ai_vd + 5m
      dc vhx $ai_vx $&ai_stop 5m
      alter rhx = 1e12
      alter rhl = 1e12
      let ai_iv = i(vhx)
      let ai_i0 = ai_iv[0]
      let ai_ie = 1
      meas dc ai_ie find i(vhx) at=$ai_vd
      let ai_ij = ai_i0 - ai_ie
      if ai_ij < 1u
        echo "ai: error: J1 carries $&ai_ij A at code $ai_c: no saturation test"
        set ai_hok = 0
      else
        if abs(ai_i0) > 0.01 * ai_ij
          echo "ai: error: the held X draws $&ai_i0 A at the transient's bias (J1 $&ai_ij A) at code $ai_c: not the DC point"
          set ai_hok = 0
        end
      end
    end
    if $ai_hok = 1
      let ai_d = ai_i0 - i(vhx) - 0.05 * ai_ij
      let ai_v95 = -1
      meas dc ai_v95 when ai_d=0 cross=1
      if ai_v95 < 0
        echo "ai: error: J1 never loses 5 % of its current at code $ai_c"
      else
        let ai_hmv = (ai_v95 - $ai_vx) * 1e3
        let ai_vdsat = $ai_vd - ai_v95
        echo "ai: code $ai_c: J1 $&ai_ij A, 5 % lost at X = $&ai_v95 V, Vdsat(J1) $&ai_vdsat V"
        echo "headroom_mv_c$ai_tag = $&ai_hmv"
      end
    end
* ---- DR-2: the inductor alone at 915 MHz ----
    set ai_pok = 1
    op
    let ai_dl = v(plx) - $ai_vl
    let ai_dx = v(xai_p.x) - $ai_vx
    if abs(ai_dl) > 20m or abs(ai_dx) > 20m
      echo "ai: error: the inductor copy is not at the amplifier's bias at code $ai_c (lx off by $&ai_dl V, X by $&ai_dx V)"
      set ai_pok = 0
    end
  else
    set ai_pok = 0
    echo "ai: no figure at code $ai_c"
  end
  if $ai_pok = 1
    alter vrf acmag = 0
    alter iamp acmag = 0
    alter iport acmag = 1
    alter cxp = 1e-18
    ac lin 1 915e6 915e6
    let ai_y = 1 / v(plx)
    let ai_yr = real(ai_y)
    let ai_yi = imag(ai_y)
    let ai_rx = mag(v(xai_p.x) / v(plx))
    set ai_yr = "$&ai_yr"
    set ai_yi = "$&ai_yi"
    set ai_rx = "$&ai_rx"
    alter cxp = 1e-6
    ac lin 1 915e6 915e6
    alter cxp = 1e-18
    let ai_yg = 1 / v(plx)
    let ai_rxg = mag(v(xai_p.x) / v(plx))
    set ai_rxg = "$&ai_rxg"
    let ai_gp = real(ai_yg)
    let ai_zl = 1 / ($ai_yr + j($ai_yi) - ai_yg)
    let ai_l = imag(ai_zl) / $ai_w0
    let ai_rs = real(ai_zl)
    set ai_gp = "$&ai_gp"
    set ai_l = "$&ai_l"
    set ai_rs = "$&ai_rs"
* the amplifier's lx, for context
    alter iport acmag = 0
    alter iamp acmag = 1
    ac lin 1 915e6 915e6
    alter iamp acmag = 0
    alter vrf acmag = 1
    let ai_ya = 1 / v(xdut.lx)
    let ai_gamp = real(ai_ya)
    if $ai_rx < 1
      echo "ai: error: X swings less than lx ($ai_rx) with X free at code $ai_c: no gyrator"
      set ai_pok = 0
    end
    if $ai_rxg > 1e-3
      echo "ai: error: X is not held ($ai_rxg of lx) at code $ai_c"
      set ai_pok = 0
    end
    if $ai_l <= 0
      echo "ai: error: the branch through X is not inductive at 915 MHz at code $ai_c (L = $ai_l H)"
      set ai_pok = 0
    end
    if $ai_pok = 1
      let l_nh = $ai_l * 1e9
      let q_p = 1 / ($ai_gp * $ai_w0 * $ai_l)
      let q_s = $ai_w0 * $ai_l / $ai_rs
      let q_t = 1 / ($ai_yr * $ai_w0 * $ai_l)
      echo "ai: code $ai_c: G_p $ai_gp S, R_s $ai_rs ohm, Re Y $ai_yr S (inductor alone); Re Y(lx) in the amplifier $&ai_gamp S"
      echo "l_nh_c$ai_tag = $&l_nh"
      echo "q_p_c$ai_tag = $&q_p"
      echo "q_s_c$ai_tag = $&q_s"
      echo "q_t_c$ai_tag = $&q_t"
    end
  end
  if $ai_pok = 0
    echo "ai: no inductor figures at code $ai_c"
  end
end
.endc
.end
