"""Magic layout of the MSB division cell, written from the sizing file."""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import LadderError, sizingfile
from .kit import magicrc
from .render import TEMPLATES, render, write_atomic


class LayoutError(LadderError):
    pass


# unit device -> (gate, drain)
MAIN_UNITS = {"A": ("GA1", "DA1"), "B": ("GA2", "DA2"), "C": ("VB5", "S4")}
CASCODE_UNITS = {"A": ("DA1", "OUT"), "B": ("DA2", "DUMP")}

SD_SLOTS = {"IIN": 0.8, "DA1": 2.0, "DA2": 3.2, "S4": 4.4, "OUT": 5.6, "DUMP": 6.8}
GATE_SLOTS = {"GA1": 11.2, "GA2": 12.0, "VB5": 12.8, "VB4": 13.6, "VSS": 14.4}


def main_rows(fingers):
    """Units of MA1 (A), MA2 (B) and MA3 (C) in four rows, common centroid."""
    per_row = fingers // 8          # two-finger units of each device in a row
    half = per_row * 3 // 2
    first = ("ABC" * per_row)[:half]
    second = ("CAB" * per_row)[:half]
    top = first + first[::-1]
    middle = second + second[::-1]
    return [top, middle, middle, top]


def cascode_rows(fingers):
    """Segments of MA4 (A) and MA5 (B) in four rows, cross-coupled."""
    units = fingers // 8
    return [("A", "B"), ("B", "A"), ("B", "A"), ("A", "B")], units


def main_island(pattern):
    strips = ["IIN", "IIN"]
    gates = ["VSS"]
    for unit in pattern:
        gate, drain = MAIN_UNITS[unit]
        gates += [gate, gate]
        strips += [drain, "IIN"]
    gates.append("VSS")
    strips.append("IIN")
    return strips, gates


def cascode_island(device, units):
    source, drain = CASCODE_UNITS[device]
    strips = [source, source]
    gates = ["VSS"]
    for _ in range(units):
        gates += ["VB4", "VB4"]
        strips += [drain, source]
    gates.append("VSS")
    strips.append(source)
    return strips, gates


def context(sizing, sizing_path):
    cell = sizing["cell5"]
    rows = []
    for pattern in main_rows(cell["fingers"]):
        strips, gates = main_island(pattern)
        rows.append({"pattern": pattern, "main": (strips, gates), "cascode": []})
    segments, units = cascode_rows(cell["cascode_fingers"])
    for row, pair in zip(rows, segments):
        row["cascode"] = [cascode_island(device, units) for device in pair]
        row["pattern"] += " | " + " ".join(pair)
    return {
        "sizing_path": sizing_path,
        "library": (TEMPLATES / "magic" / "cdn_draw.tcl").as_posix(),
        "c": cell,
        "s": cell["switch"],
        "rows": rows,
        "sd_slots": SD_SLOTS,
        "gate_slots": GATE_SLOTS,
    }


def tcl_script(sizing, sizing_path):
    return render("cell_msb.tcl.j2", **context(sizing, sizing_path))


def write_cell(sizing_path, out_folder, work_folder):
    sizing = sizingfile.load(sizing_path)
    name = sizing["cell5"]["name"]
    rc = magicrc(sizing["design"]["kit"])
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")

    work = Path(work_folder)
    script = write_atomic(work / f"{name}.tcl", tcl_script(sizing, Path(sizing_path).as_posix()))
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=work) as scratch:
        gds = Path(scratch) / f"{name}.gds"
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())]
        result = subprocess.run(command, cwd=scratch, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=600,
                                env=dict(os.environ, CDN_GDS=str(gds.resolve())))
        (work / f"{name}.magic.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "CDN DONE" not in result.stdout or not gds.is_file():
            raise LayoutError(f"Magic failed on {script}; see {work / (name + '.magic.log')}")
        target = out / f"{name}.gds"
        os.replace(gds, target)
    return target
