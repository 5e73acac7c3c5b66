"""Worst-code search over the divider's codes."""

import numpy as np

from . import LadderError

# the sizing file and the reports write figures in LSB to four places
WRITTEN_DECIMALS = 4


class LinearityError(LadderError):
    pass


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
