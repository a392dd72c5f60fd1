"""Known answers of the model bench's extraction and linearity measurements
(sontank/modelfit.py)."""

import math

import numpy as np
import pytest

from sontank import modelfit as mf

# a tank of known elements: the gyrator's L = C_X / (gm1 gm2) = 0.25 pF /
# (12 mS * 0.6 mS) = 34.7 nH with about 1 pF at lx; every other element small
ELEMENTS = {
    "g_in": 0.04, "c_in": 0.0, "gt": -0.018, "ct": 0.0,
    "g_t": 0.5e-3, "c_t": 0.1e-12, "c_c": 1.9e-12,
    "g_l": 0.05e-3, "c_l": 0.9e-12, "gm2": 0.6e-3, "cm2": 0.0,
    "gm1": 12e-3, "cm1": 0.0, "g_x": 0.02e-3, "c_x": 0.25e-12,
    "a_b": 0.75, "t_b": 0.0,
}


def y_of(el, freq):
    """The Y table (5 x 4) that elements() must invert, at freq."""
    jw = 2j * math.pi * freq
    y = np.zeros((5, 4), complex)
    y[0, 0] = el["g_in"] + jw * el["c_in"]
    y[1, 0] = el["gt"] + jw * el["ct"]
    y[1, 1] = el["g_t"] + jw * (el["c_t"] + el["c_c"])
    y[1, 2] = y[2, 1] = -jw * el["c_c"]
    y[2, 2] = el["g_l"] + el["gm2"] + jw * (el["c_l"] + el["c_c"])
    y[2, 3] = -el["gm2"] + jw * el["cm2"]
    y[3, 2] = el["gm1"] + jw * el["cm1"]
    y[3, 3] = el["g_x"] + jw * el["c_x"]
    y[4, 2] = el["a_b"] + jw * el["t_b"]
    return y


def y_lines(table):
    out = []
    for code, by_f in table.items():
        for f, y in by_f.items():
            for drive in range(4):
                for row in range(5):
                    v = y[row, drive]
                    out.append(f"MODEL_Y {code} {f} {drive + 1} {row + 1} {float(v.real)!r} {float(v.imag)!r}")
    return out


def analytic_f0(el):
    """Lossless limit: L = C_X/(gm1 gm2) against all capacitance on lx (the
    tank behind C_c in series with its own capacitance)."""
    ind = el["c_x"] / (el["gm1"] * el["gm2"])
    c_tank = el["c_t"]
    c_series = el["c_c"] * c_tank / (el["c_c"] + c_tank)
    return 1 / (2 * math.pi * math.sqrt(ind * (el["c_l"] + c_series)))


def test_elements_invert_y():
    got = mf.elements(y_of(ELEMENTS, 0.9e9), 0.9e9)
    for key, value in ELEMENTS.items():
        assert got[key] == pytest.approx(value, abs=1e-18 + 1e-9 * abs(value)), key


def test_peak_matches_the_gyrator_equation():
    # the source and the CG's transadmittance only scale the response; with
    # the tank's loss small the peak is the lossless resonance within 1 %
    f0 = analytic_f0(ELEMENTS)
    assert 0.8e9 < f0 < 1.2e9
    assert mf.peak_frequency(ELEMENTS) == pytest.approx(f0, rel=0.01)
    doubled = dict(ELEMENTS, gm1=2 * ELEMENTS["gm1"])
    assert mf.peak_frequency(doubled) == pytest.approx(f0 * math.sqrt(2), rel=0.01)


def test_fixed_point_with_frequency_dependent_capacitance():
    # C_X grows with frequency; the fixed point must land where the elements
    # taken at the peak predict that same peak
    grid = [0.5e9 + 0.1e9 * k for k in range(12)]

    def at(f):
        return dict(ELEMENTS, c_x=ELEMENTS["c_x"] * (1 + 0.2 * (f / 1e9 - 0.9)))
    by_f = {f: y_of(at(f), f) for f in grid}
    freq, el = mf.fixed_point(by_f)
    assert mf.peak_frequency(at(freq)) == pytest.approx(freq, rel=2e-4)
    assert el["c_x"] == pytest.approx(at(freq)["c_x"], rel=1e-3)


def test_read_y_round_trip_and_faults():
    table = {0: {0.9e9: y_of(ELEMENTS, 0.9e9)}, 32: {0.9e9: y_of(ELEMENTS, 0.9e9)}}
    lines = y_lines(table)
    got = mf.read_y(lines)
    assert np.allclose(got[32][0.9e9], table[32][0.9e9])
    # the driven node and the row must not be swapped: Y[x, lx] is gm1
    assert got[0][0.9e9][3, 2].real == pytest.approx(ELEMENTS["gm1"])
    with pytest.raises(mf.ModelFitError):
        mf.read_y(lines[:-1])                      # an entry missing
    with pytest.raises(mf.ModelFitError):
        mf.read_y(lines + lines[:1])               # an entry twice
    bad = list(lines)
    bad[3] = bad[3].replace(bad[3].split()[5], "1.2.3")
    with pytest.raises(mf.ModelFitError):
        mf.read_y(bad)                             # garbled number
    with pytest.raises(mf.ModelFitError):
        mf.read_y(["ngspice said nothing"])        # no lines at all


def test_interp_refuses_extrapolation():
    by_f = {f: y_of(ELEMENTS, f) for f in (0.6e9, 0.8e9, 1.0e9, 1.2e9)}
    assert np.allclose(mf.interp_y(by_f, 0.9e9), y_of(ELEMENTS, 0.9e9))
    with pytest.raises(mf.ModelFitError):
        mf.interp_y(by_f, 1.3e9)


def test_fit_law_known_exponent():
    codes = [0, 16, 32, 48, 63]
    values = [1.5e-3 * ((40 + c) / 72) ** 0.8 for c in codes]
    ref, p, resid = mf.fit_law(codes, values, 40)
    assert ref == pytest.approx(1.5e-3, rel=1e-9)
    assert p == pytest.approx(0.8, rel=1e-9)
    assert resid < 1e-9
    with pytest.raises(mf.ModelFitError):
        mf.fit_law(codes, [-v for v in values], 40)


def test_fit_quad_known():
    codes = [0, 16, 32, 48, 63]
    q0, q1, q2 = mf.fit_quad(codes, [1 + 2 * (c / 63) - 3 * (c / 63) ** 2 for c in codes])
    assert (q0, q1, q2) == pytest.approx((1, 2, -3), abs=1e-9)


def test_taylor_known_polynomial():
    dv = np.linspace(-0.04, 0.04, 17)
    i = 1e-4 + 2e-3 * dv + 3e-3 * dv ** 2 - 4e-3 * dv ** 3
    gm, gm2, gm3 = mf.taylor(dv, i)
    assert (gm, gm2, gm3) == pytest.approx((2e-3, 3e-3, -4e-3), rel=1e-6)
    with pytest.raises(mf.ModelFitError):
        mf.taylor(dv[::-1], i[::-1])               # a sweep that runs down
    with pytest.raises(mf.ModelFitError):
        mf.taylor(dv[:4], i[:4])                   # too few points


def test_one_bin_amplitude_phase_and_faults():
    t = np.arange(0, 400e-9, 10e-12)
    x = 0.3 * np.sin(2 * math.pi * 915e6 * t) + 0.01 * np.cos(2 * math.pi * 910e6 * t)
    a = mf.one_bin(t, x, 915e6, 200e-9, 400e-9)
    assert abs(a) == pytest.approx(0.3, rel=1e-6)
    assert np.angle(a) == pytest.approx(-math.pi / 2, abs=1e-6)   # a sine lags a cosine
    assert abs(mf.one_bin(t, x, 910e6, 200e-9, 400e-9)) == pytest.approx(0.01, rel=1e-5)
    with pytest.raises(mf.ModelFitError):
        mf.one_bin(t, x, 915.5e6, 200e-9, 400e-9)  # not a whole number of periods
    with pytest.raises(mf.ModelFitError):
        mf.one_bin(t[:10000], x[:10000], 915e6, 0, 200e-9)      # the window past the end
    t2 = t.copy()
    t2[5] += 3e-12
    with pytest.raises(mf.ModelFitError):
        mf.one_bin(t2, x, 915e6, 200e-9, 400e-9)   # not uniform


def test_iip3_of_a_known_cubic():
    # y = a1 x + a3 x^3: the input IP3 amplitude is sqrt(4/3 |a1/a3|)
    a1, a3 = 10.0, -2000.0
    a_ip3 = math.sqrt(4 / 3 * abs(a1 / a3))
    t = np.arange(0, 900e-9, 10e-12)
    for amp in (2e-3, 4e-3):
        x = amp * (np.sin(2 * math.pi * 914e6 * t) + np.sin(2 * math.pi * 916e6 * t))
        y = a1 * x + a3 * x ** 3
        fund = abs(mf.one_bin(t, y, 914e6, 400e-9, 900e-9))
        im3 = abs(mf.one_bin(t, y, 918e6, 400e-9, 900e-9))
        got = mf.iip3_dbm(mf.available_dbm(amp), fund, im3)
        assert got == pytest.approx(mf.available_dbm(a_ip3), abs=0.05)
    with pytest.raises(mf.ModelFitError):
        mf.iip3_dbm(-90, 1.0, 0.0)


def test_available_power():
    # 1 mW available from 50 ohm: open-circuit amplitude 2 sqrt(2 * 50 * 1e-3)
    assert mf.available_dbm(2 * math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)


def test_p1db():
    levels = [-100, -90, -80, -70, -60]
    assert mf.p1db_dbm(levels, [30, 30, 29.8, 29.0, 27.0]) == pytest.approx(-70.0)
    assert mf.p1db_dbm(levels, [30, 30, 30, 29.9, 29.5]) is None
    with pytest.raises(mf.ModelFitError):
        mf.p1db_dbm(levels, [30, 27, 25, 20, 10])
    with pytest.raises(mf.ModelFitError):
        mf.p1db_dbm(levels[::-1], [30, 30, 29.8, 29.0, 27.0])


def test_p1db_interpolates_between_levels():
    # -0.6 dB at -70, -1.6 dB at -60: the crossing is 0.4 of the way
    assert mf.p1db_dbm([-80, -70, -60], [30, 29.4, 28.4]) == pytest.approx(-66.0)


def test_worst_difference_both_orders():
    a = (0, 620e6, 626e6)        # +0.97 %
    b = (63, 1290e6, 1280e6)     # -0.78 %
    assert mf.worst_difference_pct([a, b]) == pytest.approx((0.9677, 0), abs=1e-3)
    assert mf.worst_difference_pct([b, a]) == pytest.approx((0.9677, 0), abs=1e-3)
    with pytest.raises(mf.ModelFitError):
        mf.worst_difference_pct([])
