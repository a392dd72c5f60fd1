# Sontank

Sontank is a 915 MHz tuned RF amplifier IP on SKY130 (1.8 V devices) for a
sub-GHz receiver. A common-gate input matches 50 ohm; its tank's inductor is
a Thanachayanont-Payne cascode active inductor with a MIM capacitor, in place
of a spiral; a 6-bit current DAC trims the resonance onto 915 MHz against
process, supply, temperature and mismatch; a source follower drives a
passive-mixer load. Trim is the design problem: the active inductor's
inductance is C_X / (gm1 gm2), and both transconductances drift.

This is the product circuit's first part: every block as transistors
(xschem schematics); the active inductor and the trim DAC are drawn in Magic
Tcl (layout/) and every bench simulates them extracted from their layouts.
The bias, the common gate, the buffer, the top-level routes and the supply
filters are schematics, the routes with estimated wire loads. A pin en
powers the amplifier down; the RF currents that reach the supply close on
chip through local filters (below). A Verilog-A model
(model/sontank_model.va, compiled by OpenVAF) takes its parameters from
block simulations at each corner and carries the code sweep, compression
and IIP3 records. The datasheet is doc/datasheet.md.

## Block diagram

```
                         vdd (local RC filters per RF path; damped bulk: 6 ohm + 67 pF MOS)
                          |
 rf_in --> [cg_input] --tank--||-- lx <--> [active_inductor]  M1 M3 M2 J1 J2, C_T,
           booster MB -> CG gate   Cc  |              ^        RTAU || CPT to M2's gate
           CG + cascode, R_B, R_D      |              | ibias = (40 + code) I_u
                                       +--> [buffer] --> rf_out --> mixer load
                                            follower,              (2 nfet switches,
                                            Cb from lx             1 pF, 20 kohm)
 [bias] beta multiplier --> ib_cg, ib_dac, ib_buf, ib_bst
 [trim_dac] 6-bit binary, 40 base units  <-- trim0..trim5 (trim5 the MSB)
```

One block a file in xschem/: bias, cg_input, active_inductor, trim_dac,
buffer, mixer_load and the top sontank (ports vdd vss rf_in rf_out
trim0..trim5 en). Each device carries a comment giving the reason for its size.

Power-down: en high runs the amplifier; en low clamps the bias mirrors, cuts
the cascode divider through its series switch and leaves the supply current
under 1 uA (row off_current); the trim pins may stay set. en rising with the
code set wakes the amplifier to within 1 dB of its gain in a few us (row
wake_time), and a supply ramp with en high and the code set brings it up
without help (row power_up).

The supply: X swings hundreds of times v(rf_in), and M2, the buffer and the
input stage draw RF current, so each path that carries RF into vdd has a
local filter in the top cell, a resistor from vdd with a MOS capacitor to
vss beside it: J1's n-well (pin vwj1 of the active inductor, 1.9 kohm, no DC),
M2's drain (vdm2, 1 kohm), the buffer follower's drain (vdf, about 0.5 kohm)
and the active inductor's PFET rail (vdd_ai, about 20 ohm, taken from X's
headroom). The bulk decoupling (8,000 um^2 of MOS gate behind about 6 ohm)
damps the bond wires' resonance. MOS gate in the top cell: 18,800 um^2 in
all (bulk 8,000, the inductor's rail 6,000, the buffer 2,400, J1's well and
M2's drain 1,200 each), against 61,000 um^2 before these filters.

## Results

Verdict of the last whole runs (2026-12-25, a clean clone of 9588add with
an empty HOME, `bash .ci/run`, 1,064 s in all on 8 cores):
`signoff run signoff/sontank.toml -j 8` ends `SIGNOFF OPEN` (23 of 28 rows
met; missed and listed in signoff/pending: trim_level_detune, input_p1db,
trim_hold, trim_hold_mismatch, supply_swing; the stretch row iip3 is
printed as missed and gates nothing; the three planted circuit faults
caught), and `signoff run signoff/core.toml` ends `SIGNOFF PASS` (both
planted layout faults caught). Not signed off: only `SIGNOFF PASS` is.

Extracted: that run, the active inductor and trim DAC from their layouts
(signoff's Magic extraction, capacitance only), the other blocks schematic,
ngspice 45, sky130A. Schematic: `make datasheet-runs` on the same tree
(every block from its xschem netlist, no wire on X; trim and noise shown
here). Corners: tt 1.8 V 27 C; ss 1.71 V with high R and C at 85 and -40 C;
ff 1.89 V with low R and C at 85 and -40 C. The model rows are the
Verilog-A model's, its parameters extracted by the model bench from the
extracted core at each corner in the same run; nothing else is from a
model. Each cell: extracted, or extracted / schematic. doc/datasheet.md has
every row at every corner from the runs named there.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| resonance after trim, % (code) | <= 1.5 | 0.09 (26) / 0.71 (8) | 0.27 (48) / 0.34 (23) | 0.45 (42) / 0.18 (21) | 0.52 (13) / 5.98 (0) | 0.68 (10) / no trim | met extracted; the schematic's code 0 is above 915 MHz at ff |
| trim range, code 0 / 63, MHz | <= 750 / >= 1080 | 614 / 1269 | | | | | met extracted (tt row) |
| own: procedure's code against the best of 64 | 0 | 0 | 0 | 0 | 0 | 0 | met extracted (sweep bench) |
| tuned gain at 915 MHz, dB | >= 10 | 28.4 / 29.5 | 22.2 / 25.9 | 23.5 / 26.1 | 26.9 / 25.2 | 27.6 / - | met |
| -3 dB bandwidth, MHz | 30-150 | 78.5 | 137.1 | 126.1 | 106.9 | 102.3 | met extracted (ss_hot past the architecture's 130 MHz budget) |
| noise figure at 915 MHz, dB | <= 8 | 6.17 / 6.17 | 7.46 / 7.39 | 5.43 / 5.40 | 6.52 / 6.76 | 4.69 / - | met |
| S11 863-928 MHz, de-embedded, dB | <= -10 | -24.1 | -20.1 | -21.3 | -23.9 | -22.6 | met extracted |
| ring ratio after a step (codes 0, trimmed, 63) | <= 0.05 | 0.0016 | 0.0020 | 0.0034 | 0.0008 | 0.0012 | met extracted |
| start-up current, uA | >= 5 | 20.0 | 20.1 | 14.5 | 27.0 | 19.7 | met |
| supply power, mW | <= 11 | 7.48 | | | | | met extracted (tt row) |
| model agreement, % | <= 2 (tt) | 1.06 | 2.01 | 1.21 | 1.57 | 0.92 | model, parameters from the extracted core |
| own: headroom on X at code 63, mV | >= 50 | 196 | 102 | 81 | 297 | 283 | met extracted |
| own: off current (en low), uA | <= 1 (tt) | 0.016 | 0.032 | 0.008 | 0.88 | 0.013 | met (tt row); the other corners from `signoff sim ... enable --corner C` |
| own: wake time (en rising), us | <= 5 | 2.5 | 3.5 | 2.5 | 2.0 | 2.0 | met extracted |
| own: power-up, gain against AC, dB | <= 1 | 0.007 | 0.002 | 0.021 | 0.031 | 0.043 | met extracted |
| own: supply gain change (wires on vdd and vss), dB | <= 0.5 | 0.11 | 0.03 | 0.01 | 0.06 | 0.09 | met extracted |
| own: supply swing v(vdd)-v(vss) / v(rf_in) | <= 0.05 | 0.116 | 0.056 | 0.048 | 0.091 | 0.094 | missed extracted (signoff/pending) |
| own: least Re(Z_in) 10 MHz-10 GHz, ohm | >= 0 | 19.8 | 18.7 | 18.5 | 20.6 | 20.0 | met extracted |
| own: slowest decay, rf_in open or shorted, ns | <= 10 | 5.1 | 3.3 | 3.0 | 3.2 | 8.6 | met extracted |
| own: CG Vds - Vdsat, mV | >= 100 | 270 | 142 | 226 | 306 | 406 | met extracted |
| own: one code over temperature and supply, % | <= 1.5 | 5.54 (-2.12 / +4.17 / -5.54 / -0.90) | | | | | missed (signoff/pending) |
| own: resonance shift at -70 dBm, % | +-0.5 | -1.28 (-0.16 at -80 dBm) | | | | | missed (signoff/pending) |
| own: input P1dB, dBm | >= -40 | -69.1 | | | | | missed (signoff/pending) |

The schematic's resonance at a code is 21.6 % above the extracted one
(doc/error_budget.md): the drawn X carries 98 fF that the schematic has no
estimate of, and the design is centred on the extracted core. The core
(signoff/core.toml) passes DRC in Magic and KLayout and LVS in netgen:
active inductor 7452 um^2 (its DC-node filter capacitors CF1, CF2 and CVC
drawn as MOS capacitors), trim DAC 4911 um^2, 12,363 um^2 together against
the architecture's 13,000 um^2 for the core (doc/plots/layout_active_inductor.png,
layout_trim_dac.png).

signoff/pending is the printed list of what is not met or not built yet.
doc/design_notes.md holds each design failure met, its cause and its fix,
and the attempts on noise and bandwidth; doc/review.md the review table
(DR-1 to DR-12, the second review's cases, R3-1 to R3-13, R4 and R5);
doc/error_budget.md the spread of the resonance and the trim it needs;
doc/crossings.md the second circuit's runs at the corners the locked list
does not hold;
doc/datasheet.md the IP's datasheet (pins, figures at every corner, the
trim procedure, curves); doc/linearity.md the model's compression, IIP3 and
code sweep against the transistors (generated by `make linearity`).

## Planted faults

Each is a patch in tests/faults/ that signoff applies to a copy of the
project, rebuilds and reruns; the row it names must then fail.

- tests/faults/startup_injector_gate_on_vss.patch (circuit, signoff/sontank.toml):
  the bias block's start-up injector gate typed as vss; row startup.
- tests/faults/dac_bits_2_3_crossed.patch (circuit, signoff/sontank.toml):
  the trim DAC's pins trim2 and trim3 crossed in the top schematic. The
  procedure still trims the transistors (to code 28 at tt, 939.4 MHz, where
  the two bits are equal and the crossing does not show), but the model
  bench compares the model, which takes the DAC's binary weights, with the
  transistors at each bit alone too: code 8 is 7.55 % off (`signoff sim
  signoff/sontank.toml model --corner tt` on the patched tree); row
  model_agreement, a figure of the model bench.
- tests/faults/cascode_switch_gate_on_en.patch (circuit, power-down,
  signoff/sontank.toml): the cascode divider's series switch gets en on its
  gate instead of en inverted, so the divider conducts with en low; row
  off_current.
- tests/faults/dac_trim1_on_trim0.patch (layout, signoff/core.toml): a
  slip in the layout's bit-to-line map sends trim1's switch gates to the
  trim0 track; LVS of trim_dac fails.
- tests/faults/ai_cvc_gate_on_n2.patch (layout, signoff/core.toml): the
  gate of CVC, the MOS capacitor on the cascode's gate vc, drawn up to the
  n2 track; vc and n2 are DC nodes, and LVS of active_inductor fails.

## The trim procedure (datasheet)

Run it with en high and the part settled. benches/trim_search.inc is the
procedure as ngspice control lines: measure
the resonance (peak of |v(rf_out)/v(rf_in)| in 0.4-1.8 GHz; a peak on the
window's edge is no resonance) at codes 16 and 48, fit f0 = a (40 + code)^p,
predict the code, step by one code while the error falls, clamp to 0..63 and
print an end-of-range miss. Measure the resonance with an input of -80 dBm
or less: the tank detunes with level (benches/level.sp at tt, extracted
core: -0.16 % of resonance at -80 dBm and -1.28 % at -70 dBm against
-100 dBm, in the run above). doc/datasheet.md gives the procedure step by step, with its
verification and what to do at an end-of-range miss.

## Tools it needs

- `signoff`, the project's sign-off command (installed on the machine; read
  `signoff help`). It runs every bench at every corner and holds each figure
  to the specification. Only its last line `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means what failed is all in signoff/pending.
- xschem, ngspice 45 (with OSDI), OpenVAF (the Verilog-A compiler), Magic,
  netgen and KLayout, the sky130A kit under `$PDK_ROOT`, GNU make,
  Python 3.11 with the packages of requirements.txt (scikit-rf, NumPy,
  matplotlib, pytest), grep and sed.

## Set up and run

On a fresh machine with the tools above:

```
python3 -m pip install -r requirements.txt
bash .ci/run
```

`.ci/run` builds the netlists from the schematics, draws the core (`make
layout`: layout/*.tcl to build/layout/*.gds), compiles the model (`make
model`: model/sontank_model.va to build/model/sontank_model.osdi), runs
`make test` (pytest: de-embedding, the noise, ring, power, level, window
gain and decay measurements, the trim procedure and peak finder on synthetic laws, the
model's extraction and linearity measurements, the datasheet's plots and
table) and then `signoff run` whole on signoff/sontank.toml and
signoff/core.toml. Outside CI: `make linearity` (the model bench and the
level bench at tt, written into doc/linearity.md), `make plots`,
`make datasheet-runs` and `make datasheet-table` (the datasheet's curves and
figure table, doc/datasheet.md), `make layout-plots` (the layout PNGs), and
the crossings/ configurations (doc/crossings.md, the second circuit's
runs; doc/error_budget.md),
`make sweep-mismatch` (the sweep bench, f0 at all 64 codes, over the 30
mismatch samples at tt; CI runs it on the nominal part at each corner) and
`make mim-count` (Magic's second count of each MIM, signoff/pending).
`make` builds the netlists and the model and runs the trim bench at tt.

## Layout of the repository

xschem/ schematics and xschemrc; layout/ Magic Tcl of the drawn core and
the plot script; model/ the Verilog-A model, its fixture and the model
bench (parameter extraction); crossings/ configurations of corners outside
the locked list; benches/ ngspice decks, the procedure and
the pads post script; sontank/ Python (de-embedding and one-port figures,
the model's extraction and linearity measurements, the datasheet's plots
and table);
tests/ (cases/ the project's test inputs); signoff/ the configuration, the
locked limits copy and the pending list; doc/ the one documentation
folder (notes and reviews).
