"""The linearity records: the model's compression, two-tone IIP3 and code
sweep at tt, with the compression compared against the level bench's
transistor transients (DR-12). Run by `make linearity` after
`signoff sim signoff/sontank.toml model level --corner tt`; writes
doc/linearity.md (generated, says so) and a CSV of both compression curves
for the datasheet's plot.

    python3 sontank/linearity.py RUN_FOLDER --doc doc/linearity.md --csv OUT.csv

RUN_FOLDER is the `--out` folder of that signoff sim (spec/model/tt and
spec/level/tt under it). A failed or missing run is written into the record
as a failure, never skipped; a garbled line makes the script fail.
"""

import argparse
import csv
import datetime
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sontank.errors import InputError, finite_number  # noqa: E402

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
LEVEL_REF = re.compile(r"^level: (-?\d+) dBm: fundamental gain (\S+) V/V, phase (\S+) rad")
TWO_TONE = re.compile(r"^model: two tones at (-?\d+) dBm each: fundamental (\S+) V, IM3 (\S+) V, "
                      r"IIP3 (\S+) dBm$")
COMPARE = (-70, -60)


def read_lines(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    with open(path, errors="replace") as fh:
        return fh.read().splitlines()


def figures(lines, where):
    """'name = number' lines (the bench's printed figures)."""
    out = {}
    for number, line in enumerate(lines, 1):
        m = FIGURE.match(line.strip())
        if m:
            out[m.group(1)] = finite_number(m.group(2), f"{where}:{number}")
    return out


def read_compression(path):
    """The model bench's compression.csv: (level dBm, gain dB) rows, the
    levels increasing."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    rows = []
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames != ["pin_dbm", "gain_db", "source"]:
            raise InputError(f"{path}: header {reader.fieldnames}, expected pin_dbm,gain_db,source")
        for number, row in enumerate(reader, 2):
            if None in row.values() or row["source"] != "model":
                raise InputError(f"{path}:{number}: a short row or a source other than model")
            rows.append((finite_number(row["pin_dbm"], f"{path}:{number}"),
                         finite_number(row["gain_db"], f"{path}:{number}")))
    if len(rows) < 2 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise InputError(f"{path}: fewer than two levels, or levels not increasing")
    return rows


def read_sweep(path):
    """The model bench's model_sweep.csv: code, f0 (Hz), loaded Q, peak gain."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    rows = []
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames != ["code", "f0_hz", "q_loaded", "peak_gain"]:
            raise InputError(f"{path}: header {reader.fieldnames}")
        for number, row in enumerate(reader, 2):
            if None in row.values():
                raise InputError(f"{path}:{number}: a short row")
            rows.append(tuple(finite_number(row[k], f"{path}:{number}")
                              for k in ("code", "f0_hz", "q_loaded", "peak_gain")))
    if [int(r[0]) for r in rows] != list(range(64)):
        raise InputError(f"{path}: the codes are not 0..63 in order")
    return rows


def gain_at(rows, level):
    for lv, g in rows:
        if lv == level:
            return g
    raise InputError(f"the model's compression has no run at {level} dBm")


def transistor_levels(lines):
    """From the level bench's log: the reference level and gain (dB) and the
    compression figures comp_db_mN. Returns (ref_level, ref_gain_db,
    {level: comp_db}, errors)."""
    ref = None
    for line in lines:
        m = LEVEL_REF.match(line.strip())
        if m:
            ref = (int(m.group(1)), 20 * math.log10(finite_number(m.group(2), "level reference")))
    errors = [line.strip() for line in lines if line.strip().startswith("level: error")]
    comp = {}
    for name, value in figures(lines, "level run.log").items():
        m = re.fullmatch(r"comp_db_m(\d+)", name)
        if m:
            comp[-int(m.group(1))] = value
    if ref is None and not errors:
        raise InputError("the level bench's log has neither a reference run nor an error line")
    return ref, comp, errors


def report(run, doc_path, csv_path, now=None):
    model_dir = os.path.join(run, "spec", "model", "tt")
    level_dir = os.path.join(run, "spec", "level", "tt")
    mlog = read_lines(os.path.join(model_dir, "command.log"))
    mfig = figures(mlog, "model command.log")
    for key in ("f0_err_pct", "iip3_dbm", "code"):
        if key not in mfig:
            raise InputError(f"the model bench printed no {key} (failed run: {model_dir}/command.log)")
    comp_model = read_compression(os.path.join(model_dir, "compression.csv"))
    sweep = read_sweep(os.path.join(model_dir, "model_sweep.csv"))
    tones = [TWO_TONE.match(line.strip()) for line in mlog]
    tones = [(int(m.group(1)), finite_number(m.group(2), "two tones"), finite_number(m.group(3), "two tones"),
              finite_number(m.group(4), "two tones")) for m in tones if m]
    if len(tones) != 2:
        raise InputError(f"{len(tones)} two-tone lines in the model's log, expected 2")
    ref, comp_tr, errors = transistor_levels(read_lines(os.path.join(level_dir, "run.log")))

    # both curves on one CSV; the transistors' gain is the reference gain plus comp_db
    with open(csv_path, "w") as fh:
        fh.write("pin_dbm,gain_db,source\n")
        for lv, g in comp_model:
            fh.write(f"{lv:g},{g:.4f},model\n")
        if ref is not None:
            fh.write(f"{ref[0]:g},{ref[1]:.4f},transistors\n")
            for lv in sorted(comp_tr):
                fh.write(f"{lv:g},{ref[1] + comp_tr[lv]:.4f},transistors\n")

    when = (now or datetime.datetime.now(datetime.timezone.utc)).strftime("%Y-%m-%d %H:%M UTC")
    out = []
    out.append("# Linearity records (model and transistors, tt)")
    out.append("")
    out.append("Generated by `make linearity` (sontank/linearity.py) from the run "
               f"`signoff sim signoff/sontank.toml model level --corner tt --samples 0 --out {run}` "
               f"on {when}; do not edit by hand. The transistors are the whole amplifier with the "
               "active inductor and trim DAC extracted from their layouts and the other blocks "
               "schematic; the model is the Verilog-A model (model/sontank_model.va) with the "
               "parameters that the model bench extracted in the same run.")
    out.append("")
    out.append(f"Trimmed code (transistors' procedure): {int(mfig['code'])}; the model's procedure "
               f"picks {int(mfig.get('model_code', -1))}. Model against transistors, worst over "
               f"codes 0, 1, 2, 4, 8, 16, 32, 63 and the trimmed code: {mfig['f0_err_pct']:.2f} % "
               f"(row model_agreement, at most 2 %).")
    out.append("")
    out.append("## Compression at 915 MHz, trimmed code (DR-12)")
    out.append("")
    base_lv = ref[0] if ref is not None else comp_model[0][0]
    base_model = gain_at(comp_model, base_lv)
    out.append(f"Gain from rf_in to rf_out (fundamental), and its change from {base_lv} dBm. "
               "Model: one transient a level, 400 ns to settle and a 200 ns window. Transistors: "
               "the level bench (benches/level.sp).")
    out.append("")
    out.append("| Input (dBm) | Model gain (dB) | Model change (dB) | Transistors change (dB) |")
    out.append("|---|---|---|---|")
    for lv, g in comp_model:
        tr = "reference" if ref is not None and lv == ref[0] else (
            f"{comp_tr[lv]:.3f}" if lv in comp_tr else "not run")
        out.append(f"| {lv:g} | {g:.3f} | {g - base_model:.3f} | {tr} |")
    out.append("")
    p1 = mfig.get("p1db_dbm")
    out.append(f"Model input P1dB: {p1:.1f} dBm." if p1 is not None else
               "Model input P1dB: no 1 dB compression up to the highest level run.")
    out.append("")
    out.append(f"Comparison at {COMPARE[0]} and {COMPARE[1]} dBm:")
    out.append("")
    for lv in COMPARE:
        model_c = gain_at(comp_model, lv) - base_model
        if lv in comp_tr:
            out.append(f"- {lv} dBm: model {model_c:.3f} dB, transistors {comp_tr[lv]:.3f} dB "
                       f"(difference {model_c - comp_tr[lv]:+.3f} dB).")
        else:
            out.append(f"- {lv} dBm: model {model_c:.3f} dB; transistors not measured.")
    if errors:
        out.append("")
        out.append("The level bench failed in this run; its own lines:")
        out.append("")
        for e in errors:
            out.append(f"    {e}")
    out.append("")
    out.append("## Two-tone IIP3 on the model")
    out.append("")
    out.append("Tones at 914 and 916 MHz, each of the stated available power from the 50 ohm "
               "source; IM3 at 912 and 918 MHz (the mean of the two); 400 ns to settle, a 500 ns "
               "window. IIP3 = Pin + (fundamental - IM3) / 2 in dB.")
    out.append("")
    out.append("| Pin per tone (dBm) | Fundamental (V) | IM3 (V) | IIP3 (dBm) |")
    out.append("|---|---|---|---|")
    for lv, fund, im3, ip3 in tones:
        out.append(f"| {lv} | {fund:.4g} | {im3:.4g} | {ip3:.2f} |")
    out.append("")
    out.append(f"Printed figure iip3_dbm = {mfig['iip3_dbm']:.2f} dBm (the lower level; stretch row "
               "iip3, at least -15 dBm).")
    out.append("")
    out.append("## The model's code sweep")
    out.append("")
    out.append("Resonance (peak of |v(rf_out)/v(rf_in)|), loaded Q (f0 over the -3 dB band) and "
               "peak gain at every fourth code and code 63.")
    out.append("")
    out.append("| Code | f0 (MHz) | Loaded Q | Peak gain (V/V) |")
    out.append("|---|---|---|---|")
    for code, f0, q, g in sweep:
        if int(code) % 4 == 0 or int(code) == 63:
            out.append(f"| {int(code)} | {f0 / 1e6:.1f} | {q:.2f} | {g:.2f} |")
    out.append("")
    with open(doc_path, "w") as fh:
        fh.write("\n".join(out))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run")
    ap.add_argument("--doc", required=True)
    ap.add_argument("--csv", required=True)
    args = ap.parse_args(argv)
    try:
        report(args.run, args.doc, args.csv)
    except InputError as exc:
        print(f"linearity: error: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
