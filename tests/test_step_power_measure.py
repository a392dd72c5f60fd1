"""Tests of the ringing measurement (benches/ring_measure.inc, the step bench's
ring_ratio) and the supply power measurement (benches/power_measure.inc, the
power bench's p_mw).

Ring: tests/cases/ring_worst_first.sp and ring_worst_last.sp put a synthetic
linear resonator (tests/cases/ring_resonator.sp: a transconductance into a
parallel R, L, C at 915 MHz, whose R follows the code read from the trim
sources) under the measurement at codes 0, 20 and 63, with a decay time
tau = 2 R C a code. Its step response after the 100 ps edge is known in
closed form (a damped sine, envelope exp(-t / tau)); the test samples it on
the measurement's 20 ps grid and takes the same peak-to-peak windows, so the
known ratio of every code is exact, near exp(-150 ns / tau). The worst of the
three is checked with the worst first, last and in the middle.

Power: tests/cases/power_load.sp is a supply pw_v loaded by a resistor pw_r
alone, so the power it delivers is pw_v^2 / pw_r.

Each deck (or a copy with other values or a fault written in) runs in
ngspice, batch, one thread, in a folder of its own. A broken deck, a run that
stopped early, a missing vector, an unsettled current: no figure.
"""

import math
import re
from pathlib import Path

import pytest

import spicecase
from spicecase import NUMBER, param, run, spice_number  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RESONATOR = CASES / "ring_resonator.sp"
F0_HZ = 915e6  # the resonator's tank (ring_resonator.sp)
T_STEP = 10e-9  # the step of ring_measure.inc: 0 to 5 mV over 10-10.1 ns
T_EDGE = 0.1e-9
GRID = 20e-12  # its common grid, 0-210 ns
T_END = 210e-9
# p_mw of a resistor load: a constant current, so the mean is exact to the
# printed digits; 0.1 % still tells a factor of 2, a sign or a unit slip
POWER_TOL = 1e-3


# ---------------------------------------------------------------- running a deck, reading its output

def deck_text(name, subs=()):
    """The case deck NAME with the resonator (ring decks) written in and each
    (pattern, replacement) of SUBS applied once."""
    return spicecase.deck_text(name, "ring_resonator.sp", subs)


def parse(out, figure, case):
    """What a case printed: the figure (or None), the ok flag, the per-code
    ratios and worst code (ring), the error lines. ValueError on a garbled or
    repeated figure."""
    res = {"figure": None, "ok": None, "ratios": {}, "worst_code": None, "errors": []}
    found = {}
    for line in out.splitlines():
        s = line.strip()
        if spicecase.figure(s, figure, found):
            res["figure"] = found[figure]
            continue
        m = re.match(r"^%s: (st|pw)_ok (\S+)$" % case, s)
        if m:
            res["ok"] = m.group(2)
            continue
        if re.match(r"^(step|power): error:", s):
            res["errors"].append(s)
            continue
        m = re.match(r"^step: code (\d+): peak-to-peak .* ratio (\S+), idle drift", s)
        if m:
            if not re.fullmatch(NUMBER, m.group(2)):
                raise ValueError("garbled ratio: %r" % s)
            res["ratios"][int(m.group(1))] = float(m.group(2))
            continue
        m = re.match(r"^step: worst at code (\d+)$", s)
        if m:
            res["worst_code"] = int(m.group(1))
    return res


def run_ring(name, folder, subs=()):
    text = deck_text(name, subs)
    code, out = run(text, folder)
    return text, code, out, parse(out, "ring_ratio", "ring_case")


def run_power(folder, subs=()):
    text = deck_text("power_load.sp", subs)
    code, out = run(text, folder)
    return text, code, out, parse(out, "p_mw", "power_case")


# ---------------------------------------------------------------- the known ring ratio

def exact_ratio(tau):
    """pp(150-200 ns after the step) / pp(0-50 ns after it) of the resonator's
    response to the 100 ps ramp, sampled on the measurement's 20 ps grid.
    A unit current step into a parallel R, L, C gives
    v(x) = exp(-a x) sin(wd x) / (C wd), a = 1 / tau, wd^2 = w0^2 - a^2, whose
    integral from 0 is F(x) = (wd - exp(-a x)(a sin(wd x) + wd cos(wd x)))
    / (C wd w0^2); the ramp's response is (F(t) - F(t - T_EDGE)) / T_EDGE,
    t from the step. The scale (C wd, the current) cancels in the ratio."""
    a = 1.0 / tau
    w0sq = (2 * math.pi * F0_HZ) ** 2
    wd = math.sqrt(w0sq - a * a)

    def f(x):
        if x <= 0:
            return 0.0
        return wd - math.exp(-a * x) * (a * math.sin(wd * x) + wd * math.cos(wd * x))

    n = int(round(T_END / GRID)) + 1
    t = [i * GRID for i in range(n)]
    v = [f(ti - T_STEP) - f(ti - T_STEP - T_EDGE) for ti in t]

    def pp(lo, hi):
        w = [vi for ti, vi in zip(t, v) if lo - 1e-15 <= ti <= hi + 1e-15]
        return max(w) - min(w)

    return pp(T_STEP + 150e-9, T_STEP + 200e-9) / pp(T_STEP, T_STEP + 50e-9)


def ratio_tol(tau):
    """Relative tolerance on a printed ratio. The simulator's integration
    shifts the late oscillation by a small part of a period against the
    exact one (seen: 0.4-0.9 % on the ratio); a shift of a whole period
    T0 = 1 / 915 MHz moves the largest crest in a window by at most a factor
    exp(T0 / tau): 2.9 % at tau = 38 ns, 1.2 % at 93 ns. Plus 0.5 % for
    the 20 ps grid's sampling of the crests."""
    return math.exp(1.0 / (F0_HZ * tau)) - 1 + 0.005


def ring_law(text):
    """{code: tau} from the deck's .param ring_cK / ring_tauK lines."""
    return {int(param(text, "ring_c%d" % k)): param(text, "ring_tau%d" % k) for k in (1, 2, 3)}


def assert_ring_known(text, code, out, res, worst_code):
    law = ring_law(text)
    assert code == 0, "ngspice exited %d:\n%s" % (code, out)
    assert not res["errors"], res["errors"]
    assert res["ok"] == "1", "the measurement failed:\n%s" % out
    assert sorted(res["ratios"]) == sorted(law), "codes measured: %s" % sorted(res["ratios"])
    for c, tau in law.items():
        want = exact_ratio(tau)
        got = res["ratios"][c]
        assert abs(got / want - 1) < ratio_tol(tau), \
            "code %d: ratio %.5g, known %.5g (tau %.4g s)" % (c, got, want, tau)
    assert res["worst_code"] == worst_code, "worst at %s, known %d" % (res["worst_code"], worst_code)
    assert res["figure"] is not None, "no ring_ratio printed:\n%s" % out
    # the figure is the worst code's ratio, as printed (6 digits)
    assert abs(res["figure"] / res["ratios"][worst_code] - 1) < 1e-5
    tau_w = law[worst_code]
    assert abs(res["figure"] / exact_ratio(tau_w) - 1) < ratio_tol(tau_w)


@pytest.mark.parametrize("deck, worst_code", [("ring_worst_first.sp", 0),
                                              ("ring_worst_last.sp", 63)])
def test_ring_known_answer_and_worst(deck, worst_code, tmp_path):
    """Ratios 0.2, 0.02 and 0.05 (and the other way round): each code's ratio
    on its known value, the figure the worst, first or last."""
    text, code, out, res = run_ring(deck, tmp_path)
    assert_ring_known(text, code, out, res, worst_code)


def test_ring_worst_in_the_middle(tmp_path):
    subs = [(r"^\.param ring_tau1 = .*$", ".param ring_tau1 = 38.3442n"),
            (r"^\.param ring_tau2 = .*$", ".param ring_tau2 = 93.2002n")]
    text, code, out, res = run_ring("ring_worst_first.sp", tmp_path, subs)
    assert_ring_known(text, code, out, res, 20)


def test_resonator_is_the_one_the_known_answer_assumes():
    """ring_resonator.sp tunes its tank to F0_HZ and damps it by R = tau / (2 C)."""
    text = RESONATOR.read_text()
    assert re.search(r"^\.param ring_cap = '1 / \(39\.47841760435743 \* 915e6 \* 915e6 \* ring_l\)'$",
                     text, flags=re.M)
    assert F0_HZ == 915e6
    assert "i = v(rf_out) * 2 * ring_cap / (" in text


def test_ring_known_values_near_the_closed_form():
    """The exact ratios lie near exp(-150 ns / tau), the decks' 0.2, 0.02, 0.05."""
    for r in (0.2, 0.02, 0.05):
        tau = 150e-9 / math.log(1 / r)
        assert abs(exact_ratio(tau) / r - 1) < ratio_tol(tau)


def test_ring_tolerance_tells_the_mistakes():
    """Within the tolerance no factor of 2, no swapped windows (1 / r), and no
    late window 10 ns off (150-200 ns read as 140-190 or 160-210 ns)."""
    for r in (0.2, 0.05, 0.02):
        tau = 150e-9 / math.log(1 / r)
        tol = ratio_tol(tau)
        want = exact_ratio(tau)
        for wrong in (2 * want, want / 2, 1 / want, want * math.exp(10e-9 / tau),
                      want * math.exp(-10e-9 / tau)):
            assert abs(wrong / want - 1) > 2 * tol, (r, wrong, want)


# ---------------------------------------------------------------- the ring measurement's failures

RING_BROKEN = {
    # the output node is gone: no v(rf_out) in either run
    "no_output_node": ([(r"^Gin 0 rf_out ", "Gin 0 out2 "), (r"^Ltk rf_out ", "Ltk out2 "),
                        (r"^Ctk rf_out ", "Ctk out2 "),
                        (r"^Bdamp rf_out 0 i = v\(rf_out\)", "Bdamp out2 0 i = v(out2)")],
                       "no v(rf_out) to put on the grid"),
    # the idle run stops at 100 ns (as a run that ends in 'timestep too small')
    "idle_run_stops": ([(r"^set num_threads=1$", "set num_threads=1\nstop when time > 100n")],
                       "the idle transient at code 0 stopped"),
    # the step run stops just after the step
    "step_run_stops": ([(r"^set num_threads=1$", "set num_threads=1\nstop when v(rf_in) > 1m")],
                       "the step transient at code 0 stopped"),
    # a garbled netlist line
    "garbled_line": ([(r"^Ltk rf_out 0 \{ring_l\}$", "Ltk rf_out 0 {ring_l")], None),
    # the netlist is not there at all
    "no_netlist": ([(r"(?s)^\* ring_resonator\.sp.*?(?=^\.control$)", ".include ring_none.sp\n")],
                   None),
    # the deck cut short inside the control block
    "truncated": ([(r"(?s)\.include benches/ring_measure\.inc.*", ".include benches/ring_me")], None),
    # no list of codes, an empty one, a garbled code, a code out of range
    "no_codes": ([(r"^set st_codes = .*$", "* (no codes)")], "no st_codes"),
    "empty_codes": ([(r"^set st_codes = .*$", "set st_codes = ( )")], "0 of the codes"),
    "garbled_code": ([(r"^set st_codes = .*$", "set st_codes = ( 0 \"2x0\" 63 )")],
                     "'2x0' in st_codes is no code"),
    "word_for_a_code": ([(r"^set st_codes = .*$", "set st_codes = ( 0 twenty 63 )")],
                        "'twenty' in st_codes is no code"),
    "code_out_of_range": ([(r"^set st_codes = .*$", "set st_codes = ( 0 20 64 )")],
                          "'64' in st_codes is no code"),
    # trim pin 3 wired to bit 2's source: wrong at code 20 (bit 2 set, bit 3 not)
    "wrong_trim_pin": ([(r"^Rt3 t3s trim3 1k$", "Rt3 t2s trim3 1k")], "trim pin 3 at code 20"),
    # 1/40 of the transconductance: 0.14 mV peak-to-peak, under 0.25 mV
    "no_response": ([(r"^\.param ring_gm = 40m$", ".param ring_gm = 1m")],
                    "no step response at code 0"),
    # the idle output moves (a 915 MHz current in both runs): not settled
    "idle_drifts": ([(r"^Rin rf_in 0 50$", "Rin rf_in 0 50\nIdrift 0 rf_out sin(0 10u 915e6)")],
                    "the idle output at code 0 drifts"),
}


@pytest.mark.parametrize("fault", sorted(RING_BROKEN))
def test_ring_broken_deck_prints_no_figure(fault, tmp_path):
    subs, message = RING_BROKEN[fault]
    text, code, out, res = run_ring("ring_worst_first.sp", tmp_path, subs)
    assert res["figure"] is None, "a broken deck (%s) printed ring_ratio %s" % (fault, res["figure"])
    assert res["ok"] != "1", out
    if message is not None:
        assert any(message in e for e in res["errors"]), \
            "%s: no error line with %r: %s" % (fault, message, res["errors"])


# ---------------------------------------------------------------- the supply power

def power_subs(v=None, r=None):
    subs = []
    if v is not None:
        subs.append((r"^\.param pw_v = \S+$", ".param pw_v = %g" % v))
    if r is not None:
        subs.append((r"^\.param pw_r = \S+$", ".param pw_r = %g" % r))
    return subs


@pytest.mark.parametrize("v, r", [(None, None), (1.2, 360), (1.8, 5e3)])
def test_power_known_answer(v, r, tmp_path):
    """p = V^2 / R, positive, in mW: 2.7, 4.0 and 0.648 mW."""
    text, code, out, res = run_power(tmp_path, power_subs(v, r))
    want = param(text, "pw_v") ** 2 / param(text, "pw_r") * 1e3
    assert code == 0, "ngspice exited %d:\n%s" % (code, out)
    assert not res["errors"], res["errors"]
    assert res["ok"] == "1", "the measurement failed:\n%s" % out
    assert res["figure"] is not None, "no p_mw printed:\n%s" % out
    assert res["figure"] > 0
    assert abs(res["figure"] / want - 1) < POWER_TOL, \
        "p_mw %.6g, known %.6g (V^2 / R)" % (res["figure"], want)


def test_power_current_moving_under_the_limit_passes(tmp_path):
    """A current that moves 0.03 % between the halves (under the 0.1 % limit):
    measured, and the figure still on V^2 / R within the current it adds."""
    subs = [(r"^Rload vdd 0 \{pw_r\}$", "Rload vdd 0 {pw_r}\nIramp vdd 0 pwl(0 0 100n 0 200n 1u)")]
    text, code, out, res = run_power(tmp_path, subs)
    want = (1.8 ** 2 / 1.2e3 + 1.8 * 0.5e-6) * 1e3
    assert not res["errors"], res["errors"]
    assert res["figure"] is not None, out
    assert abs(res["figure"] / want - 1) < POWER_TOL


POWER_BROKEN = {
    # the supply turned round: ngspice's current through it changes sign
    "supply_turned_round": ([(r"^Vdd vdd 0 \{pw_v\}$", "Vdd 0 vdd {-pw_v}")],
                            "Vdd delivers no power"),
    # the circuit drives 3 mA into the supply, the load takes 1.5 mA
    "circuit_drives_the_supply": ([(r"^Rload vdd 0 \{pw_r\}$", "Rload vdd 0 {pw_r}\nIpush 0 vdd 3m")],
                                  "Vdd delivers no power"),
    # a 20 uA ramp over 100-200 ns: halves 0.66 % apart, the mean 0.66 % off
    # the operating point (under its 1 % limit): only the settle check fires
    "not_settled": ([(r"^Rload vdd 0 \{pw_r\}$",
                      "Rload vdd 0 {pw_r}\nIramp vdd 0 pwl(0 0 100n 0 200n 20u)")],
                    "the supply current is still moving"),
    # 100 uA more from 50 ns on: settled, but 6 % off the operating point
    "not_the_operating_point": ([(r"^Rload vdd 0 \{pw_r\}$",
                                  "Rload vdd 0 {pw_r}\nIstep vdd 0 pwl(0 0 50n 0 50.1n 100u)")],
                                "not the operating point's"),
    # the run stops at 100 ns
    "run_stops": ([(r"^set num_threads=1$", "set num_threads=1\nstop when time > 100n")],
                  "the transient stopped at"),
    # the supply has another name: no i(vdd)
    "no_supply_current": ([(r"^Vdd vdd 0 \{pw_v\}$", "Vsup vdd 0 {pw_v}")],
                          "no operating point with a supply current"),
    # a garbled netlist line
    "garbled_line": ([(r"^Rload vdd 0 \{pw_r\}$", "Rload vdd 0 {pw_r")], None),
    # the deck cut short inside the control block
    "truncated": ([(r"(?s)\.include benches/power_measure\.inc.*", ".include benches/power_me")],
                  None),
    # no code, a garbled code, a code out of range
    "no_code": ([(r"^set pw_code = .*$", "* (no code)")], "no pw_code"),
    "garbled_code": ([(r"^set pw_code = .*$", "set pw_code = \"2x0\"")], "'2x0' is no code"),
    "word_for_a_code": ([(r"^set pw_code = .*$", "set pw_code = twenty")], "'twenty' is no code"),
    "code_out_of_range": ([(r"^set pw_code = .*$", "set pw_code = -1")], "'-1' is no code"),
    # trim pin 3 wired to bit 2's source: wrong at code 20
    "wrong_trim_pin": ([(r"^Rt3 t3s trim3 1k$", "Rt3 t2s trim3 1k")], "trim pin 3 starts at"),
}


@pytest.mark.parametrize("fault", sorted(POWER_BROKEN))
def test_power_broken_deck_prints_no_figure(fault, tmp_path):
    subs, message = POWER_BROKEN[fault]
    text, code, out, res = run_power(tmp_path, subs)
    assert res["figure"] is None, "a broken deck (%s) printed p_mw %s" % (fault, res["figure"])
    assert res["ok"] != "1", out
    if message is not None:
        assert any(message in e for e in res["errors"]), \
            "%s: no error line with %r: %s" % (fault, message, res["errors"])
    if fault == "not_settled":
        assert not any("operating point" in e for e in res["errors"]), res["errors"]
    if fault == "not_the_operating_point":
        assert not any("still moving" in e for e in res["errors"]), res["errors"]


UNQUOTED = pytest.mark.xfail(strict=True, reason=(
    "ngspice's set reads an unquoted 2x0 as the number 2 (as a netlist value "
    "drops letters after a number): the measurement receives code 2 and "
    "cannot tell it from a 2 the deck meant"))


@UNQUOTED
def test_ring_unquoted_garbled_code_prints_no_figure(tmp_path):
    subs = [(r"^set st_codes = .*$", "set st_codes = ( 0 2x0 63 )")]
    text, code, out, res = run_ring("ring_worst_first.sp", tmp_path, subs)
    assert res["figure"] is None, "st_codes ( 0 2x0 63 ) printed ring_ratio %s" % res["figure"]


@UNQUOTED
def test_power_unquoted_garbled_code_prints_no_figure(tmp_path):
    subs = [(r"^set pw_code = .*$", "set pw_code = 2x0")]
    text, code, out, res = run_power(tmp_path, subs)
    assert res["figure"] is None, "pw_code 2x0 printed p_mw %s" % res["figure"]


# ---------------------------------------------------------------- a measurement cut short

def cut_include(name, marker, folder):
    """A copy of benches/NAME in FOLDER/benches, cut at the first line that
    starts with MARKER; the case deck (in FOLDER) includes it in place of
    the project's (ngspice looks beside the deck first)."""
    text = (ROOT / "benches" / name).read_text()
    at = re.search(r"^%s" % re.escape(marker), text, flags=re.M)
    if at is None:
        raise ValueError("no line %r in %s" % (marker, name))
    (folder / "benches").mkdir()
    (folder / "benches" / name).write_text(text[:at.start()])


@pytest.mark.parametrize("marker", ["* ---- step run ----", "    let st_r = st_l / st_e",
                                    "    set st_ok = 1"])
def test_ring_measurement_cut_short_prints_no_figure(marker, tmp_path):
    cut_include("ring_measure.inc", marker, tmp_path)
    text, code, out, res = run_ring("ring_worst_first.sp", tmp_path)
    assert res["figure"] is None, "a cut measurement printed ring_ratio %s" % res["figure"]
    assert res["ok"] != "1", out


@pytest.mark.parametrize("marker", ["  meas tran pw_i ", "  let pw_mw = ", "    set pw_ok = 1"])
def test_power_measurement_cut_short_prints_no_figure(marker, tmp_path):
    cut_include("power_measure.inc", marker, tmp_path)
    text, code, out, res = run_power(tmp_path)
    assert res["figure"] is None, "a cut measurement printed p_mw %s" % res["figure"]
    assert res["ok"] != "1", out


# ---------------------------------------------------------------- the test's own reading

def test_parse_rejects_a_garbled_or_repeated_figure():
    good = "ring_case: st_ok 1\nring_ratio = 2.014230e-01\n"
    assert parse(good, "ring_ratio", "ring_case")["figure"] == 0.201423
    with pytest.raises(ValueError):
        parse(good.replace("2.014230e-01", "2.01x230e-01"), "ring_ratio", "ring_case")
    with pytest.raises(ValueError):
        parse(good + "ring_ratio = 2.0e-01\n", "ring_ratio", "ring_case")


def test_missing_deck_fails():
    with pytest.raises(RuntimeError):
        deck_text("ring_none.sp")


def test_a_fault_that_changes_nothing_fails():
    with pytest.raises(ValueError):
        deck_text("power_load.sp", [(r"^no such line$", "x")])
