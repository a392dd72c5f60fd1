"""The linearity record (sontank/linearity.py) on a made-up run folder,
built in a temporary folder in signoff's layout from tests/cases/linearity_*:
known numbers in, the right rows out."""

import datetime
import os
import shutil

import pytest

from sontank import linearity
from sontank.errors import InputError

CASES = os.path.join(os.path.dirname(__file__), "cases")
NOW = datetime.datetime(2026, 1, 1, tzinfo=datetime.timezone.utc)
# case file -> its place in a run folder
LAYOUT = {
    "linearity_level_log.txt": ("level", "run.log"),
    "linearity_model_log.txt": ("model", "command.log"),
    "linearity_compression.csv": ("model", "compression.csv"),
    "linearity_model_sweep.csv": ("model", "model_sweep.csv"),
}


def make_run(folder):
    for case, (bench, name) in LAYOUT.items():
        dest = folder / "spec" / bench / "tt"
        dest.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(CASES, case), dest / name)
    return folder


def run(tmp_path, folder=None):
    folder = folder or make_run(tmp_path / "case")
    doc = tmp_path / "lin.md"
    out = tmp_path / "comp.csv"
    linearity.report(str(folder), str(doc), str(out), now=NOW)
    return doc.read_text(), out.read_text().splitlines()


def test_record_and_csv(tmp_path):
    text, rows = run(tmp_path)
    # the transistors' gain is the reference gain (31.6228 V/V = 30.000 dB) plus comp_db
    assert "-70,28.8000,transistors" in rows
    assert "-100,30.0000,transistors" in rows
    assert "-70,28.0000,model" in rows
    # model change from -100 dBm against the transistors' comp_db at -70 and -60
    assert "- -70 dBm: model -2.000 dB, transistors -1.200 dB (difference -0.800 dB)." in text
    assert "- -60 dBm: model -5.000 dB, transistors -4.500 dB (difference -0.500 dB)." in text
    assert "| -94 | 0.0001381 | 1.653e-07 | -64.78 |" in text
    assert "the model's procedure picks 24" in text
    assert "| 60 | 1171.4 | 13.00 | 45.00 |" in text
    assert "Model input P1dB: -67.9 dBm." in text


def test_failed_level_run_is_written_down(tmp_path):
    folder = tmp_path / "run"
    make_run(folder)
    (folder / "spec" / "level" / "tt" / "run.log").write_text(
        "level: error: at -100 dBm the transient gives 1 V/V, 0 rad against AC 2 V/V, 0 rad: no figures\n")
    text, rows = run(tmp_path, folder)
    assert "The level bench failed in this run" in text
    assert "- -70 dBm: model -2.000 dB; transistors not measured." in text
    assert not [r for r in rows if r.endswith("transistors")]


def test_missing_and_garbled_inputs_fail(tmp_path):
    folder = tmp_path / "run"
    make_run(folder)
    os.remove(folder / "spec" / "model" / "tt" / "model_sweep.csv")
    with pytest.raises(InputError):
        run(tmp_path, folder)
    shutil.rmtree(folder)
    make_run(folder)
    comp = folder / "spec" / "model" / "tt" / "compression.csv"
    comp.write_text(comp.read_text().replace("-80,29.5", "-80,29.x"))
    with pytest.raises(InputError):
        run(tmp_path, folder)
    shutil.rmtree(folder)
    make_run(folder)
    comp = folder / "spec" / "model" / "tt" / "compression.csv"
    comp.write_text(comp.read_text().replace("-90,", "-95,").replace("-100,", "-90,"))
    with pytest.raises(InputError):       # levels not increasing
        run(tmp_path, folder)
    shutil.rmtree(folder)
    make_run(folder)
    (folder / "spec" / "model" / "tt" / "command.log").write_text("model: error: ngspice exited 1\n")
    with pytest.raises(InputError):       # a failed model run
        run(tmp_path, folder)
