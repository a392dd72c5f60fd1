"""One-port figures from an impedance Z(f): L, Q, self-resonance, Qmax, Lmax
and S11 against 50 ohm.

These are the figures of "RF PAD De-Embedding in CMOS Active Cascode Inductor
Design", section 4 (Table 1: SRF, Qmax and its frequency, Lmax and its
frequency), taken with the pad, de-embedded and intrinsic.

f is in Hz and strictly increasing; z is complex, in ohm. Every function
raises FigureError when the figure does not exist in the data; none returns
a default.
"""

import numpy as np

from sontank.errors import FigureError

Z0 = 50.0
# The specification's S11 band (binding row: -10 dB or better, 863-928 MHz).
S11_BAND_HZ = (863e6, 928e6)


def _check(f, z):
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or len(f) < 2:
        raise FigureError("f and z must be 1-D arrays of one length, at least 2 points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))):
        raise FigureError("NaN or infinite value in f or z")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise FigureError("frequency is not positive and strictly increasing")
    return f, z


def inductance(f, z):
    """L(f) = Im Z / (2 pi f), in H (negative where Z is capacitive)."""
    f, z = _check(f, z)
    return z.imag / (2 * np.pi * f)


def quality(f, z):
    """Q(f) = Im Z / Re Z. Negative where Re Z < 0 (an active circuit with
    negative resistance) or where Z is capacitive; infinite where Re Z = 0."""
    f, z = _check(f, z)
    with np.errstate(divide="ignore", invalid="ignore"):
        return z.imag / z.real


def srf(f, z):
    """Self-resonance: the first frequency where Im Z crosses zero from
    positive (inductive) to zero or negative, in Hz.

    The crossing is bracketed by the sign of Im Z and placed by linear
    interpolation of Im Y = Im(1/Z) between the two points: Im Y changes
    sign with Im Z but stays smooth at a parallel resonance, where Im Z runs
    through a pole. Raises FigureError when Im Z never goes from > 0 to
    <= 0 within the sweep.
    """
    f, z = _check(f, z)
    x = z.imag
    cross = np.nonzero((x[:-1] > 0) & (x[1:] <= 0))[0]
    if len(cross) == 0:
        raise FigureError(
            f"no self-resonance in {f[0]:.6g}-{f[-1]:.6g} Hz: "
            "Im Z never crosses zero from positive")
    i = int(cross[0])
    b0, b1 = (1.0 / z[i]).imag, (1.0 / z[i + 1]).imag
    return float(f[i] + (f[i + 1] - f[i]) * b0 / (b0 - b1))


def _inductive_below_srf(f, z):
    f, z = _check(f, z)
    region = (f < srf(f, z)) & (z.imag > 0)
    if not np.any(region):
        raise FigureError("no inductive point (L > 0) below the self-resonance")
    return f, z, region


def qmax(f, z):
    """(Qmax, its frequency in Hz): the largest Q = Im Z / Re Z over the
    sweep points below the self-resonance where L > 0.

    For an active inductor Re Z can go negative; Q is then negative there
    and the maximum is taken over the signed values, so a negative Qmax
    means negative resistance over the whole inductive band, and Re Z
    passing through zero near a point gives a very large Qmax. Grid points
    only, no interpolation of the peak.
    """
    f, z, region = _inductive_below_srf(f, z)
    q = np.where(region, quality(f, z), -np.inf)
    i = int(np.argmax(q))
    return float(q[i]), float(f[i])


def lmax(f, z):
    """(Lmax in H, its frequency in Hz): the largest L = Im Z / w over the
    sweep points below the self-resonance. Grid points only."""
    f, z, region = _inductive_below_srf(f, z)
    l_h = np.where(region, inductance(f, z), -np.inf)
    i = int(np.argmax(l_h))
    return float(l_h[i]), float(f[i])


def s11_db(z, z0=Z0):
    """|S11| in dB of the impedance z against z0: 20 log10 |(z - z0)/(z + z0)|.
    A load of exactly z0 gives -inf."""
    z = np.asarray(z, dtype=complex)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs((z - z0) / (z + z0)))


def worst_in_band(f, values, f_lo, f_hi):
    """(largest value, its frequency) over the band f_lo..f_hi.

    Takes the sweep points inside the band and the values at both band
    edges, linearly interpolated. Raises FigureError when the sweep does not
    reach both edges.
    """
    f = np.asarray(f, dtype=float)
    values = np.asarray(values, dtype=float)
    if f_lo >= f_hi or f[0] > f_lo or f[-1] < f_hi:
        raise FigureError(
            f"sweep {f[0]:.6g}-{f[-1]:.6g} Hz does not cover the band {f_lo:.6g}-{f_hi:.6g} Hz")
    inside = (f > f_lo) & (f < f_hi)
    band_f = np.concatenate(([f_lo], f[inside], [f_hi]))
    band_v = np.concatenate(([np.interp(f_lo, f, values)], values[inside],
                             [np.interp(f_hi, f, values)]))
    if np.any(np.isnan(band_v)):
        raise FigureError("NaN value in the band")
    i = int(np.argmax(band_v))
    return float(band_v[i]), float(band_f[i])


def worst_s11_db(f, z, band=S11_BAND_HZ, z0=Z0):
    """(worst, i.e. highest, S11 in dB against z0 over `band`, its frequency)."""
    f, z = _check(f, z)
    return worst_in_band(f, s11_db(z, z0), band[0], band[1])
