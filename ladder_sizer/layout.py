"""Magic layout of the MSB division cell, written from the sizing file."""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import LadderError, floorplan, sizingfile
from .kit import magicrc
from .render import TEMPLATES, render, write_atomic


class LayoutError(LadderError):
    pass


# Track heights above an active's bottom edge. The cascode chain's inner nets
# live right of the main array only, so they share heights with IIN, S4, GA1
# and GA2, whose tracks stop at the main array.
SD_SLOTS = {"IIN": 0.8, "DA1": 2.0, "DA2": 3.2, "S4": 4.4, "OUT": 5.6, "DUMP": 6.8,
            "DA1C": 0.8, "DA2C": 4.4, "DA1D": 8.0, "DA2D": 9.2}
GATE_SLOTS = {"GA1": 11.2, "GA2": 12.0, "VB5": 12.8, "VB4": 13.6, "VSS": 14.4,
              "VB3": 11.2, "VBC": 12.0}
TIE_RISE = 15.0

# The gate tracks and the substrate ties clear fingers of up to 10 um. A taller
# finger (MA1 or MA2 wider than the rest) lifts them and the row pitch by its excess.
GATE_ROOM_UM = 10.0


def lift(rows):
    tallest = max(part["w"] for row in rows for part in row["islands"])
    return round(max(0.0, tallest - GATE_ROOM_UM), 3)


def context(sizing, sizing_path):
    cell = sizing["cell5"]
    rows = floorplan.rows(cell)
    rise = lift(rows)
    return {
        "sizing_path": sizing_path,
        "library": (TEMPLATES / "magic" / "cdn_draw.tcl").as_posix(),
        "c": cell,
        "s": cell["switch"],
        "rows": rows,
        "row_pitch": round(floorplan.ROW_PITCH + rise, 3),
        "row_origin": floorplan.ROW_ORIGIN,
        "tie_rise": round(TIE_RISE + rise, 3),
        "sd_slots": SD_SLOTS,
        "gate_slots": {net: round(height + rise, 3) for net, height in GATE_SLOTS.items()},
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
