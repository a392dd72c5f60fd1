Second design review: cases that held
======================================

Three cases were raised by reading the plan (architecture.md) and the
specification, before the first circuit was simulated. Each was then run on
the first circuit (schematic, sky130A, ngspice 45); the project's own review
table, doc/review.md, carries the run and result of each beside DR-1 to
DR-12. All three held.

Case 1: M2's small bias makes the tank compress and detune at low level
------------------------------------------------------------------------

M2, the follower of the active inductor, carries the inductor's whole signal
current on a mean current that J2 fixes (about 54 uA at the trimmed code).
Its fundamental cannot exceed about twice that, and its transconductance
falls well before, so the inductance grows and the resonance falls with
level, long before the -40 dBm of the plan's P1dB budget. The resonance and
gain rows are AC analyses and cannot show it; a user who measures the
resonance with a strong tone picks a wrong code.

Run: benches/level.sp (bench ``level``), transistor transients at the
trimmed code, levels -80 to -40 dBm. At tt: -0.38 dB and -1.6 % of
resonance at -60 dBm, input P1dB -58.3 dBm. The datasheet's procedure states
its maximum input level (-70 dBm); the project's rows trim_level_detune
(shift at -70 dBm within 0.5 %) and input_p1db (at least -40 dBm) judge it.
Fixing the cause means sizing M2 and J2 for the peak inductor current at the
P1dB target and rebalancing gm1, gm2 and C_X; that is open and listed in
signoff/pending.

Case 2: the noise budget leaves out the loss through Cc
--------------------------------------------------------

The CG's signal current reaches lx divided by the Cc : C_T split, n < 1, so a
noise current injected at lx counts 1/n^2 in F - 1, while R_D loads lx only
by n^2 / R_D. The plan's noise budget took n = 1 and its bandwidth budget a
small n: the two rows pull the split in opposite directions.

Run: the noise bench (benches/noise.sp, per-device shares) and the trim bench
over a grid of Cc and C_T at tt (doc/design_notes.md, "Noise against
bandwidth"): every split under 150 MHz of bandwidth is over 9.3 dB of noise
figure, and 8 dB comes only near 280 MHz. The chosen split meets bandwidth at
tt (108.8 MHz) and gives 9.94 dB; the noise row is open and listed, and the
split, R_D, w0 L and the inductor's noise must be chosen together against
both rows at the corners.

Case 3: plain open-short de-embedding cannot recover Q through this pad
-----------------------------------------------------------------------

The pad has 0.1 pF on the device side of its 4 ohm series resistor. Open-short
de-embedding assumes all shunt capacitance at the probe; for this pad it
returns Z_DUT (1 + jwRC)^2, a phase turn that raises the Q of a Q = 15
inductor at 915 MHz by about 7 %, where the specification allows 2 %.

Run: tests/test_deembed.py. An RLC of Q = 15 at 915 MHz through the pad
model: open-short reads Q 7.4 % high; the product's method (sontank/deembed.py:
the 4 ohm and 0.53 pF from the short, the 0.1 pF from the open, the pad
removed as a chain matrix) recovers L and Q within 2 %. The pads bench's post
script uses the chain method and prints the open-short result beside it.
