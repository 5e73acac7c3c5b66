"""Sizing of the whole divider from its design file, on the device tables.

The pair size comes from a search over length, finger width and finger count against the
matching target at tt 0 C. The cells are scaled from it (or kept alike), each cell gets its
replica chain, the bias generator is sized at every corner, MA6 and MA7 are trimmed on the
table model of the whole divider (ladder_sizer.stack), and the model then predicts node
voltages, the compliance voltage and the figures of the compliance budget at every corner.
"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import LadderError, bias, design, equations, progress, sizingfile, stack
from .bias import Device
from .limits import load as load_limits
from .linearity import worst_code
from .mismatch import mismatch, predict as predict_spread, spread_text
from .render import write_atomic
from .sizingfile import candidate_text, prediction_text, section_text
from .tables import AXES, TableError

BITS = design.BITS
LEVEL_NAMES = ("s5", "d5", "d4", "d3", "d2", "d1", "d0")

# levels: S5 at 4 U_T, the steps from 2 U_T down by a quarter to 1 U_T
S5_UT = 4.0
FIRST_STEP_UT = 2.0
STEP_FALL_UT = 0.25
LEAST_STEP_UT = 1.0

# matching target, sigma of DNL at the major carry where gm/ID is highest
SIGMA_DNL_LSB = 0.13
MATCHING_CORNER = ("tt", 0.0)
MISMATCH_CORNERS = (("tt", 27.0), ("tt", 0.0), ("tt", 85.0))
# Headroom: the MSB pair at its V_DS of d5 sits below its level by more than its diode replica
# does, and S5 must keep 3 U_T for the feeding mirror out of its 4 U_T. Half of that margin is
# left for the pair; the rest is for the levels' spread, the tables' reading and the mirror.
SAG_LIMIT_UT = 0.5

# pair search; sixteen fingers are eight two-finger units a device in the MSB cell's
# common-centroid array, so the count goes in steps of 16
LENGTHS_UM = (2.0, 4.0, 7.0, 10.0)
FINGER_COUNTS = (16, 32)
FINGERS_UM = tuple(value for value in AXES.finger_um if value >= 0.5)

# MA8, MA9: the top devices on VB_C take the output swing at this length, and hold MA6's drain
# on S_C like MC, so they run at the V_GS of VB_C's replica, read at this corner and V_DS
TOP_L_UM = 4.0
TOP_CORNER = ("tt", 27.0)
TOP_VDS_V = 0.3
# MA6, MA7 start with fingers of at most this width, so that the trim has room up to 10 um
UPPER_START_FINGER_UM = 7.5
TRIM_FINGER_UM = (0.5, 10.0)
TRIM_STEP_UM = 0.01
TRIM_PASSES = 3
MAX_FINGER_DOUBLINGS = 3
TRIM_CORNERS = (("tt", 0.0), ("tt", 27.0), ("tt", 85.0))
# every array of the MSB cell is split over the common centroid's four rows
ROW_FINGERS = 4

SWITCH = {"l_um": 0.13, "nmos_w_um": 1.0, "pmos_w_um": 2.0, "inverter_nmos_w_um": 0.5,
          "inverter_pmos_w_um": 1.0}
BIAS = {"mirror_finger_um": 1.0, "mirror_l_um": 4.0, "reference_fingers": 16}

# compliance: OUT stepped down from the top of its range until a code moves by more than the
# compliance row's limit
COMPLIANCE_STEP_V = 0.02
COMPLIANCE_RESOLUTION_V = 1e-4
# our target for change_lsb on the schematic, which leaves the rest of the compliance row's
# limit to mismatch and extraction
CHANGE_BUDGET_LSB = 0.25
# OUT steps of the compliance bench
CHANGE_STEP_V = 0.05
NOMINAL_V = 0.75
SUPPLY_TOLERANCE_V = 1e-9


class SizingError(LadderError):
    pass


# design rules

def levels(bits):
    problem = design.bits_problem(bits)
    if problem:
        raise SizingError(f"[design] bits = {bits} {problem}")
    steps = [max(LEAST_STEP_UT, FIRST_STEP_UT - STEP_FALL_UT * position) for position in range(bits)]
    return dict(zip(LEVEL_NAMES, [S5_UT] + steps))


def devices(polarity):
    return bias.devices(polarity)


def magnitudes(design_data, values):
    """Voltages of a pin range as magnitudes from the block's rail, lowest first."""
    if design_data.polarity == "n":
        return tuple(sorted(values))
    return tuple(sorted(round(design_data.vdd - value, 9) for value in values))


# cells

def cell_current(iin, index, bits=BITS):
    """Current of one pair device of cell index."""
    return iin / 2 ** (bits - index)


def cell_devices(finger_um, fingers, l_um, cells, bits=BITS):
    """The pair of each cell from cell 5's, or None where a scaled cell needs a finger off the axis."""
    result = {}
    for index in range(bits):
        if cells == "uniform":
            result[index] = Device(finger_um, fingers, l_um)
            continue
        share = 2 ** (bits - 1 - index)
        if fingers % share == 0:
            result[index] = Device(finger_um, fingers // share, l_um)
        else:
            width = finger_um * fingers / share
            if not any(abs(width - value) < 1e-9 for value in FINGERS_UM):
                return None
            result[index] = Device(width, 1, l_um)
    return result


def density(iin, index, device):
    return cell_current(iin, index) / device.width_um


def whole_fingers(current, line_density, finger_um, what):
    """Fingers of finger_um that carry current at a line's density, which must come out whole."""
    count = current / (line_density * finger_um)
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise SizingError(f"{what} would need {count:.3f} fingers of {finger_um:g} um")
    return round(count)


def top_density(table, terminal, terminal_density, levels_ut):
    """Current per um of a 10 um finger, TOP_L_UM long, at the V_GS of a diode copy of MC on S_C."""
    level = math.fsum(levels_ut.values()) * table.ut
    gate = table.vgs_for(terminal_density, terminal.finger_um, terminal.l_um, "gate", level)
    return table.density(10.0, TOP_L_UM, gate, TOP_VDS_V, level)


def top_device(current, fingers_step, density_a_um):
    """MA8 or MA9 at the top devices' density, on fingers of the axis."""
    width = current / density_a_um
    finger = max([value for value in FINGERS_UM if value <= min(width, 10.0)] or [FINGERS_UM[0]])
    fingers = math.ceil(width / finger - 1e-9)
    fingers = fingers_step * math.ceil(fingers / fingers_step)
    return Device(finger, fingers, TOP_L_UM)


def upper_start(current, line_density, levels_ut, index, l_um):
    """MA6 or MA7 of cell index before the trim: the pair of cell index-2 that its line copies, for
    the current, corrected for that pair's own V_DS and for MA6's (the weak-inversion form)."""
    below = levels_ut[f"d{index - 2}"]
    across = math.fsum(levels_ut[f"d{position}"] for position in range(index - 1))
    width = current / line_density * (1 - math.exp(-below)) / (1 - math.exp(-across))
    fingers = ROW_FINGERS * math.ceil(width / UPPER_START_FINGER_UM / ROW_FINGERS - 1e-9)
    return Device(round(width / fingers / TRIM_STEP_UM) * TRIM_STEP_UM, fingers, l_um)


@dataclass
class Divider:
    """Every device of the divider before the bias generator is sized."""
    pairs: dict
    chains: dict
    terminal: Device


def divider(design_data, pair, levels_ut, tables):
    """Cells, chains and MC from cell 5's pair: MA4 and MA5 are exact replicas of the next pair at the
    current they carry, MA6 and MA7 start from the weak-inversion form, the top devices sit on VB_C, and
    cells 1 and 0 end their chains early, since they run out of lines."""
    iin = design_data.iin_ua * 1e-6
    pairs = cell_devices(pair.finger_um, pair.fingers, pair.l_um, design_data.cells)
    if pairs is None:
        raise SizingError(f"cell 0 of a {pair.fingers} x {pair.finger_um:g} um pair needs a finger "
                          "that the tables do not hold")
    densities = {index: density(iin, index, device) for index, device in pairs.items()}
    # MC copies a pair one cell below cell 0, at half cell 0's density when the cells are alike
    terminal_density = densities[0] if design_data.cells == "scaled" else densities[0] / 2
    terminal_fingers = whole_fingers(cell_current(iin, 0), terminal_density, pairs[0].finger_um, "MC")
    terminal = Device(pairs[0].finger_um, terminal_fingers, pair.l_um)
    top_table = tables.get(devices(design_data.polarity)[0], *TOP_CORNER)
    top = top_density(top_table, terminal, terminal_density, levels_ut)

    chains = {}
    for index in range(BITS):
        current = cell_current(iin, index)
        step = ROW_FINGERS if index == BITS - 1 else 1
        chain = {}
        if index >= 1:
            below = pairs[index - 1]
            chain["cascode"] = Device(below.finger_um, whole_fingers(current, densities[index - 1], below.finger_um,
                                                                       f"MA4 of cell {index}"), pair.l_um)
        else:
            chain["cascode"] = terminal
        if index >= 2:
            chain["upper"] = upper_start(current, densities[index - 2], levels_ut, index, pair.l_um)
        if index >= 2:
            chain["stack"] = top_device(current, step, top)
        elif index == 1:
            # with no MA6 to trim, MA4's drain must sit where cell 0's pair drains sit, on SC, so the
            # top device copies MC
            chain["stack"] = Device(terminal.finger_um, whole_fingers(current, terminal_density, terminal.finger_um,
                                                                      "the top device of cell 1"), terminal.l_um)
        chains[index] = chain
    return Divider(pairs, chains, terminal)


# pair search

@dataclass
class Candidate:
    pair: Device
    gm_id: float
    sigma_dnl: float
    pair_area: float
    gate_area: float
    saturation_v: float
    sag_ut: float
    sag_corner: str
    chosen: bool = False
    # sigma(DNL) at the major carry from the network model of the sized divider, and why a
    # candidate tried on it was passed over
    network_sigma: float = None
    refused: str = None

    @property
    def meets(self):
        return self.sigma_dnl <= SIGMA_DNL_LSB and self.sag_ut <= SAG_LIMIT_UT


def pair_bias(table, device, current, vds, vsb):
    """V_GS, gm/ID and saturation voltage of a pair device at its current, V_DS and V_SB."""
    gate = table.vgs_for(current / device.width_um, device.finger_um, device.l_um, vds, vsb)
    return (gate, table.gm_id(device.finger_um, device.l_um, gate, vds, vsb),
            table.lookup("vdsat", device.finger_um, device.l_um, gate, vds, vsb))


def sag(table, device, current, vds_ut, vsb_ut):
    """How far the pair at V_DS = vds_ut sits below its diode replica, in U_T."""
    ut = table.ut
    density = current / device.width_um
    pair = table.vgs_for(density, device.finger_um, device.l_um, vds_ut * ut, vsb_ut * ut)
    replica = table.vgs_for(density, device.finger_um, device.l_um, "gate", vsb_ut * ut)
    return (pair - replica) / ut


def largest_sag(tables, cell_device, corners, device, current, levels_ut):
    """(sag in U_T, corner) where the MSB pair sags most."""
    values = {corner.name: sag(tables.get(cell_device, corner.process, corner.temp), device, current,
                               levels_ut["d5"], levels_ut["s5"]) for corner in corners}
    name = max(values, key=lambda key: values[key])
    return values[name], name


def major_carry_sigma(bits, gm_id, area, threshold, factor):
    """sigma of DNL at the major carry, 2^(bits-2) sqrt(6) times one device's relative error."""
    error = math.hypot(gm_id * threshold, factor) / math.sqrt(area)
    return 2 ** (bits - 2) * math.sqrt(6) * error


def check_buildable(design_data, built, levels_ut):
    """Raise unless every device of the divider fits the sizing file's limits."""
    sizingfile.check(sizing_data(design_data, built, levels_ut), "the built divider")


def gate_area(parts):
    return math.fsum(part.device.width_um * part.device.l_um for part in parts)


def saturation_voltage(table, pairs, iin, levels_ut):
    """Equation (11) recast on the tables: the sum of the pairs' saturation voltages at their own bias."""
    ut = table.ut
    total, source = 0.0, levels_ut["s5"] * ut
    for index in range(BITS - 1, -1, -1):
        vds = levels_ut[f"d{index}"] * ut
        total += pair_bias(table, pairs[index], cell_current(iin, index), vds, source)[2]
        source += vds
    return total


def search(design_data, tables, kit_name, corners):
    """Every pair that the scaled (or uniform) cells can be built from, with its figures."""
    cell_device, _ = devices(design_data.polarity)
    threshold, factor = mismatch(kit_name, cell_device)
    levels_ut = levels(design_data.bits)
    iin = design_data.iin_ua * 1e-6
    cold = tables.get(cell_device, *MATCHING_CORNER)
    hot = tables.get(cell_device, "tt", 85.0)
    candidates = []
    for l_um in LENGTHS_UM:
        for finger_um in FINGERS_UM:
            for fingers in FINGER_COUNTS:
                pair = Device(finger_um, fingers, l_um)
                try:
                    built = divider(design_data, pair, levels_ut, tables)
                    check_buildable(design_data, built, levels_ut)
                except (SizingError, sizingfile.SizingError, TableError):
                    continue
                ut = cold.ut
                try:
                    _, gm_id, _ = pair_bias(cold, pair, cell_current(iin, BITS - 1), levels_ut["d5"] * ut,
                                            levels_ut["s5"] * ut)
                    saturation = saturation_voltage(hot, built.pairs, iin, levels_ut)
                    sag_ut, sag_corner = largest_sag(tables, cell_device, corners, pair,
                                                     cell_current(iin, BITS - 1), levels_ut)
                except TableError:
                    continue
                area = pair.width_um * pair.l_um
                parts = stack_parts(built)
                candidates.append(Candidate(pair, gm_id, major_carry_sigma(design_data.bits, gm_id, area,
                                                                           threshold, factor),
                                            area, gate_area(parts), saturation, sag_ut, sag_corner))
    if not candidates:
        raise SizingError("no pair on the tables' axes can be built into the cells")
    meeting = [candidate for candidate in candidates if candidate.meets]
    if not meeting:
        best = min(candidates, key=lambda candidate: candidate.sigma_dnl)
        raise SizingError(f"no pair meets sigma(DNL) of {SIGMA_DNL_LSB} LSB at tt 0 C with a sag of at most "
                          f"{SAG_LIMIT_UT} U_T; the most accurate is {best.pair.fingers} x "
                          f"{best.pair.finger_um:g}/{best.pair.l_um:g} um with {best.sigma_dnl:.3f} LSB")
    # the least gate area, then the fewest fingers
    chosen = min(meeting, key=lambda candidate: (round(candidate.gate_area, 6), candidate.pair.fingers))
    chosen.chosen = True
    return candidates, chosen


def stack_parts(built):
    """The divider's devices as ladder_sizer.stack lists them, from a Divider."""
    return stack.parts(sizing_tables(built))


def sizing_tables(built, names=None):
    """Cell and terminal sections of the sizing file for a Divider."""
    result = {}
    for index, pair in built.pairs.items():
        section = {} if names is None else {"name": names[index]}
        section.update(device_keys("", pair))
        section.update(ma1_finger_um=pair.finger_um, ma2_finger_um=pair.finger_um)
        for role, prefix in (("cascode", "cascode_"), ("upper", "upper_"), ("stack", "stack_")):
            if role in built.chains[index]:
                section.update(device_keys(prefix, built.chains[index][role]))
        result[f"cell{index}"] = section
    result["terminal"] = device_keys("", built.terminal)
    return result


def device_keys(prefix, device):
    return {f"{prefix}l_um": device.l_um, f"{prefix}finger_um": device.finger_um,
            f"{prefix}fingers": device.fingers}


# the sizing file's contents

def sizing_data(design_data, built, levels_ut):
    """The sizing file as the writers read it, before the bias generator's part."""
    names = {index: f"{design_data.name}_cell{index}" for index in range(BITS)}
    data = {"design": {"name": design_data.name, "kit": design_data.kit, "polarity": design_data.polarity,
                       "bits": design_data.bits, "iin_ua": design_data.iin_ua, "vdd": design_data.vdd,
                       "iref_ua": design_data.iref_ua, "out_v": list(design_data.out_v),
                       "dump_v": list(design_data.dump_v), "cells": design_data.cells}}
    data.update(sizing_tables(built, names))
    for index in range(BITS):
        data[f"cell{index}"]["switch"] = dict(SWITCH)
    data["levels"] = dict(levels_ut)
    data["bias"] = {"iref_ua": design_data.iref_ua, **BIAS}
    return data


def with_upper(sizing, index, finger_um):
    """A copy of the sizing with MA6 and MA7 of cell index at another finger width."""
    copy = {key: (dict(value) if isinstance(value, dict) else value) for key, value in sizing.items()}
    copy[f"cell{index}"]["upper_finger_um"] = finger_um
    return copy


# the whole divider on the tables

@dataclass
class CornerModel:
    corner: object
    table: object
    solution: object

    def stack(self, sizing):
        return stack.Stack(sizing, self.table, self.solution.lines)


def corner_models(sizing, gen, solutions, tables):
    return {name: CornerModel(solution.corner, tables.get(gen.cell_device, solution.corner.process,
                                                          solution.corner.temp), solution)
            for name, solution in solutions.items()}


def carry_dnl(model, sizing, index, out=NOMINAL_V, dump=NOMINAL_V):
    """DNL of the step into code 2^index, from I(OUT) at codes 0, 2^index - 1, 2^index and 63."""
    codes = np.array([0, 2 ** index - 1, 2 ** index, 2 ** BITS - 1])
    operating = model.stack(sizing).solve(codes, out, dump)
    lsb = (operating.out[3] - operating.out[0]) / (2 ** BITS - 1)
    return (operating.out[2] - operating.out[1]) / lsb - 1.0


def by_process_temp(models, process, temp):
    for model in models.values():
        if model.corner.process == process and model.corner.temp == temp:
            return model
    raise SizingError(f"the corners hold no {process} corner at {temp:g} C, where the trim is centred")


def trim(sizing, models):
    """MA6 and MA7 of cells 5 to 2, each set so that the terminal step at its major carry is centred
    over tt 0 C, 27 C and 85 C on the model of the whole divider, leakage included."""
    trimming = [by_process_temp(models, *corner) for corner in TRIM_CORNERS]
    cells = [index for index in range(2, BITS) if "upper_finger_um" in sizing[f"cell{index}"]]
    result = sizing
    for _ in range(TRIM_PASSES):
        before = {index: result[f"cell{index}"]["upper_finger_um"] for index in cells}
        for index in cells:
            result = trim_cell(result, index, trimming)
        if all(result[f"cell{index}"]["upper_finger_um"] == before[index] for index in cells):
            break
    return result


def with_upper_fingers(sizing, index, fingers):
    copy = with_upper(sizing, index, sizing[f"cell{index}"]["upper_finger_um"])
    copy[f"cell{index}"]["upper_fingers"] = fingers
    return copy


def trim_cell(sizing, index, trimming):
    """MA6 and MA7 of one cell: the finger width that centres the step, with more fingers where
    even 10 um ones fall short."""
    result = sizing
    for attempt in range(MAX_FINGER_DOUBLINGS + 1):
        def centre(finger_um):
            trial = with_upper(result, index, finger_um)
            values = [carry_dnl(model, trial, index) for model in trimming]
            return 0.5 * (max(values) + min(values))

        low, high = TRIM_FINGER_UM
        ends = centre(low), centre(high)
        if ends[0] * ends[1] <= 0:
            finger = brentq(centre, low, high, xtol=TRIM_STEP_UM / 10)
            return with_upper(result, index, round(round(finger / TRIM_STEP_UM) * TRIM_STEP_UM, 2))
        if ends[1] > 0 or attempt == MAX_FINGER_DOUBLINGS:
            break
        result = with_upper_fingers(result, index, 2 * result[f"cell{index}"]["upper_fingers"])
    fingers = result[f"cell{index}"]["upper_fingers"]
    raise SizingError(f"no MA6 in cell {index} of up to {fingers} fingers of {low:g} to {high:g} um centres the "
                      f"step at code {2 ** index} (it runs {ends[0]:+.3f} to {ends[1]:+.3f} LSB)")


@dataclass
class Prediction:
    corner: object
    nodes: dict
    compliance_v: float
    change_lsb: float
    change_code: int
    dnl: float
    dnl_code: int
    inl: float
    inl_code: int
    saturation_v: float


def predict(model, sizing, out_range, move_lsb, nominal=NOMINAL_V):
    """Nodes, linearity and compliance of the divider at one corner, on the tables."""
    divider_stack = model.stack(sizing)
    codes = np.arange(2 ** BITS)
    nominal_op = divider_stack.solve(codes, nominal, nominal)
    nodes = {name: float(nominal_op.node(name)[-1]) for name in
             [f"s{index}" for index in range(BITS - 1, -1, -1)] + ["sc"]}
    out = nominal_op.out
    lsb = (out[-1] - out[0]) / (2 ** BITS - 1)
    dnl = np.diff(out) / lsb - 1.0
    inl = (out - (out[0] + lsb * codes)) / lsb
    dnl_code, dnl_value = worst_code(codes[1:], dnl)
    inl_code, inl_value = worst_code(codes, inl)

    # OUT stepped down over its range as the compliance bench steps it, then on down until a code
    # has moved by the limit, every point warm-started from the one above
    low, high = out_range
    reference = divider_stack.solve(codes, high, nominal)
    top = reference.out
    top_lsb = (top[-1] - top[0]) / (2 ** BITS - 1)
    start = reference.voltages
    highest, lowest = top.copy(), top.copy()
    for voltage in np.arange(high, low - 1e-9, -CHANGE_STEP_V)[1:]:
        operating = divider_stack.solve(codes, voltage, nominal, start)
        start = operating.voltages
        highest, lowest = np.maximum(highest, operating.out), np.minimum(lowest, operating.out)
    spread = (highest - lowest) / top_lsb

    def excess(voltage, start):
        operating = divider_stack.solve(codes, voltage, nominal, start)
        return float(np.max(np.abs(operating.out - top) / top_lsb)) - move_lsb, operating.voltages

    passing, start = high, reference.voltages
    voltage = high
    while True:
        voltage = round(voltage - COMPLIANCE_STEP_V, 6)
        if voltage <= 0:
            raise SizingError(f"{model.corner.name}: no code moves by {move_lsb:g} LSB before OUT "
                              "reaches 0 V")
        value, voltages = excess(voltage, start)
        if value > 0:
            break
        passing, start = voltage, voltages
    compliance = brentq(lambda point: excess(point, start)[0], voltage, passing, xtol=COMPLIANCE_RESOLUTION_V)
    change_code, change = worst_code(codes, spread)
    return Prediction(model.corner, nodes, compliance, change, change_code, dnl_value, dnl_code, inl_value, inl_code,
                      saturation_voltage(model.table, pairs_of(sizing), sizing["design"]["iin_ua"] * 1e-6,
                                         sizing["levels"]))


def pairs_of(sizing):
    return {index: Device(sizing[f"cell{index}"]["finger_um"], sizing[f"cell{index}"]["fingers"],
                          sizing[f"cell{index}"]["l_um"]) for index in range(BITS)}


# whole sizing

@dataclass
class Result:
    design: object
    sizing: dict
    candidates: list
    chosen: Candidate
    gen: object
    solutions: dict
    predictions: dict
    spreads: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


def check_corners(corners):
    """The corners must hold one at the voltage budget's temperature and the trim's tt corners."""
    if not any(corner.temp == bias.BUDGET_TEMP_C for corner in corners):
        raise SizingError(f"no corner is at {bias.BUDGET_TEMP_C:g} C, where the voltage budget is held")
    for process, temp in TRIM_CORNERS:
        if not any(corner.process == process and corner.temp == temp for corner in corners):
            raise SizingError(f"the corners hold no {process} corner at {temp:g} C, where the trim is centred")


def check_supply(design_data, corners, source="the design", limits="the limits file"):
    """The divider is sized at its corners' supply, which must be the design's."""
    supplies = sorted({corner.vdd for corner in corners})
    if any(abs(value - design_data.vdd) > SUPPLY_TOLERANCE_V for value in supplies):
        shown = " and ".join(f"{value:g}" for value in supplies)
        raise SizingError(f"{source}: [design] vdd = {design_data.vdd:g} V is not the supply of the corners in "
                          f"{limits} ({shown} V), at which the divider is sized")


@dataclass
class Sized:
    sizing: dict
    gen: object
    solutions: dict
    models: dict


def sized_divider(design_data, pair, tables, corners, levels_ut):
    """The divider on pair with its bias generator sized and MA6 and MA7 trimmed."""
    built = divider(design_data, pair, levels_ut, tables)
    sizing = sizing_data(design_data, built, levels_ut)
    progress(f"{design_data.name}: sizing the bias generator of {pair.fingers} x {pair.finger_um:g}/"
             f"{pair.l_um:g} um at {len(corners)} corners")
    try:
        gen, solutions = bias.size(sizing, tables, corners)
    except bias.BiasError as error:
        raise SizingError(f"bias generator: {error}") from None
    models = corner_models(sizing, gen, solutions, tables)
    progress(f"{design_data.name}: trimming MA6 and MA7 on the whole divider's model")
    return Sized(trim(sizing, models), gen, solutions, models)


def spreads_of(sized, corners=MISMATCH_CORNERS):
    """The mismatch prediction at each of corners that the sizing holds, {corner name: CornerSpread}."""
    chosen = [by_process_temp(sized.models, *corner) for corner in corners]
    return predict_spread(sized.sizing, {model.corner.name: model.stack(sized.sizing) for model in chosen},
                          NOMINAL_V)


def matching_sigma(sized):
    return float(spreads_of(sized, (MATCHING_CORNER,)).popitem()[1].dnl_sigma[-1])


def order(candidate):
    """The least gate area, then the fewest fingers."""
    return round(candidate.gate_area, 6), candidate.pair.fingers


def choose(design_data, tables, corners, candidates, first, levels_ut):
    """The candidate of least gate area whose sized divider meets the matching target by the network
    model, with its Sized. The gm/ID-only figure ranks the candidates, scaled by the network's ratio
    to it at the first pick; each one that may then meet is sized and judged on its own network."""
    sized = sized_divider(design_data, first.pair, tables, corners, levels_ut)
    first.network_sigma = matching_sigma(sized)
    scale = first.network_sigma / first.sigma_dnl
    hopeful = sorted((candidate for candidate in candidates
                      if candidate.sag_ut <= SAG_LIMIT_UT and candidate.sigma_dnl * scale <= SIGMA_DNL_LSB),
                     key=order)
    for candidate in hopeful:
        if candidate is not first:
            try:
                trial = sized_divider(design_data, candidate.pair, tables, corners, levels_ut)
                candidate.network_sigma = matching_sigma(trial)
            except (SizingError, TableError, stack.StackError) as error:
                candidate.refused = str(error)
                progress(f"{design_data.name}: {candidate.pair.fingers} x {candidate.pair.finger_um:g}/"
                         f"{candidate.pair.l_um:g} um passed over: {error}")
                continue
        else:
            trial = sized
        if candidate.network_sigma <= SIGMA_DNL_LSB:
            first.chosen = False
            candidate.chosen = True
            return candidate, trial
        candidate.refused = (f"sigma(DNL) of {candidate.network_sigma:.4f} LSB on the network model is over "
                             f"{SIGMA_DNL_LSB} LSB")
    raise SizingError(f"no pair meets sigma(DNL) of {SIGMA_DNL_LSB} LSB at tt 0 C on the network model; "
                      f"{first.pair.fingers} x {first.pair.finger_um:g}/{first.pair.l_um:g} um gives "
                      f"{first.network_sigma:.3f} LSB")


def size(design_data, tables, limits, source="the design"):
    """Size the divider and predict it at every corner; raises before anything is written."""
    corners = list(limits.corners)
    check_corners(corners)
    check_supply(design_data, corners, source, limits.path.as_posix())
    equations.require()
    levels_ut = levels(design_data.bits)
    progress(f"{design_data.name}: searching the pairs on the tables")
    candidates, first = search(design_data, tables, design_data.kit, corners)
    chosen, sized = choose(design_data, tables, corners, candidates, first, levels_ut)
    sizing = sized.sizing
    out_range = magnitudes(design_data, design_data.out_v)
    move_lsb = limits.most("compliance", "LSB")
    predictions = {}
    for name, model in sized.models.items():
        progress(f"{design_data.name}: predicting the whole divider at {name}")
        predictions[name] = predict(model, sizing, out_range, move_lsb)
    result = Result(design_data, sizing, candidates, chosen, sized.gen, sized.solutions, predictions,
                    spreads_of(sized))
    result.misses = misses(result, out_range)
    return result


def misses(result, out_range):
    """The design targets that the predictions miss, each a line."""
    found = []
    for name, prediction in result.predictions.items():
        if prediction.change_lsb > CHANGE_BUDGET_LSB:
            found.append(f"{name}: I(OUT) moves {prediction.change_lsb:.4f} LSB at code {prediction.change_code} "
                         f"over OUT {out_range[0]:g} to {out_range[1]:g} V, over the budget's "
                         f"{CHANGE_BUDGET_LSB} LSB")
        if prediction.compliance_v > out_range[0]:
            found.append(f"{name}: the compliance voltage {prediction.compliance_v:.4f} V is above the "
                         f"bottom of the output range, {out_range[0]:g} V")
    return found


# sizing file

def sizing_text(result, design_path, tables_version):
    sizing = result.sizing
    out = [f"# Generated by `python -m ladder_sizer size {design_path}` from the design file; do not edit.", ""]
    out += section_text("design", sizing["design"]) + [""]
    out += section_text("levels", sizing["levels"]) + [""]
    out += section_text("bias", sizing["bias"]) + [""]
    for index in range(BITS - 1, -1, -1):
        out += section_text(f"cell{index}", sizing[f"cell{index}"]) + [""]
        out += section_text(f"cell{index}.switch", sizing[f"cell{index}"]["switch"]) + [""]
    out += section_text("terminal", sizing["terminal"]) + [""]
    out += section_text("source", {"tables": tables_version}) + [""]
    out.append(bias.entries_text(result.gen, result.solutions))
    out.append("# predictions of the whole divider on the tables, at OUT = DUMP = 0.75 V unless swept;")
    out.append("# nodes S5 to S0 and SC at code 63 in mV, and the compliance voltage, as magnitudes from the rail")
    for name, prediction in result.predictions.items():
        out += prediction_text(name, prediction)
    out += spread_text(result.spreads)
    out.append(f"# the pairs searched at tt {MATCHING_CORNER[1]:g} C against sigma(DNL) of {SIGMA_DNL_LSB} LSB, "
               "from gm/ID alone and, where sized, on the network model; saturation voltage at tt 85 C")
    for candidate in result.candidates:
        out += candidate_text(candidate)
    return "\n".join(out).rstrip("\n") + "\n"


def write(design_path, sizing_path, tables, limits_path):
    """Size from the design file and write the sizing file; nothing is written on an error."""
    design_data = design.load(design_path)
    result = size(design_data, tables, load_limits(limits_path), f"design file {Path(design_path)}")
    text = sizing_text(result, Path(design_path).as_posix(), tables.version)
    try:
        sizingfile.check(tomllib.loads(text), str(sizing_path))
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"the sizing file would not be valid TOML: {error}") from None
    write_atomic(sizing_path, text)
    return result


def summary(result):
    chosen = result.chosen.pair
    out = [f"pair {chosen.fingers} x {chosen.finger_um:g}/{chosen.l_um:g} um, gm/ID {result.chosen.gm_id:.1f} /V, "
           f"sigma(DNL) at tt 0 C {result.chosen.network_sigma:.3f} LSB on the network model, "
           f"{result.chosen.sigma_dnl:.3f} LSB from gm/ID alone"]
    for index in range(BITS - 1, 1, -1):
        cell = result.sizing[f"cell{index}"]
        out.append(f"cell {index}: MA6 {cell['upper_fingers']} x {cell['upper_finger_um']:.2f} um")
    worst = max(result.predictions.values(), key=lambda prediction: prediction.change_lsb)
    out.append(f"largest change over the output range {worst.change_lsb:.3f} LSB at {worst.corner.name}, "
               f"code {worst.change_code}")
    highest = max(result.predictions.values(), key=lambda prediction: prediction.compliance_v)
    out.append(f"highest compliance voltage {highest.compliance_v:.3f} V at {highest.corner.name}")
    dnl = max(result.predictions.values(), key=lambda prediction: abs(prediction.dnl))
    out.append(f"largest DNL {dnl.dnl:+.3f} LSB at code {dnl.dnl_code}, {dnl.corner.name}")
    out += [f"miss: {line}" for line in result.misses]
    return "\n".join(out)
