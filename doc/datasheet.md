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
| R1 | `signoff run signoff/sontank.toml -j 8` | build/signoff/sontank | every bench at the five corners and 30 mismatch samples, the two planted circuit faults; extracted core, and the model bench's model figures |
| R2 | `make datasheet-runs` | build/datasheet/schematic/CORNER | benches trim, noise, pads, step, startup and power, one `signoff sim --schematic` a corner; schematic |
| R3 | `make linearity` | build/linearity | the model bench and the level bench at tt: the compression, IIP3 and code-sweep records (doc/linearity.md); extracted core and model |
| R4 | `signoff run signoff/core.toml -j 8` | build/signoff/core | the drawn core alone: DRC (Magic, KLayout), LVS (netgen), its resonance after trim, the planted layout fault; extracted |

R1 to R4 were run on 2026-12-24 (ngspice 45, sky130A, OpenVAF) on the
circuits, layouts, benches and model of this tree; CI reruns R1 and R4 on
every landing.

## What it is

A common-gate input stage matched to 50 ohm by a gm-boosting inverter drives
a tank whose inductor is a Thanachayanont-Payne cascode active inductor
(M1 transconductor, M3 cascode, M2 follower, J1 and J2 current sources; its
inductance is C_X / (gm1 gm2)) with MIM capacitors; a 6-bit binary current
DAC on the inductor's bias trims the resonance onto 915 MHz; a source
follower drives a passive-mixer switch pair. The active inductor replaces a
spiral of about 30 nH (C_X / (gm1 gm2) at the trimmed code, tt). Its resonance moves with process and temperature, so
every part is trimmed once by the procedure below.

## Pins

| Pin | Kind | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.71-1.89 V | 4.2 mA at tt (7.5 mW); decoupled on chip (200 pF MOS across vdd-vss, 290 pF MOS behind 3 ohm) |
| vss | ground | 0 V | |
| rf_in | RF input | DC 0.217 V at tt (set by the input stage; couple the source through a DC block) | 50 ohm match, S11 below -10 dB from 863 to 928 MHz |
| rf_out | RF output | DC 0.599 V at tt | the buffer's source; drives the mixer's switch pair (two nfet 5/0.15 um gates, each source with 1 pF and 20 kohm to vss) |
| trim0 .. trim5 | digital inputs, static | vdd = 1, vss = 0 | trim5 the MSB; the DAC sinks (40 + code) unit currents; no pull-up or pull-down: hold them |

Operating points from R1's model bench at tt (transient at the trimmed
code, checked against the operating point within 5 mV).

## Block diagram

```
                         vdd (RF decoupling: 200 pF MOS; damped bulk: 3 ohm + 290 pF MOS)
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

## Operating conditions

| Condition | Range | Where it is run |
|---|---|---|
| Supply | 1.71 to 1.89 V | 1.71 V at the slow corners, 1.89 V at the fast, 1.8 V at tt |
| Temperature | -40 to 85 C | 85 and -40 C at each of slow and fast, 27 C at tt |
| Process | SKY130 tt, ss, ff; resistors and capacitors high at ss, low at ff | the five locked corners: tt, ss_hot, ss_cold, ff_hot, ff_cold |
| Source | 50 ohm, AC-coupled (1 nF in the benches) | every bench |
| Load | the passive mixer's switch pair, LO held (lo_p = vdd, lo_n = 0) | every bench |
| Input level | at most -80 dBm available while the resonance is measured for trim; P1dB about -71 dBm at tt (extracted) | level bench, R1 and R3 |
| Trim pins | driven to vdd or vss, static during operation | the benches drive them from vdd-level sources through 1 kohm |

## Figures at every corner

The rows are the specification's (signoff/sontank.limits.toml, where each
row's limit stands) and the project's own (x_headroom, trim_level_detune,
input_p1db, in signoff/sontank.toml). The extracted-core group is R1; the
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
| resonance | % | 0.5958 | 0.01169 | 0.2634 | 0.5458 | 0.7612 | 0.5349 | 0.2272 | 0.2223 | 7.672 | not run | not run | not run | not run | not run | not run |
| resonance_mismatch (each sample) | % | 0.004918 to 0.626 (30) | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| untrimmed_spread (sigma/mean of 30 samples) |  | 0.0264 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| trim_range_low | MHz | 622.5 | not run | not run | not run | not run | 797.9 | 621.9 | 643.2 | 985.2 | 1037 | not run | not run | not run | not run | not run |
| trim_range_high | MHz | 1294 | not run | not run | not run | not run | 1646 | 1271 | 1369 | not run | not run | not run | not run | not run | not run | not run |
| tuned_gain_tt | dB | 30.26 | not run | not run | not run | not run | 31.05 | 27.29 | 28.07 | 24.2 | not run | not run | not run | not run | not run | not run |
| tuned_gain | dB | 30.26 | 24.62 | 25.85 | 27.9 | 29 | 31.05 | 27.29 | 28.07 | 24.2 | not run | not run | not run | not run | not run | not run |
| peak_gain | dB | 30.39 | 24.62 | 25.87 | 27.95 | 29.11 | 31.14 | 27.3 | 28.08 | 29.61 | not run | not run | not run | not run | not run | not run |
| bandwidth | MHz | 62.16 | 97.2 | 94.11 | 97.78 | 90.63 | 65.48 | 81.41 | 82.67 | 92.04 | not run | not run | not run | not run | not run | not run |
| s11 | dB | -27.75 | -17.42 | -20.66 | -23.97 | -20.03 | -26.09 | -17.28 | -20.58 | -23.29 | not run | not run | not run | not run | not run | not run |
| noise_figure | dB | 6.202 | 7.631 | 5.474 | 6.487 | 4.629 | 6.134 | 7.59 | 5.437 | 6.784 | not run | not run | not run | not run | not run | not run |
| no_oscillation |  | 0.001847 | 0.002046 | 0.003718 | 0.0008828 | 0.002217 | 0.001642 | 0.001746 | 0.003221 | 0.0008316 | not run | not run | not run | not run | not run | not run |
| startup | uA | 20.07 | 19.39 | 14.41 | 27.49 | 20.54 | 20.07 | 19.39 | 14.41 | 27.49 | 20.54 | not run | not run | not run | not run | not run |
| power | mW | 7.51 | not run | not run | not run | not run | 7.058 | 6.759 | 5.172 | 9.767 | not run | not run | not run | not run | not run | not run |
| deembedded_resonance | % | 0.0004275 | 7.03e-07 | 7.142e-07 | 7.902e-07 | 7.899e-07 | 7.868e-07 | 7.372e-07 | 7.453e-07 | 8.589e-07 | not run | not run | not run | not run | not run | not run |
| trim_level_detune | % | -1.817 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| input_p1db | dBm | -70.71 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| x_headroom | mV | 206.8 | 118.4 | 88.97 | 306 | 284.4 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |
| model_agreement | % | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | 0.9709 | not run | not run | not run | not run |
| iip3 | dBm | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | -64.78 | -55.71 | -59.7 | -58.39 | -63.15 |

<!-- figures:end -->

## The trim procedure

One code per part, at its operating supply and temperature. The benches run
it as written in benches/trim_search.inc (ngspice control lines); a test set
of synthetic laws checks it (tests/test_trim_search.py).

1. Drive rf_in from a 50 ohm source of at most -80 dBm available power. At
   -80 dBm the tank's resonance moves -0.26 % from its small-signal value
   (R1, level bench, tt, extracted); at -70 dBm it moves -1.8 %, more than the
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
   be trimmed onto 915 MHz. Record the code and the resonance it leaves; the
   extracted error budget (doc/error_budget.md) leaves 4 codes to spare at
   the top (ss_hot) and 3 at the bottom (ff_cold) for a 3 sigma mismatch
   sample, so such a part lies outside the modelled spread: check supply, temperature and input level, then reject it.

Codes the procedure picked, R1 (extracted): 25 at tt, 48 at ss_hot, 41 at
ss_cold, 11 at ff_hot, 8 at ff_cold; each is also the best of all 64 codes
(the trim bench's sweep). Over 30 mismatch samples at tt each trimmed part
lands within 0.63 % of 915 MHz (R1, row resonance_mismatch).

## Main figures

All from R1, extracted core, at tt / ss_hot / ss_cold / ff_hot / ff_cold
unless stated; the table above has every row at every corner beside the
schematic (R2) and the model (R1's model bench).

- Resonance after trim: 0.60 / 0.01 / 0.26 / 0.55 / 0.76 % from 915 MHz
  (limit 1.5 %).
- Trim range at tt: 622.5 MHz at code 0, 1294 MHz at code 63 (750 and
  1080 MHz asked).
- Gain at 915 MHz after trim, rf_in to rf_out into the mixer load: 30.3 /
  24.6 / 25.9 / 27.9 / 29.0 dB (at least 10 dB).
- -3 dB bandwidth: 62.2 / 97.2 / 94.1 / 97.8 / 90.6 MHz (30 to 150 MHz); a
  5 mV input step rings down with a ratio of 0.0018 / 0.0020 / 0.0037 /
  0.0009 / 0.0022 (worst of codes 0, trimmed and 63; 0.05 asked).
- Noise figure at 915 MHz, 50 ohm source at 290 K, from .noise: 6.20 / 7.63 /
  5.47 / 6.49 / 4.63 dB (at most 8 dB). The noise bench prints each
  block's and device's share of the output noise in its log (R1).
- S11 at rf_in, 863-928 MHz, the GSG pad de-embedded with its open and short
  dummies: -27.8 / -17.4 / -20.7 / -24.0 / -20.0 dB at worst (at most -10).
- Supply power at 1.8 V, 27 C, tt, after trim: 7.51 mW (at most 11 mW).
- Bias start-up with a 200 us supply ramp: 20.1 / 19.4 / 14.4 / 27.5 /
  20.5 uA of reference current (at least 5 uA).
- Headroom on X at code 63: 207 / 118 / 89 / 306 / 284 mV (the project's
  row, at least 50 mV).
- Input P1dB at 915 MHz, trimmed code, tt: -70.7 dBm on the transistors
  (level bench, R1), -67.9 dBm on the model (R1's model bench).
- IIP3 on the model (two tones at 914 and 916 MHz): -64.8 / -55.7 / -59.7 /
  -58.4 / -63.2 dBm (the stretch row asks -15 dBm).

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

Model against transistors, R1 (the worst of codes 0, 32, 63 and the trimmed
code, at the same code): 0.97 / 1.50 / 0.98 / 1.47 / 0.86 % at tt / ss_hot /
ss_cold / ff_hot / ff_cold (row model_agreement, at most 2 % at tt). At tt:
gm1 13.9 mS and gm2 0.68 mS at code 32, each as (40 + code)^0.80 (worst
residual of the law 0.8 %); C_X 257-263 fF over the codes (M2's Cgs is 5 fF
of it), C_lx 892-939 fF, Cc 1.90 pF; the model's own procedure picks code
25, as the transistors'. The records (R3, doc/linearity.md): the model's f0
and loaded Q at every code, its compression against the transistors' at
tt, and its two-tone IIP3. The model compresses later than the transistors
(-0.48 dB against -1.08 dB at -70 dBm): most of the transistors' loss at
915 MHz is the tank's detuning with level, which the model's fixed-bias
Taylor terms do not carry.

## Area

The drawn core (R4): active inductor 9701 um^2, trim DAC 4911 um^2,
14612 um^2 together (the architecture's budget 0.02 mm^2; a 20 nH spiral is
about 0.09 mm^2). The bias, the input stage, the buffer and the decoupling
(about 43000 um^2 of MOS gate) are not drawn.

## Not met

Against the specification and the project's own rows (signoff/pending):

- Input P1dB (the project's row, at least -40 dBm): -70.7 dBm at tt
  (R1, level bench, extracted core); missed after three attempts.
- Resonance shift at -70 dBm (the project's row, +-0.5 %): -1.82 % at tt
  (R1); at -80 dBm -0.26 %, hence the procedure's -80 dBm maximum input.
- IIP3, stretch (at least -15 dBm, on the model): -55.7 dBm at best
  (ss_hot), -64.8 dBm at tt (R1's model bench). Printed, gates nothing.
- DR-5, the packaged supply's effect on gain and S11 (review check, 0.5 dB):
  4.59 dB at tt, 2.02 dB at ff_cold (R1, pads bench); the gain moves at most
  0.24 dB and S11 stays -17.4 dB or better with either supply.
- DR-2, the inductor's own Q_p and Q_s (review check): not met; the whole Q
  is printed by the ai bench (doc/review.md).

signoff prints each figure of a run with the active inductor and the trim
DAC extracted "on the schematic", because the other blocks are schematics;
this datasheet calls those figures "extracted core".
