"""Tests of the datasheet's plots (sontank/plots.py) on small made-up inputs.

A run folder in signoff's layout (RUN/spec/BENCH/CORNER/, RUN/netlists/) is
built in a temporary folder from tests/cases/plots_*; the S11 files are made
here: a parallel R-C load behind the GSG pad model, its dummies and the load
alone, written as ngspice wrdata files.
Run: python3 -m pytest -q tests/test_plots.py
"""

import os
import shutil
import subprocess
import sys

import matplotlib.image
import numpy as np
import pytest
import skrf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sontank import plots  # noqa: E402
from sontank.deembed import dummies, embed, impedance_network  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "sontank", "plots.py")


def write_wrdata_s11(path, net):
    with open(path, "w") as fh:
        fh.write(" frequency         S_1_1             S_1_1            \n")
        for f, s in zip(net.f, net.s[:, 0, 0]):
            fh.write(f" {f:.10e}  {s.real:.10e} {s.imag:.10e} \n")


def make_run(tmp_path, corners=("tt", "ss_hot")):
    run = tmp_path / "run"
    (run / "netlists").mkdir(parents=True)
    for cell in ("active_inductor", "trim_dac"):
        (run / "netlists" / f"{cell}.spice").write_text("* extracted\n")
    freq = skrf.Frequency(400, 1800, 141, unit="MHz")
    for k, corner in enumerate(corners):
        trim = run / "spec" / "trim" / corner
        sweep = run / "spec" / "sweep" / corner
        noise = run / "spec" / "noise" / corner
        pads = run / "spec" / "pads" / corner
        for d in (trim, sweep, noise, pads):
            d.mkdir(parents=True)
        shutil.copy(os.path.join(CASES, "plots_gain_trimmed.txt"), trim / "gain_trimmed.txt")
        shutil.copy(os.path.join(CASES, "plots_trim_sweep.txt"), sweep / "run.log")
        shutil.copy(os.path.join(CASES, "plots_nf_curve.txt"), noise / "nf_curve.txt")
        w = 2 * np.pi * freq.f
        load = impedance_network(freq.f, 1 / (1 / (55.0 + 5 * k) + 1j * w * 0.2e-12), "load")
        open_, short = dummies(freq)
        for name, net in (("dut", embed(load)), ("open", open_), ("short", short), ("intr", load)):
            write_wrdata_s11(pads / f"amp_{name}.txt", net)
    return run


def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_every_plot_is_written(tmp_path):
    run = make_run(tmp_path)
    out = tmp_path / "png"
    res = run_script(run, "--out", out, "--corners", "tt,ss_hot",
                     "--compression", os.path.join(CASES, "plots_compression.csv"))
    assert res.returncode == 0, res.stderr
    for name in ("gain_vs_frequency", "f0_vs_code", "nf_vs_frequency", "s11_vs_frequency",
                 "compression"):
        png = out / f"{name}.png"
        assert png.is_file(), name
        assert png.stat().st_size < 100_000
        assert matplotlib.image.imread(png).shape[:2] == (420, 640)


def test_s11_is_deembedded(tmp_path):
    """The de-embedded S11 equals the load's own (the pad model is exact)."""
    run = make_run(tmp_path, corners=("tt",))
    f, deemb, intr = plots.read_s11_curves(run / "spec" / "pads" / "tt")
    assert len(f) == 141
    assert np.max(np.abs(deemb - intr)) < 1e-3


def test_missing_file_fails_and_writes_nothing(tmp_path):
    run = make_run(tmp_path)
    os.remove(run / "spec" / "noise" / "ss_hot" / "nf_curve.txt")
    out = tmp_path / "png"
    res = run_script(run, "--out", out, "--corners", "tt,ss_hot")
    assert res.returncode == 1
    assert "nf_curve.txt: missing file" in res.stderr
    assert not out.exists()


def test_missing_corner_fails(tmp_path):
    run = make_run(tmp_path, corners=("tt",))
    res = run_script(run, "--out", tmp_path / "png", "--only", "gain")
    assert res.returncode == 1
    assert "missing folder" in res.stderr and "ss_hot" in res.stderr


def test_garbled_compression_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="not a number: 'thirty'"):
        plots.read_compression(os.path.join(CASES, "plots_compression_garbled.csv"))


def test_trim_sweep_lines():
    codes, f0 = plots.read_trim_sweep(os.path.join(CASES, "plots_trim_sweep.txt"))
    assert list(codes) == list(range(0, 64, 9))
    assert f0[0] == pytest.approx(620e6)
