"""Headroom of the whole divider on its schematic: output compliance, linearity at the ends and settling."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import LadderError, sizingfile
from .benches.divider import (FEEDS, MIDDLE_V, MIRROR_REFERENCE_V, SETTLED_BY, Polarity, check_netlist, edges,
                              mirror_curve, mirror_run, read_sweep, stop_time, sweep_run, tran_run, waveform)
from .figures import (GRID_TOLERANCE_V, change_lsb, compliance, dnl, inl, mirror_share, point_index,
                      prediction_error_pct, settle_time, spreads, window_mask)
from .limits import default_path, load
from .linearity import worst_code
from .sizing import CHANGE_BUDGET_LSB, CHANGE_STEP_V
from .spice import execute_all
from .tables import thermal_voltage

CORNERS = ("ss_85", "tt_85", "ss_0", "ff_85")
SETTLE_CORNERS = CORNERS
MAX_JOBS = 2

WINDOW_V = (0.5, 1.0)
LINEARITY_OUT_V = (0.5, 0.75, 1.0)
# the settle time's band around the final value
BAND_LSB = 0.5
SATURATION_UT = 3.0
# our aim for the settle time on the schematic, under the settling row's limit
SETTLE_AIM_S = 1.4e-6


class HeadroomError(LadderError):
    pass


@dataclass(frozen=True)
class Budgets:
    """What each corner is held to: rows of the specification, read from its limits file, and our own
    targets on the schematic."""
    move_lsb: float
    dnl_lsb: float
    inl_lsb: float
    settle_s: float
    prediction_pct: float
    change_lsb: float = CHANGE_BUDGET_LSB
    settle_aim_s: float = SETTLE_AIM_S


def budgets(limits):
    return Budgets(limits.most("compliance", "LSB"), limits.most("dnl", "LSB"), limits.most("inl", "LSB"),
                   limits.most("settling", "us") * 1e-6, limits.most("compliance_prediction", "%"))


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
                        settle_time(f"run {wave.name}, {label}, step up", times, current, first, second, band,
                                    SETTLED_BY),
                        settle_time(f"run {wave.name}, {label}, step down", times, current, second, stop, band,
                                    SETTLED_BY)))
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


def sweep_figures(corner, dump_v, sweep, polarity, move_lsb):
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
    volts, whole = compliance(name, codes, sweep.out_volts, currents, move_lsb)
    middle = point_index(name, sweep.out_volts, polarity.volts(np.mean(WINDOW_V)))
    return SweepFigures(
        corner, dump_v, worst_code(codes, code_spreads), coarse, float(code_spreads[-1]), volts, whole, linearity,
        float(np.min(polarity.from_rail(sweep.in_volts[:, keep]))),
        (float(np.min(sweep.in_current[:, keep])), float(np.max(sweep.in_current[:, keep]))),
        float(currents[-1, middle] / sweep.in_current[-1, middle]),
        float(polarity.from_rail(sweep.in_volts[-1, middle])))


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


def study_corners(limits, design):
    if limits.kit is not None and limits.kit != design["kit"]:
        raise HeadroomError(f"limits file {limits.path} is for kit {limits.kit!r}, "
                            f"the sizing file for {design['kit']!r}")
    by_name = {corner.name: corner for corner in limits.corners}
    missing = [name for name in CORNERS if name not in by_name]
    if missing:
        raise HeadroomError(f"limits file {limits.path} has no corner {', '.join(missing)}")
    return [by_name[name] for name in CORNERS]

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
    budgets: Budgets
    sizing_path: Path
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
    limits = load(limits or default_path(design["name"]))
    corners = study_corners(limits, design)
    limited = budgets(limits)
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
        sweeps.append(sweep_figures(corner, dump_v, sweep, Polarity(design["polarity"], corner.vdd),
                                    limited.move_lsb))

    mirrors = []
    for corner, run in zip(corners, mirror_runs):
        volts, current = mirror_curve(run.name, outcome[run.name][0]["mirror.raw"],
                                      Polarity(design["polarity"], corner.vdd))
        lowest = least_input(sweeps, corner)
        mirrors.append(MirrorCheck(corner, lowest,
                                   *mirror_share(run.name, volts, current, lowest, MIRROR_REFERENCE_V)))

    full = 2 ** design["bits"] - 1
    settles = []
    for (name, feed), run in zip(tran_wanted, tran_runs):
        corner = by_name[name]
        wave = waveform(run.name, outcome[run.name][0]["tran.raw"], Polarity(design["polarity"], corner.vdd))
        settles.append(settling(name, wave, full, feed))
    times = {name: seconds for name, (_, seconds) in outcome.items()}
    return Study(sizing, netlist, corners, sweeps, settles, mirrors, predicted, allow_missing, limited,
                 Path(sizing_path), times, build)
