"""Parameter extraction and linearity measurements of the Sontank model.

The model bench (model/extract.py) runs block simulations and hands their
printed lines to these functions:

- the small-signal admittance matrix of the amplifier's nodes rf_in, tank, lx
  and X, each node driven in turn while the others are held (read_y), and the
  buffer's output per driven volt, at a grid of frequencies and codes;
- the element values of the model's equations from that matrix at one
  frequency (elements), the resonance those elements give (peak_frequency,
  the same peak of |v(rf_out) / v(rf_in)| as the procedure's), and the
  extraction frequency found as a fixed point: the elements are taken at the
  resonance that they themselves predict (fixed_point);
- the DAC's law gm = gm_r ((B + code) / (B + code_r))^p (fit_law) and the
  quadratic in u = code / 63 for every other element (fit_quad);
- a device's Taylor coefficients from a DC sweep (taylor);
- one-bin DFT amplitudes from a uniformly sampled transient (one_bin), the
  input IP3 from two tones (iip3_dbm) and the 1 dB compression point
  (p1db_dbm).

Every function raises ModelFitError on an input it cannot use; none returns a
default in place of a figure.
"""

import math

import numpy as np

from sontank.errors import DeembedError, finite_number

NODES = ("rf_in", "tank", "lx", "x")
OUT_ROW = 4                  # row of the Y table that holds v(rf_out) per driven volt
SOURCE_R = 50.0              # the bench's RF source (drive_fixture.inc)
SOURCE_C = 1e-9              # its off-chip DC block


class ModelFitError(DeembedError):
    """A model parameter or a linearity figure that the inputs cannot give."""


def field_number(text, where):
    """A finite number, or ModelFitError naming where."""
    return finite_number(text, where, ModelFitError)


def tagged(lines, tag):
    """The fields after `tag` of every line that starts with it."""
    out = [line.split()[1:] for line in lines if line.split()[:1] == [tag]]
    if not out:
        raise ModelFitError(f"no '{tag}' line in the simulation's output")
    return out


def read_y(lines, tag="MODEL_Y"):
    """Parse lines 'TAG code f_hz drive row re im' into {code: {f: Y}}.

    drive is the driven node 1..4 (NODES order), row 1..4 the node whose
    holder current is given (the admittance Y[row, drive]) or 5 for v(rf_out).
    Every (code, f) must have all 4 x 5 entries, each once.
    """
    table = {}
    seen = {}
    for number, fields in enumerate(tagged(lines, tag), start=1):
        where = f"{tag} line {number}"
        if len(fields) != 6:
            raise ModelFitError(f"{where}: {len(fields)} fields, expected 6")
        code = field_number(fields[0], where)
        freq = field_number(fields[1], where)
        drive = field_number(fields[2], where)
        row = field_number(fields[3], where)
        if code != int(code) or not 0 <= code <= 63:
            raise ModelFitError(f"{where}: code {fields[0]} is no code 0..63")
        if drive not in (1, 2, 3, 4) or row not in (1, 2, 3, 4, 5):
            raise ModelFitError(f"{where}: drive {fields[2]} or row {fields[3]} out of range")
        if freq <= 0:
            raise ModelFitError(f"{where}: frequency {fields[1]} is not positive")
        value = complex(field_number(fields[4], where), field_number(fields[5], where))
        key = (int(code), freq)
        cell = (int(row) - 1, int(drive) - 1)
        seen.setdefault(key, set())
        if cell in seen[key]:
            raise ModelFitError(f"{where}: entry {cell} at code {key[0]}, {freq} Hz given twice")
        seen[key].add(cell)
        table.setdefault(key[0], {}).setdefault(freq, np.zeros((5, 4), complex))[cell] = value
    for (code, freq), cells in seen.items():
        if len(cells) != 20:
            raise ModelFitError(f"code {code}, {freq} Hz: {len(cells)} of the 20 entries")
    return table


def interp_y(by_freq, freq):
    """Y at `freq` from a code's grid: a cubic through the four nearest
    points, for G = Re Y and C = Im Y / w separately (C and G vary slowly;
    the susceptance itself grows with w). No extrapolation."""
    grid = np.array(sorted(by_freq))
    if len(grid) < 4:
        raise ModelFitError(f"{len(grid)} frequencies in the grid, at least 4 needed")
    if not grid[0] <= freq <= grid[-1]:
        raise ModelFitError(f"{freq:.4g} Hz lies outside the extraction grid "
                            f"{grid[0]:.4g}-{grid[-1]:.4g} Hz")
    near = np.sort(grid[np.argsort(np.abs(grid - freq))[:4]])
    g_part = np.zeros((5, 4))
    c_part = np.zeros((5, 4))
    for k, fk in enumerate(near):
        weight = 1.0
        for j, fj in enumerate(near):
            if j != k:
                weight *= (freq - fj) / (fk - fj)
        g_part += weight * by_freq[fk].real
        c_part += weight * by_freq[fk].imag / (2 * math.pi * fk)
    return g_part + 1j * 2 * math.pi * freq * c_part


def elements(y, freq):
    """The model's element values from Y (5 x 4, NODES order, rf_out row) at
    `freq`: conductances in S, capacitances in F (each the susceptance / w),
    names as in model/sontank_model.va."""
    w = 2 * math.pi * freq
    g, c = y.real, y.imag / w
    c_c = -(c[1, 2] + c[2, 1]) / 2
    gm2 = -g[2, 3]
    return {
        "g_in": g[0, 0], "c_in": c[0, 0],
        "gt": g[1, 0], "ct": c[1, 0],
        "g_t": g[1, 1], "c_t": c[1, 1] - c_c,
        "c_c": c_c,
        "g_l": g[2, 2] - gm2, "c_l": c[2, 2] - c_c,
        "gm2": gm2, "cm2": c[2, 3],
        "gm1": g[3, 2], "cm1": c[3, 2],
        "g_x": g[3, 3], "c_x": c[3, 3],
        "a_b": g[OUT_ROW, 2], "t_b": c[OUT_ROW, 2],
    }


def gain(el, freqs):
    """|v(rf_out) / v(rf_in)| of the model's linear equations with the bench's
    source (50 ohm behind 1 nF) at each frequency."""
    out = []
    for f in np.atleast_1d(freqs):
        w = 2 * math.pi * f
        jw = 1j * w
        ys = 1 / (SOURCE_R + 1 / (jw * SOURCE_C))
        a = np.zeros((4, 4), complex)
        a[0, 0] = el["g_in"] + jw * el["c_in"] + ys
        a[1, 0] = el["gt"] + jw * el["ct"]
        a[1, 1] = el["g_t"] + jw * (el["c_t"] + el["c_c"])
        a[1, 2] = a[2, 1] = -jw * el["c_c"]
        a[2, 2] = el["g_l"] + el["gm2"] + jw * (el["c_l"] + el["c_c"])
        a[2, 3] = -el["gm2"] + jw * el["cm2"]
        a[3, 2] = el["gm1"] + jw * el["cm1"]
        a[3, 3] = el["g_x"] + jw * el["c_x"]
        rhs = np.array([ys, 0, 0, 0], complex)
        v = np.linalg.solve(a, rhs)
        vout = (el["a_b"] + jw * el["t_b"]) * v[2]
        out.append(abs(vout / v[0]))
    return np.array(out)


def peak_frequency(el, lo=0.4e9, hi=1.8e9):
    """The resonance as the procedure finds it: the largest |gain| on a
    10 MHz grid over lo..hi, a 1 MHz grid +-12 MHz about it, a parabola
    through the top three points. A peak on the window's edge is none."""
    coarse = np.linspace(lo, hi, int(round((hi - lo) / 10e6)) + 1)
    g = gain(el, coarse)
    k = int(np.argmax(g))
    if k in (0, len(coarse) - 1):
        raise ModelFitError(f"the model's peak lies on the window edge ({coarse[k] / 1e6:.1f} MHz)")
    fine = np.linspace(coarse[k] - 12e6, coarse[k] + 12e6, 25)
    g = gain(el, fine)
    k = int(np.argmax(g))
    if k in (0, len(fine) - 1):
        raise ModelFitError("the fine sweep did not hold the peak")
    y0, y1, y2 = g[k - 1], g[k], g[k + 1]
    d = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    return fine[k] + d * (fine[k + 1] - fine[k])


def fixed_point(by_freq, start=915e6, tol=1e-5, rounds=12):
    """Elements taken at the resonance that they predict: start at `start`,
    take Y there, find the peak, take Y at the peak, until the frequency
    moves by less than tol (relative). Returns (frequency, elements)."""
    freq = start
    for _ in range(rounds):
        el = elements(interp_y(by_freq, freq), freq)
        new = peak_frequency(el)
        if abs(new - freq) <= tol * freq:
            return new, elements(interp_y(by_freq, new), new)
        freq = new
    raise ModelFitError(f"the extraction frequency did not settle in {rounds} rounds "
                        f"(last {freq:.6g} Hz)")


def fit_law(codes, values, base, code_ref=32):
    """Least-squares fit of values = v_ref ((base + code) / (base + code_ref))^p
    in log-log. Returns (v_ref, p, worst relative residual)."""
    codes = np.asarray(codes, float)
    values = np.asarray(values, float)
    if len(codes) < 3 or len(codes) != len(values):
        raise ModelFitError("the law needs three or more codes, each with a value")
    if np.any(values <= 0):
        raise ModelFitError(f"a transconductance for the law is not positive: {values}")
    x = np.log((base + codes) / (base + code_ref))
    p, lv = np.polyfit(x, np.log(values), 1)
    fitted = np.exp(lv) * np.exp(p * x)
    return float(np.exp(lv)), float(p), float(np.max(np.abs(fitted / values - 1)))


def fit_quad(codes, values):
    """Least-squares q0 + q1 u + q2 u^2, u = code / 63; returns (q0, q1, q2)."""
    codes = np.asarray(codes, float)
    if len(codes) < 3 or len(codes) != len(values):
        raise ModelFitError("a quadratic needs three or more codes, each with a value")
    q2, q1, q0 = np.polyfit(codes / 63, np.asarray(values, float), 2)
    return float(q0), float(q1), float(q2)


def taylor(offsets, currents, degree=4):
    """Taylor coefficients of I(v0 + dv) = I0 + a1 dv + a2 dv^2 + a3 dv^3 + ...
    from a sweep about the bias (offsets in V, symmetric about 0, spaced
    evenly). Returns (a1, a2, a3): gm, gm2, gm3 in A/V, A/V^2, A/V^3."""
    dv = np.asarray(offsets, float)
    i = np.asarray(currents, float)
    if len(dv) != len(i) or len(dv) < degree + 3:
        raise ModelFitError(f"a Taylor fit of degree {degree} needs {degree + 3} or more points")
    if not np.all(np.isfinite(i)):
        raise ModelFitError("a current in the sweep is not finite")
    if abs(dv.min() + dv.max()) > 1e-6 or np.any(np.diff(dv) <= 0):
        raise ModelFitError("the sweep is not increasing and symmetric about the bias")
    coeffs = np.polyfit(dv, i, degree)[::-1]
    return float(coeffs[1]), float(coeffs[2]), float(coeffs[3])


def one_bin(t, x, freq, t_from, t_to):
    """Complex amplitude (peak) of the component at `freq` over t_from..t_to
    of a uniformly sampled signal; the window must hold a whole number of
    periods (within 1e-6 of one) so that the other tones fall on zeros."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if len(t) != len(x) or len(t) < 16:
        raise ModelFitError("a signal of fewer than 16 samples, or times and values of unequal length")
    step = np.diff(t)
    if np.any(step <= 0) or np.max(np.abs(step - step.mean())) > 1e-6 * step.mean():
        raise ModelFitError("the samples are not on a uniform time grid")
    cycles = freq * (t_to - t_from)
    if abs(cycles - round(cycles)) > 1e-6 * max(1, cycles):
        raise ModelFitError(f"the window holds {cycles:.6g} periods of {freq:.6g} Hz, not a whole number")
    sel = (t >= t_from - step.mean() / 2) & (t < t_to - step.mean() / 2)
    n = int(np.count_nonzero(sel))
    expected = int(round((t_to - t_from) / step.mean()))
    if n != expected:
        raise ModelFitError(f"the window holds {n} samples, expected {expected}: the signal is short")
    return complex(2 / n * np.sum(x[sel] * np.exp(-2j * math.pi * freq * t[sel])))


def available_dbm(amplitude):
    """Available power of a 50 ohm source of open-circuit peak amplitude."""
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_R) / 1e-3)


def iip3_dbm(pin_dbm, fund, im3):
    """Input IP3 from one two-tone run: pin_dbm the available power of each
    tone, fund and im3 the output amplitudes of a fundamental and of the
    third-order product next to it (same units). IIP3 = Pin + (F - I) / 2
    in dB."""
    if fund <= 0 or im3 <= 0:
        raise ModelFitError(f"amplitudes must be positive (fundamental {fund}, IM3 {im3})")
    return pin_dbm + 20 * math.log10(fund / im3) / 2


def p1db_dbm(levels, gains_db):
    """The input level where the gain first falls 1 dB below the gain at the
    lowest level (linear in dB between levels). None when no level reaches
    -1 dB; ModelFitError when the first level after the reference already
    does (no bracket) or the levels are not increasing."""
    levels = np.asarray(levels, float)
    comp = np.asarray(gains_db, float) - gains_db[0]
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise ModelFitError("the levels must be two or more, increasing")
    for k in range(1, len(levels)):
        if comp[k] <= -1:
            if k == 1 and comp[k] < -1:
                raise ModelFitError("the first level after the reference is already past -1 dB")
            a = (-1 - comp[k - 1]) / (comp[k] - comp[k - 1])
            return float(levels[k - 1] + a * (levels[k] - levels[k - 1]))
    return None


def worst_difference_pct(pairs):
    """Largest |f_model - f_transistors| / f_transistors in %, over
    (code, f_transistors, f_model) triples; returns (pct, code)."""
    if not pairs:
        raise ModelFitError("no code to compare")
    worst = None
    for code, f_tr, f_mod in pairs:
        if f_tr <= 0 or f_mod <= 0:
            raise ModelFitError(f"code {code}: a resonance that is not positive")
        err = abs(f_mod - f_tr) / f_tr * 100
        if worst is None or err > worst[0]:
            worst = (err, code)
    return worst
