# Design notes

Each design failure met while building Sontank: what failed, its cause, its
fix. Figures are from the schematic (xschem netlists, ngspice 45, sky130A
combined models) unless a line says otherwise; the run is named beside each.

## First circuit

**Common gate dead at the first operating point.** The CG device carried a
few microamps and the input was not matched. Cause: the gate replica (MR, a
1/40 copy of MCG) was biased from its own resistor, not from ib_cg, so the
CG gate sat near its source voltage. Fix: MR's drain and gate on ib_cg, so
the mirror sets MCG's current as 40 x ib_cg through R_B (cg_input.sch).

**Replica resistor scaled wrongly.** With a 50 kohm replica of R_B the CG
current came out at a third of its plan. Cause: the replica resistor must be
R_B times the mirror ratio (400 ohm x 40 = 16 kohm) so that both sources sit
at the same voltage. Fix: RBR res_high_po 0.35 x 15.1 um, about 16 kohm.

**J1 in triode, no room for the cascode.** With J1 a pfet_01v8 of short L,
node X rose until J1 left saturation and the inductor's loss conductance
G_X tripled. Causes: pfet_01v8's threshold near 1 V at these lengths, and a
short-L J1 with large gds. Fix: pfet_01v8_lvt for J1 and its mirror (L = 2 um
for gds about 50 uS at Vsd 0.6 V), M3 nfet_01v8 at L = 0.5 um, and M2 with
its body on lx so that X = Vgs1 + Vgs2 stays under about 1.2 V at tt.

**G_X from short-channel cascodes.** With M3 at L = 0.15 um, X's output
conductance set a Q_s near 4. Cause: gds of a minimum-length cascode.
Fix: L = 0.5 um on M3 (its gm3 against node a's capacitance also sets the
excess phase that lifts the inductor's Q; see below).

**Q strongly code- and corner-dependent.** The inductor's Q is lifted by the
excess phase at node a (gm3 against C_a), so the loaded Q moves with the
code. This is the design's main sensitivity; the bandwidth row is judged at
the trimmed code of each corner.

**Bandwidth 202 MHz against 150 at tt.** With Cc 17 x 17 um and C_T 14 x
14 um the trimmed bandwidth was 201.7 MHz (trim bench, tt). Cause: R_D
(1 kohm) loads lx through Cc as n^2 / R_D with n = Cc / (Cc + C_lx); a
large Cc passes nearly all of R_D's loss to the tank. Fix: Cc 12 x 12 um
(about 0.29 pF) and C_T 17 x 17 um (about 0.58 pF), chosen on a grid of
both at tt: 108.8 MHz, 18.8 dB at 915 MHz, code 26 (`signoff sim
signoff/sontank.toml trim --corner tt --samples 0`, schematic). The cost is
noise: current noise injected at lx counts 1/n^2 against the CG's signal
current (doc/review.md, second review case 2). At ss_hot and ss_cold the
bandwidth is still 188 and 174 MHz (same bench at those corners, schematic):
open, listed in signoff/pending.

**The trim bench took 4 minutes a corner.** Cause: every code re-parsed the
netlist through alterparam and reset, and the peak search ran a fine sweep
over the whole window. Fix: the procedure alters the trim sources' dc values
(no reset), and resonance.inc finds the peak on a 141-point sweep, then 25
points around it with a parabola: 9 s for the procedure and all 64 codes.

**Vectors lost between analyses.** Values made with `let` in one plot were
gone after the next analysis, so the procedure compared against nothing.
Cause: ngspice keeps `let` vectors in the current plot. Fix: every value
carried across analyses is a `set` variable (`set x = "$&vec"`).

**Transients started from the wrong code.** The trim sources had a pwl that
started at 0 V and rose at 1-2 ns, and ngspice takes the operating point
from the dc value: the first nanoseconds re-biased the DAC, and the 200 ns
mirror-gate filters were still settling 300 ns later; the level bench read a
gain of 1.8 V/V where AC gives 8.1. Fix: the fixture's trim sources are dc
only (no bench switches the code inside a transient).

**The procedure leaves the last code tried, not the chosen one.** The
search steps one code past the best before it stops, so an analysis run
straight after it is at a neighbouring code. Fix: a bench applies
$trim_code again (resonance.inc) before measuring (trim.sp, level.sp).

**DFT leakage of DC.** The level bench's one-bin DFT read the -80 dBm gain
as 2.8 V/V. Cause: the window holds 50 periods only to a 10 ps grid step,
and 0.6 V of DC leaked into the bin as much as the tone. Fix: subtract each
node's mean over the window first (8.24 V/V, against 8.25 from AC).

**Pads bench: a floating dummy moved the procedure.** An open dummy behind a
DC block left a node with only capacitors to it; the operating point failed
and fell back to a transient one, and the procedure read 592 MHz at code 16
instead of about 800 MHz. Fix: no DC block on the dummies; the AI test
structure's port is DC-coupled (Cc blocks DC anyway). (Since its port moved
to lx, below, the structure has its own DC block; the dummies still have
none.)

**The supply costs 0.47 dB of gain at tt.** Through the 1.4 nH bond wire and
its pad, the gain at 915 MHz is 18.35 dB against 18.82 with an ideal supply
(pads bench, tt, supply_delta_db 0.472, limit 0.5 of DR-5): the on-chip vdd
swings 0.52 times v(rf_in). Cause: the damped decoupling leaves 3.4 ohm at
915 MHz (3 ohm of RDMP in series with the bulk), and M2 draws the tank's
circulating current from vdd (v(lx) / w0 L, tens of mA per volt of rf_in).
The kit's MOS models are quasi-static (acnqsmod = 0, rgatemod = 0), so the
bulk's own channel resistance (about 3.5 kohm/sq / 12 at L = 10 um: as large
as its reactance at 915 MHz) is not simulated; in silicon it adds about 1.3
ohm to RDMP with 9 units, 0.65 ohm with 18. Fix (R3-4): MRF, 25 x nfet_01v8 500/2 um (about 200 pF, channel
ESR about 0.07 ohm by hand, 7 % of its reactance; per area about 3 times
lower |Z| at 915 MHz than cap_mim_m3_1) straight across vdd-vss, sized on the
S11 part of the figure: in a side deck (the pads deck's two amplifiers at
code 26, tt, ideal capacitors) 100 pF gave 0.32 dB, 150 pF 0.23 dB, 200 pF
0.18 dB. Pads bench (schematic): supply_delta_db 0.183 at tt (gain 18.68
against 18.82 dB, worst S11 -14.83 against -14.65 dB), 0.077 at ss_hot,
0.090 at ss_cold, 0.147 at ff_hot, 0.167 at ff_cold; vdd swings 0.134 times
v(rf_in) at tt.

**The AI test structure is barely an inductor at its tank pin.** Seen at tank
through Cc it is inductive only 80-120 MHz below its self-resonance, Qmax
0.1 to 1.9 (pads bench, all corners); as probed, the pad's 0.53 pF hides
that band at ss_hot and ss_cold, so the post script prints no pad-side SRF
there. Fix (R3-5): the port at lx, the tank pin at vdd (AC ground). Pads
bench, schematic: at tt the structure is inductive from 400 MHz (29 nH) up
to its resonance, SRF 737 / 892 / 892 MHz as probed / de-embedded /
intrinsic, Qmax 5.7 / 9.9 / 9.9 (was 911 / 1007 / 1007 MHz and Qmax 0.007
/ 1.67 / 1.67 through Cc); at ss_hot SRF 725 / 869 / 869 MHz, Qmax 2.3 /
3.3 / 3.3 (no as-probed SRF before); the as-probed SRF is in the sweep at
all five corners (724-744 MHz).

**The RF decoupling brought the wire's resonance back.** 200 pF of MRF beside
the 9 bulk units put the 1.4 nH wire's resonance at 240 MHz with a peak
supply impedance of 10.0 ohm and Q about 4 (side deck, tt, schematic; 4.71
ohm at 411 MHz, Q about 0.6, with the bulk alone). Cause: the bulk's 3 ohm
damps a resonance only while its capacitance is well above the undamped
one's; at 150 pF against 200 pF it barely loads the tank. Fix: the bulk
doubled to 18 units (about 290 pF, RDMP kept: 2.4 to 6 ohm were no better):
peak 4.87 ohm at 231 MHz at tt, 4.89-5.03 ohm at 216-248 MHz at the other
corners, Q about 1.8 (pads bench information line, schematic; Q from the
side deck). Area: 43000 um2 of gate added (MRF 25000, bulk 18000). Not
taken, for the record: 1-2 ohm of res_generic_po in series with the core's
supply (2.9-5.8 mV drop at tt) beside MRF, bulk unchanged, gave Q 1.1-0.3
and the same packaged gain (18.66-18.63 dB; side deck, tt, schematic), but
its ideal-supply reference then carries the series resistor too.

**The pads bench crawled at ss_cold.** With the AI test structure's port at
lx behind a 1 mF DC block and the pad, the 200 ns supply-current transient
took 3 ps steps (2 ns of it in 10 s with the structure alone, ss_cold;
the bench still running after 15 minutes). Cause: ngspice's step control with
1 mF in front of the pad and lx (100 uF and less ran at normal steps; the
amplifier's ports keep 1 mF and run normally). Fix: 10 uF for the AI's two
ports (under 5e-5 ohm from 0.4 GHz); pads bench 71-160 s a corner,
f0_deemb_err_pct 1.4-1.6e-6 %.

**A side deck resonated 0.5-1.1 % higher than the bench.** The same netlist
run with plain ngspice gave 923 MHz at code 26 (tt) where the pads bench's
procedure measured 916 MHz. Cause: signoff starts ngspice with its own
start-up file (SPICE_USERINIT_DIR: `set ngbehavior=hsa` for sky130), which a
plain run lacks. Fix: side decks run with SPICE_USERINIT_DIR set to a bench
run's spice/ folder; they then repeat the bench's figures to the digit
(supply_delta_db 0.472352 at tt).

**The inductor's parallel Q is 6.6, not 15.** The ai bench (benches/ai.sp,
tt, schematic) splits Y(lx) as architecture.md's equation does, with X held
at AC ground for the parallel part: Q_p 6.6 and L 23.1 nH at the trimmed
code, 4.0 and 9.6 at codes 0 and 63 (DR-2 asks 15). Cause: M2 runs at 30 to
75 uA over codes and corners, so gm2, the parallel loss, is 0.6-1.3 mS
against the 0.5 mS of the plan. The series part is negative at most codes:
the excess phase at node a behind M3 returns energy, so the whole Q_t is 29
at the trimmed code at tt and 6.7 at code 63 at ss_cold and ss_hot, where
the bandwidth row is missed. A two-frequency fit of G_p + jwC + 1/(R_s +
jwL) put that negative conductance into G_p and gave a negative Q_p at code
63; the held-X split follows the equation term by term. To do, with the
corners: M2 on less current with gm1 raised to keep L, and the excess phase
held by design rather than left to the code.

**A sweep with no gain vector passed as a resonance.** With v(rf_out)
missing, resonance.inc still set rs_ok = 1 and left rs_f from the code
before. Cause: a failed `let` keeps the old value and an `if` on a missing
vector is false. Fix: markers first (rs_f, rs_n), and an error line when the
sweep gave no gain vector.

**The level bench saved every node after its first reset.** Cause: `reset`
clears the control block's save list (and any `stop when`). Fix:
level_measure.inc saves its nodes again after each reset, and prints its
figures only once every level was measured.

**Bench traps met in ngspice.** A check after `linearize` passed with the
vector missing: `linearize` makes a plot even then, so the ring measurement
checks the vector's length. A vector named `gt` failed: `gt`, `lt`, `ge`,
`le`, `ne` and `eq` are operators. The ai bench's saturation sweep read
"out of interval": its start voltage came back rounded through a 6-digit
string, so it takes the first sweep point by index. A transient ending at
210 ns failed at ss_hot with 'timestep too small' on its last step; the step
bench runs to 212 ns and measures to 210 ns.

**The code was set in five places.** Each bench that measures at a code
carried its own copy of the loop over the trim sources, and three its own
pin check. Now benches/trim_code.inc sets the pins and benches/trim_pins.inc
checks them (same figures at tt before and after, every bench).

## Blocks' first cuts

**Buffer gain lost to body effect.** With the follower's body at vss its gmb
(about 1.7 mS) cost about 0.5 dB against the mixer load. Fix: follower and
replica with body on source, each in its own isolated p-well when drawn
(buffer.sch); -2.3 dB from lx to rf_out at tt.

**Buffer sink gds.** A short-L sink loaded rf_out beside the mixer load's
2.3 mS. Fix: 50 separate units of W 4 / L 1 um (gds about 0.12 mS).

**De-embedding import.** scikit-rf's OpenShort lives in
skrf.calibration.deembedding; the first import path failed.

## Noise against bandwidth (first circuit; closed by the second, below)

**NF 9.9 dB at tt against 8 dB.** The noise bench gives 9.94 dB at tt and
11.25 dB at ss_hot (code 26 and 54; `signoff sim signoff/sontank.toml noise
--samples 0`, schematic). Cause: the active inductor's channel-noise currents
sit at lx, behind the Cc : C_T split; a current at lx reaches rf_out through
942 ohm, the CG's signal current through 567 ohm, so each inductor current
counts (942/567)^2 = 2.8 times in power (the 1/n^2 of the second review's
case 2), and the kit's nfet channel-noise factor is about 1.5 where the
budget took 1. The inductor gives F - 1 = 6.3 (M1 3.3, J1 1.4, M2 1.1), the
CG device 2.05 (benches/noise.sp holds the hand check).

Attempt 1, a grid of Cc and C_T at tt (schematic; the trim and noise decks
of the run above with only XCC and XCT changed, trimmed at each point):

| Cc (um) | C_T (um) | code | bw_mhz | g915_db | nf_db |
|---|---|---|---|---|---|
| 10 x 10 | 18 x 18 | 27 | 83.3 | 18.6 | 11.63 |
| 12 x 12 | 17 x 17 | 25 | 114.6 | 18.3 | 10.18 |
| 14 x 14 | 16 x 16 | 24 | 153.6 | 17.8 | 9.36 |
| 17 x 17 | 17 x 17 | 26 | 192.7 | 16.8 | 8.91 |
| 15 x 15 | 10 x 10 | 14 | 215.7 | 18.1 | 8.34 |
| 17 x 17 | 14 x 14 | 20 | 216.7 | 17.2 | 8.48 |
| 20 x 20 | 16 x 16 | 24 | 236.7 | 16.4 | 8.45 |
| 20 x 20 | 12 x 12 | 17 | 282.0 | 16.7 | 7.99 |

The split trades the two rows against each other: every point under 150 MHz
is over 9.3 dB, and 8 dB comes only near 280 MHz. The design keeps Cc 12 x 12
and C_T 17 x 17 (bandwidth met at tt), and the noise row stays open in
signoff/pending. What would move it: less inductor noise per unit of
inductance (a larger gm1 at the same w0 L, J1 with more overdrive where X has
room), a higher-impedance tank so R_D need not be stepped up, or the CG
current injected at lx with R_D's loading carried by a larger R_D.

## Level (first circuit)

**The tank detunes and compresses at -60 dBm.** The level bench
(benches/level.sp, tt, schematic, trimmed code 26) gives -0.38 dB and -1.6 %
of resonance at -60 dBm, -3.9 dB and -5.1 % at -50 dBm, input P1dB -58.3 dBm
against the -40 dBm of the budget; at -70 dBm the shift is -0.15 %. Cause:
M2 carries the inductor's whole signal current on the mean current that J2
sets (about 54 uA). At -58 dBm lx swings about 4.5 mV (11 times rf_in), so
about 30 uA flows in w0 L = 147 ohm: a weak-inversion M2 modulated that far
loses gm2, the inductance C_X / (gm1 gm2) grows and the resonance falls.
The way out is at odds with two other findings: -40 dBm needs a peak of
about 250 uA, so M2 and J2 near 300 uA; in weak inversion gm2 would rise six
times (L and f0 move, C_X or gm1 must follow), in strong inversion at the
same gm2 Vgs2 grows by about 0.5 V and X loses the headroom of DR-6. Not
changed in this circuit: the datasheet's procedure states -70 dBm as its
maximum input level (row trim_level_detune, met at tt), and input_p1db stays
open in signoff/pending.

## Trim DAC layout

**Switch gate contact too near the tap strip.** The first tile (switch
centre 1.2 um above the row's foot) gave Magic licon.9, licon.14 and poly.5
errors in every tile: the switch's gate contact, drawn below it so its stub
runs clear of the strips, sat 0.085 um from the p+ tap. Fix: switch centre
1.36 um (contact 0.235 um clear), the sink 0.16 um higher and the tile
4.40 um tall (layout/trim_dac.tcl).

**Vias on pads with no 0.085 um side.** Magic via.5a on every iref via and
gate-stub top: a 0.26 um via1 on the 0.23 um gate pad, or at a stub's end,
left m1 only 0.055 um past it on all sides. Fix: each via1 gets m1 0.03 um
further along the pad or the stub. The tap strips' ends (met1.4/1.5) and the
m3 spines' lower ends (met3.4) needed the same kind of overlap. After these,
`signoff run signoff/core.toml --only drc,lvs`: no violation in Magic or
KLayout, LVS match (trim_dac, 4911 um^2).

## Second circuit: noise and bandwidth at the corners

Attempts 2 and 3 follow attempt 1 (the grid above). Figures are from the
benches trim (code, bw_mhz, g915_db) and noise (nf_db), `signoff sim
signoff/sontank.toml BENCH --corner C --samples 0`, each trimmed by the
procedure at its corner. "Schematic" is every block from its xschem netlist;
"extracted" is the active inductor and trim DAC from their layouts
(signoff's Magic extraction, capacitance only), the other blocks schematic.

**Attempt 2: a gm-boosted common gate, a large Cc, a quieter inductor.**
Changes against the first circuit: in cg_input an inverting booster MB
(common source from rf_in, resistor load, AC-coupled to the CG gate) so the
CG matches 50 ohm at gm (1 + A) on a third of the current, R_D three times
larger; Cc 12 x 12 -> 30 x 30 um (n = v_lx/v_tank from 0.6 to 1.06) and C_T
17 x 17 -> 12 x 12 um; J2 1.5 -> 1 x its reference (gm2 down, M2's noise and
Q_p loss with it); J1 and its mirror at L 1 um (half the drain capacitance on
X for the same W/L); a lag RTAU (0.74 kohm) with CPT (10 x 10 um) between X
and M2's gate. Run on the schematic with a 90 fF estimate on X (the drawn
J1 was not yet extracted):

| corner | code | nf_db | bw_mhz | g915_db |
|---|---|---|---|---|
| tt | 22 | 6.23 | 83.5 | 29.5 |
| ss_hot | 44 | 7.57 | 115.6 | 25.0 |
| ff_cold | 6 | 4.68 | 107.3 | 29.4 |

It met both rows at the five corners on that netlist and fell short on
three counts. (1) S11 with an ideal supply was -10.1 dB at tt (pads bench):
the CG's input impedance is (1 + Z_tank / r_out) / gm_tot, and the tank,
now of high impedance, raised it to 75 + j21 ohm at 915 MHz. (2) With the
layout extracted, the trim bench rang at code 63 at ff_cold (ring_ratio
1.03): X and M2's gate carry more capacitance than the estimate, and RTAU's
lag, which grows as f^2, outweighed the losses at 1.65 GHz. (3) The noise
figure at ss_hot rose to 8.16 dB extracted.

**Attempt 3: a cascode on the CG, a larger booster, less lag.** A cascode
MCC (gate from a vdd divider, MOS-decoupled) raises the CG's output
resistance to about 0.4 Mohm (R3-12), so the tank no longer reaches the
input; R_B 1 -> 0.7 kohm and R_D 2.5 -> 2 kohm for the cascode's headroom at
ss_hot; CBI 32 -> 45 um, so 0.9 of rf_in reaches the booster's gate; the
booster 1.3 -> 2.0 mA (MB 180 -> 270 um, R_LB about 110 ohm): its input
noise counts (A/(1 + A))^2 / (gm_b Rs); RTAU 0.74 -> 0.18 kohm and CPT 10 ->
14 um, so the lag turns into a lead below code 63's resonance. Extracted:

| corner | code | nf_db | bw_mhz | g915_db |
|---|---|---|---|---|
| tt | 25 | 6.20 | 62.2 | 30.3 |
| ss_hot | 48 | 7.63 | 97.2 | 24.6 |
| ss_cold | 41 | 5.47 | 94.1 | 25.9 |
| ff_hot | 11 | 6.49 | 97.8 | 27.9 |
| ff_cold | 8 | 4.63 | 90.6 | 29.0 |

Held: both rows at every corner, the step bench's ring_ratio 0.0009-0.0037
at codes 0, trimmed and 63, S11 -17.4 dB or better (pads bench). The
noise figure at ss_hot has 0.37 dB to spare: there the booster (F - 1 about
1.3 with its load), the CG (0.8) and the inductor (2.0) share it.

**The first booster was the loudest device.** A booster of gm_b 11 mS
(0.9 mA, L 0.15) added F - 1 = 2.57 at tt, more than the CG it relieved.
Cause: its channel noise, referred to rf_in, is 4kT gamma / gm_b times
(A / (1 + A))^2, against the source's 4kT Rs, so gm_b Rs must be well above
gamma; L 0.15 also let DIBL set its current at 2.5 times the mirror ratio.
Fix: L 0.25 on MB and its diode, gm_b 19 then 27 mS, the coupling
capacitors enlarged (below).

**Half the booster's gain lost in its coupling.** At 915 MHz the CG gate saw
0.98 of rf_in where the booster's own gain was 2.0. Cause: CBI (0.8 pF)
against MB's gate and Miller capacitance passed 0.68, and CBO (1.25 pF)
against the CG gate, whose Cgd sees the tank's large swing, passed 0.71.
Fix: CBI and CBO 32 x 32 um (0.84 and 0.83), CBI 45 x 45 um in attempt 3;
later the cascode took the tank off the CG's drain.

**A lag at M2's gate rang at code 63.** A fixed RC lag between X and M2's
gate adds a conductance -w^2 C_lx tau at lx: 1.3 kohm brought the bandwidth
from 190 to 106 MHz at ss_hot (schematic), but at ff_cold code 63
(resonance 1.7 GHz) the tank's idle swing grew from 0.3 nV to 107 uV in
200 ns. Cause: the negative term grows as f^2 while the losses do not.
Fix: CPT across RTAU (the lag turns into a lead above about 1/(2 pi RTAU
CPT)) and a smaller RTAU once the cascode had removed most of the loss
the lag was there to take back; in the extracted core RTAU 0.3 kohm still
grew, 0.15 kohm decayed (a no-input transient at ff_cold, code 63).

**The drawn J1 put 172 fF on X.** The first layout of the inductor (J1 816/2
um in four rows) extracted 172 fF on X against the 10 fF estimate, mostly
J1's drain contacts beside its gate poly and its straps: f0 fell 21 % and
the slow corners ran out of codes (ss_hot at code 63, 11 % low, trim bench
with the estimate raised to 172 fF). Fix: J1 408/1 um (its mirror at L 1
too), the straps 0.6 um; 98 fF on X as drawn. The trimmed codes rose from
7 to 25 at tt between schematic and extracted (doc/error_budget.md).

**The schematic alone no longer trims at the fast corners.** With no wire on
X the schematic's resonance is 21.6 % above the extracted one at code 32
(doc/error_budget.md): at ff_hot and ff_cold the schematic's code 0 is above
915 MHz (trim bench, `--schematic`). The design is centred on the extracted
core, which is what the rows judge.

**The ai bench took 20 minutes a corner.** Every point of its 1 mV
saturation sweep on X needed ngspice's dynamic gmin stepping (2150 in one
run) in signoff's HSPICE-compatible mode (`ngbehavior=hsa`); the same deck
without that mode needed none, and removing any one of several devices of
the CG's bias path also cured it; the cause is not found. Fix: 5 mV steps
(the 5 % current-loss point is interpolated; headroom at ff_cold 296 against
305 mV before) and holders of 0.1 ohm; about 6 minutes a corner.

**The pads bench timed out at ss_cold and ff_cold.** Its 200 ns
transient (DR-4: supply current with the bond wire against the ideal
supply) had not finished after signoff's 30 minutes. With the 1 mF DC blocks
in front of rf_in it crawled at every slow corner; with 10 uF blocks ss_hot
ran in 5 minutes but ss_cold and ff_cold still took over 30 minutes for 100
ns and over 6 minutes for 20 ns, while the same deck's transient alone (no
sp and AC analyses before it) ran 100 ns in 83 s. Cause not found. Fix, in
part: 10 uF blocks (under 5e-5 ohm from 0.4 GHz); the transient is left
out of the pads bench, so DR-4's current comparison is not run any more.
The last runs that made it, 200 ns at tt, ff_hot and ff_cold on this
circuit (run of 2026-12-24 with 1 mF blocks), gave the two currents equal
within 4e-8 %.

**The level bench's reference disagrees with AC.** At -80 dBm the transient
gives 32.66 V/V and -0.327 rad against AC's 32.58 V/V and -0.241 rad (tt,
extracted): the gain agrees within 0.3 %, the phase is 0.086 rad off
against the bench's 0.05 rad, so it prints no figure. The same deck without
signoff's compatibility mode gives the same offset, and a window 150 ns
later the same phase: a transient resonance about 0.3 % below AC's (0.086
rad over 2 Q_L = 29.6), which the first circuit's Q of 8 kept under 0.05
rad. Not mended: the check is kept, rows trim_level_detune and input_p1db
are not measured and stand in signoff/pending. A side run with that one
check widened to 0.1 rad (not committed) gave -1.09 dB and -1.56 % of
resonance already at -70 dBm, -5.9 dB at -60 dBm: the tank compresses
earlier than in the first circuit (P1dB under -70 dBm against -58.3), since
the gain to lx rose by about 13 dB and M2 runs on 33 uA. The procedure's
maximum input level is -80 dBm (README).

## Model and linearity

**The model's Taylor terms ran away in a transient.** The first model had
each transconductor as gm (v + k2 v^2 + k3 v^3) with the device's
coefficients at its bias (M1: k2 8.9 /V, k3 38 /V^2; M2: 8.6 /V, 34 /V^2 at
tt). At -50 dBm and above its one-tone transients stopped with 'timestep too
small' at rf_out: the cubic grows without bound (both k3 positive, as in weak
and moderate inversion) and X swings about ten times lx. Fix: the series is
kept within +-0.1 V (the sweep that fits it spans +-40 mV) and continued on
its slope beyond, and each device's whole current Id + i is floored at zero
by a smooth floor (width Id / 50): the cut-off that clips the real device.
The small-signal response is unchanged (the floor's slope at the bias is
1 - 2e-22).

**The level bench's reference was not small-signal.** With the second
circuit's gain the tank already detunes at -80 dBm: a run of the level bench
with levels from -100 dBm (tt, extracted core) gave a transient at -100 dBm
within 0.009 rad and 0.15 % of AC, and a phase turn of -0.26 % of resonance
at -80 dBm against it, the 0.077 rad that the earlier -80 dBm reference
showed against AC. Fix: the reference is -100 dBm (benches/level.sp, levels
-100 to -60 dBm; the check against AC is unchanged). The bench now prints its
figures: -1.82 % of resonance and -1.08 dB at -70 dBm, P1dB -70.7 dBm; rows
trim_level_detune and input_p1db stay missed (signoff/pending), and the
procedure's stated maximum input level is -80 dBm.

**Model parameters at one fixed frequency missed the end codes.** The
admittance matrix of rf_in, tank, lx and X taken at 915 MHz for every code
put the model's resonance 3.5 % low at code 0 (619 MHz) and 2.5 % high at
code 63 (1286 MHz) at tt: the gyrator's elements vary with frequency (the
cascode node and the lag at M2's gate turn gm1's and gm2's phase). Fix: each
code's elements are taken at the resonance that they themselves predict, a
fixed point from 915 MHz over a grid of 0.45-1.8 GHz (the transistors'
resonance is not used). With the DAC's law over codes 0, 16, 32, 48 and 63 the
worst difference at codes 0, 32, 63 and the trimmed code is 0.97 % at tt.

**The model bench failed at ss_cold, ff_hot and ff_cold on a garbled line.**
Its admittance lines (echo, stdout) came back cut, e.g. `MODEL_Y 32 1.45e+09
3 1 -1.95712E-09 -9.222E-1Note: Starting dynamic gmin stepping`: at those
corners every AC point's operating point needs gmin stepping, and ngspice's
note (stderr) was written into the same file mid-line. The parser refused the
line and the bench exited non-zero, as it must. Fix: the bench reads stdout
alone (DECK.log) and keeps stderr apart (DECK.err).

**The datasheet's schematic column came out nearly empty.** One `signoff sim
--schematic` over the five corners left out of spec/values.csv every row that
failed at any corner, and the schematic alone can't trim at ff_cold (its
resonance is 21.6 % above the extracted core's), so most rows were missing.
Fix: `make datasheet-runs` runs one corner a run, and the table joins the
five runs into one column group.

## Product circuit, first part (one code over temperature and supply, power-down)

- trim_hold (bench hold, extracted core, tt; cold 1.71 / cold 1.89 / hot 1.71 / hot 1.89 V): baseline -0.82 / +5.61 / -5.87 / -1.25 %. Cause: f0 moves 30-36 %/V with the supply, and R_S's temperature coefficient (about +450 ppm/K) pulls f0 down about 0.045 %/K.
- Attempt 1 (schematic side run): a cascode in the reference loop of J1's mirror diode MP0: +0.94 / +5.96 / -7.22 / -2.33 %. J1's current moved 0.75 % over 0.18 V (about 5 % before), but the supply still moved f0 through junction capacitance and the tank's DC level. Its layout failed LVS (two nets merged); set aside.
- Attempt 2 (schematic side run): attempt 1 with R_S of two short res_high_po segments: -0.12 / +4.87 / -6.29 / -1.36 %.
- Attempt 3 (extracted core, kept): the two-segment R_S alone (the contact heads carry no temperature coefficient in the kit's model, so R_S rises about 290 ppm/K instead of 450): -1.81 / +4.57 / -5.02 / -0.35 %, worst 5.02 %. In ngspice every poly type of the kit rises with temperature except res_xhigh_po (not used), so no two-poly R_S of opposite coefficients exists here; the beta multiplier's core itself moves its current 2.1 % over 1.71-1.89 V.
- A first reference loop for attempt 1 latched with pg at 0 V (its cascode's gate fed from pg). Fix: a long feed device (W 1 L 4 um).
- Supply (side decks, tt, 1.4 nH on vdd and vss): local RC filters in the top left v(vdd)/v(rf_in) at 0.18 with J1's rail at 35 ohm / 48 pF. Cause: X swings about 400 v(rf_in) into about 0.2 pF that joins it to J1's rail (0.44 A/V); J1's headroom limits the rail resistor to about 35 ohm. Not fixed yet: X's capacitance must close to vss inside the active inductor, M2's drain on its own filter.
- Wake-up window gain read 31 % apart between its halves at 0.27 us: rf_in's DC moves about 2 V/us while the bias wakes and leaks into the 915 MHz bin of a 10 uV tone. Fix: each node's straight-line trend removed before the one-bin DFT (benches/window_gain.inc).
- The two-segment R_S raised the spread before trim: untrimmed_spread 3.67 % at tt over 30 samples (clean-clone .ci/run of a02e9e2, extracted core), 2.64 % with the one-piece R_S. Cause: two short res_high_po segments (L 0.67 um) mismatch more than one 5.8 um resistor. Not yet mended: the error budget's mismatch line and its spare codes need rechecking with it.
- Supply, attempt 1 (the RF supply current kept on chip; pads bench with 1.4 nH on vdd and on vss, RF port and mixer load on the on-chip vss): J1's n-well on its own pin vwj1 fed through 1.9 kohm with 10 pF MOS to vss (no DC flows), M2's drain on vdm2 through 1 kohm with 10 pF, the buffer follower's drain on vdf through about 0.5 kohm with 20 pF, the active inductor's PFET rail (MP0, J1, MPU2, MPU3, CF1) on vdd_ai through 20 ohm with 40 pF, the top's decoupling cut from 61,000 to 8,000 um^2 of gate (MRF removed, bulk 4 x 200/10 um behind 6 ohm). supply_swing 0.037 at tt on the schematic, 0.153 with the core extracted. Cause (side deck of branch currents, ideal supply, extracted, tt): 30 mA/V still came through the AI rail's 20 ohm, from about 140 mA/V that X drives into it (the drawn X has 30.5 fF of wiring to vdd, J1's output conductance and its Cgd into CF1); the well and M2's drain now carry 1.7 and 2.8 mA/V, the buffer 1.8, R_D and the booster's load 18 and 23 mA/V in nearly opposite phase.
- Supply, attempt 2 (not kept): the AI rail at 40 ohm with 50 pF (6,000 um^2, the budget of J1's rail filter). supply_swing 0.070 / 0.071 / 0.058 / 0.059 / 0.058 at tt / ss_hot / ss_cold / ff_hot / ff_cold (signoff run, extracted core), supply_gain 0.06 / 0.11 / 0.08 / 0.005 / 0.02 dB (met); the wires' resonance at 0.34-0.43 GHz, its Q 0.1-0.7. x_headroom at ss_cold, code 63: 76 mV on the schematic (limit 50). It cost X's room at ss_hot: bandwidth 147 MHz (locked limit 150, budget 130) and gain 21.2 dB (below); the rail went back to 20 ohm with the 50 pF kept: supply_swing 0.123 at tt and 0.049 at ss_hot (pads bench, extracted core). The AI rail still leaks about 12 mA/V at tt; at ss_hot, where the gain is 8 dB lower, R_D's current no longer balances the booster's (20 mA/V) and the booster dominates.
- Supply, attempt 3 (side decks on the extracted core, tt code 26 and ss_hot code 49; not kept): R_D and the booster's load on one node fed through 30 ohm with 20 pF gave 0.077 / 0.039 at tt / ss_hot (their currents had been cancelling the AI rail's at tt); CF1's bottom plate on vss instead of the AI rail took the rail's current from 12.3 to 9.3 mA/V and gave 0.028 / 0.073 alone, 0.060 / 0.038 with the CG feed filter. Missed after attempt 3 (signoff/pending): what is left is X's swing into the AI rail (wiring and J1's own output conductance), which a resistor limited by X's headroom can't stop; the next levers are X's wiring shielded to vss inside the drawn inductor, CF1 to vss, and the CG's two feeds filtered together.
- Stability for any source (bench stability, extracted core): Re(Z_in) stays positive from 10 MHz to 10 GHz at every corner and code (least about 18-20 ohm, at 10 GHz), but at ff_cold, code 63, the tank rings at about 1.56 GHz with a 12.6 ns decay time constant with rf_in open (11.3 ns shorted; limit 10 ns): the lag RTAU with CPT, which returns part of the loss at the trimmed codes (R3-2, R3-13), leaves too little damping at the top code of the fast cold corner. Not fixed in that step: a smaller lag or a code-dependent one is the lever (R3-13 found RTAU 0.74 kohm ringing there, hence 0.18 kohm).
- Wake bench, settled start never set: `let wg_out = abs(wg_gdb) > $wg_tol` in window_gain.inc wrote a file named 1 (in a let line, > is a redirection), so every run read "past the run". Fix: the operator gt.
- Wake and power-up benches, tone as a PWL of its own points (R5-5's first plan): the settled power-up window read 0.20 dB under the AC gain at tt (0.11 dB with 32 points a period). Cause: ngspice takes a backward-Euler step after every breakpoint, which damps the high-Q tank. Fix: the tone is a B-source on a four-point PWL envelope a burst, and a bench-only pacer (a 5.49 GHz sine on the same envelope into 100 ohm and 1 pF, joined to nothing else) holds the step near 45 a period inside the bursts; outside them the step is at most 5 ns (wake) and 50 ns (power-up). Within 0.03 dB of AC.
- window_gain.inc's meas lines were read by signoff as figures (14 wg_m* lines a run). Fix: trapezoidal sums on vectors.
- Side decks run outside signoff (ngspice without signoff's .spiceinit, which sets ngbehavior=hsa) move the resonance at code 7 from 919.8 to 914.7 MHz (schematic, tt): the supply side decks above were run that way, so their figures are comparisons among themselves; the pads bench's are the row's.
- J1's n-well on its own filtered node (R5-3) is not free: the well swings about Cj / C_well of X's swing (107 fF against the 10 pF CWJ1, about 1 %), and J1's body effect turns that into a current into X, a conductance of the order of G_X itself. At ss_hot, schematic, code 23: gain 27.4 dB and bandwidth 82 MHz with the well on vdd, 25.9 dB and 99 MHz with it on the filtered node (every other filter shorted). With the well on the inductor's rail instead (no body effect from the rail, but its current joins the rail): 156 MHz at 40 ohm, 123 MHz at 20 ohm (extracted, ss_hot). Kept on its own node: it takes 293 mA/V of v(rf_in) off the supply for about 1.5 dB at ss_hot.
- The inductor's rail resistor against X's room (extracted core, ss_hot, trim bench): rail at about 0 / 20 / 40 ohm gave gain 23.6 / 22.6 / 21.2 dB and bandwidth 111 / 124 / 147 MHz (the tree before these filters: 24.8 dB, 98 MHz, code 45). Kept at 20 ohm so that the bandwidth stays inside the budget (50-130 MHz) and the locked row (150 MHz) keeps its margin; the supply row stays missed (signoff/pending).
- Proposal (built since, with the changes below) for the DC-node filter capacitors as MOS (side decks of the drawn-inductor work, each device at its node's DC level from a transient of the core at its trimmed code): CF1 (pg to the rail) as pfet_01v8_lvt, 38 fingers of 8.5 um, L 1 um, 1.93 pF at tt (5.5-6.3 fF/um^2 over the corners; pfet_01v8 gives only 2.6 fF/um^2 at that bias), about 560 um^2, sharing the mirror row's well; CF2 (n2f to vss) as nfet_01v8 15 x 8.5 um, L 2 um, 1.98 pF, about 360 um^2; CVC (vc to vss) nfet_01v8 28 x 8.5 um, L 1 um, 1.92 pF, about 375 um^2. About 1,300 um^2 against 3,100 um^2 of MIM (58 % less device area); the cell shrinks about 5 % with CVC alone and about a third with the left column gone and RF1/RF2 folded. Estimated series resistance (on-resistance over 12, not simulated: the kit's models carry none) about 20 ohm for CF1 against its 90 ohm at 915 MHz: its effect on J1's gate at RF needs a bench with an explicit resistor. An LVS fault with a wrong gate net on such a capacitor should be planted, since netgen may drop devices whose source and drain are tied.
- source_stability_tau, the lever (R4-5): the lag that RTAU sets with M2's gate capacitance C_g goes about as w RTAU C_g / (1 + (w RTAU CPT)^2), so a larger CPT takes more of it away at code 63 (1.3-1.7 GHz) than at the trimmed codes near 915 MHz, where a smaller RTAU takes it away about evenly. Attempt 1 (stability bench at ff_cold and trim bench at ss_hot, extracted core, each alone, with the cascode divider below): CPT 14 -> 17 um: tau 12.5 -> 9.34 ns (code 63, rf_in open, about 1.56 GHz; 8.6 ns shorted); ss_hot bandwidth 122.5 -> 128.5 MHz, gain at 915 MHz 23.2 -> 22.8 dB, code 46 -> 47. Attempt 2 (kept): CPT 19 um: tau 7.91 ns at ff_cold; ss_hot bandwidth 131.0 MHz, gain 22.6 dB, code 47. CPT 20 um does not fit the tau row (the layout's plan stops it: 'CPT reaches out of the core'). The cascode divider alone left tau at 12.5 ns.
- cg_margin at ss_hot, 64.9 mV (cg bench, extracted core; budget 100 mV): the CG's drain (0.42 V) sits under the cascode's gate by one Vgs, and the divider put that gate at 0.65 vdd, 1.11 V at ss_hot's 1.71 V, while the cascode itself kept 485 mV over its Vdsat. Attempt 1 (kept): the divider's top RCT 36 -> 28 um (about 29 kohm), the gate at 0.70 vdd: cg_margin 142 mV at ss_hot and 270 mV at tt (was 188), the cascode's own margin about 0.4 V at ss_hot; the CG's output resistance with the cascode 68 -> 109 kohm at ss_hot. ss_hot's bandwidth 124.0 -> 122.5 MHz and gain 22.6 -> 23.2 dB (trim bench, extracted core).
- CI's time: signoff's run of signoff/sontank.toml took about 45 minutes (2,726 s beside other work). Cause: the trim bench swept all 64 codes (64 resonances, about 10,600 AC points) in each of its 155 runs (30 mismatch samples and the nominal part at five corners), about 50 s a run against 9 s for the procedure, the trimmed response and codes 0, 32 and 63. Fix: the 64-code sweep is a bench of its own (benches/sweep.sp, row trim_best_code) on the nominal part at each corner; `make sweep-mismatch` runs it over the 30 samples at tt for the error budget's code steps. Every figure of the trim bench is unchanged at tt (code 25, 914.97 MHz, 28.96 dB, 72.3 MHz, 620.36 / 989.29 / 1282.3 MHz).
- The planted fault with trim bits 2 and 3 crossed escaped (clean-clone .ci/run after the CPT and divider changes): the procedure on the faulted transistors stopped at code 28 (939.4 MHz), where bits 2 and 3 are equal, so the model and the transistors agreed at every compared code (0, 28, 32, 63; worst 1.04 %). Cause: model_agreement compared the codes that the procedure and the extraction happen to use, and none had exactly one of the two bits set. Fix: the model bench compares each bit alone as well (codes 1, 2, 4, 8, 16): the faulted tree reads 7.55 % at code 8 and fails the row; the tree itself 1.04 % (code 0; codes 1-16 within 0.91 %), model bench at tt, extracted core.
- The DC-node filter capacitors as MOS (built): CF1 pfet_01v8_lvt 37 x 16 um, L 0.5 (gate pg, source, drain and n-well on the inductor's rail, as the MIM was); CF2 nfet_01v8 13 x 9.8 um, L 2 (n2f to vss); CVC nfet_01v8 23 x 9 um, L 1 (vc to vss). Capacitance at each node's DC level from a transient of the amplifier at its trimmed code (side decks, extracted core), tt / ss_hot / ss_cold / ff_hot / ff_cold: CF1 1.99 / 2.04 / 1.83 / 2.07 / 1.92 pF (Vsg 0.73 / 0.77 / 0.88 / 0.59 / 0.70 V), CF2 1.98 / 1.99 / 1.99 / 1.98 / 1.99 pF, CVC 1.67 pF at every corner, against 1.94 / 2.18 / 2.18 / 1.72 / 1.72 pF for the 31 x 31 um MIM. With RF1 and RF2 (98 / 112 / 105 / 90 / 84 kohm) the gate filters' corners are 0.81 / 0.69 / 0.83 / 0.86 / 0.98 MHz (CF1) and 0.81 / 0.71 / 0.76 / 0.89 / 0.95 MHz (CF2), against 0.83 / 0.65 / 0.69 / 1.03 / 1.10 MHz with the MIMs (DR-10). The drawing: the left capacitor column is gone, the MOS capacitors stand above CC in the right column (CF1's ring level with the mirror row's), RF1 and RF2 are each two 49 um segments in one guard ring (LVS merges them into the schematic's L 98). Active inductor 9,721 -> 7,452 um^2 (72.3 x 103.0 um), with the trim DAC 12,363 um^2 against the 13,000 budget; signoff run signoff/core.toml: SIGNOFF PASS, and netgen's report lists the three capacitors as devices of their own on both sides.
- CF1 at L 1 (38 x 8.5 um as proposed, or 23 x 14 um): its series resistance, which the kit's models leave out, is about 22 ohm (channel Ron 238 ohm at its bias over 12, gate poly fed from both bars, contacts) against 88 ohm of reactance at 915 MHz. Side deck (trim bench's deck, extracted core, tt, an explicit resistor in series with CF1's fingers): 22 ohm took g915 from 28.52 to 28.17 dB and widened the band from 77.1 to 80.5 MHz (50 ohm: 27.66 dB, 85.7 MHz). Cause: pg is J1's gate at RF; X's swing comes in through J1's Cgd, and what CF1 does not hold becomes J1 current into X, a loss. Fix: L 0.5, 37 fingers of 16 um (Ron 58 ohm): about 10 ohm (channel 5, poly 3.5, contacts 2). These series resistances are estimates: the channel's from the model's Ron at the bias, the gate poly's (about 48 ohm/sq) and the contacts' (about 152 ohm each) are typical figures not checked against the kit's documents. On the final layout (side decks, extracted core), 10 ohm on CF1 gives 28.21 dB and 80.0 MHz at tt (28.36 and 78.5 without), and with CVC's estimate (7 ohm, L 1, both gate bars fed) as well 28.37 dB, 78.5 MHz, f0 914.6 MHz at code 26; at ss_hot 22.22 dB, 136.8 MHz; noise 6.174 dB at tt (6.173 without); the ff_cold decay 8.60 ns (8.64 without). CF2's (about 18 ohm at L 2) sits on a node that carries no RF.
- First redraw, DRC (signoff run signoff/core.toml): capm.2b, CT's bottom plate 1.03 um above the via pad of RF2's guard-ring tap on the vss rail (the folded resistors' terminals now at their right ends, under CT); met3.2, CF1's pg verticals within 0.3 um of RF1's terminal verticals at the top tracks; capm.11, CC's capm 1.0 um from the lx vertical once the 31 um CVC no longer set the right column's offset. Fix: RF2's ring tapped at its left end, CF1's gate taps kept 1.2 um from RF1's verticals, the right column's offset keeps CC 1.34 um from the lx vertical.
- CVC at 1.92 pF (23 x 10.35 um): the decay at code 63, ff_cold, rf_in open (stability bench, extracted core) rose from 7.91 to 9.59 ns (limit 10). Cause: X's swing reaches vc through M3's Cgd and pg through J1's Cgd, and the current each returns is a loss at X that falls as the capacitor grows; the MIMs had 1.72 pF at ff (cap_low), the MOS capacitors about 1.92 pF there. Each MOS capacitor put back as a 31 x 31 um MIM in the extracted netlist (side decks): CVC alone 8.74 ns, CF1 alone 8.51 ns, all three 7.84 ns. CF1 and CF2 are held by DR-10; CVC only needs to be an AC ground: 17 fingers (1.42 pF) gave 7.70 ns at ff_cold and 22.09 dB, 138.9 MHz at ss_hot, 20 fingers (1.67 pF) 8.65 ns and 22.21 dB, 137.1 MHz, 23 fingers 9.59 ns and 22.46 dB, 133.2 MHz (trim bench at ss_hot, extracted core; codes 48, 48, 47). Kept: 1.67 pF, drawn as 23 fingers of 9 um.
- Figures of the final layout (signoff sim, one bench a corner, the core extracted), against the tree before it: trim tt code 26 / 26, f0 918.13 -> 915.85 MHz (the drawn caps moved the resonance at code 26 by -0.25 %; the trim absorbs it), g915 28.52 -> 28.36 dB, bandwidth 77.0 -> 78.5 MHz, codes 0 / 32 / 63 at 615.1 / 981.2 / 1272.9 -> 614.0 / 978.7 / 1269.1 MHz; trim ss_hot code 47 -> 48, g915 22.63 -> 22.21 dB, bandwidth 131.0 -> 137.1 MHz; noise tt 6.18 -> 6.17 dB; pads tt supply_swing 0.126 -> 0.116 (missed before and after), s11 -24.3 -> -24.1 dB; ai tt headroom at code 63 195.9 mV both, L at the trimmed code 29.6 -> 29.7 nH; ai ss_cold headroom at code 63 81.5 mV both; stability tt tau 5.20 -> 5.08 ns, ff_cold 7.91 -> 8.64 ns (Re Z_in at least 19.8 / 20.0 ohm, unchanged); cg tt margin 270 mV both; hold tt trim_hold 5.28 -> 5.54 % (missed before and after); wake tt 2.5 us both; powerup tt 0.012 -> 0.007 dB; step tt ring ratio 0.0017 both; trim tt over 30 mismatch samples: resonance_mismatch 0.614 -> 0.611 %, untrimmed_spread 3.90 -> 4.03 %, codes 18-32 -> 20-35.
- The bandwidth at ss_hot is past the architecture's budget (50-130 MHz), still inside the locked row (30-150 MHz): 124.0 MHz before these changes, 131.0 with CPT 19 x 19 um, 137.1 with the MOS filter capacitors (trim bench at ss_hot, extracted core). Cause: both take loss back from the tank's negative conductance (the lag at the trimmed codes; X's swing returned through M3's and J1's Cgd). Not mended: the budget trades against source_stability_tau at ff_cold (8.64 ns, limit 10), which CPT 17 x 17 um would leave at about 10 ns with the MOS capacitors; Q_L and the bandwidth are the gain steps' lever (R4-9), next.
- make mim-count failed with "Magic extracted no lone MIM": the make target passes a run folder relative to the project's root, and sontank/mimcount.py ran Magic inside that folder with the script's path still relative, so Magic found no script. Fix: the folder is made absolute first (tests/test_mimcount.py, a relative-folder case, which failed before the fix). Result on 9588add: f0 at code 26, tt 915.845 -> 916.18 MHz (+0.037 %) with the counts of C_T, CPT and Cc taken off.
