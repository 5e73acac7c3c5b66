"""Endpoint DNL, INL and gain error of the divider from its terminal currents, and the worst-code search."""

from dataclasses import dataclass

import numpy as np

from . import LadderError

# the sizing file and the reports write figures in LSB to four places
WRITTEN_DECIMALS = 4
# Codes read back from a swept voltage carry the simulator's rounding, so a code is taken as
# whole when it lies this close to one.
CODE_TOLERANCE = 1e-6


class LinearityError(LadderError):
    pass


@dataclass(frozen=True)
class Figures:
    """lsb in A, dnl and inl as (code, signed value in LSB), the rest in LSB and %."""
    lsb: float
    dnl: tuple
    inl: tuple
    dnl_lsb: float
    inl_lsb: float
    gain_error_pct: float


def worst_code(codes, values, decimals=WRITTEN_DECIMALS):
    """(code, value) of the largest magnitude once rounded to decimals; the lowest code wins a tie.

    Mirror codes (15 and 48, 16 and 48) carry the same magnitude when OUT and DUMP sit at one
    voltage, and their last bits differ with the order of a sum, so the pick must not see them.
    """
    codes = np.asarray(codes)
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or values.shape != codes.shape:
        raise LinearityError("there is no value, or no code for every value, to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise LinearityError("a value to pick the worst from is not a number")
    if np.unique(codes).size != codes.size:
        raise LinearityError("a code is given twice")
    magnitudes = np.round(np.abs(values), decimals)
    tied = np.flatnonzero(magnitudes == magnitudes.max())
    index = int(tied[np.argmin(codes[tied])])
    return int(codes[index]), float(values[index])


def column(name, label, values):
    if values is None:
        raise LinearityError(f"{name}: {label} is missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise LinearityError(f"{name}: {label} holds a value that is not a number") from None
    if values.ndim == 0:
        raise LinearityError(f"{name}: {label} is a single number, not a column")
    if values.size == 0:
        raise LinearityError(f"{name}: {label} is empty")
    if not np.all(np.isfinite(values)):
        raise LinearityError(f"{name}: {label} holds a NaN or infinite value")
    return values


def check_codes(name, codes, currents):
    """The code axis as whole numbers, and I_OUT indexed by code first."""
    codes = column(name, "the code axis", codes)
    currents = column(name, "I_OUT", currents)
    if codes.ndim != 1:
        raise LinearityError(f"{name}: the code axis is not one column")
    if codes.size < 2:
        raise LinearityError(f"{name}: the code axis holds one code, and two at least are needed")
    whole = np.rint(codes)
    off = np.flatnonzero(np.abs(codes - whole) > CODE_TOLERANCE)
    if off.size:
        raise LinearityError(f"{name}: code {codes[off[0]]:.9g} on the code axis is not a whole number")
    if whole[0] != 0:
        raise LinearityError(f"{name}: the code axis starts at {whole[0]:.0f}, not 0")
    falls = np.flatnonzero(np.diff(whole) <= 0)
    if falls.size:
        raise LinearityError(f"{name}: the code axis does not rise from code {whole[falls[0]]:.0f} "
                             f"to {whole[falls[0] + 1]:.0f}")
    if currents.shape[0] != codes.size:
        raise LinearityError(f"{name}: I_OUT holds {currents.shape[0]} codes, the code axis {codes.size}")
    return whole, currents


def lsb_current(name, codes, currents):
    """(I_OUT(last) - I_OUT(0)) / last code, at one OUT voltage."""
    codes, currents = check_codes(name, codes, currents)
    step = (currents[-1] - currents[0]) / codes[-1]
    if not step > 0:
        raise LinearityError(f"{name}: I_OUT does not rise from code 0 to code {codes[-1]:.0f}, "
                             "so there is no LSB")
    return float(step)


def dnl(name, codes, currents):
    """DNL of every code but 0, in LSB; a step over several codes is shared out among them."""
    codes, currents = check_codes(name, codes, currents)
    step = lsb_current(name, codes, currents)
    return np.diff(currents) / (step * np.diff(codes)) - 1.0


def inl(name, codes, currents):
    """Endpoint INL of every code, in LSB."""
    codes, currents = check_codes(name, codes, currents)
    step = lsb_current(name, codes, currents)
    return (currents - currents[0]) / step - codes


def gain_error_pct(name, out_current, in_current):
    """I_OUT / I_IN - 1 at the last code, in percent, with I_IN taken at the pin."""
    out_current = column(name, "I_OUT", out_current)
    in_current = column(name, "I_IN", in_current)
    for label, values in (("I_OUT", out_current), ("I_IN", in_current)):
        if values.ndim != 1:
            raise LinearityError(f"{name}: {label} is not one column")
    if in_current.size != out_current.size:
        raise LinearityError(f"{name}: I_OUT holds {out_current.size} codes and I_IN {in_current.size}")
    if not in_current[-1] > 0:
        raise LinearityError(f"{name}: I_IN at the last code is {in_current[-1]:.6g} A, not positive")
    return float(100.0 * (out_current[-1] / in_current[-1] - 1.0))


def figures(name, codes, out_current, in_current):
    """LSB, DNL, INL and gain error of one sweep of the code at one OUT voltage.

    dnl_lsb and inl_lsb are the largest magnitudes before any rounding, and the limits are held
    against them. The worst codes keep the reports' rounding and tie rule, so when two codes tie
    at four places the code given can be the smaller one beyond.
    """
    codes, out_current = check_codes(name, codes, out_current)
    if out_current.ndim != 1:
        raise LinearityError(f"{name}: I_OUT is not one column")
    in_current = column(name, "I_IN", in_current)
    if in_current.ndim != 1:
        raise LinearityError(f"{name}: I_IN is not one column")
    if in_current.size != codes.size:
        raise LinearityError(f"{name}: I_IN holds {in_current.size} codes, the code axis {codes.size}")
    step = lsb_current(name, codes, out_current)
    differential = dnl(name, codes, out_current)
    integral = inl(name, codes, out_current)
    return Figures(step, worst_code(codes[1:], differential), worst_code(codes, integral),
                   float(np.max(np.abs(differential))), float(np.max(np.abs(integral))),
                   gain_error_pct(name, out_current, in_current))
