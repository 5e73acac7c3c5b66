"""Split error of the MSB cell over the corners, and the cascode trim."""

import copy
import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import LadderError, kit, sizingfile
from .netlist import cell_netlist, um
from .render import render, write_atomic

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_CELSIUS = 273.15

AIM_LSB = 0.1
NOMINAL_V = 0.75
WINDOW_V = (0.5, 1.0)
OUT_POINTS_V = (0.5, 0.75, 1.0)
DUMP_POINTS_V = (0.5, 0.75, 1.0)
STEP_V = 0.05
GRID_TOLERANCE_V = 1e-6

PORTS = ("IIN", "S4", "OUT", "DUMP", "VB5", "VB4", "VB3", "VBC", "D5", "VDD", "VSS")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MARKER = "cellbench run complete"

# A run takes well under a second; this only stops a hung ngspice.
SAFETY_TIMEOUT_S = 900

TRIM_STEP_UM = 0.01
TRIM_MAX_RUNS = 40
TRIM_BRACKET_FACTOR = 1.25
HAND_BAND = 0.25
COMPLIANCE_LSB = 0.5

ERROR_LINE = re.compile(r"^\s*(?:error\b|.*\baborted\b|doanalyses:).*$", re.IGNORECASE | re.MULTILINE)


class BenchError(LadderError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + ZERO_CELSIUS)


def weight_lsb(r1, r2):
    """Weight of the split errors at code 32 in LSB (LSB = I_IN/64)."""
    return 16.0 * (np.asarray(r1) + np.asarray(r2))


def meets_aim(weight):
    return bool(abs(weight) <= AIM_LSB)


# corners

def load_corners(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"limits file {path} does not exist") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"limits file {path} cannot be read: {error}") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise BenchError(f"limits file {path} has no [[corner]] entries")
    corners = []
    for index, entry in enumerate(entries, 1):
        where = f"limits file {path}, corner {index}"
        if not isinstance(entry, dict):
            raise BenchError(f"{where} is not a table")
        name, process = entry.get("name"), entry.get("process")
        vdd, temp = entry.get("vdd"), entry.get("temp")
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise BenchError(f"{where} has no usable name ({name!r})")
        if process not in PROCESSES:
            raise BenchError(f"{where} ({name}) has process {process!r}, not one of {', '.join(PROCESSES)}")
        for key, value in (("vdd", vdd), ("temp", temp)):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise BenchError(f"{where} ({name}) has no numeric {key}")
        corners.append(Corner(name, process, float(vdd), float(temp)))

    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise BenchError(f"limits file {path} names a corner twice")
    return data.get("kit"), corners


# netlist under test

def check_netlist(path, cell, design="<design>"):
    """Fail unless path holds the subcircuit cell with the bench's port order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(
            f"netlist {path} does not exist; extract the layout first "
            f"(signoff extract signoff/{design}.toml {cell}) or pass --netlist cells/{cell}.spice "
            "for the schematic")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"netlist {path} cannot be read: {error}") from None

    joined = re.sub(r"\n\s*\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"netlist {path} has no .subckt {cell}")
    ports = tuple(word.upper() for word in match.group(1).split() if "=" not in word)
    if ports != PORTS:
        raise BenchError(
            f"netlist {path}: {cell} has ports {' '.join(ports)}, the bench needs {' '.join(PORTS)}")
    return path.resolve()


def netlist_kind(path):
    first = Path(path).read_text().split("\n", 1)[0]
    return "schematic" if "ladder_sizer netlist" in first else "extracted"


# decks

def replica(finger_um, fingers, l_um):
    return {"w": um(finger_um * fingers), "l": um(l_um), "ng": fingers}


LEVELS = ("s5", "d5", "d4", "d3", "d2", "d1", "d0")
# bias line -> (cell whose pair device it copies, that device's share of I_IN)
LINES = {"5": (5, 2), "4": (4, 4), "3": (3, 8), "2": (2, 16), "1": (1, 32), "0": (0, 64),
         "c": (0, 64)}


def level_sums(levels):
    """R5 to R0 and R_C in units of U_T."""
    steps = [levels[name] for name in LEVELS]
    return [sum(steps[:index + 1]) for index in range(len(steps))]


def bias_lines(sizing, ut):
    """Level, replica and current of VB5 to VB0 and VB_C; VB_C uses cell 0's device."""
    iin = sizing["design"]["iin_ua"] * 1e-6
    steps = [sizing["levels"][name] for name in LEVELS]
    result = []
    for index, (name, (cell_index, share)) in enumerate(LINES.items()):
        cell = sizing[f"cell{cell_index}"]
        device = replica(cell["finger_um"], cell["fingers"], cell["l_um"])
        result.append({"name": name, "level": sum(steps[:index + 1]) * ut,
                       "device": device, "current": iin / share})
    return result


def side_device(width_um, l_um):
    fingers = max(1, math.ceil(width_um / 10.0 - 1e-9))
    return {"w": um(width_um), "l": um(l_um), "ng": fingers}


def upper_stack(sizing):
    """Cells 4 to 0 above MA3, with the cascode of each and MC merged at the top."""
    levels = sizing["levels"]
    result = []
    for cell_index in range(4, -1, -1):
        cell = sizing[f"cell{cell_index}"]
        pair_um = cell["finger_um"] * cell["fingers"]
        if cell_index > 0:
            upper = sizing[f"cell{cell_index - 1}"]
            width = 2 * upper["finger_um"] * upper["fingers"] * (1 - math.exp(-levels[f"d{cell_index - 1}"]))
            drain, side_gate = f"n{cell_index - 1}", str(cell_index - 1)
        else:
            width = 2 * pair_um
            drain, side_gate = "nc", "c"
        result.append({"cell": str(cell_index), "drain": drain, "side_gate": side_gate,
                       "pair": replica(cell["finger_um"], 2 * cell["fingers"], cell["l_um"]),
                       "side": side_device(width, cell["l_um"])})
    return result


def deck_text(sizing, corner, netlist_path, mode, command, a5=True,
              out=NOMINAL_V, dump=NOMINAL_V):
    design, cell5 = sizing["design"], sizing["cell5"]
    ut = thermal_voltage(corner.temp)
    iin = design["iin_ua"] * 1e-6
    top = corner.vdd
    return render(
        "bench_cell5.spice.j2",
        cell=cell5["name"],
        corner=corner,
        command=command,
        library=kit.mos_library(design["kit"]),
        netlist=Path(netlist_path).resolve(),
        ut=ut,
        lines=bias_lines(sizing, ut),
        stack=upper_stack(sizing),
        nominal=NOMINAL_V,
        iin=iin,
        out=out,
        dump=dump,
        a5=a5,
        mode=mode,
        out_sweep={"start": WINDOW_V[0], "stop": WINDOW_V[1], "step": STEP_V},
        dump_sweep={"start": WINDOW_V[0], "stop": top, "step": STEP_V},
        marker=MARKER,
    )


def schematic_with_upper(sizing, finger_um, command):
    """The cell netlist with MA6 and MA7 at another finger width, headed by the command that used it."""
    trial = copy.deepcopy(sizing)
    trial["cell5"]["upper_finger_um"] = finger_um
    body = cell_netlist(trial, "-").split("\n", 1)[1]
    return f"* {trial['cell5']['name']} with MA6 and MA7 fingers of {finger_um:.2f} um, for `{command}`\n{body}"


# runs

@dataclass
class Run:
    name: str
    folder: Path
    deck: str
    outputs: tuple
    dut: str = None


def check_log(name, log):
    match = ERROR_LINE.search(log)
    if match:
        raise BenchError(f"run {name}: ngspice reported {match.group(0).strip()!r}")
    if MARKER not in log:
        raise BenchError(f"run {name}: ngspice stopped before the end of its control block")


def read_table(name, path, columns):
    """Columns of a wrdata file as arrays, after checking that every value is there and finite."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"run {name}: result {path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"run {name}: result {path.name} holds no data")
    header = [word.lower() for word in lines[0]]
    missing = [column for column in columns if column.lower() not in header]
    if missing:
        raise BenchError(f"run {name}: result {path.name} lacks {', '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise BenchError(f"run {name}: result {path.name} line {number} has "
                             f"{len(words)} fields, the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"run {name}: result {path.name} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"run {name}: result {path.name} holds a NaN or infinite value")
    return {column: data[:, header.index(column.lower())] for column in columns}


def execute(run, kit_name):
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit(kit_name), run.folder / ".spiceinit")
    if run.dut is not None:
        write_atomic(run.folder / "dut.spice", run.dut)
    write_atomic(run.folder / "deck.spice", run.deck)

    env = kit.simulation_env(kit_name)
    env["OMP_NUM_THREADS"] = "1"
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=run.folder, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                errors="replace", timeout=SAFETY_TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"run {run.name}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"run {run.name}: ngspice did not finish in {SAFETY_TIMEOUT_S} s") from None
    (run.folder / "ngspice.log").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"run {run.name}: ngspice exited with {result.returncode} "
                         f"(see {run.folder / 'ngspice.log'})")
    check_log(run.name, result.stdout)
    return {output: read_table(run.name, run.folder / output, columns)
            for output, columns in run.outputs}


def execute_all(runs, kit_name, jobs):
    """Run every deck, at most jobs at once, and fail naming each run that failed."""
    jobs = max(1, min(jobs or os.cpu_count() or 1, len(runs)))
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {run.name: pool.submit(execute, run, kit_name) for run in runs}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except LadderError as error:
                failures.append(str(error))
    if failures:
        raise BenchError(f"{len(failures)} of {len(runs)} runs failed:\n  " + "\n  ".join(failures))
    return results


# split figures

def point_index(name, volts, target):
    index = int(np.argmin(np.abs(volts - target)))
    if abs(volts[index] - target) > GRID_TOLERANCE_V:
        raise BenchError(f"run {name}: the sweep has no point at {target} V")
    return index


def worst_combination(out_volts, r1, dump_volts, r2):
    """(weight, OUT, DUMP) of the largest code-32 weight over every pair of sweep points."""
    grid = weight_lsb(np.asarray(r1)[:, None], np.asarray(r2)[None, :])
    out_index, dump_index = np.unravel_index(int(np.argmax(np.abs(grid))), grid.shape)
    return float(grid[out_index, dump_index]), float(out_volts[out_index]), float(dump_volts[dump_index])


@dataclass
class CornerSplit:
    corner: Corner
    out_volts: np.ndarray
    r1: np.ndarray
    dump_volts: np.ndarray
    r2: np.ndarray
    i_out: np.ndarray
    iin: float

    def r1_at(self, volts):
        return float(self.r1[point_index(self.corner.name, self.out_volts, volts)])

    def r2_at(self, volts):
        return float(self.r2[point_index(self.corner.name, self.dump_volts, volts)])

    @property
    def weight(self):
        return float(weight_lsb(self.r1_at(NOMINAL_V), self.r2_at(NOMINAL_V)))

    @property
    def met(self):
        return meets_aim(self.weight)

    def window(self, volts):
        return (volts >= WINDOW_V[0] - GRID_TOLERANCE_V) & (volts <= WINDOW_V[1] + GRID_TOLERANCE_V)

    @property
    def worst_window(self):
        keep_out, keep_dump = self.window(self.out_volts), self.window(self.dump_volts)
        return worst_combination(self.out_volts[keep_out], self.r1[keep_out],
                                 self.dump_volts[keep_dump], self.r2[keep_dump])

    @property
    def out_change_lsb(self):
        """Spread of I(OUT) with D5 high as OUT moves over the window, in LSB."""
        keep_out = self.window(self.out_volts)
        spread = np.ptp(self.i_out[keep_out])
        return float(spread / (self.iin / 64))

    @property
    def worst_dump_at_vdd(self):
        keep_out = self.window(self.out_volts)
        top = point_index(self.corner.name, self.dump_volts, self.corner.vdd)
        return worst_combination(self.out_volts[keep_out], self.r1[keep_out],
                                 self.dump_volts[top:top + 1], self.r2[top:top + 1])


def worst(splits):
    """The corner with the largest code-32 weight magnitude; the first one wins a tie."""
    if not splits:
        raise BenchError("no corner was simulated")
    return max(splits, key=lambda split: abs(split.weight))


def ratio(name, selected, always_on, iin):
    """Split error from two terminal currents, after checking that each carries about half of I_IN."""
    for label, current in (("selected output", selected), ("S4", always_on)):
        if np.any(np.abs(current) < 0.25 * iin) or np.any(np.abs(current) > 0.75 * iin):
            raise BenchError(f"run {name}: the {label} current is not near I_IN/2, "
                             "so the cell is not biased as the bench expects")
    return selected / always_on - 1.0


def corner_split(corner, tables, iin):
    high, low = tables["a5_high.dat"], tables["a5_low.dat"]
    out_volts, dump_volts = high["v-sweep"], low["v-sweep"]
    expected_out = np.arange(round((WINDOW_V[1] - WINDOW_V[0]) / STEP_V) + 1) * STEP_V + WINDOW_V[0]
    expected_dump = np.arange(round((corner.vdd - WINDOW_V[0]) / STEP_V) + 1) * STEP_V + WINDOW_V[0]
    for label, got, expected in (("OUT", out_volts, expected_out), ("DUMP", dump_volts, expected_dump)):
        if got.shape != expected.shape or np.max(np.abs(got - expected)) > GRID_TOLERANCE_V:
            raise BenchError(f"run {corner.name}: the {label} sweep has {got.size} points, "
                             f"not the {expected.size} expected")
    r1 = ratio(corner.name, high["i(vout)"], high["i(vs4)"], iin)
    r2 = ratio(corner.name, low["i(vdump)"], low["i(vs4)"], iin)
    return CornerSplit(corner, out_volts, r1, dump_volts, r2, np.abs(high["i(vout)"]), iin)


SWEEP_OUTPUTS = (("a5_high.dat", ("v-sweep", "i(vout)", "i(vdump)", "i(vs4)")),
                 ("a5_low.dat", ("v-sweep", "i(vout)", "i(vdump)", "i(vs4)")))
OP_COLUMNS = ("v(xdut.da1)", "v(s4)", "i(vout)", "i(vs4)", "gds_ma1", "ids_ma1", "gds_ma3", "ids_ma3")
OP_OUTPUTS = (("op.dat", OP_COLUMNS),)


def reference_corner(sizing):
    return Corner("tt_27", "tt", float(sizing["design"]["vdd"]), 27.0)


def untrimmed_finger(sizing):
    """MA6 at four times the width of a cell 3 pair device, as it carries four times the current."""
    cell3, cell5 = sizing["cell3"], sizing["cell5"]
    return 4 * cell3["finger_um"] * cell3["fingers"] / cell5["upper_fingers"]


def first_guess(sizing):
    d3 = sizing["levels"]["d3"]
    return untrimmed_finger(sizing) * (1 - math.exp(-d3))


def op_run(sizing, name, folder, finger_um, command):
    corner = reference_corner(sizing)
    dut = schematic_with_upper(sizing, finger_um, command)
    deck = deck_text(sizing, corner, folder / "dut.spice", "op", command)
    return Run(name, folder, deck, OP_OUTPUTS, dut)


# hand calculation

@dataclass
class HandCheck:
    finger_um: float
    offset_v: float
    gds1: float
    ids1: float
    gds3: float
    ids3: float
    r1_sim: float

    @property
    def r1_drain_end(self):
        """gds/ID of MA1 alone times the drain offset."""
        return self.gds1 / self.ids1 * self.offset_v

    @property
    def r1_mean(self):
        """Mean gds of MA1 and MA3 over the offset, referred to the current of MA3."""
        return 0.5 * (self.gds1 + self.gds3) / self.ids3 * self.offset_v

    @staticmethod
    def difference(hand, simulated):
        return hand / simulated - 1.0

    @staticmethod
    def within_band(hand, simulated):
        return abs(hand / simulated - 1.0) <= HAND_BAND


def hand_check_from(name, finger_um, table, iin):
    r1 = ratio(name, table["i(vout)"], table["i(vs4)"], iin)
    check = HandCheck(finger_um, float(table["v(xdut.da1)"][0] - table["v(s4)"][0]),
                      float(table["gds_ma1"][0]), float(table["ids_ma1"][0]),
                      float(table["gds_ma3"][0]), float(table["ids_ma3"][0]), float(r1[0]))
    if min(check.gds1, check.ids1, check.gds3, check.ids3) <= 0 or check.r1_sim == 0:
        raise BenchError(f"run {name}: MA1 or MA3 reads a gds or ID that the hand calculation "
                         "cannot use, or the split error is exactly zero")
    return check


def hand_points(sizing):
    """MA6 finger widths of the hand check, untrimmed and at the first guess."""
    return (("handcalc_untrimmed", round(untrimmed_finger(sizing), 2)),
            ("handcalc_first_guess", round(first_guess(sizing), 2)))


def hand_runs(sizing, build, command):
    return [op_run(sizing, name, Path(build) / name, finger, command)
            for name, finger in hand_points(sizing)]


def hand_checks_from(sizing, results):
    iin = sizing["design"]["iin_ua"] * 1e-6
    return [hand_check_from(name, finger, results[name]["op.dat"], iin)
            for name, finger in hand_points(sizing)]


def hand_calculation(sizing_path, build="build/cellbench", jobs=2):
    sizing = sizingfile.load(sizing_path)
    command = f"python -m ladder_sizer cellbench {Path(sizing_path).as_posix()}"
    results = execute_all(hand_runs(sizing, build, command), sizing["design"]["kit"], jobs)
    return hand_checks_from(sizing, results)


# trim

def trim(sizing_path, build="build/cellbench"):
    """MA6 finger width, on the 0.01 um grid, that puts V(DA1) on V(S4) at tt 27 C."""
    sizing = sizingfile.load(sizing_path)
    kit_name = sizing["design"]["kit"]
    command = f"python -m ladder_sizer trim {Path(sizing_path).as_posix()}"
    low_limit, high_limit = (round(bound / TRIM_STEP_UM) for bound in
                             sizingfile.SCHEMA["cell5"]["upper_finger_um"][1:])
    offsets = {}

    def offset(steps):
        if steps not in offsets:
            if len(offsets) >= TRIM_MAX_RUNS:
                raise BenchError(f"trim did not converge in {TRIM_MAX_RUNS} runs")
            name = f"trim_{len(offsets) + 1:02d}"
            run = op_run(sizing, name, Path(build) / name, steps * TRIM_STEP_UM, command)
            table = execute(run, kit_name)["op.dat"]
            offsets[steps] = float(table["v(xdut.da1)"][0] - table["v(s4)"][0])
        return offsets[steps]

    # bracket
    guess = min(max(round(first_guess(sizing) / TRIM_STEP_UM), low_limit), high_limit)
    if offset(guess) == 0:
        return guess * TRIM_STEP_UM, offsets[guess], len(offsets)
    rising = offset(guess) < 0
    near, far = guess, guess
    while (offset(far) < 0) == rising:
        near = far
        if rising:
            far = min(high_limit, math.ceil(far * TRIM_BRACKET_FACTOR))
        else:
            far = max(low_limit, math.floor(far / TRIM_BRACKET_FACTOR))
        if far == near:
            raise BenchError(f"trim found no sign change of V(DA1) - V(S4) between the guess "
                             f"{guess * TRIM_STEP_UM:.2f} um and the limit {far * TRIM_STEP_UM:.2f} um")
    low, high = sorted((near, far))

    # bisect
    while high - low > 1:
        middle = (low + high) // 2
        if (offset(middle) < 0) == (offset(low) < 0):
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda steps: abs(offsets[steps]))
    return round(best * TRIM_STEP_UM, 2), offsets[best], len(offsets)


# report

def percent(value):
    return f"{100 * value:+.3f}"


def lsb(value):
    return f"{value:+.3f}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def misses(splits):
    return [split for split in splits if not split.met]


def report_text(sizing, splits, hands, netlist_path, netlist_type, command, build):
    cell5, levels = sizing["cell5"], sizing["levels"]
    iin = sizing["design"]["iin_ua"]
    netlist_name = Path(netlist_path).as_posix()
    missed = misses(splits)
    worst_split = worst(splits)

    out = [f".. Generated by `{command}`; do not edit.", ""]
    out += ["MSB cell split error", "====================", ""]
    out += [
        f"The MSB cell ({cell5['name']}) sends half of the input current through MA3 to cell 4 "
        "and the other half through MA1 to OUT or through MA2 to DUMP, as D5 selects. "
        "The two halves are equal when the drain of the selected device sits at the voltage of S4, "
        "the drain of MA3. Each side reaches its output through a chain of three devices. MA4 and MA5 "
        "are replicas of cell 4's pair at twice its width, MA6 and MA7 on VB3 hold their drains where "
        "cell 4's pair drains sit, and MA8 and MA9 on VB_C keep OUT and DUMP off that node. "
        "This page gives what is left of the split error at every corner.",
        "",
    ]
    if netlist_type == "schematic":
        out += [
            f"These figures were made on the schematic netlist ({netlist_name}), not on the extracted one. "
            "They are to be made again on the extracted netlist once the layout has been extracted.",
            "",
        ]
    else:
        out += [f"These figures were made on the extracted netlist ({netlist_name}).", ""]

    out += ["Testbench", "---------", ""]
    out += [
        "Every corner is one ngspice run with ideal sources around the cell. The levels R5 to R0 "
        "and R_C are placed at the plan's steps in units of U_T at the corner's temperature "
        f"({', '.join(f'{value:g}' for value in level_sums(levels))} U_T). Each bias line is the gate "
        "of a diode-connected replica of its cell's pair device on its level, fed that device's "
        "current, and VB_C uses cell 0's device. Above MA3 stand cells 4 to 0, each cell's pair "
        "drawn as one device of twice the width with the cascode that takes its other half beside it, "
        "and a device on VB_C for MC and cell 0's cascode at the top. These cascodes take their "
        "widths from the weak inversion correction without a trim and return their current to a "
        f"source of their own at {NOMINAL_V} V. The stack sets the drain of MA3 where the divider "
        "will set it, below R4 because the pairs run short of saturation. "        f"The input is an ideal {iin:g} uA sink, and OUT and DUMP each have their own source at "
        f"{NOMINAL_V} V unless swept.",
        "",
        "The split errors are taken from the terminal currents:",
        "",
        "* r1 = I(OUT)/I(S4) - 1 with D5 high,",
        "* r2 = I(DUMP)/I(S4) - 1 with D5 low.",
        "",
        "Their weight at code 32 is 16 (r1 + r2) LSB, because the LSB is I_IN/64. "
        f"The aim is a weight within {AIM_LSB} LSB at every corner. "
        f"The sizing file gives MA6 and MA7 {cell5['upper_fingers']} fingers of "
        f"{cell5['upper_finger_um']:.2f} um, the result of the trim at tt 27 C "
        f"(python -m ladder_sizer trim).",
        "",
    ]

    out += ["Split at OUT = DUMP = 0.75 V", "----------------------------", ""]
    rows = [(split.corner.name, percent(split.r1_at(NOMINAL_V)), percent(split.r2_at(NOMINAL_V)),
             lsb(split.weight), "met" if split.met else "missed") for split in splits]
    out += [table(("Corner", "r1 (%)", "r2 (%)", "Weight (LSB)", "Aim"), rows), ""]
    if missed:
        listed = ", ".join(f"{split.corner.name} ({lsb(split.weight)} LSB)" for split in missed)
        out += [f"{len(missed)} of {len(splits)} corners miss the aim: {listed}.", ""]
    else:
        out += [f"Every corner meets the aim. The largest weight is {lsb(worst_split.weight)} LSB "
                f"at {worst_split.corner.name}.", ""]

    out += ["Output voltages", "---------------", ""]
    out += [
        f"The locked linearity rows check DNL with OUT and DUMP at {NOMINAL_V} V only, while OUT may sit anywhere from 0.5 to 1.0 V and DUMP anywhere from 0.5 V to VDD. "
        "Any drain-induced shift that reaches MA4 or MA5 moves the split as the outputs move, so r1 is swept "
        f"over OUT and r2 over DUMP in steps of {STEP_V * 1000:g} mV, with the other output at "
        f"{NOMINAL_V} V. VDD is {' or '.join(sorted({f'{split.corner.vdd:g}' for split in splits}))} V. "
        "The split errors below are in percent.",
        "",
    ]
    header = (["Corner"] + [f"r1 at {volts:.2f} V" for volts in OUT_POINTS_V]
              + [f"r2 at {volts:.2f} V" for volts in DUMP_POINTS_V] + ["r2 at VDD"])
    rows = [[split.corner.name] + [percent(split.r1_at(volts)) for volts in OUT_POINTS_V]
            + [percent(split.r2_at(volts)) for volts in DUMP_POINTS_V]
            + [percent(split.r2_at(split.corner.vdd))] for split in splits]
    out += [table(header, rows), ""]
    out += [
        "The weight at code 32 is then taken at the worst pair of sweep points, first with OUT and DUMP "
        f"both from {WINDOW_V[0]} to {WINDOW_V[1]} V and then with DUMP at VDD and OUT from "
        f"{WINDOW_V[0]} to {WINDOW_V[1]} V. Note that r1 is measured with MA2 off and r2 with MA1 off, "
        "so the pairing assumes that the idle output does not move the split. "
        "The last column is the spread of I(OUT) with D5 high over the same range of OUT, in LSB, "
        "which is the cell's own contribution to the compliance figure at code 32.",
        "",
    ]
    rows = []
    for split in splits:
        window, out_v, dump_v = split.worst_window
        at_vdd, out_vdd, _ = split.worst_dump_at_vdd
        rows.append((split.corner.name, lsb(window), f"{out_v:.2f} / {dump_v:.2f}",
                     lsb(at_vdd), f"{out_vdd:.2f}", f"{split.out_change_lsb:.3f}"))
    out += [table(("Corner", "Worst weight (LSB)", "At OUT / DUMP (V)", "DUMP at VDD (LSB)", "At OUT (V)",
                   "I(OUT) spread (LSB)"), rows), ""]

    for label, pick in ((f"With both outputs from {WINDOW_V[0]} to {WINDOW_V[1]} V",
                         lambda split: split.worst_window[0]),
                        ("With DUMP at VDD", lambda split: split.worst_dump_at_vdd[0])):
        over = [split for split in splits if not meets_aim(pick(split))]
        largest = max(splits, key=lambda split: abs(pick(split)))
        if over:
            out += [f"{label}, {len(over)} of {len(splits)} corners exceed {AIM_LSB} LSB, "
                    f"up to {lsb(pick(largest))} LSB at {largest.corner.name}.", ""]
        else:
            out += [f"{label}, every corner stays within {AIM_LSB} LSB. The largest weight is "
                    f"{lsb(pick(largest))} LSB at {largest.corner.name}.", ""]
    widest = max(splits, key=lambda split: split.out_change_lsb)
    over = [split for split in splits if split.out_change_lsb > COMPLIANCE_LSB]
    if over:
        out += [f"The spread of I(OUT) exceeds the compliance limit of {COMPLIANCE_LSB} LSB at "
                f"{len(over)} of {len(splits)} corners, up to {widest.out_change_lsb:.3f} LSB at "
                f"{widest.corner.name}, so this cell alone would already break the compliance row at code 32.",
                ""]
    else:
        out += [f"The spread of I(OUT) stays within the compliance limit of {COMPLIANCE_LSB} LSB, "
                f"the largest being {widest.out_change_lsb:.3f} LSB at {widest.corner.name}.", ""]

    out += ["Hand calculation", "----------------", ""]
    untrimmed, guess = hands
    out += [
        "MA1 and MA3 share gate and source, so their currents differ by gds integrated over the offset "
        "between their drains, and r1 is about (gds/ID) (V(DA1) - V(S4)). "
        "This is checked at tt 27 C on the schematic with MA6 and MA7 off the trim, "
        f"first untrimmed at {untrimmed.finger_um:.2f} um fingers (four times the width of cell 3's pair) "
        f"and then at the trim's first guess of {guess.finger_um:.2f} um. "
        "The gds and ID of each device are read from its operating point. "
        "Two hand forms are used. The first takes gds/ID of MA1 alone, which sits at the upper end "
        "of the offset. The second takes the mean gds of MA1 and MA3, which sit at its two ends, "
        "over the current of MA3. "
        f"Each is held to a band of {HAND_BAND * 100:g} % around the simulated r1.",
        "",
    ]
    rows = [
        ("MA6 finger", *(f"{hand.finger_um:.2f} um" for hand in hands)),
        ("V(DA1) - V(S4)", *(f"{hand.offset_v * 1000:.3f} mV" for hand in hands)),
        ("gds of MA1", *(f"{hand.gds1 * 1e6:.3f} uS" for hand in hands)),
        ("ID of MA1", *(f"{hand.ids1 * 1e6:.4f} uA" for hand in hands)),
        ("gds of MA3", *(f"{hand.gds3 * 1e6:.3f} uS" for hand in hands)),
        ("ID of MA3", *(f"{hand.ids3 * 1e6:.4f} uA" for hand in hands)),
        ("r1 simulated", *(f"{percent(hand.r1_sim)} %" for hand in hands)),
        ("r1 from MA1", *(f"{percent(hand.r1_drain_end)} %" for hand in hands)),
        ("Difference", *(f"{100 * hand.difference(hand.r1_drain_end, hand.r1_sim):+.1f} %"
                         for hand in hands)),
        ("r1 from mean gds", *(f"{percent(hand.r1_mean)} %" for hand in hands)),
        ("Difference", *(f"{100 * hand.difference(hand.r1_mean, hand.r1_sim):+.1f} %"
                         for hand in hands)),
    ]
    out += [table(("Quantity", "Untrimmed", "First guess"), rows), ""]
    sentences = []
    for form, label in (("r1_drain_end", "MA1 alone"), ("r1_mean", "the mean gds")):
        outside = [hand for hand in hands
                   if not hand.within_band(getattr(hand, form), hand.r1_sim)]
        if outside:
            listed = " and ".join(f"{hand.finger_um:.2f} um" for hand in outside)
            sentences.append(f"The form with {label} falls outside the band at {listed}, "
                             "which is listed as a miss.")
        else:
            sentences.append(f"The form with {label} lies within the band at both widths.")
    out += [" ".join(sentences) + " The gds falls steeply across the offset, because the drains of MA1 and "
            "MA3 sit only about 2 U_T above their source, so a form that reads gds at one end "
            "errs by a share that grows with the offset.", ""]

    out += ["Reproducing", "-----------", ""]
    out += [
        "The page was written by",
        "",
        f"    {command}",
        "",
        f"which leaves every run's deck, log and data in its own folder under {Path(build).as_posix()}/, "
        "one per corner and one per hand-calculation point.",
        "",
    ]
    return "\n".join(out)


# command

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
    netlist_type = netlist_kind(netlist_resolved)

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
    runs = [Run(corner.name, build / corner.name,
                deck_text(sizing, corner, netlist_resolved, "sweep", command), SWEEP_OUTPUTS)
            for corner in corners]
    runs += hand_runs(sizing, build, command)
    results = execute_all(runs, design["kit"], jobs)

    iin = design["iin_ua"] * 1e-6
    splits = [corner_split(corner, results[corner.name], iin) for corner in corners]
    hand = hand_checks_from(sizing, results)
    if report is not None:
        write_atomic(report, report_text(sizing, splits, hand, netlist_path, netlist_type, command, build))
    return splits, hand, netlist_type


def summary(splits, hands, netlist_type):
    lines = [f"{netlist_type} netlist, weight at code 32 = 16 (r1 + r2), aim {AIM_LSB} LSB"]
    lines.append(f"{'corner':8} {'r1 %':>8} {'r2 %':>8} {'LSB':>7} {'aim':7} "
                 f"{'worst LSB':>9} {'DUMP=VDD':>9} {'I(OUT) LSB':>10}")
    for split in splits:
        lines.append(f"{split.corner.name:8} {percent(split.r1_at(NOMINAL_V)):>8} "
                     f"{percent(split.r2_at(NOMINAL_V)):>8} {lsb(split.weight):>7} "
                     f"{'met' if split.met else 'MISSED':7} {lsb(split.worst_window[0]):>9} "
                     f"{lsb(split.worst_dump_at_vdd[0]):>9} {split.out_change_lsb:>10.3f}")
    missed = misses(splits)
    lines.append(f"{len(missed)} of {len(splits)} corners miss the aim"
                 + (": " + ", ".join(f"{split.corner.name} ({lsb(split.weight)} LSB)" for split in missed)
                    if missed else ""))
    for hand in hands:
        lines.append(
            f"hand calculation at tt 27 C, MA6 finger {hand.finger_um:.2f} um: "
            f"simulated {percent(hand.r1_sim)} %, from MA1 {percent(hand.r1_drain_end)} % "
            f"({100 * hand.difference(hand.r1_drain_end, hand.r1_sim):+.1f} %), "
            f"from mean gds {percent(hand.r1_mean)} % "
            f"({100 * hand.difference(hand.r1_mean, hand.r1_sim):+.1f} %)")
    return "\n".join(lines)
