# Review table

One line for each finding of the first design review (DR-1 to DR-12), each
case of the second (R2-1 to R2-3, doc/design_review.rst) and each finding of
the third (R3) and of the fourth and fifth reviews (R4, R5) that has been worked: what shows it, its result now, and the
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
| DR-5 Bond-wire resonance | pads bench: since the product circuit, rows supply_swing and supply_gain (R4-4) with wires on vdd and vss replace supply_delta_db; the on-chip supply impedance's peak and its Q (information line); bulk 4 x 200/10 um behind about 6 ohm, local filters per RF path | gain against an ideal supply met at every corner (at most 0.14 dB); the wires' resonance at 0.34-0.43 GHz with Q at most 0.7 (pads bench's line, tt and ss_hot); supply_swing missed (R4-4) | pads, every corner, extracted core |
| DR-6 Headroom on X | ai bench: vdd - V(X) - Vdsat(J1) at codes 0 and 63, from a transient | met: 292 mV at the trimmed code at tt, 89.6 mV at code 63 at ss_cold (worst; budget 50); row x_headroom at every corner | ai, tt, ss_cold |
| DR-7 Trim range | trim bench: f_lo_mhz, f_hi_mhz and the code at every corner; sweep bench: f0 at every code, nominal at each corner and over the 30 samples at tt (`make sweep-mismatch`) | nominal met: 614 / 1269 MHz at tt; 915 MHz reached at every corner with codes 10 (ff_cold) to 48 (ss_hot), 10 codes to spare below and 15 above; at 3 sigma not met at the top: the spread before trim is now 4.03 % (sigma/mean at code 32, 30 samples), so a 3 sigma slow part at ss_hot needs 1025.6 MHz on the nominal curve, above code 63's 1016.5 MHz, and ends 2.3 % low (the 1.5 % window holds to about 2.8 sigma); the fast side keeps 3 codes at ff_cold; every code step positive in the 30 samples (0.62-2.17 %); signoff/pending trim_range_3sigma | trim, sweep, all corners, extracted core, clean-clone .ci/run of 9588add; make sweep-mismatch on 9588add |
| DR-8 One-shot search | tests/test_trim_search.py: laws with p = 1 and 0.35, a prediction off by 3-4 codes, end-of-range misses; the sweep bench (benches/sweep.sp, split from the trim bench so that its 64 resonances a run are not repeated in each mismatch sample): the procedure's code against the best of all 64 codes, row trim_best_code at every corner; `make sweep-mismatch` over the 30 samples at tt | met: the procedure picks the law's nearest code in every case; code = best code at every corner (26 / 48 / 42 / 13 / 10) | make test; sweep, all corners, clean-clone .ci/run of 9588add; make sweep-mismatch |
| DR-9 R_D both DC load and tank resistor | gain and noise benches at tt and ff_hot | gain met (18.8 dB tt, 19.1 dB ff_hot); noise open (R_D's share F-1 0.24 at tt) | trim, noise |
| DR-10 Mirror noise | noise bench's shares: DAC and bias mirrors | met: under 0.01 of F-1 with the gate filters (100 kohm, 2 pF) | noise, tt |
| DR-11 Model capacitance | model bench (model/extract.py): the admittance matrix of rf_in, tank, lx and X, each node driven behind a 100 nF holder with the others held, at codes 0, 16, 32, 48 and 63 over 0.45-1.8 GHz; each code's elements (C_X, G_X, C_lx, G_lx, gm1, gm2, C_c, C_tank, the buffer's gain) printed at the resonance they predict; M1, M2 and the CG's transistor alone for gm, gm2, gm3, go and Cgs; f0_err_pct against the transistors at codes 0, 1, 2, 4, 8, 16, 32, 63 and the trimmed code | met: at tt C_X 257-262 fF over the codes against M2's Cgs of 5.2 fF (the rest is parasitic, as DR-11 said), C_lx 894-941 fF; worst difference 1.06 % at tt (row model_agreement, at most 2 %), 2.01 / 1.21 / 1.57 / 0.92 % at ss_hot / ss_cold / ff_hot / ff_cold (no row there); the model's procedure picks the transistors' code or its neighbour at every corner | model, all corners, extracted core, clean-clone .ci/run of 9588add |
| DR-12 Swing on X | model bench: one tone on the model, -100 to -40 dBm; level bench (transistor transients, reference -100 dBm) at tt; `make linearity` writes both into doc/linearity.md | open: input P1dB -69.1 dBm on the transistors, -65.1 dBm on the model at tt (budget -40); at -70 / -60 dBm the model loses 0.29 / 2.64 dB, the transistors 0.67 / 4.43 dB: the model compresses later, since most of the transistors' loss at 915 MHz is the tank's detuning with level (-1.28 % of resonance at -70 dBm), which the model's fixed-bias Taylor terms do not carry; its cut-off floor gives the hard clip | model, level, tt; make linearity on 9588add |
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
| R3-12 The CG's output conductance and headroom | cg bench (benches/cg.sp): the CG's Vds - Vdsat and the cascoded output resistance at the trimmed code, row cg_margin at every corner | met with a cascode MCC and its gate divider at 0.70 vdd: Vds - Vdsat 270 / 142 / 226 / 306 / 406 mV (the architecture's 100 mV; 65 mV at ss_hot with the divider at 0.65 vdd), output resistance 109 kohm at ss_hot | cg, all corners, extracted core, clean-clone .ci/run of 9588add |
| R3-13 No fixed damping at ff_cold | step bench at codes 0, trimmed, 63; bw_mhz at every corner; stability bench's decay (R4-5) | met: ring ratio at ff_cold 0.0012 (worst of the three codes), bandwidth 102.3 MHz; with RTAU 0.74 kohm code 63 at ff_cold rang (1.03), hence RTAU 0.18 kohm; CPT 14 -> 19 um for the decay at code 63 (R4-5) | step, trim, stability, extracted core, clean-clone .ci/run of 9588add |
| R3-4 RF supply decoupling | pads bench: supply_delta_db, the on-chip vdd swing against v(rf_in) at 915 MHz and the supply impedance (peak, and at 915 MHz), packaged against ideal supply; MRF 25 x nfet_01v8 500/2 um (about 200 pF) straight across vdd-vss, bulk 9 -> 18 x 200/10 um behind RDMP | met then, open now (DR-5): supply_delta_db 0.183 at tt (was 0.472), 0.077 at ss_hot (0.354), 0.090 at ss_cold, 0.147 at ff_hot (0.357), 0.167 at ff_cold; gain packaged / ideal 18.68 / 18.82 dB at tt, 13.23 / 13.31 at ss_hot, 18.97 / 19.12 at ff_hot; worst S11 -14.83 / -14.65, -12.88 / -12.84, -19.26 / -19.28 dB; vdd swing 0.134 x v(rf_in) at tt (0.523); supply 0.86 ohm at 915 MHz (3.36), peak 4.87 ohm at 231 MHz (4.71 at 411 MHz with the bulk alone; 10.0 ohm, Q about 4, with MRF and 9 bulk units: a side deck under build/, not kept); added 43000 um2 of gate (MRF 25000, bulk 18000) | pads, all corners (figures of the attempt-2 circuit); superseded by R4-4 and R4-10 (MRF removed, the bulk cut to 8,000 um^2 of gate) |
| R3-5 AI test structure probed through Cc | pads bench: the structure's port at lx, its tank pin at vdd (AC ground); ai_srf, ai_qmax, ai_lmax as probed (pad), de-embedded (deemb) and intrinsic (intr); f0_deemb_err_pct | met: at tt SRF 737 / 892 / 892 MHz (pad / deemb / intr), Qmax 5.7 / 9.9 / 9.9, Lmax 246 / 327 / 327 nH (L 29 nH at 400 MHz), f0_deemb_err_pct 1.5e-6; at ss_hot SRF 725 / 869 / 869 MHz, Qmax 2.3 / 3.3 / 3.3, Lmax 72 / 88 / 88 nH; the as-probed SRF exists at every corner (724-744 MHz). Through Cc it was SRF 911 / 1007 / 1007 MHz, Qmax 0.007 / 1.67 / 1.67 at tt, and no as-probed SRF at ss_hot (de-embedded Qmax 0.095, Lmax 10 nH) | pads, all corners; make test |
| R3-6 Two documentation folders | `git grep -nw --untracked 'doc[s]'`: no reference to the second folder left; the folder removed, its two files (review.md, design_notes.md) in doc/ | met: no hit | git grep |
| R3-7 The S11 row's words | `signoff lock` after the copy from the lock; signoff/pending | met: LOCK PASS (0 of 2 locked files missing or changed), the row says "after de-embedding the GSG pad with its open and short dummies", limit -10 dB unchanged; s11_row_words off the pending list | signoff lock |
| R4-1 One code over temperature and supply | hold bench (benches/hold.sp): the procedure at tt, 27 C, 1.8 V, that code held at -40 / 85 C with 1.71 / 1.89 V; rows trim_hold, trim_hold_mismatch (30 samples) | open after attempt 3: 5.54 % at tt (-2.12 / +4.17 / -5.54 / -0.90 % at cold 1.71 / cold 1.89 / hot 1.71 / hot 1.89 V), 4.69-6.62 % over the 30 samples (attempt 3 alone: 5.02 %); attempts in doc/design_notes.md; in signoff/pending | hold, tt, extracted core; clean-clone .ci/run of 9588add |
| R4-7 Magic counts each MIM twice | make mim-count (sontank/mimcount.py, tests/test_mimcount.py): each MIM of the core extracted alone by Magic, its count taken off the extracted core, the sweep bench rerun | tool: lone 30 x 30 um MIM counted 78.99 fF again (12 x 12: 13.41, 19 x 19: 32.45 fF); f0 at code 26, tt 915.845 -> 916.18 MHz (+0.037 %), the review's +1.03 % not reproduced; pending row mim_double_count | make mim-count on 9588add |
| R4-2 The whole IP as large as the spiral | the top cell's MOS gate area, counted from xschem/sontank.sch; the drawn core's area (signoff/core.toml) | in part: 18,800 um^2 of MOS gate in the top (bulk 8,000, the inductor's rail 6,000, the buffer's drain 2,400, J1's well and M2's drain 1,200 each) against 61,000 before; the core 12,363 um^2 (the inductor 9,721 -> 7,452 with its DC-node filter capacitors as MOS, the DAC 4,911) against the 13,000 budget; the whole IP's drawn area waits for the next step (whole_ip_drawn in signoff/pending) | schematic count; core, clean-clone .ci/run of 9588add |
| R4-4 RF on the supply rail | pads bench: 1.4 nH bond wires on vdd and on vss with the supply pad, the RF port and the mixer load on the on-chip vss; rows supply_swing (v(vdd) - v(vss) over v(rf_in) - v(vss) at 915 MHz, at most 0.05) and supply_gain (gain change against an ideal supply, at most 0.5 dB) at every corner; supply_delta_db retired | supply_gain met (0.01-0.11 dB); supply_swing missed after attempt 3: 0.116 / 0.056 / 0.048 / 0.091 / 0.094 at tt / ss_hot / ss_cold / ff_hot / ff_cold with the rail kept at 20 ohm (0.058-0.071 at 40 ohm); attempts in doc/design_notes.md; signoff/pending | pads, every corner, extracted core, clean-clone .ci/run of 9588add |
| R4-5 The open input barely damped | stability bench (benches/stability.sp, benches/decay_measure.inc with tests/test_decay_measure.py): least Re(Z_in) at rf_in, 10 MHz-10 GHz, source and DC block removed; decay time constant after a kick into lx and rf_in, rf_in open and shorted; codes 0, trimmed, 63; rows source_stability_rez and source_stability_tau at every corner | met: Re(Z_in) 18.5-20.6 ohm at worst (at 10 GHz), no negative band; tau 5.1 / 3.3 / 3.0 / 3.2 / 8.6 ns (limit 10), worst at ff_cold, code 63, rf_in open, after CPT 14 -> 19 um (12.5 ns before; attempts in doc/design_notes.md) | stability, every corner, extracted core, clean-clone .ci/run of 9588add |
| R4-6 Power-up and power-down | pin en; enable bench, row off_current; wake bench (en rising with the code set, gain in windows 1-5 us after the edge, window_gain.inc with tests/test_window_gain.py), row wake_time; powerup bench (a 100 us ramp from 0 V with the code set and en high, gain 100 us later against AC), row power_up | met: off_current 0.0157 uA at tt; wake_time 2.0-3.5 us at every corner (limit 5; at ss_hot the gain overshoots 1.1 dB at 2.5-3 us); power_up within 0.043 dB of AC (limit 1 dB) at every corner | enable, wake, powerup, extracted core, clean-clone .ci/run of 9588add |
| R4-8 The kit's two ngspice libraries | doc/error_budget.md, a model line | written: about -2.5 % (the review's side deck, 897.2 against 920.5 MHz at code 25, tt); not rerun here, since this netlist has no lvt bin in libs.tech/ngspice for the booster's size | reading |
| R4-10 Node X the largest RF path to vdd | pads bench's supply figures; a side deck of the RF current in each supply branch (ideal supply, extracted core, tt) | held: J1's n-well on its own pin vwj1 (1.9 kohm, 10 pF: 293 -> 1.7 mA/V), M2's drain on vdm2 (1 kohm, 10 pF: 221 -> 2.7), the buffer's drain (about 0.5 kohm, 20 pF: 98 -> 1.8); the inductor's rail still passes about 12-30 mA/V (X's wiring to vdd, J1's output conductance); the wires' resonance at 0.34-0.43 GHz, Q at most 0.7 (the pads bench's impedance line) | pads; side decks (doc/design_notes.md) |
| R4-12 Divider current in power-down | the cascode divider on a pfet series switch (XMSWC, gate en-bar); enable bench; planted fault tests/faults/cascode_switch_gate_on_en.patch (the switch's gate on en) | met: 0.0157 uA with en low at tt; the fault reads 17.4 uA at tt and fails off_current | enable, tt; the fault in signoff run |
| R4-13 The trim_hold levers fall short | hold bench | open: see R4-1; the supply moves f0 through three equal paths (R5-1) and the rail filter does not change that at DC | hold, tt |
| R4-14 Stale figures, a stretch row that can't fail | cg bench, now with row cg_margin (the architecture's 100 mV) at every corner; the pads bench's short dummy given its via stack (0.2 ohm, 5 pH) that the lumped pad model lacks; DR-7's line, noise.sp's hand check and the datasheet's codes to spare rewritten from current runs | cg_margin met after the cascode divider's change (142 mV at ss_hot, R3-12); deembedded_resonance 0.04-0.09 %, so it can fail; the codes to spare rewritten from the sweep bench and the spread before trim of this run (DR-7) | cg, pads, sweep, every corner, extracted core, clean-clone .ci/run of 9588add |
| R5-1 The supply moves f0 through three paths | hold bench; the rail filters change nothing at DC | open: trim_hold 5.54 % at tt (5.81 % with the rail at 40 ohm); a regulated rail for J1 needs room on X that this design does not have (x_headroom 76 mV at ss_cold on the schematic with 40 ohm); the on-chip trim search is the backstop | hold, tt, extracted core, clean-clone .ci/run of 9588add |
| R5-2 Temperature follows R_S | doc/error_budget.md, the R_S heads line | written as a risk: the two-segment R_S's lower coefficient rests on the kit giving its heads none, and it raised the spread before trim from 2.64 to 3.67 %; R_S unchanged in this step | reading; signoff run (untrimmed_spread) |
| R5-3 The RF supply current is J1's n-well | J1's n-well on vwj1 through 1.9 kohm with 10 pF to vss, M2's drain on vdm2 through 1 kohm with 10 pF, the buffer's drain filtered, the mirror (MP0, J1, MPU2, MPU3) on one rail vdd_ai | done; found: the well's own swing (about 1 % of X's) reaches X through J1's body effect and costs about 1.5 dB and 17 MHz of bandwidth at ss_hot (doc/design_notes.md) | side decks, trim at ss_hot |
| R5-4 The ground side | pads bench: 1.4 nH on vss too, the RF port and the mixer load on the on-chip vss; supply_swing judged across the chip | done (R4-4) | pads, every corner |
| R5-5 The wake bench resolved the tone over the whole run | wake and powerup benches: the tone on a PWL envelope only in its windows, a bench pacer inside them, coarse steps elsewhere | done: about 3.5 min a corner (wake) and 2 min (powerup) against 7.7 min before; a tone written as a PWL of its own points read 0.20 dB low (backward-Euler steps after breakpoints) | wake, powerup |
| R5-6 Off current at the hot fast corner | enable bench at every corner by `signoff sim` (off_current's row, and so the sign-off's run, stays at tt) | 0.016 / 0.032 / 0.008 / 0.88 / 0.013 uA at tt / ss_hot / ss_cold / ff_hot / ff_cold, in the datasheet; the decoupling cut left ff_hot where it was (0.88 uA): its leakage is not the decoupling's | enable, every corner, extracted core, 9588add |
| R5-7 Magic's MIM count small | make mim-count | agrees: +0.037 % (R4-7); the error budget's extraction line split | make mim-count on 9588add |
| R5-8 Level detune and compression are M2's weak inversion | level bench | unchanged in this step (the gain steps' P1dB lever, next step): -1.28 % and P1dB -69.1 dBm at tt | level, tt, extracted core, clean-clone .ci/run of 9588add |
| Crossings page's figures | doc/crossings.md, its opening | written: the opening names the circuit and commit its runs were made on | reading |

