"""sontank/mimcount.py: Magic's second count of each MIM taken off an
extracted netlist (the check that stands in for the pending row
mim_double_count)."""

import os

import pytest

from sontank import mimcount as mc
from sontank.errors import InputError

CELL = """* made-up extracted cell (test input)
.subckt core vdd vss lx x
X1 lx vss sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X2 xg x sky130_fd_pr__cap_mim_m3_1 l=14
+ w=14
C0 vss lx 63.1f
C1 x xg 18.8f
C2 x vdd 40.6f
.ends
.subckt other a vss
X1 a vss sky130_fd_pr__cap_mim_m3_1 l=12 w=12
C0 a vss 50f
.ends
"""
COUNTS = {(12.0, 12.0): 13.41e-15, (14.0, 14.0): 18.01e-15}


def _value(text, node_a, node_b, cell):
    for line in mc.subckts(text)[cell]:
        f = line.split()
        if f[0].startswith("C") and {f[1], f[2]} == {node_a, node_b}:
            return mc.capacitance(f[3], "test")
    raise AssertionError("no such C")


@pytest.mark.parametrize("text,value", [("78.9944f", 78.9944e-15), ("0.16p", 0.16e-12),
                                        ("1.2e-14", 1.2e-14), ("3a", 3e-18)])
def test_capacitance_units(text, value):
    assert mc.capacitance(text, "t") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abcf", "nan", "-1f", ""])
def test_capacitance_garbled_fails(text):
    with pytest.raises(InputError):
        mc.capacitance(text, "t")


def test_plate_capacitors_either_order_and_continuation():
    found = mc.plate_capacitors(mc.subckts(CELL)["core"], "core")
    got = {(w, l): c for w, l, _, c in found}
    assert got[(12.0, 12.0)] == pytest.approx(63.1e-15)
    assert got[(14.0, 14.0)] == pytest.approx(18.8e-15)


def test_remove_count_known_answer_only_in_its_cell():
    new, changes = mc.remove_count(CELL, "core", COUNTS)
    assert _value(new, "lx", "vss", "core") == pytest.approx((63.1 - 13.41) * 1e-15, rel=1e-6)
    assert _value(new, "x", "xg", "core") == pytest.approx((18.8 - 18.01) * 1e-15, rel=1e-6)
    # not between MIM plates: untouched; another cell: untouched
    assert _value(new, "x", "vdd", "core") == pytest.approx(40.6e-15, rel=1e-6)
    assert _value(new, "a", "vss", "other") == pytest.approx(50e-15, rel=1e-6)
    assert len(changes) == 2


def test_remove_count_swapped_counts_differ():
    # the two sizes' counts given in the wrong order move different amounts
    swapped = {(12.0, 12.0): COUNTS[(14.0, 14.0)], (14.0, 14.0): COUNTS[(12.0, 12.0)]}
    new, _ = mc.remove_count(CELL, "core", swapped)
    assert _value(new, "lx", "vss", "core") == pytest.approx((63.1 - 18.01) * 1e-15, rel=1e-6)


def test_count_over_parasitic_fails():
    with pytest.raises(InputError):
        mc.remove_count(CELL, "core", {(12.0, 12.0): 70e-15, (14.0, 14.0): 1e-15})


def test_missing_count_or_cell_or_parasitic_fails():
    with pytest.raises(InputError):
        mc.remove_count(CELL, "core", {(12.0, 12.0): 1e-15})
    with pytest.raises(InputError):
        mc.remove_count(CELL, "nocell", COUNTS)
    bare = CELL.replace("C1 x xg 18.8f\n", "")
    with pytest.raises(InputError):
        mc.plate_capacitors(mc.subckts(bare)["core"], "core")
    no_w = CELL.replace("+ w=14\n", "")
    with pytest.raises(InputError):
        mc.plate_capacitors(mc.subckts(no_w)["core"], "core")


def test_read_sweep(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trim_sweep: code 24 f0 9.1E+08 Hz peak 30\n"
                   "trim_sweep: code 25 f0 9.20452E+08 Hz peak 33.0765\n"
                   "code = 2.5000000000e+01\n")
    code, sweep = mc.read_sweep(str(log))
    assert code == 25 and sweep[25] == pytest.approx(920.452e6)
    log.write_text("trim_sweep: code 25 f0 9.2x Hz peak 3\ncode = 25\n")
    with pytest.raises(InputError):
        mc.read_sweep(str(log))
    log.write_text("trim_sweep: code 24 f0 9.1E+08 Hz peak 30\ncode = 25\n")
    with pytest.raises(InputError):
        mc.read_sweep(str(log))
    with pytest.raises(InputError):
        mc.read_sweep(str(tmp_path / "missing.log"))


def test_magic_counts_a_lone_mim(tmp_path):
    # Magic's own extraction of a lone 30 x 30 um MIM: 78.99 fF between its
    # plates (4.34 % of its 1819.8 fF); a missing Magic or kit fails here
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    counts = mc.count_per_mim([(30.0, 30.0), (12.0, 12.0)], str(tmp_path),
                              ["magic", "-dnull", "-noconsole", "-rcfile", rc])
    assert counts[(30.0, 30.0)] == pytest.approx(78.99e-15, rel=0.01)
    assert counts[(12.0, 12.0)] < counts[(30.0, 30.0)] / 4


def test_magic_counts_in_a_relative_folder(tmp_path, monkeypatch):
    # make mim-count passes a folder relative to the project's root, and
    # Magic runs inside that folder: the script must still be found
    monkeypatch.chdir(tmp_path)
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    counts = mc.count_per_mim([(12.0, 12.0)], os.path.join("run", "mim_alone"),
                              ["magic", "-dnull", "-noconsole", "-rcfile", rc])
    assert counts[(12.0, 12.0)] == pytest.approx(13.41e-15, rel=0.02)
