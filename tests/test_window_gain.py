"""Tests of the windowed gain measurement (benches/window_gain.inc, the wake
and power-up benches' gain in windows of one transient).

tests/cases/window_rc.sp puts a 10 uV 915 MHz tone through an RC low-pass
whose |H| at 915 MHz is known in closed form (0.5 with w R C = sqrt(3)).
tests/cases/window_step.sp puts four windows (20, 60, 100, 140 ns) over a
made-up signal (tests/cases/window_signal.sp): rf_out is the tone times a
gain set a window at a time in dB against the reference 30 V/V, and both
nodes carry a DC level that drifts (1 V/us and -2 V/us, far above the 10 uV
tone), so the settled start (the earliest window from which every window is
within 1 dB) is known from the four gains. Each deck (or a copy with other
values or a fault written in) runs in ngspice, batch, one thread, in a
folder of its own. A missing input, a window past the run, an unresolved or
unsteady tone: no figure.
"""

import math
import re

import pytest

import spicecase
from spicecase import NUMBER, figure

F_HZ = 915e6
R_OHM = 1e3
RUN_STEP_NS = 170.0  # window_step.sp: the run's end
RUN_RC_NS = 110.0  # window_rc.sp: the run's end
PAST_NS = 1000.0  # the settled start when the last window is out: end + 1 us
STEP_STARTS_NS = [20.0, 60.0, 100.0, 140.0]
RC_STARTS_NS = [20.0, 50.0, 80.0]


def parse(out):
    """What a case printed: settle_ns (or None), wg_ok, the windows'
    (start s, gain V/V, dB) and the error lines. ValueError on a garbled or
    repeated figure."""
    res = {"settle_ns": None, "ok": None, "windows": [], "errors": []}
    found = {}
    for line in out.splitlines():
        s = line.strip()
        if figure(s, "settle_ns", found):
            res["settle_ns"] = found["settle_ns"]
            continue
        m = re.match(r"^window_case: wg_ok (\S+)$", s)
        if m:
            res["ok"] = m.group(1)
            continue
        if s.startswith("window: error:"):
            res["errors"].append(s)
            continue
        m = re.match(r"^window: from (\S+) s: gain (\S+) V/V, (\S+) dB against", s)
        if m:
            res["windows"].append(tuple(float(x) for x in m.groups()))
    return res


def run_case(name, tmp_path, subs=()):
    text = spicecase.deck_text(name, "window_signal.sp", subs)
    code, out = spicecase.run(text, tmp_path)
    return code, out, parse(out)


def gains_subs(g):
    """Substitutions setting the four windows' gains (dB against gref)."""
    return [(r"^\.param g%d = .*$" % (k + 1), ".param g%d = %g" % (k + 1, v))
            for k, v in enumerate(g)]


def assert_fails(code, out, res):
    assert res["settle_ns"] is None, out
    assert res["ok"] == "0", out
    assert res["errors"], out


# ---------------------------------------------------------------- a known gain

def test_rc_known_gain(tmp_path):
    code, out, res = run_case("window_rc.sp", tmp_path)
    assert code == 0, out
    assert res["ok"] == "1", out
    assert [round(w[0] * 1e9, 6) for w in res["windows"]] == RC_STARTS_NS
    for _, g, db in res["windows"]:
        assert g == pytest.approx(0.5, rel=2e-3), out
        assert abs(db) < 0.02, out
    assert res["settle_ns"] == pytest.approx(RC_STARTS_NS[0], abs=1e-6), out


def test_rc_quarter_gain_never_settles(tmp_path):
    """|H| = 0.25 (w R C = sqrt(15)) against the reference 0.5: -6.02 dB in
    every window, out of the 1 dB tolerance, so the settled start lies past
    the run (a gain read as 0.5, a dB sign turned or a lost tolerance shows)."""
    c = math.sqrt(15) / (2 * math.pi * F_HZ * R_OHM)
    code, out, res = run_case("window_rc.sp", tmp_path,
                              [(r"^\.param c = .*$", ".param c = %.6g" % c)])
    assert code == 0, out
    assert res["ok"] == "1", out
    assert len(res["windows"]) == 3, out
    for _, g, db in res["windows"]:
        assert g == pytest.approx(0.25, rel=2e-3), out
        assert db == pytest.approx(20 * math.log10(0.5), abs=0.02), out
    assert res["settle_ns"] == pytest.approx(RUN_RC_NS + PAST_NS, abs=1e-3), out


# ---------------------------------------------------------------- the settled start

@pytest.mark.parametrize("gains, settle", [
    ((0, 0, 0, 0), 20.0),
    ((-6, -6, 0, 0), 100.0),
    ((0, 0, -6, -6), RUN_STEP_NS + PAST_NS),     # the same steps swapped
    ((-6, 0, -6, 0), 140.0),                     # in, out, in: the last in-run counts
    ((0, -6, 0, -6), RUN_STEP_NS + PAST_NS),
    ((-1.2, -0.8, 0.8, 0.5), 60.0),              # just out below, just in both sides
    ((1.2, 0.9, -0.9, 0), 60.0),                 # just out above
    ((0.5, 1.1, 0, 0), 100.0),
    ((6, 6, 6, 0), 140.0),
])
def test_settled_start(tmp_path, gains, settle):
    code, out, res = run_case("window_step.sp", tmp_path, gains_subs(gains))
    assert code == 0, out
    assert res["ok"] == "1", out
    assert [round(w[0] * 1e9, 6) for w in res["windows"]] == STEP_STARTS_NS, out
    for (_, g, db), want in zip(res["windows"], gains):
        assert db == pytest.approx(want, abs=0.01), out
        assert g == pytest.approx(30 * 10 ** (want / 20), rel=1e-3), out
    assert res["settle_ns"] == pytest.approx(settle, abs=1e-3), out


@pytest.mark.parametrize("din, dout", [(0, 0), (1e7, -2e7), (-2e7, 5e6)])
def test_drifting_dc_removed(tmp_path, din, dout):
    """Drifts of up to 20 V/us on both nodes (the mean alone taken out would
    leave about 3.5 mV in the bin against the 5 uV of the tone)."""
    subs = gains_subs((-3, 0, 0, 0)) + [
        (r"^\.param din = .*$", ".param din = %g" % din),
        (r"^\.param dout = .*$", ".param dout = %g" % dout)]
    code, out, res = run_case("window_step.sp", tmp_path, subs)
    assert code == 0, out
    assert res["ok"] == "1", out
    dbs = [w[2] for w in res["windows"]]
    assert dbs == pytest.approx([-3, 0, 0, 0], abs=0.01), out
    assert res["settle_ns"] == pytest.approx(60.0, abs=1e-3), out


# ---------------------------------------------------------------- no figure

def test_no_starts_fails(tmp_path):
    code, out, res = run_case("window_step.sp", tmp_path,
                              [(r"^set wg_starts = .*$", "* no windows set")])
    assert_fails(code, out, res)
    assert "set no wg_starts" in res["errors"][0], out


def test_no_reference_fails(tmp_path):
    code, out, res = run_case("window_step.sp", tmp_path,
                              [(r"^set wg_ref = .*$", "* no reference set")])
    assert_fails(code, out, res)


@pytest.mark.parametrize("ref", ["0", "-30", "abc"])
def test_bad_reference_fails(tmp_path, ref):
    code, out, res = run_case("window_step.sp", tmp_path,
                              [(r"^set wg_ref = .*$", "set wg_ref = %s" % ref)])
    assert_fails(code, out, res)


def test_window_past_run_fails(tmp_path):
    """The last window (from 160 ns) would end at 179.7 ns; the run ends at 170."""
    code, out, res = run_case("window_step.sp", tmp_path,
                              [(r"^set wg_starts = .*$", "set wg_starts = ( 20n 60n 100n 160n )")])
    assert_fails(code, out, res)
    assert any("ends after the run" in e for e in res["errors"]), out


@pytest.mark.parametrize("starts", ["( 20n 100n 60n 140n )", "( 20n 20n 100n 140n )",
                                    "( 20n 6q0n 100n 140n )", "( -20n 60n 100n 140n )"])
def test_bad_starts_fail(tmp_path, starts):
    code, out, res = run_case("window_step.sp", tmp_path,
                              [(r"^set wg_starts = .*$", "set wg_starts = %s" % starts)])
    assert_fails(code, out, res)


def test_no_output_vector_fails(tmp_path):
    code, out, res = run_case("window_step.sp", tmp_path,
                              [(r"^save rf_in rf_out$", "save rf_in")])
    assert_fails(code, out, res)


def test_unresolved_tone_fails(tmp_path):
    """Steps of 200 ps: about 5 a period, under the 16 the measurement needs."""
    code, out, res = run_case("window_step.sp", tmp_path,
                              [(r"^tran 10p 170n 0 10p$", "tran 10p 170n 0 200p")])
    assert_fails(code, out, res)
    assert any("under 16 a period" in e for e in res["errors"]), out


def test_tone_starting_in_window_fails(tmp_path):
    """The tone starts at 25 ns, inside the first window (20-39.7 ns)."""
    code, out, res = run_case("window_step.sp", tmp_path,
                              [(r"^Vtone tone 0 sin\(0 \{amp\} 915e6\)$",
                                "Vtone tone 0 sin(0 {amp} 915e6 25n)")])
    assert_fails(code, out, res)
    assert any("not steady" in e for e in res["errors"]), out


def test_no_tone_fails(tmp_path):
    code, out, res = run_case("window_step.sp", tmp_path,
                              [(r"^\.param amp = .*$", ".param amp = 0")])
    assert_fails(code, out, res)
    assert any("no input tone" in e for e in res["errors"]), out
