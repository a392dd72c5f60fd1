"""Magic's second count of each MIM capacitor, and what it does to f0.

Magic's sky130A extraction reports, beside every sky130_fd_pr__cap_mim_m3_1
device, a parasitic capacitor between the same two plates: the top plate's
metal4 lies wholly inside capm and over the metal3 bottom plate, and the
metal4-metal3 overlap rule counts it again (capm sits on a plane of its own
and shields nothing). Silicon has no such capacitance beside the device's
own value. This module is the project's own check of that count (signoff's
extraction is used as it is):

1. count_per_mim(): Magic extracts each MIM size of the core drawn alone by
   Magic's own generator; the parasitic between its two plates is the count
   of that size (a lone 30 x 30 um MIM: 78.99 fF beside 1819.8 fF).
2. remove_count(): in an extracted netlist (a signoff run's cells.spice),
   each MIM's count is taken off the parasitic capacitor between its plates.
3. main(): a sweep run at one corner (signoff's run.sp and cells.spice in the
   run folder) is run again with the counts removed; the f0 of every code
   (the sweep bench's trim_sweep lines) before and after are compared at the
   code the procedure picked.

Prints "name = number" lines; exits non-zero with a message on any missing
or garbled input or a failed simulation.
"""

import argparse
import os
import re
import subprocess
import sys

from sontank.errors import InputError, finite_number

MIM = "sky130_fd_pr__cap_mim_m3_1"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SWEEP = re.compile(r"trim_sweep: code (\d+) f0 (\S+) Hz")
CODE = re.compile(r"^code = (\S+)$")


def capacitance(text, where):
    """A SPICE capacitance in farads: 1.2e-14, 78.9944f, 0.16p; anything else
    raises InputError naming where."""
    m = re.fullmatch(r"(.*?)([afpnum]?)", text.strip().lower())
    value = finite_number(m.group(1), where) * SCALE.get(m.group(2), 1.0)
    if value < 0:
        raise InputError(f"{where}: negative capacitance '{text}'")
    return value


def _mim_size(fields, where):
    size = {}
    for f in fields[4:]:
        if "=" in f:
            key, val = f.split("=", 1)
            if key.lower() in ("w", "l"):
                size[key.lower()] = finite_number(val, where)
    if set(size) != {"w", "l"}:
        raise InputError(f"{where}: MIM without w and l")
    return size["w"], size["l"]


def subckts(text):
    """{name: [lines]} of every .subckt of a netlist (continuation lines
    joined)."""
    out, name = {}, None
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            name = fields[1]
            out[name] = []
        elif fields and fields[0].lower() == ".ends":
            name = None
        elif name is not None:
            out[name].append(line)
    return out


def plate_capacitors(lines, where):
    """[(w, l, plates, parasitic F)] for each MIM in one cell's lines: the
    parasitic is the sum of the C elements between its two plates (either
    order); a MIM with none raises InputError."""
    mims, caps = [], {}
    for n, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) >= 4 and fields[3] == MIM:
            mims.append((_mim_size(fields, f"{where}:{n}"), frozenset(fields[1:3])))
        elif fields and fields[0][0] in "Cc" and len(fields) >= 4:
            key = frozenset(fields[1:3])
            caps[key] = caps.get(key, 0.0) + capacitance(fields[3], f"{where}:{n}")
    out = []
    for (w, l), plates in mims:
        if plates not in caps:
            raise InputError(f"{where}: no parasitic between the plates {sorted(plates)} of a {w} x {l} um MIM")
        out.append((w, l, plates, caps[plates]))
    return out


def magic_script(sizes, cell):
    """A Magic Tcl script drawing one MIM of each (w, l) in its own cell
    (Magic's generator, as layout/*.tcl draw them) and extracting each."""
    lines = []
    for i, (w, l) in enumerate(sizes):
        lines += [f"load {cell}_{i}",
                  "set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]",
                  f"dict set p w {w:g}", f"dict set p l {l:g}",
                  f"dict set p wmax {w:g}", f"dict set p lmax {l:g}",
                  "box 0 0 0 0",
                  f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc{i} {{*}}$p",
                  "extract all", "ext2spice cthresh 0", "ext2spice"]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def count_per_mim(sizes, folder, magic_cmd):
    """{(w, l): count in F}: Magic extracts each size alone in folder (a
    relative folder is taken from the current directory: Magic runs inside
    it)."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    sizes = sorted(set(sizes))
    script = os.path.join(folder, "mim_alone.tcl")
    with open(script, "w") as fh:
        fh.write(magic_script(sizes, "mim_alone"))
    with open(os.path.join(folder, "magic.log"), "w") as log:
        rc = subprocess.run(magic_cmd + [script], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if rc != 0:
        raise InputError(f"magic exited {rc} (log in {folder}/magic.log)")
    counts = {}
    for i, size in enumerate(sizes):
        path = os.path.join(folder, f"mim_alone_{i}.spice")
        if not os.path.isfile(path):
            raise InputError(f"{path}: missing: Magic extracted no lone MIM of {size}")
        with open(path) as fh:
            lines = [ln for ln in fh.read().splitlines() if not ln.startswith("*")]
        found = plate_capacitors(lines, path)
        if len(found) != 1 or (found[0][0], found[0][1]) != size:
            raise InputError(f"{path}: expected one {size} MIM, found {len(found)}")
        counts[size] = found[0][3]
    return counts


def remove_count(text, cell, counts):
    """The netlist text with each MIM's count (counts[(w, l)], F) taken off
    the parasitic C between its plates in .subckt cell. Returns (text,
    [(plates, w, l, before F, after F)]). The count is taken from the first C
    element between the plates; a parasitic smaller than the count raises
    InputError (the extraction then is not the one this count describes)."""
    cells = subckts(text)
    if cell not in cells:
        raise InputError(f"no .subckt {cell} in the netlist")
    todo = {}
    for w, l, plates, total in plate_capacitors(cells[cell], cell):
        if (w, l) not in counts:
            raise InputError(f"{cell}: no lone-MIM count for {w} x {l} um")
        todo[plates] = todo.get(plates, 0.0) + counts[(w, l)]
        if total < todo[plates] * (1 - 1e-6):
            raise InputError(f"{cell}: parasitic {total:.4g} F between {sorted(plates)} under the count {todo[plates]:.4g} F")
    out, changes, current = [], [], None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            current = fields[1]
        elif fields and fields[0].lower() == ".ends":
            current = None
        key = frozenset(fields[1:3]) if len(fields) >= 4 else None
        if current == cell and fields and fields[0][0] in "Cc" and key in todo:
            before = capacitance(fields[3], cell)
            after = before - todo.pop(key)
            if after < 0:
                raise InputError(f"{cell}: {fields[0]} is {before:.4g} F, under the count")
            changes.append((tuple(sorted(key)), before, after))
            line = " ".join(fields[:3] + [f"{after:.6e}"] + fields[4:])
        out.append(line)
    if todo:
        raise InputError(f"{cell}: no C element left for {sorted(map(sorted, todo))}")
    return "\n".join(out) + "\n", changes


def read_sweep(path):
    """(picked code, {code: f0 Hz}) from a sweep bench's run.log."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing file")
    sweep, code = {}, None
    with open(path, errors="replace") as fh:
        for n, line in enumerate(fh, start=1):
            line = line.strip()
            if line.startswith("trim_sweep:"):
                m = SWEEP.fullmatch(line.split(" peak")[0])
                if not m:
                    raise InputError(f"{path}:{n}: garbled trim_sweep line")
                sweep[int(m.group(1))] = finite_number(m.group(2), f"{path}:{n}")
            m = CODE.match(line)
            if m:
                code = int(round(finite_number(m.group(1), f"{path}:{n}")))
    if code is None or code not in sweep:
        raise InputError(f"{path}: no picked code with a swept f0")
    return code, sweep


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", help="a sweep run folder of signoff: SPEC/sweep/CORNER with run.sp, cells.spice, run.log")
    ap.add_argument("--cell", default="active_inductor")
    ap.add_argument("--ngspice", default="ngspice")
    args = ap.parse_args(argv)
    rc_file = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    magic = ["magic", "-dnull", "-noconsole", "-rcfile", rc_file]
    try:
        with open(os.path.join(args.folder, "cells.spice")) as fh:
            text = fh.read()
        cells = subckts(text)
        if args.cell not in cells:
            raise InputError(f"{args.folder}/cells.spice: no .subckt {args.cell}")
        sizes = [(w, l) for w, l, _, _ in plate_capacitors(cells[args.cell], args.cell)]
        counts = count_per_mim(sizes, os.path.join(args.folder, "mim_alone"), magic)
        new, changes = remove_count(text, args.cell, counts)
        with open(os.path.join(args.folder, "cells_nocount.spice"), "w") as fh:
            fh.write(new)
        with open(os.path.join(args.folder, "run.sp")) as fh:
            deck = fh.read()
        if ".include cells.spice" not in deck:
            raise InputError(f"{args.folder}/run.sp does not include cells.spice")
        with open(os.path.join(args.folder, "run_nocount.sp"), "w") as fh:
            fh.write(deck.replace(".include cells.spice", ".include cells_nocount.spice"))
        with open(os.path.join(args.folder, "run_nocount.log"), "w") as log:
            rc = subprocess.run([args.ngspice, "-b", "run_nocount.sp"], cwd=args.folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
        if rc != 0:
            raise InputError(f"ngspice exited {rc} on run_nocount.sp")
        code, before = read_sweep(os.path.join(args.folder, "run.log"))
        _, after = read_sweep(os.path.join(args.folder, "run_nocount.log"))
        if code not in after:
            raise InputError(f"run_nocount.log: no f0 at code {code}")
    except (InputError, OSError) as err:
        print(f"mimcount: error: {err}", file=sys.stderr)
        return 1
    for (w, l), c in sorted(counts.items()):
        print(f"count_{w:g}x{l:g}_ff = {c * 1e15:.4g}")
    for plates, b, a in changes:
        print(f"# {args.cell} {'-'.join(plates)}: {b * 1e15:.4g} fF -> {a * 1e15:.4g} fF")
    shift = (after[code] / before[code] - 1) * 100
    print(f"code = {code}")
    print(f"f0_mhz = {before[code] / 1e6:.6g}")
    print(f"f0_nocount_mhz = {after[code] / 1e6:.6g}")
    print(f"shift_pct = {shift:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
