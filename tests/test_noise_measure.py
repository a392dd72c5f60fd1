"""Tests of the noise-figure measurement (benches/noise_measure.inc).

The case tests/cases/noise_known.sp is a 50 ohm source driving a shunt
resistor rp and a series resistor rser into an ideal, noiseless voltage gain.
Its noise figure, with the source at 290 K and the rest at the circuit
temperature T, is known in closed form:

    F = 1 + (T / 290 K) (Rs / Rp + Rser (Rs + Rp)^2 / (Rs Rp^2))

and the output noise shares go as Rs Rp^2 : Rp Rs^2 : Rser (Rs + Rp)^2. The
tests run the case (and copies with other values, temperatures, or a fault
written in) in ngspice, batch, one thread, each in a folder of its own, and
check the printed nf_db within 0.1 dB, the ranked contributors in both orders,
and that a broken deck prints no figure.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from spicecase import NUMBER, figure

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "noise_known.sp"
RS = 50.0
T0 = 290.0
NF_TOL_DB = 0.1
PCT_TOL = 0.06  # shares are printed to 0.1 %
ADD_TOL = 6e-4  # what a part adds to F is printed to 0.001



# ---------------------------------------------------------------- shared functions

def case_text(rp=None, rser=None, temp=None):
    """The case deck, with .param rp, .param rser and .temp replaced if given."""
    text = CASE.read_text()
    for pattern, value in ((r"^\.param rp = \S+$", rp and ".param rp = %g" % rp),
                           (r"^\.param rser = \S+$", rser and ".param rser = %g" % rser),
                           (r"^\.temp \S+$", temp is not None and ".temp %g" % temp)):
        if value:
            text, n = re.subn(pattern, value, text, flags=re.M)
            assert n == 1, "the case has no single line %s" % pattern
    return text


def deck_values(text):
    """(rp, rser, temp in C) from the deck's lines."""
    def one(pattern):
        hits = re.findall(pattern, text, flags=re.M)
        if len(hits) != 1:
            raise ValueError("no single line %s in the deck" % pattern)
        return float(hits[0])
    return (one(r"^\.param rp = (%s)$" % NUMBER), one(r"^\.param rser = (%s)$" % NUMBER),
            one(r"^\.temp (%s)$" % NUMBER))


def known(rp, rser, temp_c):
    """(NF in dB, shares in % by name, what each adds to F) of the case."""
    t = temp_c + 273.15
    w = {"rsrc": RS * rp ** 2, "rp": rp * RS ** 2, "rser": rser * (RS + rp) ** 2}
    total = sum(w.values())
    f = 1 + (t / T0) * (w["rp"] + w["rser"]) / w["rsrc"]
    pct = {k: 100 * v / total for k, v in w.items()}
    adds = {k: (t / T0) * v / w["rsrc"] for k, v in w.items() if k != "rsrc"}
    return 10 * math.log10(f), pct, adds


def run(text, folder):
    """Run a deck text in ngspice from FOLDER; return (exit code, stdout)."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    # the case includes benches/noise_measure.inc, found through sourcepath
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nsetcs sourcepath = ( $sourcepath '%s' )\n" % ROOT)
    deck = folder / "case.sp"
    deck.write_text(text)
    proc = subprocess.run([ngspice, "-b", str(deck)], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    return proc.returncode, proc.stdout


def parse(out):
    """nf_db (or None), the ranked contributors, the groups and the error lines."""
    res = {"nf_db": None, "ranked": [], "groups": {}, "errors": [], "ok": None}
    found = {}
    for line in out.splitlines():
        s = line.strip()
        if figure(s, "nf_db", found):
            res["nf_db"] = found["nf_db"]
            continue
        m = re.match(r"^noise_case: nm_ok (\S+)$", s)
        if m:
            res["ok"] = m.group(1)
            continue
        if s.startswith("noise_measure: error:"):
            res["errors"].append(s)
            continue
        m = re.match(r"^noise_measure: (\d+): (\S+) (%s) %%(?: adds (%s)| \(the source.*\))$"
                     % (NUMBER, NUMBER), s)
        if m:
            rank, name, pct, add = m.groups()
            if int(rank) != len(res["ranked"]) + 1:
                raise ValueError("rank %s out of order" % rank)
            res["ranked"].append((name, float(pct), None if add is None else float(add)))
            continue
        m = re.match(r"^noise_measure: group (\S+) (%s) %% adds (%s)$" % (NUMBER, NUMBER), s)
        if m:
            res["groups"][m.group(1)] = float(m.group(2))
    return res


# ---------------------------------------------------------------- the figure

@pytest.mark.parametrize("rp, rser, temp", [
    (None, None, None),   # the case as written: 85 C
    (200, 5, -40),
    (20, 1, 27),
])
def test_nf_known_answer(rp, rser, temp, tmp_path):
    text = case_text(rp, rser, temp)
    rp_v, rser_v, temp_v = deck_values(text)
    want, _, _ = known(rp_v, rser_v, temp_v)
    code, out = run(text, tmp_path)
    res = parse(out)
    assert not res["errors"], res["errors"]
    assert res["ok"] == "1", "the measurement failed:\n%s" % out
    assert res["nf_db"] is not None, "no nf_db printed:\n%s" % out
    assert abs(res["nf_db"] - want) < NF_TOL_DB, \
        "nf_db %.4f dB, known %.4f dB (rp %g, rser %g, %g C)" % (res["nf_db"], want, rp_v, rser_v, temp_v)


def test_tolerance_tells_the_source_temperature():
    """The cases away from 290 K would miss by more than the tolerance if the
    source were left at the circuit temperature, or the excess noise doubled."""
    for rp, rser, temp in ((200, 10, 85), (200, 5, -40)):
        nf, _, _ = known(rp, rser, temp)
        t = temp + 273.15
        f_hot = 1 + (math.pow(10, nf / 10) - 1) * T0 / t
        f_double = 1 + 2 * (math.pow(10, nf / 10) - 1)
        assert abs(10 * math.log10(f_hot) - nf) > 2 * NF_TOL_DB
        assert abs(10 * math.log10(f_double) - nf) > 2 * NF_TOL_DB


# ---------------------------------------------------------------- the contributors

@pytest.mark.parametrize("rp, rser, order", [
    (200, 10, ["rsrc", "rser", "rp"]),   # rser's share (20 %) above rp's (16 %)
    (200, 5, ["rsrc", "rp", "rser"]),    # and below it (15.1 % over 9.4 %)
    (20, 1, ["rp", "rsrc", "rser"]),     # the shunt above the source
])
def test_contributors_in_order(rp, rser, order, tmp_path):
    text = case_text(rp, rser)
    rp_v, rser_v, temp_v = deck_values(text)
    _, pct, adds = known(rp_v, rser_v, temp_v)
    code, out = run(text, tmp_path)
    res = parse(out)
    assert not res["errors"], res["errors"]
    names = [r[0] for r in res["ranked"]]
    assert names == order, "ranked %s, known %s" % (names, order)
    for name, p, add in res["ranked"]:
        assert abs(p - pct[name]) < PCT_TOL, "%s: %.1f %%, known %.2f %%" % (name, p, pct[name])
        if name == "rsrc":
            assert add is None, "the source line says what the source adds"
        else:
            assert add is not None and abs(add - adds[name]) < ADD_TOL, \
                "%s adds %s, known %.4f" % (name, add, adds[name])
    # groups: onoise_rp holds rp alone; onoise_rs holds rsrc and rser
    assert abs(res["groups"]["onoise_rp"] - pct["rp"]) < PCT_TOL
    assert abs(res["groups"]["onoise_rs"] - (pct["rsrc"] + pct["rser"])) < PCT_TOL


# ---------------------------------------------------------------- broken decks

BROKEN = {
    # the output node is gone: .noise has no v(rf_out)
    "no_output_node": (r"^Eamp rf_out 0 amp 0 10$", "Eamp out2 0 amp 0 10"),
    # the source resistor has another name: no rsrc to take the temperature of
    "no_rsrc": (r"^Rsrc src rf_in 50$", "Rs1 src rf_in 50"),
    # a garbled netlist line
    "garbled_line": (r"^Rp rf_in 0 \{rp\}$", "Rp rf_in %% {rp"),
    # no frequency given to the measurement
    "no_frequency": (r"^set nm_f = 915e6$", "* (no frequency)"),
    # the deck cut short inside the control block
    "truncated": (r"(?s)\.include benches/noise_measure\.inc.*", ".include benches/noise_me"),
}


@pytest.mark.parametrize("fault", sorted(BROKEN))
def test_broken_deck_prints_no_figure(fault, tmp_path):
    pattern, repl = BROKEN[fault]
    text, n = re.subn(pattern, repl, CASE.read_text(), flags=re.M)
    assert n == 1, "the fault %s found nothing to change" % fault
    code, out = run(text, tmp_path)
    res = parse(out)
    assert res["nf_db"] is None, "a broken deck (%s) printed nf_db %s" % (fault, res["nf_db"])
    assert res["ranked"] == [], "a broken deck (%s) ranked contributors" % fault
    assert code != 0 or res["errors"] or res["ok"] != "1", \
        "a broken deck (%s) gave no sign of failure:\n%s" % (fault, out)


def test_parse_rejects_a_garbled_figure():
    with pytest.raises(ValueError):
        parse("nf_db = 2.29x\n")
    with pytest.raises(ValueError):
        parse("nf_db = 2.29\nnf_db = 2.30\n")
