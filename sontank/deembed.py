"""GSG pad model and one-port de-embedding of the pads bench.

The pad (architecture.md, "GSG pad model") seen from the probe:

    probe --+-- R = 4 ohm --+-- DUT
            |               |
         C1 = 0.53 pF    C2 = 0.1 pF
            |               |
           gnd             gnd

Open dummy: the DUT node left open. Short dummy: the DUT node to ground.

Two de-embeddings are given, both for one-port measurements:

* deembed_open_short: the classic open-short of scikit-rf
  (skrf.calibration.deembedding.OpenShort): subtract the open's Y, then the
  open-corrected short's Z. It assumes all shunt parasitics sit at the probe
  and all series ones next to the DUT ("RF PAD De-Embedding in CMOS Active
  Cascode Inductor Design", section 2; "De-Embedding Considerations for High
  Q RFIC Inductors", section I). This pad breaks that: C2 sits on the DUT
  side of R. For this pad the open-short result is exactly
  Z_os = Z_DUT (1 + jwRC2)^2, a phase turn of 2wRC2 that raises Q by about
  2wRC2 (Q + 1/Q): +7.4 % on an inductor of Q = 15 at 915 MHz
  (tests/test_deembed.py), against the specification's 2 %.

* extract_pad + deembed_chain: the product's method. The three pad
  elements are fitted from the dummies, the pad is built as the chain (ABCD)
  matrix shunt C1 - series R - shunt C2, and the measured impedance is
  mapped back through the inverse of that matrix, exactly. It assumes the
  pad is these three frequency-independent lumped elements; the fit checks
  that assumption and fails when the dummies disagree with it (a constant
  element is the assumption that "De-Embedding Considerations for High Q
  RFIC Inductors", sections III and IV, shows must be checked for high-Q
  parts).

Every function raises an exception of sontank.errors, never returns a
default value.
"""

import os
from typing import NamedTuple

import numpy as np
import skrf
from skrf.calibration.deembedding import OpenShort
from skrf.network import a2s

from sontank.errors import InputError, StandardsError

Z0 = 50.0
MIN_POINTS = 3


class PadElements(NamedTuple):
    """The GSG pad: C1 at the probe (F), series R (ohm), C2 at the DUT (F)."""
    c1: float
    r: float
    c2: float


# architecture.md, "GSG pad model"
GSG_PAD = PadElements(c1=0.53e-12, r=4.0, c2=0.1e-12)


# ---------------------------------------------------------------- inputs

def read_s1p(path):
    """Read a one-port Touchstone file with scikit-rf; return the Network.

    Raises InputError for a missing file, a file scikit-rf cannot read
    (non-numeric or truncated rows), a file that is not one port, fewer than
    MIN_POINTS points, a frequency that does not strictly increase, or any
    NaN or infinite value. A file cut exactly at a row boundary reads as a
    shorter sweep: check_same_grid against the other files of the structure
    catches that.
    """
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing file")
    try:
        net = skrf.Network(path)
    except Exception as exc:  # scikit-rf raises ValueError, EOFError, ...
        raise InputError(f"{path}: unreadable Touchstone ({type(exc).__name__}: {exc})") from exc
    if net.nports != 1:
        raise InputError(f"{path}: {net.nports} ports, expected 1")
    if len(net.f) < MIN_POINTS:
        raise InputError(f"{path}: {len(net.f)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(net.f)) and np.all(np.isfinite(net.s))):
        raise InputError(f"{path}: NaN or infinite value")
    if net.f[0] <= 0 or np.any(np.diff(net.f) <= 0):
        raise InputError(f"{path}: frequency is not positive and strictly increasing")
    return net


def check_same_grid(*nets):
    """Raise InputError unless all Networks share one frequency grid
    (same length, equal to 1 part in 1e9)."""
    ref = nets[0]
    for net in nets[1:]:
        if len(net.f) != len(ref.f) or not np.allclose(net.f, ref.f, rtol=1e-9, atol=0):
            raise InputError(
                f"frequency grids disagree: {ref.name} has {len(ref.f)} points "
                f"{ref.f[0]:.6g}-{ref.f[-1]:.6g} Hz, {net.name} has {len(net.f)} "
                f"points {net.f[0]:.6g}-{net.f[-1]:.6g} Hz")


def check_dummies(open_, short):
    """Raise StandardsError unless open_ and short look like an open and a
    short dummy of a pad: the short's |Z| below the open's at every point
    (a swapped pair fails here), and the open capacitive (Im Y > 0) at every
    point. Also checks the grids (InputError)."""
    check_same_grid(open_, short)
    f = open_.f
    z_open = open_.z[:, 0, 0]
    z_short = short.z[:, 0, 0]
    bad = np.abs(z_short) >= np.abs(z_open)
    if np.any(bad):
        i = int(np.argmax(bad))
        raise StandardsError(
            f"short dummy '{short.name}' shows |Z| = {abs(z_short[i]):.4g} ohm, not below "
            f"the open dummy '{open_.name}' ({abs(z_open[i]):.4g} ohm) at {f[i]:.6g} Hz "
            f"({int(bad.sum())} of {len(f)} points): open and short swapped?")
    not_cap = open_.y[:, 0, 0].imag <= 0
    if np.any(not_cap):
        i = int(np.argmax(not_cap))
        raise StandardsError(
            f"open dummy '{open_.name}' is not capacitive: Im Y = "
            f"{open_.y[i, 0, 0].imag:.4g} S at {f[i]:.6g} Hz")


# ---------------------------------------------------------------- pad model

def _shunt(y):
    a = np.zeros((len(y), 2, 2), dtype=complex)
    a[:, 0, 0] = a[:, 1, 1] = 1.0
    a[:, 1, 0] = y
    return a


def _series(z):
    a = np.zeros((len(z), 2, 2), dtype=complex)
    a[:, 0, 0] = a[:, 1, 1] = 1.0
    a[:, 0, 1] = z
    return a


def pad_abcd(f, pad=GSG_PAD):
    """Chain (ABCD) matrices, shape (n, 2, 2), of the pad at frequencies f
    (Hz): shunt C1, then series R, then shunt C2; port 1 the probe, port 2
    the DUT, with V1 = A V2 + B I2, I1 = C V2 + D I2 (I2 out of port 2)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    r = np.full(len(w), pad.r, dtype=complex)
    return _shunt(1j * w * pad.c1) @ _series(r) @ _shunt(1j * w * pad.c2)


def pad_network(frequency, pad=GSG_PAD):
    """The pad as a two-port scikit-rf Network (port 1 probe, port 2 DUT),
    on the skrf.Frequency `frequency`, referenced to Z0."""
    s = a2s(pad_abcd(frequency.f, pad), Z0)
    return skrf.Network(frequency=frequency, s=s, z0=Z0, name="pad")


def impedance_network(f, z, name):
    """A one-port Network from frequencies f (Hz) and impedances z (ohm)."""
    freq = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz")
    return skrf.Network(frequency=freq, z=np.asarray(z, dtype=complex).reshape(-1, 1, 1),
                        z0=Z0, name=name)


def embed(dut, pad=GSG_PAD):
    """The one-port dut seen through the pad at the probe (a cascade)."""
    net = pad_network(dut.frequency, pad) ** dut
    net.name = f"{dut.name}_pad"
    return net


def dummies(frequency, pad=GSG_PAD):
    """The (open, short) dummies of the pad on `frequency`, as one-ports."""
    n = len(frequency.f)
    ideal_open = skrf.Network(frequency=frequency, s=np.ones((n, 1, 1)), z0=Z0, name="open")
    ideal_short = skrf.Network(frequency=frequency, s=-np.ones((n, 1, 1)), z0=Z0, name="short")
    return embed(ideal_open, pad), embed(ideal_short, pad)


# ---------------------------------------------------------------- open-short

def deembed_open_short(dut, open_, short):
    """Classic one-port open-short de-embedding with
    skrf.calibration.deembedding.OpenShort.

    Y_dut - Y_open, then Z minus (the short's Z after its own open
    correction). Assumes shunt parasitics at the probe and series ones at
    the DUT (see the module text); for this project's pad it returns
    Z_DUT (1 + jwRC2)^2, so it is kept for comparison, not for figures.
    Raises InputError on grids that disagree and StandardsError on dummies
    that fail check_dummies.
    """
    check_same_grid(dut, open_, short)
    check_dummies(open_, short)
    net = OpenShort(dummy_open=open_, dummy_short=short, name="open-short").deembed(dut)
    net.name = f"{dut.name}_os"
    return net


# ---------------------------------------------------------------- chain method

def _fit_origin(w, b):
    """Least-squares slope k of b = k w through the origin, and the largest
    deviation relative to the largest fitted value."""
    k = float(np.sum(w * b) / np.sum(w * w))
    dev = float(np.max(np.abs(b - k * w)) / np.max(np.abs(k * w)))
    return k, dev


def extract_pad(open_, short, tol=0.01):
    """Fit the three pad elements from the dummies over their whole band.

    Short (DUT node grounded): Y_short = 1/R + jwC1 exactly, so
      R  = 1 / mean(Re Y_short)               (a constant fitted to Re Y),
      C1 = least-squares slope of Im Y_short against w, through the origin.
    Open (DUT node open): Y_open = jwC1 + 1/(R + 1/(jwC2)), so with the C1
    and R above, Z2 = 1/(Y_open - jwC1) - R = 1/(jwC2) and
      C2 = least-squares slope of Im(1/Z2) against w, through the origin.
    Each fit must hold at every point within `tol` (largest deviation over
    the largest fitted value; for the mean, over the mean), and every element
    must be positive; otherwise StandardsError, since then the dummies do not
    fit the lumped pad and the chain method would be wrong. Also runs
    check_dummies. Returns PadElements.
    """
    check_dummies(open_, short)
    w = 2 * np.pi * open_.f
    y_short = short.y[:, 0, 0]
    g = float(np.mean(y_short.real))
    if g <= 0:
        raise StandardsError(
            f"short dummy '{short.name}': mean Re Y = {g:.4g} S, no series R to fit")
    g_dev = float(np.max(np.abs(y_short.real - g)) / g)
    c1, c1_dev = _fit_origin(w, y_short.imag)
    r = 1.0 / g
    z2 = 1.0 / (open_.y[:, 0, 0] - 1j * w * c1) - r
    c2, c2_dev = _fit_origin(w, (1.0 / z2).imag)
    for label, value, dev in (("R", r, g_dev), ("C1", c1, c1_dev), ("C2", c2, c2_dev)):
        if not value > 0 or not dev <= tol:
            raise StandardsError(
                f"dummies '{open_.name}'/'{short.name}' do not fit the GSG pad model: "
                f"{label} = {value:.4g}, deviation {dev:.3g} (tolerance {tol:.3g})")
    return PadElements(c1=c1, r=r, c2=c2)


def deembed_chain(dut, pad):
    """Remove the pad from the one-port measurement dut exactly.

    With the pad's chain matrix [[A, B], [C, D]] (pad_abcd) and the DUT as
    the load of port 2, Z_meas = (A Z_DUT + B) / (C Z_DUT + D), so
    Z_DUT = (D Z_meas - B) / (A - C Z_meas). Assumes the pad is exactly the
    lumped PadElements given (from extract_pad, or GSG_PAD) and that the DUT
    is a one-port at the pad's DUT node. Returns a one-port Network.
    """
    abcd = pad_abcd(dut.f, pad)
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    z = dut.z[:, 0, 0]
    return impedance_network(dut.f, (d * z - b) / (a - c * z), f"{dut.name}_chain")
