"""Tests of the level measurement (benches/level_measure.inc, the level bench's
comp_db_mNN, detune_pct_mNN and p1db_dbm).

The cases tests/cases/level_lower.sp, level_higher.sp and level_never.sp put
a synthetic linear amplifier (tests/cases/level_amplifier.sp) under the
measurement: a transconductance gm into a parallel R, L, C near 915 MHz,
where gm and C are functions of .param pin_dbm alone. Each run (one level)
is linear, so AC and the transient agree, and at 915 MHz

    H(P) = v(rf_out) / v(rf_in) = gm(P) / (1 / R + j (w C(P) - 1 / (w L)))

with gm(P) = la_gm 10^(-la_kg r / 20), C(P) = C_ref (1 + la_kc a),
r = 10^((P - la_ref) / 10) - 1, a = 10^((P - la_ref) / 20) - 1. The test
reads the laws from the deck's .param lines and the levels from its
lv_levels, and works out for each level L after the first (the reference):

    comp_db     20 log10 |H(L) / H(ref)|
    detune_pct  100 (sqrt(C(ref) / C(L)) - 1), the exact shift of the resonance
    p1db_dbm    the first level where comp_db reaches -1 dB, linear in dB
                between it and the level before (the measurement's own rule,
                on the exact comp_db)

Each deck (or a copy with other values or a fault written in) runs in
ngspice, batch, one thread, in a folder of its own. A garbled deck, a missing
vector, a run that stops early, a transient that disagrees with AC: no figure.
"""

import cmath
import math
import re
import shutil
from pathlib import Path

import pytest

import spicecase
from spicecase import NUMBER, param, run, spice_number  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
AMPLIFIER = CASES / "level_amplifier.sp"
F_HZ = 915e6  # the tone and the DFT bin of level_measure.inc
L_TANK = 5e-9  # la_l of level_amplifier.sp
STEP = 10e-12  # the transient's largest step (tran 10p ...)
# Trapezoidal integration at a fixed step h answers at 915 MHz as the circuit
# does at w' = (2 / h) tan(w h / 2), 2.8e-4 higher at h = 10 ps: the tank is
# seen 2.8e-4 further below the tone (this gives, to 1e-4 dB and 1e-3 %, what
# the cases print). The tolerances below take that shift in full, plus a floor
# for the DFT, the meas interpolation of the band and the printed digits
# (seen under 0.0012 dB and 0.0011 % against the shifted answer).
W = 2 * math.pi * F_HZ
F_TRAP_HZ = F_HZ * (2 / STEP) * math.tan(W * STEP / 2) / W
COMP_FLOOR_DB = 1e-3
COMP_FLOOR_REL = 1e-3
DETUNE_FLOOR_PCT = 2e-3
DETUNE_FLOOR_REL = 2e-3
Q_TOL = 2e-3  # the loaded Q from the -3 dB points, and the AC gain at 915 MHz
F0_TOL = 5e-4  # the resonance from resonance.inc's parabola


# ---------------------------------------------------------------- running a deck, reading its output

def deck_text(name, subs=()):
    """The case deck NAME with the amplifier written in and each
    (pattern, replacement) of SUBS applied once."""
    return spicecase.deck_text(name, "level_amplifier.sp", subs)


def levels_of(text):
    hits = re.findall(r"^set lv_levels = \(([^)]*)\)\s*$", text, flags=re.M)
    if len(hits) != 1:
        raise ValueError("the deck sets lv_levels %d times, not once" % len(hits))
    return [int(v) for v in hits[0].split()]


def parse(out):
    """What a case printed: the figures by name, the ok flags, the loaded Q
    and resonance, the reference line, the AC gain, the message lines.
    ValueError on a garbled or repeated figure."""
    res = {"figures": {}, "ok": None, "p1": None, "q": None, "f0": None, "ref": None,
           "g915": None, "errors": [], "no_p1db": False}
    for line in out.splitlines():
        s = line.strip()
        m = re.match(r"^((?:comp_db|detune_pct)_m\d+|p1db_dbm)\s*=\s*(.*)$", s)
        if m:
            if not re.fullmatch(NUMBER, m.group(2)):
                raise ValueError("garbled figure: %r" % s)
            if m.group(1) in res["figures"]:
                raise ValueError("%s printed twice" % m.group(1))
            res["figures"][m.group(1)] = float(m.group(2))
            continue
        m = re.match(r"^level_case: lv_ok (\S+) lv_p1 (\S+)$", s)
        if m:
            res["ok"], res["p1"] = m.groups()
            continue
        if s.startswith("level: error:"):
            res["errors"].append(s)
            continue
        if s.startswith("level: no level run reaches -1 dB"):
            res["no_p1db"] = True
            continue
        m = re.match(r"^level: code \d+, f0 (\S+) Hz, loaded Q (\S+)$", s)
        if m:
            res["f0"], res["q"] = float(m.group(1)), float(m.group(2))
            continue
        m = re.match(r"^level: (-\d+) dBm: fundamental gain (\S+) V/V, phase (\S+) rad", s)
        if m:
            res["ref"] = (int(m.group(1)), float(m.group(2)), float(m.group(3)))
            continue
        m = re.match(r"^lv_g915\s*=\s*(%s)$" % NUMBER, s)
        if m:
            res["g915"] = float(m.group(1))
    return res


def run_case(name, folder, subs=()):
    text = deck_text(name, subs)
    code, out = run(text, folder)
    return text, code, out, parse(out)


# ---------------------------------------------------------------- the known answers

def law_of(text):
    return {k: param(text, "la_" + k) for k in ("f0", "q", "gm", "kg", "kc", "ref")}


def tank(law, p_dbm, f_hz=F_HZ):
    """(H at f_hz, C, Q) of the amplifier at level p_dbm."""
    c_ref = 1 / ((2 * math.pi * law["f0"]) ** 2 * L_TANK)
    r = law["q"] * 2 * math.pi * law["f0"] * L_TANK
    pr = 10 ** ((p_dbm - law["ref"]) / 10) - 1
    am = 10 ** ((p_dbm - law["ref"]) / 20) - 1
    gm = law["gm"] * 10 ** (-law["kg"] * pr / 20)
    c = c_ref * (1 + law["kc"] * am)
    w = 2 * math.pi * f_hz
    return gm / (1 / r + 1j * (w * c - 1 / (w * L_TANK))), c, r * math.sqrt(c / L_TANK)


def phase_method(law, ref, lev, f_hz=F_HZ):
    """What the phase slope reads, in %: the turn of H at f_hz over 2 Q_L, Q_L
    the reference's (f0 / BW of a parallel R, L, C is its Q exactly)."""
    h0, _, q0 = tank(law, ref, f_hz)
    h, _, _ = tank(law, lev, f_hz)
    return 100 * cmath.phase(h / h0) / (2 * q0)


def comp_at(law, ref, lev, f_hz=F_HZ):
    h0, _, _ = tank(law, ref, f_hz)
    h, _, _ = tank(law, lev, f_hz)
    return 20 * math.log10(abs(h) / abs(h0))


def interpolate(levels, comps):
    """The measurement's rule: the first level after the reference where comp
    reaches -1 dB, linear between it and the level before; None when none
    does; 'first' when the first level after the reference already does."""
    prev = None
    for lev, c in zip(levels[1:], comps):
        if c <= -1:
            if prev is None:
                return "first"
            lp, cp = prev
            return lp + (lev - lp) * (-1 - cp) / (c - cp)
        prev = (lev, c)
    return None


def known(text):
    """{figure: (expected, tolerance)} of a case, and its law and levels.

    comp_db: the exact value; tolerance the shift of the integration (comp
    worked out at F_TRAP_HZ against F_HZ) plus the floor.
    detune_pct: the exact shift of the resonance. The phase slope is a first
    order reading: the phase of a parallel R, L, C at the tone is
    -atan(Q (f / f0 - f0 / f)), and the reading takes the angle for its
    tangent, f / f0 - f0 / f for -2 df0 / f0, and the reference's Q for the
    level's (Q = R sqrt(C / L) moves with C). What that leaves is worked out
    exactly, as the reading on the exact H against the exact shift (in these
    cases from under 0.1 % of the shift to 7.3 %, at -2.8 %). The tolerance
    is that, plus the integration's shift of the reading and the floor;
    test_tolerances_catch_mistakes checks that it still tells a factor of 2
    and a sign.
    p1db_dbm: the rule on the exact comp_db; tolerance the largest move of it
    when the two comp_db it uses move within their tolerances."""
    law = law_of(text)
    levels = levels_of(text)
    ref = levels[0]
    want = {}
    comps = []
    comp_tols = []
    for lev in levels[1:]:
        name = "m%d" % -lev
        c = comp_at(law, ref, lev)
        c_tol = (abs(comp_at(law, ref, lev, F_TRAP_HZ) - c)
                 + COMP_FLOOR_DB + COMP_FLOOR_REL * abs(c))
        want["comp_db_" + name] = (c, c_tol)
        comps.append(c)
        comp_tols.append(c_tol)
        _, c0, _ = tank(law, ref)
        _, cl, _ = tank(law, lev)
        shift = 100 * (math.sqrt(c0 / cl) - 1)
        reading = phase_method(law, ref, lev)
        d_tol = (abs(reading - shift) + abs(phase_method(law, ref, lev, F_TRAP_HZ) - reading)
                 + DETUNE_FLOOR_PCT + DETUNE_FLOOR_REL * abs(shift))
        want["detune_pct_" + name] = (shift, d_tol)
    p1 = interpolate(levels, comps)
    if isinstance(p1, float):
        k = next(i for i, c in enumerate(comps) if c <= -1)
        spread = 0.0
        for s1 in (-1, 1):
            for s2 in (-1, 1):
                moved = list(comps)
                moved[k - 1] += s1 * comp_tols[k - 1]
                moved[k] += s2 * comp_tols[k]
                spread = max(spread, abs(interpolate(levels, moved) - p1))
        want["p1db_dbm"] = (p1, spread + 1e-3)
    return want, law, levels, p1


def assert_known(text, code, out, res):
    want, law, levels, p1 = known(text)
    assert code == 0, "ngspice exited %d:\n%s" % (code, out)
    assert not res["errors"], res["errors"]
    assert res["ok"] == "1", "the measurement failed:\n%s" % out
    assert sorted(res["figures"]) == sorted(want), \
        "figures printed %s, known %s" % (sorted(res["figures"]), sorted(want))
    for name, (value, tol) in want.items():
        got = res["figures"][name]
        assert abs(got - value) < tol, "%s = %.6g, known %.6g (tolerance %.3g)" % (name, got, value, tol)
    # the detuning's reading itself, on the exact H: within the integration's
    # shift and the floor (catches a wrong Q_L or a wrong phase reference)
    ref = levels[0]
    for lev in levels[1:]:
        reading = phase_method(law, ref, lev)
        tol = (abs(phase_method(law, ref, lev, F_TRAP_HZ) - reading)
               + DETUNE_FLOOR_PCT + DETUNE_FLOOR_REL * abs(reading))
        got = res["figures"]["detune_pct_m%d" % -lev]
        assert abs(got - reading) < tol, \
            "detune_pct_m%d = %.6g, the phase slope on the exact H reads %.6g" % (-lev, got, reading)
    # the reference's resonance, loaded Q and AC gain
    h0, c0, q0 = tank(law, ref)
    f0 = 1 / (2 * math.pi * math.sqrt(L_TANK * c0))
    assert res["f0"] is not None and abs(res["f0"] / f0 - 1) < F0_TOL, (res["f0"], f0)
    assert res["q"] is not None and abs(res["q"] / q0 - 1) < Q_TOL, (res["q"], q0)
    assert res["g915"] is not None and abs(res["g915"] / abs(h0) - 1) < Q_TOL, (res["g915"], abs(h0))
    assert res["ref"] is not None and res["ref"][0] == ref, res["ref"]
    if p1 is None:
        assert res["no_p1db"], "no message for the missing p1db_dbm:\n%s" % out
        assert res["p1"] == "0"
    else:
        assert not res["no_p1db"]
        assert res["p1"] == "1"
    return want, p1


def test_level_lower_known_answer(tmp_path):
    """Resonance falling with level; -1 dB crossed between -60 and -50 dBm."""
    text, code, out, res = run_case("level_lower.sp", tmp_path)
    want, p1 = assert_known(text, code, out, res)
    assert -60 < p1 < -50
    assert all(want["detune_pct_m%d" % m][0] < 0 for m in (70, 60, 50, 40))


def test_level_higher_known_answer(tmp_path):
    """Resonance rising with level, the reference at -78 dBm (not -80), unequal
    steps; -1 dB crossed between -63 and -59 dBm."""
    text, code, out, res = run_case("level_higher.sp", tmp_path)
    want, p1 = assert_known(text, code, out, res)
    assert -63 < p1 < -59
    assert all(want["detune_pct_m%d" % m][0] > 0 for m in (72, 67, 63, 59))


def test_level_never_known_answer(tmp_path):
    """No level reaches -1 dB: the comp and detune figures, no p1db_dbm, the
    message line. comp_db is above 0 at -70 and -60 dBm (the falling resonance
    nears the tone)."""
    text, code, out, res = run_case("level_never.sp", tmp_path)
    want, p1 = assert_known(text, code, out, res)
    assert p1 is None and "p1db_dbm" not in res["figures"]
    assert res["figures"]["comp_db_m60"] > 0


@pytest.mark.parametrize("kg, crossing", [(0.0045, (-60, -50)), (0.04, (-70, -60))])
def test_level_crossing_moves_with_compression(kg, crossing, tmp_path):
    """The lower case with other gm laws: the crossing falls in the pair the
    exact comp_db puts it in."""
    subs = [(r"^\.param la_kg = \S+$", ".param la_kg = %g" % kg)]
    text, code, out, res = run_case("level_lower.sp", tmp_path, subs)
    want, p1 = assert_known(text, code, out, res)
    assert crossing[0] < p1 < crossing[1], p1


def test_level_first_level_compressed(tmp_path):
    """-1 dB already at the first level after the reference: the comp and
    detune figures print, p1db_dbm does not, an error line says why."""
    subs = [(r"^\.param la_kg = \S+$", ".param la_kg = 0.2")]
    text, code, out, res = run_case("level_lower.sp", tmp_path, subs)
    want, law, levels, p1 = known(text)
    assert p1 == "first"
    assert code == 0, out
    assert "p1db_dbm" not in res["figures"]
    assert sorted(res["figures"]) == sorted(k for k in want if k != "p1db_dbm")
    for name, (value, tol) in want.items():
        assert abs(res["figures"][name] - value) < tol, (name, res["figures"][name], value)
    assert any("-1 dB compression at the first level run" in e for e in res["errors"]), res["errors"]
    assert not res["no_p1db"]
    assert res["ok"] == "1" and res["p1"] == "0"


# ---------------------------------------------------------------- the tolerances

@pytest.mark.parametrize("deck", ["level_lower.sp", "level_higher.sp", "level_never.sp"])
def test_tolerances_catch_mistakes(deck):
    """Within the tolerances: no detuning of the wrong sign, twice or half the
    size; no comp_db twice or half the size (where it is 0.03 dB or more); no
    p1db_dbm with the two levels swapped in the interpolation, at either
    level, or between the wrong pair."""
    text = deck_text(deck)
    want, law, levels, p1 = known(text)
    checked = 0
    for name, (value, tol) in want.items():
        if name == "p1db_dbm":
            continue
        if name.startswith("detune_pct_"):
            wrongs = (-value, 2 * value, value / 2)
        elif abs(value) >= 0.03:
            wrongs = (2 * value, value / 2)
        else:
            continue
        for wrong in wrongs:
            assert abs(wrong - value) > 2 * tol, (deck, name, wrong, value, tol)
        checked += 1
    assert checked >= 2 * (len(levels) - 1) - 2, checked
    if "p1db_dbm" in want:
        value, tol = want["p1db_dbm"]
        comps = [want["comp_db_m%d" % -lev][0] for lev in levels[1:]]
        k = next(i for i, c in enumerate(comps) if c <= -1)
        lp, lv = levels[k], levels[k + 1]
        cp, c = comps[k - 1], comps[k]
        swapped = lv + (lp - lv) * (-1 - cp) / (c - cp)
        wrongs = [swapped, lp, lv]
        if k + 2 < len(levels):
            cn = comps[k + 1]
            wrongs.append(lv + (levels[k + 2] - lv) * (-1 - c) / (cn - c))
        for wrong in wrongs:
            assert abs(wrong - value) > 2 * tol, (deck, wrong, value, tol)


def test_transient_step_shift():
    """The integration's shift of the tone, 2.8e-4 at 10 ps."""
    assert 2.7e-4 < F_TRAP_HZ / F_HZ - 1 < 2.8e-4


# ---------------------------------------------------------------- a transient that is not what AC says

def patched_include(folder, edits):
    """A copy of benches/level_measure.inc in FOLDER/benches with each
    (pattern, replacement) of EDITS applied once; the case deck (in FOLDER)
    includes it in place of the project's (ngspice looks beside the deck
    first). resonance.inc is copied beside it."""
    text = (ROOT / "benches" / "level_measure.inc").read_text()
    for pattern, repl in edits:
        text, n = re.subn(pattern, lambda m: repl, text, count=1, flags=re.M)
        if n != 1:
            raise ValueError("%r found nothing to change in level_measure.inc" % pattern)
    (folder / "benches").mkdir()
    (folder / "benches" / "level_measure.inc").write_text(text)
    shutil.copy(ROOT / "benches" / "resonance.inc", folder / "benches" / "resonance.inc")


# the lines that set the code again after the reset in the level loop
REAPPLY = (r"^    set tc_code = \$lv_c\n\.include benches/trim_code\.inc\n", "")
# the pin check in the level loop
PIN_CHECK = (r"^    if lv_code <> \$lv_c\n(?:      .*\n)*?    end\n", "")


def stop_at(level, t="120n"):
    """A transient that stops at T at LEVEL (as a run that ends in
    'timestep too small'): a stop written in after the loop's reset (a
    reset clears the stops a deck sets)."""
    save = "    save rf_in rf_out trim0 trim1 trim2 trim3 trim4 trim5\n"
    return (r"^%s(?=\* reset restores)" % re.escape(save),
            save + "    if $lv_l = %d\n      stop when time > %s\n    end\n" % (level, t))


def assert_no_figure(out, res, message=None):
    assert res["figures"] == {}, "figures printed: %s\n%s" % (res["figures"], out)
    assert res["ok"] != "1", out
    if message is not None:
        assert any(message in e for e in res["errors"]), \
            "no error line with %r: %s\n%s" % (message, res["errors"], out)


AC_DISAGREES = {
    # a current of 0.1 uA at the tone into the tank, in the transient alone
    # (a sin source has no AC part): about 10 % more gain at -80 dBm
    "transient_only_gain": r"Ix 0 rf_out sin(0 0.1u 915e6 0 0 0)",
    # the same current a quarter period later: about 0.1 rad of phase, 0.5 % of gain
    "transient_only_phase": r"Ix 0 rf_out sin(0 0.1u 915e6 0 0 90)",
}


@pytest.mark.parametrize("fault", sorted(AC_DISAGREES))
def test_transient_disagreeing_with_ac_prints_no_figure(fault, tmp_path):
    subs = [(r"^Ctk rf_out 0 \{la_cp\}$", "Ctk rf_out 0 {la_cp}\n" + AC_DISAGREES[fault])]
    text, code, out, res = run_case("level_lower.sp", tmp_path, subs)
    assert_no_figure(out, res, "at -80 dBm the transient gives")


def test_code_not_set_again_after_reset_prints_no_figure(tmp_path):
    """The loop's reset puts the trim sources back at 0: without setting the
    code again, the pins hold code 0 in the transient."""
    patched_include(tmp_path, [REAPPLY])
    text, code, out, res = run_case("level_lower.sp", tmp_path)
    assert_no_figure(out, res, "the pins hold code 0 in the transient at -80 dBm")


def test_code_not_held_without_the_pin_check_prints_no_figure(tmp_path):
    """The same with the pin check gone: at code 0 the amplifier has half its
    gm, and the -80 dBm run no longer agrees with AC."""
    patched_include(tmp_path, [REAPPLY, PIN_CHECK])
    text, code, out, res = run_case("level_lower.sp", tmp_path)
    assert_no_figure(out, res, "at -80 dBm the transient gives")


def test_code_not_held_in_the_transient_prints_no_figure(tmp_path):
    """Bit 2's source is dc at the code (AC) but 0 V in the transient (its pwl):
    the pins hold 16 in the transient, not 20."""
    subs = [(r"^Vt2 t2s 0 dc 0$", "Vt2 t2s 0 dc 0 pwl(0 0 1n 0)")]
    text, code, out, res = run_case("level_lower.sp", tmp_path, subs)
    assert_no_figure(out, res, "the pins hold code 16 in the transient at -80 dBm")


# ---------------------------------------------------------------- runs that stop, broken decks

@pytest.mark.parametrize("level", [-80, -40])
def test_run_that_stops_early_prints_no_figure(level, tmp_path):
    """A transient that stops at 120 ns, at the reference or at the last level
    (the others measured): no figure at all."""
    patched_include(tmp_path, [stop_at(level)])
    text, code, out, res = run_case("level_lower.sp", tmp_path)
    assert_no_figure(out, res, "the transient at %d dBm stopped at" % level)


BROKEN = {
    # a garbled netlist line
    "garbled_line": ([(r"^Ltk rf_out 0 \{la_l\}$", "Ltk rf_out 0 {la_l")], None),
    # the netlist is not there at all
    "no_netlist": ([(r"(?s)^\* level_amplifier\.sp.*?(?=^\.control$)", ".include level_none.sp\n")],
                   None),
    # the deck cut short inside the control block
    "truncated": ([(r"(?s)\.include benches/level_measure\.inc.*", ".include benches/level_me")],
                  None),
    # the output node is gone: no v(rf_out)
    "no_output_node": ([(r"^Bgm 0 rf_out ", "Bgm 0 out2 "), (r"^Rtk rf_out ", "Rtk out2 "),
                        (r"^Ltk rf_out ", "Ltk out2 "), (r"^Ctk rf_out ", "Ctk out2 ")],
                       "no resonance at code 20"),
    # trim pin 3 is gone (its resistor ends on another node): no v(trim3),
    # a vector the transient alone reads
    "no_pin_node": ([(r"^Rt3 t3s trim3 1k$", "Rt3 t3s trimx 1k")], "the pins hold code -1"),
    # trim pin 3 wired to bit 2's source: pins read 28 at code 20
    "wrong_trim_pin": ([(r"^Rt3 t3s trim3 1k$", "Rt3 t2s trim3 1k")],
                       "the pins hold code 28"),
    # the resonance far above the window of resonance.inc
    "no_resonance": ([(r"^\.param la_f0 = \S+$", ".param la_f0 = 3e9")], "no resonance at code 20"),
    # Q 1: the -3 dB points lie outside the 0.6-1.3 GHz sweep
    "band_outside_sweep": ([(r"^\.param la_q = \S+$", ".param la_q = 1")], "no -3 dB band"),
    # the deck's inputs
    "no_code": ([(r"^set lv_c = .*$", "* (no code)")], "no lv_c"),
    "garbled_code": ([(r"^set lv_c = .*$", "set lv_c = \"2x0\"")], "'2x0' in lv_c is no code"),
    "word_for_a_code": ([(r"^set lv_c = .*$", "set lv_c = twenty")], "'twenty' in lv_c is no code"),
    "code_out_of_range": ([(r"^set lv_c = .*$", "set lv_c = 64")], "'64' in lv_c is no code"),
    "no_levels": ([(r"^set lv_levels = .*$", "* (no levels)")], "no lv_levels"),
    "one_level": ([(r"^set lv_levels = .*$", "set lv_levels = ( -80 )")], "fewer than two"),
    "levels_falling": ([(r"^set lv_levels = .*$", "set lv_levels = ( -80 -60 -70 )")],
                       "-70 in lv_levels is not above"),
    "levels_repeated": ([(r"^set lv_levels = .*$", "set lv_levels = ( -80 -70 -70 )")],
                        "-70 in lv_levels is not above"),
    "level_zero": ([(r"^set lv_levels = .*$", "set lv_levels = ( -80 -10 0 )")],
                   "'0' in lv_levels is no whole number of dBm under 0"),
    "level_fraction": ([(r"^set lv_levels = .*$", "set lv_levels = ( -80 -70.5 )")],
                       "'-70.5' in lv_levels is no whole number"),
    "garbled_level": ([(r"^set lv_levels = .*$", "set lv_levels = ( -80 \"-7x0\" )")],
                      "'-7x0' in lv_levels is no whole number"),
}


@pytest.mark.parametrize("fault", sorted(BROKEN))
def test_broken_deck_prints_no_figure(fault, tmp_path):
    subs, message = BROKEN[fault]
    text, code, out, res = run_case("level_lower.sp", tmp_path, subs)
    assert_no_figure(out, res, message)


UNQUOTED = pytest.mark.xfail(strict=True, reason=(
    "ngspice's set reads an unquoted 2x0 as the number 2, and -60x in a list "
    "as -60 (as a netlist value drops letters after a number): the "
    "measurement receives the number and cannot tell it from one the deck "
    "meant"))


@UNQUOTED
def test_unquoted_garbled_code_prints_no_figure(tmp_path):
    subs = [(r"^set lv_c = .*$", "set lv_c = 2x0")]
    text, code, out, res = run_case("level_lower.sp", tmp_path, subs)
    assert res["figures"] == {}, "lv_c 2x0 printed %s" % res["figures"]


@UNQUOTED
def test_unquoted_garbled_level_prints_no_figure(tmp_path):
    subs = [(r"^set lv_levels = .*$", "set lv_levels = ( -80 -70 -60x )")]
    text, code, out, res = run_case("level_lower.sp", tmp_path, subs)
    assert res["figures"] == {}, "lv_levels ( -80 -70 -60x ) printed %s" % res["figures"]


# ---------------------------------------------------------------- a measurement cut short

def cut_include(marker, folder):
    """A copy of benches/level_measure.inc in FOLDER/benches, cut at the first
    line that starts with MARKER."""
    text = (ROOT / "benches" / "level_measure.inc").read_text()
    at = re.search(r"^%s" % re.escape(marker), text, flags=re.M)
    if at is None:
        raise ValueError("no line %r in level_measure.inc" % marker)
    (folder / "benches").mkdir()
    (folder / "benches" / "level_measure.inc").write_text(text[:at.start()])
    shutil.copy(ROOT / "benches" / "resonance.inc", folder / "benches" / "resonance.inc")


@pytest.mark.parametrize("marker", ["* ---- the levels ----", "      let comp_db = ",
                                    "* ---- the figures", "  foreach lv_n $lv_fn",
                                    "    echo \"detune_pct_m"])
def test_measurement_cut_short_prints_no_figure(marker, tmp_path):
    cut_include(marker, tmp_path)
    text, code, out, res = run_case("level_lower.sp", tmp_path)
    assert res["figures"] == {}, "a cut measurement printed %s" % res["figures"]
    assert res["ok"] != "1", out


# ---------------------------------------------------------------- the test's own reading

def test_parse_rejects_a_garbled_or_repeated_figure():
    good = "comp_db_m70 = -0.0368637\np1db_dbm = -5.77286e+01\nlevel_case: lv_ok 1 lv_p1 1\n"
    res = parse(good)
    assert res["figures"] == {"comp_db_m70": -0.0368637, "p1db_dbm": -57.7286}
    with pytest.raises(ValueError):
        parse(good.replace("-0.0368637", "-0.03x8637"))
    with pytest.raises(ValueError):
        parse(good.replace("-0.0368637", ""))
    with pytest.raises(ValueError):
        parse(good + "comp_db_m70 = -0.04\n")


def test_missing_deck_fails():
    with pytest.raises(RuntimeError):
        deck_text("level_none.sp")


def test_a_fault_that_changes_nothing_fails(tmp_path):
    with pytest.raises(ValueError):
        deck_text("level_lower.sp", [(r"^no such line$", "x")])
    with pytest.raises(ValueError):
        patched_include(tmp_path, [(r"^no such line$", "x")])
