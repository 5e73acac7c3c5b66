"""Device tables against direct ngspice operating points, and a hand check of gm/ID."""

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import LadderError, kit
from .render import render, write_atomic
from .spice import MARKER, Run, execute_all
from .tables import AXES, Tables, thermal_voltage

HAND_BAND = 0.05
AXIS_TOLERANCE = 1e-9


class CheckError(LadderError):
    pass


@dataclass(frozen=True)
class Figure:
    """One figure taken at every point, its band and how it is printed."""
    name: str
    band: float
    unit: str
    scale: float

    def text(self, value):
        return f"{value * self.scale:+.3f} {self.unit}"

    @property
    def band_text(self):
        return f"{self.band * self.scale:g} {self.unit}"


# gm/ID shares the current's band, see doc/tables.rst
FIGURES = {"current": Figure("current", 0.01, "%", 100.0),
           "vgs": Figure("V_GS", 1e-3, "mV", 1e3),
           "gm_id": Figure("gm/ID", 0.01, "%", 100.0)}


@dataclass(frozen=True)
class Point:
    device: str
    process: str
    temp: float
    finger_um: float
    l_um: float
    vgs: float
    vds: float
    vsb: float

    @property
    def label(self):
        return (f"{self.device} at mos_{self.process} and {self.temp:g} C, finger {self.finger_um:g} um, "
                f"L {self.l_um:g} um, V_GS {self.vgs:.3f} V, V_DS {self.vds:.3f} V, V_SB {self.vsb:.2f} V")


def points_at(device, process, temp, *biases):
    return tuple(Point(device, process, temp, *bias) for bias in biases)


NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# (finger um, L um, V_GS, V_DS, V_SB) on the width and length axes
POINTS = (
    # MSB pair at 1 and 2 U_T, the stack, cell 0, switches and narrow level devices
    points_at(NMOS, "tt", 27.0,
              (10.0, 7.0, 0.43, 0.051, 0.0), (10.0, 7.0, 0.47, 0.038, 0.22), (10.0, 4.0, 0.55, 0.33, 0.27),
              (5.0, 7.0, 0.41, 0.026, 0.41), (0.15, 1.0, 0.37, 0.042, 0.08), (0.5, 0.13, 1.13, 0.047, 0.0),
              (2.0, 0.35, 0.61, 0.72, 0.12), (10.0, 10.0, 0.29, 0.09, 0.0))
    + points_at(PMOS, "tt", 27.0,
                (2.0, 0.13, 1.18, 0.61, 0.0), (10.0, 7.0, 0.42, 0.05, 0.05), (0.15, 2.0, 0.52, 0.031, 0.18),
                (5.0, 1.0, 0.63, 0.83, 0.33), (1.0, 4.0, 0.38, 0.06, 0.52))
    + points_at(NMOS, "ss", 0.0,
                (10.0, 7.0, 0.53, 0.047, 0.5), (0.15, 4.0, 0.61, 0.066, 0.5), (10.0, 0.5, 0.71, 0.35, 0.5),
                (1.0, 7.0, 0.49, 0.028, 0.13))
    + points_at(NMOS, "ff", 85.0,
                (10.0, 7.0, 0.33, 0.06, 0.5), (0.5, 2.0, 0.27, 0.045, 0.5), (5.0, 0.2, 0.85, 0.55, 0.5),
                (2.0, 10.0, 0.24, 0.083, 0.07))
    + points_at(PMOS, "ss", 0.0,
                (10.0, 7.0, 0.61, 0.05, 0.5), (0.5, 1.0, 0.72, 0.038, 0.5), (2.0, 0.13, 1.09, 0.45, 0.0))
    + points_at(PMOS, "ff", 85.0,
                (10.0, 7.0, 0.33, 0.07, 0.5), (0.15, 0.35, 0.55, 0.09, 0.5), (5.0, 4.0, 0.71, 0.9, 0.21))
    + points_at(NMOS, "sf", 85.0, (10.0, 7.0, 0.41, 0.053, 0.33), (1.0, 0.13, 0.91, 0.065, 0.1))
    + points_at(NMOS, "fs", 0.0, (10.0, 4.0, 0.51, 0.33, 0.2), (0.5, 7.0, 0.47, 0.035, 0.44))
    + points_at(PMOS, "sf", 0.0, (10.0, 7.0, 0.5, 0.05, 0.25))
    + points_at(PMOS, "fs", 85.0, (1.0, 2.0, 0.45, 0.07, 0.4))
    + points_at(NMOS, "tt", 85.0, (10.0, 7.0, 0.39, 0.034, 0.3))
    + points_at(NMOS, "tt", 0.0, (10.0, 7.0, 0.45, 0.055, 0.1))
)

# fingers between two widths of the axis, at lengths on it
BETWEEN = (
    # MA6 and MA7 of the MSB cell and the cell bench's cascode beside cell 4
    points_at(NMOS, "tt", 27.0, (7.76, 7.0, 0.45, 0.12, 0.24), (7.76, 7.0, 0.194, 0.112, 0.192),
              (8.88, 7.0, 0.194, 0.56, 0.192))
    + points_at(NMOS, "tt", 27.0, (0.7, 0.13, 0.61, 0.305, 0.0), (3.5, 2.0, 0.45, 0.055, 0.0),
                (6.0, 0.5, 0.51, 0.055, 0.0))
    # the narrow-width effect bends the current faster than the interpolation follows here
    + points_at(NMOS, "tt", 27.0, (0.3, 0.13, 0.61, 0.305, 0.0))
)

# Held out: finger and L both between two values of their axes. The fingers are trimmed widths
# that the sizing reads between two of the axis (MA6 and MA7 of cells 5 to 2 and the generator's
# lower devices, in sizing/cdn6_n.toml and sizing/cdn6_p.toml), at their own biases.
HELD_OUT = (
    points_at(NMOS, "tt", 0.0, (6.76, 5.5, 0.43, 0.12, 0.4), (6.76, 3.0, 0.27, 0.105, 0.4),
              (7.63, 8.5, 0.265, 0.045, 0.15))
    + points_at(NMOS, "tt", 27.0, (6.76, 5.5, 0.45, 0.12, 0.24), (7.53, 3.0, 0.194, 0.112, 0.192),
                (4.71, 8.5, 0.261, 0.026, 0.29), (7.82, 1.5, 0.37, 0.06, 0.1), (6.76, 0.75, 0.45, 0.3, 0.0))
    + points_at(NMOS, "tt", 85.0, (9.21, 5.5, 0.35, 0.06, 0.3))
    + points_at(NMOS, "ss", 0.0, (8.99, 5.5, 0.51, 0.05, 0.4))
    + points_at(NMOS, "ff", 85.0, (7.82, 3.0, 0.31, 0.08, 0.4))
    + points_at(NMOS, "sf", 85.0, (4.7, 5.5, 0.37, 0.055, 0.33))
    + points_at(NMOS, "fs", 0.0, (9.29, 8.5, 0.45, 0.035, 0.44))
    + points_at(PMOS, "tt", 0.0, (8.62, 1.5, 0.43, 0.12, 0.4))
    + points_at(PMOS, "tt", 27.0, (6.68, 3.0, 0.45, 0.12, 0.24), (8.94, 1.5, 0.41, 0.05, 0.2))
    + points_at(PMOS, "ss", 0.0, (7.31, 3.0, 0.51, 0.05, 0.3))
    + points_at(PMOS, "ff", 85.0, (5.36, 1.5, 0.33, 0.07, 0.4))
    + points_at(PMOS, "fs", 85.0, (4.94, 5.5, 0.45, 0.07, 0.4))
    + points_at(PMOS, "sf", 0.0, (8.88, 3.0, 0.41, 0.05, 0.2))
)

# each list with its rule: (name, finger on its axis, L on its axis, points)
POINT_LISTS = (("on the axes", True, True, POINTS), ("fingers between widths", False, True, BETWEEN),
               ("held out", False, False, HELD_OUT))
ALL_POINTS = POINTS + BETWEEN + HELD_OUT


def on_axis(value, axis):
    return bool(np.any(np.isclose(axis, value, rtol=0, atol=AXIS_TOLERANCE)))


def placement(point):
    """Whether the finger and the length each lie on their axis."""
    return on_axis(point.finger_um, AXES.finger_um), on_axis(point.l_um, AXES.l_um)


def rule_breaks(points, finger_on_axis, l_on_axis):
    """The points that break a list's rule.

    Finger and L must lie on or off their axes as the list says and inside both axes, and at
    least one bias must lie off its nodes, so that every figure is interpolated.
    """
    axes = AXES.values()
    breaks = []
    for point in points:
        inside = all(axes[axis][0] <= value <= axes[axis][-1]
                     for axis, value in (("finger_um", point.finger_um), ("l_um", point.l_um)))
        on_nodes = all(on_axis(value, axes[axis])
                       for axis, value in (("vgs", point.vgs), ("vds", point.vds), ("vsb", point.vsb)))
        if placement(point) != (finger_on_axis, l_on_axis) or not inside or on_nodes:
            breaks.append(point)
    return breaks


# Two points a decade apart in weak inversion, for the slope that gm/ID must equal there. Their
# V_GS are chosen from the tables at tt 27 C; the current ratio is read from ngspice.
HAND_DEVICE = (NMOS, "tt", 27.0, 10.0, 7.0, 0.5, 0.0)
HAND_DENSITIES = (1e-9, 1e-8)

# The other quantities at one point on the nodes of every axis, so that the table holds its own
# figure there: gm/ID against ngspice's op, gds/ID against a step of V_DS, the gate capacitance
# against the gate current at 1 MHz, and the saturation voltage against 2 / (n gm/ID), which
# holds in strong inversion with n from the weak-inversion slope.
QUANTITY_POINT = Point(NMOS, "tt", 27.0, 10.0, 7.0, 0.6, 0.6, 0.0)
QUANTITY_STEP_V = 0.01
QUANTITY_FREQUENCY_HZ = 1e6
QUANTITY_BANDS = {"gm_id": 0.01, "gds_id": 0.02, "cgg_w": 0.02, "vdsat": 0.10}


@dataclass
class Result:
    point: Point
    density_sim: float
    density_table: float
    vgs_table: float
    gm_id_sim: float
    gm_id_table: float
    kit_version: str

    @property
    def errors(self):
        """Each figure's error, positive where the table reads high."""
        return {"current": self.density_table / self.density_sim - 1.0,
                "vgs": self.vgs_table - self.point.vgs,
                "gm_id": self.gm_id_table / self.gm_id_sim - 1.0}

    @property
    def current_error(self):
        return self.errors["current"]

    @property
    def vgs_error(self):
        return self.errors["vgs"]

    @property
    def gm_id_error(self):
        return self.errors["gm_id"]

    def met(self, figure):
        return within(figure, self.errors[figure])

    @property
    def missed(self):
        return [figure for figure in FIGURES if not self.met(figure)]

    @property
    def passed(self):
        return not self.missed

    def missed_text(self):
        names = [FIGURES[figure].name for figure in self.missed]
        return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)

    def errors_text(self):
        return ", ".join(f"{FIGURES[figure].name} {FIGURES[figure].text(error)}"
                         for figure, error in self.errors.items())


def within(figure, error):
    return abs(error) <= FIGURES[figure].band


def largest(results, figure):
    """The result whose error in one figure is largest in magnitude."""
    return max(results, key=lambda result: abs(result.errors[figure]))


@dataclass
class HandCheck:
    vgs_low: float
    vgs_high: float
    current_low: float
    current_high: float
    gm_id_table: float

    @property
    def gm_id_hand(self):
        """The weak-inversion slope: ln of the current ratio over the V_GS step."""
        return math.log(self.current_high / self.current_low) / (self.vgs_high - self.vgs_low)

    @property
    def difference(self):
        return self.gm_id_table / self.gm_id_hand - 1.0

    @property
    def passed(self):
        return abs(self.difference) <= HAND_BAND


@dataclass
class QuantityCheck:
    quantity: str
    table: float
    reference: float
    how: str

    @property
    def difference(self):
        return self.table / self.reference - 1.0

    @property
    def passed(self):
        return abs(self.difference) <= QUANTITY_BANDS[self.quantity]


def quantity_references(values, point, slope_factor):
    """gm/ID, gds/ID, gate capacitance per um and saturation voltage from the reference run."""
    ids, gm, low, high = values["ids"], values["gm"], values["ids_low"], values["ids_high"]
    if not (ids > 0 and low > 0 and high > 0):
        raise CheckError(f"point {point}: ngspice gives no positive drain current")
    if not high > low:
        raise CheckError(f"point {point}: the current does not rise with V_DS ({low:g} A to {high:g} A)")
    capacitance = -values["ig_imag"] / (2 * math.pi * QUANTITY_FREQUENCY_HZ)
    if not capacitance > 0:
        raise CheckError(f"point {point}: the gate current at {QUANTITY_FREQUENCY_HZ:g} Hz does not lead "
                         f"the gate voltage ({values['ig_imag']:g} A imaginary)")
    gm_id = gm / ids
    return {"gm_id": gm_id,
            "gds_id": (high - low) / (2 * QUANTITY_STEP_V) / ids,
            "cgg_w": capacitance / point.finger_um,
            "vdsat": 2.0 / (slope_factor * gm_id)}


QUANTITY_HOW = {
    "gm_id": "gm / I_D from the operating point",
    "gds_id": f"drain currents {QUANTITY_STEP_V * 1000:g} mV either side of V_DS",
    "cgg_w": f"gate current of an ac run at {QUANTITY_FREQUENCY_HZ / 1e6:g} MHz",
    "vdsat": "2 / (n gm/ID), n from the weak-inversion slope",
}


def quantity_deck(point, kit_name, command):
    copies = [{"index": index, "vds": f"{point.vds + step:g}", "ac": 1 if index == 0 else 0}
              for index, step in enumerate((0.0, -QUANTITY_STEP_V, QUANTITY_STEP_V))]
    return render("table_quantities.spice.j2", model=point.device, process=point.process,
                  temp=f"{point.temp:g}", command=command, library=kit.mos_library(kit_name),
                  pmos=point.device.endswith("pmos"), copies=copies, vgs=f"{point.vgs:g}",
                  vsb=f"{point.vsb:g}", finger_um=f"{point.finger_um:g}", l_um=f"{point.l_um:g}",
                  frequency=f"{QUANTITY_FREQUENCY_HZ:g}", marker=MARKER)


QUANTITY_COLUMNS = ("ids", "gm", "ids_low", "ids_high", "ig_real", "ig_imag")


def group_name(device, process, temp):
    return f"{device}_{process}_{temp:g}C"


def hand_points(tables):
    device, process, temp, finger, length, vds, vsb = HAND_DEVICE
    table = tables.get(device, process, temp)
    return [Point(device, process, temp, finger, length, round(table.vgs_for(density, finger, length, vds, vsb), 6),
                  vds, vsb) for density in HAND_DENSITIES]


def deck(device, process, temp, points, kit_name, command):
    context = [{"index": index, "finger_um": f"{point.finger_um:g}", "l_um": f"{point.l_um:g}",
                "vgs": f"{point.vgs:g}", "vds": f"{point.vds:g}", "vsb": f"{point.vsb:g}"}
               for index, point in enumerate(points)]
    return render("table_check.spice.j2", model=device, process=process, temp=f"{temp:g}", command=command,
                  library=kit.mos_library(kit_name), pmos=device.endswith("pmos"), points=context, marker=MARKER)


def simulated(points, results):
    """ngspice's current density and gm/ID of each point of one run, in the points' order."""
    table = results.get("op.dat", {})
    missing = [column for index in range(len(points)) for column in (f"ids{index}", f"gm{index}")
               if column not in table]
    if missing:
        raise CheckError(f"the operating points lack {', '.join(missing)}")
    values = []
    for index, point in enumerate(points):
        ids, gm = float(table[f"ids{index}"][0]), float(table[f"gm{index}"][0])
        if not ids > 0:
            raise CheckError(f"point {point}: ngspice gives no positive drain current ({ids:g} A)")
        if not gm > 0:
            raise CheckError(f"point {point}: ngspice gives no positive gm ({gm:g} S)")
        values.append((ids / point.finger_um, gm / ids))
    return values


def compare(point, table, density_sim, gm_id_sim):
    bias = (point.finger_um, point.l_um, point.vgs, point.vds, point.vsb)
    return Result(point, density_sim, table.density(*bias),
                  table.vgs_for(density_sim, point.finger_um, point.l_um, point.vds, point.vsb),
                  gm_id_sim, table.gm_id(*bias), table.kit_version)


def check(folder, kit_name, build, jobs=None, points=ALL_POINTS, command="python -m ladder_sizer tablecheck"):
    """Every point against ngspice, the hand check and the other quantities at one point."""
    tables = Tables(folder, kit_name)
    hand = hand_points(tables)
    groups = {}
    for point in list(points) + hand:
        groups.setdefault((point.device, point.process, point.temp), []).append(point)

    runs = []
    for (device, process, temp), members in groups.items():
        name = group_name(device, process, temp)
        runs.append(Run(name, Path(build) / name, deck(device, process, temp, members, kit_name, command),
                        (("op.dat", tuple(itertools.chain.from_iterable(
                            (f"ids{index}", f"gm{index}") for index in range(len(members))))),)))
    runs.append(Run("quantities", Path(build) / "quantities", quantity_deck(QUANTITY_POINT, kit_name, command),
                    (("quantities.dat", QUANTITY_COLUMNS),)))
    outputs = execute_all(runs, kit_name, jobs)

    simulation = {}
    for (device, process, temp), members in groups.items():
        for point, value in zip(members, simulated(members, outputs[group_name(device, process, temp)])):
            simulation[point] = value

    results = [compare(point, tables.get(point.device, point.process, point.temp), *simulation[point])
               for point in points]
    low, high = hand
    device, process, temp, finger, length, vds, vsb = HAND_DEVICE
    middle = 0.5 * (low.vgs + high.vgs)
    gm_id = tables.get(device, process, temp).gm_id(finger, length, middle, vds, vsb)
    hand_check = HandCheck(low.vgs, high.vgs, simulation[low][0], simulation[high][0], gm_id)

    columns = outputs["quantities"]["quantities.dat"]
    values = {column: float(columns[column][0]) for column in QUANTITY_COLUMNS}
    slope_factor = 1.0 / (thermal_voltage(temp) * hand_check.gm_id_hand)
    point = QUANTITY_POINT
    references = quantity_references(values, point, slope_factor)
    table = tables.get(point.device, point.process, point.temp)
    quantities = [QuantityCheck(quantity, table.lookup(quantity, point.finger_um, point.l_um, point.vgs,
                                                       point.vds, point.vsb),
                                references[quantity], QUANTITY_HOW[quantity])
                  for quantity in QUANTITY_BANDS]
    return results, hand_check, quantities


QUANTITY_FORMATS = {"gm_id": ("{:.3f} /V", 1.0), "gds_id": ("{:.4f} /V", 1.0),
                    "cgg_w": ("{:.3f} fF/um", 1e15), "vdsat": ("{:.1f} mV", 1e3)}


def quantity_cell(quantity, value):
    text, scale = QUANTITY_FORMATS[quantity]
    return text.format(value * scale)


# where finger and L lie against their axes, in the report's order; its template gives each a title
PLACEMENTS = {(True, True): "on_axes", (False, True): "between_widths", (True, False): "between_lengths",
              (False, False): "held_out"}


def result_row(result):
    point = result.point
    return (point.device, f"{point.process} {point.temp:g} C", f"{point.finger_um:g} um", f"{point.l_um:g} um",
            f"{point.vgs:.3f} V", f"{point.vds:.3f} V", f"{point.vsb:.2f} V", f"{result.density_sim:.3e} A/um",
            FIGURES["current"].text(result.current_error), FIGURES["vgs"].text(result.vgs_error),
            f"{result.gm_id_sim:.2f} /V", FIGURES["gm_id"].text(result.gm_id_error),
            "met" if result.passed else "miss")


def sections(results):
    """The results grouped by where finger and L lie against their axes, each with its largest errors."""
    groups = []
    for key, placement_name in PLACEMENTS.items():
        members = [result for result in results if placement(result.point) == key]
        if members:
            largest_text = {figure: spec.text(largest(members, figure).errors[figure])
                            for figure, spec in FIGURES.items()}
            groups.append({"placement": placement_name, "largest": largest_text,
                           "rows": [result_row(result) for result in members]})
    return groups


def quantity_row(check):
    return (check.quantity, quantity_cell(check.quantity, check.table), quantity_cell(check.quantity, check.reference),
            check.how, f"{check.difference * 100:+.2f} %", f"{QUANTITY_BANDS[check.quantity] * 100:g} %",
            "met" if check.passed else "miss")


def models(results):
    """The kit models that every result's table was built from."""
    versions = {result.kit_version for result in results}
    if len(versions) != 1:
        raise CheckError(f"the results come from tables of {len(versions)} model versions, not one: "
                         f"{', '.join(sorted(versions))}")
    return versions.pop()


def report(results, hand, quantities, command):
    device, process, temp, finger, length, vds, vsb = HAND_DEVICE
    return render("tables_check.rst.j2", command=command, models=models(results), results=results,
                  figures=FIGURES, met={figure: sum(result.met(figure) for result in results) for figure in FIGURES},
                  misses=[result for result in results if not result.passed], sections=sections(results),
                  hand=hand, hand_device=Point(device, process, temp, finger, length, 0.0, vds, vsb),
                  densities=HAND_DENSITIES, hand_band=HAND_BAND,
                  slope_factor=1.0 / (thermal_voltage(temp) * hand.gm_id_hand),
                  quantity_point=QUANTITY_POINT, quantities=quantities,
                  quantity_misses=[check for check in quantities if not check.passed],
                  quantity_rows=[quantity_row(check) for check in quantities])


def write_report(path, results, hand, quantities, command):
    return write_atomic(path, report(results, hand, quantities, command))


def summary(results, hand, quantities):
    lines = []
    for figure, spec in FIGURES.items():
        worst = largest(results, figure)
        count = sum(result.met(figure) for result in results)
        lines.append(f"{spec.name}: {count} of {len(results)} points within {spec.band_text}, largest error "
                     f"{spec.text(worst.errors[figure])} ({worst.point.label})")
    lines += [f"miss: {result.point.label}: {result.errors_text()}" for result in results if not result.passed]
    lines.append(f"weak-inversion slope {hand.gm_id_hand:.2f} /V by hand, gm/ID {hand.gm_id_table:.2f} /V "
                 f"from the table ({hand.difference * 100:+.2f} %{'' if hand.passed else ', MISSED'})")
    lines += [f"{check.quantity} {quantity_cell(check.quantity, check.table)} from the table, "
              f"{quantity_cell(check.quantity, check.reference)} from {check.how} "
              f"({check.difference * 100:+.2f} %{'' if check.passed else ', MISSED'})" for check in quantities]
    return "\n".join(lines)
