"""Running a case deck of tests/cases in ngspice and reading SPICE numbers:
shared by the tests of the bench measurements (level, ring, power).

A case deck includes the benches' measurement files (benches/*_measure.inc),
found through ngspice's sourcepath; it runs in batch, one thread, in a
folder of its own.
"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with an optional scale suffix (5n, 1.2k, 910e6)."""
    m = re.fullmatch(r"(%s)(meg|[fpnumkg])?" % NUMBER, text.strip().lower())
    if not m:
        raise ValueError("not a number: %r" % text)
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def figure(line, names, found):
    """Read LINE as a printed figure `NAME = VALUE`, NAME matching the regex
    NAMES: store float(VALUE) in FOUND[NAME] and return True; return False
    for any other line. ValueError on a garbled value or a name printed
    twice (a figure must be a plain number, printed once)."""
    m = re.match(r"^(%s)\s*=\s*(.*)$" % names, line)
    if not m:
        return False
    name, value = m.group(1), m.group(2).strip()
    if not re.fullmatch(NUMBER, value):
        raise ValueError("garbled figure: %r" % line)
    if name in found:
        raise ValueError("%s printed twice" % name)
    found[name] = float(value)
    return True


def param(text, name):
    """The value of the deck's one line `.param NAME = VALUE`."""
    hits = re.findall(r"^\.param\s+%s\s*=\s*(\S+)\s*$" % name, text, flags=re.M)
    if len(hits) != 1:
        raise ValueError("the deck sets %s %d times, not once" % (name, len(hits)))
    return spice_number(hits[0])


def deck_text(name, circuit, subs=()):
    """The case deck NAME with its `.include CIRCUIT` line replaced by that
    file of tests/cases, and each (pattern, replacement) of SUBS applied once."""
    path = CASES / name
    if not path.is_file():
        raise RuntimeError("no deck %s" % path)
    text = path.read_text()
    inc = ".include %s\n" % circuit
    if inc in text:
        text = text.replace(inc, (CASES / circuit).read_text())
    for pattern, repl in subs:
        text, n = re.subn(pattern, lambda m: repl, text, count=1, flags=re.M)
        if n != 1:
            raise ValueError("%r found nothing to change" % pattern)
    return text


def run(text, folder, timeout=120):
    """Run a deck text in ngspice from FOLDER; return (exit code, output)."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    # a copy of an include in FOLDER/benches comes before the project's
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nsetcs sourcepath = ( $sourcepath '%s' '%s' )\n" % (ROOT, CASES))
    deck = folder / "case.sp"
    deck.write_text(text)
    proc = subprocess.run([ngspice, "-b", str(deck)], cwd=folder,
                          capture_output=True, text=True, timeout=timeout)
    return proc.returncode, proc.stdout + proc.stderr
