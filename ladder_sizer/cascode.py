"""MA6 and MA7 of the MSB cell sized from the device tables, on the cell bench's stack at tt 27 C.

MA4 copies the pair device that the bench puts above MA3 (cell 4's pair at twice its width, on
VB4) and carries the same current, so its source lands on MA3's drain when its drain sits on
that pair's drain. MA6 is sized to hold it there: its source on node n3 of the stack, at half
the input current.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, root

from . import LadderError
from .cellbench import NOMINAL_V, TRIM_STEP_UM, line_devices, reference_corner, stack_devices
from .netlist import um
from .tables import Tables

DEVICE = "sg13_lv_nmos"
# the stack's KCL is solved to this fraction of each node's current
KCL_TOLERANCE = 1e-9


class CascodeError(LadderError):
    pass


@dataclass
class Trim:
    finger_um: float
    exact_um: float
    lines: dict
    nodes: dict
    ma8_source: float


def drawn_width(device):
    """Total width as the netlist writer draws it, on the 5 nm grid."""
    return float(um(device["finger_um"] * device["fingers"])[:-1])


class Model:
    def __init__(self, table):
        self.table = table

    def current(self, device, gate, drain, source):
        vgs, vds = gate - source, drain - source
        if vds <= 0 or vgs < 0:
            raise CascodeError(f"the stack model put a device at V_GS {vgs:.4f} V and V_DS {vds:.4f} V, "
                               "outside what the tables cover")
        density = self.table.density(device["finger_um"], device["l_um"], vgs, vds, source)
        return density * drawn_width(device)

    def source_for(self, device, gate, drain, current):
        """Source voltage at which a device carries current, found between 0 V and its gate."""
        low = 0.0
        high = min(gate, drain) - self.table.axes["vds"][0]

        def error(source):
            return math.log(self.current(device, gate, drain, source) / current)

        if error(low) < 0 or error(high) > 0:
            raise CascodeError(f"no source voltage between {low:.3f} and {high:.3f} V carries "
                               f"{current * 1e6:.3f} uA at gate {gate:.4f} V")
        return brentq(error, low, high, xtol=1e-9)


def line_voltages(sizing, model):
    """VB5 to VB0 and VB_C: each diode replica on its level."""
    table = model.table
    result = {}
    for line in line_devices(sizing):
        device = line["device"]
        level = line["level_ut"] * table.ut
        density = line["current"] / drawn_width(device)
        result[line["name"]] = level + table.vgs_for(density, device["finger_um"], device["l_um"], "gate", level)
    return result


def stack_nodes(sizing, model, lines):
    """n3 to n0 and nc of the bench's stack, with half the input current through cell 4's pair."""
    iin = sizing["design"]["iin_ua"] * 1e-6
    stack = stack_devices(sizing)
    names = [level["drain"] for level in stack]
    top = NOMINAL_V

    def residuals(values):
        nodes = dict(zip(names, values))
        errors = []
        for index, level in enumerate(stack):
            node = level["drain"]
            # into the node from above: the next cell's pair and this cell's cascode
            side = model.current(level["side"], lines[level["side_gate"]], top, nodes[node])
            if index + 1 < len(stack):
                upper = stack[index + 1]
                above = model.current(upper["pair"], lines[upper["cell"]], nodes[upper["drain"]], nodes[node])
            else:
                above = 0.0
            # out of the node below: this cell's pair, down to the node of the cell under it
            if index == 0:
                below = iin / 2
            else:
                below = model.current(level["pair"], lines[level["cell"]], nodes[node],
                                      nodes[stack[index - 1]["drain"]])
            # the stack's currents halve at each node, so scale each error by its own
            errors.append((side + above - below) / (iin / 2 ** (index + 1)))
        return errors

    # start a little below each level, where the pairs sit
    guess = [sizing_level(sizing, name[1:], model.table.ut) - 0.01 for name in names]
    solution = root(residuals, guess, method="hybr", options={"xtol": 1e-12})
    if not solution.success or np.max(np.abs(solution.fun)) > KCL_TOLERANCE:
        raise CascodeError(f"the stack model did not settle ({solution.message.strip()}, "
                           f"largest KCL error {np.max(np.abs(solution.fun)):.2g})")
    return dict(zip(names, (float(value) for value in solution.x)))


def sizing_level(sizing, name, ut):
    for line in line_devices(sizing):
        if line["name"] == name:
            return line["level_ut"] * ut
    raise CascodeError(f"the sizing has no bias line {name!r}")


def trim(sizing, folder, kit_name=None):
    """MA6 finger width that puts MA4's drain on n3, on the 0.01 um grid."""
    kit_name = kit_name or sizing["design"]["kit"]
    corner = reference_corner(sizing)
    table = Tables(folder, kit_name).get(DEVICE, corner.process, corner.temp)
    model = Model(table)
    iin = sizing["design"]["iin_ua"] * 1e-6
    cell = sizing["cell5"]

    lines = line_voltages(sizing, model)
    nodes = stack_nodes(sizing, model, lines)
    ma8 = {"finger_um": cell["stack_finger_um"], "fingers": cell["stack_fingers"], "l_um": cell["stack_l_um"]}
    ma8_source = model.source_for(ma8, lines["c"], NOMINAL_V, iin / 2)

    # the density rises with the finger width, so solve for the width rather than divide
    gate, drain, source = lines["3"] - nodes["n3"], ma8_source - nodes["n3"], nodes["n3"]
    low, high = table.axes["finger_um"][0], table.axes["finger_um"][-1]

    def error(finger):
        width = finger * cell["upper_fingers"]
        return math.log(width * table.density(finger, cell["upper_l_um"], gate, drain, source) / (iin / 2))

    if error(low) > 0 or error(high) < 0:
        raise CascodeError(f"no MA6 finger width from {low:g} to {high:g} um carries half the input current")
    finger = brentq(error, low, high, xtol=1e-6)
    rounded = round(round(finger / TRIM_STEP_UM) * TRIM_STEP_UM, 2)
    return Trim(rounded, finger, lines, nodes, ma8_source)
