# Crossings outside the locked corners

Every figure on this page comes from runs on the second circuit, the
circuit of commit c852dcf, which added this page. The present circuit has
not been run at these crossings; its figures at the locked corners are in
doc/datasheet.md.

The locked corner list (signoff/sontank.limits.toml) pairs slow transistors
with the low supply and high R and C, and fast transistors with the high
supply and low R and C. This page holds the crossings it leaves out, run
outside CI:

- supply against process: ss_cold as it stands; ff_hot at 1.71 V; ss_hot at
  1.89 V (`--at vdd=...` on the locked corner, which keeps its temperature and
  its R and C);
- passives against transistors: ss_lowrc (ss, res and cap low, 1.71 V, 85 C)
  and ff_highrc (ff, res and cap high, 1.89 V, -40 C), two [[corner]] entries
  in crossings/sontank_cross.toml, which includes signoff/sontank.toml.
  `signoff validate crossings/sontank_cross.toml` printed "The keys, types
  and limits are valid. No check was run."

Each block's shortest bench was run: startup for the bias; trim for the
amplifier as a whole (cg_input, active_inductor, trim_dac and buffer act only
together in it); ai for the active inductor's headroom and Q; step for
stability; noise for noise. ai ran at the three supply crossings only.

**How the figures were made.** ngspice 45, sky130A combined models, the
corner's model files chosen by signoff (`fet_ss`/`fet_ff`, `res_*__cap_*`),
no mismatch (`--samples 0`, seed 1). The bias, cg_input, buffer and
mixer_load blocks are their xschem schematics (build/xschem); the active
inductor and the trim DAC are extracted from their layouts
(build/layout/*.gds, Magic, capacitance only; the extracted wire capacitors
are fixed values and do not follow the corner's cap setting, the MIM and
device models do). The trim procedure inside each bench (trim_search.inc)
picked the code at each corner; no run reported an end-of-range miss. Each
run, from the project's root (run folders under build/cross/, not kept):

    signoff sim signoff/sontank.toml startup --corner ss_cold --samples 0 -j 1 --out build/cross/startup_ss_cold
    signoff sim signoff/sontank.toml startup --corner ff_hot --samples 0 -j 1 --out build/cross/startup_ff_hot_v171 --at vdd=1.71
    signoff sim signoff/sontank.toml startup --corner ss_hot --samples 0 -j 1 --out build/cross/startup_ss_hot_v189 --at vdd=1.89
    signoff sim crossings/sontank_cross.toml startup --corner ss_lowrc --samples 0 -j 1 --out build/cross/startup_ss_lowrc
    signoff sim crossings/sontank_cross.toml startup --corner ff_highrc --samples 0 -j 1 --out build/cross/startup_ff_highrc
    signoff sim signoff/sontank.toml trim --corner ss_cold --samples 0 -j 1 --out build/cross/trim_ss_cold
    signoff sim signoff/sontank.toml trim --corner ff_hot --samples 0 -j 1 --out build/cross/trim_ff_hot_v171 --at vdd=1.71
    signoff sim signoff/sontank.toml trim --corner ss_hot --samples 0 -j 1 --out build/cross/trim_ss_hot_v189 --at vdd=1.89
    signoff sim crossings/sontank_cross.toml trim --corner ss_lowrc --samples 0 -j 1 --out build/cross/trim_ss_lowrc
    signoff sim crossings/sontank_cross.toml trim --corner ff_highrc --samples 0 -j 1 --out build/cross/trim_ff_highrc
    signoff sim signoff/sontank.toml noise --corner ss_cold --samples 0 -j 1 --out build/cross/noise_ss_cold
    signoff sim signoff/sontank.toml noise --corner ff_hot --samples 0 -j 1 --out build/cross/noise_ff_hot_v171 --at vdd=1.71
    signoff sim signoff/sontank.toml noise --corner ss_hot --samples 0 -j 1 --out build/cross/noise_ss_hot_v189 --at vdd=1.89
    signoff sim crossings/sontank_cross.toml noise --corner ss_lowrc --samples 0 -j 1 --out build/cross/noise_ss_lowrc
    signoff sim crossings/sontank_cross.toml noise --corner ff_highrc --samples 0 -j 1 --out build/cross/noise_ff_highrc
    signoff sim signoff/sontank.toml step --corner ss_cold --samples 0 -j 1 --out build/cross/step_ss_cold
    signoff sim signoff/sontank.toml step --corner ff_hot --samples 0 -j 1 --out build/cross/step_ff_hot_v171 --at vdd=1.71
    signoff sim signoff/sontank.toml step --corner ss_hot --samples 0 -j 1 --out build/cross/step_ss_hot_v189 --at vdd=1.89
    signoff sim crossings/sontank_cross.toml step --corner ss_lowrc --samples 0 -j 1 --out build/cross/step_ss_lowrc
    signoff sim crossings/sontank_cross.toml step --corner ff_highrc --samples 0 -j 1 --out build/cross/step_ff_highrc
    signoff sim signoff/sontank.toml ai --corner ss_cold --samples 0 -j 1 --out build/cross/ai_ss_cold
    signoff sim signoff/sontank.toml ai --corner ff_hot --samples 0 -j 1 --out build/cross/ai_ff_hot_v171 --at vdd=1.71
    signoff sim signoff/sontank.toml ai --corner ss_hot --samples 0 -j 1 --out build/cross/ai_ss_hot_v189 --at vdd=1.89

The ai bench's saturation sweep on X went from 1 mV to 5 mV steps during
these runs (doc/design_notes.md): the ss_cold and ff_hot runs used 1 mV
steps; the ss_hot, 1.89 V run was made with both (the 1 mV deck of 855e2b2
under another bench name in a configuration under build/, not committed),
and the two headroom figures agree within 0.02 mV; the table gives the 1 mV
one, read against x_headroom's 50 mV by hand.

Limits are those of signoff/sontank.limits.toml (headroom: the project's row
x_headroom in signoff/sontank.toml): start-up >= 5 uA, resonance after trim
<= 1.5 %, gain at 915 MHz >= 10 dB, bandwidth 30-150 MHz, noise figure
<= 8 dB, ring ratio <= 0.05, headroom on X >= 50 mV.

## Results

| Bench | Corner | MOS, R/C, vdd, temp | Figures printed | Limits | Verdict |
|---|---|---|---|---|---|
| startup | ss_cold | ss, high, 1.71 V, -40 C | iref_ua 14.41 | >= 5 uA | met |
| startup | ff_hot, vdd 1.71 | ff, low, 1.71 V, 85 C | iref_ua 26.92 | >= 5 uA | met |
| startup | ss_hot, vdd 1.89 | ss, high, 1.89 V, 85 C | iref_ua 19.79 | >= 5 uA | met |
| startup | ss_lowrc | ss, low, 1.71 V, 85 C | iref_ua 28.24 | >= 5 uA | met |
| startup | ff_highrc | ff, high, 1.89 V, -40 C | iref_ua 14.28 | >= 5 uA | met |
| trim | ss_cold | ss, high, 1.71 V, -40 C | f0_err_pct 0.263, code 41, g915_db 25.85, gain_db 25.87, bw_mhz 94.1 | <= 1.5 %; >= 10 dB; >= 10 dB; 30-150 MHz | met |
| trim | ff_hot, vdd 1.71 | ff, low, 1.71 V, 85 C | f0_err_pct 0.478, code 15, g915_db 26.38, gain_db 26.41, bw_mhz 109.7 | <= 1.5 %; >= 10 dB; >= 10 dB; 30-150 MHz | met |
| trim | ss_hot, vdd 1.89 | ss, high, 1.89 V, 85 C | f0_err_pct 0.029, code 42, g915_db 32.23, gain_db 32.23, bw_mhz 42.5 | <= 1.5 %; >= 10 dB; >= 10 dB; 30-150 MHz | met (but see f_hi_mhz below) |
| trim | ss_lowrc | ss, low, 1.71 V, 85 C | f0_err_pct 0.287, code 17, g915_db 24.52, gain_db 24.53, bw_mhz 123.6 | <= 1.5 %; >= 10 dB; >= 10 dB; 30-150 MHz | met |
| trim | ff_highrc | ff, high, 1.89 V, -40 C | f0_err_pct 0.198, code 32, g915_db 30.05, gain_db 30.07, bw_mhz 56.9 | <= 1.5 %; >= 10 dB; >= 10 dB; 30-150 MHz | met |
| noise | ss_cold | ss, high, 1.71 V, -40 C | nf_db 5.47 (code 41) | <= 8 dB | met |
| noise | ff_hot, vdd 1.71 | ff, low, 1.71 V, 85 C | nf_db 6.72 (code 15) | <= 8 dB | met |
| noise | ss_hot, vdd 1.89 | ss, high, 1.89 V, 85 C | nf_db 7.38 (code 42) | <= 8 dB | met |
| noise | ss_lowrc | ss, low, 1.71 V, 85 C | nf_db 7.08 (code 17) | <= 8 dB | met |
| noise | ff_highrc | ff, high, 1.89 V, -40 C | nf_db 5.16 (code 32) | <= 8 dB | met |
| step | ss_cold | ss, high, 1.71 V, -40 C | ring_ratio 0.0037 (codes 0, 41, 63) | <= 0.05 | met |
| step | ff_hot, vdd 1.71 | ff, low, 1.71 V, 85 C | ring_ratio 0.00086 (codes 0, 15, 63) | <= 0.05 | met |
| step | ss_hot, vdd 1.89 | ss, high, 1.89 V, 85 C | ring_ratio 0.0021 (codes 0, 42, 63) | <= 0.05 | met |
| step | ss_lowrc | ss, low, 1.71 V, 85 C | ring_ratio 0.0011 (codes 0, 17, 63) | <= 0.05 | met |
| step | ff_highrc | ff, high, 1.89 V, -40 C | ring_ratio 0.0037 (codes 0, 32, 63) | <= 0.05 | met |
| ai | ss_cold | ss, high, 1.71 V, -40 C | headroom_mv_c63 89.3 (c0 149.2, trimmed code 41 107.1) | >= 50 mV | met |
| ai | ff_hot, vdd 1.71 | ff, low, 1.71 V, 85 C | headroom_mv_c63 185.7 (c0 302.7, trimmed code 15 271.5) | >= 50 mV | met |
| ai | ss_hot, vdd 1.89 | ss, high, 1.89 V, 85 C | headroom_mv_c63 244.2 (c0 327.6, trimmed code 42 273.9) | >= 50 mV | met |

Every row above was met by the second circuit. The noise and step benches
run the same trim procedure and chose the same code as the trim bench at
each corner; ai's own procedure chose the same codes (its ss_cold
resonance at code 41 reads 912.56 MHz against trim's 912.59 MHz; the
cause of that 0.03 MHz was not looked into).

**The trim range at ss_hot, 1.89 V.** The trim bench also prints f_lo_mhz
and f_hi_mhz, judged by trim_range_low (<= 750 MHz) and trim_range_high
(>= 1080 MHz). Both rows are stated at tt only (corners = ["tt"]); `--corner`
puts them at the crossing in place of tt. At ss_hot with 1.89 V,
trim_range_high is missed: f_hi_mhz = 1076.69 MHz (code 63), under 1080 MHz,
so that run exited 1 ("row trim_range_high, missed on the schematic: 1076.69
MHz (at least 1080) at ss_hot vdd=1.89"). It is not a specification miss (the
row holds at tt only) and the procedure still reached 915 MHz at code 42,
21 codes below the top of the range; but the range's upper end falls below
its typical bound when the slow corner gets the high supply. The other
crossings: f_lo / f_hi 510.3 / 1097.0 MHz (ss_cold), 720.1 / 1379.6
(ff_hot 1.71 V), 519.8 / 1076.7 (ss_hot 1.89 V), 696.0 / 1312.3 (ss_lowrc),
565.3 / 1212.0 (ff_highrc).

## The active inductor's Q (ai bench, no row)

The ai bench also prints the inductor's L and Q at codes 0, 63 and the
trimmed code (t). No file in signoff/ holds a row for them; the
architecture's DR-2 asks Q_p >= 15 and Q_s >= 30 at codes 0 and 63 (the
project's pending entry inductor_q). A negative Q_s is a series branch that
returns energy (the loop's excess phase at node a); q_t is the whole
inductor's Q at 915 MHz, negative where the inductor alone has a negative
Re Y at lx.

| Corner | L nH (c0 / c63 / t) | q_p (c0 / c63 / t) | q_s (c0 / c63 / t) | q_t (c0 / c63 / t) | Against DR-2 |
|---|---|---|---|---|---|
| ss_cold (code 41) | 97.3 / 20.8 / 30.0 | 2.74 / 7.97 / 6.33 | -2.80 / -36.3 / -7.90 | 20.6 / 10.2 / 30.0 | below (Q_p < 15; Q_s negative) |
| ff_hot, vdd 1.71 (code 15) | 51.8 / 13.5 / 31.3 | 4.48 / 10.69 / 6.27 | -4.74 / 19.8 / -7.28 | 46.8 / 6.95 / 40.6 | below (Q_p < 15; Q_s < 30 or negative) |
| ss_hot, vdd 1.89 (code 42) | 93.0 / 20.5 / 28.7 | 2.87 / 8.02 / 6.48 | -2.86 / -8.16 / -5.64 | 27.6 / 248.6 / -56.4 | below (Q_p < 15; Q_s negative) |

At ss_hot with 1.89 V the inductor alone has a negative conductance at the
trimmed code (Re Y(lx) -0.107 mS, q_t -56.4); in the amplifier, Re Y(lx) is
+0.281 mS at that code (the ai log's echo), and the step bench's ring ratio
there is 0.0021.
