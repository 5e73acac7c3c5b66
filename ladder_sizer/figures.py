"""Figures of the divider's sweeps and waveforms, on plain arrays."""

import math

import numpy as np

from . import LadderError
# headroom takes dnl and inl from here
from .linearity import check_codes, dnl, inl, lsb_current, worst_code

GRID_TOLERANCE_V = 1e-6


class FigureError(LadderError):
    pass


def checked(name, label, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise FigureError(f"{name}: {label} is empty")
    if not np.all(np.isfinite(values)):
        raise FigureError(f"{name}: {label} holds a NaN or infinite value")
    return values


def window_mask(name, out_volts, window):
    """The OUT points inside window, which must hold a point on each end."""
    out_volts = checked(name, "the OUT axis", out_volts)
    low, high = min(window), max(window)
    for end in (low, high):
        if np.min(np.abs(out_volts - end)) > GRID_TOLERANCE_V:
            raise FigureError(f"{name}: the sweep has no point at OUT = {end:g} V")
    return (out_volts >= low - GRID_TOLERANCE_V) & (out_volts <= high + GRID_TOLERANCE_V)


def point_index(name, out_volts, volts):
    out_volts = checked(name, "the OUT axis", out_volts)
    index = int(np.argmin(np.abs(out_volts - volts)))
    if abs(out_volts[index] - volts) > GRID_TOLERANCE_V:
        raise FigureError(f"{name}: the sweep has no point at OUT = {volts:g} V")
    return index


def grid_mask(name, out_volts, window, step):
    """The OUT points inside window that lie on a grid of step from its low end, which must all be there."""
    keep = window_mask(name, out_volts, window)
    low, high = min(window), max(window)
    offsets = (np.asarray(out_volts, dtype=float) - low) / step
    on = keep & (np.abs(offsets - np.round(offsets)) * step <= GRID_TOLERANCE_V)
    wanted = round((high - low) / step) + 1
    if np.count_nonzero(on) != wanted:
        raise FigureError(f"{name}: the sweep holds {np.count_nonzero(on)} of the {wanted} points of the "
                            f"{step * 1000:g} mV grid from {low:g} to {high:g} V")
    return on


def spreads(name, codes, out_volts, currents, window, step=None):
    """Spread of I_OUT over the OUT window for each code, in LSB at the first OUT point.

    currents is indexed [code, OUT], with OUT in sweep order from the reference point. With
    step, only the points on that grid count.
    """
    codes, currents = check_codes(name, codes, currents)
    if currents.ndim != 2 or currents.shape[1] != np.size(out_volts):
        raise FigureError(f"{name}: I_OUT is not a grid of {codes.size} codes by {np.size(out_volts)} "
                            "OUT points")
    if step is None:
        keep = window_mask(name, out_volts, window)
    else:
        keep = grid_mask(name, out_volts, window, step)
    unit = lsb_current(name, codes, currents[:, 0])
    return np.ptp(currents[:, keep], axis=1) / unit


def change_lsb(name, codes, out_volts, currents, window, step=None):
    """(code, spread) of the code whose I_OUT spreads most over the OUT window, in LSB."""
    return worst_code(codes, spreads(name, codes, out_volts, currents, window, step))


def compliance(name, codes, out_volts, currents, limit):
    """The OUT voltage, furthest from the sweep's first point, down to which no code has moved
    by more than limit LSB from its value there. Returns (volts, whole): whole is True when the
    entire sweep stays within the limit, so the true figure lies beyond the sweep."""
    codes, currents = check_codes(name, codes, currents)
    out_volts = checked(name, "the OUT axis", out_volts)
    if currents.ndim != 2 or currents.shape[1] != out_volts.size or out_volts.size < 2:
        raise FigureError(f"{name}: I_OUT is not a grid of {codes.size} codes by {out_volts.size} "
                            "OUT points")
    step = lsb_current(name, codes, currents[:, 0])
    moved = np.max(np.abs(currents - currents[:, :1]), axis=0) / step
    over = np.nonzero(moved > limit)[0]
    if not over.size:
        return float(out_volts[-1]), True
    return float(out_volts[over[0] - 1]), False


def prediction_error_pct(simulated, predicted):
    if not predicted > 0:
        raise FigureError(f"a predicted compliance voltage of {predicted!r} V cannot be compared")
    return 100.0 * (simulated - predicted) / predicted


def mirror_share(name, volts, current, at, reference):
    """(current at at, its share of the current at reference) of the feeding mirror's output,
    on a voltage axis that rises from the rail."""
    volts = checked(name, "the mirror's voltage axis", volts)
    current = checked(name, "the mirror's current", current)
    if volts.size != current.size or volts.size < 2:
        raise FigureError(f"{name}: the mirror sweep has {volts.size} voltages and {current.size} currents")
    if np.any(np.diff(volts) <= 0):
        raise FigureError(f"{name}: the mirror sweep's voltages must rise")
    for point in (at, reference):
        if not volts[0] <= point <= volts[-1]:
            raise FigureError(f"{name}: the mirror sweep covers {volts[0]:g} to {volts[-1]:g} V, "
                                f"not {point:g} V")
    there, base = np.interp(at, volts, current), np.interp(reference, volts, current)
    if not base > 0:
        raise FigureError(f"{name}: the mirror carries no current at {reference:g} V")
    return float(there), float(there / base)


def settle_time(name, times, current, edge, end, band, settled_by):
    """Time after edge at which current last leaves a band around its value at end.

    The crossing is interpolated between the two samples on either side of it. A step that
    leaves the band later than settled_by of the way from edge to end gives math.inf, since
    its value at end may still be moving and only its lateness is known.
    """
    times = checked(name, "the time axis", times)
    current = checked(name, "the current", current)
    if times.size != current.size:
        raise FigureError(f"{name}: the waveform has {times.size} times and {current.size} currents")
    if np.any(np.diff(times) < 0):
        raise FigureError(f"{name}: the time axis runs backwards")
    if not band > 0:
        raise FigureError(f"{name}: the band must be positive")
    if times[0] > edge or times[-1] < end * (1 - 1e-9):
        raise FigureError(f"{name}: the waveform covers {times[0]:.4g} to {times[-1]:.4g} s, "
                            f"not the step from {edge:.4g} to {end:.4g} s")
    inside = np.nonzero((times >= edge) & (times <= end * (1 + 1e-9)))[0]
    if inside.size < 3:
        raise FigureError(f"{name}: the step from {edge:.4g} s holds {inside.size} samples")
    segment_t, segment_i = times[inside], current[inside]
    final = segment_i[-1]
    outside = np.nonzero(np.abs(segment_i - final) > band)[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    before, after = segment_i[last], segment_i[last + 1]
    target = final + band * np.sign(before - final)
    share = (target - before) / (after - before)
    settle = float(segment_t[last] + share * (segment_t[last + 1] - segment_t[last]) - edge)
    if settle > settled_by * (end - edge):
        return math.inf
    return settle
