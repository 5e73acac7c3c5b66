"""Bias generator of the divider, sized and predicted on the device tables.

A PMOS mirror copies IREF into one branch for each bias line. Each branch ends in MB_k, a diode
replica of cell k's pair device at its current density (VB_C copies MC), standing on its level
R_k. Under MB_k sits ML_k, with its gate on the same line, from R_k down to the level below (R5's
goes to VSS). MB_k and ML_k form a self-cascode, so R_k sits near U_T ln(1 + r) above the level
below, with r = (S_MB / S_ML)(I_ML / I_MB), and ML_k carries the branch currents of its own line
and of every line above it. A PMOS divider is the mirror image, with an NMOS mirror and every
voltage measured down from VDD, which the tables' magnitudes make the same problem.
"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import LadderError, equations, sizingfile
from .render import um, write_atomic
from .tables import TableError

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# line, cell whose pair MB copies, level under MB and its step from the level below
LINES = (("5", 5, "s5"), ("4", 4, "d5"), ("3", 3, "d4"), ("2", 2, "d3"),
         ("1", 1, "d2"), ("0", 0, "d1"), ("c", 0, "d0"))
LINE_NAMES = tuple(name for name, _, _ in LINES)

# voltage budget: the stack and 3 U_T under the bottom of OUT at 85 C
FLOOR_V = 0.5
OUT_MARGIN_UT = 3.0
BUDGET_TEMP_C = 85.0
# budget for the generator's current from VDD
CURRENT_BUDGET_UA = 8.0

# Each step is sized this far over its target on the tables, which read levels up to about
# 1 mV high against ngspice (doc/bias_check.rst), so that the simulated steps meet theirs too.
STEP_MARGIN_UT = 0.02
WIDTH_STEP_UM = 0.01
MIN_FINGER_UM = 0.5
MAX_SIZING_PASSES = 10
# the lower device is searched for within this factor of the weak-inversion guess
SEED_SPAN = 30.0
MAX_MIRROR_PASSES = 50
# the mirror's branch currents are solved to this fraction
CURRENT_TOLERANCE = 1e-9
# highest level over the one below that the search tries
LEVEL_SPAN_V = 0.5


class BiasError(LadderError):
    pass


@dataclass(frozen=True)
class Device:
    finger_um: float
    fingers: int
    l_um: float

    @property
    def width_um(self):
        """Total width as the netlist draws it, on the 5 nm grid."""
        return float(um(self.finger_um * self.fingers)[:-1])

    def spice(self):
        return f"w={um(self.finger_um * self.fingers)} l={um(self.l_um)} ng={self.fingers}"


@dataclass
class Line:
    name: str
    cell: int
    level: str
    target_ut: float
    replica: Device
    mirror_fingers: int
    lower: Device = None


@dataclass
class Generator:
    iref: float
    reference: Device
    mirror: Device
    lines: list
    cell_device: str = NMOS
    mirror_device: str = PMOS


@dataclass
class Solution:
    """Node voltages and currents of the generator at one corner."""
    corner: object
    ut: float
    reference_gate: float
    currents: dict
    levels: dict
    lines: dict
    vdd_current: float
    steps: dict = field(default_factory=dict)

    def __post_init__(self):
        below = 0.0
        for name in LINE_NAMES:
            self.steps[name] = (self.levels[name] - below) / self.ut
            below = self.levels[name]

    @property
    def top(self):
        return self.levels[LINE_NAMES[-1]]


# inputs

BIAS_KEYS = {"iref_ua": (0.01, 100.0), "mirror_finger_um": (0.15, 10.0), "mirror_l_um": (0.13, 10.0),
             "reference_fingers": (1, 256)}


def line_density(sizing, cell_index, line_name):
    """Current per um of the device that a line's replica copies: the pair of its cell, or MC for VB_C."""
    iin = sizing["design"]["iin_ua"] * 1e-6
    bits = sizing["design"]["bits"]
    if line_name == "c":
        terminal = sizing.get("terminal")
        if not isinstance(terminal, dict):
            raise BiasError("the sizing file has no [terminal] section, whose MC sets VB_C's density")
        device = Device(terminal["finger_um"], terminal["fingers"], terminal["l_um"])
        return iin / 2 ** bits / device.width_um
    cell = sizing[f"cell{cell_index}"]
    width = Device(cell["finger_um"], cell["fingers"], cell["l_um"]).width_um
    return iin / 2 ** (bits - cell_index) / width


def devices(polarity):
    """The cells' device and the mirror's device of a divider of this polarity."""
    if polarity == "n":
        return NMOS, PMOS
    if polarity == "p":
        return PMOS, NMOS
    raise BiasError(f"a divider's polarity is \"n\" or \"p\", not {polarity!r}")


def generator(sizing):
    """The generator's devices from the sizing file, before the lower devices are sized."""
    bias = sizing.get("bias")
    if not isinstance(bias, dict):
        raise BiasError("the sizing file has no [bias] section")
    for key, (low, high) in BIAS_KEYS.items():
        value = bias.get(key)
        kind = int if key == "reference_fingers" else (int, float)
        if isinstance(value, bool) or not isinstance(value, kind):
            raise BiasError(f"[bias] {key} is missing or not a number")
        if not low <= value <= high:
            raise BiasError(f"[bias] {key} = {value} is outside {low} to {high}")
    if sizing["design"]["bits"] != 6:
        raise BiasError(f"the bias generator has lines for 6 bits, the design has {sizing['design']['bits']}")

    iref = bias["iref_ua"] * 1e-6
    cell_device, mirror_device = devices(sizing["design"]["polarity"])
    mirror = Device(bias["mirror_finger_um"], 1, bias["mirror_l_um"])
    reference = Device(bias["mirror_finger_um"], bias["reference_fingers"], bias["mirror_l_um"])
    lines = []
    for name, cell_index, level in LINES:
        cell = sizing[f"cell{cell_index}"]
        density = line_density(sizing, cell_index, name)
        # the most of the pair's fingers that IREF can feed at the pair's density and that draw a
        # whole number of mirror fingers
        per_finger = density * cell["finger_um"]
        most = math.floor(iref / per_finger + 1e-9)
        if most < 1:
            raise BiasError(f"line {name}: one {cell['finger_um']} um finger of cell {cell_index}'s pair "
                            f"needs {per_finger * 1e6:.3f} uA, more than IREF")
        for fingers in range(most, 0, -1):
            replica = Device(cell["finger_um"], fingers, cell["l_um"])
            current = density * replica.width_um
            units = current / iref * bias["reference_fingers"]
            if abs(units - round(units)) <= 1e-6:
                break
        else:
            raise BiasError(f"line {name}: no replica of 1 to {most} of cell {cell_index}'s fingers draws a whole "
                            f"number of mirror fingers ({bias['reference_fingers']} for IREF)")
        lines.append(Line(name, cell_index, level, float(sizing["levels"][level]), replica, round(units)))
    return Generator(iref, reference, mirror, lines, cell_device, mirror_device)


def with_lower(gen, sized):
    """gen with the lower devices of the sizing file's [[bias_line]] entries."""
    entries = {entry.get("line"): entry for entry in sized if isinstance(entry, dict)}
    for line in gen.lines:
        entry = entries.get(line.name)
        if entry is None:
            raise BiasError(f"the sizing file has no [[bias_line]] for line {line.name}; "
                            "size the design with `python -m ladder_sizer size`")
        values = [entry.get(key) for key in ("lower_finger_um", "lower_fingers", "lower_l_um")]
        kinds = ((int, float), int, (int, float))
        if any(isinstance(value, bool) or not isinstance(value, kind) for value, kind in zip(values, kinds)):
            raise BiasError(f"[[bias_line]] {line.name} lacks a usable lower device "
                            "(finger width and length in um, and a whole number of fingers)")
        line.lower = Device(float(values[0]), values[1], float(values[2]))
        if line.lower.fingers < 1:
            raise BiasError(f"[[bias_line]] {line.name}: the lower device has no finger")
        if line.lower.finger_um < MIN_FINGER_UM:
            raise BiasError(f"[[bias_line]] {line.name}: the lower device is below "
                            f"{MIN_FINGER_UM} um a finger")
    return gen


def sized_generator(sizing):
    return with_lower(generator(sizing), sizing.get("bias_line", []))


# solution on the tables

def composite(table, below, replica, lower, replica_current, lower_current):
    """Level and line of one self-cascode: MB diode on the level, ML from below to the level."""
    replica_density = replica_current / replica.width_um

    def line(level):
        return level + table.vgs_for(replica_density, replica.finger_um, replica.l_um, "gate", level)

    def error(level):
        gate = line(level)
        current = lower.width_um * table.density(lower.finger_um, lower.l_um, gate - below, level - below, below)
        return math.log(current / lower_current)

    low = below + table.axes["vds"][0]
    high = min(below + LEVEL_SPAN_V, table.axes["vsb"][-1])
    try:
        bracket = (error(low), error(high))
    except TableError as failure:
        raise BiasError(f"{table.name}: the level above {below * 1000:.1f} mV leaves the tables ({failure})") \
            from None
    if bracket[0] > 0 or bracket[1] < 0:
        raise BiasError(f"{table.name}: no level from {low * 1000:.1f} to {high * 1000:.1f} mV lets the lower "
                        f"device ({lower.width_um:g} um) carry {lower_current * 1e6:.3f} uA")
    level = brentq(error, low, high, xtol=1e-10, rtol=1e-12)
    return level, line(level)


def stack(gen, cell_table, currents):
    """Levels and lines from VSS up, for given branch currents."""
    levels, lines = {}, {}
    below = 0.0
    for index, line in enumerate(gen.lines):
        lower_current = math.fsum(currents[upper.name] for upper in gen.lines[index:])
        levels[line.name], lines[line.name] = composite(cell_table, below, line.replica, line.lower,
                                                        currents[line.name], lower_current)
        below = levels[line.name]
    return levels, lines


def branch_currents(gen, mirror_table, vdd, gate, lines):
    return {line.name: line.mirror_fingers * gen.mirror.width_um
            * mirror_table.density(gen.mirror.finger_um, gen.mirror.l_um, gate, vdd - lines[line.name])
            for line in gen.lines}


def solve(gen, cell_table, mirror_table, corner):
    """The generator's operating point at one corner: mirror, levels and lines."""
    vdd = corner.vdd
    gate = mirror_table.vgs_for(gen.iref / gen.reference.width_um, gen.mirror.finger_um, gen.mirror.l_um, "gate")
    currents = {line.name: gen.iref * line.mirror_fingers / gen.reference.fingers for line in gen.lines}
    for _ in range(MAX_MIRROR_PASSES):
        levels, lines = stack(gen, cell_table, currents)
        updated = branch_currents(gen, mirror_table, vdd, gate, lines)
        change = max(abs(updated[name] / currents[name] - 1) for name in currents)
        currents = updated
        if change < CURRENT_TOLERANCE:
            break
    else:
        raise BiasError(f"{corner.name}: the mirror's branch currents did not settle in "
                        f"{MAX_MIRROR_PASSES} passes")
    levels, lines = stack(gen, cell_table, currents)
    return Solution(corner, cell_table.ut, vdd - gate, currents, levels, lines,
                    gen.iref + math.fsum(currents.values()))


def corner_tables(tables, corner, gen):
    """The cells' table and the mirror's table at one corner."""
    return (tables.get(gen.cell_device, corner.process, corner.temp),
            tables.get(gen.mirror_device, corner.process, corner.temp))


def solve_all(gen, tables, corners):
    return {corner.name: solve(gen, *corner_tables(tables, corner, gen), corner) for corner in corners}


# sizing

def step_misses(solutions, gen):
    """(corner, line, step in U_T, target) of every step under its target."""
    misses = []
    for name, solution in solutions.items():
        for line in gen.lines:
            if solution.steps[line.name] < line.target_ut:
                misses.append((name, line.name, solution.steps[line.name], line.target_ut))
    return misses


def stack_top(solution):
    """The stack's top level with the OUT margin, the figure that the voltage budget holds."""
    return solution.top + OUT_MARGIN_UT * solution.ut


def budget_misses(solutions):
    """(corner, stack top with margin) of every corner at the budget's temperature that passes the floor."""
    return [(name, stack_top(solution)) for name, solution in solutions.items()
            if solution.corner.temp == BUDGET_TEMP_C and stack_top(solution) > FLOOR_V]


def worst(values):
    """(key, value) of the smallest value of a mapping; the first such key on a tie."""
    if not values:
        raise BiasError("there is no corner to pick the worst from")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def quantised(width_um, finger_um):
    """Lower device of a width, in fingers no wider than the replica's, on the 0.01 um grid.

    The finger is rounded down, which narrows the device and raises the step, so a rounded
    step never falls under the one solved for.
    """
    fingers = max(1, math.ceil(width_um / finger_um - 1e-9))
    finger = math.floor(width_um / fingers / WIDTH_STEP_UM + 1e-9) * WIDTH_STEP_UM
    if finger < MIN_FINGER_UM:
        raise BiasError(f"a lower device of {width_um:.3f} um would need fingers under {MIN_FINGER_UM} um")
    return fingers, round(finger, 2)


def size_line(gen, index, corner_data, belows, currents):
    """Lower device of one line whose smallest step over the corners is its target."""
    line = gen.lines[index]
    replica = line.replica

    def smallest_step(width):
        steps = []
        for name, (cell_table, _, corner) in corner_data.items():
            lower_current = math.fsum(currents[name][upper.name] for upper in gen.lines[index:])
            fingers = max(1, math.ceil(width / replica.finger_um - 1e-9))
            trial = Device(min(width / fingers, replica.finger_um), fingers, replica.l_um)
            level, _ = composite(cell_table, belows[name], replica, trial, currents[name][line.name], lower_current)
            steps.append((level - belows[name]) / cell_table.ut)
        return min(steps)

    # the weak-inversion form is the first guess; the lower device's own inversion moves it
    ratio = equations.composite_ratio(line.target_ut)
    current_ratio = sum(upper.mirror_fingers for upper in gen.lines[index:]) / line.mirror_fingers
    seed = replica.width_um * current_ratio / ratio
    low, high = seed / SEED_SPAN, seed * SEED_SPAN

    def error(log_width):
        return smallest_step(math.exp(log_width)) - line.target_ut - STEP_MARGIN_UT

    try:
        ends = (error(math.log(low)), error(math.log(high)))
    except BiasError:
        ends = None
    if ends is None or ends[0] < 0 or ends[1] > 0:
        # the ends may leave the tables; walk in from them
        grid = np.linspace(math.log(low), math.log(high), 41)
        values = []
        for point in grid:
            try:
                values.append(error(point))
            except BiasError:
                values.append(None)
        pairs = [(grid[i], grid[i + 1]) for i in range(40)
                 if values[i] is not None and values[i + 1] is not None and values[i] >= 0 >= values[i + 1]]
        if not pairs:
            raise BiasError(f"line {line.name}: no lower device from {low:.2f} to {high:.2f} um gives a "
                            f"smallest step of {line.target_ut + STEP_MARGIN_UT:g} U_T over the corners")
        low, high = math.exp(pairs[0][0]), math.exp(pairs[0][1])
    width = math.exp(brentq(error, math.log(low), math.log(high), xtol=1e-9))
    fingers, finger = quantised(width, replica.finger_um)
    return Device(finger, fingers, replica.l_um)


def size(sizing, tables, corners):
    """Size every lower device, then return the generator and its solution at every corner."""
    equations.require()
    gen = generator(sizing)
    corner_data = {corner.name: (*corner_tables(tables, corner, gen), corner) for corner in corners}
    currents = {name: {line.name: gen.iref * line.mirror_fingers / gen.reference.fingers for line in gen.lines}
                for name in corner_data}
    previous = None
    for _ in range(MAX_SIZING_PASSES):
        belows = {name: 0.0 for name in corner_data}
        for index, line in enumerate(gen.lines):
            line.lower = size_line(gen, index, corner_data, belows, currents)
            for name, (cell_table, _, corner) in corner_data.items():
                lower_current = math.fsum(currents[name][upper.name] for upper in gen.lines[index:])
                belows[name], _ = composite(cell_table, belows[name], line.replica, line.lower,
                                            currents[name][line.name], lower_current)
        solutions = {name: solve(gen, cell_table, mirror_table, corner) for name, (cell_table, mirror_table, corner) in corner_data.items()}
        currents = {name: solution.currents for name, solution in solutions.items()}
        lowers = [line.lower for line in gen.lines]
        if lowers == previous:
            break
        previous = lowers
    else:
        raise BiasError(f"the lower devices did not settle in {MAX_SIZING_PASSES} passes")

    misses = step_misses(solutions, gen)
    if misses:
        listing = "; ".join(f"{corner} line {line} {step:.4f} U_T against {target:g}"
                            for corner, line, step, target in misses)
        raise BiasError(f"the sized generator leaves steps under their targets: {listing}")
    check_budget(solutions)
    return gen, solutions


def check_budget(solutions):
    """Fail unless the stack and the OUT margin fit under the floor at every corner at 85 C."""
    if not any(solution.corner.temp == BUDGET_TEMP_C for solution in solutions.values()):
        raise BiasError(f"no corner is at {BUDGET_TEMP_C:g} C, where the voltage budget is held")
    misses = budget_misses(solutions)
    if misses:
        listing = "; ".join(f"{corner} {top * 1000:.1f} mV" for corner, top in misses)
        raise BiasError(f"the stack top and {OUT_MARGIN_UT:g} U_T pass the budget's "
                        f"{FLOOR_V * 1000:.0f} mV: {listing}")


# sizing file

def entries_text(gen, solutions):
    """[[bias_line]] and [[bias_corner]] entries of the sizing file."""
    out = []
    for line in gen.lines:
        out += [
            "[[bias_line]]",
            f'line = "{line.name}"',
            f'level = "{line.level}"',
            f"target_ut = {line.target_ut:g}",
            f"replica_finger_um = {line.replica.finger_um:g}",
            f"replica_fingers = {line.replica.fingers}",
            f"replica_l_um = {line.replica.l_um:g}",
            f"lower_finger_um = {line.lower.finger_um:.2f}",
            f"lower_fingers = {line.lower.fingers}",
            f"lower_l_um = {line.lower.l_um:g}",
            f"mirror_fingers = {line.mirror_fingers}",
            "",
        ]
    out.append("# predictions on the device tables; levels and lines bottom up (5, 4, 3, 2, 1, 0, c), in mV")
    for name, solution in solutions.items():
        out += [
            "[[bias_corner]]",
            f'corner = "{name}"',
            f"vdd_current_ua = {solution.vdd_current * 1e6:.4f}",
            "level_mv = [" + ", ".join(f"{solution.levels[line] * 1000:.2f}" for line in LINE_NAMES) + "]",
            "line_mv = [" + ", ".join(f"{solution.lines[line] * 1000:.2f}" for line in LINE_NAMES) + "]",
            "step_ut = [" + ", ".join(f"{solution.steps[line]:.4f}" for line in LINE_NAMES) + "]",
            "",
        ]
    return "\n".join(out).rstrip("\n") + "\n"


def predictions(sizing):
    """The [[bias_corner]] predictions of a sizing file, by corner name."""
    result = {}
    for entry in sizing.get("bias_corner", []):
        try:
            name = entry["corner"]
            result[name] = {key: [value / 1000 for value in entry[f"{key}_mv"]] for key in ("level", "line")}
            result[name]["vdd_current"] = entry["vdd_current_ua"] * 1e-6
        except (KeyError, TypeError):
            raise BiasError("a [[bias_corner]] entry of the sizing file is incomplete") from None
        for key in ("level", "line"):
            if len(result[name][key]) != len(LINE_NAMES):
                raise BiasError(f"[[bias_corner]] {name}: {key}_mv holds {len(result[name][key])} values, "
                                f"not {len(LINE_NAMES)}")
    if not result:
        raise BiasError("the sizing file holds no [[bias_corner]] predictions; "
                        "size the design with `python -m ladder_sizer size`")
    return result


def step_margins(solutions, gen):
    """Smallest step over its target, in U_T, at each corner."""
    return {name: min(solution.steps[line.name] - line.target_ut for line in gen.lines)
            for name, solution in solutions.items()}


def summary(gen, solutions):
    corner, margin = worst(step_margins(solutions, gen))
    tops = {name: -stack_top(solution) for name, solution in solutions.items()
            if solution.corner.temp == BUDGET_TEMP_C}
    top_corner, top = worst(tops)
    currents = [solution.vdd_current for solution in solutions.values()]
    out = [f"{line.name}: replica {line.replica.fingers} x {line.replica.finger_um:g}/{line.replica.l_um:g} um, "
           f"lower {line.lower.fingers} x {line.lower.finger_um:.2f}/{line.lower.l_um:g} um"
           for line in gen.lines]
    out.append(f"smallest step margin {margin:+.4f} U_T at {corner}")
    out.append(f"stack top and 3 U_T at 85 C: at most {-top * 1000:.1f} mV ({top_corner}), "
               f"budget {FLOOR_V * 1000:.0f} mV")
    out.append(f"current from VDD {min(currents) * 1e6:.3f} to {max(currents) * 1e6:.3f} uA")
    return "\n".join(out)
