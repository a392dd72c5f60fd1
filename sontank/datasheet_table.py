"""The datasheet's figure table, from signoff's spec/values.csv files.

Run from the project root:

    python3 sontank/datasheet_table.py FILE.md --source [LABEL=]RUN[@ROWS|!ROWS] [--source ...]

Each RUN is a folder that `signoff run` or `signoff sim ... --out RUN` left;
its RUN/spec/values.csv has the header row,where,value,unit,netlist and one
line a figure of a specification row at a corner (where). The table has one
line per row (in the order the sources first give them) and one column group
per source, in the order given: the group's header names the source's run
folder (after its LABEL, when one is given), its columns are the five locked
corners and any other 'where' a source gives. A cell is the value alone
(4 significant digits); a row with no value at a corner in a source reads
'not run'. signoff's 'where' is a corner, or a corner and more:
"tt sample 7" (a mismatch sample of a row with samples) or
"tt, sigma/mean of 30 samples" (a row's statistic). A statistic is its own
line, "ROW (sigma/mean of 30 samples)", in the corner's column; the samples
of a row make one line, "ROW (each sample)", whose cell gives the smallest
and largest value and the count, "0.3987 to 0.6545 (30)", at that corner.
Nothing is judged here: signoff holds each value to its limit.
RUN may be several folders joined by '+' (one run a corner, say): their
figures make one column group, and a row given at one corner by two of them
stops the script. RUN@ROWS (rows with commas between them) takes only those
rows of the run,
RUN!ROWS all but those: so one run's model rows (the model bench's) can
stand in a group of their own, named 'model', beside the transistors' rows
of the same run; a named row the run does not hold stops the script.

The table replaces what stands between the lines `<!-- figures:begin -->`
and `<!-- figures:end -->` of FILE.md (each must be there once, begin first);
the section says it is generated. Any missing file, garbled line (a wrong
field count, a value that is not a finite number, an empty row or corner, a
row given twice at one corner), or a row whose unit differs between sources
stops the script with a message and a non-zero exit; FILE.md is then left
as it was.
"""

import argparse
import csv
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sontank.errors import finite_number  # noqa: E402

HEADER = ("row", "where", "value", "unit", "netlist")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
BEGIN = "<!-- figures:begin -->"
END = "<!-- figures:end -->"
NOT_RUN = "not run"
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
QUALIFIED = re.compile(r"^(\S+), (.+)$")


class TableError(Exception):
    """An input the table cannot be built from."""


class Source:
    """One run folder's figures, keyed by (line, column) of the table:
    values[(line, column)] = float, or samples[(line, column)] = {n: float};
    units[line]; lines and columns in file order."""

    def __init__(self, label, run, only=None, without=None):
        self.label = label
        self.run = run
        self.only = only
        self.without = without
        self.path = os.path.join(run, "spec", "values.csv")
        self.lines = []
        self.columns = []
        self.values = {}
        self.samples = {}
        self.units = {}

    def cell(self, line, column):
        if (line, column) in self.values:
            return f"{self.values[(line, column)]:.4g}"
        if (line, column) in self.samples:
            xs = list(self.samples[(line, column)].values())
            return f"{min(xs):.4g} to {max(xs):.4g} ({len(xs)})"
        return NOT_RUN


def place(row, where):
    """(line, column, sample number or None) of a values.csv entry."""
    m = SAMPLE.match(where)
    if m and m.group(1) in CORNERS:
        return f"{row} (each sample)", m.group(1), int(m.group(2))
    m = QUALIFIED.match(where)
    if m and m.group(1) in CORNERS:
        return f"{row} ({m.group(2)})", m.group(1), None
    return row, where, None


def read_values(label, run, only=None, without=None):
    """Read RUN/spec/values.csv strictly into a Source (only the rows in
    `only`, or all but those in `without`, when given)."""
    src = Source(label, run, only, without)
    if not os.path.isfile(src.path):
        raise TableError(f"{src.path}: missing file")
    with open(src.path, newline="", encoding="utf-8") as fh:
        lines = list(csv.reader(fh))
    if not lines or tuple(c.strip() for c in lines[0]) != HEADER:
        got = ",".join(lines[0]) if lines else "(empty file)"
        raise TableError(f"{src.path}: header is '{got}', expected '{','.join(HEADER)}'")
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise TableError(f"{src.path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, value, unit, _netlist = (f.strip() for f in fields)
        if not row or not where:
            raise TableError(f"{src.path}:{number}: empty row or where")
        x = finite_number(value, f"{src.path}:{number}: value", TableError)
        if (only is not None and row not in only) or (without is not None and row in without):
            continue
        line, column, sample = place(row, where)
        if sample is None:
            if (line, column) in src.values:
                raise TableError(f"{src.path}:{number}: row {row} at {where} given twice")
            src.values[(line, column)] = x
        else:
            taken = src.samples.setdefault((line, column), {})
            if sample in taken:
                raise TableError(f"{src.path}:{number}: row {row} at {where} given twice")
            taken[sample] = x
        if line in src.units and src.units[line] != unit:
            raise TableError(f"{src.path}:{number}: row {row} in unit '{unit}', "
                             f"earlier '{src.units[line]}'")
        src.units[line] = unit
        if line not in src.lines:
            src.lines.append(line)
        if column not in src.columns:
            src.columns.append(column)
    if not src.values and not src.samples:
        raise TableError(f"{src.path}: no figures")
    named = set(only or ()) | set(without or ())
    held = {line.split(" (")[0] for line in src.lines} if only is not None else None
    if only is not None and not named <= held:
        raise TableError(f"{src.path}: no row {', '.join(sorted(named - held))}")
    return src


def _unique(items):
    out = []
    for item in items:
        if item not in out:
            out.append(item)
    return out


def build_table(sources):
    """The markdown table (a list of lines) of every row at every corner."""
    if not sources:
        raise TableError("no source given")
    rows = _unique(r for s in sources for r in s.lines)
    wheres = list(CORNERS) + [w for w in _unique(w for s in sources for w in s.columns)
                              if w not in CORNERS]
    units = {}
    for s in sources:
        for row, unit in s.units.items():
            if row in units and units[row] != unit:
                raise TableError(f"row {row}: unit '{unit}' in {s.path}, '{units[row]}' elsewhere")
            units[row] = unit

    def line(cells):
        return "| " + " | ".join(c.replace("|", "\\|") for c in cells) + " |"

    group = ["Row", "Unit"]
    for s in sources:
        name = f"{s.label}: {s.run}" if s.label else s.run
        group += [name] + [""] * (len(wheres) - 1)
    out = [line(group), line(["---"] * len(group)),
           line(["", ""] + list(wheres) * len(sources))]
    for row in rows:
        cells = [row, units[row]]
        for s in sources:
            cells += [s.cell(row, where) for where in wheres]
        out.append(line(cells))
    return out


def section(sources, table):
    """The generated section between the markers, markers included."""
    names = ", ".join(s.path for s in sources)
    return [BEGIN,
            "<!-- Generated section: `make datasheet-table` (sontank/datasheet_table.py) "
            "writes everything between these markers; edit the runs, not this text. -->",
            "",
            f"Generated by sontank/datasheet_table.py from {names}. Each column group is one "
            f"run folder, named in its header; '{NOT_RUN}': the run holds no value of that "
            "row at that corner.",
            "",
            *table,
            "",
            END]


def replace_section(path, lines):
    """Write lines in place of the marked section of the markdown file."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing file")
    with open(path, encoding="utf-8") as fh:
        text = fh.read().splitlines()
    begins = [i for i, t in enumerate(text) if t.strip() == BEGIN]
    ends = [i for i, t in enumerate(text) if t.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or begins[0] > ends[0]:
        raise TableError(f"{path}: needs one line '{BEGIN}' and, after it, one line '{END}' "
                         f"(found {len(begins)} and {len(ends)})")
    new = text[:begins[0]] + lines + text[ends[0] + 1:]
    tmp = path + ".tmp"
    with open(tmp, "w", encoding="utf-8") as fh:
        fh.write("\n".join(new) + "\n")
    os.replace(tmp, path)


def merge(sources, label):
    """One Source from several runs' (each its own corners)."""
    if len(sources) == 1:
        return sources[0]
    out = Source(label, "+".join(s.run for s in sources))
    out.path = " + ".join(s.path for s in sources)
    for src in sources:
        for key, value in src.values.items():
            if key in out.values:
                raise TableError(f"{src.path}: row {key[0]} at {key[1]} is given by another run too")
            out.values[key] = value
        for key, taken in src.samples.items():
            if key in out.samples:
                raise TableError(f"{src.path}: row {key[0]} at {key[1]} is given by another run too")
            out.samples[key] = taken
        for line in src.lines:
            if line in out.units and out.units[line] != src.units[line]:
                raise TableError(f"{src.path}: row {line} in unit '{src.units[line]}', "
                                 f"earlier '{out.units[line]}'")
            out.units[line] = src.units[line]
            if line not in out.lines:
                out.lines.append(line)
        out.columns.extend(c for c in src.columns if c not in out.columns)
    return out


def read_source(text):
    """A --source: one run, or several joined by '+', as one Source."""
    label, runs, only, without = parse_source(text)
    return merge([read_values(label, run, only, without) for run in runs.split("+")], label)


def parse_source(text):
    """'[LABEL=]RUN[@ROWS|!ROWS]' -> (label, run, only, without)."""
    label, sep, run = text.partition("=")
    if not sep:
        label, run = "", text
    only = without = None
    for mark in ("@", "!"):
        if mark in run:
            run, rows = run.split(mark, 1)
            names = [r.strip() for r in rows.split(",") if r.strip()]
            if not names:
                raise TableError(f"--source '{text}': no row after '{mark}'")
            if mark == "@":
                only = names
            else:
                without = names
    if not run.strip():
        raise TableError(f"--source '{text}': no run folder")
    return label.strip(), run.strip(), only, without


def main(argv=None):
    ap = argparse.ArgumentParser(description="The datasheet's figure table from signoff's values.csv files.")
    ap.add_argument("markdown", help="the markdown file with the figures markers")
    ap.add_argument("--source", action="append", default=[], metavar="[LABEL=]RUN[@ROWS|!ROWS]",
                    help="a signoff output folder (RUN/spec/values.csv); one column group each, in order")
    args = ap.parse_args(argv)
    try:
        sources = [read_source(s) for s in args.source]
        replace_section(args.markdown, section(sources, build_table(sources)))
    except TableError as exc:
        print(f"datasheet_table: error: {exc}", file=sys.stderr)
        return 1
    print(f"datasheet_table: wrote the figures of {len(sources)} run(s) into {args.markdown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
