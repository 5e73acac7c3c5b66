"""Headroom of the whole divider on its schematic: output compliance, linearity at the ends and settling."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import LadderError, kit, sizingfile
from .bias import Device
from .cellbench import load_corners
from .linearity import worst_code
from .sizing import CHANGE_BUDGET_LSB, CHANGE_STEP_V
from .render import render, rst_table, write_atomic
from .spice import MARKER, Run, SpiceError, execute_all
from .tables import thermal_voltage

PORTS = ("IIN", "OUT", "DUMP", "IREF", "D5", "D4", "D3", "D2", "D1", "D0", "VDD", "VSS")
CORNERS = ("ss_85", "tt_85", "ss_0", "ff_85")
SETTLE_CORNERS = CORNERS
MAX_JOBS = 2

# Voltages of the NMOS block, from VSS. The PMOS twin takes each one from VDD instead.
SWEEP_V = (1.0, 0.2)
SWEEP_STEP_V = 0.005
# Start the sweep one step early and drop that point. The first point after each code step is
# solved from the last code's far end, and ngspice has left it 0.7 LSB off there.
LEAD_IN_STEPS = 1
WINDOW_V = (0.5, 1.0)
LINEARITY_OUT_V = (0.5, 0.75, 1.0)
DUMP_LOW_V = 0.5
# OUT and DUMP of the sizing's predictions, and DUMP of the transient
MIDDLE_V = 0.75
GRID_TOLERANCE_V = 1e-6

MOVE_LSB = 0.5
BAND_LSB = 0.5
IREF_A = 1e-6
CODE_OFFSET = 0.25
SATURATION_UT = 3.0


@dataclass(frozen=True)
class Mirror:
    """A 1:1 mirror: diode and output are both device."""
    model: str
    device: Device


FEED = {"n": Mirror("sg13_lv_nmos", Device(10.0, 40, 10.0)),
        "p": Mirror("sg13_lv_pmos", Device(10.0, 40, 10.0))}
FEEDS = ("mirror", "ideal")
MIRROR_SWEEP_V = (0.05, 0.4)
MIRROR_STEP_V = 0.001
MIRROR_REFERENCE_V = 0.3
READER = {"n": ("sg13_lv_pmos", Device(10.0, 1, 1.0)), "p": ("sg13_lv_nmos", Device(2.0, 1, 1.0))}
READ_CAP_F = 0.5e-12
RISE_S = 1e-9
MAX_STEP_S = 2e-9
FIRST_EDGE_S = 0.1e-6
SEGMENT_S = 10e-6
# a step must settle within this share of its segment, so that the rest shows it staying
SETTLED_BY = 0.5

# budgets on the schematic; change_lsb takes half of the 0.5 LSB compliance limit
LINEARITY_BUDGET_LSB = 0.5
SETTLE_BUDGET_S = 2e-6
SETTLE_AIM_S = 1.4e-6
PREDICTION_BUDGET_PCT = 15.0


class HeadroomError(LadderError):
    pass


@dataclass(frozen=True)
class Polarity:
    """Where the block's voltages are counted from: VSS for n, VDD for p."""
    name: str
    vdd: float

    def volts(self, from_rail):
        return from_rail if self.name == "n" else self.vdd - from_rail

    def from_rail(self, volts):
        return volts if self.name == "n" else self.vdd - volts

    @property
    def sign(self):
        """The sign that turns the OUT source's current into the block's output current."""
        return -1.0 if self.name == "n" else 1.0

    @property
    def dump_points(self):
        """DUMP at its low end, at the predictions' point and at its high end."""
        return (self.volts(DUMP_LOW_V), self.volts(MIDDLE_V), self.volts(self.vdd))


# figures, on plain arrays

def checked(name, label, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise HeadroomError(f"{name}: {label} is empty")
    if not np.all(np.isfinite(values)):
        raise HeadroomError(f"{name}: {label} holds a NaN or infinite value")
    return values


def check_codes(name, codes, currents):
    codes = checked(name, "the code axis", codes)
    currents = checked(name, "I_OUT", currents)
    if codes.size < 2 or codes[0] != 0 or np.any(np.diff(codes) <= 0):
        raise HeadroomError(f"{name}: the codes must rise from 0 and hold two at least")
    if currents.shape[0] != codes.size:
        raise HeadroomError(f"{name}: I_OUT holds {currents.shape[0]} codes, the code axis {codes.size}")
    return codes, currents


def lsb_current(name, codes, currents):
    """(I_OUT(last) - I_OUT(0)) / last code, at one OUT voltage."""
    codes, currents = check_codes(name, codes, currents)
    step = (currents[-1] - currents[0]) / codes[-1]
    if not step > 0:
        raise HeadroomError(f"{name}: I_OUT does not rise from code 0 to code {codes[-1]:.0f}, "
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


def window_mask(name, out_volts, window):
    """The OUT points inside window, which must hold a point on each end."""
    out_volts = checked(name, "the OUT axis", out_volts)
    low, high = min(window), max(window)
    for end in (low, high):
        if np.min(np.abs(out_volts - end)) > GRID_TOLERANCE_V:
            raise HeadroomError(f"{name}: the sweep has no point at OUT = {end:g} V")
    return (out_volts >= low - GRID_TOLERANCE_V) & (out_volts <= high + GRID_TOLERANCE_V)


def point_index(name, out_volts, volts):
    out_volts = checked(name, "the OUT axis", out_volts)
    index = int(np.argmin(np.abs(out_volts - volts)))
    if abs(out_volts[index] - volts) > GRID_TOLERANCE_V:
        raise HeadroomError(f"{name}: the sweep has no point at OUT = {volts:g} V")
    return index


def grid_mask(name, out_volts, window, step):
    """The OUT points inside window that lie on a grid of step from its low end, which must all be there."""
    keep = window_mask(name, out_volts, window)
    low, high = min(window), max(window)
    offsets = (np.asarray(out_volts, dtype=float) - low) / step
    on = keep & (np.abs(offsets - np.round(offsets)) * step <= GRID_TOLERANCE_V)
    wanted = round((high - low) / step) + 1
    if np.count_nonzero(on) != wanted:
        raise HeadroomError(f"{name}: the sweep holds {np.count_nonzero(on)} of the {wanted} points of the "
                            f"{step * 1000:g} mV grid from {low:g} to {high:g} V")
    return on


def spreads(name, codes, out_volts, currents, window, step=None):
    """Spread of I_OUT over the OUT window for each code, in LSB at the first OUT point.

    currents is indexed [code, OUT], with OUT in sweep order from the reference point. With
    step, only the points on that grid count.
    """
    codes, currents = check_codes(name, codes, currents)
    if currents.ndim != 2 or currents.shape[1] != np.size(out_volts):
        raise HeadroomError(f"{name}: I_OUT is not a grid of {codes.size} codes by {np.size(out_volts)} "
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


def compliance(name, codes, out_volts, currents, limit=MOVE_LSB):
    """The OUT voltage, furthest from the sweep's first point, down to which no code has moved
    by more than limit LSB from its value there. Returns (volts, whole): whole is True when the
    entire sweep stays within the limit, so the true figure lies beyond the sweep."""
    codes, currents = check_codes(name, codes, currents)
    out_volts = checked(name, "the OUT axis", out_volts)
    if currents.ndim != 2 or currents.shape[1] != out_volts.size or out_volts.size < 2:
        raise HeadroomError(f"{name}: I_OUT is not a grid of {codes.size} codes by {out_volts.size} "
                            "OUT points")
    step = lsb_current(name, codes, currents[:, 0])
    moved = np.max(np.abs(currents - currents[:, :1]), axis=0) / step
    over = np.nonzero(moved > limit)[0]
    if not over.size:
        return float(out_volts[-1]), True
    return float(out_volts[over[0] - 1]), False


def prediction_error_pct(simulated, predicted):
    if not predicted > 0:
        raise HeadroomError(f"a predicted compliance voltage of {predicted!r} V cannot be compared")
    return 100.0 * (simulated - predicted) / predicted


def mirror_share(name, volts, current, at, reference=MIRROR_REFERENCE_V):
    """(current at at, its share of the current at reference) of the feeding mirror's output,
    on a voltage axis that rises from the rail."""
    volts = checked(name, "the mirror's voltage axis", volts)
    current = checked(name, "the mirror's current", current)
    if volts.size != current.size or volts.size < 2:
        raise HeadroomError(f"{name}: the mirror sweep has {volts.size} voltages and {current.size} currents")
    if np.any(np.diff(volts) <= 0):
        raise HeadroomError(f"{name}: the mirror sweep's voltages must rise")
    for point in (at, reference):
        if not volts[0] <= point <= volts[-1]:
            raise HeadroomError(f"{name}: the mirror sweep covers {volts[0]:g} to {volts[-1]:g} V, "
                                f"not {point:g} V")
    there, base = np.interp(at, volts, current), np.interp(reference, volts, current)
    if not base > 0:
        raise HeadroomError(f"{name}: the mirror carries no current at {reference:g} V")
    return float(there), float(there / base)


def settle_time(name, times, current, edge, end, band, settled_by=SETTLED_BY):
    """Time after edge at which current last leaves a band around its value at end.

    The crossing is interpolated between the two samples on either side of it. A step that
    leaves the band later than settled_by of the way from edge to end gives math.inf, since
    its value at end may still be moving and only its lateness is known.
    """
    times = checked(name, "the time axis", times)
    current = checked(name, "the current", current)
    if times.size != current.size:
        raise HeadroomError(f"{name}: the waveform has {times.size} times and {current.size} currents")
    if np.any(np.diff(times) < 0):
        raise HeadroomError(f"{name}: the time axis runs backwards")
    if not band > 0:
        raise HeadroomError(f"{name}: the band must be positive")
    if times[0] > edge or times[-1] < end * (1 - 1e-9):
        raise HeadroomError(f"{name}: the waveform covers {times[0]:.4g} to {times[-1]:.4g} s, "
                            f"not the step from {edge:.4g} to {end:.4g} s")
    inside = np.nonzero((times >= edge) & (times <= end * (1 + 1e-9)))[0]
    if inside.size < 3:
        raise HeadroomError(f"{name}: the step from {edge:.4g} s holds {inside.size} samples")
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


# sweeps and waveforms from ngspice

SWEEP_VECTORS = ("v(out)", "v(code)", "v(iin)", "i(vout)", "i(viin)", "i(vvdd)")
TRAN_VECTORS = ("time", "v(out)", "i(vout)", "i(vmir)")
MIRROR_VECTORS = ("v(fed)", "i(vfed)")


def sweep_axis(start, stop, step=SWEEP_STEP_V):
    count = round(abs(stop - start) / step) + 1
    return start + np.sign(stop - start) * step * np.arange(count)


@dataclass
class Sweep:
    """One DC sweep as magnitudes from the block's own side, indexed [code, OUT]."""
    name: str
    codes: np.ndarray
    out_volts: np.ndarray
    out_current: np.ndarray
    in_current: np.ndarray
    in_volts: np.ndarray
    vdd_current: np.ndarray

    def dropped(self, count):
        """The sweep without its first count OUT points."""
        return Sweep(self.name, self.codes, self.out_volts[count:], self.out_current[:, count:],
                     self.in_current[:, count:], self.in_volts[:, count:], self.vdd_current[:, count:])


def sweep_grid(name, data, codes, out_volts, polarity):
    """The sweep as a Sweep, after checking that it holds exactly the grid of OUT inner and code outer."""
    codes, out_volts = np.asarray(codes, dtype=float), np.asarray(out_volts, dtype=float)
    missing = [vector for vector in SWEEP_VECTORS if vector not in data]
    if missing:
        raise HeadroomError(f"run {name}: the sweep lacks {', '.join(missing)}")
    shape = (codes.size, out_volts.size)
    arrays = {}
    for vector in SWEEP_VECTORS:
        values = checked(f"run {name}", vector, data[vector])
        if values.size != codes.size * out_volts.size:
            raise HeadroomError(f"run {name}: {vector} holds {values.size} points, not the "
                                f"{codes.size} codes x {out_volts.size} OUT points of the sweep")
        arrays[vector] = values.reshape(shape)
    if (np.max(np.abs(arrays["v(out)"] - out_volts[None, :])) > GRID_TOLERANCE_V
            or np.max(np.abs(arrays["v(code)"] - codes[:, None])) > GRID_TOLERANCE_V):
        raise HeadroomError(f"run {name}: the sweep's points are not in the expected order (OUT inner from "
                            f"{out_volts[0]:g} to {out_volts[-1]:g} V, code outer from {codes[0]:g} to "
                            f"{codes[-1]:g})")
    return Sweep(name, codes, out_volts, polarity.sign * arrays["i(vout)"], arrays["i(viin)"],
                 arrays["v(iin)"], arrays["i(vvdd)"])


def mirror_curve(name, data, polarity):
    """The feeding mirror's output current against its voltage from the rail, checked against the sweep."""
    missing = [vector for vector in MIRROR_VECTORS if vector not in data]
    if missing:
        raise HeadroomError(f"run {name}: the mirror sweep lacks {', '.join(missing)}")
    volts = polarity.from_rail(checked(f"run {name}", "v(fed)", data["v(fed)"]))
    current = -checked(f"run {name}", "i(vfed)", data["i(vfed)"])
    axis = sweep_axis(*MIRROR_SWEEP_V, MIRROR_STEP_V)
    if volts.size != axis.size or np.max(np.abs(volts - axis)) > GRID_TOLERANCE_V:
        raise HeadroomError(f"run {name}: the mirror sweep does not run from {MIRROR_SWEEP_V[0]:g} to "
                            f"{MIRROR_SWEEP_V[1]:g} V in {MIRROR_STEP_V * 1000:g} mV steps")
    if current.size != volts.size:
        raise HeadroomError(f"run {name}: the mirror sweep has {volts.size} voltages and {current.size} currents")
    return axis, current


@dataclass
class MirrorCheck:
    """The feeding mirror at the lowest input node of a corner, against its current at MIRROR_REFERENCE_V."""
    corner: object
    input_v: float
    current: float
    share: float

    @property
    def input_ut(self):
        return self.input_v / thermal_voltage(self.corner.temp)

    @property
    def weak_share(self):
        """The share that an ideal device in weak inversion would keep, from its 1 - exp(-V_DS / U_T)."""
        reference_ut = MIRROR_REFERENCE_V / thermal_voltage(self.corner.temp)
        return (1.0 - math.exp(-self.input_ut)) / (1.0 - math.exp(-reference_ut))


@dataclass
class Waveform:
    name: str
    time: np.ndarray
    out_current: np.ndarray
    reader_current: np.ndarray
    out_volts: np.ndarray


def waveform(name, data, polarity):
    missing = [vector for vector in TRAN_VECTORS if vector not in data]
    if missing:
        raise HeadroomError(f"run {name}: the waveform lacks {', '.join(missing)}")
    arrays = {vector: checked(f"run {name}", vector, data[vector]) for vector in TRAN_VECTORS}
    sizes = {array.size for array in arrays.values()}
    if len(sizes) != 1:
        raise HeadroomError(f"run {name}: the waveform's vectors differ in length")
    return Waveform(name, arrays["time"], polarity.sign * arrays["i(vout)"], arrays["i(vmir)"],
                    arrays["v(out)"])


def edges():
    return (FIRST_EDGE_S, FIRST_EDGE_S + SEGMENT_S)


def stop_time():
    return FIRST_EDGE_S + 2 * SEGMENT_S


@dataclass
class Settling:
    corner: str
    lsb: float
    rise_s: float
    fall_s: float
    reader_rise_s: float
    reader_fall_s: float
    full_out_v: float
    zero_out_v: float
    feed: str = "mirror"

    @property
    def where(self):
        return self.corner if self.feed == "mirror" else f"{self.corner} with an ideal source at IIN"

    @property
    def worst_s(self):
        return max(self.rise_s, self.fall_s)


def settling(corner, wave, full, feed="mirror"):
    """Settle times of the step up to full and back to 0, at the OUT pin and in the reader."""
    first, second = edges()
    stop = stop_time()
    times = wave.time

    def end_value(current, end):
        index = int(np.nonzero(times <= end * (1 + 1e-9))[0][-1])
        return float(current[index])

    figures = []
    for label, current in (("I_OUT", wave.out_current), ("the reader's current", wave.reader_current)):
        high, low = end_value(current, second), end_value(current, stop)
        step = (high - low) / full
        if not step > 0:
            raise HeadroomError(f"run {wave.name}: {label} is not higher at code {full} than at code 0")
        band = BAND_LSB * step
        figures.append((step,
                        settle_time(f"run {wave.name}, {label}, step up", times, current, first, second, band),
                        settle_time(f"run {wave.name}, {label}, step down", times, current, second, stop, band)))
    (step, rise, fall), (_, reader_rise, reader_fall) = figures
    return Settling(corner, step, rise, fall, reader_rise, reader_fall,
                    end_value(wave.out_volts, second), end_value(wave.out_volts, stop), feed)


# figures of one sweep

@dataclass
class Linearity:
    out_v: float
    dnl: tuple
    inl: tuple


@dataclass
class SweepFigures:
    corner: object
    dump_v: float
    change: tuple
    change_coarse: tuple
    change_full: float
    compliance_v: float
    compliance_whole: bool
    linearity: list
    input_margin_v: float
    input_current: tuple
    gain: float
    input_full_v: float

    def worst(self, key):
        """(OUT, code, value) of the largest DNL or INL over the OUT points; the first point wins a tie."""
        picks = [getattr(entry, key) for entry in self.linearity]
        index, value = worst_code(np.arange(len(picks)), [pick[1] for pick in picks])
        return self.linearity[index].out_v, picks[index][0], value


def sweep_figures(corner, dump_v, sweep, polarity):
    name = f"run {sweep.name}"
    window = tuple(polarity.volts(volts) for volts in WINDOW_V)
    keep = window_mask(name, sweep.out_volts, window)
    codes, currents = sweep.codes, sweep.out_current
    linearity = []
    for volts in LINEARITY_OUT_V:
        index = point_index(name, sweep.out_volts, polarity.volts(volts))
        column = currents[:, index]
        linearity.append(Linearity(float(sweep.out_volts[index]),
                                   worst_code(codes[1:], dnl(name, codes, column)),
                                   worst_code(codes, inl(name, codes, column))))
    code_spreads = spreads(name, codes, sweep.out_volts, currents, window)
    coarse = change_lsb(name, codes, sweep.out_volts, currents, window, CHANGE_STEP_V)
    volts, whole = compliance(name, codes, sweep.out_volts, currents)
    middle = point_index(name, sweep.out_volts, polarity.volts(np.mean(WINDOW_V)))
    return SweepFigures(
        corner, dump_v, worst_code(codes, code_spreads), coarse, float(code_spreads[-1]), volts, whole, linearity,
        float(np.min(polarity.from_rail(sweep.in_volts[:, keep]))),
        (float(np.min(sweep.in_current[:, keep])), float(np.max(sweep.in_current[:, keep]))),
        float(currents[-1, middle] / sweep.in_current[-1, middle]),
        float(polarity.from_rail(sweep.in_volts[-1, middle])))


# inputs

def check_netlist(path, cell):
    """Fail unless path holds the subcircuit cell with the bench's pins in the bench's order."""
    path = Path(path)
    if not path.is_file():
        raise HeadroomError(f"netlist {path} does not exist; the study needs the whole divider's netlist "
                            f"with .subckt {cell}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HeadroomError(f"netlist {path} cannot be read: {error}") from None
    joined = re.sub(r"\n\s*\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise HeadroomError(f"netlist {path} has no .subckt {cell}")
    ports = tuple(word.upper() for word in match.group(1).split() if "=" not in word)
    if ports != PORTS:
        raise HeadroomError(f"netlist {path}: {cell} has pins {' '.join(ports)}, the bench needs "
                            f"{' '.join(PORTS)}")
    return path.resolve()


@dataclass(frozen=True)
class Prediction:
    """The sizing's figures for one corner; compliance_v and input_v (S5) are from the block's rail."""
    compliance_v: float
    change_lsb: float
    change_code: int
    dnl_lsb: float
    dnl_code: int
    inl_lsb: float
    inl_code: int
    input_v: float


def prediction_entry(entry, corner, source, full):
    def number(key, positive=False):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HeadroomError(f"{source}: [[prediction]] for {corner} has no numeric {key}")
        if positive and not value > 0:
            raise HeadroomError(f"{source}: [[prediction]] for {corner} has no positive {key}")
        return float(value)

    def code(key, lowest):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or not lowest <= value <= full:
            raise HeadroomError(f"{source}: [[prediction]] for {corner} has {key} = {value!r}, not a code "
                                f"from {lowest} to {full}")
        return value

    def input_node():
        # node_mv holds S5 to S0 and SC, so one more than the bits
        nodes = entry.get("node_mv")
        count = (full + 1).bit_length()
        if (not isinstance(nodes, list) or len(nodes) != count
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                           and math.isfinite(value) and value > 0 for value in nodes)):
            raise HeadroomError(f"{source}: [[prediction]] for {corner} has no node_mv of {count} positive "
                                "node voltages (S5 first)")
        return nodes[0] / 1000.0

    change = number("change_lsb")
    if change < 0:
        raise HeadroomError(f"{source}: [[prediction]] for {corner} has a negative change_lsb")
    return Prediction(number("compliance_v", positive=True), change, code("change_code", 0),
                      number("dnl_lsb"), code("dnl_code", 1), number("inl_lsb"), code("inl_code", 0),
                      input_node())


def predictions(sizing, source, allow_missing=False):
    """The sizing's predictions by corner."""
    entries = sizing.get("prediction", [])
    if not isinstance(entries, list):
        raise HeadroomError(f"{source}: prediction must be an array of tables ([[prediction]])")
    full = 2 ** sizing["design"]["bits"] - 1
    result = {}
    for number, entry in enumerate(entries, 1):
        corner = entry.get("corner") if isinstance(entry, dict) else None
        if not isinstance(corner, str):
            raise HeadroomError(f"{source}: [[prediction]] {number} names no corner")
        if corner in result:
            raise HeadroomError(f"{source}: [[prediction]] names {corner} twice")
        result[corner] = prediction_entry(entry, corner, source, full)
    missing = [name for name in CORNERS if name not in result]
    if missing and not allow_missing:
        raise HeadroomError(f"{source} has no prediction ([[prediction]] with compliance_v and the "
                            f"linearity figures) for {', '.join(missing)}; the sizing writes them, or pass "
                            "--no-prediction to report without them")
    return result


def study_corners(limits_path, design):
    limits_kit, corners = load_corners(limits_path)
    if limits_kit is not None and limits_kit != design["kit"]:
        raise HeadroomError(f"limits file {limits_path} is for kit {limits_kit!r}, "
                            f"the sizing file for {design['kit']!r}")
    by_name = {corner.name: corner for corner in corners}
    missing = [name for name in CORNERS if name not in by_name]
    if missing:
        raise HeadroomError(f"limits file {limits_path} has no corner {', '.join(missing)}")
    return [by_name[name] for name in CORNERS]


# decks

def context(sizing, corner, netlist, command, dump_v, feed="mirror"):
    design = sizing["design"]
    polarity = design["polarity"]
    reader_model, reader_device = READER[polarity]
    return dict(cell=design["name"], corner=corner, command=command, library=kit.mos_library(design["kit"]),
                netlist=Path(netlist).resolve(), dump=dump_v, polarity=polarity, iin=design["iin_ua"] * 1e-6,
                iref=IREF_A, bits=list(range(design["bits"])), full=2 ** design["bits"] - 1,
                feed=FEED[polarity], ideal_feed=feed == "ideal",
                reader={"model": reader_model, "device": reader_device}, marker=MARKER)


def code_sweep(full, every=1):
    if full % every:
        raise HeadroomError(f"a code step of {every} does not end on code {full}")
    return {"start": 0, "stop": full, "step": every}


def sweep_ends(polarity):
    """First and last OUT voltage of the sweep, lead-in included."""
    start, stop = (polarity.volts(volts) for volts in SWEEP_V)
    return start - np.sign(stop - start) * SWEEP_STEP_V * LEAD_IN_STEPS, stop


def sweep_deck(sizing, corner, netlist, command, dump_v, every=1):
    polarity = Polarity(sizing["design"]["polarity"], corner.vdd)
    start, stop = sweep_ends(polarity)
    full = 2 ** sizing["design"]["bits"] - 1
    return render("bench_divider_dc.spice.j2", **context(sizing, corner, netlist, command, dump_v),
                  offset=CODE_OFFSET, code_sweep=code_sweep(full, every),
                  out_sweep={"start": f"{start:g}", "stop": f"{stop:g}",
                             "step": f"{np.sign(stop - start) * SWEEP_STEP_V:g}"})


def tran_deck(sizing, corner, netlist, command, feed="mirror"):
    if feed not in FEEDS:
        raise HeadroomError(f"there is no feed {feed!r}; the transient knows {', '.join(FEEDS)}")
    polarity = Polarity(sizing["design"]["polarity"], corner.vdd)
    return render("bench_divider_tran.spice.j2",
                  **context(sizing, corner, netlist, command, polarity.volts(MIDDLE_V), feed),
                  cap=READ_CAP_F, edges=edges(), rise=RISE_S, max_step=MAX_STEP_S, stop=stop_time())


def mirror_deck(sizing, corner, command):
    design = sizing["design"]
    start, stop = MIRROR_SWEEP_V
    return render("bench_divider_mirror.spice.j2", cell=design["name"], corner=corner, command=command,
                  library=kit.mos_library(design["kit"]), polarity=design["polarity"],
                  iin=design["iin_ua"] * 1e-6, feed=FEED[design["polarity"]], ideal_feed=False, marker=MARKER,
                  sweep={"start": f"{start:g}", "stop": f"{stop:g}", "step": f"{MIRROR_STEP_V:g}"})


def dump_label(volts):
    return f"dump_{volts:.2f}".replace(".", "v")


def sweep_run(sizing, corner, netlist, build, command, dump_v, every=1):
    name = f"dc_{corner.name}_{dump_label(dump_v)}"
    return Run(name, Path(build) / name, sweep_deck(sizing, corner, netlist, command, dump_v, every),
               (("sweep.raw", ()),))


def tran_run(sizing, corner, netlist, build, command, feed="mirror"):
    name = f"tran_{corner.name}" + ("" if feed == "mirror" else f"_{feed}")
    return Run(name, Path(build) / name, tran_deck(sizing, corner, netlist, command, feed), (("tran.raw", ()),))


def mirror_run(sizing, corner, build, command):
    name = f"mirror_{corner.name}"
    return Run(name, Path(build) / name, mirror_deck(sizing, corner, command), (("mirror.raw", ()),))


def read_sweep(sizing, corner, run, result, every=1):
    polarity = Polarity(sizing["design"]["polarity"], corner.vdd)
    full = 2 ** sizing["design"]["bits"] - 1
    codes = np.arange(0, full + 1, every)
    sweep = sweep_grid(run.name, result["sweep.raw"], codes, sweep_axis(*sweep_ends(polarity)), polarity)
    return sweep.dropped(LEAD_IN_STEPS)


# study

@dataclass
class Study:
    sizing: dict
    netlist: Path
    corners: list
    sweeps: list
    settles: list
    mirrors: list
    predicted: dict
    allow_missing: bool
    times: dict = field(default_factory=dict)
    build: Path = Path("build/headroom")

    @property
    def polarity(self):
        return self.sizing["design"]["polarity"]

    def error_pct(self, figures):
        predicted = self.predicted.get(figures.corner.name)
        if predicted is None:
            return None
        side = Polarity(self.polarity, figures.corner.vdd)
        return prediction_error_pct(side.from_rail(figures.compliance_v), predicted.compliance_v)

    def middle(self, corner):
        """The sweep with DUMP at the predictions' point, or None."""
        volts = Polarity(self.polarity, corner.vdd).volts(MIDDLE_V)
        for figures in self.sweeps:
            if figures.corner.name == corner.name and abs(figures.dump_v - volts) <= GRID_TOLERANCE_V:
                return figures
        return None


def least_input(sweeps, corner):
    """The lowest input node over the corner's sweeps, from the rail."""
    margins = [figures.input_margin_v for figures in sweeps if figures.corner.name == corner.name]
    if not margins:
        raise HeadroomError(f"there is no sweep at {corner.name} to take the input node from")
    return min(margins)


def study(sizing_path, netlist=None, limits=None, build="build/headroom", jobs=MAX_JOBS, command=None,
          allow_missing=False):
    sizing = sizingfile.load(sizing_path)
    design = sizing["design"]
    if command is None:
        command = f"python -m ladder_sizer headroom {Path(sizing_path).as_posix()}"
    predicted = predictions(sizing, str(sizing_path), allow_missing)
    netlist = check_netlist(netlist or Path("cells") / f"{design['name']}.spice", design["name"])
    corners = study_corners(limits or Path("signoff") / f"{design['name']}.limits.toml", design)
    build = Path(build) / design["name"]

    mirror_runs = [mirror_run(sizing, corner, build, command) for corner in corners]
    runs, sweeps_wanted = [], []
    for corner in corners:
        for dump_v in Polarity(design["polarity"], corner.vdd).dump_points:
            run = sweep_run(sizing, corner, netlist, build, command, dump_v)
            runs.append(run)
            sweeps_wanted.append((corner, dump_v, run))
    by_name = {corner.name: corner for corner in corners}
    tran_wanted = [(name, feed) for name in SETTLE_CORNERS for feed in FEEDS]
    tran_runs = [tran_run(sizing, by_name[name], netlist, build, command, feed) for name, feed in tran_wanted]
    outcome = execute_all(mirror_runs + runs + tran_runs, design["kit"], min(jobs or MAX_JOBS, MAX_JOBS), timed=True)

    sweeps = []
    for corner, dump_v, run in sweeps_wanted:
        sweep = read_sweep(sizing, corner, run, outcome[run.name][0])
        sweeps.append(sweep_figures(corner, dump_v, sweep, Polarity(design["polarity"], corner.vdd)))

    mirrors = []
    for corner, run in zip(corners, mirror_runs):
        volts, current = mirror_curve(run.name, outcome[run.name][0]["mirror.raw"],
                                      Polarity(design["polarity"], corner.vdd))
        lowest = least_input(sweeps, corner)
        mirrors.append(MirrorCheck(corner, lowest, *mirror_share(run.name, volts, current, lowest)))

    full = 2 ** design["bits"] - 1
    settles = []
    for (name, feed), run in zip(tran_wanted, tran_runs):
        corner = by_name[name]
        wave = waveform(run.name, outcome[run.name][0]["tran.raw"], Polarity(design["polarity"], corner.vdd))
        settles.append(settling(name, wave, full, feed))
    times = {name: seconds for name, (_, seconds) in outcome.items()}
    return Study(sizing, netlist, corners, sweeps, settles, mirrors, predicted, allow_missing, times, build)


# report

def lsb(value, digits=3):
    return f"{value:+.{digits}f}"


def settle_us(value):
    """A settle time in us, or the bound it lies beyond when the step had not settled."""
    if math.isinf(value):
        return f"> {SETTLED_BY * SEGMENT_S * 1e6:g}"
    return f"{value * 1e6:.3f}"


def misses(result):
    """Plain sentences, one for each figure of a corner that misses its budget."""
    side = {figures.corner.name: Polarity(result.polarity, figures.corner.vdd) for figures in result.sweeps}
    out = []
    for figures in result.sweeps:
        where = f"{figures.corner.name} with DUMP at {figures.dump_v:g} V"
        code, spread = figures.change
        if spread > CHANGE_BUDGET_LSB:
            out.append(f"{where}: I_OUT at code {code} moves by {spread:.3f} LSB as OUT goes over the window, "
                       f"against a budget of {CHANGE_BUDGET_LSB} LSB.")
        for key, label in (("dnl", "DNL"), ("inl", "INL")):
            over = sum(abs(getattr(entry, key)[1]) > LINEARITY_BUDGET_LSB for entry in figures.linearity)
            if over:
                out_v, code, value = figures.worst(key)
                out.append(f"{where}: {label} reaches {lsb(value)} LSB at code {code} with OUT at {out_v:g} V, "
                           f"against a budget of {LINEARITY_BUDGET_LSB} LSB (over it at {over} of "
                           f"{len(figures.linearity)} OUT points).")
        error = result.error_pct(figures)
        if error is not None and abs(error) > PREDICTION_BUDGET_PCT:
            from_rail = side[figures.corner.name].from_rail(figures.compliance_v)
            out.append(f"{where}: the compliance voltage is {from_rail:.3f} V from the rail, {error:+.1f} % off "
                       f"the prediction, outside the band of {PREDICTION_BUDGET_PCT:g} %.")
        limit = SATURATION_UT * thermal_voltage(figures.corner.temp)
        if figures.input_margin_v < limit:
            out.append(f"{where}: the input node comes within {figures.input_margin_v * 1000:.1f} mV of the rail, "
                       f"less than 3 U_T ({limit * 1000:.1f} mV), so the feeding mirror leaves saturation and "
                       "its error is part of this corner's figures.")
    for settle in result.settles:
        for label, value in (("up", settle.rise_s), ("down", settle.fall_s)):
            if math.isinf(value):
                out.append(f"{settle.where}: I_OUT has not settled {SETTLED_BY * SEGMENT_S * 1e6:g} us after "
                           f"the step {label}, against a budget of {SETTLE_BUDGET_S * 1e6:g} us.")
            elif value > SETTLE_BUDGET_S:
                out.append(f"{settle.where}: I_OUT settles {value * 1e6:.3f} us after the step {label}, "
                           f"against a budget of {SETTLE_BUDGET_S * 1e6:g} us.")
    return out


def size(device):
    return f"{device.fingers} x {device.finger_um:g} / {device.l_um:g} um"


def coded(pair, signed=True):
    """A (code, value) pair as the value in LSB with its code in parentheses."""
    code, value = pair
    shown = lsb(value) if signed else f"{value:.3f}"
    return f"{shown} ({code})"


def input_rows(result):
    """The input node and the feeding mirror, a row for each corner."""
    rows = []
    for check in result.mirrors:
        sweeps = [figures for figures in result.sweeps if figures.corner.name == check.corner.name]
        least = min(figures.input_current[0] for figures in sweeps)
        most = max(figures.input_current[1] for figures in sweeps)
        rows.append((check.corner.name, f"{check.input_v * 1000:.1f}", f"{check.input_ut:.2f}",
                     f"{check.share:.4f}", f"{check.weak_share:.4f}", f"{least * 1e6:.3f}", f"{most * 1e6:.3f}",
                     f"{min(figures.gain for figures in sweeps):.5f}"))
    return rows


def input_node_rows(result):
    """Predicted S5 at every corner of the sizing file, beside the simulated input node where it was run."""
    checks = {check.corner.name: check for check in result.mirrors}
    names = list(result.predicted) + [name for name in checks if name not in result.predicted]
    rows = []
    for name in names:
        predicted = result.predicted.get(name)
        row = [name, "none" if predicted is None else f"{predicted.input_v * 1000:.1f}"]
        check = checks.get(name)
        if check is None:
            row += ["not run"] * 4
        else:
            middle = result.middle(check.corner)
            row += ["none" if middle is None else f"{middle.input_full_v * 1000:.1f}",
                    f"{check.input_v * 1000:.1f}", f"{check.input_ut:.2f}", f"{100 * (1 - check.share):.1f}"]
        rows.append(tuple(row))
    return rows


def input_node_span(result):
    """Ranges over the simulated corners for the input node's prose: voltages in mV and U_T, the feeding
    mirror's shortfall in % against its current at MIRROR_REFERENCE_V and against a weak-inversion device,
    I_IN in uA, and the largest distance in mV between the simulated input node at full scale and S5."""
    if not result.mirrors or not result.sweeps:
        raise HeadroomError("no corner's input node was simulated")

    def span(values, scale=1.0):
        values = [scale * value for value in values]
        return min(values), max(values)

    checks = result.mirrors
    offsets = []
    for check in checks:
        predicted, middle = result.predicted.get(check.corner.name), result.middle(check.corner)
        if predicted is not None and middle is not None:
            offsets.append(1000 * abs(middle.input_full_v - predicted.input_v))
    return {"mv": span((check.input_v for check in checks), 1000),
            "offset_mv": max(offsets) if offsets else None,
            "ut": span(check.input_ut for check in checks),
            "short": span((1 - check.share for check in checks), 100),
            "weak_short": span((1 - check.weak_share for check in checks), 100),
            "iin_ua": (1e6 * min(figures.input_current[0] for figures in result.sweeps),
                       1e6 * max(figures.input_current[1] for figures in result.sweeps)),
            "predicted_mv": span((entry.input_v for entry in result.predicted.values()), 1000)
            if result.predicted else None}


def prediction_rows(result):
    """Simulated figures with OUT and DUMP at the predictions' point, against the sizing's."""
    rows = []
    for corner in result.corners:
        figures, predicted = result.middle(corner), result.predicted.get(corner.name)
        if figures is None or predicted is None:
            continue
        middle = [entry for entry in figures.linearity
                  if abs(entry.out_v - figures.dump_v) <= GRID_TOLERANCE_V]
        if not middle:
            raise HeadroomError(f"{corner.name}: there is no linearity point with OUT at DUMP")
        middle = middle[0]
        rows.append((corner.name, coded(figures.change_coarse, signed=False),
                     coded((predicted.change_code, predicted.change_lsb), signed=False),
                     coded(middle.dnl), coded((predicted.dnl_code, predicted.dnl_lsb)),
                     coded(middle.inl), coded((predicted.inl_code, predicted.inl_lsb))))
    return rows


def report_text(result, command):
    design = result.sizing["design"]
    polarity = result.polarity
    full = 2 ** design["bits"] - 1
    vdd = result.corners[0].vdd
    side = Polarity(polarity, vdd)
    feed = FEED[polarity]
    reader_model, reader_device = READER[polarity]

    bench = [
        ("Feeding mirror", f"{feed.model}, 1:1, diode and output each {size(feed.device)}, "
                           f"from an ideal {design['iin_ua']:g} uA reference"),
        ("IREF", f"ideal {IREF_A * 1e6:g} uA, {'drawn out of' if polarity == 'n' else 'pushed into'} the pin"),
        ("OUT, DC", f"voltage source, {side.volts(SWEEP_V[0]):g} to {side.volts(SWEEP_V[1]):g} V "
                    f"in {SWEEP_STEP_V * 1000:g} mV steps"),
        ("DUMP, DC", ", ".join(f"{volts:g} V" for volts in side.dump_points)),
        ("D5 to D0, DC", f"decoded from a swept code voltage, 0 or {vdd:g} V"),
        ("OUT, transient", f"diode-connected {reader_model}, {size(reader_device)}, with "
                           f"{READ_CAP_F * 1e12:g} pF"),
        ("DUMP, transient", f"{side.volts(MIDDLE_V):g} V"),
        ("IIN, transient", f"the feeding mirror, and again an ideal {design['iin_ua']:g} uA source"),
        ("D5 to D0, transient", f"0 to {full} at {FIRST_EDGE_S * 1e6:g} us and back at "
                                f"{edges()[1] * 1e6:g} us, {RISE_S * 1e9:g} ns edges"),
        ("Time step", f"at most {MAX_STEP_S * 1e9:g} ns, run of {stop_time() * 1e6:g} us"),
    ]

    beyond = "<= " if polarity == "n" else ">= "
    compliance_rows = []
    for figures in result.sweeps:
        predicted = result.predicted.get(figures.corner.name)
        error = result.error_pct(figures)
        compliance_rows.append((
            figures.corner.name, f"{figures.dump_v:g}", coded(figures.change, signed=False),
            coded(figures.change_coarse, signed=False), f"{figures.change_full:.3f}",
            f"{beyond if figures.compliance_whole else ''}{figures.compliance_v:.3f}",
            "none" if predicted is None
            else f"{Polarity(polarity, figures.corner.vdd).volts(predicted.compliance_v):.3f}",
            "none" if error is None else f"{error:+.1f}"))

    linearity_rows = []
    for figures in result.sweeps:
        row = [figures.corner.name, f"{figures.dump_v:g}"]
        for key in ("dnl", "inl"):
            for entry in figures.linearity:
                row.append(coded(getattr(entry, key)))
        linearity_rows.append(tuple(row))
    out_points = [f"{entry.out_v:g} V" for entry in result.sweeps[0].linearity]

    settle_rows = [(settle.corner, settle.feed, f"{settle.lsb * 1e9:.2f}", settle_us(settle.rise_s),
                    settle_us(settle.fall_s), settle_us(settle.reader_rise_s), settle_us(settle.reader_fall_s),
                    f"{settle.full_out_v:.3f}", f"{settle.zero_out_v:.3f}")
                   for settle in result.settles]

    missing = [name for name in CORNERS if name not in result.predicted]
    coarse = f"{CHANGE_STEP_V * 1000:g} mV"
    fine = f"{SWEEP_STEP_V * 1000:g} mV"

    return render(
        "headroom.rst.j2", command=command, title=f"Headroom of {design['name']} on its schematic",
        design=design, polarity=polarity, full=full, vdd=vdd, feed=feed,
        corners=[corner.name for corner in result.corners], settle_corners=SETTLE_CORNERS,
        window=sorted(side.volts(volts) for volts in WINDOW_V), middle=side.volts(MIDDLE_V),
        dump_range=" to ".join(f"{volts:g} V" for volts in sorted((side.dump_points[0], side.dump_points[-1]))),
        reference=side.volts(SWEEP_V[0]), move=MOVE_LSB, band=BAND_LSB, coarse=coarse, fine=fine,
        mirror_reference=MIRROR_REFERENCE_V,
        change_budget=CHANGE_BUDGET_LSB, linearity_budget=LINEARITY_BUDGET_LSB,
        settle_budget=SETTLE_BUDGET_S * 1e6, settle_aim=SETTLE_AIM_S * 1e6,
        prediction_budget=PREDICTION_BUDGET_PCT, missing_predictions=missing,
        allow_missing=result.allow_missing, rail="VSS" if polarity == "n" else "VDD",
        bench_table=rst_table(("Element", "Setting"), bench),
        compliance_table=rst_table(("Corner", "DUMP (V)", f"change_lsb, {fine}", f"change_lsb, {coarse}",
                                    f"Code {full}", "Compliance (V)", "Predicted (V)", "Error (%)"),
                                   compliance_rows),
        prediction_table=rst_table(("Corner", f"change_lsb, {coarse}", "Predicted", "DNL", "Predicted", "INL",
                                    "Predicted"), prediction_rows(result)),
        linearity_table=rst_table(("Corner", "DUMP (V)") + tuple(f"DNL at {point}" for point in out_points)
                                  + tuple(f"INL at {point}" for point in out_points), linearity_rows),
        input_node_table=rst_table(("Corner", "Predicted S5 (mV)", f"V(IIN) at code {full} (mV)",
                                    "Least V(IIN) (mV)", "Least V(IIN) (U_T)", "Mirror short (%)"),
                                   input_node_rows(result)),
        input_node=input_node_span(result), predicted_corners=len(result.predicted),
        input_table=rst_table(("Corner", "V(IIN) (mV)", "V(IIN) (U_T)", f"I / I({MIRROR_REFERENCE_V:g} V)",
                               "Weak inversion", "Least I_IN (uA)", "Most I_IN (uA)", f"I_OUT({full}) / I_IN"),
                              input_rows(result)),
        settle_table=rst_table(("Corner", "IIN fed by", "LSB (nA)", "Up (us)", "Down (us)", "Reader up (us)",
                                "Reader down (us)", f"OUT at {full} (V)", "OUT at 0 (V)"), settle_rows),
        run_count=len(result.mirrors) + len(result.sweeps) + len(result.settles), settle_us=settle_us,
        trusted=SETTLED_BY * SEGMENT_S * 1e6, misses=misses(result),
        slow=[settle for settle in result.settles if settle.worst_s > SETTLE_AIM_S],
        build=Path(result.build).as_posix(), netlist=shown(result.netlist))


def shown(path):
    path = Path(path)
    return path.relative_to(Path.cwd()).as_posix() if path.is_relative_to(Path.cwd()) else path.as_posix()


def summary(result):
    full = 2 ** result.sizing["design"]["bits"] - 1
    lines = []
    for figures in result.sweeps:
        error = result.error_pct(figures)
        worst = {key: figures.worst(key) for key in ("dnl", "inl")}
        lines.append(f"{figures.corner.name:6} DUMP {figures.dump_v:4.2f} V: change_lsb {figures.change[1]:.3f} "
                     f"({figures.change_coarse[1]:.3f} on the {CHANGE_STEP_V * 1000:g} mV grid), "
                     f"compliance {figures.compliance_v:.3f} V"
                     + ("" if error is None else f" ({error:+.1f} % against the prediction)")
                     + "".join(f", {key.upper()} {lsb(value)} at code {code} (OUT {out_v:g} V)"
                               for key, (out_v, code, value) in worst.items()))
    for check in result.mirrors:
        lines.append(f"{check.corner.name}: input node down to {check.input_v * 1000:.1f} mV "
                     f"({check.input_ut:.2f} U_T), where the feeding mirror gives {check.share:.4f} of its current "
                     f"at {MIRROR_REFERENCE_V:g} V")
    for settle in result.settles:
        lines.append(f"{settle.where}: settles {settle_us(settle.rise_s)} us up to {full}, "
                     f"{settle_us(settle.fall_s)} us down to 0")
    found = misses(result)
    lines.append(f"{len(found)} misses" + ("" if not found else ":\n  " + "\n  ".join(found)))
    lines.append("run times: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in result.times.items()))
    return "\n".join(lines)


def write_report(result, path, command):
    return write_atomic(path, report_text(result, command))
