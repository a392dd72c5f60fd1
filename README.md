# Sontank

Sontank is a 915 MHz tuned RF amplifier IP on SKY130 (1.8 V devices) for a
sub-GHz receiver. A common-gate input matches 50 ohm; its tank's inductor is
a Thanachayanont-Payne cascode active inductor with a MIM capacitor, in place
of a spiral; a 6-bit current DAC trims the resonance onto 915 MHz against
process, supply, temperature and mismatch; a source follower drives a
passive-mixer load. Trim is the design problem: the active inductor's
inductance is C_X / (gm1 gm2), and both transconductances drift.

This is the first circuit: every block as transistors (xschem schematics),
simulated as schematics with estimated wire loads. Nothing is drawn yet.

## Block diagram

```
                         vdd (RF decoupling: 200 pF MOS; damped bulk: 3 ohm + 290 pF MOS)
                          |
 rf_in --> [cg_input] --tank--||-- lx <--> [active_inductor]  M1 M3 M2 J1 J2, C_T
           CG, R_B, R_D       Cc   |              ^ ibias = (40 + code) I_u
                                   |              |
                                   +--> [buffer] --> rf_out --> mixer load
                                        follower,              (2 nfet switches,
                                        Cb from lx             1 pF, 20 kohm)
 [bias] beta multiplier --> ib_cg, ib_dac, ib_buf
 [trim_dac] 6-bit binary, 40 base units  <-- trim0..trim5 (trim5 the MSB)
```

One block a file in xschem/: bias, cg_input, active_inductor, trim_dac,
buffer, mixer_load and the top sontank (ports vdd vss rf_in rf_out
trim0..trim5). Each device carries a comment giving the reason for its size.

## Results

From `signoff run signoff/sontank.toml -j 8` on this tree (2026-12-23),
schematic: every block as transistors from its xschem netlist, with the
estimated wire loads, ngspice 45, sky130A. Corners: tt 1.8 V 27 C; ss 1.71 V
with high R and C at 85 and -40 C; ff 1.89 V with low R and C at 85 and
-40 C. Nothing here is from a model or an extracted layout. The two pads
rows (S11, de-embedded AI resonance) are from the pads bench at each corner
after the RF decoupling and the AI test structure's port at lx were added
(`signoff sim signoff/sontank.toml pads --corner C --samples 0`, 2026-12-24,
schematic; doc/review.md, R3-4 and R3-5).

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| resonance after trim, % | <= 1.5 | 0.14 (code 26) | 0.33 (54) | 0.46 (45) | 0.60 (12) | 0.50 (8) | met |
| resonance, 30 mismatch samples, each trimmed, % | <= 1.5 | worst 0.62 | | | | | met |
| spread before trim, code 32, sigma/mean | stretch | 2.6 % | | | | | printed |
| trim range, code 0 / 63, MHz | <= 750 / >= 1080 | 599 / 1292 | | | | | met (tt row) |
| tuned gain at 915 MHz, dB | >= 10 | 18.8 | 13.3 | 14.9 | 19.1 | 20.4 | met |
| peak gain, dB | >= 10 | 18.8 | 13.3 | 14.9 | 19.2 | 20.5 | met |
| -3 dB bandwidth, MHz | 30-150 | 108.8 | 188.4 | 173.7 | 102.3 | 94.0 | missed at ss |
| S11 863-928 MHz, de-embedded, dB | <= -10 | -14.8 | -12.9 | -14.4 | -19.3 | -18.6 | met |
| noise figure at 915 MHz, dB | <= 8 | 9.94 | 11.25 | 8.81 | 10.95 | 8.65 | missed |
| ring ratio after a step | <= 0.05 | 1.1e-5 | 1.3e-5 | 1.5e-5 | 3.8e-6 | 1.2e-5 | met |
| start-up current, uA | >= 5 | 20.1 | 19.4 | 14.4 | 27.5 | 20.5 | met |
| supply power, mW | <= 11 | 5.16 | | | | | met (tt row) |
| de-embedded AI resonance error, % | stretch <= 1 | 1.5e-6 | 1.4e-6 | 1.4e-6 | 1.6e-6 | 1.6e-6 | met |
| model agreement, IIP3 | <= 2 %, stretch | - | | | | | model not built |
| own: resonance shift at -70 dBm, % | +-0.5 | -0.15 | | | | | met |
| own: input P1dB, dBm | >= -40 | -58.3 | | | | | missed |
| own: headroom on X at code 63, mV | >= 50 | 222 | 113 | 89.6 | 338 | 336 | met |

The S11 row de-embeds the GSG pad with its open and short dummies: the
pad is fitted from the two dummies and removed as a chain (ABCD) matrix
(sontank/deembed.py), because plain open-short can't remove this pad's
0.1 pF behind its 4 ohm (doc/design_review.rst, case 3); the pads bench
prints the open-short result beside it (the same S11 within 0.02 dB at tt).

signoff/pending is the printed list of what is not met or not built yet.
doc/design_notes.md holds each design failure met, its cause and its fix;
doc/review.md the review table (DR-1 to DR-12 and the second review's
cases); doc/design_review.rst the second review's cases that held.

## The trim procedure (datasheet)

benches/trim_search.inc is the procedure as ngspice control lines: measure
the resonance (peak of |v(rf_out)/v(rf_in)| in 0.4-1.8 GHz; a peak on the
window's edge is no resonance) at codes 16 and 48, fit f0 = a (40 + code)^p,
predict the code, step by one code while the error falls, clamp to 0..63 and
print an end-of-range miss. Measure the resonance with an input of -70 dBm
or less: the tank detunes with level (benches/level.sp; at -60 dBm the
resonance is already 1.6 % low at tt).

## Tools it needs

- `signoff`, the project's sign-off command (installed on the machine; read
  `signoff help`). It runs every bench at every corner and holds each figure
  to the specification. Only its last line `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means what failed is all in signoff/pending.
- xschem and ngspice 45, the sky130A kit under `$PDK_ROOT`, GNU make,
  Python 3.11 with the packages of requirements.txt (scikit-rf, NumPy,
  pytest), grep and sed.

## Set up and run

On a fresh machine with the tools above:

```
python3 -m pip install -r requirements.txt
bash .ci/run
```

`.ci/run` builds the netlists from the schematics, runs `make test` (pytest:
de-embedding, the noise, ring, power and level measurements, the trim procedure and
peak finder on synthetic laws) and then `signoff run signoff/sontank.toml`,
whole. `make` builds the netlists and runs the trim bench at tt.

## Layout of the repository

xschem/ schematics and xschemrc; benches/ ngspice decks, the procedure and
the pads post script; sontank/ Python (de-embedding and one-port figures);
tests/ (cases/ the project's test inputs); signoff/ the configuration, the
locked limits copy and the pending list; doc/ the one documentation
folder (notes and reviews).
