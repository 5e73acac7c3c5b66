from collections import namedtuple
from pathlib import Path

from . import floorplan, sizingfile
from .bias import LINE_NAMES, Device, sized_generator
from .render import render, um, write_atomic

# model and rail of the divider's own devices, and of the bias generator's mirror
Polarity = namedtuple("Polarity", "model rail opposite_model opposite_rail mirror kind")
POLARITIES = {
    "n": Polarity("sg13_lv_nmos", "VSS", "sg13_lv_pmos", "VDD", "MP", "NMOS"),
    "p": Polarity("sg13_lv_pmos", "VDD", "sg13_lv_nmos", "VSS", "MN", "PMOS"),
}

# devices on each side of a cell's chain, by sizing prefix
CHAIN_DEVICES = {"cascode_": ("MA4", "MA5"), "upper_": ("MA6", "MA7"), "stack_": ("MA8", "MA9")}
CHAIN_NODES = ("", "C", "D")


def polarity(sizing):
    return POLARITIES[sizing["design"]["polarity"]]


def top_index(sizing):
    return sizing["design"]["bits"] - 1


def sizes(section, prefix="", finger_key=None):
    """w, l and ng of one device array of a sizing section; MA1 and MA2 name their own finger key."""
    fingers = section[f"{prefix}fingers"]
    finger_um = section[finger_key or f"{prefix}finger_um"]
    return f"w={um(finger_um * fingers)} l={um(section[f'{prefix}l_um'])} ng={fingers}"


# division cells

def source_net(sizing, index):
    return "IIN" if index == top_index(sizing) else f"S{index}"


def tail_net(index):
    return f"S{index - 1}" if index > 0 else "SC"


def chain(index):
    """The stages from the pair's drains to OUT and DUMP, as the sizing file sizes them.

    The first stage has its gate one line below the cell's own, each further stage one line
    lower again, and the last stage is always on VBC.
    """
    keys = sizingfile.chain(index)
    prefixes = [prefix for prefix in CHAIN_DEVICES if f"{prefix}fingers" in keys]
    stages = []
    for position, prefix in enumerate(prefixes):
        last = position == len(prefixes) - 1
        gate = "VBC" if last else f"VB{index - 1 - position}"
        sides = []
        for device, side, end in zip(CHAIN_DEVICES[prefix], ("DA1", "DA2"), ("OUT", "DUMP")):
            drain = end if last else side + CHAIN_NODES[position + 1]
            sides.append((device, drain, side + CHAIN_NODES[position]))
        stages.append({"prefix": prefix, "gate": gate, "sides": sides})
    return stages


def cell_pins(sizing, index):
    lines = []
    for stage in chain(index):
        if stage["gate"] not in lines:
            lines.append(stage["gate"])
    return [source_net(sizing, index), tail_net(index), "OUT", "DUMP", f"VB{index}", *lines,
            f"D{index}", "VDD", "VSS"]


def cell_role(sizing, index):
    if index == top_index(sizing):
        return "MSB division cell"
    if index == 0:
        return "LSB division cell"
    return f"division cell {index}"


def has_layout(sizing, index):
    # only the NMOS divider's MSB cell is drawn, and its floorplan is NMOS only
    return sizing["design"]["polarity"] == "n" and index == top_index(sizing)


def cell_netlist(sizing, sizing_path, index=None):
    index = top_index(sizing) if index is None else index
    cell = sizing[f"cell{index}"]
    return render("cell.spice.j2", d=sizing["design"], c=cell, s=cell["switch"], p=polarity(sizing), um=um,
                  size=lambda prefix, finger_key=None: sizes(cell, prefix, finger_key), role=cell_role(sizing, index),
                  pins=cell_pins(sizing, index), source=source_net(sizing, index), tail=tail_net(index),
                  line=f"VB{index}", bit=f"D{index}", chain=chain(index),
                  dummies=floorplan.dummies(cell) if has_layout(sizing, index) else [],
                  sizing_path=sizing_path)


def write_cell(sizing_path, out_folder):
    sizing = sizingfile.load(sizing_path)
    text = cell_netlist(sizing, Path(sizing_path).as_posix())
    return write_atomic(Path(out_folder) / f"{sizing[f'cell{top_index(sizing)}']['name']}.spice", text)


# bias generator

def bias_name(sizing):
    return f"{sizing['design']['name']}_bias"


def bias_netlist(sizing, sizing_path):
    gen = sized_generator(sizing)
    lines = gen.lines
    rails = polarity(sizing)

    def below(index):
        return rails.rail if index == 0 else f"R{lines[index - 1].name.upper()}"

    def mirror(line):
        return Device(gen.mirror.finger_um, line.mirror_fingers, gen.mirror.l_um)

    return render("bias_generator.spice.j2", name=bias_name(sizing), design=sizing["design"]["name"],
                  gen=gen, lines=lines, below=below, mirror=mirror, p=rails, sizing_path=sizing_path)


def bias_pins(sizing):
    return ["IREF", *(f"VB{name.upper()}" for name in LINE_NAMES), "VDD", "VSS"]


def write_bias(sizing_path, out_folder):
    sizing = sizingfile.load(sizing_path)
    text = bias_netlist(sizing, Path(sizing_path).as_posix())
    return write_atomic(Path(out_folder) / f"{bias_name(sizing)}.spice", text)


# whole divider

def body(text):
    """A netlist without its generated-by line, for a file that carries its own."""
    return text.split("\n", 1)[1].rstrip("\n")


def divider_netlist(sizing, sizing_path):
    design = sizing["design"]
    indices = range(top_index(sizing), -1, -1)
    pins = ["IIN", "OUT", "DUMP", "IREF", *(f"D{index}" for index in indices), "VDD", "VSS"]
    blocks = [body(bias_netlist(sizing, sizing_path))]
    blocks += [body(cell_netlist(sizing, sizing_path, index)) for index in indices]
    cells = [{"index": index, "name": sizing[f"cell{index}"]["name"], "pins": cell_pins(sizing, index)}
             for index in indices]
    rails = polarity(sizing)
    return render("divider.spice.j2", d=design, kind=rails.kind, p=rails, blocks=blocks, pins=pins,
                  bias={"name": bias_name(sizing), "pins": bias_pins(sizing)}, cells=cells,
                  size=sizes(sizing["terminal"]), sizing_path=sizing_path)


def views(sizing, sizing_path):
    """File name and text of every view of a design: the divider, and the drawn cell and the bias
    generator on their own where the design has a layout."""
    texts = {}
    if has_layout(sizing, top_index(sizing)):
        texts[f"{sizing[f'cell{top_index(sizing)}']['name']}.spice"] = cell_netlist(sizing, sizing_path)
        texts[f"{bias_name(sizing)}.spice"] = bias_netlist(sizing, sizing_path)
    texts[f"{sizing['design']['name']}.spice"] = divider_netlist(sizing, sizing_path)
    return texts


def write_all(sizing_path, out_folder):
    """Every view of the sizing file, all rendered before any is written."""
    sizing = sizingfile.load(sizing_path)
    texts = views(sizing, Path(sizing_path).as_posix())
    return [write_atomic(Path(out_folder) / name, text) for name, text in texts.items()]
