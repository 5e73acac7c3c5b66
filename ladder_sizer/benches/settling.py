"""Settling bench of the whole divider for signoff: a code step from 0 to full scale and back, and its post script."""

import os
from pathlib import Path

import numpy as np

from ..figures import FigureError, settle_time
from ..render import render, write_atomic
from ..spice import SpiceError, read_raw
from . import BenchError
from .divider import READ_CAP_F, READER, RISE_S, Polarity, block_context, checked, edges, stop_time
from .linearity import environment

TEMPLATE = "bench_settling.spice.j2"
RAW = "settling.raw"
VECTORS = ("i(vout)", "v(out)", "v(iin)")
BAND_LSB = 0.5
PRINT_STEP_S = 10e-9
MAX_STEP_S = 10e-9


def deck_name(sizing):
    return f"{sizing['design']['name']}_settling.spice"


def deck(sizing, command, max_step=MAX_STEP_S):
    reader_model, reader_device = READER[sizing["design"]["polarity"]]
    return render(TEMPLATE, **block_context(sizing, command), reader={"model": reader_model, "device": reader_device},
                  cap=READ_CAP_F, edges=edges(), rise=RISE_S, stop=stop_time(), print_step=PRINT_STEP_S,
                  max_step=max_step, raw=RAW, vectors=VECTORS)


def write_deck(sizing, folder, command):
    path = Path(folder) / deck_name(sizing)
    write_atomic(path, deck(sizing, command))
    return path

# post script

def waveform(folder, polarity):
    """(time, I_OUT) of one run, I_OUT as a magnitude from the block's side."""
    try:
        data = read_raw("settling", Path(folder) / RAW)
    except SpiceError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in ("time", *VECTORS) if name not in data]
    if missing:
        raise BenchError(f"the settling transient lacks {', '.join(missing)}")
    times = checked("the settling transient", "time", data["time"])
    current = checked("the settling transient", "i(vout)", data["i(vout)"])
    return times, polarity.sign * current


def step_times(times, current, full):
    """(LSB, settle time of the step up, settle time of the step down) in A and s.

    figures.settle_time gives infinity for a step still moving past half its segment, which signoff
    would not read as a number, so the bench asks it for the time at which the step last left the
    band wherever that lies. Past half the segment that is over 5 us, far beyond the limit.
    """
    first, second = edges()
    stop = stop_time()
    if times[0] > 0 or times[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the settling transient covers {times[0]:.4g} to {times[-1]:.4g} s, not 0 to "
                         f"{stop:.4g} s")
    high = current[np.nonzero(times <= second * (1 + 1e-9))[0][-1]]
    low = current[-1]
    lsb = (high - low) / full
    if not lsb > 0:
        raise BenchError(f"the settling transient's I_OUT is {high:.4g} A at code {full} and {low:.4g} A at "
                         "code 0, so it has no LSB")
    band = BAND_LSB * lsb
    try:
        up = settle_time("the step up", times, current, first, second, band, 1.0)
        down = settle_time("the step down", times, current, second, stop, band, 1.0)
    except FigureError as error:
        raise BenchError(f"the settling transient: {error}") from None
    return float(lsb), up, down


def figures(sizing, environ=None):
    """The lines "name = number" that the post script prints after one run."""
    folder, _, vdd = environment(os.environ if environ is None else environ)
    design = sizing["design"]
    times, current = waveform(folder, Polarity(design["polarity"], vdd))
    lsb, up, down = step_times(times, current, 2 ** design["bits"] - 1)
    return [f"settle_up_us = {up * 1e6:.6g}", f"settle_down_us = {down * 1e6:.6g}",
            f"settle_us = {max(up, down) * 1e6:.6g}", f"lsb_na = {lsb * 1e9:.6g}"]
