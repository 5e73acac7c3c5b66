"""Compliance bench of the whole divider for signoff: DC sweeps of OUT at every code, and its post script."""

import os
from pathlib import Path

import numpy as np

from .. import figures as sweep_figures
from ..figures import FigureError
from ..linearity import LinearityError, worst_code
from ..render import render, write_atomic
from ..sizing import CHANGE_STEP_V
from ..spice import SpiceError, read_raw
from . import BenchError, divider
from .divider import CODE_OFFSET, SWEEP_VECTORS, Polarity, sweep_axis, sweep_grid
from .linearity import environment

TEMPLATE = "bench_compliance.spice.j2"
RAW = "compliance.raw"
# the deck gathers each code's sweep into these vectors, whose names can hold no brackets
GATHERED = {"out_v": "v(out)", "code_v": "v(code)", "iin_v": "v(iin)", "out_a": "i(vout)", "iin_a": "i(viin)",
            "vdd_a": "i(vvdd)"}
# OUT from the block's rail, swept down from the reference point
WINDOW_V = (1.0, 0.5)
# signoff's log of the run, and ngspice's note in it once gmin and source stepping have failed
LOG = "run.log"
FALLBACK = "Transient op started"


def coarse_axis(polarity):
    return sweep_axis(*(polarity.volts(volts) for volts in WINDOW_V), CHANGE_STEP_V)


def sweep_text(axis):
    """A sweep along axis as the deck writes it."""
    return {"start": f"{axis[0]:g}", "stop": f"{axis[-1]:g}", "step": f"{axis[1] - axis[0]:g}",
            "points": axis.size}


def block_context(sizing, command):
    """What the circuit around the block takes: DUMP in the middle, OUT at the reference point."""
    return dict(divider.block_context(sizing, command, WINDOW_V[0]), offset=CODE_OFFSET, vectors=SWEEP_VECTORS,
                gathered=GATHERED)


def deck_name(sizing):
    return f"{sizing['design']['name']}_compliance.spice"


def deck(sizing, command):
    polarity = Polarity(sizing["design"]["polarity"], sizing["design"]["vdd"])
    return render(TEMPLATE, **block_context(sizing, command), coarse=sweep_text(coarse_axis(polarity)), raw=RAW)


def write_deck(sizing, folder, command):
    path = Path(folder) / deck_name(sizing)
    write_atomic(path, deck(sizing, command))
    return path

# post script

def check_log(folder):
    """Fail where ngspice fell back to a transient op, which has left a code 0.56 LSB off for eight points
    without a sign of it in the sweep."""
    path = Path(folder) / LOG
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"signoff's log {path} cannot be read ({error.strerror}), so the run cannot be checked "
                         "for ngspice's fallbacks") from None
    if FALLBACK in text:
        raise BenchError(f"ngspice fell back to a transient op in {path}, which can leave a point off by more "
                         "than the limit, so the run gives no figures")


def coarse_sweep(folder, sizing, polarity):
    """The sweep of OUT at every code, after checking that it holds the grid that the deck was written with."""
    design = sizing["design"]
    try:
        gathered = read_raw("compliance", Path(folder) / RAW)
    except SpiceError as error:
        raise BenchError(str(error)) from None
    data = {vector: gathered[name] for name, vector in GATHERED.items() if name in gathered}
    axis = coarse_axis(Polarity(design["polarity"], design["vdd"]))
    return sweep_grid("compliance", data, np.arange(2 ** design["bits"]), axis, polarity)


def spreads(sweep):
    """Spread of I_OUT over the sweep at each code, in LSB at its first point (OUT = 1 V from the rail)."""
    try:
        return sweep_figures.spreads(f"run {sweep.name}", sweep.codes, sweep.out_volts, sweep.out_current,
                                     (sweep.out_volts[0], sweep.out_volts[-1]))
    except (FigureError, LinearityError) as error:
        raise BenchError(str(error)) from None


def figures(sizing, environ=None):
    """The lines "name = number" that the post script prints after one run."""
    folder, _, vdd = environment(os.environ if environ is None else environ)
    check_log(folder)
    sweep = coarse_sweep(folder, sizing, Polarity(sizing["design"]["polarity"], vdd))
    code_spreads = spreads(sweep)
    code, change = worst_code(sweep.codes, code_spreads)
    return [f"change_lsb = {change:.6g}", f"change_code = {code}", f"change63_lsb = {code_spreads[-1]:.6g}"]
