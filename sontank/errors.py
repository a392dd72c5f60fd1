"""Exceptions of the Sontank measurement code, and the one number parser
that raises them.

Every check raises one of these; a caller (benches/pads_post.py) turns any of
them into a non-zero exit with the message, and never into a default value.
"""

import math


class DeembedError(Exception):
    """Base class: a measurement that cannot be made from its inputs."""


class InputError(DeembedError):
    """A missing, garbled or truncated input file, a NaN, or frequency grids
    that disagree between the files of one structure."""


class StandardsError(DeembedError):
    """The open and short dummies are not what they claim to be: swapped,
    an open that is not capacitive, a short with no series resistance, or
    dummies that do not fit the GSG pad model."""


class FigureError(DeembedError):
    """A figure that the data cannot give: no self-resonance in the sweep,
    no inductive points below it, a band the sweep does not cover."""


def finite_number(text, where, error=InputError):
    """float(text); raises `error` naming `where` when text is not a finite
    number (a garbled field, NaN or inf is never read as a value)."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: not a number: '{text}'") from None
    if not math.isfinite(value):
        raise error(f"{where}: not finite: '{text}'")
    return value
