"""Tests of the trim procedure (benches/trim_search.inc) and its peak finder
(benches/resonance.inc).

Each case is an ngspice deck in tests/cases/trim_law_*.sp whose amplifier is a
synthetic resonator (tests/cases/trim_resonator.sp) with trim pins and a known
law f0(code) = law_a (law_b + code)^law_p. The test reads the law from the
deck's .param lines, works out the right answer, runs the deck in ngspice
(batch, one thread, in a folder of its own) and checks what the procedure
printed: the chosen code, its resonance, every resonance it measured on the
way, the fitted exponent, end-of-range misses and failures.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TARGET_HZ = 915e6
TRIM_B = 40  # the base units the decks give the procedure (set trim_b = 40)
F0_TOL = 1e-3  # a resonance the procedure reports is within 0.1 % of the law

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---------------------------------------------------------------- running a deck, reading its output

def law_of(deck_text):
    """(a, b, p) from the deck's `.param law_a/law_b/law_p = value` lines."""
    law = {}
    for name in ("law_a", "law_b", "law_p"):
        hits = re.findall(r"^\.param\s+%s\s*=\s*(%s)\s*$" % (name, NUMBER),
                          deck_text, flags=re.M)
        if len(hits) != 1:
            raise ValueError("the deck sets %s %d times, not once" % (name, len(hits)))
        law[name] = float(hits[0])
    return law["law_a"], law["law_b"], law["law_p"]


def f0_law(law, code):
    a, b, p = law
    return a * (b + code) ** p


def ranked_codes(law):
    """Codes 0..63 from the nearest resonance to 915 MHz to the farthest."""
    return sorted(range(64), key=lambda c: abs(f0_law(law, c) - TARGET_HZ))


def continuous_code(law):
    """The real code (not clamped) at which the law gives 915 MHz."""
    a, b, p = law
    return (TARGET_HZ / a) ** (1.0 / p) - b


def parse(out):
    """What a trim_law deck printed, or ValueError if it is not all there."""
    lines = out.splitlines()
    ok = [l for l in lines if l.startswith("trim_law: trim_ok")]
    if len(ok) != 1:
        raise ValueError("no single 'trim_law: trim_ok' line: the deck did not run to its end")
    m = re.fullmatch(r"trim_law: trim_ok ([01])", ok[0].strip())
    if not m:
        raise ValueError("garbled line: %r" % ok[0])
    res = {"trim_ok": int(m.group(1)), "figures": {}, "measured": {},
           "misses": [], "errors": [], "p_fit": None, "predicted": None}
    for l in lines:
        s = l.strip()
        fig = re.match(r"^(code|f0_hz)\s*=\s*(\S+)$", s)
        if fig:
            name, value = fig.groups()
            if not re.fullmatch(NUMBER, value):
                raise ValueError("garbled figure: %r" % s)
            if name in res["figures"]:
                raise ValueError("%s printed twice" % name)
            res["figures"][name] = float(value)
        elif s.startswith(("code =", "f0_hz =")):
            raise ValueError("garbled figure: %r" % s)
        meas = re.match(r"^trim_search: code (\d+) resonance (\S+) Hz$", s)
        if meas:
            if not re.fullmatch(NUMBER, meas.group(2)):
                raise ValueError("garbled resonance: %r" % s)
            res["measured"][int(meas.group(1))] = float(meas.group(2))
        fit = re.match(r"^trim_search: fitted exponent p = (%s), predicted code (%s)$"
                       % (NUMBER, NUMBER), s)
        if fit:
            res["p_fit"] = float(fit.group(1))
            res["predicted"] = int(round(float(fit.group(2))))
        if "end-of-range miss" in s:
            res["misses"].append(s)
        if re.search(r": error:", s):
            res["errors"].append(s)
        if re.match(r"^(Error|ERROR)\b", s) or "fatal" in s.lower():
            raise ValueError("ngspice failed: %r" % s)
    return res


def run_deck(name, folder):
    """Run tests/cases/NAME in ngspice, batch, one thread, from FOLDER; return stdout."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    deck = CASES / name
    if not deck.is_file():
        raise RuntimeError("no deck %s" % deck)
    # the decks include benches/trim_search.inc, found through sourcepath
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nsetcs sourcepath = ( $sourcepath '%s' )\n" % ROOT)
    proc = subprocess.run([ngspice, "-b", str(deck)], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    if proc.returncode != 0:
        raise RuntimeError("ngspice exited %d on %s:\n%s" % (proc.returncode, name, proc.stderr))
    return proc.stdout


def run_case(name, folder):
    deck_text = (CASES / name).read_text()
    return law_of(deck_text), parse(run_deck(name, folder))


def assert_measured_on_law(law, res):
    """Every resonance the peak finder gave is the law's within 0.1 %."""
    assert res["measured"], "the procedure printed no measured resonance"
    for code, f in res["measured"].items():
        want = f0_law(law, code)
        assert abs(f - want) / want < F0_TOL, \
            "code %d: peak finder %.6g Hz, law %.6g Hz" % (code, f, want)


def assert_chose(law, res, code):
    assert res["trim_ok"] == 1, "the procedure failed: %s" % res["errors"]
    assert not res["errors"], res["errors"]
    figs = res["figures"]
    assert set(figs) == {"code", "f0_hz"}, "figures printed: %s" % sorted(figs)
    assert figs["code"] == code, "chose code %g, the law's answer is %d" % (figs["code"], code)
    want = f0_law(law, code)
    assert abs(figs["f0_hz"] - want) / want < F0_TOL, \
        "f0 %.6g Hz at code %d, law %.6g Hz" % (figs["f0_hz"], code, want)
    assert_measured_on_law(law, res)


# ---------------------------------------------------------------- the procedure

@pytest.mark.parametrize("deck", ["trim_law_p1.sp", "trim_law_p035.sp"])
def test_exact_law_picks_the_nearest_code(deck, tmp_path):
    """With the DAC's own law (base 40), p = 1 and p = 0.35: the code whose
    resonance is nearest 915 MHz, its f0 within 0.1 %, the exponent fitted."""
    law, res = run_case(deck, tmp_path)
    best, second = ranked_codes(law)[:2]
    # the known answer must not hinge on the 0.1 % tolerance
    assert abs(f0_law(law, second) - TARGET_HZ) - abs(f0_law(law, best) - TARGET_HZ) \
        > 2 * F0_TOL * TARGET_HZ
    assert 0 < best < 63
    assert_chose(law, res, best)
    # the fit is exact here: the prediction is already the answer
    assert res["p_fit"] is not None and abs(res["p_fit"] - law[2]) < 0.01 * law[2]
    assert res["predicted"] == best
    assert not res["misses"], res["misses"]


@pytest.mark.parametrize("deck, direction", [("trim_law_base5.sp", +1),
                                             ("trim_law_base200.sp", -1)])
def test_steps_correct_a_wrong_prediction(deck, direction, tmp_path):
    """A true base of 5 or 200 against the fit's 40 (DR-8): the prediction
    misses by 3 codes, low in one case and high in the other; the procedure
    steps the right way to the nearest code."""
    law, res = run_case(deck, tmp_path)
    best = ranked_codes(law)[0]
    assert res["predicted"] is not None
    assert (best - res["predicted"]) * direction >= 2, \
        "predicted %s, best %d: the case does not exercise the steps" % (res["predicted"], best)
    assert_chose(law, res, best)
    # it measured every code from the prediction to one past the best
    walked = set(range(res["predicted"], best + 2 * direction, direction))
    assert walked <= set(res["measured"]), sorted(res["measured"])
    assert not res["misses"], res["misses"]


@pytest.mark.parametrize("deck, end", [("trim_law_top.sp", 63),
                                       ("trim_law_bottom.sp", 0)])
def test_steps_stop_at_the_range_end(deck, end, tmp_path):
    """The prediction misses by 4 codes and the nearest code is the end of
    the range: the steps reach it (up to 63, down to 0) and go no further."""
    law, res = run_case(deck, tmp_path)
    best = ranked_codes(law)[0]
    assert best == end
    assert abs(res["predicted"] - end) >= 3
    assert_chose(law, res, end)
    assert set(range(min(res["predicted"], end), max(res["predicted"], end) + 1)) \
        == set(res["measured"]) - {16, 48}


@pytest.mark.parametrize("deck", ["trim_law_top.sp", "trim_law_bottom.sp"])
def test_no_miss_when_915_mhz_lies_inside_the_range(deck, tmp_path):
    law, res = run_case(deck, tmp_path)
    assert min(f0_law(law, 0), f0_law(law, 1)) < TARGET_HZ < max(f0_law(law, 0), f0_law(law, 1)) \
        or min(f0_law(law, 62), f0_law(law, 63)) < TARGET_HZ < max(f0_law(law, 62), f0_law(law, 63))
    assert res["trim_ok"] == 1
    assert not res["misses"], res["misses"]


@pytest.mark.parametrize("deck, end", [("trim_law_over63.sp", 63),
                                       ("trim_law_under0.sp", 0)])
def test_end_of_range_miss(deck, end, tmp_path):
    """915 MHz needs a code beyond the range: the procedure clamps, prints an
    end-of-range miss and chooses the end code."""
    law, res = run_case(deck, tmp_path)
    want = continuous_code(law)
    assert (want > 63.5) if end == 63 else (want < -0.5)
    assert ranked_codes(law)[0] == end
    assert_chose(law, res, end)
    assert any("clamped to %d" % end in m for m in res["misses"]), res["misses"]
    assert any(re.search(r"code %d leaves .* and the range ends there" % end, m)
               for m in res["misses"]), res["misses"]


@pytest.mark.parametrize("deck, edge_mhz", [("trim_law_edge_high.sp", 1800),
                                            ("trim_law_edge_low.sp", 400)])
def test_peak_on_the_window_edge_fails(deck, edge_mhz, tmp_path):
    """Resonance above 1.8 GHz (or below 0.4 GHz): the largest gain in the
    window is on its edge, which is no resonance (DR-3): trim_ok = 0, an error
    line, and no code or f0 printed."""
    law, res = run_case(deck, tmp_path)
    f16 = f0_law(law, 16)
    assert f16 > 1.8e9 if edge_mhz == 1800 else f16 < 0.4e9
    assert res["trim_ok"] == 0
    assert res["figures"] == {}, res["figures"]
    assert any("window edge (%d MHz)" % edge_mhz in e for e in res["errors"]), res["errors"]
    assert res["measured"] == {}


def test_window_edge_failure_has_the_procedure_error_line(tmp_path):
    _, res = run_case("trim_law_edge_high.sp", tmp_path)
    assert res["trim_ok"] == 0
    assert any(e.startswith("trim_search: error:") for e in res["errors"]), res["errors"]


def test_falling_law_fails(tmp_path):
    """A DAC wired the wrong way round (resonance falls with code): the
    procedure refuses to fit, prints its error and no figure."""
    law, res = run_case("trim_law_falling.sp", tmp_path)
    assert f0_law(law, 48) < f0_law(law, 16)
    assert res["trim_ok"] == 0
    assert res["figures"] == {}
    assert any(e.startswith("trim_search: error: resonance does not rise with code")
               for e in res["errors"]), res["errors"]
    assert_measured_on_law(law, res)


# ---------------------------------------------------------------- the test's own reading

def test_parse_rejects_a_run_that_did_not_finish():
    with pytest.raises(ValueError):
        parse("trim_search: code 16 resonance 8.12001E+08 Hz\n")


def test_parse_rejects_a_garbled_figure():
    good = "trim_law: trim_ok 1\ncode = 2.300000e+01\nf0_hz = 9.135000e+08\n"
    assert parse(good)["figures"] == {"code": 23.0, "f0_hz": 9.135e8}
    with pytest.raises(ValueError):
        parse(good.replace("9.135000e+08", "9.13x000e+08"))
    with pytest.raises(ValueError):
        parse(good.replace("trim_ok 1", "trim_ok yes"))
    with pytest.raises(ValueError):
        parse(good + "code = 2.400000e+01\n")


def test_law_of_rejects_a_deck_without_its_law():
    text = (CASES / "trim_law_p1.sp").read_text()
    assert law_of(text) == (14.5e6, 40.0, 1.0)
    with pytest.raises(ValueError):
        law_of(re.sub(r"^\.param law_p.*$", "", text, flags=re.M))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck("trim_law_none.sp", tmp_path)
