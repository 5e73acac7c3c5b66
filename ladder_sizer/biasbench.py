"""The bias generator simulated alone: operating points at every corner and start-up from 0 V."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import LadderError, bias, kit
from .limits import default_path, load, load_corners
from .netlist import bias_name, bias_netlist
from .render import render, write_atomic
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
HAND_STEP_REPLICA = bias.Device(10.0, 6, 7.0)
HAND_STEP_LOWER = bias.Device(10.0, 1, 7.0)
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
    replica, lower = HAND_STEP_REPLICA, HAND_STEP_LOWER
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


def size_rows(gen):
    return [(f"VB{line.name.upper()}", f"{line.replica.fingers} x {line.replica.finger_um:g} / {line.replica.l_um:g}",
             f"{line.lower.fingers} x {line.lower.finger_um:.2f} / {line.lower.l_um:g}",
             f"{line.mirror_fingers} of {gen.reference.fingers}", line.level, f"{line.target_ut:g}")
            for line in gen.lines]


def corner_rows(rows, gen):
    """Each corner's worst line, level error, least step margin in U_T and current from VDD."""
    out = []
    for row in rows:
        line, value = row.largest
        steps = []
        below = 0.0
        for level in row.simulated["level"]:
            steps.append((level - below) / thermal_voltage(row.corner.temp))
            below = level
        margin = min(step - target.target_ut for step, target in zip(steps, gen.lines))
        out.append((row.corner.name, f"VB{line.upper()}", figure(value, digits=2),
                    figure(max(abs(d) for d in row.differences("level")), digits=2), f"{margin:+.3f}",
                    figure(row.predicted["vdd_current"], 1e6, 3), figure(row.simulated["vdd_current"], 1e6, 3)))
    return out


def detail_rows(row):
    return [(f"VB{line.upper()}", figure(predicted, digits=2), figure(simulated, digits=2),
             figure(simulated - predicted, digits=2), figure(level_p, digits=2), figure(level_s, digits=2))
            for line, predicted, simulated, level_p, level_s in
            zip(bias.LINE_NAMES, row.predicted["line"], row.simulated["line"], row.predicted["level"],
                row.simulated["level"])]


def start_rows(starts):
    return [(start.corner.replace("startup_", ""), figure(start.settle_s, 1e6, 2),
             figure(start.end_error_v, digits=3), figure(start.end_current, 1e6, 3)) for start in starts]


def ladder_rows(ladder):
    return [(f"VB{line.upper()}", f"{ratio:.2f}", figure(gate)) + tuple(figure(value) for value in simulated)
            for line, ratio, gate, simulated in ladder]


def own_rows(rows):
    own = {row.corner.name: row.simulated["line"] for row in rows}
    return [(f"VB{line.upper()}",) + tuple(figure(own[name][index]) for name in SQUARE_LAW_CORNERS)
            for index, line in enumerate(bias.LINE_NAMES)]


def hand_models(sizing, tables, sizing_path):
    """The models of the tables that the hand checks read, which must be those the sizing was made on."""
    sized_on = sizing["source"]["tables"]
    if tables.version != sized_on:
        raise BiasBenchError(f"the hand checks read tables of the {tables.version} in {tables.folder}, but "
                             f"{sizing_path} was sized on tables of the {sized_on}")
    return sized_on


def report_context(sizing, rows, starts, command, sizing_path, models, step, line, ladder):
    worst_corner, worst_name, worst_value = worst_line(rows)
    gen = bias.sized_generator(sizing)
    mu_cox, vt, ladder = ladder
    return {
        "command": command, "sizing_path": str(sizing_path), "models": models,
        "worst": {"corner": worst_corner, "line": worst_name, "error_mv": abs(worst_value) * 1000},
        "aim_mv": AIM_V * 1000, "settled_mv": SETTLED_V * 1000,
        "size_rows": size_rows(gen), "corner_rows": corner_rows(rows, gen),
        "detail_rows": detail_rows(next(row for row in rows if row.corner.name == worst_corner)),
        "start_rows": start_rows(starts),
        "step": {"replica": HAND_STEP_REPLICA, "lower": HAND_STEP_LOWER, "density": HAND_STEP_DENSITY,
                 "ratio": HAND_STEP_REPLICA.width_um / HAND_STEP_LOWER.width_um,
                 "process": HAND_STEP_CORNER[0], "temp": HAND_STEP_CORNER[1], "tables_ut": step[0],
                 "hand_ut": step[1]},
        "line": {"name": HAND_LINE, "corner": HAND_CORNER, "hand_mv": line[0] * 1000,
                 "simulated_mv": line[1] * 1000},
        "fit": {"mu_cox_ua": mu_cox * 1e6, "vt_mv": vt * 1000, "low": SQUARE_LAW_FIT_V[0],
                "high": SQUARE_LAW_FIT_V[1], "corners": tuple(SQUARE_LAW_CORNERS)},
        "ladder_rows": ladder_rows(ladder), "own_rows": own_rows(rows),
    }


def report(sizing, rows, starts, tables, path, command, sizing_path, limits_path=None):
    """Write the report to path, when given, and return the printed summary."""
    band_mv = load(limits_path or default_path(sizing["design"]["name"])).most("bias_prediction", "mV")
    line = hand_line(sizing, tables, rows)
    step = hand_step(tables)
    ladder = square_law_ladder(sizing, tables, [row.corner for row in rows if row.corner.name in SQUARE_LAW_CORNERS])
    models = hand_models(sizing, tables, sizing_path)
    printed = summary(rows, starts, step, line)
    if path:
        write_atomic(path, render("bias_check.rst.j2", **report_context(sizing, rows, starts, command, sizing_path,
                                                                        models, step, line, ladder),
                                              band_mv=band_mv))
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
