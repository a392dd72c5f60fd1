"""ngspice `wrdata` S11 files to Touchstone .s1p.

The pads bench runs one `sp` analysis with one port for each structure
(port k at that structure's probe; the structures share no node but ground and
ideal sources, so each S_k_k is that structure's own one-port S11) and, with
`set wr_singlescale` and `set wr_vecnames`, writes `wrdata FILE S_k_k`.
ngspice-45 writes a header line " frequency S_k_k S_k_k" (the complex vector's
name twice) and then one row a frequency point: frequency in Hz, Re S, Im S,
with the port reference of the deck (50 ohm here). This was checked on a
series R-L deck through the pad: the rows agreed with the analytic S11 to
1e-9.
"""

import math
import os
import re

import numpy as np
import skrf

from sontank.errors import InputError

# a reflection: S_k_k, the same port twice (an off-diagonal S_j_k is refused)
REFLECTION = re.compile(r"S_([1-9][0-9]*)_\1")
MIN_POINTS = 3


def read_wrdata_s11(path):
    """Read an ngspice wrdata S_k_k file; return (f in Hz, complex S11).

    Strict: the header must be exactly "frequency S_k_k S_k_k" (one
    reflection of any port k, named twice), every row exactly three finite
    numbers, the frequency strictly increasing, and at
    least MIN_POINTS rows. Anything else raises InputError naming the file
    and line.
    """
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing file")
    with open(path, encoding="ascii", errors="replace") as fh:
        lines = fh.read().splitlines()
    names = lines[0].split() if lines else []
    if (len(names) != 3 or names[0] != "frequency" or names[1] != names[2]
            or not REFLECTION.fullmatch(names[1])):
        got = lines[0].strip() if lines else "(empty file)"
        raise InputError(f"{path}: header is '{got}', expected 'frequency S_k_k S_k_k'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise InputError(f"{path}:{number}: {len(fields)} fields, expected 3 (truncated?)")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: '{line.strip()}'") from None
        if not all(math.isfinite(x) for x in row):
            raise InputError(f"{path}:{number}: not finite: '{line.strip()}'")
        rows.append(row)
    if len(rows) < MIN_POINTS:
        raise InputError(f"{path}: {len(rows)} data rows, at least {MIN_POINTS} needed")
    data = np.array(rows)
    f = data[:, 0]
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise InputError(f"{path}: frequency is not positive and strictly increasing")
    return f, data[:, 1] + 1j * data[:, 2]


def wrdata_to_s1p(src, dst, z0=50.0):
    """Convert the wrdata file src to the Touchstone file dst (RI, Hz, z0).

    dst must end in .s1p; it is written with scikit-rf's writer at full
    precision and kept as the record of the run. Returns dst.
    """
    if not dst.endswith(".s1p"):
        raise InputError(f"{dst}: a one-port Touchstone name must end in .s1p")
    f, s11 = read_wrdata_s11(src)
    freq = skrf.Frequency.from_f(f, unit="Hz")
    net = skrf.Network(frequency=freq, s=s11.reshape(-1, 1, 1), z0=z0,
                       name=os.path.basename(dst)[:-4])
    folder, name = os.path.split(os.path.abspath(dst))
    net.write_touchstone(filename=name, dir=folder, form="ri")
    return dst
