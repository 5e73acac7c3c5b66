from pathlib import Path

from . import floorplan, sizingfile
from .render import render, write_atomic


def um(value):
    """A length in um as SPICE text, rounded to the 5 nm grid."""
    return f"{round(value / 0.005) * 0.005:.3f}".rstrip("0").rstrip(".") + "u"


def cell_netlist(sizing, sizing_path):
    cell = sizing["cell5"]
    return render("cell_msb.spice.j2", d=sizing["design"], c=cell, s=cell["switch"], um=um,
                  dummies=floorplan.dummies(cell), sizing_path=sizing_path)


def write_cell(sizing_path, out_folder):
    sizing = sizingfile.load(sizing_path)
    text = cell_netlist(sizing, Path(sizing_path).as_posix())
    return write_atomic(Path(out_folder) / f"{sizing['cell5']['name']}.spice", text)
