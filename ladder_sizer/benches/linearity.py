"""Linearity bench of the whole divider for signoff: one DC sweep of the code, and its post script."""

import os
from pathlib import Path

import numpy as np

from .. import linearity
from ..linearity import LinearityError
from ..render import render, write_atomic
from ..spice import SpiceError, read_raw
from . import BenchError
from .divider import Polarity, block_context

TEMPLATE = "bench_linearity.spice.j2"
RAW = "linearity.raw"
VECTORS = ("v(code)", "v(iin)", "i(vout)", "i(viin)", "i(vvdd)")
# signoff's environment for a post script
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
# set by signoff where a row moves OUT or DUMP from the middle
MOVED = ("SIGNOFF_VOUT", "SIGNOFF_VDUMP")

# Every code is solved twice: half a code early, from the last code, and then at the whole code
# from that first solution. When gmin stepping fails on the jump and ngspice's transient
# fallback leaves the chains of the deselected side unsettled, the second solve settles them,
# and only the whole codes are read.
LEAD_IN = 0.5
# the bits change at code - 0.75, a quarter code clear of both points of a code
LEAD_IN_OFFSET = 0.75


def deck_name(sizing):
    return f"{sizing['design']['name']}_linearity.spice"


def deck(sizing, command):
    return render(TEMPLATE, **block_context(sizing, command), offset=LEAD_IN_OFFSET, lead_in=LEAD_IN, raw=RAW)


def write_deck(sizing, folder, command):
    path = Path(folder) / deck_name(sizing)
    write_atomic(path, deck(sizing, command))
    return path

# post script

def sweep(folder, polarity, full):
    """(codes, I_OUT, I_IN, V(IIN) from the rail) of one run, as magnitudes from the block's side."""
    try:
        data = read_raw("linearity", Path(folder) / RAW)
    except SpiceError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise BenchError(f"the linearity sweep lacks {', '.join(missing)}")
    points = data["v(code)"]
    expected = np.arange(-LEAD_IN, full + LEAD_IN / 2, LEAD_IN)
    if points.size != expected.size or np.max(np.abs(points - expected)) > 1e-6:
        raise BenchError(f"the linearity sweep holds {points.size} points from {points[0]:g} to {points[-1]:g}, "
                         f"not the {expected.size} from {-LEAD_IN:g} to {full} in steps of {LEAD_IN:g}")
    whole = slice(1, None, 2)
    return (np.round(points[whole]), polarity.sign * data["i(vout)"][whole], data["i(viin)"][whole],
            polarity.from_rail(data["v(iin)"][whole]))


def msb_sigma(sizing, corner):
    """The predicted sigma of DNL at the major carry at this corner, or None where the sizing has none."""
    for entry in sizing.get("mismatch", []):
        if entry.get("corner") == corner:
            try:
                sigma = float(entry["dnl_sigma_lsb"][-1])
            except (KeyError, IndexError, TypeError, ValueError):
                raise BenchError(f"the sizing file's [[mismatch]] entry of {corner} has no dnl_sigma_lsb") from None
            if not sigma > 0:
                raise BenchError(f"the sizing file predicts a sigma of {sigma!r} LSB at {corner}")
            return sigma
    return None


def environment(environ):
    missing = [name for name in ENVIRONMENT if name not in environ]
    if missing:
        raise BenchError(f"the post script runs under signoff, and {', '.join(missing)} is not set")
    try:
        return environ["SIGNOFF_DIR"], environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} is not a number") from None


def figures(sizing, environ=None):
    """The lines "name = number" that the post script prints after one run."""
    folder, corner, vdd = environment(os.environ if environ is None else environ)
    design = sizing["design"]
    full = 2 ** design["bits"] - 1
    codes, out_current, in_current, in_volts = sweep(folder, Polarity(design["polarity"], vdd), full)
    try:
        result = linearity.figures("linearity", codes, out_current, in_current)
    except LinearityError as error:
        raise BenchError(str(error)) from None
    lines = [f"dnl_lsb = {result.dnl_lsb:.6g}", f"dnl_code = {result.dnl[0]}",
             f"inl_lsb = {result.inl_lsb:.6g}", f"inl_code = {result.inl[0]}",
             f"gain_error_pct = {result.gain_error_pct:.6g}",
             # what the feeding mirror sees: the input node's lowest voltage, and how far its current
             # moves over the codes, which the figures see as the node moves
             f"vin_min_mv = {np.min(in_volts) * 1e3:.6g}",
             f"iin_move_lsb = {np.ptp(in_current) / result.lsb:.6g}"]
    # the prediction holds at the design's supply with OUT and DUMP at the middle
    nominal = (abs(vdd - design["vdd"]) < 1e-9
               and not any(name in (os.environ if environ is None else environ) for name in MOVED))
    sigma = msb_sigma(sizing, corner) if nominal else None
    if sigma is not None:
        carry = (full + 1) // 2
        carry_dnl = linearity.dnl("linearity", codes, out_current)[carry - 1]
        lines.append(f"msb_ratio_z = {carry_dnl / sigma:.6g}")
    return lines
