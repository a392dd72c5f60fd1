* Made-up test input for benches/window_gain.inc: a 915 MHz tone whose gain
* steps between the windows, on a DC level that drifts at both nodes.
* rf_in = tone + 0.3 V + din * time; rf_out = g(t) * tone + 1.2 V + dout * time.
* g(t) is gref * 10^(gK / 20) in window K (K = 1..4: 20, 60, 100 and 140 ns,
* 18 periods of 915 MHz each, so the last ends at 159.67 ns); it changes in the
* gaps between the windows (45-55, 85-95 and 125-135 ns), never inside one.
.param amp = 10u
.param gref = 30
.param g1 = 0
.param g2 = 0
.param g3 = 0
.param g4 = 0
.param din = 1e6
.param dout = -2e6
Vtone tone 0 sin(0 {amp} 915e6)
Vg g 0 pwl(0 {gref*pow(10, g1/20)} 45n {gref*pow(10, g1/20)} 55n {gref*pow(10, g2/20)} 85n {gref*pow(10, g2/20)}
+ 95n {gref*pow(10, g3/20)} 125n {gref*pow(10, g3/20)} 135n {gref*pow(10, g4/20)})
Bin rf_in 0 V = v(tone) + 0.3 + {din} * time
Bout rf_out 0 V = v(g) * v(tone) + 1.2 + {dout} * time
