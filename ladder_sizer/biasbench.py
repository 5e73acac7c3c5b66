"""The bias generator simulated alone: operating points at every corner and start-up from 0 V."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import LadderError, bias, kit
from .cellbench import load_corners
from .netlist import bias_name, bias_netlist
from .render import render, rst_table, write_atomic
from .spice import MARKER, Run, execute_all
from .tables import Tables, thermal_voltage

# the aim for predicted against simulated line voltages; the specification's band is wider
AIM_V = 0.005
STARTUP_CORNERS = ("ss_0", "ff_85")
STARTUP_STEP_S = 20e-9
STARTUP_STOP_S = 200e-6
# a line has started once it stays this close to its final value
SETTLED_V = 1e-3
# a line must have settled by this fraction of the run, so that the rest shows it staying
SETTLED_BY = 0.5
# the end of the start-up run against the operating point
STARTUP_MATCH_V = 1e-3
HAND_CORNER = "tt_27"
HAND_LINE = "5"
HAND_LINE_BAND_V = 0.002
# the weak-inversion composite of the step check: its replica density and lower width
HAND_STEP_CORNER = ("ss", 0.0)
HAND_STEP_DENSITY = 1e-10
HAND_STEP_BAND = 0.05


class BiasBenchError(LadderError):
    pass


@dataclass
class Load:
    line: str
    device: bias.Device


def loads(sizing):
    """MA3 and the selected one of MA1 and MA2 of each cell on its line, and MC twice on VBC."""
    result = []
    for name, cell_index, _ in bias.LINES:
        cell = sizing[f"cell{cell_index}"]
        device = bias.Device(cell["finger_um"], cell["fingers"], cell["l_um"])
        if name == "c":
            device = bias.Device(cell["finger_um"], 2 * cell["fingers"], cell["l_um"])
        result += [Load(name, device), Load(name, device)]
    return result


def deck(sizing, corner, mode, command):
    gen = bias.sized_generator(sizing)
    return render("bench_bias.spice.j2", name=bias_name(sizing), corner=corner, command=command, mode=mode,
                  library=kit.mos_library(sizing["design"]["kit"]), iref=gen.iref,
                  lines=bias.LINE_NAMES, loads=loads(sizing), step=f"{STARTUP_STEP_S:.3g}",
                  stop=f"{STARTUP_STOP_S:.3g}", marker=MARKER)


def columns(kind):
    names = [f"v(vb{line})" for line in bias.LINE_NAMES] + [f"v(xbias.r{line})" for line in bias.LINE_NAMES]
    if kind == "op":
        names += [f"ids_mb{line}" for line in bias.LINE_NAMES]
    if kind == "startup":
        names.insert(0, "time")
    return tuple(names + ["i(vdd)"])


def bench_runs(sizing, corners, build, command):
    dut = bias_netlist(sizing, "-")
    runs = [Run(f"op_{corner.name}", Path(build) / f"op_{corner.name}", deck(sizing, corner, "op", command),
                (("op.dat", columns("op")),), dut) for corner in corners]
    by_name = {corner.name: corner for corner in corners}
    for name in STARTUP_CORNERS:
        if name not in by_name:
            raise BiasBenchError(f"the limits file has no corner {name} for the start-up run")
        runs.append(Run(f"startup_{name}", Path(build) / f"startup_{name}",
                        deck(sizing, by_name[name], "startup", command), (("startup.dat", columns("startup")),),
                        dut))
    return runs


@dataclass
class CornerResult:
    corner: object
    predicted: dict
    simulated: dict

    def differences(self, key):
        return [simulated - predicted
                for simulated, predicted in zip(self.simulated[key], self.predicted[key])]

    @property
    def largest(self):
        """(line, difference) of the line voltage furthest from its prediction."""
        return largest_difference(dict(zip(bias.LINE_NAMES, self.differences("line"))))


def largest_difference(differences):
    """(key, value) of the largest magnitude; the first such key on a tie."""
    if not differences:
        raise BiasBenchError("there is no difference to pick the largest from")
    key = max(differences, key=lambda name: abs(differences[name]))
    return key, differences[key]


def operating_point(name, data):
    """Lines, levels, replica currents and VDD current of one op run."""
    rows = {len(array) for array in data.values()}
    if rows != {1}:
        raise BiasBenchError(f"run {name}: the operating point holds {', '.join(map(str, sorted(rows)))} "
                             "rows, not one")
    values = {column: float(array[0]) for column, array in data.items()}
    return {
        "line": [values[f"v(vb{line})"] for line in bias.LINE_NAMES],
        "level": [values[f"v(xbias.r{line})"] for line in bias.LINE_NAMES],
        "replica": [values[f"ids_mb{line}"] for line in bias.LINE_NAMES],
        # ngspice gives a source's current flowing in at its positive node
        "vdd_current": -values["i(vdd)"],
    }


@dataclass
class Startup:
    corner: str
    settle_s: float
    final: dict
    end_error_v: float
    end_current: float


def startup(name, data, point):
    """Start-up figures: when every line has settled on its operating point, and how far the end lies from it.

    A line has settled from the last time it was more than SETTLED_V away from the op run's
    value. One that settles after SETTLED_BY of the run, or not at all, fails.
    """
    time = data["time"]
    final, worst_settle = {}, 0.0
    for line, target in zip(bias.LINE_NAMES, point["line"]):
        trace = data[f"v(vb{line})"]
        final[line] = float(trace[-1])
        outside = np.nonzero(np.abs(trace - target) > SETTLED_V)[0]
        if outside.size and outside[-1] == len(trace) - 1:
            raise BiasBenchError(f"run {name}: line {line} has not settled at the end "
                                 f"({final[line] * 1000:.2f} mV against {target * 1000:.2f} mV at the op)")
        settle = float(time[outside[-1] + 1]) if outside.size else 0.0
        # a line that only arrives in the last samples may still be moving
        if settle > time[-1] * SETTLED_BY:
            raise BiasBenchError(f"run {name}: line {line} has not settled at the end (it stays within "
                                 f"{SETTLED_V * 1000:.0f} mV of its op value only from {settle * 1e6:.1f} us, "
                                 f"later than {SETTLED_BY:.0%} of the run)")
        worst_settle = max(worst_settle, settle)
    end_error = max(abs(final[line] - value) for line, value in zip(bias.LINE_NAMES, point["line"]))
    current = -float(data["i(vdd)"][-1])
    return Startup(name, worst_settle, final, end_error, current)


def simulate(sizing_path, limits=None, build="build/biasbench", jobs=None, command=""):
    sizing = bias.sizingfile.load(sizing_path)
    predicted = bias.predictions(sizing)
    _, corners = load_corners(limits or f"signoff/{sizing['design']['name']}.limits.toml")
    missing = [corner.name for corner in corners if corner.name not in predicted]
    if missing:
        raise BiasBenchError(f"the sizing file has no prediction for {', '.join(missing)}; "
                             "run `python -m ladder_sizer bias` on it")
    runs = bench_runs(sizing, corners, build, command)
    results = execute_all(runs, sizing["design"]["kit"], jobs)
    points = {corner.name: operating_point(f"op_{corner.name}", results[f"op_{corner.name}"]["op.dat"])
              for corner in corners}
    rows = [CornerResult(corner, predicted[corner.name], points[corner.name]) for corner in corners]
    starts = []
    for name in STARTUP_CORNERS:
        data = results[f"startup_{name}"]["startup.dat"]
        starts.append(startup(f"startup_{name}", data, points[name]))
    return sizing, rows, starts


def hand_line(sizing, tables, rows):
    """VB5 at tt 27 C from the simulated R5 and the diode's V_GS in the tables, against the simulated VB5."""
    gen = bias.sized_generator(sizing)
    row = next(row for row in rows if row.corner.name == HAND_CORNER)
    index = bias.LINE_NAMES.index(HAND_LINE)
    line = gen.lines[index]
    table = tables.get(bias.NMOS, row.corner.process, row.corner.temp)
    level = row.simulated["level"][index]
    current = row.simulated["replica"][index]
    hand = level + table.vgs_for(current / line.replica.width_um, line.replica.finger_um, line.replica.l_um,
                                 "gate", level)
    return hand, row.simulated["line"][index]


def hand_step(tables):
    """A weak-inversion composite solved on the tables against U_T ln(1 + r)."""
    table = tables.get(bias.NMOS, *HAND_STEP_CORNER)
    replica = bias.Device(10.0, 6, 7.0)
    lower = bias.Device(10.0, 1, 7.0)
    current = HAND_STEP_DENSITY * replica.width_um
    # equal currents, so r is the width ratio alone
    level, _ = bias.composite(table, 0.0, replica, lower, current, current)
    return level / table.ut, math.log1p(replica.width_um / lower.width_um)


# square-law ladder of equation (10), for comparison

SQUARE_LAW_FIT_V = (0.8, 1.0)
SQUARE_LAW_CORNERS = ("tt_27", "ss_0", "ff_85")


def square_law_fit(table, finger_um, l_um):
    """mu Cox and V_T per square from two strong-inversion points of a saturated device."""
    low, high = SQUARE_LAW_FIT_V
    roots = [math.sqrt(table.density(finger_um, l_um, gate, table.axes["vds"][-1]) * l_um) for gate in (low, high)]
    slope = (roots[1] - roots[0]) / (high - low)
    return 2 * slope ** 2, low - roots[0] / slope


def square_law_ladder(sizing, tables, corners):
    """The paper's grounded diodes at the largest current: W/L, and V_GS by square law and on the tables."""
    cell = sizing["cell5"]
    pair = cell["finger_um"] * cell["fingers"] / cell["l_um"]
    current = sizing["design"]["iin_ua"] * 1e-6
    count = len(bias.LINE_NAMES)
    # the first diode is the MSB pair at twice its width, so each line adds one pair overdrive
    ratios = bias.equations.square_law_ladder(2 * pair, pair, count)
    reference = tables.get(bias.NMOS, "tt", 27.0)
    mu_cox, vt = square_law_fit(reference, cell["finger_um"], cell["l_um"])
    square = bias.equations.square_law_lines(2 * pair, pair, count, current, mu_cox, vt)
    rows = []
    for line, ratio, gate in zip(bias.LINE_NAMES, ratios, square):
        width = ratio * cell["l_um"]
        fingers = max(1, math.ceil(width / cell["finger_um"] - 1e-9))
        simulated = []
        for corner in corners:
            table = tables.get(bias.NMOS, corner.process, corner.temp)
            simulated.append(table.vgs_for(current / width, width / fingers, cell["l_um"], "gate"))
        rows.append((line, ratio, gate, simulated))
    return mu_cox, vt, rows


# report

def figure(value, scale=1000, digits=1):
    return f"{value * scale:.{digits}f}"


def worst_line(rows):
    """(corner, line, difference) of the line voltage furthest from its prediction at any corner."""
    largest = {row.corner.name: row.largest for row in rows}
    corner = largest_difference({name: value for name, (_, value) in largest.items()})[0]
    return (corner, *largest[corner])


def report(sizing, rows, starts, tables, path, command):
    gen = bias.sized_generator(sizing)
    worst_corner, worst_name, worst_value = worst_line(rows)
    worst_row = next(row for row in rows if row.corner.name == worst_corner)

    sizes = [(f"VB{line.name.upper()}", f"{line.replica.fingers} x {line.replica.finger_um:g} / {line.replica.l_um:g}",
              f"{line.lower.fingers} x {line.lower.finger_um:.2f} / {line.lower.l_um:g}",
              f"{line.mirror_fingers} of {gen.reference.fingers}", line.level, f"{line.target_ut:g}")
             for line in gen.lines]
    corner_rows = []
    for row in rows:
        line, value = row.largest
        steps = []
        below = 0.0
        for level in row.simulated["level"]:
            steps.append((level - below) / thermal_voltage(row.corner.temp))
            below = level
        margin = min(step - target.target_ut for step, target in zip(steps, gen.lines))
        corner_rows.append((row.corner.name, f"VB{line.upper()}", figure(value, digits=2),
                            figure(max(abs(d) for d in row.differences("level")), digits=2),
                            f"{margin:+.3f}",
                            figure(row.predicted["vdd_current"], 1e6, 3), figure(row.simulated["vdd_current"], 1e6, 3)))
    detail = [(f"VB{line.upper()}", figure(predicted, digits=2), figure(simulated, digits=2),
               figure(simulated - predicted, digits=2), figure(level_p, digits=2), figure(level_s, digits=2))
              for line, predicted, simulated, level_p, level_s in
              zip(bias.LINE_NAMES, worst_row.predicted["line"], worst_row.simulated["line"],
                  worst_row.predicted["level"], worst_row.simulated["level"])]
    start_rows = [(start.corner.replace("startup_", ""), figure(start.settle_s, 1e6, 2),
                   figure(start.end_error_v, digits=3), figure(start.end_current, 1e6, 3)) for start in starts]

    hand_vb, simulated_vb = hand_line(sizing, tables, rows)
    table_step, hand_ut = hand_step(tables)
    mu_cox, vt, ladder = square_law_ladder(sizing, tables, [row.corner for row in rows
                                                            if row.corner.name in SQUARE_LAW_CORNERS])
    ladder_rows = [(f"VB{line.upper()}", f"{ratio:.2f}", figure(gate)) + tuple(figure(value) for value in simulated)
                   for line, ratio, gate, simulated in ladder]
    own = {row.corner.name: row.simulated["line"] for row in rows}

    text = "\n".join([
        f".. Generated by `{command}`; do not edit.",
        "",
        "Bias generator: simulated against predicted",
        "============================================",
        "",
        f"Every figure here comes from one run of `{command}` on the schematic netlist that "
        "`python -m ladder_sizer netlist` writes from the sizing file. Each operating point has the cells' pair "
        "devices on their lines as loads. The predictions are the ones that `python -m ladder_sizer bias` wrote "
        "into the sizing file from the device tables.",
        "",
        "Sizes",
        "-----",
        "",
        "Widths are fingers times finger width over length, in um. The replica is MB and the lower device ML.",
        "",
        rst_table(("Line", "Replica", "Lower", "Mirror", "Level", "Step target (U_T)"), sizes),
        "",
        "Line voltages at every corner",
        "-----------------------------",
        "",
        f"The largest difference between a simulated and a predicted line voltage is {abs(worst_value) * 1000:.2f} "
        f"mV (VB{worst_name.upper()} at {worst_corner}). The aim is {AIM_V * 1000:.0f} mV and the "
        "specification's band (bias_prediction) is 15 mV. The step margin is the smallest simulated step less "
        "its target, in U_T, and the current is the generator's current from VDD, with IREF.",
        "",
        rst_table(("Corner", "Worst line", "Line error (mV)", "Largest level error (mV)", "Step margin (U_T)",
                   "Predicted current (uA)", "Simulated current (uA)"), corner_rows),
        "",
        f"At {worst_corner}, in mV:",
        "",
        rst_table(("Line", "Predicted", "Simulated", "Difference", "Level predicted", "Level simulated"), detail),
        "",
        "Start-up",
        "--------",
        "",
        "A transient starts from every node at 0 V, with the supply and IREF on from the start. Settling is "
        f"the last time a line leaves a band of {SETTLED_V * 1000:.0f} mV around its value in the operating "
        "point, and the end error is the largest difference from that value at the end of the run.",
        "",
        rst_table(("Corner", "Settled after (us)", "End against op (mV)", "Current from VDD at the end (uA)"),
                  start_rows),
        "",
        "Hand checks",
        "-----------",
        "",
        f"A weak-inversion self-cascode (replica of 6 x 10 / 7 um at {HAND_STEP_DENSITY:g} A/um over a lower "
        f"device of 10 / 7 um with the same current, r = 6) at {HAND_STEP_CORNER[0]} {HAND_STEP_CORNER[1]:g} C "
        f"steps {table_step:.3f} U_T on the tables, against U_T ln(1 + r) = {hand_ut:.3f} U_T. "
        f"VB{HAND_LINE} at {HAND_CORNER} is the simulated R{HAND_LINE} plus the V_GS that the tables give a diode "
        f"at the simulated replica current, {hand_vb * 1000:.2f} mV, against {simulated_vb * 1000:.2f} mV "
        "simulated.",
        "",
        "The paper's ladder of grounded diodes",
        "-------------------------------------",
        "",
        "Equation (10) sizes each line's diode so that the line above adds one overdrive of a pair device, "
        "here the MSB pair (the first diode is that pair at twice its width, at the full input current). "
        f"The square-law column uses mu Cox = {mu_cox * 1e6:.1f} uA/V2 and V_T = {vt * 1000:.0f} mV, fitted "
        f"to the tables at tt 27 C between V_GS of {SQUARE_LAW_FIT_V[0]:g} and {SQUARE_LAW_FIT_V[1]:g} V. "
        "The other columns are the same diodes on the tables, in mV.",
        "",
        rst_table(("Line", "W/L", "Square law") + tuple(SQUARE_LAW_CORNERS), ladder_rows),
        "",
        "The generator's own lines at the same corners, simulated, in mV:",
        "",
        rst_table(("Line",) + tuple(SQUARE_LAW_CORNERS),
                  [(f"VB{line.upper()}",) + tuple(figure(own[name][index]) for name in SQUARE_LAW_CORNERS)
                   for index, line in enumerate(bias.LINE_NAMES)]),
        "",
    ])
    printed = summary(rows, starts, (table_step, hand_ut), (hand_vb, simulated_vb))
    if path:
        write_atomic(path, text)
    return printed


def summary(rows, starts, step, line):
    """The printed lines: worst line error, latest start-up and both hand checks, in mV and us."""
    corner, name, value = worst_line(rows)
    if not starts:
        raise BiasBenchError("there is no start-up run to summarise")
    return "\n".join([
        f"largest line error {abs(value) * 1000:.2f} mV (VB{name.upper()} at {corner})",
        f"start-up settled after {max(start.settle_s for start in starts) * 1e6:.2f} us at most",
        f"hand step {step[0]:.3f} U_T against {step[1]:.3f}; hand VB{HAND_LINE} {line[0] * 1000:.2f} mV "
        f"against {line[1] * 1000:.2f} mV",
    ])
