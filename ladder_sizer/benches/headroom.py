"""Headroom bench of the whole divider for signoff: the compliance voltage against the sizing's prediction."""

import os
from pathlib import Path

import numpy as np

from .. import figures as sweep_figures
from ..figures import GRID_TOLERANCE_V, FigureError
from ..headroom import HeadroomError, predictions
from ..linearity import LinearityError
from ..render import render, write_atomic
from ..sizing import SUPPLY_TOLERANCE_V
from ..spice import SpiceError, read_raw
from . import BenchError
from .compliance import RAW, block_context, check_log, coarse_axis, coarse_sweep, sweep_text
from .divider import SWEEP_STEP_V, SWEEP_V, Polarity, checked, sweep_axis, sweep_grid
from .linearity import environment

TEMPLATE = "bench_headroom.spice.j2"
# besides codes 0 and full scale, which are always swept finely
WORST_COUNT = 3
# a code has left compliance once it moves by more than this from its value at the top of the sweep
MOVE_LSB = 0.5


def deck_name(sizing):
    return f"{sizing['design']['name']}_headroom.spice"


def fine_axis(polarity):
    return sweep_axis(*(polarity.volts(volts) for volts in SWEEP_V), SWEEP_STEP_V)


def fine_files(full):
    """(code as the deck sets it, rawfile) of each fine sweep, in the deck's order."""
    worst = [(f"$worst{slot}", f"fine_worst{slot}.raw") for slot in range(1, WORST_COUNT + 1)]
    return [(0, "fine_0.raw")] + worst + [(full, f"fine_{full}.raw")]


def deck(sizing, command):
    design = sizing["design"]
    polarity = Polarity(design["polarity"], design["vdd"])
    full = 2 ** design["bits"] - 1
    fine = {**sweep_text(fine_axis(polarity)), "step_mv": f"{SWEEP_STEP_V * 1000:g}"}
    files = [{"code": code, "raw": raw} for code, raw in fine_files(full)]
    return render(TEMPLATE, **block_context(sizing, command), coarse=sweep_text(coarse_axis(polarity)), raw=RAW,
                  fine=fine, fine_sweeps=files, worst=files[1:-1])


def write_deck(sizing, folder, command):
    path = Path(folder) / deck_name(sizing)
    write_atomic(path, deck(sizing, command))
    return path

# post script

def worst_codes(sweep, count=WORST_COUNT):
    """The codes between 0 and full scale whose I_OUT spreads most over the sweep, the lower code first in a
    tie, as the deck picks them: on the spread in A, so that both compare the same numbers."""
    spread = np.ptp(sweep.out_current, axis=1)
    codes = [int(code) for code in sweep.codes[1:-1]]
    rows = {int(code): row for row, code in enumerate(sweep.codes)}
    return sorted(codes, key=lambda code: (-spread[rows[code]], code))[:count]


def swept_code(name, data):
    """The one whole code at which a fine sweep ran."""
    if "v(code)" not in data:
        raise BenchError(f"run {name}: the sweep lacks v(code)")
    values = checked(f"run {name}", "v(code)", data["v(code)"])
    code = float(np.rint(values[0]))
    if np.max(np.abs(values - code)) > GRID_TOLERANCE_V:
        raise BenchError(f"run {name}: the sweep does not hold one whole code (v(code) runs from "
                         f"{np.min(values):.9g} to {np.max(values):.9g})")
    return int(code)


def fine_sweeps(folder, sizing, polarity, expected):
    """The fine sweeps in code order, after checking that the deck chose the expected worst codes."""
    design = sizing["design"]
    full = 2 ** design["bits"] - 1
    axis = fine_axis(Polarity(design["polarity"], design["vdd"]))
    sweeps, chosen = [], []
    for code, raw in fine_files(full):
        name = Path(raw).stem
        try:
            data = read_raw(name, Path(folder) / raw)
        except SpiceError as error:
            raise BenchError(str(error)) from None
        if isinstance(code, str):
            code = swept_code(name, data)
            chosen.append(code)
        sweeps.append(sweep_grid(name, data, [code], axis, polarity))
    if chosen != list(expected):
        raise BenchError(f"the deck swept codes {', '.join(map(str, chosen))} as the worst, and the worst of "
                         f"the compliance sweep are {', '.join(map(str, expected))}")
    return sorted(sweeps, key=lambda sweep: sweep.codes[0])


def compliance_v(sweeps):
    """OUT, as swept, down to which no code of the fine sweeps has moved by more than MOVE_LSB."""
    codes = np.array([sweep.codes[0] for sweep in sweeps])
    currents = np.vstack([sweep.out_current for sweep in sweeps])
    try:
        volts, whole = sweep_figures.compliance("the fine sweeps", codes, sweeps[0].out_volts, currents, MOVE_LSB)
    except (FigureError, LinearityError) as error:
        raise BenchError(str(error)) from None
    if whole:
        raise BenchError(f"no code moves by more than {MOVE_LSB:g} LSB down to OUT = {sweeps[0].out_volts[-1]:g} V, "
                         "so the compliance voltage lies beyond the fine sweeps")
    return volts


def predicted_v(sizing, corner):
    try:
        entries = predictions(sizing, "the sizing file", allow_missing=True)
    except HeadroomError as error:
        raise BenchError(str(error)) from None
    if corner not in entries:
        raise BenchError(f"the sizing file has no [[prediction]] for {corner}, so there is no compliance voltage "
                         "to compare with")
    return entries[corner].compliance_v


def figures(sizing, environ=None):
    """The lines "name = number" that the post script prints after one run."""
    environ = os.environ if environ is None else environ
    folder, corner, vdd = environment(environ)
    check_log(folder)
    design = sizing["design"]
    polarity = Polarity(design["polarity"], vdd)
    coarse = coarse_sweep(folder, sizing, polarity)
    sweeps = fine_sweeps(folder, sizing, polarity, worst_codes(coarse))
    simulated = polarity.from_rail(compliance_v(sweeps))
    lines = [f"vmin_v = {simulated:.6g}"]

    # the sizing predicts the compliance voltage at its own supply with DUMP in the middle
    if abs(vdd - design["vdd"]) <= SUPPLY_TOLERANCE_V and "SIGNOFF_VDUMP" not in environ:
        predicted = predicted_v(sizing, corner)
        try:
            error = abs(sweep_figures.prediction_error_pct(simulated, predicted))
        except FigureError as failure:
            raise BenchError(str(failure)) from None
        lines += [f"vmin_predicted_v = {predicted:.6g}", f"vmin_error_pct = {error:.6g}"]
    return lines
