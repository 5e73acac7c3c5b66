"""Bias bench of the whole divider for signoff: operating points at both end codes, and its post script."""

import os
from pathlib import Path

import numpy as np

from ..bias import LINE_NAMES, BiasError, predictions
from ..netlist import polarity as rails
from ..render import render, write_atomic
from ..spice import SpiceError, read_raw
from . import BenchError
from .divider import block_context
from .linearity import LEAD_IN_OFFSET, environment

TEMPLATE = "bench_operating.spice.j2"
RAW = "bias.raw"
CODE_VECTOR = "v(code)"
SUPPLY_VECTOR = "i(vvdd)"
CODE_TOLERANCE = 1e-6


def end_codes(sizing):
    return (0, 2 ** sizing["design"]["bits"] - 1)


def line_vectors():
    """The bias lines bottom up (5, 4, 3, 2, 1, 0, c), as the top cell names them."""
    return [f"v(xdut.vb{name})" for name in LINE_NAMES]


def mirror_devices(sizing):
    """The generator's reference diode and mirror branches, the devices that carry its current from the rail."""
    own = rails(sizing)
    return [f"n.xdut.xbias.x{own.mirror.lower()}{name}.n{own.opposite_model}" for name in ("r", *LINE_NAMES)]


def deck_name(sizing):
    return f"{sizing['design']['name']}_bias.spice"


def deck(sizing, command, currents=False):
    """The deck; with currents, it also writes the drain current of every device in mirror_devices()."""
    saved = [f"@{device}[ids]" for device in mirror_devices(sizing)] if currents else []
    return render(TEMPLATE, **block_context(sizing, command), offset=LEAD_IN_OFFSET, codes=end_codes(sizing),
                  raw=RAW, saved=saved, vectors=[CODE_VECTOR, SUPPLY_VECTOR, *line_vectors(), *saved])


def write_deck(sizing, folder, command):
    path = Path(folder) / deck_name(sizing)
    write_atomic(path, deck(sizing, command))
    return path

# post script

def operating_points(folder, codes):
    """(current into the VDD pin, line voltages [code, line]) at each of codes, from one run's rawfile."""
    try:
        data = read_raw("bias", Path(folder) / RAW)
    except SpiceError as error:
        raise BenchError(str(error)) from None
    wanted = [CODE_VECTOR, SUPPLY_VECTOR, *line_vectors()]
    missing = [name for name in wanted if name not in data]
    if missing:
        raise BenchError(f"the bias run lacks {', '.join(missing)}")
    found = data[CODE_VECTOR]
    if found.size != len(codes) or np.max(np.abs(found - np.asarray(codes))) > CODE_TOLERANCE:
        listing = ", ".join(f"{code:g}" for code in found)
        raise BenchError(f"the bias run holds codes {listing or 'none'}, not {' and '.join(map(str, codes))}")
    supply = data[SUPPLY_VECTOR]
    if np.any(supply <= 0):
        raise BenchError(f"the block draws {np.min(supply) * 1e6:.4g} uA from VDD at code "
                         f"{codes[int(np.argmin(supply))]}, where a bias generator draws a current")
    return supply, np.column_stack([data[name] for name in line_vectors()])


def sample(environ):
    """The mismatch sample of the run, or None where it ran on the nominal models.

    signoff sets SIGNOFF_SEED to the sample number, 1 or more, and leaves it empty at a
    nominal run.
    """
    if "SIGNOFF_SEED" not in environ:
        raise BenchError("the post script runs under signoff, and SIGNOFF_SEED is not set")
    text = environ["SIGNOFF_SEED"].strip()
    if not text:
        return None
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"SIGNOFF_SEED {environ['SIGNOFF_SEED']!r} is not a sample number")
    return int(text)


def predicted_lines(sizing, corner):
    try:
        found = predictions(sizing)
    except BiasError as error:
        raise BenchError(str(error)) from None
    if corner not in found:
        raise BenchError(f"the sizing file has no [[bias_corner]] prediction for {corner}; it predicts "
                         f"{', '.join(found)}")
    return np.array(found[corner]["line"])


def largest_error(simulated, predicted):
    """(line index, code index, simulated less predicted) of the largest magnitude; the first on a tie."""
    errors = simulated - predicted[None, :]
    code, line = np.unravel_index(np.argmax(np.abs(errors)), errors.shape)
    return int(line), int(code), float(errors[code, line])


def figures(sizing, environ=None):
    """The lines "name = number" that the post script prints after one run."""
    environ = os.environ if environ is None else environ
    folder, corner, vdd = environment(environ)
    seed = sample(environ)
    design = sizing["design"]
    # The reference of a PMOS divider flows out at VSS, which the block bench grounds without an ammeter.
    if design["polarity"] != "n":
        raise BenchError("the bias bench reads the generator's current at the VDD pin, which carries the "
                         "reference in an NMOS divider only")
    codes = end_codes(sizing)
    supply, lines = operating_points(folder, codes)
    printed = [f"ibias_ua = {np.max(supply) * 1e6:.6g}"]

    # The predictions are for the nominal models at the design's supply. A mismatch sample moves the
    # lines away from them, and no row judges the difference there, so it is not printed.
    if seed is None and abs(vdd - design["vdd"]) < 1e-9:
        line, code, error = largest_error(lines, predicted_lines(sizing, corner))
        printed += [f"vb_error_mv = {abs(error) * 1e3:.6g}", f"vb_error_line = {line}",
                    f"vb_error_code = {codes[code]}"]
    return printed
