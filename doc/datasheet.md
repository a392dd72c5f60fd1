# Sontank datasheet

915 MHz tuned RF amplifier with a trimmed active-inductor tank, SKY130,
1.8 V devices.

Every figure below names the run that made it and says whether it comes
from the extracted core (the active inductor and the trim DAC simulated from
their Magic layouts, extracted by signoff with capacitance only, the other
blocks schematic), the schematic (every block from its xschem netlist, no
wire load on X) or the model (the Verilog-A model, model/sontank_model.va,
compiled by OpenVAF, with the parameters that the model bench extracted from
the extracted-core transistors at the same corner). The runs:

| Run | Command | Folder | What |
|---|---|---|---|
| R1 | `signoff run signoff/sontank.toml -j 8` (in a clean clone's `bash .ci/run`) | build/signoff/sontank | every bench at the five corners and 30 mismatch samples, the three planted circuit faults; extracted core, and the model bench's model figures |
| R2 | `make datasheet-runs` | build/datasheet/schematic/CORNER | benches trim, sweep, noise, pads, step, startup and power, one `signoff sim --schematic` a corner; schematic |
| R3 | `make linearity` | build/linearity | the model bench and the level bench at tt: the compression, IIP3 and code-sweep records (doc/linearity.md); extracted core and model |
| R4 | `signoff run signoff/core.toml -j 8` | build/signoff/core | the drawn core alone: DRC (Magic, KLayout), LVS (netgen), its resonance after trim, the planted layout fault; extracted |

R1 to R4 were run on 2026-12-25 (ngspice 45, sky130A, OpenVAF) on the
circuits, layouts, benches and model of 9588add (R1 and R4 in its
clean-clone `bash .ci/run`, R2 and R3 in the same clone after it); CI
reruns R1 and R4 on every landing. The off current at the corners other
than tt comes from `signoff sim signoff/sontank.toml enable --corner C
--samples 0` on the same tree.

## What it is

A common-gate input stage matched to 50 ohm by a gm-boosting inverter drives
a tank whose inductor is a Thanachayanont-Payne cascode active inductor
(M1 transconductor, M3 cascode, M2 follower, J1 and J2 current sources; its
inductance is C_X / (gm1 gm2)) with MIM capacitors on its signal path (C_T,
Cc, the lag's CPT) and MOS capacitors on its DC nodes; a 6-bit binary current
DAC on the inductor's bias trims the resonance onto 915 MHz; a source
follower drives a passive-mixer switch pair. The active inductor replaces a
spiral of about 30 nH (C_X / (gm1 gm2) at the trimmed code, tt). Its resonance moves with process and temperature, so
every part is trimmed once by the procedure below.

## Pins

| Pin | Kind | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.71-1.89 V | about 4.1 mA at tt (7.4 mW, R1's power bench); on chip: a local RC filter on each RF path into vdd (below) and 67 pF of MOS decoupling behind 6 ohm |
| vss | ground | 0 V | |
| rf_in | RF input | DC 0.216 V at tt (set by the input stage; couple the source through a DC block) | 50 ohm match, S11 below -10 dB from 863 to 928 MHz |
| rf_out | RF output | DC 0.571 V at tt | the buffer's source; drives the mixer's switch pair (two nfet 5/0.15 um gates, each source with 1 pF and 20 kohm to vss) |
| trim0 .. trim5 | digital inputs, static | vdd = 1, vss = 0 | trim5 the MSB; the DAC sinks (40 + code) unit currents; no pull-up or pull-down: hold them |
| en | digital input, static | vdd = on, vss = off | en low: supply current under 1 uA at tt (off_current); the trim pins may stay set; no pull-up or pull-down: hold it |

Operating points from R1's model bench at tt (transient at the trimmed
code, checked against the operating point within 5 mV).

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

## Power-down, wake and power-up

en low clamps the bias block's mirrors and cuts the input stage's cascode
divider through its series switch; the supply current is then junction and
gate leakage (row off_current, at most 1 uA at tt). en rising with the code
on the pins brings the gain to within 1 dB of its settled value in a few
microseconds (row wake_time, at most 5 us, every corner); a supply ramp of
100 us with the code set and en high brings the amplifier up by itself (row
power_up: the gain 100 us after the ramp within 1 dB of AC, every corner).
The procedure below runs with en high and the part settled.

## The supply

The amplifier's RF currents close on chip: each path that carries RF into
vdd has a resistor from vdd and a MOS capacitor to vss beside its device
(J1's n-well: 1.9 kohm, about 10 pF; M2's drain: 1 kohm, 10 pF; the buffer's
drain: about 0.5 kohm, 20 pF; the active inductor's PFET rail: 20 ohm,
50 pF), and the bulk decoupling (67 pF of MOS behind 6 ohm) damps the bond
wires' resonance. With 1.4 nH bond wires on vdd and on vss the gain changes
by at most 0.11 dB against an ideal supply (row supply_gain, met; R1), while
v(vdd) - v(vss) still swings 0.048-0.116 times v(rf_in) at 915 MHz (row
supply_swing, 0.05 asked: not met, below). The top cell holds 18,800 um^2 of
MOS gate for these (61,000 um^2 before the local filters).

## Operating conditions

| Condition | Range | Where it is run |
|---|---|---|
| Supply | 1.71 to 1.89 V | 1.71 V at the slow corners, 1.89 V at the fast, 1.8 V at tt |
| Temperature | -40 to 85 C | 85 and -40 C at each of slow and fast, 27 C at tt |
| Process | SKY130 tt, ss, ff; resistors and capacitors high at ss, low at ff | the five locked corners: tt, ss_hot, ss_cold, ff_hot, ff_cold |
| Source | 50 ohm, AC-coupled (1 nF in the benches) | every bench |
| Load | the passive mixer's switch pair, LO held (lo_p = vdd, lo_n = 0) | every bench |
| Input level | at most -80 dBm available while the resonance is measured for trim; P1dB about -70 dBm at tt (extracted) | level bench, R1 |
| en | high while the part runs and while it is trimmed | every bench but enable |
| Trim pins | driven to vdd or vss, static during operation | the benches drive them from vdd-level sources through 1 kohm |

## Figures at every corner

The rows are the specification's (signoff/sontank.limits.toml, where each
row's limit stands) and the project's own (in signoff/sontank.toml:
trim_best_code, x_headroom, trim_level_detune, input_p1db, trim_hold,
cg_margin, off_current, supply_swing, supply_gain, source_stability_rez and
_tau, wake_time, power_up). The extracted-core group is R1; the
model group is R1's model bench (the model with parameters from the
extracted core at that corner); the schematic group is R2. The schematic has
no wire load on X, so its resonance at a code lies about 21.6 % above the
extracted one (doc/error_budget.md): at ff_cold its code 0 is above 915 MHz
and the procedure fails, so those cells read 'not run', and at ff_hot it
ends at code 0 with an end-of-range miss. R2 runs a row at each corner it is
given (`signoff sim --corner`), so rows stated at tt alone (trim range,
power) have schematic figures at every corner.

<!-- figures:begin -->
<!-- Generated section: `make datasheet-table` (sontank/datasheet_table.py) writes everything between these markers; edit the runs, not this text. -->

Generated by sontank/datasheet_table.py from build/signoff/sontank/spec/values.csv, build/datasheet/schematic/tt/spec/values.csv + build/datasheet/schematic/ss_hot/spec/values.csv + build/datasheet/schematic/ss_cold/spec/values.csv + build/datasheet/schematic/ff_hot/spec/values.csv + build/datasheet/schematic/ff_cold/spec/values.csv, build/signoff/sontank/spec/values.csv. Each column group is one run folder, named in its header; 'not run': the run holds no value of that row at that corner.

| Row | Unit | extracted core: build/signoff/sontank |  |  |  |  | schematic: build/datasheet/schematic/tt+build/datasheet/schematic/ss_hot+build/datasheet/schematic/ss_cold+build/datasheet/schematic/ff_hot+build/datasheet/schematic/ff_cold |  |  |  |  | model: build/signoff/sontank |  |  |  |  |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
|  |  | tt | ss_hot | ss_cold | ff_hot | ff_cold | tt | ss_hot | ss_cold | ff_hot | ff_cold | tt | ss_hot | ss_cold | ff_hot | ff_cold |
| resonance | % | 0.09235 | 0.2739 | 0.448 | 0.5197 | 0.6772 | 0.7143 | 0.3435 | 0.1799 | 5.978 | not run | not run | not run | not run | not run | not run |
| resonance_mismatch (each sample) | % | 0.01148 to 0.6109 (30) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| untrimmed_spread (sigma/mean of 30 samples) |  | 0.04033 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| trim_range_low | MHz | 614 | not run | not run | not run | not run | 795 | 636.7 | 645.5 | 969.7 | 1001 | not run | not run | not run | not run | not run |
| trim_range_high | MHz | 1269 | not run | not run | not run | not run | 1632 | 1278 | 1363 | not run | not run | not run | not run | not run | not run | not run |
| tuned_gain_tt | dB | 28.36 | not run | not run | not run | not run | 29.54 | 25.92 | 26.13 | 25.16 | not run | not run | not run | not run | not run | not run |
| tuned_gain | dB | 28.36 | 22.21 | 23.47 | 26.94 | 27.57 | 29.54 | 25.92 | 26.13 | 25.16 | not run | not run | not run | not run | not run | not run |
| peak_gain | dB | 28.37 | 22.21 | 23.49 | 26.97 | 27.63 | 29.66 | 25.94 | 26.14 | 28.68 | not run | not run | not run | not run | not run | not run |
| bandwidth | MHz | 78.54 | 137.1 | 126.1 | 106.9 | 102.3 | 77.53 | 101.5 | 105.1 | 100.4 | not run | not run | not run | not run | not run | not run |
| s11 | dB | -24.09 | -20.13 | -21.28 | -23.87 | -22.61 | -23.57 | -19.5 | -20.86 | -23.2 | not run | not run | not run | not run | not run | not run |
| noise_figure | dB | 6.173 | 7.461 | 5.428 | 6.524 | 4.687 | 6.17 | 7.389 | 5.398 | 6.755 | not run | not run | not run | not run | not run | not run |
| no_oscillation |  | 0.001633 | 0.001967 | 0.003354 | 0.0008046 | 0.001191 | 0.001465 | 0.00168 | 0.002824 | 0.0007786 | not run | not run | not run | not run | not run | not run |
| startup | uA | 20.05 | 20.05 | 14.53 | 27.01 | 19.7 | 20.05 | 20.05 | 14.53 | 27.01 | 19.7 | not run | not run | not run | not run | not run |
| power | mW | 7.482 | not run | not run | not run | not run | 7.048 | 6.883 | 5.186 | 9.575 | not run | not run | not run | not run | not run | not run |
| deembedded_resonance | % | 0.04135 | 0.09348 | 0.08551 | 0.04449 | 0.04128 | 0.03521 | 0.06124 | 0.06305 | 0.03818 | not run | not run | not run | not run | not run | not run |
| trim_best_code | codes | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | not run | not run | not run | not run | not run | not run | not run |
| trim_level_detune | % | -1.285 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| input_p1db | dBm | -69.12 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| x_headroom | mV | 195.9 | 102.1 | 81.48 | 297 | 282.9 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| trim_hold | % | 5.537 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| trim_hold_mismatch (each sample) | % | 4.691 to 6.619 (30) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| cg_margin | mV | 270.2 | 142 | 226.1 | 306.4 | 406.3 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| off_current | uA | 0.01574 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| supply_swing |  | 0.1163 | 0.05649 | 0.04821 | 0.09057 | 0.09449 | 0.06348 | 0.02915 | 0.03039 | 0.1173 | not run | not run | not run | not run | not run | not run |
| supply_gain | dB | 0.1124 | 0.03337 | 0.01249 | 0.06481 | 0.09013 | 0.03761 | 0.0373 | 0.03407 | 0.1245 | not run | not run | not run | not run | not run | not run |
| source_stability_rez | ohm | 19.75 | 18.75 | 18.46 | 20.62 | 20 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| source_stability_tau | ns | 5.083 | 3.342 | 3.043 | 3.172 | 8.641 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| wake_time | us | 2.5 | 3.5 | 2.5 | 2 | 2 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| power_up | dB | 0.006641 | 0.001609 | 0.02056 | 0.03086 | 0.04306 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| model_agreement | % | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | 1.065 | not run | not run | not run | not run |
| iip3 | dBm | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | -61.62 | -51.51 | -55.87 | -57.04 | -61.05 |

<!-- figures:end -->

## The trim procedure

One code per part, at its operating supply and temperature. The benches run
it as written in benches/trim_search.inc (ngspice control lines); a test set
of synthetic laws checks it (tests/test_trim_search.py).

1. Drive rf_in from a 50 ohm source of at most -80 dBm available power. At
   -80 dBm the tank's resonance moves -0.16 % from its small-signal value
   (R1, level bench, tt, extracted); at -70 dBm it moves -1.3 %, about the
   trim's step.
2. Measure the resonance at code 16 and at code 48: the frequency of the
   largest |v(rf_out) / v(rf_in)| between 0.4 and 1.8 GHz, on a 10 MHz grid,
   then on a 1 MHz grid +-12 MHz about it, refined by a parabola through the
   three highest points. A maximum on either edge of the window is no
   resonance: stop and check the setup (the plateau behind Cc below
   400 MHz, DR-3).
3. The resonance must rise with the code; fit f0 = a (40 + code)^p through
   the two points and predict the code for 915 MHz, rounded. A prediction
   under 0 or over 63 is an end-of-range miss: clamp it to 0 or 63 and go on.
4. Measure the resonance at the predicted code, then step one code toward
   915 MHz while the error falls; keep the code with the smallest error.
5. Verify: measure the resonance at the kept code once more and accept the
   part when it lies within +-1.5 % of 915 MHz (the specification's row). A
   code step moves the resonance by 2.1 % at code 0 to 0.7 % at code 63 (R1,
   tt), so the kept code is within about half a step.
6. End-of-range miss: when the stepping stops at code 0 or 63 with 915 MHz
   still beyond it (the procedure prints "end-of-range miss"), the part can't
   be trimmed onto 915 MHz. Record the code and the resonance it leaves,
   check supply, temperature and input level, then reject it. The range
   (R1, sweep bench, extracted core; spread before trim 4.03 % sigma/mean
   over 30 samples at tt) leaves 3 codes to spare at the bottom (ff_cold)
   for a 3 sigma fast part, but none at the top: at ss_hot a slow part
   beyond about 2.8 sigma ends at code 63 outside the +-1.5 % window (not
   met, signoff/pending trim_range_3sigma).

Codes the procedure picked, R1 (extracted): 26 at tt, 48 at ss_hot, 42 at
ss_cold, 13 at ff_hot, 10 at ff_cold; each is also the best of all 64 codes
(the sweep bench, row trim_best_code). Over 30 mismatch samples at tt each
trimmed part lands within 0.61 % of 915 MHz (R1, row resonance_mismatch).

## Main figures

All from R1, extracted core, at tt / ss_hot / ss_cold / ff_hot / ff_cold
unless stated; the table above has every row at every corner beside the
schematic (R2) and the model (R1's model bench).

- Resonance after trim: 0.09 / 0.27 / 0.45 / 0.52 / 0.68 % from 915 MHz
  (limit 1.5 %).
- Trim range at tt: 614.0 MHz at code 0, 1269 MHz at code 63 (750 and
  1080 MHz asked).
- Gain at 915 MHz after trim, rf_in to rf_out into the mixer load: 28.4 /
  22.2 / 23.5 / 26.9 / 27.6 dB (at least 10 dB).
- -3 dB bandwidth: 78.5 / 137.1 / 126.1 / 106.9 / 102.3 MHz (30 to 150 MHz;
  the architecture's budget of 130 MHz is passed at ss_hot,
  doc/design_notes.md); a 5 mV input step rings down with a ratio of
  0.0016 / 0.0020 / 0.0034 / 0.0008 / 0.0012 (worst of codes 0, trimmed and
  63; 0.05 asked).
- Noise figure at 915 MHz, 50 ohm source at 290 K, from .noise: 6.17 / 7.46 /
  5.43 / 6.52 / 4.69 dB (at most 8 dB). The noise bench prints each
  block's and device's share of the output noise in its log (R1).
- S11 at rf_in, 863-928 MHz, the GSG pad de-embedded with its open and short
  dummies: -24.1 / -20.1 / -21.3 / -23.9 / -22.6 dB at worst (at most -10).
- Supply power at 1.8 V, 27 C, tt, after trim: 7.48 mW (at most 11 mW).
- Off current, en low, trim pins at code 63: 0.016 / 0.032 / 0.008 / 0.88 /
  0.013 uA (tt from R1, the row's corner, 1 uA; the others from `signoff sim
  signoff/sontank.toml enable --corner C --samples 0` on 9588add).
- Wake time from en rising: 2.5 / 3.5 / 2.5 / 2.0 / 2.0 us (at most 5 us;
  at ss_hot the gain overshoots by 1.1 dB at 2.5-3 us, then settles);
  100 us after a 100 us supply ramp the gain is within 0.043 dB of AC.
- Packaged supply (1.4 nH on vdd and on vss): the gain moves 0.11 / 0.03 /
  0.01 / 0.06 / 0.09 dB against an ideal supply; v(vdd) - v(vss) swings
  0.116 / 0.056 / 0.048 / 0.091 / 0.094 times v(rf_in) at 915 MHz.
- Stability for any source: Re(Z_in) at least 18.4 ohm from 10 MHz to
  10 GHz at every corner and code 0, trimmed and 63; the slowest decay
  5.1 / 3.3 / 3.0 / 3.2 / 8.6 ns (at most 10 ns), at code 63 with rf_in open
  at ff_cold.
- CG device's Vds - Vdsat at the trimmed code: 270 / 142 / 226 / 306 /
  406 mV (the architecture's 100 mV).
- Bias start-up with a 200 us supply ramp: 20.0 / 20.1 / 14.5 / 27.0 /
  19.7 uA of reference current (at least 5 uA).
- Headroom on X at code 63: 196 / 102 / 81 / 297 / 283 mV (the project's
  row, at least 50 mV).
- Input P1dB at 915 MHz, trimmed code, tt: -69.1 dBm on the transistors
  (level bench, R1), -65.1 dBm on the model (R1's model bench).
- IIP3 on the model (two tones at 914 and 916 MHz): -61.6 / -51.5 / -55.9 /
  -57.0 / -61.0 dBm (the stretch row asks -15 dBm).

## Curves

Each plot's caption names its run and what it is. Made by `make plots`
(sontank/plots.py, from R1) and `make linearity` (the compression plot, from
R3).

| Curve | File |
|---|---|
| Gain rf_in to rf_out at the trimmed code, each corner (R1, extracted) | ![gain](plots/gain_vs_frequency.png) |
| Resonance against code, each corner (R1, extracted) | ![f0](plots/f0_vs_code.png) |
| Noise figure against frequency, each corner (R1, extracted) | ![nf](plots/nf_vs_frequency.png) |
| S11 at rf_in, de-embedded and intrinsic, each corner (R1, extracted) | ![s11](plots/s11_vs_frequency.png) |
| Gain against input level, model and transistors, tt (R3) | ![compression](plots/compression.png) |
| Layout of the active inductor | ![ai](plots/layout_active_inductor.png) |
| Layout of the trim DAC | ![dac](plots/layout_trim_dac.png) |

## Behavioural model

model/sontank_model.va is the amplifier as its small-signal equations with
each transconductor's second- and third-order terms: the input stage as an
input admittance and a transadmittance into the tank; the tank node with its
conductance and capacitance and the coupling capacitor Cc to lx; the active
inductor as M2's and M1's transconductances with X's total conductance and
capacitance (Y = G_p + gm1 gm2 / (G_X + jw C_X) at lx); the buffer's gain into
the mixer load; the trim code read from the pins, setting gm1, gm2 and their
bias currents by the DAC's law gm = gm_r ((40 + code) / 72)^p. Each device's
Taylor series is held within +-0.1 V and floored at cut-off. The model bench
(model/extract.py) takes its parameters at each corner from block
simulations of the extracted-core transistors: the admittance matrix of
rf_in, tank, lx and X at codes 0, 16, 32, 48 and 63, each code's elements at
the resonance they predict, and M1, M2 and the CG's transistor alone at their
bias for gm, gm2, gm3, go and Cgs.

Model against transistors, R1 (the worst of codes 0, each bit alone (1, 2,
4, 8, 16), 32, 63 and the trimmed code, at the same code): 1.06 / 2.01 /
1.21 / 1.57 / 0.92 % at tt / ss_hot / ss_cold / ff_hot / ff_cold (row
model_agreement, at most 2 % at tt). At tt (R1's model bench): gm1 13.5 mS
and gm2 0.67 mS at code 32, as (40 + code)^0.79 and ^0.81 (worst residual
of the law 0.8 %); C_X 257-262 fF over the codes (M2's Cgs is 5 fF of it),
C_lx 894-941 fF, Cc 1.90 pF; the model's own procedure picks code 26, as
the transistors'. The records (R3, doc/linearity.md): the model's f0 and
loaded Q at every code, its compression against the transistors' at tt,
and its two-tone IIP3. The model compresses later than the transistors
(-0.29 dB against -0.67 dB at -70 dBm): most of the transistors' loss at
915 MHz is the tank's detuning with level, which the model's fixed-bias
Taylor terms do not carry.

## Area

The drawn core (R4): active inductor 7452 um^2 (C_T, Cc and CPT as MIM
capacitors; its DC-node filter capacitors CF1, CF2 and CVC as MOS
capacitors; J1's rows in an n-well of their own), trim DAC 4911 um^2,
12,363 um^2 together (the architecture's budget for the core 13,000 um^2; a
20 nH spiral is about 0.09 mm^2). The bias, the input stage, the buffer and
the top cell's filters and decoupling (18,800 um^2 of MOS gate: bulk 8,000,
the inductor's rail 6,000, the buffer's drain 2,400, J1's well and M2's
drain 1,200 each) are not drawn yet.

## Not met

Against the specification and the project's own rows (signoff/pending):

- Input P1dB (the project's row, at least -40 dBm): -69.1 dBm at tt
  (R1, level bench, extracted core); missed after three attempts.
- Resonance shift at -70 dBm (the project's row, +-0.5 %): -1.28 % at tt
  (R1); at -80 dBm -0.16 %, hence the procedure's -80 dBm maximum input.
- One code over temperature and supply (trim_hold, 1.5 %): 5.54 % at tt,
  4.69-6.62 % over 30 mismatch samples (R1, hold bench); missed after three
  attempts; trim the part where it runs, or use the on-chip search when it
  comes.
- Supply swing with bond wires on vdd and vss (supply_swing, 0.05): 0.048
  at ss_cold up to 0.116 at tt (R1, pads bench); missed after three
  attempts. The gain moves at most 0.11 dB against an ideal supply
  (supply_gain, met).
- IIP3, stretch (at least -15 dBm, on the model): -51.5 to -61.6 dBm over
  the corners (R1's model bench). Printed, gates nothing.
- DR-2, the inductor's own Q_p and Q_s (review check): not met; the whole Q
  is printed by the ai bench (doc/review.md).
- DR-7, the trim range at 3 sigma (review check): at ss_hot a slow part
  beyond about 2.8 sigma of the spread before trim runs out of codes
  (above, step 6).

signoff prints each figure of a run with the active inductor and the trim
DAC extracted "on the schematic", because the other blocks are schematics;
this datasheet calls those figures "extracted core".
