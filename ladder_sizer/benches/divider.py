"""Testbench of the whole divider: DC sweeps of OUT and the code, the code step and the feeding mirror."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..bias import Device
from .. import figures
from ..figures import GRID_TOLERANCE_V, FigureError
from ..render import render
from ..spice import MARKER, Run
from . import BenchError

PORTS = ("IIN", "OUT", "DUMP", "IREF", "D5", "D4", "D3", "D2", "D1", "D0", "VDD", "VSS")

# Voltages of the NMOS block, from VSS. The PMOS twin takes each one from VDD instead.
SWEEP_V = (1.0, 0.2)
SWEEP_STEP_V = 0.005
# Start the sweep one step early and drop that point. The first point after each code step is
# solved from the last code's far end, and ngspice has left it 0.7 LSB off there.
LEAD_IN_STEPS = 1
DUMP_LOW_V = 0.5
# OUT and DUMP of the sizing's predictions, and DUMP of the transient
MIDDLE_V = 0.75

IREF_A = 1e-6
CODE_OFFSET = 0.25


@dataclass(frozen=True)
class Mirror:
    """A 1:1 mirror: diode and output are both device."""
    model: str
    device: Device


FEED = {"n": Mirror("sg13_lv_nmos", Device(10.0, 40, 10.0)),
        "p": Mirror("sg13_lv_pmos", Device(10.0, 40, 10.0))}
FEEDS = ("mirror", "ideal")
MIRROR_SWEEP_V = (0.05, 0.4)
MIRROR_STEP_V = 0.001
MIRROR_REFERENCE_V = 0.3
READER = {"n": ("sg13_lv_pmos", Device(10.0, 1, 1.0)), "p": ("sg13_lv_nmos", Device(2.0, 1, 1.0))}
READ_CAP_F = 0.5e-12
RISE_S = 1e-9
MAX_STEP_S = 2e-9
FIRST_EDGE_S = 0.1e-6
SEGMENT_S = 10e-6
# a step must settle within this share of its segment, so that the rest shows it staying
SETTLED_BY = 0.5


@dataclass(frozen=True)
class Polarity:
    """Where the block's voltages are counted from: VSS for n, VDD for p."""
    name: str
    vdd: float

    def volts(self, from_rail):
        return from_rail if self.name == "n" else self.vdd - from_rail

    def from_rail(self, volts):
        return volts if self.name == "n" else self.vdd - volts

    @property
    def sign(self):
        """The sign that turns the OUT source's current into the block's output current."""
        return -1.0 if self.name == "n" else 1.0

    @property
    def dump_points(self):
        """DUMP at its low end, at the predictions' point and at its high end."""
        return (self.volts(DUMP_LOW_V), self.volts(MIDDLE_V), self.volts(self.vdd))

def block_context(sizing, command, out_v=MIDDLE_V):
    """What bench_block.spice.j2 takes: the circuit around the block, OUT at out_v and DUMP in the middle,
    as voltages from the block's own rail."""
    design = sizing["design"]
    polarity = Polarity(design["polarity"], design["vdd"])
    return dict(cell=design["name"], command=command, polarity=polarity.name, vout=polarity.volts(out_v),
                vdump=polarity.volts(MIDDLE_V), feed=FEED[polarity.name], iin=design["iin_ua"] * 1e-6,
                iref=IREF_A, bits=list(range(design["bits"])), full=2 ** design["bits"] - 1)


def checked(name, label, values):
    try:
        return figures.checked(name, label, values)
    except FigureError as error:
        raise BenchError(str(error)) from None


SWEEP_VECTORS = ("v(out)", "v(code)", "v(iin)", "i(vout)", "i(viin)", "i(vvdd)")

TRAN_VECTORS = ("time", "v(out)", "i(vout)", "i(vmir)")

MIRROR_VECTORS = ("v(fed)", "i(vfed)")


def sweep_axis(start, stop, step=SWEEP_STEP_V):
    count = round(abs(stop - start) / step) + 1
    return start + np.sign(stop - start) * step * np.arange(count)


@dataclass
class Sweep:
    """One DC sweep as magnitudes from the block's own side, indexed [code, OUT]."""
    name: str
    codes: np.ndarray
    out_volts: np.ndarray
    out_current: np.ndarray
    in_current: np.ndarray
    in_volts: np.ndarray
    vdd_current: np.ndarray

    def dropped(self, count):
        """The sweep without its first count OUT points."""
        return Sweep(self.name, self.codes, self.out_volts[count:], self.out_current[:, count:],
                     self.in_current[:, count:], self.in_volts[:, count:], self.vdd_current[:, count:])


def sweep_grid(name, data, codes, out_volts, polarity):
    """The sweep as a Sweep, after checking that it holds exactly the grid of OUT inner and code outer."""
    codes, out_volts = np.asarray(codes, dtype=float), np.asarray(out_volts, dtype=float)
    missing = [vector for vector in SWEEP_VECTORS if vector not in data]
    if missing:
        raise BenchError(f"run {name}: the sweep lacks {', '.join(missing)}")
    shape = (codes.size, out_volts.size)
    arrays = {}
    for vector in SWEEP_VECTORS:
        values = checked(f"run {name}", vector, data[vector])
        if values.size != codes.size * out_volts.size:
            raise BenchError(f"run {name}: {vector} holds {values.size} points, not the "
                                f"{codes.size} codes x {out_volts.size} OUT points of the sweep")
        arrays[vector] = values.reshape(shape)
    if (np.max(np.abs(arrays["v(out)"] - out_volts[None, :])) > GRID_TOLERANCE_V
            or np.max(np.abs(arrays["v(code)"] - codes[:, None])) > GRID_TOLERANCE_V):
        raise BenchError(f"run {name}: the sweep's points are not in the expected order (OUT inner from "
                            f"{out_volts[0]:g} to {out_volts[-1]:g} V, code outer from {codes[0]:g} to "
                            f"{codes[-1]:g})")
    return Sweep(name, codes, out_volts, polarity.sign * arrays["i(vout)"], arrays["i(viin)"],
                 arrays["v(iin)"], arrays["i(vvdd)"])


def mirror_curve(name, data, polarity):
    """The feeding mirror's output current against its voltage from the rail, checked against the sweep."""
    missing = [vector for vector in MIRROR_VECTORS if vector not in data]
    if missing:
        raise BenchError(f"run {name}: the mirror sweep lacks {', '.join(missing)}")
    volts = polarity.from_rail(checked(f"run {name}", "v(fed)", data["v(fed)"]))
    current = -checked(f"run {name}", "i(vfed)", data["i(vfed)"])
    axis = sweep_axis(*MIRROR_SWEEP_V, MIRROR_STEP_V)
    if volts.size != axis.size or np.max(np.abs(volts - axis)) > GRID_TOLERANCE_V:
        raise BenchError(f"run {name}: the mirror sweep does not run from {MIRROR_SWEEP_V[0]:g} to "
                            f"{MIRROR_SWEEP_V[1]:g} V in {MIRROR_STEP_V * 1000:g} mV steps")
    if current.size != volts.size:
        raise BenchError(f"run {name}: the mirror sweep has {volts.size} voltages and {current.size} currents")
    return axis, current


@dataclass
class Waveform:
    name: str
    time: np.ndarray
    out_current: np.ndarray
    reader_current: np.ndarray
    out_volts: np.ndarray


def waveform(name, data, polarity):
    missing = [vector for vector in TRAN_VECTORS if vector not in data]
    if missing:
        raise BenchError(f"run {name}: the waveform lacks {', '.join(missing)}")
    arrays = {vector: checked(f"run {name}", vector, data[vector]) for vector in TRAN_VECTORS}
    sizes = {array.size for array in arrays.values()}
    if len(sizes) != 1:
        raise BenchError(f"run {name}: the waveform's vectors differ in length")
    return Waveform(name, arrays["time"], polarity.sign * arrays["i(vout)"], arrays["i(vmir)"],
                    arrays["v(out)"])


def edges():
    return (FIRST_EDGE_S, FIRST_EDGE_S + SEGMENT_S)


def stop_time():
    return FIRST_EDGE_S + 2 * SEGMENT_S

# inputs

def check_netlist(path, cell):
    """Fail unless path holds the subcircuit cell with the bench's pins in the bench's order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"netlist {path} does not exist; the study needs the whole divider's netlist "
                            f"with .subckt {cell}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"netlist {path} cannot be read: {error}") from None
    joined = re.sub(r"\n\s*\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"netlist {path} has no .subckt {cell}")
    ports = tuple(word.upper() for word in match.group(1).split() if "=" not in word)
    if ports != PORTS:
        raise BenchError(f"netlist {path}: {cell} has pins {' '.join(ports)}, the bench needs "
                            f"{' '.join(PORTS)}")
    return path.resolve()

# decks

def context(sizing, corner, netlist, command, dump_v, feed="mirror"):
    design = sizing["design"]
    polarity = design["polarity"]
    reader_model, reader_device = READER[polarity]
    return dict(cell=design["name"], corner=corner, command=command, library=kit.mos_library(design["kit"]),
                netlist=Path(netlist).resolve(), dump=dump_v, polarity=polarity, iin=design["iin_ua"] * 1e-6,
                iref=IREF_A, bits=list(range(design["bits"])), full=2 ** design["bits"] - 1,
                feed=FEED[polarity], ideal_feed=feed == "ideal",
                reader={"model": reader_model, "device": reader_device}, marker=MARKER)


def code_sweep(full, every=1):
    if full % every:
        raise BenchError(f"a code step of {every} does not end on code {full}")
    return {"start": 0, "stop": full, "step": every}


def sweep_ends(polarity):
    """First and last OUT voltage of the sweep, lead-in included."""
    start, stop = (polarity.volts(volts) for volts in SWEEP_V)
    return start - np.sign(stop - start) * SWEEP_STEP_V * LEAD_IN_STEPS, stop


def sweep_deck(sizing, corner, netlist, command, dump_v, every=1):
    polarity = Polarity(sizing["design"]["polarity"], corner.vdd)
    start, stop = sweep_ends(polarity)
    full = 2 ** sizing["design"]["bits"] - 1
    return render("bench_divider_dc.spice.j2", **context(sizing, corner, netlist, command, dump_v),
                  offset=CODE_OFFSET, code_sweep=code_sweep(full, every),
                  out_sweep={"start": f"{start:g}", "stop": f"{stop:g}",
                             "step": f"{np.sign(stop - start) * SWEEP_STEP_V:g}"})


def tran_deck(sizing, corner, netlist, command, feed="mirror"):
    if feed not in FEEDS:
        raise BenchError(f"there is no feed {feed!r}; the transient knows {', '.join(FEEDS)}")
    polarity = Polarity(sizing["design"]["polarity"], corner.vdd)
    return render("bench_divider_tran.spice.j2",
                  **context(sizing, corner, netlist, command, polarity.volts(MIDDLE_V), feed),
                  cap=READ_CAP_F, edges=edges(), rise=RISE_S, max_step=MAX_STEP_S, stop=stop_time())


def mirror_deck(sizing, corner, command):
    design = sizing["design"]
    start, stop = MIRROR_SWEEP_V
    return render("bench_divider_mirror.spice.j2", cell=design["name"], corner=corner, command=command,
                  library=kit.mos_library(design["kit"]), polarity=design["polarity"],
                  iin=design["iin_ua"] * 1e-6, feed=FEED[design["polarity"]], ideal_feed=False, marker=MARKER,
                  sweep={"start": f"{start:g}", "stop": f"{stop:g}", "step": f"{MIRROR_STEP_V:g}"})


def dump_label(volts):
    return f"dump_{volts:.2f}".replace(".", "v")


def sweep_run(sizing, corner, netlist, build, command, dump_v, every=1):
    name = f"dc_{corner.name}_{dump_label(dump_v)}"
    return Run(name, Path(build) / name, sweep_deck(sizing, corner, netlist, command, dump_v, every),
               (("sweep.raw", ()),))


def tran_run(sizing, corner, netlist, build, command, feed="mirror"):
    name = f"tran_{corner.name}" + ("" if feed == "mirror" else f"_{feed}")
    return Run(name, Path(build) / name, tran_deck(sizing, corner, netlist, command, feed), (("tran.raw", ()),))


def mirror_run(sizing, corner, build, command):
    name = f"mirror_{corner.name}"
    return Run(name, Path(build) / name, mirror_deck(sizing, corner, command), (("mirror.raw", ()),))


def read_sweep(sizing, corner, run, result, every=1):
    polarity = Polarity(sizing["design"]["polarity"], corner.vdd)
    full = 2 ** sizing["design"]["bits"] - 1
    codes = np.arange(0, full + 1, every)
    sweep = sweep_grid(run.name, result["sweep.raw"], codes, sweep_axis(*sweep_ends(polarity)), polarity)
    return sweep.dropped(LEAD_IN_STEPS)
