"""Tests of the decay measurement (benches/decay_measure.inc, the stability
bench's tau_ns).

The cases in tests/cases put made-up linear circuits under the measurement:

- decay_rlc.sp: one parallel R, L, C kicked at its node; its natural
  response is a damped sine with envelope exp(-t / tau), tau = 2 R C, so the
  known answer is the deck's dk_tau (a negative dk_tau is a negative R: a
  response growing with that time constant).
- decay_two_modes.sp: two such tanks in series at one node, a fast mode at
  the higher frequency (larger at the start) and a slow one: the slower tau.
- decay_two_nodes.sp: a tank at node a and one at node b, both kicked: the
  slower tank's tau at its node, whichever of the two it is.
- decay_rc_tail.sp: a ringing tank on a slow RC (a real pole, no ringing,
  200 ns): the tank's tau, not the tail's.

Each deck (or a copy with other values or a fault written in) runs in
ngspice, batch, one thread, in a folder of its own. A missing or garbled
input, a run that stops early, a response that never rises above the
floor: no figure. A response that does not decay: 10 us, far past the
10 ns limit.
"""

import re
from pathlib import Path

import pytest

import spicecase
from spicecase import NUMBER, figure, param, run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BIG_NS = 1e4  # the measurement's figure for a response that does not decay

# Relative tolerance on a read tau. The reading runs slow (trapezoidal
# integration in 25 ps steps damps a mode less the fewer steps a period it
# has; the 8 ns windows' phase against the period, the largest pair kept):
# seen +1.6 to +5.2 % at 0.915 GHz (tau 4 to 32 ns), +1.4 to +2.0 % at
# 1.63 GHz, +3.3 to +3.5 % at 2.4 GHz. Allowed: 2 % below, 7 % above. A
# factor of 2 (a window read as 16 or 4 ns) or ln read as log10 is far
# outside.
TOL_LOW = 0.02
TOL_HIGH = 0.07


def deck_text(name, subs=()):
    return spicecase.deck_text(name, "none.sp", subs)


def parse(out):
    """What a case printed: tau_ns (or None), ok, grow, node, how, errors.
    ValueError on a garbled or repeated figure."""
    res = {"figure": None, "ok": None, "grow": None, "node": None, "how": None,
           "errors": [], "slowest": []}
    found = {}
    for line in out.splitlines():
        s = line.strip()
        if figure(s, "tau_ns", found):
            res["figure"] = found["tau_ns"]
            continue
        m = re.match(r"^decay_case: dm_ok (\S+) grow (\S+) node (\S+) how (\S+)$", s)
        if m:
            res["ok"], res["grow"], res["node"], res["how"] = m.groups()
            continue
        if s.startswith("decay: error:"):
            res["errors"].append(s)
            continue
        m = re.match(r"^decay: slowest at node (\S+): tau (\S+) s \(\w+\), ringing at about (\S+) Hz$", s)
        if m:
            res["slowest"].append((m.group(1), float(m.group(2)), float(m.group(3))))
    return res


def run_case(name, folder, params=None, subs=()):
    params = params or {}
    allsubs = [(r"^\.param %s = \S+$" % k, ".param %s = %s" % (k, v)) for k, v in params.items()]
    text = deck_text(name, allsubs + list(subs))
    code, out = run(text, folder)
    return text, code, out, parse(out)


def assert_measured(code, out, res):
    assert code == 0, "ngspice exited %d:\n%s" % (code, out)
    assert not res["errors"], res["errors"]
    assert res["ok"] == "1", "the measurement failed:\n%s" % out
    assert res["figure"] is not None, "no tau_ns printed:\n%s" % out


def assert_tau(got_ns, want_s):
    want_ns = want_s * 1e9
    assert want_ns * (1 - TOL_LOW) < got_ns < want_ns * (1 + TOL_HIGH), \
        "tau %.4g ns, known %.4g ns" % (got_ns, want_ns)


# ---------------------------------------------------------------- known answers

@pytest.mark.parametrize("f0, tau", [("1.63e9", "8n"), ("0.915e9", "4n"),
                                     ("1.63e9", "32n"), ("2.4e9", "12n")])
def test_rlc_known_tau(f0, tau, tmp_path):
    """tau = 2 R C of one tank, from 4 ns (Q 11 at 915 MHz) to 32 ns (the
    1.63 GHz, Q 160 mode of R4-5)."""
    text, code, out, res = run_case("decay_rlc.sp", tmp_path, {"dk_f0": f0, "dk_tau": tau})
    assert_measured(code, out, res)
    assert res["grow"] == "0" and res["how"] == "pair" and res["node"] == "out"
    assert_tau(res["figure"], param(text, "dk_tau"))
    # the ringing's frequency, from sign changes over 8 ns: +-62.5 MHz
    assert abs(res["slowest"][0][2] - param(text, "dk_f0")) <= 70e6, res["slowest"]


def test_rlc_deck_is_the_one_the_known_answer_assumes():
    """decay_rlc.sp tunes its tank to dk_f0 and damps it by R = tau / (2 C)."""
    text = (CASES / "decay_rlc.sp").read_text()
    assert re.search(r"^\.param dk_c = '1 / \(39\.47841760435743 \* dk_f0 \* dk_f0 \* dk_l\)'$",
                     text, flags=re.M)
    assert re.search(r"^\.param dk_r = 'dk_tau / \(2 \* dk_c\)'$", text, flags=re.M)
    assert re.search(r"^Rtk out 0 \{dk_r\}$", text, flags=re.M)


def test_tolerance_tells_the_mistakes():
    # a factor of 2, ln read as log10 (2.303)
    for wrong in (2.0, 0.5, 2.302585, 1 / 2.302585):
        assert not (1 - TOL_LOW < wrong < 1 + TOL_HIGH)


def test_fast_decay_reads_as_a_bound_not_as_the_floor(tmp_path):
    """tau 0.7 ns: by 9 ns (W1) the response is under the floor. The windows
    at the floor are not read; the reading is the bound 8 ns / ln(r_0 / F),
    at or above the true tau and far under 10 ns."""
    text, code, out, res = run_case("decay_rlc.sp", tmp_path, {"dk_tau": "0.7n"})
    assert_measured(code, out, res)
    assert res["how"] == "bound" and res["grow"] == "0"
    assert 0.7 <= res["figure"] < 1.2


def test_decay_read_from_the_first_two_windows(tmp_path):
    """tau 1 ns: W1 above the floor, W2 under it: read from W0 and W1."""
    text, code, out, res = run_case("decay_rlc.sp", tmp_path, {"dk_tau": "1n"})
    assert_measured(code, out, res)
    assert res["how"] == "first" and res["grow"] == "0"
    assert_tau(res["figure"], param(text, "dk_tau"))


@pytest.mark.parametrize("params, want", [
    # the fast mode at the higher frequency starts larger; the slow one wins
    ({"dk_tau1": "2n", "dk_tau2": "7n"}, "dk_tau2"),
    # the other order: the slow mode at the higher frequency
    ({"dk_tau1": "7n", "dk_tau2": "2n"}, "dk_tau1"),
])
def test_two_modes_at_one_node_the_slower_wins(params, want, tmp_path):
    text, code, out, res = run_case("decay_two_modes.sp", tmp_path, params)
    assert_measured(code, out, res)
    assert_tau(res["figure"], param(text, want))


@pytest.mark.parametrize("params, node, want", [
    ({"dk_taua": "9n", "dk_taub": "4n"}, "a", "dk_taua"),
    ({"dk_taua": "4n", "dk_taub": "9n"}, "b", "dk_taub"),
])
def test_two_nodes_the_slower_wins_in_both_orders(params, node, want, tmp_path):
    text, code, out, res = run_case("decay_two_nodes.sp", tmp_path, params)
    assert_measured(code, out, res)
    assert res["node"] == node
    assert_tau(res["figure"], param(text, want))


def test_slow_rc_tail_is_no_ringing_mode(tmp_path):
    """A 200 ns real pole about as large as the ringing: the 3 ns tank is read."""
    text, code, out, res = run_case("decay_rc_tail.sp", tmp_path)
    assert_measured(code, out, res)
    assert param(text, "dk_rc") == pytest.approx(200e-9)
    assert_tau(res["figure"], param(text, "dk_tau"))


def test_kept_idle_run_gives_the_same_reading(tmp_path):
    """A second measurement on the first's idle run (dm_idle = last) reads the
    same tau as the first, which ran its own."""
    subs = [(r"^\.include benches/decay_measure\.inc$",
             ".include benches/decay_measure.inc\nset dm_idle = last\n"
             ".include benches/decay_measure.inc")]
    text, code, out, res = run_case("decay_rlc.sp", tmp_path, subs=subs)
    assert_measured(code, out, res)
    assert len(res["slowest"]) == 2, res["slowest"]
    assert res["slowest"][0][1] == pytest.approx(res["slowest"][1][1], rel=1e-4)
    assert_tau(res["figure"], param(text, "dk_tau"))


# ---------------------------------------------------------------- not decaying

@pytest.mark.parametrize("tau", ["-20n", "-200n"])
def test_growing_oscillation_reads_far_past_the_limit(tau, tmp_path):
    """A negative R: growing with 20 ns, or slowly with 200 ns (windows 5 %
    apart): not decaying, tau_ns 1e4."""
    text, code, out, res = run_case("decay_rlc.sp", tmp_path, {"dk_tau": tau})
    assert_measured(code, out, res)
    assert res["grow"] == "1" and res["how"] == "grow"
    assert res["figure"] == pytest.approx(BIG_NS)


def test_circuit_ringing_without_a_kick_reads_far_past_the_limit(tmp_path):
    """A steady 1.63 GHz current in both runs cancels in the difference; the
    idle run itself rings: not decaying."""
    subs = [(r"^Rtk out 0 \{dk_r\}$", "Rtk out 0 {dk_r}\nIring 0 out sin(0 10u 1.63e9)")]
    text, code, out, res = run_case("decay_rlc.sp", tmp_path, subs=subs)
    assert_measured(code, out, res)
    assert res["grow"] == "1"
    assert res["figure"] == pytest.approx(BIG_NS)
    assert "the idle run rings" in out


# ---------------------------------------------------------------- no figure

BROKEN = {
    # a kick of 1 pA: the response never rises above the floor
    "under_the_floor": ([(r"^set dm_amp = .*$", "set dm_amp = 1p")], "no node rose well above the floor"),
    # a kick of 0.5 uA: 5.5 uV rms in W0, above the 0.1 uV floor but not 100
    # times it (a bound from near the floor reads long: 15 ns at 1.7 times)
    "near_the_floor": ([(r"^set dm_amp = .*$", "set dm_amp = 0.5u")],
                       "no node rose well above the floor"),
    # the kick source named wrong: the kicked run is the idle run
    "kick_source_missing": ([(r"^set dm_kick = .*$", "set dm_kick = ( ikx )")],
                            "no node rose well above the floor"),
    "no_kick": ([(r"^set dm_kick = .*$", "* (no kick)")], "no dm_kick"),
    "no_nodes": ([(r"^set dm_nodes = .*$", "* (no nodes)")], "no dm_kick, dm_amp or dm_nodes"),
    "no_amp": ([(r"^set dm_amp = .*$", "* (no amp)")], "no dm_kick, dm_amp or dm_nodes"),
    "empty_nodes": ([(r"^set dm_nodes = .*$", "set dm_nodes = ( )")], "empty"),
    "garbled_amp": ([(r"^set dm_amp = .*$", "set dm_amp = abc")], "no current above 0"),
    "zero_amp": ([(r"^set dm_amp = .*$", "set dm_amp = 0")], "no current above 0"),
    "negative_amp": ([(r"^set dm_amp = .*$", "set dm_amp = -100u")], "no current above 0"),
    # the node is not saved, or not in the circuit
    "node_not_saved": ([(r"^save out$", "save out2"),
                        (r"^Rtk out 0 \{dk_r\}$", "Rtk out 0 {dk_r}\nRx out out2 1k")],
                       "no v(out) on the grid"),
    "no_such_node": ([(r"^set dm_nodes = .*$", "set dm_nodes = ( nowhere )")],
                     "no v(nowhere) on the grid"),
    # the kicked run stops at 30 ns (as a run that ends in 'timestep too small')
    "kicked_run_stops": ([(r"^set num_threads=1$",
                           "set num_threads=1\nstop when v(out) > 1u")],
                         "stopped at"),
    # a kept idle run that is not there, an idle mode that is no word it knows
    "no_kept_idle": ([(r"^set dm_ok = 0$", "set dm_ok = 0\nset dm_idle = last")],
                     "no idle run was kept"),
    # a kept idle run of other nodes (dm_nodes changed between the two)
    "kept_idle_other_nodes": ([(r"^\.include benches/decay_measure\.inc$",
                                ".include benches/decay_measure.inc\nset dm_idle = last\n"
                                "set dm_nodes = ( out out )\n.include benches/decay_measure.inc")],
                              "the kept idle run has other nodes"),
    "garbled_idle": ([(r"^set dm_ok = 0$", "set dm_ok = 0\nset dm_idle = old")],
                     "neither new nor last"),
    # a garbled netlist line, the deck cut short inside the control block
    "garbled_line": ([(r"^Ltk out 0 \{dk_l\}$", "Ltk out 0 {dk_l")], None),
    "truncated": ([(r"(?s)\.include benches/decay_measure\.inc.*", ".include benches/decay_me")],
                  None),
}


@pytest.mark.parametrize("fault", sorted(BROKEN))
def test_broken_case_prints_no_figure(fault, tmp_path):
    subs, message = BROKEN[fault]
    text, code, out, res = run_case("decay_rlc.sp", tmp_path, subs=subs)
    assert res["figure"] is None, "a broken deck (%s) printed tau_ns %s" % (fault, res["figure"])
    assert res["ok"] != "1", out
    if message is not None:
        assert any(message in e for e in res["errors"]), \
            "%s: no error line with %r: %s" % (fault, message, res["errors"])


def cut_include(marker, folder):
    """A copy of benches/decay_measure.inc in FOLDER/benches, cut at the first
    line that starts with MARKER; the case deck (in FOLDER) includes it in
    place of the project's (ngspice looks beside the deck first)."""
    text = (ROOT / "benches" / "decay_measure.inc").read_text()
    at = re.search(r"^%s" % re.escape(marker), text, flags=re.M)
    if at is None:
        raise ValueError("no line %r in decay_measure.inc" % marker)
    (folder / "benches").mkdir()
    (folder / "benches" / "decay_measure.inc").write_text(text[:at.start()])


@pytest.mark.parametrize("marker", ["* ---- kicked run ----", "            let dm_tk = ",
                                    "        set dm_ok = 1"])
def test_measurement_cut_short_prints_no_figure(marker, tmp_path):
    cut_include(marker, tmp_path)
    text, code, out, res = run_case("decay_rlc.sp", tmp_path)
    assert res["figure"] is None, "a cut measurement printed tau_ns %s" % res["figure"]
    assert res["ok"] != "1", out


def test_parse_rejects_a_garbled_or_repeated_figure():
    with pytest.raises(ValueError):
        parse("tau_ns = 3.2x\n")
    with pytest.raises(ValueError):
        parse("tau_ns = 3.2\ntau_ns = 3.3\n")
