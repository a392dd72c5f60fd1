"""Tests of the pad de-embedding and one-port figures (sontank/) and of the
pads bench's post script (benches/pads_post.py).

Known answers are built analytically with numpy and scikit-rf (the pad as a
chain matrix cascaded onto the DUT), never by a simulator.
Run: python3 -m pytest -q tests/test_deembed.py
"""

import os
import subprocess
import sys

import numpy as np
import pytest
import skrf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)  # the package sontank/ lives at the project root

from sontank import oneport  # noqa: E402
from sontank.deembed import (GSG_PAD, check_same_grid, deembed_chain,  # noqa: E402
                             deembed_open_short, dummies, embed, extract_pad,
                             impedance_network, read_s1p)
from sontank.errors import FigureError, InputError, StandardsError  # noqa: E402
from sontank.wrdata import read_wrdata_s11  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
F0 = 915e6
W0 = 2 * np.pi * F0
# Inductor of the specification's test: 17 nH with Q = 15 at 915 MHz.
L_RL = 17e-9
R_RL = W0 * L_RL / 15.0


def sweep():
    """100 MHz to 3 GHz in 5 MHz steps (915 MHz is a point)."""
    return skrf.Frequency(100, 3000, 581, unit="MHz")


def at915(freq, values):
    return values[int(np.argmin(np.abs(freq.f - F0)))]


def series_rl(freq):
    w = 2 * np.pi * freq.f
    return impedance_network(freq.f, R_RL + 1j * w * L_RL, "rl")


def tank(f, r=6.5, l_h=17e-9, c=0.58e-12):
    """Series R-L with a parallel C: a lossy tank, Z in ohm."""
    w = 2 * np.pi * np.asarray(f)
    return 1 / (1j * w * c + 1 / (r + 1j * w * l_h))


# ------------------------------------------------------------ de-embedding

def test_extract_pad_finds_the_gsg_elements():
    op, sh = dummies(sweep())
    pad = extract_pad(op, sh)
    assert pad.c1 == pytest.approx(0.53e-12, rel=1e-6)
    assert pad.r == pytest.approx(4.0, rel=1e-6)
    assert pad.c2 == pytest.approx(0.1e-12, rel=1e-6)


def test_chain_recovers_rlc_l_and_q_within_2_pct():
    freq = sweep()
    op, sh = dummies(freq)
    z = deembed_chain(embed(series_rl(freq)), extract_pad(op, sh)).z[:, 0, 0]
    assert at915(freq, oneport.inductance(freq.f, z)) == pytest.approx(L_RL, rel=0.02)
    assert at915(freq, oneport.quality(freq.f, z)) == pytest.approx(15.0, rel=0.02)


def test_open_short_misses_q_of_the_same_rlc():
    freq = sweep()
    op, sh = dummies(freq)
    z = deembed_open_short(embed(series_rl(freq)), op, sh).z[:, 0, 0]
    q_err = at915(freq, oneport.quality(freq.f, z)) / 15.0 - 1
    assert 0.04 < q_err < 0.10  # +7.4 %: C2 behind R turns the phase
    assert at915(freq, oneport.inductance(freq.f, z)) == pytest.approx(L_RL, rel=0.02)
    w = 2 * np.pi * freq.f  # the exact result for this pad, as documented
    z_rl = R_RL + 1j * w * L_RL
    assert np.allclose(z, z_rl * (1 + 1j * w * GSG_PAD.r * GSG_PAD.c2) ** 2, rtol=1e-9)


def test_chain_keeps_a_tank_srf():
    freq = sweep()
    op, sh = dummies(freq)
    intr = impedance_network(freq.f, tank(freq.f), "tank")
    z = deembed_chain(embed(intr), extract_pad(op, sh)).z[:, 0, 0]
    assert oneport.srf(freq.f, z) == pytest.approx(oneport.srf(freq.f, intr.z[:, 0, 0]), rel=1e-6)


def test_swapped_open_and_short_raise():
    freq = sweep()
    op, sh = dummies(freq)
    dut = embed(series_rl(freq))
    with pytest.raises(StandardsError, match="swapped"):
        deembed_open_short(dut, sh, op)
    with pytest.raises(StandardsError, match="swapped"):
        extract_pad(sh, op)


def test_open_that_is_not_capacitive_raises():
    freq = sweep()
    _, sh = dummies(freq)
    inductive = impedance_network(freq.f, 1000 + 2j * np.pi * freq.f * 10e-9, "open")
    with pytest.raises(StandardsError, match="not capacitive"):
        extract_pad(inductive, sh)


def test_dummies_off_the_pad_model_raise():
    freq = sweep()
    op, _ = dummies(freq)
    # a short with 0.5 nH in it: Re Y of the short is no longer constant
    w = 2 * np.pi * freq.f
    z_short = 1 / (1j * w * GSG_PAD.c1 + 1 / (GSG_PAD.r + 1j * w * 0.5e-9))
    sh = impedance_network(freq.f, z_short, "short")
    with pytest.raises(StandardsError, match="do not fit"):
        extract_pad(op, sh)


def test_grids_that_disagree_raise():
    op, sh = dummies(sweep())
    short_sweep = skrf.Frequency(100, 2995, 580, unit="MHz")
    with pytest.raises(InputError, match="grids disagree"):
        deembed_open_short(embed(series_rl(short_sweep)), op, sh)
    with pytest.raises(InputError, match="grids disagree"):
        check_same_grid(op, dummies(short_sweep)[1])


@pytest.mark.parametrize("name", ["deembed_garbled.s1p", "deembed_truncated.s1p",
                                  "deembed_nan.s1p", "deembed_missing.s1p"])
def test_bad_touchstone_raises(name):
    with pytest.raises(InputError):
        read_s1p(os.path.join(CASES, name))


def test_bad_wrdata_raises(tmp_path):
    good = " frequency       S_1_1           S_1_1\n" + "".join(
        f" {f:.8e}  {0.1:.8e}  {0.2:.8e}\n" for f in (1e8, 2e8, 3e8))
    assert len(read_wrdata_s11(_write(tmp_path / "good.txt", good))[0]) == 3
    port5 = good.replace("S_1_1", "S_5_5")                    # another port's reflection
    f, s11 = read_wrdata_s11(_write(tmp_path / "port5.txt", port5))
    assert np.allclose(f, [1e8, 2e8, 3e8]) and np.allclose(s11, 0.1 + 0.2j)
    for text in (good.replace("S_1_1", "S_2_1", 1),          # wrong vector
                 good.replace("S_1_1", "S_2_1"),             # a transmission, named twice
                 good.replace("S_1_1", "S_5_5", 1),          # two different ports
                 good.replace("S_1_1", "S_0_0"),             # no port 0
                 good.replace("frequency", "time", 1),       # not a frequency scale
                 good.replace("2.00000000e-01\n", "x\n", 1),  # non-numeric
                 good[:-20],                                  # truncated row
                 good.replace("1.00000000e-01", "nan", 1),    # NaN
                 good.splitlines(True)[0]):                   # no rows
        with pytest.raises(InputError):
            read_wrdata_s11(_write(tmp_path / "bad.txt", text))
    with pytest.raises(InputError, match="missing"):
        read_wrdata_s11(str(tmp_path / "none.txt"))


# ------------------------------------------------------------ one-port figures

def test_s11_known_answers():
    assert oneport.s11_db(100.0) == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)
    assert oneport.s11_db(25.0) == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)
    assert oneport.s11_db(50.0) < -200
    assert oneport.s11_db(50.5) == pytest.approx(20 * np.log10(0.5 / 100.5), abs=1e-9)


def test_inductance_and_q_signs():
    f = np.array([0.5e9, 1e9, 2e9])
    w = 2 * np.pi * f
    z_l = 1.0 + 1j * w * 10e-9
    assert np.allclose(oneport.inductance(f, z_l), 10e-9, rtol=1e-12)
    assert np.allclose(oneport.quality(f, z_l), w * 10e-9, rtol=1e-12)  # positive
    z_c = 1.0 + 1 / (1j * w * 1e-12)
    assert np.all(oneport.inductance(f, z_c) < 0) and np.all(oneport.quality(f, z_c) < 0)
    assert np.all(oneport.quality(f, -1.0 + 1j * w * 10e-9) < 0)  # negative resistance


def test_srf_of_parallel_lc():
    f = np.linspace(0.5e9, 3e9, 251)  # 10 MHz steps
    z = tank(f, r=0.01, l_h=10e-9, c=1e-12)
    f_lc = 1 / (2 * np.pi * np.sqrt(10e-9 * 1e-12))
    assert oneport.srf(f, z) == pytest.approx(f_lc, rel=1e-4)
    with pytest.raises(FigureError, match="no self-resonance"):
        oneport.srf(f, 1.0 + 2j * np.pi * f * 10e-9)


def test_qmax_lmax_pick_below_srf_where_inductive():
    f = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    # Q: -10 (Re Z < 0), 30, 20, then capacitive, then Q = 50 above the SRF
    z = np.array([-1 + 10j, 1 + 30j, 3 + 60j, 1 - 5j, -1 - 50j])
    assert oneport.qmax(f, z) == (30.0, 2e9)
    l_h, f_l = oneport.lmax(f, z)
    assert f_l == 3e9 and l_h == pytest.approx(60 / (2 * np.pi * 3e9), rel=1e-12)
    assert 3e9 < oneport.srf(f, z) < 4e9


def test_worst_in_band_both_orders():
    f = np.array([863e6, 880e6, 900e6, 928e6])
    assert oneport.worst_in_band(f, [-5, -12, -15, -20], 863e6, 928e6) == (-5, 863e6)
    assert oneport.worst_in_band(f, [-20, -15, -12, -5], 863e6, 928e6) == (-5, 928e6)
    g = np.array([850e6, 880e6, 900e6, 940e6])  # edges interpolated
    worst, at = oneport.worst_in_band(g, [-20, -15, -12, -5], 863e6, 928e6)
    assert at == 928e6 and worst == pytest.approx(-12 + 7 * 28 / 40)
    with pytest.raises(FigureError, match="does not cover"):
        oneport.worst_in_band(f[1:], [-12, -15, -20], 863e6, 928e6)


# ------------------------------------------------------------ pads_post.py

def _write(path, text):
    with open(path, "w") as fh:
        fh.write(text)
    return str(path)


def _write_wrdata(path, f, z):
    s = (z - 50) / (z + 50)
    rows = "".join(f" {a:.8e}  {b:.8e}  {c:.8e} \n" for a, b, c in zip(f, s.real, s.imag))
    _write(path, " frequency       S_1_1           S_1_1          \n" + rows)


def _bench_files(folder, ai=None):
    """The eight files of the pads deck, from analytic structures; ai is the
    AI test structure's impedance on sweep() (default: tank())."""
    freq = sweep()
    w = 2 * np.pi * freq.f
    amp = 60 / (1 + 1j * w * 60 * 0.4e-12)  # 60 ohm || 0.4 pF
    op, sh = dummies(freq)
    for structure, z in (("amp", amp), ("ai", tank(freq.f) if ai is None else ai)):
        intr = impedance_network(freq.f, z, structure)
        for part, net in (("dut", embed(intr)), ("open", op), ("short", sh), ("intr", intr)):
            _write_wrdata(os.path.join(folder, f"{structure}_{part}.txt"), freq.f, net.z[:, 0, 0])


def _run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/pads_post.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_pads_post_end_to_end(tmp_path):
    _bench_files(tmp_path)
    run = _run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    fig = {}
    for line in run.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            fig[name] = float(value)
    assert list(fig) == ["s11_db", "s11_intr_db", "f0_deemb_err_pct",
                         "ai_srf_pad_mhz", "ai_srf_deemb_mhz", "ai_srf_intr_mhz",
                         "ai_qmax_pad", "ai_qmax_deemb", "ai_qmax_intr",
                         "ai_lmax_pad_nh", "ai_lmax_deemb_nh", "ai_lmax_intr_nh",
                         "ai_srf_os_mhz", "ai_qmax_os"]
    band = np.linspace(863e6, 928e6, 651)
    s11_band = oneport.s11_db(60 / (1 + 2j * np.pi * band * 60 * 0.4e-12))
    assert fig["s11_intr_db"] == pytest.approx(s11_band.max(), abs=0.02)
    assert fig["s11_db"] == pytest.approx(fig["s11_intr_db"], abs=1e-3)
    r, l_h, c = 6.5, 17e-9, 0.58e-12  # the tank's SRF: Im Y = 0
    srf_mhz = np.sqrt(1 / (l_h * c) - (r / l_h) ** 2) / (2 * np.pi) / 1e6
    assert fig["ai_srf_intr_mhz"] == pytest.approx(srf_mhz, rel=1e-3)
    assert fig["ai_srf_deemb_mhz"] == pytest.approx(srf_mhz, rel=1e-3)
    assert fig["f0_deemb_err_pct"] < 0.01
    assert fig["ai_qmax_deemb"] == pytest.approx(fig["ai_qmax_intr"], rel=1e-3)
    assert fig["ai_lmax_deemb_nh"] == pytest.approx(fig["ai_lmax_intr_nh"], rel=1e-3)
    assert fig["ai_lmax_intr_nh"] > 17
    # the pad lowers the SRF and Q; open-short reads Q high
    assert fig["ai_srf_pad_mhz"] < 0.9 * srf_mhz
    assert fig["ai_qmax_pad"] < fig["ai_qmax_intr"]
    assert fig["ai_qmax_os"] > 1.02 * fig["ai_qmax_intr"]
    assert fig["ai_srf_os_mhz"] == pytest.approx(srf_mhz, rel=0.02)
    assert os.path.isfile(tmp_path / "ai_dut.s1p")


def _figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


def test_pads_post_leaves_out_pad_figures_when_the_pad_hides_the_srf(tmp_path):
    # a lossier tank behind a 0.3 pF coupling cap (as the AI test structure
    # was when probed at its tank pin, behind Cc): SRF 1567 MHz with no pad,
    # and through the pad Im Z < 0 at every point
    w = 2 * np.pi * sweep().f
    ai = tank(sweep().f, r=20) + 1 / (1j * w * 0.3e-12)
    with pytest.raises(FigureError):
        oneport.srf(sweep().f, embed(impedance_network(sweep().f, ai, "ai")).z[:, 0, 0])
    _bench_files(tmp_path, ai)
    run = _run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    fig = _figures(run.stdout)
    assert "left out" in run.stdout
    assert not any(name.endswith(("_pad", "_pad_mhz", "_pad_nh")) for name in fig)
    assert fig["ai_srf_intr_mhz"] == pytest.approx(1567.2, rel=1e-3)
    assert fig["f0_deemb_err_pct"] < 0.01
    assert {"s11_db", "ai_qmax_deemb", "ai_lmax_intr_nh", "ai_srf_os_mhz"} <= set(fig)


def test_pads_post_fails_when_the_intrinsic_ai_has_no_srf(tmp_path):
    w = 2 * np.pi * sweep().f
    _bench_files(tmp_path, 5 + 1j * w * 10e-9)  # a plain inductor: no SRF anywhere
    run = _run_post(tmp_path)
    assert run.returncode != 0 and "no self-resonance" in run.stderr
    assert " = " not in run.stdout


def test_pads_post_fails_on_missing_or_garbled_file(tmp_path):
    _bench_files(tmp_path)
    os.remove(tmp_path / "ai_short.txt")
    run = _run_post(tmp_path)
    assert run.returncode != 0 and "missing" in run.stderr and " = " not in run.stdout
    _bench_files(tmp_path)
    with open(tmp_path / "amp_open.txt", "a") as fh:
        fh.write(" 3.00500000e+09  1.0e-01\n")
    run = _run_post(tmp_path)
    assert run.returncode != 0 and "amp_open" in run.stderr and " = " not in run.stdout
