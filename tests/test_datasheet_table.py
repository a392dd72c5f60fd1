"""Tests of the datasheet's figure table (sontank/datasheet_table.py) on the
made-up values.csv files tests/cases/table_values*.csv, each copied into a
run folder's spec/ in a temporary folder.
Run: python3 -m pytest -q tests/test_datasheet_table.py
"""

import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "sontank", "datasheet_table.py")

DOC = "# Datasheet\n\nabove\n\n<!-- figures:begin -->\nold table\n<!-- figures:end -->\n\nbelow\n"


def make_run(tmp_path, name, case):
    spec = tmp_path / name / "spec"
    spec.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, case), spec / "values.csv")
    return tmp_path / name


def run_table(tmp_path, *sources, doc=DOC):
    md = tmp_path / "datasheet.md"
    md.write_text(doc)
    args = [sys.executable, SCRIPT, str(md)]
    for s in sources:
        args += ["--source", str(s)]
    res = subprocess.run(args, cwd=ROOT, capture_output=True, text=True, timeout=60)
    return res, md.read_text()


def table(text):
    """The table's lines as lists of cells (header, then body; no rule)."""
    rows = [line for line in text.splitlines() if line.startswith("|")]
    cells = [[c.strip() for c in line.strip("|").split(" | ")] for line in rows]
    return [cells[0]] + cells[2:]


def cell(rows, row, group, corner):
    """The cell of row at corner in column group number group (0 first)."""
    corners = rows[1]
    start = 2 + group * 5
    col = start + corners[start:start + 5].index(corner)
    return next(r for r in rows if r[0] == row)[col]


def test_values_land_in_their_row_and_column(tmp_path):
    a = make_run(tmp_path, "ext", "table_values.csv")
    b = make_run(tmp_path, "sch", "table_values_swapped.csv")
    res, text = run_table(tmp_path, f"extracted core={a}", f"schematic={b}")
    assert res.returncode == 0, res.stderr
    rows = table(text)
    assert f"extracted core: {a}" in rows[0] and f"schematic: {b}" in rows[0]
    assert rows[1][2:7] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    # the first file gives tt before ss_hot, the second ss_hot before tt
    assert cell(rows, "tuned_gain", 0, "tt") == "30.26"
    assert cell(rows, "tuned_gain", 0, "ss_hot") == "24.6"
    assert cell(rows, "tuned_gain", 1, "tt") == "31.05"
    assert cell(rows, "tuned_gain", 1, "ss_hot") == "27.3"
    assert cell(rows, "resonance", 1, "tt") == "0.5349"
    assert cell(rows, "resonance", 1, "ss_hot") == "0.23"
    assert cell(rows, "tuned_gain", 0, "ff_cold") == "not run"
    assert cell(rows, "resonance_mismatch (each sample)", 0, "tt") == "0.3987 to 0.6545 (2)"
    assert cell(rows, "resonance_mismatch (each sample)", 1, "tt") == "not run"
    assert cell(rows, "untrimmed_spread (sigma/mean of 2 samples)", 0, "tt") == "0.01999"
    # only the marked section changes
    assert text.startswith("# Datasheet\n\nabove\n\n<!-- figures:begin -->\n")
    assert text.endswith("<!-- figures:end -->\n\nbelow\n")
    assert "old table" not in text


def test_garbled_line_fails(tmp_path):
    a = make_run(tmp_path, "ext", "table_values_garbled.csv")
    res, text = run_table(tmp_path, a)
    assert res.returncode == 1
    assert "values.csv:3: value: not a number: '30.2 59'" in res.stderr
    assert text == DOC


def test_short_line_fails(tmp_path):
    a = make_run(tmp_path, "ext", "table_values_short.csv")
    res, text = run_table(tmp_path, a)
    assert res.returncode == 1
    assert "values.csv:2: 4 fields, expected 5" in res.stderr
    assert text == DOC


def test_missing_values_and_markers_fail(tmp_path):
    res, _ = run_table(tmp_path, tmp_path / "nowhere")
    assert res.returncode == 1 and "values.csv: missing file" in res.stderr
    a = make_run(tmp_path, "ext", "table_values.csv")
    res, text = run_table(tmp_path, a, doc="# Datasheet\n<!-- figures:begin -->\n")
    assert res.returncode == 1 and "figures:end" in res.stderr


def test_rows_of_one_run_in_their_own_group(tmp_path):
    # the model bench's rows of a run stand apart from its transistor rows
    a = make_run(tmp_path, "ext", "table_values.csv")
    res, text = run_table(tmp_path, f"extracted core={a}!tuned_gain", f"model={a}@tuned_gain")
    assert res.returncode == 0, res.stderr
    rows = table(text)
    assert f"model: {a}" in rows[0]
    assert cell(rows, "tuned_gain", 0, "tt") == "not run"
    assert cell(rows, "tuned_gain", 1, "tt") == "30.26"
    assert cell(rows, "resonance", 0, "tt") == "0.5958"
    assert cell(rows, "resonance", 1, "tt") == "not run"
    # a named row the run does not hold fails
    res, _ = run_table(tmp_path, f"model={a}@no_such_row")
    assert res.returncode != 0


def test_runs_joined_into_one_group(tmp_path):
    # one run a corner, joined by '+': one column group; a corner given twice fails
    a = make_run(tmp_path, "tt", "table_values.csv")
    b = make_run(tmp_path, "ff", "table_values_corner_ff_cold.csv")
    res, text = run_table(tmp_path, f"schematic={a}+{b}")
    assert res.returncode == 0, res.stderr
    rows = table(text)
    assert cell(rows, "tuned_gain", 0, "tt") == "30.26"
    assert cell(rows, "tuned_gain", 0, "ff_cold") == "28.5"
    res, _ = run_table(tmp_path, f"schematic={a}+{a}")
    assert res.returncode != 0
