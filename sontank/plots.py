"""The datasheet's curves, as small PNGs, from one signoff output folder.

Run from the project root:

    python3 sontank/plots.py [RUN] [--out doc/plots] [--corners tt,ss_hot,...]
                             [--compression CSV] [--what LABEL]

RUN (default build/signoff/sontank) is the folder that `signoff run
signoff/sontank.toml` or `signoff sim ... --out RUN` leaves; every bench run
of it is in RUN/spec/BENCH/CORNER/ (the deck's run.log and the files the
deck wrote there). From it:

    gain_vs_frequency.png  spec/trim/C/gain_trimmed.txt (wrdata: frequency,
                           gain in dB of the sweep at the trimmed code)
    f0_vs_code.png         spec/sweep/C/run.log, the lines
                           "trim_sweep: code N f0 F Hz peak G" (every code
                           0..63 whose resonance was found)
    nf_vs_frequency.png    spec/noise/C/nf_curve.txt (wrdata: frequency,
                           NF in dB, 0.8-1.03 GHz at the trimmed code)
    s11_vs_frequency.png   spec/pads/C/amp_{dut,open,short,intr}.txt (wrdata
                           S_k_k): the pad fitted from the dummies and removed
                           by the chain method (sontank.deembed), as
                           benches/pads_post.py does for the s11_db figure,
                           and the intrinsic S11 (no pad) beside it
    compression.png        only with --compression CSV: gain against input
                           level from the model bench's records, columns
                           pin_dbm, gain_db, source ('model' or 'transistors')

one curve per corner (C in --corners, default the five locked corners).
Each PNG's caption line names the run folder, the date of its input files
and what the figures are: 'extracted core' (the active inductor and trim DAC
simulated from their layouts, the other blocks schematic), 'schematic', or
what --what says. That label is read from RUN/netlists/, where signoff keeps
each block's netlist as CELL.spice (from its layout) or CELL.schematic.spice.

Every missing or garbled input (a corner's folder or file, a header, a
number) stops the script with a message naming the file and a non-zero
exit; nothing is skipped and no empty plot is written.
"""

import argparse
import csv
import math
import os
import re
import sys
import time

_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# run as a script: the package's own folder must not shadow other modules
if sys.path and os.path.abspath(sys.path[0]) == os.path.join(_ROOT, "sontank"):
    sys.path[0] = _ROOT
elif _ROOT not in sys.path:
    sys.path.insert(0, _ROOT)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

from sontank.deembed import Z0, deembed_chain, extract_pad  # noqa: E402
from sontank.errors import DeembedError, InputError, finite_number  # noqa: E402
from sontank.oneport import S11_BAND_HZ  # noqa: E402
from sontank.wrdata import read_wrdata_s11  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
# the extracted blocks of signoff/sontank.toml (its [[cell]] layout keys)
DRAWN = ("active_inductor", "trim_dac")
F_TARGET = 915e6
TRIM_RANGE_MHZ = (750.0, 1080.0)   # the specification: code 0 <= 750, code 63 >= 1080
FIGSIZE = (6.4, 4.2)               # inches at 100 dpi: 640 x 420 pixels
DPI = 100
MIN_POINTS = 3
SWEEP = re.compile(r"^trim_sweep: code (\d+) f0 (\S+) Hz peak (\S+)\s*$")
COMPRESSION_COLUMNS = ("pin_dbm", "gain_db", "source")
COMPRESSION_SOURCES = ("model", "transistors")


class PlotError(Exception):
    """An input the plots cannot be drawn from."""


# ---------------------------------------------------------------- inputs

def need_file(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing file")
    return path


def run_file(run, bench, corner, name):
    """RUN/spec/BENCH/CORNER/NAME, which must exist."""
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: missing folder (bench {bench} not run at {corner} in {run})")
    return need_file(os.path.join(folder, name))


def _number(text, path, line):
    return finite_number(text, f"{path}:{line}", PlotError)


def read_wrdata_real(path, name):
    """An ngspice wrdata file of one real vector, written with wr_singlescale
    and wr_vecnames: the header "frequency NAME", then rows of two numbers,
    the frequency strictly increasing. Returns (f, y) as arrays."""
    need_file(path)
    with open(path, encoding="ascii", errors="replace") as fh:
        lines = fh.read().splitlines()
    header = lines[0].split() if lines else []
    if header != ["frequency", name]:
        got = lines[0].strip() if lines else "(empty file)"
        raise PlotError(f"{path}: header is '{got}', expected 'frequency {name}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected 2")
        rows.append([_number(x, path, number) for x in fields])
    if len(rows) < MIN_POINTS:
        raise PlotError(f"{path}: {len(rows)} data rows, at least {MIN_POINTS} needed")
    data = np.array(rows)
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: frequency is not positive and strictly increasing")
    return data[:, 0], data[:, 1]


def read_trim_sweep(path):
    """The f0(code) curve from a trim run.log: (codes, f0 in Hz), by code."""
    need_file(path)
    points = {}
    with open(path, encoding="utf-8", errors="replace") as fh:
        for number, line in enumerate(fh, start=1):
            if not line.startswith("trim_sweep:"):
                continue
            m = SWEEP.match(line.strip())
            if not m:
                raise PlotError(f"{path}:{number}: garbled trim_sweep line: '{line.strip()}'")
            code = int(m.group(1))
            f0 = _number(m.group(2), path, number)
            if not 0 <= code <= 63 or f0 <= 0:
                raise PlotError(f"{path}:{number}: code {code} or f0 {f0} out of range")
            if code in points:
                raise PlotError(f"{path}:{number}: code {code} given twice")
            points[code] = f0
    if len(points) < 2:
        raise PlotError(f"{path}: {len(points)} trim_sweep lines, at least 2 needed")
    codes = sorted(points)
    return np.array(codes), np.array([points[c] for c in codes])


def read_s11_curves(folder):
    """De-embedded and intrinsic S11 (dB) of the amplifier from the pads
    bench's wrdata files in folder: (f, s11_deemb_db, s11_intr_db)."""
    nets = {}
    for part in ("dut", "open", "short", "intr"):
        path = need_file(os.path.join(folder, f"amp_{part}.txt"))
        try:
            f, s = read_wrdata_s11(path)
        except InputError as exc:
            raise PlotError(str(exc)) from None
        freq = skrf.Frequency.from_f(f, unit="Hz")
        nets[part] = skrf.Network(frequency=freq, s=s.reshape(-1, 1, 1), z0=Z0, name=f"amp_{part}")
    grids = [nets[p].f for p in nets]
    if any(len(g) != len(grids[0]) or np.any(g != grids[0]) for g in grids):
        raise PlotError(f"{folder}: the four amp_*.txt files are not on one frequency grid")
    try:
        deemb = deembed_chain(nets["dut"], extract_pad(nets["open"], nets["short"]))
    except DeembedError as exc:
        raise PlotError(f"{folder}: de-embedding failed: {exc}") from None
    return (deemb.f, 20 * np.log10(np.abs(deemb.s[:, 0, 0])),
            20 * np.log10(np.abs(nets["intr"].s[:, 0, 0])))


def read_compression(path):
    """The compression CSV: {source: (pin_dbm, gain_db)} sorted by pin_dbm."""
    need_file(path)
    with open(path, newline="", encoding="utf-8") as fh:
        rows = list(csv.reader(fh))
    if not rows or tuple(c.strip() for c in rows[0]) != COMPRESSION_COLUMNS:
        got = ",".join(rows[0]) if rows else "(empty file)"
        raise PlotError(f"{path}: header is '{got}', expected '{','.join(COMPRESSION_COLUMNS)}'")
    data = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row or all(not c.strip() for c in row):
            continue
        if len(row) != 3:
            raise PlotError(f"{path}:{number}: {len(row)} fields, expected 3")
        pin = _number(row[0].strip(), path, number)
        gain = _number(row[1].strip(), path, number)
        source = row[2].strip()
        if source not in COMPRESSION_SOURCES:
            raise PlotError(f"{path}:{number}: source '{source}', expected one of "
                            f"{', '.join(COMPRESSION_SOURCES)}")
        data.setdefault(source, []).append((pin, gain))
    if not data:
        raise PlotError(f"{path}: no data rows")
    out = {}
    for source, points in data.items():
        points.sort()
        pins = [p for p, _ in points]
        if len(points) < 2 or len(set(pins)) != len(pins):
            raise PlotError(f"{path}: source '{source}' needs at least 2 rows with distinct pin_dbm")
        out[source] = (np.array(pins), np.array([g for _, g in points]))
    return out


def run_label(run):
    """What the run's netlists are, from RUN/netlists/ (signoff's copies):
    'extracted core' when the drawn blocks are there as CELL.spice,
    'schematic' when every block is CELL.schematic.spice."""
    folder = os.path.join(run, "netlists")
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: missing folder (not a finished signoff run?); "
                        "--what says what the figures are without it")
    names = os.listdir(folder)
    extracted = [c for c in DRAWN if f"{c}.spice" in names]
    schematic = [c for c in DRAWN if f"{c}.schematic.spice" in names]
    if len(extracted) == len(DRAWN):
        return "extracted core"
    if len(schematic) == len(DRAWN):
        return "schematic"
    raise PlotError(f"{folder}: neither both drawn blocks extracted ({', '.join(DRAWN)}.spice) "
                    "nor both schematic; give --what")


def caption(run, paths, what):
    """The caption line: the run folder, the newest input's date, what it is."""
    when = time.strftime("%Y-%m-%d", time.gmtime(max(os.path.getmtime(p) for p in paths)))
    return f"run {os.path.relpath(run, _ROOT) if os.path.isabs(run) else run}, {when}: {what}"


# ---------------------------------------------------------------- drawing

def _figure(title, note):
    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    fig.suptitle(title, fontsize=11, y=0.98)
    ax.set_title(note, fontsize=8, color="0.3")
    ax.grid(True, color="0.88", linewidth=0.6)
    return fig, ax


def _save(fig, ax, path):
    ax.legend(fontsize=7, loc="best")
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"plots: wrote {path} ({os.path.getsize(path)} bytes)")


# Each load_* reads every input of one plot and returns a function that draws
# it: all inputs are read before the first PNG is written, so a missing file
# leaves doc/plots as it was.

def _load_curves(run, corners, what, out, src, title, axes, png):
    """One curve a corner from a wrdata file: src = (bench, file, vector),
    axes = (x scale, x label, y label, point markers)."""
    bench, fname, vec = src
    xscale, xlabel, ylabel, markers = axes
    files = [(c, run_file(run, bench, c, fname)) for c in corners]
    data = [(c, read_wrdata_real(p, vec)) for c, p in files]
    note = caption(run, [p for _, p in files], what)

    def draw():
        fig, ax = _figure(title, note)
        for c, (f, y) in data:
            style = {"marker": ".", "markersize": 3} if markers else {}
            ax.plot(f / xscale, y, linewidth=1.0, label=c, **style)
        ax.axvline(F_TARGET / xscale, color="0.5", linestyle=":", linewidth=0.8)
        ax.set_xlabel(xlabel)
        ax.set_ylabel(ylabel)
        _save(fig, ax, os.path.join(out, png))
    return draw


def load_gain(run, corners, what, out):
    return _load_curves(run, corners, what, out, ("trim", "gain_trimmed.txt", "gdb"),
                        "Gain after trim, rf_in to rf_out (mixer load)",
                        (1e9, "frequency (GHz)", "|v(rf_out) / v(rf_in)| (dB)", False),
                        "gain_vs_frequency.png")


def load_f0(run, corners, what, out):
    logs = [(c, run_file(run, "sweep", c, "run.log")) for c in corners]
    data = [(c, read_trim_sweep(p)) for c, p in logs]
    note = caption(run, [p for _, p in logs], what)

    def draw():
        fig, ax = _figure("Resonance against trim code", note)
        for c, (codes, f0) in data:
            ax.plot(codes, f0 / 1e6, linewidth=1.0, marker=".", markersize=3, label=c)
        ax.axhline(F_TARGET / 1e6, color="k", linewidth=0.8, label="915 MHz")
        ax.axhline(TRIM_RANGE_MHZ[0], color="0.4", linestyle="--", linewidth=0.8,
                   label="range: code 0 <= 750 MHz")
        ax.axhline(TRIM_RANGE_MHZ[1], color="0.4", linestyle="-.", linewidth=0.8,
                   label="range: code 63 >= 1080 MHz")
        ax.plot([0], [TRIM_RANGE_MHZ[0]], marker="v", color="0.3", linestyle="none")
        ax.plot([63], [TRIM_RANGE_MHZ[1]], marker="^", color="0.3", linestyle="none")
        ax.set_xlim(-1, 64)
        ax.set_xlabel("trim code")
        ax.set_ylabel("resonance (MHz)")
        _save(fig, ax, os.path.join(out, "f0_vs_code.png"))
    return draw


def load_nf(run, corners, what, out):
    return _load_curves(run, corners, what, out, ("noise", "nf_curve.txt", "nf_curve_db"),
                        "Noise figure at the trimmed code, 50 ohm source at 290 K",
                        (1e6, "frequency (MHz)", "NF (dB)", True),
                        "nf_vs_frequency.png")


def load_s11(run, corners, what, out):
    folders = [(c, os.path.dirname(run_file(run, "pads", c, "amp_dut.txt"))) for c in corners]
    data = [(c, read_s11_curves(d)) for c, d in folders]
    paths = [os.path.join(d, f"amp_{p}.txt") for _, d in folders
             for p in ("dut", "open", "short", "intr")]
    note = caption(run, paths, what)

    def draw():
        fig, ax = _figure("S11 at rf_in: pad de-embedded (solid), no pad (dotted)", note)
        ax.axvspan(S11_BAND_HZ[0] / 1e6, S11_BAND_HZ[1] / 1e6, color="0.85", label="863-928 MHz")
        ax.axhline(-10, color="k", linewidth=0.8, label="-10 dB")
        for k, (c, (f, deemb, intr)) in enumerate(data):
            ax.plot(f / 1e6, deemb, color=f"C{k}", linewidth=1.0, label=c)
            ax.plot(f / 1e6, intr, color=f"C{k}", linewidth=0.8, linestyle=":")
        ax.set_xlabel("frequency (MHz)")
        ax.set_ylabel("|S11| (dB)")
        _save(fig, ax, os.path.join(out, "s11_vs_frequency.png"))
    return draw


def load_compression(path, out):
    data = read_compression(path)
    sources = [s for s in COMPRESSION_SOURCES if s in data]
    note = caption(os.path.dirname(path) or ".", [path],
                   f"{os.path.basename(path)}, {' against '.join(sources)}")

    def draw():
        fig, ax = _figure("Gain against input level (compression)", note)
        for k, source in enumerate(sources):
            pin, gain = data[source]
            ax.plot(pin, gain, color=f"C{k}", linewidth=1.0, marker=".", markersize=3, label=source)
            ax.axhline(gain[0] - 1, color=f"C{k}", linestyle=":", linewidth=0.8,
                       label=f"{source}: 1 dB under its gain at {pin[0]:g} dBm")
        ax.set_xlabel("input level (dBm)")
        ax.set_ylabel("gain (dB)")
        _save(fig, ax, os.path.join(out, "compression.png"))
    return draw


# ---------------------------------------------------------------- command

def main(argv=None):
    ap = argparse.ArgumentParser(description="The datasheet's curves from one signoff output folder.")
    ap.add_argument("run", nargs="?", default="build/signoff/sontank",
                    help="signoff output folder (default build/signoff/sontank)")
    ap.add_argument("--out", default="doc/plots", help="folder of the PNGs (default doc/plots)")
    ap.add_argument("--corners", default=",".join(CORNERS),
                    help="corners, with commas (default the five locked corners)")
    ap.add_argument("--compression", metavar="CSV",
                    help="the model bench's compression records (pin_dbm,gain_db,source)")
    ap.add_argument("--what", help="what the figures are, in place of the label read from RUN/netlists")
    ap.add_argument("--only", help="some of gain,f0,nf,s11,compression, with commas")
    args = ap.parse_args(argv)

    corners = [c.strip() for c in args.corners.split(",") if c.strip()]
    loaders = {"gain": load_gain, "f0": load_f0, "nf": load_nf, "s11": load_s11}
    chosen = [p.strip() for p in (args.only or "gain,f0,nf,s11,compression").split(",") if p.strip()]
    try:
        unknown = [p for p in chosen if p not in loaders and p != "compression"]
        if unknown:
            raise PlotError(f"--only: unknown plot(s) {', '.join(unknown)}")
        if not corners:
            raise PlotError("--corners: no corner given")
        draws = []
        if any(p in loaders for p in chosen):
            if not os.path.isdir(args.run):
                raise PlotError(f"{args.run}: missing run folder")
            what = args.what or run_label(args.run)
            draws += [loaders[p](args.run, corners, what, args.out) for p in loaders if p in chosen]
        if "compression" in chosen:
            if args.compression:
                draws.append(load_compression(args.compression, args.out))
            elif args.only:
                raise PlotError("compression asked for with --only, but no --compression CSV given")
            else:
                print("plots: compression.png not drawn: no --compression CSV given")
        for draw in draws:
            draw()
    except PlotError as exc:
        print(f"plots: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
