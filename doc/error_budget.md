# Frequency error budget

The spread of the tank's resonance before trim, its causes one at a time,
their sum, and the trim range and step that the spread asks of the DAC,
against the DAC as built. It measures what the first cut in architecture.md
("Frequency error budget" paragraph, DR-7) estimated.

## Status of these figures

The tables below come from runs of an earlier tree (the second circuit
with the drawn core, before the product circuit's supply filters, the
cascode divider's change, CPT 19 x 19 um and the inductor's MOS filter
capacitors) and were not rerun whole. In those runs the trim bench also
swept all 64 codes; that sweep is now the sweep bench (benches/sweep.sp):
nominal at every corner in CI, over the 30 samples at tt by `make
sweep-mismatch`. What has moved since, from the clean-clone `.ci/run` of
9588add (R1 of doc/datasheet.md, extracted core) and `make sweep-mismatch`
on the same tree:

- tt: code 0 / 32 / 63 at 614.0 / 978.7 / 1269.1 MHz, trimmed code 26;
  ss_hot: code 0 / 63 at 499.9 / 1016.5 MHz, trimmed code 48; ss_cold
  508.1 / 1082.1 MHz, code 42; ff_hot 735.0 / 1411.5 MHz, code 13;
  ff_cold 759.0 / 1571.5 MHz, code 10.
- Spread before trim (code 32, 30 samples at tt): 4.03 % sigma/mean
  (2.64 % in the runs below, 3.67 % with the two-segment R_S).
- Code steps over the 30 samples: every step positive, 0.62 to 2.17 %; a
  step differs from the mean of its two neighbours by up to 42 % (sample 5,
  code 31).
- 3 sigma (12.1 % with the spread above): a slow part at ss_hot needs
  1025.6 MHz on the nominal curve, above code 63, and ends 2.3 % low (the
  1.5 % window holds to about 2.8 sigma); a fast part at ff_cold needs
  804.4 MHz, code 3.0, so 3 codes to spare. The spare codes at 3 sigma in
  section 3 below (4 at the top, 3 at the bottom) no longer hold at the top
  (signoff/pending, trim_range_3sigma).

## How the figures were made

Every figure comes from the trim bench (benches/trim.sp), which runs the
datasheet's procedure (trim_search.inc) and then sweeps all 64 codes. The
figures used here are f_mid_mhz (resonance at code 32), f_lo_mhz (code 0),
f_hi_mhz (code 63), code (the procedure's choice), f0_mhz and f0_err_pct
(the trimmed resonance), and the bench's `trim_sweep: code N f0 F Hz` lines
in each run's run.log (the step between neighbouring codes).

- **extracted**: the default of `signoff sim`. The active inductor and the
  trim DAC are simulated from their layouts (build/layout/*.gds, extracted
  by signoff, capacitance only). bias, cg_input, buffer and mixer_load are
  schematics: signoff printed "Schematic of mixer_load, bias, cg_input,
  buffer" on every such run.
- **schematic**: `--schematic`. Every block is simulated from its xschem
  netlist (build/xschem).

Runs: ngspice 45, sky130A, signoff 1.6c, `--samples 0` (nominal, no
mismatch) unless a line says otherwise. The locked corners are those of
signoff/sontank.toml (tt, ss_hot, ss_cold, ff_hot, ff_cold). The corners that
move one cause alone and that the locked list does not hold are in
crossings/eb_corners.toml, which includes signoff/sontank.toml and adds
eb_ss_tx, eb_ff_tx (ss or ff transistors, typical R and C, 1.8 V, 27 C) and
eb_tt_rc_high, eb_tt_rc_low (tt transistors, R and C both high or both low,
1.8 V, 27 C; sky130 takes res and cap together). `signoff validate` accepted
it and `signoff sim` ran every entry. Supply and temperature alone are the
locked tt corner with `--at`.

| Run name | Command | Netlist |
|---|---|---|
| tt | `signoff sim signoff/sontank.toml trim --corner tt --samples 0 --out build/eb/tt` | extracted |
| tt_sch | `signoff sim signoff/sontank.toml trim --corner tt --schematic --samples 0 --out build/eb/tt_sch` | schematic |
| ss_hot, ss_cold, ff_hot, ff_cold | `signoff sim signoff/sontank.toml trim --corner NAME --samples 0 --out build/eb/NAME` | extracted |
| ss_tx, ff_tx | `signoff sim crossings/eb_corners.toml trim --corner eb_ss_tx` (eb_ff_tx) `--samples 0 --out build/eb/ss_tx` (ff_tx) | extracted |
| tt_rc_high, tt_rc_low | `signoff sim crossings/eb_corners.toml trim --corner eb_tt_rc_high` (eb_tt_rc_low) `--samples 0 --out build/eb/tt_rc_high` (tt_rc_low) | extracted |
| tt_v171, tt_v189 | `signoff sim signoff/sontank.toml trim --corner tt --at vdd=1.71` (vdd=1.89) `--samples 0 --out build/eb/tt_v171` (tt_v189) | extracted |
| tt_tm40, tt_t85 | `signoff sim signoff/sontank.toml trim --corner tt --at temp=-40` (temp=85) `--samples 0 --out build/eb/tt_tm40` (tt_t85) | extracted |
| tt_mc | `signoff sim signoff/sontank.toml trim --corner tt --samples 30 --out build/eb/tt_mc` | extracted, 30 fixed-seed mismatch samples |

Percentages below are against tt extracted at code 32, f_mid = 995.79 MHz,
unless a line says otherwise.

## 1. The parts, at code 32

| Cause | Run (corner) | Netlist | f_mid at code 32 (MHz) | Shift |
|---|---|---|---|---|
| reference | tt (tt) | extracted | 995.79 | - |
| transistors slow | ss_tx (eb_ss_tx) | extracted | 976.60 | -1.93 % |
| transistors fast | ff_tx (eb_ff_tx) | extracted | 1013.5 | +1.78 % |
| R and C high | tt_rc_high (eb_tt_rc_high) | extracted | 859.15 | -13.72 % |
| R and C low | tt_rc_low (eb_tt_rc_low) | extracted | 1185.2 | +19.02 % |
| supply 1.71 V | tt_v171 (tt, vdd=1.71) | extracted | 968.39 | -2.75 % |
| supply 1.89 V | tt_v189 (tt, vdd=1.89) | extracted | 1021.3 | +2.56 % |
| -40 C | tt_tm40 (tt, temp=-40) | extracted | 1016.4 | +2.07 % |
| 85 C | tt_t85 (tt, temp=85) | extracted | 952.51 | -4.35 % |
| mismatch, sigma/mean | tt_mc (tt, 30 samples) | extracted | mean 989.48, sigma 26.12, range 936.68 to 1030.4 | 2.640 % (3 sigma: +-7.92 %) |
| extraction | tt_sch against tt (tt) | schematic against extracted | 1270.7 against 995.79 | extracted is -21.63 % below schematic |

The mismatch figure is signoff's row untrimmed_spread, printed by the tt_mc
run as "0.02639553 (no limit) at tt, sigma/mean of 30 samples". In the same
30 samples f_lo has sigma/mean 3.06 % and f_hi 2.37 % (from their print
lines in each sample's run.log): mismatch scales the whole f0(code) curve,
so its 3 sigma is carried at both ends of the range below. It was run at tt
only; the corners below assume the same relative sigma.

Extraction is a shift, not a spread: every other figure here (and every
locked row) is already extracted, so it enters no sum below. It moves the
whole curve (code 0: 797.91 to 622.53 MHz, -21.98 %; code 63: 1646.0 to
1294.0 MHz, -21.38 %) and the trimmed code at tt from 7 (schematic, 910.11
MHz) to 25 (extracted, 920.45 MHz).

### Against the first cut (architecture.md, "Frequency error budget")

| Cause | First cut | Measured here |
|---|---|---|
| process with res/cap corners | about +-20 % | transistors -1.93 / +1.78 %, R and C -13.72 / +19.02 % |
| temperature | about +-8 % | -4.35 / +2.07 % |
| supply | about +-1 % | -2.75 / +2.56 % |
| mismatch | sigma <= 1 % | sigma 2.64 % |
| extraction | -3 to -8 % | -21.6 % |
| spread | 2.0:1 | 1.60:1 at the locked corners, 1.88:1 with 3 sigma mismatch (below) |

## 2. The total

### The locked corners at code 32 against the sum of their parts

Each locked corner is a combination of the parts above; the sums are
formed from the part shifts of its process, R and C, supply and temperature.

| Corner (run) | Netlist | f_mid (MHz) | Measured shift | Linear sum of parts | Product of parts |
|---|---|---|---|---|---|
| ss_hot (ss_hot) | extracted | 789.58 | -20.71 % | -22.75 % | -21.29 % |
| ss_cold (ss_cold) | extracted | 831.36 | -16.51 % | -16.33 % | -16.01 % |
| tt (tt) | extracted | 995.79 | 0 | 0 | 0 |
| ff_hot (ff_hot) | extracted | 1159.2 | +16.41 % | +19.02 % | +18.84 % |
| ff_cold (ff_cold) | extracted | 1265.5 | +27.09 % | +25.43 % | +26.81 % |

### The whole band

Low side: the parts that lower f0 (ss, R and C high, 1.71 V, 85 C); high
side: those that raise it (ff, R and C low, 1.89 V, -40 C). Mismatch is 3
sigma from tt_mc.

| Sum | Low | High | max f / min f |
|---|---|---|---|
| locked corners alone (ss_hot, ff_cold) | -20.71 % (789.58 MHz) | +27.09 % (1265.5 MHz) | 1.603 |
| locked corners + 3 sigma, added | -28.63 % (727.1 MHz) | +37.15 % (1365.7 MHz) | 1.878 |
| locked corners and 3 sigma, root-sum-square | -22.17 % (775.0 MHz) | +28.22 % (1276.8 MHz) | 1.647 |
| parts + 3 sigma, worst case (linear sum) | -30.67 % | +33.35 % | 1.923 |
| parts + 3 sigma, root-sum-square | -16.77 % | +20.94 % | 1.453 |
| parts alone, worst case (linear sum) | -22.75 % | +25.43 % | 1.624 |
| parts alone, root-sum-square | -14.78 % | +19.39 % | 1.401 |

### Trim range and step needed

- **Range.** To reach 915 MHz everywhere, the DAC must span the locked
  corners plus 3 sigma mismatch added: from 727.1 to 1365.7 MHz at code 32,
  a range of 1.88:1 (max f over min f). From code 32 it must raise f0 by
  915 / 727.1 = 1.259 (slowest case) and lower it by 1365.7 / 915 = 1.493
  (fastest case). Without the 3 sigma it is 1.60:1 (1.159 up, 1.383 down).
- **Step.** The resonance row allows +-1.5 % after trim. The procedure picks
  the nearest code, so its error is at most half a step: 3.0 % would meet
  the row with nothing else. The project's row trim_level_detune lets the
  procedure's measurement move f0 by up to +-0.5 %, which leaves +-1.0 %:
  a step of 2.0 % or less is needed. Keeping 0.25 % more in hand (for the
  resonance finder's 1 MHz grid and parabola) leaves a half step of 0.75 %:
  with that margin the step should be 1.5 % or less at the codes where
  corners and samples trim.

## 3. Against the DAC as built

| Corner (run) | Netlist | f_lo (MHz) | f_hi (MHz) | f_hi / f_lo | Trimmed code | f0 after trim (MHz) | f0_err_pct | Step code-1 to code / code to code+1 | Largest step, code-2 to code+2 | Codes to spare below / above |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (tt) | extracted | 622.53 | 1294.0 | 2.079 | 25 | 920.45 | 0.60 | 1.21 / 1.19 % | 1.24 % | 25 / 38 |
| ss_hot (ss_hot) | extracted | 492.71 | 1019.3 | 2.069 | 48 | 915.11 | 0.01 | 0.82 / 0.80 % | 0.83 % | 48 / 15 |
| ss_cold (ss_cold) | extracted | 510.34 | 1097.0 | 2.150 | 41 | 912.59 | 0.26 | 0.98 / 0.96 % | 0.99 % | 41 / 22 |
| ff_hot (ff_hot) | extracted | 755.63 | 1450.5 | 1.920 | 11 | 910.01 | 0.55 | 1.48 / 1.45 % | 1.52 % | 11 / 52 |
| ff_cold (ff_cold) | extracted | 795.20 | 1646.0 | 2.070 | 8 | 921.97 | 0.76 | 1.71 / 1.67 % | 1.75 % | 8 / 55 |
| tt, 30 samples (tt_mc) | extracted | 580.8 to 650.8 | 1224.2 to 1333.9 | 2.047 to 2.117 | 21 to 30 | 910.5 to 920.73 | 0.005 to 0.626 | at most 1.42 % | at most 1.42 % | 21 / 33 at the least |

Steps are (f(c+1) / f(c) - 1) from the `trim_sweep` lines of each run's
run.log; the nominal runs' steps fall smoothly from about 2.1 % at code 0
to about 0.6 to 0.7 % at code 63, as (40 + code)^p gives. In the 30 samples
every step is positive (no code lowers f0), the largest anywhere is 2.22 %,
and a single step differs from the mean of its two neighbours by up to 43 %
(sample 12): the unit mismatch is visible but stays under the 2.0 % need
near every trimmed code.

With 3 sigma mismatch at the end corners (code by log interpolation in the
sweep lines):
- ss_hot, a 3 sigma slow sample (f0 7.92 % low) needs the nominal curve at
  993.7 MHz: code 59.1, so 59, with 4 codes to spare above. In frequency:
  f_hi is 1019.3 MHz, 11.4 % above 915; 3 sigma low leaves 938.6 MHz,
  2.6 % above 915.
- ff_cold, a 3 sigma fast sample (7.92 % high) needs 847.9 MHz: code 3.3,
  so 3, with 3 codes to spare below. f_lo is 795.2 MHz; 3 sigma high gives
  858.2 MHz, 6.2 % below 915. The steps on either side of code 3 are 1.93
  and 1.88 %: under the 2.0 % need, over the 1.5 % margin.

## Reading

- The R and C corner is the largest part (-13.7 / +19.0 %), far over the
  transistors (+-1.9 %), supply (about +-2.7 %) and temperature (-4.4 /
  +2.1 %). Mismatch is next: 2.64 % sigma, 7.92 % at 3 sigma, against the
  first cut's 1 %.
- The locked corners follow the product of their parts to within 0.6 %
  (ss_hot -20.7 against -21.3 %, ff_cold +27.1 against +26.8 %, ss_cold
  -16.5 against -16.0 %); only ff_hot is 2.4 % short of it, so heat and the
  fast corner partly cancel. A root-sum-square of the parts (-14.8 / +19.4
  %) understates the corners: the parts are systematic and move together.
- The budget that the DAC must meet is the corners plus 3 sigma added:
  727 to 1366 MHz at code 32, 1.88:1. The DAC as built spans 1.92 to 2.15:1
  over the locked corners and 2.05 to 2.12:1 over the samples, and reaches
  915 MHz at every corner with a 3 sigma sample, with 4 codes to spare at
  the top (ss_hot) and 3 at the bottom (ff_cold). The spare is thin and
  lopsided in frequency: 2.6 % at the top, 6.2 % at the bottom, because the
  spread is centred on code 32 at tt (996 MHz) while the DAC's curve is
  not: from code 32 it lowers f0 by about 1.60 and raises it by about 1.30.
- The step meets the 2.0 % need at every trimmed code (at most 1.71 %,
  ff_cold), and the trimmed error at the corners is at most 0.76 %
  (ff_cold) and 0.63 % over the samples. The 1.5 % margin is kept at tt,
  ss_hot, ss_cold and ff_hot, not at ff_cold (1.67 and 1.71 %) or near code 0
  where a fast 3 sigma sample trims (about 1.9 to 2.0 %): the step there is
  set by B = 40 (about p / (40 + code)).
- Extraction lowers f0 by 21.6 % at tt, nearly three times the first cut's
  worst (-8 %). It is a shift already inside every extracted figure, so the
  spread above is not enlarged by it; it does move the tt trimmed code from
  7 to 25, and a schematic-only run no longer predicts the trimmed code.
- Not measured here: mismatch at the ss and ff corners (only tt has
  samples), and any extraction beyond capacitance (signoff extracts C only,
  Magic no inductance), so wire resistance and inductance on X and lx are
  not in these figures.

## Lines added for the product circuit's first part

The tables above are of the second circuit's runs (before the supply
filters of the product circuit). Three lines they did not carry:

- **Extraction, split.** Of the -21.63 % that extraction moves f0 at code
  32, tt, Magic's second count of each cap_mim_m3_1 (about 4.3-4.5 % of
  each MIM counted again as metal4-metal3 plate capacitance between its
  plates, which silicon does not have) is -0.024 %: `make mim-count`
  (sontank/mimcount.py) takes every such count off the extracted core and
  moves f0 at the trimmed code, tt, from 920.452 to 920.673 MHz (run of the
  second circuit's core, code 25). The wiring is the rest, -21.6 %; it sits
  mostly on X (-0.27 % of f0 per fF there), whose drawn capacitance is
  109.8 fF in the second circuit's core and 108.99 fF with J1's n-well on
  its own net (`signoff extract signoff/core.toml active_inductor`, read
  off the extracted netlist). The 'tool:' row mim_double_count in
  signoff/pending carries the count; signoff's extraction is used as it is.
- **Model.** The kit has two ngspice libraries. signoff uses
  libs.tech/combined; the design review's side deck gave the same amplifier
  netlist 2.5 % lower with libs.tech/ngspice (897.2 against 920.5 MHz at
  code 25, tt). Not rerun here: this netlist does not load with
  libs.tech/ngspice (it has no lvt bin for the booster MB's size). Counted
  as a model line of about -2.5 % on the low side: it costs about three
  codes at tt, inside the codes to spare above.
- **R_S's heads.** The beta multiplier's R_S is two short res_high_po
  segments; the kit's model gives their contact heads no temperature
  coefficient, which lowers R_S's coefficient from about 450 to 290 ppm/K
  and with it the hold error at 85 C (doc/design_notes.md). If silicon's
  heads do drift, the hot hold error returns toward the one-piece
  resistor's; the same two segments raised the spread before trim from
  2.64 to 3.67 % (30 samples, tt), so the 3 sigma line above becomes
  about 11 % and the codes to spare at 3 sigma shrink by about three at
  each end: a risk that the trim range row does not see (it is judged at
  the nominal corners).
