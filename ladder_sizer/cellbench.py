"""Code-32 weight and split error of the MSB cell over the corners."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import sizingfile
from .benches import BenchError
from .benches.cell5 import (NOMINAL_V, STEP_V, WINDOW_V, check_netlist, code_currents, code_runs, level_sums,
                            netlist_kind, op_run, sweep_currents, sweep_run)
from .figures import GRID_TOLERANCE_V
from .limits import Corner, load_corners
from .render import render, write_atomic
from .spice import execute_all


AIM_LSB = 0.1
OUT_POINTS_V = (0.5, 0.75, 1.0)
DUMP_POINTS_V = (0.5, 0.75, 1.0)

HAND_BAND = 0.25
# agreement of the code decks' weight with the sweep's
SECOND_BAND_LSB = 0.001


def split_lsb(r1, r2, bits):
    """On-device weight of the split errors at the major carry in LSB, leakage left out."""
    return 2 ** bits / 4 * (np.asarray(r1) + np.asarray(r2))


def step_weight(below, above, iin, bits):
    """DNL of the step across the major carry, in LSB of I_IN / 2^bits, from the two output currents."""
    return (np.asarray(above) - np.asarray(below)) / (iin / 2 ** bits) - 1.0


def meets_aim(weight):
    return bool(abs(weight) <= AIM_LSB)


# split figures

def point_index(name, volts, target):
    index = int(np.argmin(np.abs(volts - target)))
    if abs(volts[index] - target) > GRID_TOLERANCE_V:
        raise BenchError(f"run {name}: the sweep has no point at {target} V")
    return index


def worst_combination(weights, out_volts, dump_volts):
    """(weight, OUT, DUMP) of the largest weight magnitude on an (OUT, DUMP) grid."""
    weights = np.asarray(weights)
    out_index, dump_index = np.unravel_index(int(np.argmax(np.abs(weights))), weights.shape)
    return float(weights[out_index, dump_index]), float(out_volts[out_index]), float(dump_volts[dump_index])


def ratio(name, selected, always_on, iin):
    """Split error from two terminal currents, after checking that each carries about half of I_IN."""
    for label, current in (("selected output", selected), ("S4", always_on)):
        if np.any(np.abs(current) < 0.25 * iin) or np.any(np.abs(current) > 0.75 * iin):
            raise BenchError(f"run {name}: the {label} current is not near I_IN/2, "
                             "so the cell is not biased as the bench expects")
    return selected / always_on - 1.0


@dataclass
class CornerSplit:
    """Currents sunk from OUT, DUMP and S4 on the (OUT, DUMP) grid, with D5 high and with D5 low."""
    corner: Corner
    out_volts: np.ndarray
    dump_volts: np.ndarray
    high: dict
    low: dict
    iin: float
    bits: int
    r1: np.ndarray = field(init=False)
    r2: np.ndarray = field(init=False)

    def __post_init__(self):
        self.r1 = ratio(self.corner.name, self.high["out"], self.high["s4"], self.iin)
        self.r2 = ratio(self.corner.name, self.low["dump"], self.low["s4"], self.iin)

    @property
    def lsb_current(self):
        return self.iin / 2 ** self.bits

    @property
    def below(self):
        """I_OUT one code under the major carry: all of S4 and MA1's leakage."""
        return self.low["s4"] + self.low["out"]

    @property
    def above(self):
        """I_OUT at the major carry: MA1 and the terminal share of S4."""
        return self.high["out"] + self.high["s4"] / 2 ** (self.bits - 1)

    @property
    def weights(self):
        return step_weight(self.below, self.above, self.iin, self.bits)

    def at(self, out=NOMINAL_V, dump=NOMINAL_V):
        return (point_index(self.corner.name, self.out_volts, out),
                point_index(self.corner.name, self.dump_volts, dump))

    def r1_at(self, volts):
        return float(self.r1[self.at(out=volts)])

    def r2_at(self, volts):
        return float(self.r2[self.at(dump=volts)])

    @property
    def weight(self):
        return float(self.weights[self.at()])

    @property
    def split(self):
        return float(split_lsb(self.r1_at(NOMINAL_V), self.r2_at(NOMINAL_V), self.bits))

    @property
    def leak_dump(self):
        """Current that the deselected MA2 carries from DUMP with D5 high."""
        return float(self.high["dump"][self.at()])

    @property
    def leak_out(self):
        """Current that the deselected MA1 carries from OUT with D5 low."""
        return float(self.low["out"][self.at()])

    @property
    def met(self):
        return meets_aim(self.weight)

    def window(self, volts):
        return (volts >= WINDOW_V[0] - GRID_TOLERANCE_V) & (volts <= WINDOW_V[1] + GRID_TOLERANCE_V)

    @property
    def worst_window(self):
        keep_out, keep_dump = self.window(self.out_volts), self.window(self.dump_volts)
        return worst_combination(self.weights[np.ix_(keep_out, keep_dump)],
                                 self.out_volts[keep_out], self.dump_volts[keep_dump])

    @property
    def worst_dump_at_vdd(self):
        keep_out = self.window(self.out_volts)
        top = point_index(self.corner.name, self.dump_volts, self.corner.vdd)
        return worst_combination(self.weights[np.ix_(keep_out, [top])],
                                 self.out_volts[keep_out], self.dump_volts[top:top + 1])

    @property
    def out_change_lsb(self):
        """Spread of I(OUT) with D5 high as OUT moves over the window, DUMP nominal, in LSB."""
        keep_out = self.window(self.out_volts)
        _, nominal = self.at()
        return float(np.ptp(self.high["out"][keep_out, nominal]) / self.lsb_current)


def worst(splits):
    """The corner with the largest code-32 weight magnitude; the first one wins a tie."""
    if not splits:
        raise BenchError("no corner was simulated")
    return max(splits, key=lambda split: abs(split.weight))


def corner_split(corner, tables, iin, bits):
    return CornerSplit(corner, *sweep_currents(corner, tables), iin, bits)


# second simulation of the weight

def code_weight(sizing, corner, results):
    below, above = code_currents(sizing, corner, results)
    return float(step_weight(below, above, sizing["design"]["iin_ua"] * 1e-6, sizing["design"]["bits"]))


def widest_spread(splits):
    """The corner whose I(OUT) spreads most over OUT and DUMP; the first one wins a tie."""
    if not splits:
        raise BenchError("no corner was simulated")
    return max(splits, key=lambda split: split.out_change_lsb)


def leakiest(splits):
    """The corner whose deselected devices leak most; the first one wins a tie."""
    if not splits:
        raise BenchError("no corner was simulated")
    return max(splits, key=lambda split: split.leak_dump + split.leak_out)


def leakage_lsb(split):
    """Hand form of the leakage's share of the weight: -(l2 (1/2 + 1/2^bits) + l1 / 2) / LSB."""
    return -(split.leak_dump * (0.5 + 2.0 ** -split.bits) + 0.5 * split.leak_out) / split.lsb_current


@dataclass
class SecondCheck:
    corner: str
    sweep: float
    codes: float

    @property
    def agrees(self):
        return abs(self.sweep - self.codes) <= SECOND_BAND_LSB


# hand calculation

def untrimmed_finger(sizing):
    """MA6 at four times the width of a cell 3 pair device, as it carries four times the current."""
    cell3, cell5 = sizing["cell3"], sizing["cell5"]
    return 4 * cell3["finger_um"] * cell3["fingers"] / cell5["upper_fingers"]


def first_guess(sizing):
    """The untrimmed width by 1 - exp(-d3), the weak-inversion correction for the V_DS of cell 3's pair."""
    d3 = sizing["levels"]["d3"]
    return untrimmed_finger(sizing) * (1 - math.exp(-d3))


@dataclass
class HandCheck:
    """Operating point of the selected device (MA1 with D5 high, MA2 with D5 low) and of MA3."""
    side: int
    finger_um: float
    offset_v: float
    gds_on: float
    ids_on: float
    gds3: float
    ids3: float
    r_sim: float

    @property
    def r_drain_end(self):
        """gds/ID of the selected device alone times the drain offset."""
        return self.gds_on / self.ids_on * self.offset_v

    @property
    def r_mean(self):
        """Mean gds of the selected device and MA3 over the offset, referred to the current of MA3."""
        return 0.5 * (self.gds_on + self.gds3) / self.ids3 * self.offset_v

    @staticmethod
    def difference(hand, simulated):
        return hand / simulated - 1.0

    @staticmethod
    def within_band(hand, simulated):
        return abs(hand / simulated - 1.0) <= HAND_BAND


def hand_check_from(name, side, finger_um, table, iin):
    output, drain = ("i(vout)", "v(xdut.da1)") if side == 1 else ("i(vdump)", "v(xdut.da2)")
    r = ratio(name, table[output], table["i(vs4)"], iin)
    check = HandCheck(side, finger_um, float(table[drain][0] - table["v(s4)"][0]),
                      float(table[f"gds_ma{side}"][0]), float(table[f"ids_ma{side}"][0]),
                      float(table["gds_ma3"][0]), float(table["ids_ma3"][0]), float(r[0]))
    if min(check.gds_on, check.ids_on, check.gds3, check.ids3) <= 0 or check.r_sim == 0:
        raise BenchError(f"run {name}: MA{side} or MA3 reads a gds or ID that the hand calculation "
                         "cannot use, or the split error is exactly zero")
    return check


def hand_points(sizing):
    """(run name, side, MA6 finger width) of the hand check, untrimmed and at the first guess."""
    fingers = (("untrimmed", round(untrimmed_finger(sizing), 2)),
               ("first_guess", round(first_guess(sizing), 2)))
    return [(f"handcalc_ma{side}_{label}", side, finger) for side in (1, 2) for label, finger in fingers]


def hand_runs(sizing, build, command):
    return [op_run(sizing, name, Path(build) / name, finger, command, a5=side == 1)
            for name, side, finger in hand_points(sizing)]


def hand_checks_from(sizing, results):
    iin = sizing["design"]["iin_ua"] * 1e-6
    return [hand_check_from(name, side, finger, results[name]["op.dat"], iin)
            for name, side, finger in hand_points(sizing)]


# report

def percent(value):
    return f"{100 * value:+.3f}"


def lsb(value):
    return f"{value:+.3f}"


def misses(splits):
    return [split for split in splits if not split.met]


def split_rows(splits):
    return [(split.corner.name, percent(split.r1_at(NOMINAL_V)), percent(split.r2_at(NOMINAL_V)),
             lsb(split.split), f"{split.leak_dump * 1e9:.2f}", f"{split.leak_out * 1e9:.2f}",
             lsb(split.weight), "met" if split.met else "missed") for split in splits]


def voltage_rows(splits):
    return [[split.corner.name] + [percent(split.r1_at(volts)) for volts in OUT_POINTS_V]
            + [percent(split.r2_at(volts)) for volts in DUMP_POINTS_V]
            + [percent(split.r2_at(split.corner.vdd))] for split in splits]


def grid_rows(splits):
    rows = []
    for split in splits:
        window, out_v, dump_v = split.worst_window
        at_vdd, out_vdd, _ = split.worst_dump_at_vdd
        rows.append((split.corner.name, lsb(window), f"{out_v:.2f} / {dump_v:.2f}",
                     lsb(at_vdd), f"{out_vdd:.2f}", f"{split.out_change_lsb:.3f}"))
    return rows


def largest(splits, pick):
    """Corners past the aim and the largest magnitude of one weight over the grid."""
    top = max(splits, key=lambda split: abs(pick(split)))
    return {"over": sum(not meets_aim(pick(split)) for split in splits), "weight": lsb(pick(top)),
            "corner": top.corner.name}


def hand_values(hand):
    """One column of the hand-calculation table, and whether each hand form lies within its band."""
    return {
        "side": hand.side,
        "finger": f"{hand.finger_um:.2f} um",
        "offset": f"{hand.offset_v * 1000:.3f} mV",
        "gds_on": f"{hand.gds_on * 1e6:.3f} uS",
        "ids_on": f"{hand.ids_on * 1e6:.4f} uA",
        "gds3": f"{hand.gds3 * 1e6:.3f} uS",
        "ids3": f"{hand.ids3 * 1e6:.4f} uA",
        "simulated": f"{percent(hand.r_sim)} %",
        "drain_end": f"{percent(hand.r_drain_end)} %",
        "drain_end_difference": f"{100 * hand.difference(hand.r_drain_end, hand.r_sim):+.1f} %",
        "mean": f"{percent(hand.r_mean)} %",
        "mean_difference": f"{100 * hand.difference(hand.r_mean, hand.r_sim):+.1f} %",
        "within": {"drain_end": hand.within_band(hand.r_drain_end, hand.r_sim),
                   "mean": hand.within_band(hand.r_mean, hand.r_sim)},
    }


def report_context(sizing, sizing_path, result, netlist_path, command, build):
    design, cell5 = sizing["design"], sizing["cell5"]
    splits, second = result.splits, result.second
    bits = design["bits"]
    lsb_na = design["iin_ua"] * 1e3 / 2 ** bits
    worst_split, most, spread = worst(splits), leakiest(splits), widest_spread(splits)
    checked = next(split for split in splits if split.corner.name == second.corner)
    return {
        "command": command,
        "sizing_path": Path(sizing_path).as_posix(),
        "tables": sizing["source"]["tables"],
        "build": Path(build).as_posix(),
        "cell": cell5["name"],
        "netlist": Path(netlist_path).as_posix(),
        "netlist_type": result.netlist_type,
        "bits": bits,
        "major": 2 ** (bits - 1),
        "iin_ua": design["iin_ua"],
        "lsb_na": lsb_na,
        "levels": level_sums(sizing["levels"]),
        "upper_fingers": cell5["upper_fingers"],
        "upper_finger_um": cell5["upper_finger_um"],
        "nominal": NOMINAL_V,
        "window": WINDOW_V,
        "step_mv": STEP_V * 1000,
        "out_points": OUT_POINTS_V,
        "dump_points": DUMP_POINTS_V,
        "vdds": sorted({f"{split.corner.vdd:g}" for split in splits}),
        "aim": AIM_LSB,
        "second_band": SECOND_BAND_LSB,
        "hand_band_pct": HAND_BAND * 100,
        "corner_count": len(splits),
        "split_rows": split_rows(splits),
        "missed": [(split.corner.name, lsb(split.weight)) for split in misses(splits)],
        "worst": {"corner": worst_split.corner.name, "weight": lsb(worst_split.weight)},
        "leakiest": {"corner": most.corner.name, "ma2_na": most.leak_dump * 1e9, "ma1_na": most.leak_out * 1e9,
                     "ma2_lsb": most.leak_dump * 1e9 / lsb_na},
        "voltage_rows": voltage_rows(splits),
        "grid_rows": grid_rows(splits),
        "in_window": largest(splits, lambda split: split.worst_window[0]),
        "dump_at_vdd": largest(splits, lambda split: split.worst_dump_at_vdd[0]),
        "widest": {"corner": spread.corner.name, "spread": spread.out_change_lsb},
        "second": {"corner": second.corner, "sweep": lsb(second.sweep), "codes": lsb(second.codes),
                   "difference": f"{second.codes - second.sweep:+.5f}",
                   "leakage": lsb(checked.weight - checked.split), "hand": lsb(leakage_lsb(checked)),
                   "agrees": second.agrees},
        "hands": [hand_values(hand) for hand in result.hands],
    }


def report_text(sizing, sizing_path, result, netlist_path, command, build):
    return render("cell5_split.rst.j2",
                  **report_context(sizing, sizing_path, result, netlist_path, command, build))


# command

@dataclass
class BenchResult:
    splits: list
    second: SecondCheck
    hands: list
    netlist_type: str


def cellbench(sizing_path, netlist_path=None, limits_path=None, build="build/cellbench",
              jobs=None, report=None, command=None, corner_names=None):
    sizing = sizingfile.load(sizing_path)
    design, cell5 = sizing["design"], sizing["cell5"]
    cell = cell5["name"]
    if netlist_path is None:
        netlist_path = Path("build") / "extracted" / f"{cell}.spice"
    if limits_path is None:
        limits_path = Path("signoff") / f"{design['name']}.limits.toml"
    if command is None:
        command = f"python -m ladder_sizer cellbench {Path(sizing_path).as_posix()}"
    netlist_resolved = check_netlist(netlist_path, cell, design["name"])
    netlist_type = netlist_kind(netlist_resolved, cell)

    limits_kit, corners = load_corners(limits_path)
    if limits_kit is not None and limits_kit != design["kit"]:
        raise BenchError(f"limits file {limits_path} is for kit {limits_kit!r}, "
                         f"the sizing file for {design['kit']!r}")
    if corner_names:
        unknown = sorted(set(corner_names) - {corner.name for corner in corners})
        if unknown:
            raise BenchError(f"limits file {limits_path} has no corner {', '.join(unknown)}")
        corners = [corner for corner in corners if corner.name in corner_names]

    build = Path(build)
    runs = [sweep_run(sizing, corner, netlist_resolved, build, command) for corner in corners]
    runs += hand_runs(sizing, build, command)
    results = execute_all(runs, design["kit"], jobs)

    iin = design["iin_ua"] * 1e-6
    splits = [corner_split(corner, results[corner.name], iin, design["bits"]) for corner in corners]

    # second simulation where the leakage weighs most
    split = leakiest(splits)
    codes = execute_all(code_runs(sizing, split.corner, netlist_resolved, build, command), design["kit"], jobs)
    second = SecondCheck(split.corner.name, split.weight, code_weight(sizing, split.corner, codes))

    result = BenchResult(splits, second, hand_checks_from(sizing, results), netlist_type)
    if report is not None:
        write_atomic(report, report_text(sizing, sizing_path, result, netlist_path, command, build))
    return result


def summary(result):
    lines = [f"{result.netlist_type} netlist, code-32 weight from the terminal currents, aim {AIM_LSB} LSB"]
    lines.append(f"{'corner':8} {'r1 %':>8} {'r2 %':>8} {'split':>7} {'MA2 nA':>7} {'MA1 nA':>7} "
                 f"{'weight':>7} {'aim':7} {'worst':>7} {'DUMP=VDD':>8} {'I(OUT)':>7}")
    for split in result.splits:
        lines.append(f"{split.corner.name:8} {percent(split.r1_at(NOMINAL_V)):>8} "
                     f"{percent(split.r2_at(NOMINAL_V)):>8} {lsb(split.split):>7} "
                     f"{split.leak_dump * 1e9:>7.2f} {split.leak_out * 1e9:>7.2f} {lsb(split.weight):>7} "
                     f"{'met' if split.met else 'MISSED':7} {lsb(split.worst_window[0]):>7} "
                     f"{lsb(split.worst_dump_at_vdd[0]):>8} {split.out_change_lsb:>7.3f}")
    missed = misses(result.splits)
    lines.append(f"{len(missed)} of {len(result.splits)} corners miss the aim"
                 + (": " + ", ".join(f"{split.corner.name} ({lsb(split.weight)} LSB)" for split in missed)
                    if missed else ""))
    second = result.second
    lines.append(f"second simulation at {second.corner}: {lsb(second.codes)} LSB against {lsb(second.sweep)} "
                 f"from the sweep, {'within' if second.agrees else 'OUTSIDE'} {SECOND_BAND_LSB} LSB")
    for hand in result.hands:
        lines.append(
            f"hand calculation at tt 27 C, MA{hand.side}, MA6 finger {hand.finger_um:.2f} um: "
            f"simulated {percent(hand.r_sim)} %, from MA{hand.side} {percent(hand.r_drain_end)} % "
            f"({100 * hand.difference(hand.r_drain_end, hand.r_sim):+.1f} %), "
            f"from mean gds {percent(hand.r_mean)} % "
            f"({100 * hand.difference(hand.r_mean, hand.r_sim):+.1f} %)")
    return "\n".join(lines)
