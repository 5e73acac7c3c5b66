"""The MA6 and MA7 trim of the table model, found again by bisection in ngspice on the whole divider."""

import copy
from dataclasses import dataclass, field
from pathlib import Path

from . import LadderError, bias, kit
from . import sizing as sizer
from .limits import Corner
from .netlist import divider_netlist
from .render import render
from .spice import MARKER, Run, execute_all

BITS = sizer.BITS
STEP_UM = sizer.TRIM_STEP_UM
NOMINAL_V = sizer.NOMINAL_V
# The search's ends sit this far either side of the table trim, over ten times the largest gap
# between the tables and ngspice on any cell of either divider (0.02 um).
SPAN_UM = 0.3
# a stop for a search that does not close; five or six points are usual
MAX_POINTS = 12
# the model's node voltages are compared at this code and corner
NODE_CODE = 2 ** BITS - 1
NODE_CORNER = ("tt", 27.0)
NODE_NAMES = tuple(f"s{index}" for index in range(BITS - 1, -1, -1)) + ("sc",)
LINE_NAMES = tuple(bias.LINE_NAMES)


class TrimError(LadderError):
    pass


# figures

def codes(index):
    """The four codes that DNL(2^index) is taken from."""
    return (0, 2 ** index - 1, 2 ** index, 2 ** BITS - 1)


def carry_dnl(currents):
    """DNL(2^k) from I_OUT at codes 0, 2^k - 1, 2^k and 63, with the LSB from the two ends."""
    zero, below, above, full = (float(value) for value in currents)
    lsb = (full - zero) / (2 ** BITS - 1)
    if not lsb > 0:
        raise TrimError(f"I_OUT does not rise from code 0 ({zero * 1e6:.4f} uA) to code {2 ** BITS - 1} "
                        f"({full * 1e6:.4f} uA), so there is no LSB")
    return (above - below) / lsb - 1.0


def centre(values):
    """Middle of the spread of DNL over the corners, which the trim sets to zero."""
    values = list(values)
    return 0.5 * (max(values) + min(values))


def steps_of(finger_um):
    return round(finger_um / STEP_UM)


def width_of(steps):
    return round(steps * STEP_UM, 2)


def trimmed_cells(sizing):
    """Cells with MA6 and MA7, MSB first."""
    return [index for index in range(BITS - 1, -1, -1) if "upper_finger_um" in sizing[f"cell{index}"]]


def check_cell(sizing, index):
    cells = trimmed_cells(sizing)
    if index not in cells:
        raise TrimError(f"cell {index} has no MA6 to trim; the trimmed cells are "
                        f"{', '.join(map(str, cells))}")


def trim_corners(sizing):
    vdd = float(sizing["design"]["vdd"])
    return [Corner(f"{process}_{temp:g}", process, vdd, temp) for process, temp in sizer.TRIM_CORNERS]


# table model

@dataclass
class TableTrim:
    cells: dict
    fingers: dict
    dnl: dict
    nodes: dict
    lines: dict


def table_trim(sizing, tables):
    """MA6 finger width of every trimmed cell on the table model, from the sizing's own bias generator,
    with DNL at each corner and the node voltages at code 63, tt 27 C."""
    gen = bias.sized_generator(sizing)
    corners = trim_corners(sizing)
    solutions = bias.solve_all(gen, tables, corners)
    models = sizer.corner_models(sizing, gen, solutions, tables)
    trimmed = sizer.trim(sizing, models)
    cells = {index: trimmed[f"cell{index}"]["upper_finger_um"] for index in trimmed_cells(trimmed)}
    fingers = {index: trimmed[f"cell{index}"]["upper_fingers"] for index in cells}
    dnl = {index: {model.corner.name: sizer.carry_dnl(model, trimmed, index) for model in models.values()}
           for index in cells}
    model = sizer.by_process_temp(models, *NODE_CORNER)
    operating = model.stack(trimmed).solve([NODE_CODE], NOMINAL_V, NOMINAL_V)
    nodes = {name: float(operating.node(name)[0]) for name in NODE_NAMES}
    return TableTrim(cells, fingers, dnl, nodes, dict(model.solution.lines))


# decks

def polarity_volts(sizing, corner, magnitude):
    """A voltage counted from the block's rail, as a node voltage."""
    return magnitude if sizing["design"]["polarity"] == "n" else corner.vdd - magnitude


def columns():
    nodes = ["v(iin)"] + [f"v(xdut.{name})" for name in NODE_NAMES[1:]]
    lines = [f"v(xdut.vb{name})" for name in LINE_NAMES]
    return ("i(vout)", "i(vdump)", *nodes, *lines)


def dut(sizing, index, finger_um, command):
    """The whole divider with MA6 and MA7 of cell index at another finger width."""
    trial = copy.deepcopy(sizing)
    trial[f"cell{index}"]["upper_finger_um"] = finger_um
    body = divider_netlist(trial, "-").split("\n", 1)[1]
    return (f"* {sizing['design']['name']} with MA6 and MA7 of cell {index} at fingers of {finger_um:.2f} um, "
            f"for `{command}`\n{body}")


def deck(sizing, index, finger_um, corner, command):
    design = sizing["design"]
    vdd = corner.vdd
    code_list = [{"value": code, "bits": [(bit, f"{vdd:g}" if code >> bit & 1 else "0")
                                          for bit in range(BITS - 1, -1, -1)]}
                 for code in codes(index)]
    terminal = f"{polarity_volts(sizing, corner, NOMINAL_V):g}"
    return render("trim_divider.spice.j2", name=design["name"], index=index, finger=finger_um, corner=corner,
                  command=command, library=kit.mos_library(design["kit"]), polarity=design["polarity"],
                  iin=design["iin_ua"] * 1e-6, iref=bias.sized_generator(sizing).iref, out=terminal,
                  dump=terminal, bits=list(range(BITS - 1, -1, -1)), codes=code_list, columns=columns(),
                  marker=MARKER)


def point_name(sizing, index, steps, corner):
    return f"{sizing['design']['name']}_cell{index}_{width_of(steps):.2f}um_{corner.name}".replace(".", "v")


def point_runs(sizing, index, steps, build, command):
    finger_um = width_of(steps)
    text = dut(sizing, index, finger_um, command)
    outputs = tuple((f"code{code}.dat", columns()) for code in codes(index))
    runs = []
    for corner in trim_corners(sizing):
        name = point_name(sizing, index, steps, corner)
        runs.append(Run(name, Path(build) / name, deck(sizing, index, finger_um, corner, command), outputs, text))
    return runs


# results

@dataclass
class Point:
    """One trial width: DNL(2^k) at every trim corner, and the node voltages at code 63 of one of them."""
    finger_um: float
    dnl: dict
    nodes: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)

    @property
    def centre(self):
        return centre(self.dnl.values())


def single(name, table, column):
    values = table[column]
    if values.size != 1:
        raise TrimError(f"run {name}: {column} holds {values.size} values, an operating point has one")
    return float(values[0])


def read_point(sizing, index, steps, runs, results):
    """DNL(2^k) at each corner from the runs of one width; node voltages as magnitudes from the rail."""
    sign = -1.0 if sizing["design"]["polarity"] == "n" else 1.0
    point = Point(width_of(steps), {})
    for run, corner in zip(runs, trim_corners(sizing)):
        result = results[run.name]
        currents = [sign * single(run.name, result[f"code{code}.dat"], "i(vout)") for code in codes(index)]
        point.dnl[corner.name] = carry_dnl(currents)
        if (corner.process, corner.temp) == NODE_CORNER:
            table = result[f"code{NODE_CODE}.dat"]
            names = columns()[2:]
            magnitudes = [polarity_volts(sizing, corner, single(run.name, table, column)) for column in names]
            point.nodes = dict(zip(NODE_NAMES, magnitudes[:len(NODE_NAMES)]))
            point.lines = dict(zip(LINE_NAMES, magnitudes[len(NODE_NAMES):]))
    return point


def simulate(sizing, index, finger_um, build, command, jobs=3):
    """One trial width in ngspice, one run a corner."""
    check_cell(sizing, index)
    steps = steps_of(finger_um)
    runs = point_runs(sizing, index, steps, build, command)
    results = execute_all(runs, sizing["design"]["kit"], min(jobs, len(runs)))
    return read_point(sizing, index, steps, runs, results)


# search

@dataclass
class Search:
    """Grid step nearest to the zero, its value, and every step tried in order with its value."""
    steps: int
    value: float
    tried: list

    @property
    def count(self):
        return len(self.tried)


def bisect(evaluate, low, high, max_points=MAX_POINTS, first=None):
    """Grid step nearest to where evaluate(step) crosses zero between the ends low and high.

    The ends are tried first, then first when it lies between them, then the secant step of the
    bracket, kept one step inside it. A secant search can creep in from one side, so the middle
    is taken whenever the last two points have not halved the bracket. The search ends once the
    bracket is one step wide.
    """
    values, tried = {}, []

    # Every call counts, a repeated step too, so that a search going round in circles stops.
    def at(steps):
        if len(tried) >= max_points:
            raise TrimError(f"the bisection did not close on one step in {max_points} points; the bracket "
                            f"was still {width_of(low):.2f} to {width_of(high):.2f} um")
        values[steps] = float(evaluate(steps))
        tried.append((steps, values[steps]))
        return values[steps]

    if low >= high:
        raise TrimError(f"the bisection's ends {width_of(low):.2f} and {width_of(high):.2f} um are not in order")
    for end in (low, high):
        if at(end) == 0:
            return Search(end, 0.0, tried)
    if (values[low] > 0) == (values[high] > 0):
        raise TrimError(f"the ends do not bracket the trim: the centred DNL is {values[low]:+.4f} LSB at "
                        f"{width_of(low):.2f} um and {values[high]:+.4f} LSB at {width_of(high):.2f} um")

    widths = [high - low]
    interior = first if first is not None and low < first < high else None
    while high - low > 1:
        if interior is None:
            if len(widths) >= 3 and widths[-1] > widths[-3] / 2:
                interior = (low + high) // 2
            else:
                share = values[low] / (values[low] - values[high])
                interior = min(max(low + round(share * (high - low)), low + 1), high - 1)
        if not low < interior < high:
            raise TrimError(f"the bisection stepped to {width_of(interior):.2f} um, outside its bracket of "
                            f"{width_of(low):.2f} to {width_of(high):.2f} um")
        value = at(interior)
        if value == 0:
            return Search(interior, 0.0, tried)
        if (value > 0) == (values[low] > 0):
            low = interior
        else:
            high = interior
        widths.append(high - low)
        interior = None
    best = min((low, high), key=lambda steps: abs(values[steps]))
    return Search(best, values[best], tried)


@dataclass
class Bisection:
    index: int
    guess_um: float
    finger_um: float
    centre: float
    points: dict
    search: Search


def bisect_cell(sizing, index, guess_um, build, command, span_um=SPAN_UM, max_points=MAX_POINTS, jobs=3):
    """MA6 finger width of cell index that centres DNL(2^index) in ngspice over the trim corners,
    searched from guess_um less and plus span_um, within the sizing's own range of widths."""
    check_cell(sizing, index)
    points = {}

    def evaluate(steps):
        points[steps] = simulate(sizing, index, width_of(steps), build, command, jobs)
        return points[steps].centre

    guess = steps_of(guess_um)
    span = steps_of(span_um)
    narrowest, widest = (steps_of(value) for value in sizer.TRIM_FINGER_UM)
    search = bisect(evaluate, max(guess - span, narrowest), min(guess + span, widest), max_points, first=guess)
    return Bisection(index, width_of(guess), width_of(search.steps), search.value,
                     {width_of(steps): point for steps, point in points.items()}, search)


# comparison and summary

def differences(predicted, simulated):
    """Simulated less predicted value of every name in predicted."""
    missing = sorted(set(predicted) - set(simulated))
    if missing:
        raise TrimError(f"the simulation gives no {', '.join(missing)}")
    return {name: simulated[name] - value for name, value in predicted.items()}


def sensitivity(points):
    """DNL per um of the centred DNL between the narrowest and widest points tried."""
    low, high = min(points), max(points)
    if low == high:
        raise TrimError("one point gives no sensitivity")
    return (points[high].centre - points[low].centre) / (high - low)


def figures(dnl):
    return ", ".join(f"{value:+.4f}" for value in dnl.values())


def table_summary(sizing, result, cells):
    lines = []
    for index in cells:
        cell = sizing[f"cell{index}"]
        dnl = result.dnl[index]
        lines.append(f"cell {index}: MA6 {result.fingers[index]} x {result.cells[index]:.2f} um on the tables "
                     f"(sizing file {cell['upper_fingers']} x {cell['upper_finger_um']:.2f}); "
                     f"DNL({2 ** index}) {figures(dnl)} LSB at "
                     f"{', '.join(dnl)}, centre {centre(dnl.values()):+.4f}")
    return "\n".join(lines)


def bisection_summary(sizing, bisection):
    index = bisection.index
    committed = sizing[f"cell{index}"]["upper_finger_um"]
    lines = [f"cell {index}: upper_finger_um = {bisection.finger_um:.2f} in ngspice (sizing file {committed:.2f}), "
             f"{bisection.search.count} points, {sensitivity(bisection.points):.3f} LSB/um"]
    for width in dict.fromkeys((bisection.finger_um, bisection.guess_um)):
        point = bisection.points[width]
        lines.append(f"  at {width:.2f} um: DNL({2 ** index}) {figures(point.dnl)} LSB at {', '.join(point.dnl)}, "
                     f"centre {point.centre:+.4f}")
    return "\n".join(lines)
