# Review table

One line for each finding of the first design review (DR-1 to DR-12), each
case of the second (R2-1 to R2-3, doc/design_review.rst) and each finding of
the third (R3) that has been worked: what shows it, its result now, and the
run. DR and R2 results are from the first circuit's schematic (xschem
netlists with estimated wire loads, ngspice 45, sky130A) unless a row says
otherwise; R3 results are from the second circuit with the active inductor
and trim DAC extracted from their layouts (2026-12-24); "signoff run" is
`signoff run signoff/sontank.toml -j 8` on this tree (2026-12-23); a bench named alone is
`signoff sim signoff/sontank.toml BENCH --corner C --samples 0`.

| Finding | What shows it | Result now | Run |
|---|---|---|---|
| DR-1 AI noise | noise bench: nf_db and each device's share (echo lines) | open: 9.94 dB at tt (limit 8); the AI is 63 % of the output noise (M1 F-1 3.3, J1 1.4, M2 1.1) | noise, tt, ss_hot; signoff run |
| DR-2 AI loss | ai bench: Q_p, Q_s and L at lx, codes 0, trimmed, 63 | open: Q_p 6.6 at the trimmed code at tt (4.0 at code 0, 9.6 at code 63; DR-2 asks 15), the series loss negative at most codes (excess phase at node a), whole Q 29 at the trimmed code, 6.7 at code 63 at ss_cold and ss_hot; printed, no row | ai, all corners |
| DR-3 Plateau behind Cc | trim bench: lf_gain_db (10 MHz-400 MHz); tests/test_trim_search.py: peak on the window edge fails | met at tt: plateau -9.5 dB against an 18.8 dB peak; both edge cases fail as they must | trim, tt; make test |
| DR-4 Bias pad in the supply | pads bench: vdd through the bond wire and pad only, trim pins through the bias pads; its supply-current transient is no longer run (doc/design_notes.md) | met by construction (no series resistance in vdd); the last supply-current runs, second circuit at tt, ff_hot and ff_cold, gave packaged and ideal equal within 4e-8 %; S11 -17.4 dB or better at every corner | pads, all corners |
| DR-5 Bond-wire resonance | pads bench: supply_delta_db (gain at 915 MHz and worst in-band S11, packaged against the ideal supply); the on-chip supply impedance's peak (information line); decoupling 18 x 200/10 um nfet caps behind about 3 ohm and, since R3-4, 200 pF of RF decoupling | open on the final circuit (signoff run of 2026-12-24, extracted core): supply_delta_db 4.59 / 0.16 / 0.53 / 0.30 / 2.02 dB at tt / ss_hot / ss_cold / ff_hot / ff_cold against the 0.5 dB asked; the gain at 915 MHz moves 0.03-0.24 dB, the worst in-band S11 moves most (tt: -27.75 dB packaged, -23.16 dB ideal, S11's null at 904 MHz moves by 18.8 dB), and S11 stays -17.4 dB or better with either supply; the wire's resonance with all the decoupling at 216-248 MHz, peak 4.74-4.93 ohm, 0.84-0.89 ohm at 915 MHz (signoff/pending, supply_coupling) | pads, all corners |
| DR-6 Headroom on X | ai bench: vdd - V(X) - Vdsat(J1) at codes 0 and 63, from a transient | met: 292 mV at the trimmed code at tt, 89.6 mV at code 63 at ss_cold (worst; budget 50); row x_headroom at every corner | ai, tt, ss_cold |
| DR-7 Trim range | trim bench: f_lo_mhz, f_hi_mhz at every corner | met at tt (599 / 1292 MHz); at ss_hot code 63 gives 974 MHz and at ss_cold 1063 MHz (the range row is at tt alone); 915 MHz is reached at every corner with 9 codes to spare at worst (ss_hot, code 54) | trim, all corners |
| DR-8 One-shot search | tests/test_trim_search.py: laws with p = 1 and 0.35, a prediction off by 3-4 codes, end-of-range misses; trim bench: code against best_code | met: the procedure picks the law's nearest code in every case; code = best_code at every corner | make test; trim, all corners |
| DR-9 R_D both DC load and tank resistor | gain and noise benches at tt and ff_hot | gain met (18.8 dB tt, 19.1 dB ff_hot); noise open (R_D's share F-1 0.24 at tt) | trim, noise |
| DR-10 Mirror noise | noise bench's shares: DAC and bias mirrors | met: under 0.01 of F-1 with the gate filters (100 kohm, 2 pF) | noise, tt |
| DR-11 Model capacitance | model bench (model/extract.py): the admittance matrix of rf_in, tank, lx and X, each node driven behind a 100 nF holder with the others held, at codes 0, 16, 32, 48 and 63 over 0.45-1.8 GHz; each code's elements (C_X, G_X, C_lx, G_lx, gm1, gm2, C_c, C_tank, the buffer's gain) printed at the resonance they predict; M1, M2 and the CG's transistor alone for gm, gm2, gm3, go and Cgs; f0_err_pct against the transistors at codes 0, 32, 63 and the trimmed code | met: at tt C_X 257-263 fF over the codes against M2's Cgs of 5.2 fF (the rest is parasitic, as DR-11 said), C_lx 892-939 fF; worst difference 0.97 % at tt (row model_agreement, at most 2 %), 1.50 / 0.98 / 1.47 / 0.86 % at ss_hot / ss_cold / ff_hot / ff_cold (no row there); the model's procedure picks the transistors' code or its neighbour at every corner | model, all corners, extracted core |
| DR-12 Swing on X | model bench: one tone on the model, -100 to -40 dBm; level bench (transistor transients, reference -100 dBm) at tt; `make linearity` writes both into doc/linearity.md | open: input P1dB -70.7 dBm on the transistors, -67.9 dBm on the model at tt (budget -40); at -70 / -60 dBm the model loses 0.48 / 3.91 dB, the transistors 1.08 / 5.88 dB: the model compresses later, since most of the transistors' loss at 915 MHz is the tank's detuning with level (-1.8 % of resonance at -70 dBm at a loaded Q of 14.8, about 1.2 dB), which the model's fixed-bias Taylor terms do not carry; its cut-off floor gives the hard clip | model, level, tt; make linearity |
| R2-1 M2 compression and detuning | level bench: comp_db and detune_pct per level, p1db_dbm; rows trim_level_detune, input_p1db | held: -0.38 dB and -1.6 % of resonance at -60 dBm, P1dB -58.3 dBm at tt; the procedure's maximum level -70 dBm (-0.15 %, row met); input_p1db open (first circuit; the second circuit's figures are in R3-8) | level, tt |
| R2-2 1/n^2 in noise, n^2/R_D in Q | noise and trim benches over a grid of Cc and C_T (doc/design_notes.md) | held: no split meets both 150 MHz and 8 dB at tt; open | noise, trim, tt (grid) |
| R2-3 Open-short through the pad | tests/test_deembed.py: RLC of Q = 15 at 915 MHz through the pad | held and fixed: open-short reads Q 7.4 % high; the chain method recovers L and Q within 2 % and is the product's | make test |
| R3-1 Noise and bandwidth at the corners | noise and trim benches at every corner; attempts 2 and 3 with their figures in doc/design_notes.md | met after attempt 3: NF 6.20 / 7.63 / 5.47 / 6.49 / 4.63 dB, bandwidth 62.2 / 97.2 / 94.1 / 97.8 / 90.6 MHz at tt / ss_hot / ss_cold / ff_hot / ff_cold | signoff run, extracted |
| R3-2 The AI's Q follows the code | ai bench: q_t at codes 0, trimmed and 63 at every corner | held, not cured: the whole Q of the inductor alone at 915 MHz runs from 8.6 (code 63, ff_hot) to over 100 and negative (a net negative loss at tt's trimmed code, -101); in the amplifier the fixed damping (R_D through the 30 x 30 um Cc) and the lag RTAU || CPT hold the bandwidth at 62-98 MHz at every corner's code | ai, all corners, extracted |
| R3-3 The CG's noise at slow and hot | noise bench's shares at ss_hot | met: the CG device adds F - 1 = 0.84 at ss_hot (3.0 for the first circuit), the booster about 1.3 with its load | noise, ss_hot |
| R3-8 Large signal | level bench, reference -100 dBm (the -80 dBm reference of before was already 0.077 rad off AC) | open, worse: -1.08 dB and -1.82 % of resonance at -70 dBm, -0.26 % at -80 dBm, P1dB -70.7 dBm at tt (first circuit -58.3); the procedure's maximum input level is -80 dBm; rows trim_level_detune and input_p1db missed after attempt 3 | level, tt, extracted core |
| R3-9 A DC feed into lx | the circuit: Cc (MIM) is the only element between the CG and lx, so M2 carries J2's current alone; ai bench's V(lx) from transients | met by construction: V(lx) 0.59-0.63 V at every corner; M2's current over the 30 mismatch samples was not printed by any bench | ai, all corners |
| R3-10 The DC feed is the noise | noise bench's shares of CG, booster, R_D; S11 at every corner | met: the booster (gm_b about 27 mS, A about 2.3 at the CG gate) lets the CG run on 0.31 mA and R_D be 2 kohm; at ss_hot R_D adds F - 1 = 0.13; S11 -17.4 dB or better at every corner | noise, pads, extracted |
| R3-11 Trim through gm1 alone | trim bench: f_lo, f_hi and the code at every corner | met: J2 stays on the code; f_lo / f_hi 623 / 1294 MHz at tt, codes 8 to 48 over the corners, 8 and 15 codes to spare at the ends (doc/error_budget.md) | trim, all corners, extracted |
| R3-12 The CG's output conductance and headroom | a side deck (operating point at each corner's trimmed code, not committed): the CG's gds and Vds - Vdsat | met with a cascode MCC: output resistance about 0.16 Mohm (gds 0.14-0.28 mS under the cascode's gain of about 3); Vds - Vdsat 0.19 / 0.10 / 0.19 / 0.20 / 0.29 V (ss_hot 3 mV under the architecture's 0.1 V budget) | side deck, all corners |
| R3-13 No fixed damping at ff_cold | step bench at codes 0, trimmed, 63; bw_mhz at every corner | met: ring ratio at ff_cold 0.0022 (worst of the three codes), bandwidth 90.6 MHz; with RTAU 0.74 kohm code 63 at ff_cold rang (1.03), hence RTAU 0.18 kohm with CPT 14 x 14 um | step, trim, extracted |
| R3-4 RF supply decoupling | pads bench: supply_delta_db, the on-chip vdd swing against v(rf_in) at 915 MHz and the supply impedance (peak, and at 915 MHz), packaged against ideal supply; MRF 25 x nfet_01v8 500/2 um (about 200 pF) straight across vdd-vss, bulk 9 -> 18 x 200/10 um behind RDMP | met then, open now (DR-5): supply_delta_db 0.183 at tt (was 0.472), 0.077 at ss_hot (0.354), 0.090 at ss_cold, 0.147 at ff_hot (0.357), 0.167 at ff_cold; gain packaged / ideal 18.68 / 18.82 dB at tt, 13.23 / 13.31 at ss_hot, 18.97 / 19.12 at ff_hot; worst S11 -14.83 / -14.65, -12.88 / -12.84, -19.26 / -19.28 dB; vdd swing 0.134 x v(rf_in) at tt (0.523); supply 0.86 ohm at 915 MHz (3.36), peak 4.87 ohm at 231 MHz (4.71 at 411 MHz with the bulk alone; 10.0 ohm, Q about 4, with MRF and 9 bulk units: a side deck under build/, not kept); added 43000 um2 of gate (MRF 25000, bulk 18000) | pads, all corners (figures of the attempt-2 circuit; the final circuit's are in DR-5) |
| R3-5 AI test structure probed through Cc | pads bench: the structure's port at lx, its tank pin at vdd (AC ground); ai_srf, ai_qmax, ai_lmax as probed (pad), de-embedded (deemb) and intrinsic (intr); f0_deemb_err_pct | met: at tt SRF 737 / 892 / 892 MHz (pad / deemb / intr), Qmax 5.7 / 9.9 / 9.9, Lmax 246 / 327 / 327 nH (L 29 nH at 400 MHz), f0_deemb_err_pct 1.5e-6; at ss_hot SRF 725 / 869 / 869 MHz, Qmax 2.3 / 3.3 / 3.3, Lmax 72 / 88 / 88 nH; the as-probed SRF exists at every corner (724-744 MHz). Through Cc it was SRF 911 / 1007 / 1007 MHz, Qmax 0.007 / 1.67 / 1.67 at tt, and no as-probed SRF at ss_hot (de-embedded Qmax 0.095, Lmax 10 nH) | pads, all corners; make test |
| R3-6 Two documentation folders | `git grep -nw --untracked 'doc[s]'`: no reference to the second folder left; the folder removed, its two files (review.md, design_notes.md) in doc/ | met: no hit | git grep |
| R3-7 The S11 row's words | `signoff lock` after the copy from the lock; signoff/pending | met: LOCK PASS (0 of 2 locked files missing or changed), the row says "after de-embedding the GSG pad with its open and short dummies", limit -10 dB unchanged; s11_row_words off the pending list | signoff lock |
| R4-1 One code over temperature and supply | hold bench (benches/hold.sp): the procedure at tt, 27 C, 1.8 V, that code held at -40 / 85 C with 1.71 / 1.89 V; rows trim_hold, trim_hold_mismatch (30 samples) | open after attempt 3: 5.02 % at tt (-1.81 / +4.57 / -5.02 / -0.35 %), 4.83-6.16 % over the 30 samples; attempts in doc/design_notes.md; in signoff/pending | hold, tt, extracted core; clean-clone .ci/run of a02e9e2 |
| R4-6 Power-up and power-down | pin en; enable bench (benches/enable.sp), row off_current; wake bench (benches/wake.sp) written, not in the sign-off | off_current met: 0.0157 uA at tt (limit 1 uA); wake_time and power_up not built (signoff/pending) | enable, tt, extracted core |
| R4-7 Magic counts each MIM twice | make mim-count (sontank/mimcount.py, tests/test_mimcount.py): each MIM of the core extracted alone by Magic, its count taken off the extracted core, trim bench rerun | tool: lone 30 x 30 um MIM counted 78.99 fF again (12 x 12: 13.41, 14 x 14: 18.01, 31 x 31: 84.23 fF); f0 at code 25, tt 920.452 -> 920.673 MHz (+0.024 %), the review's +1.03 % not reproduced; pending row mim_double_count | make mim-count on the second circuit's core (4ca9be1) |
| R4-12 Divider current in power-down | the cascode divider on a pfet series switch (XMSWC, gate en-bar); enable bench | met: 0.0157 uA in all with en low at tt | enable, tt |
| R4-14 R3-12's figure from a committed bench | cg bench (benches/cg.sp): the CG's Vds - Vdsat and the cascoded output resistance at the trimmed code | printed: 190.9 mV, 102 kohm at tt (`signoff sim signoff/sontank.toml cg --corner tt`); signoff's whole run skips it (no row uses it); the other R4-14 repairs not built (pending) | cg, tt, extracted core |
