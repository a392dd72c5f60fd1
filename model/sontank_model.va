// Sontank behavioural model: the tuned amplifier as its small-signal
// equations, with the transconductors' second- and third-order terms.
//
// Pins as the transistor-level subcircuit sontank: vdd vss rf_in rf_out
// trim0..trim5. Node voltages are signal voltages about the operating point
// (the model has no DC bias of its own); vdd is read only as the trim pins'
// logic level.
//
// Equations (architecture.md, "Equations the sizes come from"):
//   Each transistor's signal current is its Taylor series about the bias,
//     i = gm (v + k2 v^2 + k3 v^3),  k2 = gm2/gm, k3 = gm3/gm of the device,
//   continued on its slope beyond |v| = v_l, and floored so that the
//   device's whole current Id + i stays above zero (cut-off, the hard clip
//   of DR-12) by a smooth floor s ln(1 + exp(x / s)) of width s = Id / 50.
//   CG input:   i(rf_in) = g_in v_in + c_in dv_in/dt
//               i(tank) <- i_cg(a v_in) + ct dv_in/dt, i_cg with gm = gt / a
//               (gt: the input stage's transadmittance into the tank, with
//               the booster; a: the CG's gate-source swing per input volt)
//   tank:       i(tank) = g_t v_t + c_t dv_t/dt + c_c d(v_t - v_lx)/dt
//   lx:         i(lx) = g_l v_lx + c_l dv_lx/dt - i_2 + c_c d(v_lx - v_t)/dt
//   M2 (follower, gate on X through its lag, source and bulk on lx):
//               i_2 = i_M2(u) - cm2 dv_x/dt, u = v_x - v_lx
//   M1 (gate lx, drain through the cascode M3 into X):
//               i(x) = i_M1(v_lx) + cm1 dv_lx/dt + g_x v_x + c_x dv_x/dt
//   so the inductor at lx is Y = G_p + gm1 gm2 / (G_X + jw C_X)
//   (cm1 and cm2 are the transadmittances' quadrature parts at the
//   resonance: the cascode node's and the M2 lag's phase).
//   buffer:     v(rf_out) = a_b v_lx + t_b dv_lx/dt, into the mixer load.
// Trim: code = sum 2^k b_k from the pins; the DAC's law sets
//   gm1 = gm1_r ((b_u + code) / (b_u + code_r))^p1, gm2 likewise with p2,
//   and their bias currents id1, id2 in proportion to b_u + code;
// every other element is a quadratic in u = code / 63 (its value at codes
// 0, 32 and 63 is close to X_0, X_0 + X_1/2 + X_2/4, X_0 + X_1 + X_2).
// The parameters come from block simulations at one corner (model/extract.py).
// Continuous time only: no events, delays or transitions.

`include "constants.vams"
`include "disciplines.vams"

module sontank_model(vdd, vss, rf_in, rf_out, trim0, trim1, trim2, trim3, trim4, trim5);
  inout vdd, vss, rf_in, rf_out, trim0, trim1, trim2, trim3, trim4, trim5;
  electrical vdd, vss, rf_in, rf_out, trim0, trim1, trim2, trim3, trim4, trim5;
  electrical tank, lx, x;

  // trim pins: logic threshold at vdd / 2, smoothed over v_s
  parameter real v_s = 0.02;
  // DAC law
  parameter real b_u = 40;
  parameter real code_r = 32;
  parameter real gm1_r = 10m;
  parameter real p1 = 0.8;
  parameter real gm2_r = 0.6m;
  parameter real p2 = 0.8;
  // third- and second-order terms (device gm2/gm in 1/V, gm3/gm in 1/V^2)
  parameter real k2_1 = 0;
  parameter real k3_1 = 0;
  parameter real k2_2 = 0;
  parameter real k3_2 = 0;
  parameter real k2c = 0;
  parameter real k3c = 0;
  parameter real a_cg = -3;
  // bias currents (M1, M2 at code_r; the CG's) and the Taylor series' range
  parameter real id1_r = 0.8m;
  parameter real id2_r = 30u;
  parameter real idc = 0.3m;
  parameter real v_l = 0.1;
  // quadratics in u = code / 63: X_0 + X_1 u + X_2 u^2
  parameter real g_in_0 = 20m;
  parameter real g_in_1 = 0;
  parameter real g_in_2 = 0;
  parameter real c_in_0 = 0;
  parameter real c_in_1 = 0;
  parameter real c_in_2 = 0;
  parameter real gt_0 = -20m;
  parameter real gt_1 = 0;
  parameter real gt_2 = 0;
  parameter real ct_0 = 0;
  parameter real ct_1 = 0;
  parameter real ct_2 = 0;
  parameter real g_t_0 = 0.5m;
  parameter real g_t_1 = 0;
  parameter real g_t_2 = 0;
  parameter real c_t_0 = 0.1p;
  parameter real c_t_1 = 0;
  parameter real c_t_2 = 0;
  parameter real c_c_0 = 1.9p;
  parameter real c_c_1 = 0;
  parameter real c_c_2 = 0;
  parameter real g_l_0 = 0.2m;
  parameter real g_l_1 = 0;
  parameter real g_l_2 = 0;
  parameter real c_l_0 = 0.9p;
  parameter real c_l_1 = 0;
  parameter real c_l_2 = 0;
  parameter real g_x_0 = 0.15m;
  parameter real g_x_1 = 0;
  parameter real g_x_2 = 0;
  parameter real c_x_0 = 0.25p;
  parameter real c_x_1 = 0;
  parameter real c_x_2 = 0;
  parameter real cm1_0 = 0;
  parameter real cm1_1 = 0;
  parameter real cm1_2 = 0;
  parameter real cm2_0 = 0;
  parameter real cm2_1 = 0;
  parameter real cm2_2 = 0;
  parameter real a_b_0 = 0.75;
  parameter real a_b_1 = 0;
  parameter real a_b_2 = 0;
  parameter real t_b_0 = 0;
  parameter real t_b_1 = 0;
  parameter real t_b_2 = 0;
  // the output's series resistance (the output is a voltage into the load)
  parameter real r_o = 1;

  real vh, code, u, gm1, gm2, id1, id2, v1, v2, vin;
  real g_in, c_in, gt, ct, g_t, c_t, c_c, g_l, c_l, g_x, c_x, cm1, cm2, a_b, t_b;

  analog function real quad;
    input q0, q1, q2, uu;
    real q0, q1, q2, uu;
    quad = q0 + q1 * uu + q2 * uu * uu;
  endfunction

  // a transistor's signal current: Taylor series about the bias within
  // |v| <= vl, on its slope beyond, its whole current id + i floored at zero
  analog function real i_dev;
    input v, gm, k2, k3, id, vl;
    real v, gm, k2, k3, id, vl;
    real vc, p, s, x;
    begin
      vc = min(max(v, -vl), vl);
      p = vc + k2 * vc * vc + k3 * vc * vc * vc
          + (1 + 2 * k2 * vc + 3 * k3 * vc * vc) * (v - vc);
      s = id / 50;
      x = (id + gm * p) / s;
      i_dev = s * (max(x, 0) + ln(1 + exp(-abs(x)))) - id;
    end
  endfunction

  analog function real bit;
    input vp, vth, vsm;
    real vp, vth, vsm;
    bit = 0.5 * (1 + tanh((vp - vth) / vsm));
  endfunction

  analog begin
    // the code from the pins
    vh = 0.5 * V(vdd, vss);
    code = bit(V(trim0, vss), vh, v_s) + 2 * bit(V(trim1, vss), vh, v_s)
         + 4 * bit(V(trim2, vss), vh, v_s) + 8 * bit(V(trim3, vss), vh, v_s)
         + 16 * bit(V(trim4, vss), vh, v_s) + 32 * bit(V(trim5, vss), vh, v_s);
    u = code / 63;

    // the DAC's law on the two transconductors
    gm1 = gm1_r * pow((b_u + code) / (b_u + code_r), p1);
    gm2 = gm2_r * pow((b_u + code) / (b_u + code_r), p2);
    id1 = id1_r * (b_u + code) / (b_u + code_r);
    id2 = id2_r * (b_u + code) / (b_u + code_r);

    g_in = quad(g_in_0, g_in_1, g_in_2, u);
    c_in = quad(c_in_0, c_in_1, c_in_2, u);
    gt = quad(gt_0, gt_1, gt_2, u);
    ct = quad(ct_0, ct_1, ct_2, u);
    g_t = quad(g_t_0, g_t_1, g_t_2, u);
    c_t = quad(c_t_0, c_t_1, c_t_2, u);
    c_c = quad(c_c_0, c_c_1, c_c_2, u);
    g_l = quad(g_l_0, g_l_1, g_l_2, u);
    c_l = quad(c_l_0, c_l_1, c_l_2, u);
    g_x = quad(g_x_0, g_x_1, g_x_2, u);
    c_x = quad(c_x_0, c_x_1, c_x_2, u);
    cm1 = quad(cm1_0, cm1_1, cm1_2, u);
    cm2 = quad(cm2_0, cm2_1, cm2_2, u);
    a_b = quad(a_b_0, a_b_1, a_b_2, u);
    t_b = quad(t_b_0, t_b_1, t_b_2, u);

    // CG input stage: input admittance and transadmittance into the tank
    vin = V(rf_in, vss);
    I(rf_in, vss) <+ g_in * vin + c_in * ddt(vin);
    I(tank, vss) <+ i_dev(a_cg * vin, gt / a_cg, k2c, k3c, idc, v_l) + ct * ddt(vin);

    // tank node and the coupling capacitor to lx
    I(tank, vss) <+ g_t * V(tank, vss) + c_t * ddt(V(tank, vss));
    I(tank, lx) <+ c_c * ddt(V(tank, lx));

    // lx: its own conductance and capacitance, and M2's current
    v2 = V(x, lx);
    I(lx, vss) <+ g_l * V(lx, vss) + c_l * ddt(V(lx, vss));
    I(lx, vss) <+ -i_dev(v2, gm2, k2_2, k3_2, id2, v_l) + cm2 * ddt(V(x, vss));

    // X: M1's current through the cascode, X's own conductance and capacitance
    v1 = V(lx, vss);
    I(x, vss) <+ i_dev(v1, gm1, k2_1, k3_1, id1, v_l) + cm1 * ddt(v1);
    I(x, vss) <+ g_x * V(x, vss) + c_x * ddt(V(x, vss));

    // buffer into the mixer load
    I(rf_out, vss) <+ (V(rf_out, vss) - a_b * v1 - t_b * ddt(v1)) / r_o;
  end
endmodule
