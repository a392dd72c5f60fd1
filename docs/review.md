# Review table

One line for each finding of the first design review (DR-1 to DR-12) and each
case of the second (R2-1 to R2-3, doc/design_review.rst): what shows it, its
result now, and the run. All results are from the schematic (xschem
netlists with estimated wire loads, ngspice 45, sky130A); "signoff run" is
`signoff run signoff/sontank.toml -j 8` on this tree (2026-12-23); a bench named alone is
`signoff sim signoff/sontank.toml BENCH --corner C --samples 0`.

| Finding | What shows it | Result now | Run |
|---|---|---|---|
| DR-1 AI noise | noise bench: nf_db and each device's share (echo lines) | open: 9.94 dB at tt (limit 8); the AI is 63 % of the output noise (M1 F-1 3.3, J1 1.4, M2 1.1) | noise, tt, ss_hot; signoff run |
| DR-2 AI loss | ai bench: Q_p, Q_s and L at lx, codes 0, trimmed, 63 | open: Q_p 6.6 at the trimmed code at tt (4.0 at code 0, 9.6 at code 63; DR-2 asks 15), the series loss negative at most codes (excess phase at node a), whole Q 29 at the trimmed code, 6.7 at code 63 at ss_cold and ss_hot; printed, no row | ai, all corners |
| DR-3 Plateau behind Cc | trim bench: lf_gain_db (10 MHz-400 MHz); tests/test_trim_search.py: peak on the window edge fails | met at tt: plateau -9.5 dB against an 18.8 dB peak; both edge cases fail as they must | trim, tt; make test |
| DR-4 Bias pad in the supply | pads bench: vdd through bond wire and pad only, trim pins through the bias pads; supply_delta_db | met: supply current 2.869 mA with the bond wire and pads and with an ideal supply (equal within 1e-9 %); trim pins through the bias pads; S11 -14.85 dB at tt, -12.92 at ss_hot (worst) | pads, all corners |
| DR-5 Bond-wire resonance | pads bench: supply_delta_db (gain and S11 against the ideal supply), decoupling 9 x 200/10 um nfet caps behind about 3 ohm | met, thinly: supply_delta_db 0.472 at tt (0.35-0.41 elsewhere; 0.5 asked), all of it gain (18.35 against 18.82 dB); the worst in-band S11 moves 0.20 dB, single frequencies up to 1.1 dB at tt and 3.9 dB at ff_hot on a -25 dB dip (printed as information) | pads, all corners |
| DR-6 Headroom on X | ai bench: vdd - V(X) - Vdsat(J1) at codes 0 and 63, from a transient | met: 292 mV at the trimmed code at tt, 89.6 mV at code 63 at ss_cold (worst; budget 50); row x_headroom at every corner | ai, tt, ss_cold |
| DR-7 Trim range | trim bench: f_lo_mhz, f_hi_mhz at every corner | met at tt (599 / 1292 MHz); at ss_hot code 63 gives 974 MHz and at ss_cold 1063 MHz (the range row is at tt alone); 915 MHz is reached at every corner with 9 codes to spare at worst (ss_hot, code 54) | trim, all corners |
| DR-8 One-shot search | tests/test_trim_search.py: laws with p = 1 and 0.35, a prediction off by 3-4 codes, end-of-range misses; trim bench: code against best_code | met: the procedure picks the law's nearest code in every case; code = best_code at every corner | make test; trim, all corners |
| DR-9 R_D both DC load and tank resistor | gain and noise benches at tt and ff_hot | gain met (18.8 dB tt, 19.1 dB ff_hot); noise open (R_D's share F-1 0.24 at tt) | trim, noise |
| DR-10 Mirror noise | noise bench's shares: DAC and bias mirrors | met: under 0.01 of F-1 with the gate filters (100 kohm, 2 pF) | noise, tt |
| DR-11 Model capacitance | model bench | not built: the model is later work (signoff/pending) | - |
| DR-12 Swing on X | level bench now (transistor transients, -80 to -40 dBm); model bench later | open: input P1dB -58.3 dBm at tt against -40 planned; the model's comparison is not built | level, tt |
| R2-1 M2 compression and detuning | level bench: comp_db and detune_pct per level, p1db_dbm; rows trim_level_detune, input_p1db | held: -0.38 dB and -1.6 % of resonance at -60 dBm, P1dB -58.3 dBm at tt; the procedure's maximum level -70 dBm (-0.15 %, row met); input_p1db open | level, tt |
| R2-2 1/n^2 in noise, n^2/R_D in Q | noise and trim benches over a grid of Cc and C_T (docs/design_notes.md) | held: no split meets both 150 MHz and 8 dB at tt; open | noise, trim, tt (grid) |
| R2-3 Open-short through the pad | tests/test_deembed.py: RLC of Q = 15 at 915 MHz through the pad | held and fixed: open-short reads Q 7.4 % high; the chain method recovers L and Q within 2 % and is the product's | make test |
