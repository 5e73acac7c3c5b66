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


def bias_name(sizing):
    return f"{sizing['design']['name']}_bias"


def bias_netlist(sizing, sizing_path):
    from .bias import Device, sized_generator
    gen = sized_generator(sizing)
    lines = gen.lines

    def below(index):
        return "VSS" if index == 0 else f"R{lines[index - 1].name.upper()}"

    def mirror(line):
        return Device(gen.mirror.finger_um, line.mirror_fingers, gen.mirror.l_um)

    return render("bias_generator.spice.j2", name=bias_name(sizing), design=sizing["design"]["name"],
                  gen=gen, lines=lines, below=below, mirror=mirror, sizing_path=sizing_path)


def write_bias(sizing_path, out_folder):
    sizing = sizingfile.load(sizing_path)
    text = bias_netlist(sizing, Path(sizing_path).as_posix())
    return write_atomic(Path(out_folder) / f"{bias_name(sizing)}.spice", text)


def write_all(sizing_path, out_folder):
    """The cell's and the bias generator's netlists, both rendered before either is written."""
    sizing = sizingfile.load(sizing_path)
    shown = Path(sizing_path).as_posix()
    texts = {f"{sizing['cell5']['name']}.spice": cell_netlist(sizing, shown),
             f"{bias_name(sizing)}.spice": bias_netlist(sizing, shown)}
    return [write_atomic(Path(out_folder) / name, text) for name, text in texts.items()]
