"""DC model of the whole divider on the device tables.

Every device of the six cells, their chains and MC is one table lookup, and Newton's method
solves Kirchhoff's current law at every inner node for many codes at once. The lines come from
the bias generator's own solution at the corner, the input is an ideal sink of I_IN at IIN, and
OUT and DUMP are held. Voltages are magnitudes from the block's rail, so an NMOS and a PMOS
divider are the same problem on different tables. The deselected device of each pair keeps its
gate on the rail and its leakage is counted, as it is at the block's terminals.

Only the channel current is modelled, since the tables hold no other. In the PMOS twin at 85 C
the junction generation and gate tunnelling currents into OUT, and into the deselected chains'
inner nodes, add 0.014 (ss) to 0.022 LSB (ff) to the change over the output range at code 10,
which the model misses.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import LadderError
from .bias import Device

BITS = 6
LINE_NAMES = ("5", "4", "3", "2", "1", "0", "c")

# Below the table's smallest V_DS a device's current follows the weak-inversion form
# 1 - exp(-V_DS / U_T), which also carries a small reverse current through Newton's steps.
# Below the smallest V_GS, where only a deselected device and the chain over it sit with
# femtoamperes, the current falls on with the table's gm/ID at the edge of the axis.
FINITE_STEP_V = 1e-6
MAX_STEP_V = 0.05
MAX_ITERATIONS = 80
# node voltages settle to this, and every node's current balance to this fraction of I_IN
VOLTAGE_TOLERANCE = 1e-9
CURRENT_TOLERANCE = 1e-9


class StackError(LadderError):
    pass


@dataclass(frozen=True)
class Part:
    name: str
    device: Device
    gate: str
    drain: str
    source: str


def device_of(cell, prefix="", finger_key=None):
    finger_um = cell[finger_key or f"{prefix}finger_um"]
    return Device(finger_um, cell[f"{prefix}fingers"], cell[f"{prefix}l_um"])


def chain_parts(sizing, index):
    """(prefix, gate line) of each device above the pair of cell index, bottom up."""
    cell = sizing[f"cell{index}"]
    chain = [("cascode_", str(index - 1) if index > 0 else "c")]
    if "upper_l_um" in cell:
        chain.append(("upper_", str(index - 2)))
    if "stack_l_um" in cell:
        chain.append(("stack_", "c"))
    return chain


def source_node(index):
    return f"s{index}"


def parts(sizing):
    """Every device of the divider with its nets; the gate of MA1 and MA2 is "a" or "b", resolved per code."""
    result = []
    for index in range(BITS - 1, -1, -1):
        cell = sizing[f"cell{index}"]
        source = source_node(index)
        above = source_node(index - 1) if index > 0 else "sc"
        result.append(Part(f"ma3_{index}", device_of(cell), str(index), above, source))
        for side, terminal, pair_name in (("a", "out", "ma1"), ("b", "dump", "ma2")):
            chain = chain_parts(sizing, index)
            nodes = [f"{side}{index}_{position}" for position in range(len(chain))] + [terminal]
            switched = device_of(cell, finger_key=f"{pair_name}_finger_um")
            result.append(Part(f"{pair_name}_{index}", switched, f"{side}{index}", nodes[0], source))
            for position, (prefix, gate) in enumerate(chain):
                result.append(Part(f"{prefix.rstrip('_')}{side}_{index}", device_of(cell, prefix), gate,
                                   nodes[position + 1], nodes[position]))
    result.append(Part("mc", device_of(sizing["terminal"]), "c", "out", "sc"))
    return result


def code_bits(codes):
    codes = np.atleast_1d(np.asarray(codes, dtype=int))
    if np.any(codes < 0) or np.any(codes >= 2 ** BITS):
        raise StackError(f"a code of the {BITS}-bit divider lies from 0 to {2 ** BITS - 1}")
    return (codes[:, None] >> np.arange(BITS)[None, :]) & 1


@dataclass
class Operating:
    """Node voltages and device currents at each code; currents are those of the terminals."""
    codes: np.ndarray
    nodes: list
    voltages: np.ndarray
    currents: np.ndarray
    out: np.ndarray
    dump: np.ndarray
    iin: float

    def node(self, name):
        return self.voltages[:, self.nodes.index(name)]


@dataclass
class Linear:
    """Device currents, their partials by source and drain voltage, and the Jacobian of the inner
    nodes' current balance by their voltages, at each code; gm/ID where small_signal fills it."""
    currents: np.ndarray
    by_source: np.ndarray
    by_drain: np.ndarray
    jacobian: np.ndarray
    gm_id: np.ndarray = None


class Stack:
    """The divider at one corner: its devices, its lines and its table."""

    def __init__(self, sizing, table, lines, iin=None):
        self.parts = parts(sizing)
        self.table = table
        self.lines = dict(lines)
        self.iin = sizing["design"]["iin_ua"] * 1e-6 if iin is None else iin
        missing = [name for name in LINE_NAMES if name not in self.lines]
        if missing:
            raise StackError(f"no voltage for line {', '.join(missing)}")
        fixed = {"out", "dump"}
        self.nodes = []
        for part in self.parts:
            for node in (part.source, part.drain):
                if node not in fixed and node not in self.nodes:
                    self.nodes.append(node)
        index = {name: position for position, name in enumerate(self.nodes)}
        self.source_index = np.array([index.get(part.source, -1) for part in self.parts])
        self.drain_index = np.array([index.get(part.drain, -1) for part in self.parts])
        self.drain_terminal = [part.drain if part.drain in fixed else None for part in self.parts]
        self.finger = np.array([part.device.finger_um for part in self.parts])
        self.length = np.array([part.device.l_um for part in self.parts])
        self.width = np.array([part.device.width_um for part in self.parts])
        self.input_node = index[source_node(BITS - 1)]
        vgs_axis, vds_axis, vsb_axis = (table.axes[name] for name in ("vgs", "vds", "vsb"))
        self.vgs_low, self.vgs_high = float(vgs_axis[0]), float(vgs_axis[-1])
        self.vds_low, self.vds_high = float(vds_axis[0]), float(vds_axis[-1])
        self.vsb_high = float(vsb_axis[-1])

    def gates(self, codes):
        """Gate voltage of every device at every code, (codes, parts)."""
        bits = code_bits(codes)
        result = np.empty((len(bits), len(self.parts)))
        for position, part in enumerate(self.parts):
            if part.gate[0] in "ab":
                index = int(part.gate[1:])
                selected = bits[:, index] == (1 if part.gate[0] == "a" else 0)
                result[:, position] = np.where(selected, self.lines[str(index)], 0.0)
            else:
                result[:, position] = self.lines[part.gate]
        return result

    def terminals(self, count, out, dump):
        values = {"out": np.broadcast_to(np.asarray(out, dtype=float), (count,)),
                  "dump": np.broadcast_to(np.asarray(dump, dtype=float), (count,))}
        drains = np.zeros((count, len(self.parts)))
        for position, terminal in enumerate(self.drain_terminal):
            if terminal is not None:
                drains[:, position] = values[terminal]
        return drains

    def reading(self, gate, source, drain):
        """Where the tables are read for every device: (V_GS, V_DS, V_SB) held to the axes, with the
        V_DS before it is raised to the axis, and the finger widths and lengths to match."""
        vgs = np.clip(gate - source, self.vgs_low, self.vgs_high)
        vds = np.minimum(drain - source, self.vds_high)
        vsb = np.clip(source, 0.0, self.vsb_high)
        shape = np.broadcast_shapes(vgs.shape, self.finger.shape)
        return (vgs, np.maximum(vds, self.vds_low), vsb, vds, np.broadcast_to(self.finger, shape),
                np.broadcast_to(self.length, shape))

    def device_currents(self, gate, source, drain):
        """Drain-to-source current of every device, arrays of (codes, parts). Newton's trial points
        may leave the tables and are read at their edge; check_inside holds the solution."""
        overdrive = gate - source
        vgs, inside, vsb, vds, finger, length = self.reading(gate, source, drain)
        density = self.table.lookup("id_w", finger, length, vgs, inside, vsb)
        under = overdrive < self.vgs_low
        if np.any(under):
            slope = self.table.lookup("gm_id", finger[under], length[under], vgs[under], inside[under], vsb[under])
            density[under] *= np.exp(slope * (overdrive[under] - self.vgs_low))
        ut = self.table.ut
        below = vds < self.vds_low
        if np.any(below):
            density = np.where(below, density * (1 - np.exp(-vds / ut)) / (1 - math.exp(-self.vds_low / ut)),
                               density)
        return density * self.width

    def chain_sides(self):
        """(cell, side) of each device above a pair, None for the pairs, MA3 and MC."""
        sides = []
        for part in self.parts:
            node = part.source
            sides.append((int(node[1:].split("_")[0]), node[0]) if node[0] in "ab" else None)
        return sides

    def check_inside(self, codes, source, drain):
        """Fail unless every device that sets a terminal current is read inside the tables. The chain
        over a deselected device carries only its leakage, which the pair sets in saturation, and
        its nodes float up toward the lines, past the V_SB axis; it is left out."""
        bits = code_bits(codes)
        checked = np.ones(source.shape, dtype=bool)
        for position, side in enumerate(self.chain_sides()):
            if side is not None:
                index, name = side
                checked[:, position] = bits[:, index] == (1 if name == "a" else 0)
        if np.any(checked & ((source > self.vsb_high + 1e-9) | (source < -1e-9))):
            raise StackError(f"{self.table.name}: a source leaves the tables' V_SB axis "
                             f"({float(np.min(source[checked])):.3f} to {float(np.max(source[checked])):.3f} V)")
        if np.any(checked & (drain - source > self.vds_high + 1e-9)):
            raise StackError(f"{self.table.name}: a device has {float(np.max((drain - source)[checked])):.3f} V "
                             "across it, "
                             "past the tables' V_DS axis")

    def node_voltages(self, voltages, fixed_drains):
        count = voltages.shape[0]
        padded = np.concatenate([voltages, np.zeros((count, 1))], axis=1)
        source = padded[:, self.source_index]
        drain = np.where(self.drain_index >= 0, padded[:, self.drain_index], fixed_drains)
        return source, drain

    def residual(self, currents):
        """Current leaving each node through device sources, less what arrives through drains and the input."""
        count = currents.shape[0]
        balance = np.zeros((count, len(self.nodes) + 1))
        np.add.at(balance, (slice(None), self.source_index), currents)
        np.add.at(balance, (slice(None), self.drain_index), -currents)
        balance = balance[:, :-1]
        balance[:, self.input_node] -= self.iin
        return balance

    def solve(self, codes, out, dump, start=None):
        """Operating point at each code with OUT and DUMP held, by damped Newton steps."""
        codes = np.atleast_1d(np.asarray(codes, dtype=int))
        count = codes.size
        gate = self.gates(codes)
        fixed = self.terminals(count, out, dump)
        voltages = self.first_guess(count) if start is None else np.array(start, dtype=float)
        for _ in range(MAX_ITERATIONS):
            linear = self.linearise(gate, voltages, fixed)
            balance = self.residual(linear.currents)
            jacobian = linear.jacobian

            # rows scaled by their diagonal, since a deselected chain carries picoamperes
            scale = 1.0 / np.maximum(np.abs(np.diagonal(jacobian, axis1=1, axis2=2)), 1e-30)
            step = np.linalg.solve(jacobian * scale[:, :, None], -(balance * scale)[:, :, None])[:, :, 0]
            largest = np.max(np.abs(step), axis=1, keepdims=True)
            step = step * np.minimum(1.0, MAX_STEP_V / np.maximum(largest, 1e-30))
            voltages = voltages + step
            if np.max(np.abs(step)) < VOLTAGE_TOLERANCE and np.max(np.abs(balance)) < CURRENT_TOLERANCE * self.iin:
                break
        else:
            raise StackError(f"{self.table.name}: the divider's operating point did not settle in "
                             f"{MAX_ITERATIONS} Newton steps (largest step {float(np.max(np.abs(step))):.2e} V, "
                             f"current balance {float(np.max(np.abs(balance))):.2e} A)")
        source, drain = self.node_voltages(voltages, fixed)
        currents = self.device_currents(gate, source, drain)
        self.check_inside(codes, source, drain)
        into = {"out": np.zeros(count), "dump": np.zeros(count)}
        for position, terminal in enumerate(self.drain_terminal):
            if terminal is not None:
                into[terminal] += currents[:, position]
        return Operating(codes, list(self.nodes), voltages, currents, into["out"], into["dump"], self.iin)

    def linearise(self, gate, voltages, fixed):
        """Device currents at each code, their partials by source and drain voltage, and the
        Jacobian of the inner nodes' current balance, all by finite steps."""
        count = voltages.shape[0]
        size = len(self.nodes)
        rows = np.arange(count)[:, None]
        source, drain = self.node_voltages(voltages, fixed)
        currents = self.device_currents(gate, source, drain)
        by_source = (self.device_currents(gate, source + FINITE_STEP_V, drain) - currents) / FINITE_STEP_V
        by_drain = (self.device_currents(gate, source, drain + FINITE_STEP_V) - currents) / FINITE_STEP_V

        # d(balance at node n)/d(voltage at node m): a device adds +I at its source and -I at its drain
        jacobian = np.zeros((count, size + 1, size + 1))
        for partials, node in ((by_source, self.source_index), (by_drain, self.drain_index)):
            np.add.at(jacobian, (rows, self.source_index[None, :], node[None, :]), partials)
            np.add.at(jacobian, (rows, self.drain_index[None, :], node[None, :]), -partials)
        return Linear(currents, by_source, by_drain, jacobian[:, :size, :size])

    def small_signal(self, operating, out, dump):
        """The divider linearised at an operating point that solve found with OUT and DUMP at out and
        dump, with every device's gm/ID read from the tables' own column where its current is read."""
        gate = self.gates(operating.codes)
        fixed = self.terminals(operating.codes.size, out, dump)
        linear = self.linearise(gate, operating.voltages, fixed)
        vgs, inside, vsb, _, finger, length = self.reading(gate, *self.node_voltages(operating.voltages, fixed))
        linear.gm_id = self.table.lookup("gm_id", finger, length, vgs, inside, vsb)
        return linear

    def first_guess(self, count):
        """Each inner node at the level its devices copy: sources on their levels, chain nodes on the
        levels of the lines above them."""
        levels = self.levels_guess()
        guess = []
        for node in self.nodes:
            if node == "sc":
                guess.append(levels["c"])
            elif node.startswith("s"):
                guess.append(levels[node[1:]])
            else:
                index, position = int(node[1:].split("_")[0]), int(node.split("_")[1])
                above = index - 1 - position
                guess.append(levels[str(above)] if above >= 0 else levels["c"])
        return np.tile(np.array(guess), (count, 1))

    def levels_guess(self):
        """Source of a pair device at the cells' density on each line, from the table."""
        part = next(part for part in self.parts if part.name == "ma3_5")
        density = self.iin / 2 / part.device.width_um
        result = {}
        for name, line in self.lines.items():
            low, high = 0.0, line

            def error(source):
                gate = line - source
                return math.log(self.table.density(part.device.finger_um, part.device.l_um, max(gate, 0.0), 0.1,
                                                   min(source, self.vsb_high)) / density)

            for _ in range(60):
                middle = 0.5 * (low + high)
                if error(middle) > 0:
                    low = middle
                else:
                    high = middle
            result[name] = 0.5 * (low + high)
        return result
