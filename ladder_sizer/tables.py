"""Device tables of sg13_lv_nmos and sg13_lv_pmos from batch ngspice sweeps, and their lookup.

Every voltage is a magnitude measured from the source, so a PMOS reads like an NMOS: vgs is
V_SG, vds is V_SD and vsb is V_BS for sg13_lv_pmos.
"""

import bisect
import itertools
import math
import sys
import time
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from . import LadderError, kit
from .render import atomic_file, render
from .spice import MARKER, Run, SpiceError, execute_all

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_CELSIUS = 273.15

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (0.0, 27.0, 85.0)
FORMAT = 1

DEVICE_QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss")
QUANTITIES = ("id_w", "gm_id", "gds_id", "cgg_w", "vdsat")
UNITS = {"id_w": "A/um", "gm_id": "1/V", "gds_id": "1/V", "cgg_w": "F/um", "vdsat": "V"}
AXIS_NAMES = ("finger_um", "l_um", "vgs", "vds", "vsb")
AXIS_UNITS = {"finger_um": "um", "l_um": "um", "vgs": "V", "vds": "V", "vsb": "V"}

# sweep points must land on the axis within this
AXIS_TOLERANCE_V = 1e-9


class TableError(LadderError):
    pass


@dataclass(frozen=True)
class Sweep:
    """A linear range as ngspice's dc command takes it."""
    start: float
    stop: float
    step: float

    @property
    def values(self):
        count = int(round((self.stop - self.start) / self.step)) + 1
        return np.round(self.start + self.step * np.arange(count), 9)


@dataclass(frozen=True)
class Axes:
    finger_um: tuple
    l_um: tuple
    vgs: Sweep
    vds: tuple
    vsb: tuple

    def values(self):
        return {"finger_um": np.array(self.finger_um, dtype=float),
                "l_um": np.array(self.l_um, dtype=float),
                "vgs": self.vgs.values,
                "vds": np.concatenate([block.values for block in self.vds]),
                "vsb": np.array(self.vsb, dtype=float)}

    @property
    def shape(self):
        return tuple(values.size for values in self.values().values())


# V_DS is fine below 0.15 V, where the pairs run at 1 to 2 U_T
AXES = Axes(finger_um=(0.15, 0.5, 1.0, 2.0, 5.0, 7.5, 10.0),
            l_um=(0.13, 0.2, 0.35, 0.5, 1.0, 2.0, 4.0, 7.0, 10.0),
            vgs=Sweep(-0.4, 1.2, 0.02),
            vds=(Sweep(0.01, 0.15, 0.01), Sweep(0.2, 1.2, 0.1)),
            vsb=(0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6))


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + ZERO_CELSIUS)


def file_name(device, process, temp):
    return f"{device}_{process}_{temp:g}C.npz"


def check_names(device, process, temp):
    if device not in DEVICES:
        raise TableError(f"there are no tables for device {device!r}; they cover {', '.join(DEVICES)}")
    if process not in PROCESSES:
        raise TableError(f"there are no tables for corner mos_{process}; they cover "
                         + ", ".join(f"mos_{name}" for name in PROCESSES))
    if float(temp) not in TEMPERATURES:
        raise TableError(f"there are no tables at {temp:g} C; they cover "
                         + ", ".join(f"{value:g}" for value in TEMPERATURES) + " C")


# build

def instance_name(finger_index, length_index):
    return f"m{finger_index}_{length_index}"


def deck(device, process, temp, kit_name, axes, command):
    devices = [{"name": instance_name(i, j), "w": f"{finger:g}u", "l": f"{length:g}u"}
               for i, finger in enumerate(axes.finger_um) for j, length in enumerate(axes.l_um)]
    return render("table_sweep.spice.j2", model=device, process=process, temp=f"{temp:g}",
                  command=command, library=kit.mos_library(kit_name), pmos=device.endswith("pmos"),
                  devices=devices, quantities=DEVICE_QUANTITIES, vsb_values=[f"{value:g}" for value in axes.vsb],
                  vds_blocks=axes.vds, vgs=axes.vgs, marker=MARKER)


def raw_names(axes):
    return [f"vsb{outer}_vds{inner}.raw" for outer in range(len(axes.vsb)) for inner in range(len(axes.vds))]


def check_sweep(name, output, vectors, node, expected, sign=None):
    """Compare a swept node with its axis, as a magnitude, or with its sign where the axis crosses zero."""
    if node not in vectors:
        raise TableError(f"run {name}: {output} lacks {node}")
    swept = np.abs(vectors[node]) if sign is None else sign * vectors[node]
    if np.max(np.abs(swept - expected)) > AXIS_TOLERANCE_V:
        raise TableError(f"run {name}: {output} does not sweep {node} over the table's axis")


def arrays_from_run(name, device, axes, results):
    """The table's quantities on its axes, from the rawfiles of one run."""
    values = axes.values()
    shape = axes.shape
    vgs = values["vgs"]
    raw = {quantity: np.empty(shape) for quantity in DEVICE_QUANTITIES}
    for outer, vsb in enumerate(axes.vsb):
        first = 0
        for inner, block in enumerate(axes.vds):
            output = f"vsb{outer}_vds{inner}.raw"
            vectors = results[output]
            vds = block.values
            points = vgs.size * vds.size
            if vectors["v(g)"].size != points:
                raise TableError(f"run {name}: {output} holds {vectors['v(g)'].size} points, "
                                 f"the axes need {points}")
            # ngspice steps V_GS fastest
            check_sweep(name, output, vectors, "v(g)", np.tile(vgs, vds.size),
                        sign=-1.0 if device == "sg13_lv_pmos" else 1.0)
            check_sweep(name, output, vectors, "v(d)", np.repeat(vds, vgs.size))
            check_sweep(name, output, vectors, "v(b)", np.full(points, vsb))
            for i, j in itertools.product(range(len(axes.finger_um)), range(len(axes.l_um))):
                for quantity in DEVICE_QUANTITIES:
                    vector = f"@n.x{instance_name(i, j)}.n{device}[{quantity}]"
                    if vector not in vectors:
                        raise TableError(f"run {name}: {output} lacks {vector}")
                    block_values = vectors[vector].reshape(vds.size, vgs.size).T
                    raw[quantity][i, j, :, first:first + vds.size, outer] = block_values
            first += vds.size

    # PSP gives ids in the device's own sense, positive for either type when biased as here
    ids = raw["ids"]
    if np.any(ids <= 0):
        index = np.unravel_index(int(np.argmin(ids)), ids.shape)
        point = ", ".join(f"{axis} {values[axis][k]:g}" for axis, k in zip(AXIS_NAMES, index))
        raise TableError(f"run {name}: {device} carries no current, or current of the wrong sign, "
                         f"at {point}")
    finger = values["finger_um"][:, None, None, None, None]
    return {"id_w": ids / finger,
            "gm_id": np.abs(raw["gm"]) / ids,
            "gds_id": np.abs(raw["gds"]) / ids,
            "cgg_w": (raw["cgg"] + raw["cgsol"] + raw["cgdol"]) / finger,
            "vdsat": np.abs(raw["vdss"])}


def save(path, device, process, temp, kit_name, axes, quantities):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    contents = {"format": np.array(FORMAT), "device": np.array(device), "process": np.array(process),
                "temp": np.array(float(temp)), "kit": np.array(kit_name),
                "kit_version": np.array(kit.mos_version(kit_name))}
    contents.update(axes.values())
    contents.update({quantity: quantities[quantity].astype(np.float32) for quantity in QUANTITIES})
    with atomic_file(path, "wb") as stream:
        np.savez_compressed(stream, **contents)
    return path


def stale_reason(path, device, process, temp, kit_name, axes):
    """Why the table at path must be built, or None when it is up to date."""
    if not Path(path).is_file():
        return "missing"
    try:
        table = load_file(path, device, process, temp, kit_name)
    except TableError as error:
        return str(error)
    for axis, values in axes.values().items():
        if table.axes[axis].shape != values.shape or not np.allclose(table.axes[axis], values, rtol=0, atol=1e-12):
            return f"its {axis} axis differs from the one asked for"
    return None


def build(folder, kit_name, jobs=None, axes=AXES, devices=DEVICES, processes=PROCESSES,
          temperatures=TEMPERATURES, command="python -m ladder_sizer tables", stream=sys.stderr):
    """Build every table that is missing or stale, and return the paths built."""
    folder = Path(folder)
    kit.kit_root(kit_name)
    todo = []
    for device, process, temp in itertools.product(devices, processes, temperatures):
        check_names(device, process, temp)
        path = folder / file_name(device, process, temp)
        reason = stale_reason(path, device, process, temp, kit_name, axes)
        if reason is not None:
            if reason != "missing":
                print(f"tables: rebuilding {path.name}: {reason}", file=stream, flush=True)
            todo.append((device, process, temp, path))
    total = len(devices) * len(processes) * len(temperatures)
    if not todo:
        print(f"tables: all {total} up to date in {folder}", file=stream, flush=True)
        return []

    runs, targets = [], {}
    for device, process, temp, path in todo:
        name = path.stem
        runs.append(Run(name, folder / "runs" / name, deck(device, process, temp, kit_name, axes, command),
                        tuple((output, None) for output in raw_names(axes))))
        targets[name] = (device, process, temp, path)

    started = time.monotonic()
    done = []

    def finish(run, results):
        device, process, temp, path = targets[run.name]
        save(path, device, process, temp, kit_name, axes, arrays_from_run(run.name, device, axes, results))
        for output in raw_names(axes):
            (run.folder / output).unlink()
        done.append(path)
        print(f"tables: {len(done)}/{len(todo)} {device} mos_{process} {temp:g} C "
              f"({time.monotonic() - started:.0f} s)", file=stream, flush=True)
        return path

    execute_all(runs, kit_name, jobs, finish)
    return [target[3] for target in targets.values()]


def size_on_disk(folder):
    return sum(path.stat().st_size for path in Path(folder).glob("*.npz"))


# lookup

REQUIRED = ("format", "device", "process", "temp", "kit", "kit_version") + AXIS_NAMES + QUANTITIES


def load_file(path, device, process, temp, kit_name):
    path = Path(path)
    expected_version = kit.mos_version(kit_name)
    if not path.is_file():
        raise TableError(f"no table for {device} at mos_{process} and {temp:g} C: {path} is missing; "
                         "run `make tables`")
    try:
        with np.load(path, allow_pickle=False) as contents:
            missing = [key for key in REQUIRED if key not in contents.files]
            if missing:
                raise TableError(f"table {path} lacks {', '.join(missing)}; run `make tables`")
            data = {key: contents[key] for key in REQUIRED}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"table {path} cannot be read ({error}); run `make tables`") from None

    if int(data["format"]) != FORMAT:
        raise TableError(f"table {path} has format {int(data['format'])}, ladder_sizer reads {FORMAT}; "
                         "run `make tables`")
    found = (str(data["device"]), str(data["process"]), float(data["temp"]), str(data["kit"]))
    if found != (device, process, float(temp), kit_name):
        raise TableError(f"table {path} holds {found[0]} at mos_{found[1]} and {found[2]:g} C for kit "
                         f"{found[3]}, not {device} at mos_{process} and {temp:g} C for kit {kit_name}")
    if str(data["kit_version"]) != expected_version:
        raise TableError(f"table {path} was built from {data['kit_version']}, the installed kit has "
                         f"{expected_version}; run `make tables`")
    return Table(path, device, process, float(temp), str(data["kit_version"]),
                 {axis: data[axis] for axis in AXIS_NAMES},
                 {quantity: data[quantity] for quantity in QUANTITIES})


def load(folder, device, process, temp, kit_name):
    """The table of one device at one corner and temperature."""
    kit.kit_root(kit_name)
    check_names(device, process, temp)
    return load_file(Path(folder) / file_name(device, process, temp), device, process, temp, kit_name)


class Tables:
    """The tables of a folder, loaded once each."""

    def __init__(self, folder, kit_name):
        kit.kit_root(kit_name)
        self.folder = Path(folder)
        self.kit_name = kit_name
        self.loaded = {}

    def get(self, device, process, temp):
        key = (device, process, float(temp))
        if key not in self.loaded:
            self.loaded[key] = load(self.folder, device, process, temp, self.kit_name)
        return self.loaded[key]

    @property
    def version(self):
        """The kit models that the loaded tables were built from, which load() has held to the installed ones."""
        versions = {table.kit_version for table in self.loaded.values()}
        if len(versions) != 1:
            raise TableError(f"tables in {self.folder}: {len(versions)} model versions are loaded, not one")
        return versions.pop()


class Table:
    """Lookup by quantity and axis name, multilinear in ln finger width, ln L, V_GS, V_DS and V_SB.

    The current density is interpolated as ln(I_D / W / (1 - exp(-V_DS / U_T))), which is
    nearly flat in V_DS in weak inversion and straight in V_GS there. Between finger widths
    from 0.5 um up the lookup keeps within the check's bands (doc/tables_check.rst); between
    0.15 and 0.5 um it reads about 36 % high at L = 0.13 um, so a finger under 0.5 um must be
    one of the axis's widths.
    """

    def __init__(self, path, device, process, temp, kit_version, axes, quantities):
        self.path = Path(path)
        self.device = device
        self.process = process
        self.temp = temp
        self.kit_version = kit_version
        self.axes = axes
        self.quantities = quantities
        self.ut = thermal_voltage(temp)
        self.interpolators = {}
        self.grids = {}
        shape = tuple(axes[axis].size for axis in AXIS_NAMES)
        for axis in AXIS_NAMES:
            values = axes[axis]
            if values.ndim != 1 or values.size < 2 or np.any(np.diff(values) <= 0):
                raise TableError(f"table {self.path}: its {axis} axis is not a rising list")
        for quantity, values in quantities.items():
            if values.shape != shape:
                raise TableError(f"table {self.path}: {quantity} has shape {values.shape}, "
                                 f"its axes give {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"table {self.path}: {quantity} holds a NaN or infinite value")
        if np.any(quantities["id_w"] <= 0):
            raise TableError(f"table {self.path}: id_w holds a current that is not positive")

    @property
    def name(self):
        return f"{self.device} at mos_{self.process} and {self.temp:g} C"

    def vds_shape(self, vds):
        return 1.0 - np.exp(-np.asarray(vds, dtype=float) / self.ut)

    def interpolator(self, quantity):
        if quantity not in QUANTITIES:
            raise TableError(f"the tables hold no quantity {quantity!r}; they hold {', '.join(QUANTITIES)}")
        if quantity not in self.interpolators:
            values = self.quantities[quantity].astype(float)
            if quantity == "id_w":
                values = np.log(values / self.vds_shape(self.axes["vds"])[None, None, None, :, None])
            grid = (np.log(self.axes["finger_um"]), np.log(self.axes["l_um"]),
                    self.axes["vgs"], self.axes["vds"], self.axes["vsb"])
            self.interpolators[quantity] = RegularGridInterpolator(grid, values, method="linear")
        return self.interpolators[quantity]

    def check_point(self, bias):
        for axis in AXIS_NAMES:
            values = np.asarray(bias[axis], dtype=float)
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.name}: {axis} is not a number")
            low, high = self.axes[axis][0], self.axes[axis][-1]
            outside = (values < low - 1e-12) | (values > high + 1e-12)
            if np.any(outside):
                value = values[outside].flat[0]
                unit = AXIS_UNITS[axis]
                raise TableError(f"{self.name}: {axis} = {value:g} {unit} is outside the table's axis "
                                 f"({low:g} to {high:g} {unit})")

    def grid_values(self, quantity):
        """The interpolator's grid, as plain lists, and its values."""
        if quantity not in self.grids:
            interpolator = self.interpolator(quantity)
            self.grids[quantity] = ([list(map(float, axis)) for axis in interpolator.grid], interpolator.values)
        return self.grids[quantity]

    def point_value(self, quantity, point):
        """Multilinear interpolation at one point, the same as the interpolator's but without its overhead.

        The sizing solves nested roots on single points, where scipy's per-call cost is
        most of the time.
        """
        grid, values = self.grid_values(quantity)
        block = values
        fractions = []
        for axis, value in zip(grid, point):
            index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
            fractions.append((value - axis[index]) / (axis[index + 1] - axis[index]))
            block = block[(slice(None),) * len(fractions[:-1]) + (slice(index, index + 2),)]
        for fraction in fractions:
            block = block[0] * (1.0 - fraction) + block[1] * fraction
        return float(block)

    def lookup(self, quantity, finger_um, l_um, vgs, vds, vsb=0.0):
        """One quantity at a bias point, or at arrays of them."""
        bias = {"finger_um": finger_um, "l_um": l_um, "vgs": vgs, "vds": vds, "vsb": vsb}
        if all(isinstance(value, (float, int)) and not isinstance(value, bool) for value in bias.values()):
            return self.scalar_lookup(quantity, bias)
        self.check_point(bias)
        arrays = np.broadcast_arrays(*(np.asarray(bias[axis], dtype=float) for axis in AXIS_NAMES))
        # a point that check_point let through by rounding is put back on the axis
        finger, length, gate, drain, bulk = (np.clip(values, self.axes[axis][0], self.axes[axis][-1])
                                             for values, axis in zip(arrays, AXIS_NAMES))
        points = np.stack([np.log(finger), np.log(length), gate, drain, bulk], axis=-1)
        values = self.interpolator(quantity)(points.reshape(-1, 5)).reshape(finger.shape)
        if quantity == "id_w":
            values = np.exp(values) * self.vds_shape(drain)
        return float(values) if values.ndim == 0 else values

    def scalar_lookup(self, quantity, bias):
        if quantity not in QUANTITIES:
            raise TableError(f"the tables hold no quantity {quantity!r}; they hold {', '.join(QUANTITIES)}")
        point = []
        for axis in AXIS_NAMES:
            value = float(bias[axis])
            low, high = float(self.axes[axis][0]), float(self.axes[axis][-1])
            if not math.isfinite(value):
                raise TableError(f"{self.name}: {axis} is not a number")
            if value < low - 1e-12 or value > high + 1e-12:
                unit = AXIS_UNITS[axis]
                raise TableError(f"{self.name}: {axis} = {value:g} {unit} is outside the table's axis "
                                 f"({low:g} to {high:g} {unit})")
            point.append(min(max(value, low), high))
        point[0], point[1] = math.log(point[0]), math.log(point[1])
        value = self.point_value(quantity, point)
        if quantity == "id_w":
            value = math.exp(value) * (1.0 - math.exp(-point[3] / self.ut))
        return value

    def density(self, finger_um, l_um, vgs, vds, vsb=0.0):
        """Drain current per um of width, A/um."""
        return self.lookup("id_w", finger_um, l_um, vgs, vds, vsb)

    def gm_id(self, finger_um, l_um, vgs, vds, vsb=0.0):
        return self.lookup("gm_id", finger_um, l_um, vgs, vds, vsb)

    def vgs_for(self, density, finger_um, l_um, vds, vsb=0.0):
        """V_GS at which the device carries density (A/um); vds="gate" for a diode."""
        if not density > 0:
            raise TableError(f"{self.name}: a density of {density:g} A/um has no V_GS")
        diode = isinstance(vds, str)
        if diode and vds != "gate":
            raise TableError(f"{self.name}: vds is a voltage or \"gate\", not {vds!r}")
        low = self.axes["vds"][0] if diode else self.axes["vgs"][0]
        high = min(self.axes["vgs"][-1], self.axes["vds"][-1]) if diode else self.axes["vgs"][-1]

        def error(gate):
            return math.log(self.density(finger_um, l_um, gate, gate if diode else vds, vsb) / density)

        below, above = error(low), error(high)
        if below > 0 or above < 0:
            raise TableError(f"{self.name}: {density:g} A/um lies outside the table at finger {finger_um:g} um, "
                             f"L {l_um:g} um, vds {vds}, vsb {vsb:g} V (V_GS {low:g} to {high:g} V gives "
                             f"{math.exp(below) * density:.3g} to {math.exp(above) * density:.3g} A/um)")
        return brentq(error, low, high, xtol=1e-7, rtol=1e-12)

    def width_for(self, current, finger_um, l_um, vgs, vds, vsb=0.0):
        """Total width in um that carries current at this bias."""
        return current / self.density(finger_um, l_um, vgs, vds, vsb)

    def vds_factor(self, finger_um, l_um, vgs, vds, vds_reference, vsb=0.0):
        """Current at vds over the current at vds_reference, the correction that a cascode width needs."""
        return (self.density(finger_um, l_um, vgs, vds, vsb)
                / self.density(finger_um, l_um, vgs, vds_reference, vsb))


def benchmark(folder, kit_name, jobs):
    """Build the whole set into an emptied folder and say how long it took and how much it holds."""
    folder = Path(folder)
    for path in folder.glob("*.npz"):
        path.unlink()
    started = time.monotonic()
    built = build(folder, kit_name, jobs)
    seconds = time.monotonic() - started
    return (f"tables: {len(built)} built in {seconds:.0f} s with {jobs} ngspice runs at once, "
            f"{size_on_disk(folder) / 1e6:.0f} MB on disk in {folder}")
