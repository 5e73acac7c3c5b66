"""Device arrays of the MSB cell: which net every strip and finger of each row carries.

The layout writer draws these rows, and the netlist writer takes the row-end
dummies from them, so the two views hold the same devices.
"""

ROWS = 4

# row placement, in um
ROW_PITCH = 16.4
ROW_ORIGIN = 2.0        # bottom of row 0's active
ISLAND_GAP = 2.0        # after the main island and after each level's pair
PAIR_GAP = 1.0          # between the two sides of a level
WIDTH_GAP = 0.6         # between main-array units of unequal finger width

# unit device of the main array -> (gate, drain, finger width key); the source is IIN
MAIN_UNITS = {"A": ("GA1", "DA1", "ma1_finger_um"), "B": ("GA2", "DA2", "ma2_finger_um"),
              "C": ("VB5", "S4", "finger_um")}

# cascode chain of each side: (source, drain, gate) of MA4/MA5, MA6/MA7, MA8/MA9
CHAIN = {
    "A": (("DA1", "DA1C", "VB4"), ("DA1C", "DA1D", "VB3"), ("DA1D", "OUT", "VBC")),
    "B": (("DA2", "DA2C", "VB4"), ("DA2C", "DA2D", "VB3"), ("DA2D", "DUMP", "VBC")),
}
CROSSED = [("A", "B"), ("B", "A"), ("B", "A"), ("A", "B")]


def main_patterns(fingers):
    """Units of MA1 (A), MA2 (B) and MA3 (C) in four rows, common centroid."""
    per_row = fingers // 8          # two-finger units of each device in a row
    half = per_row * 3 // 2
    first = ("ABC" * per_row)[:half]
    second = ("CAB" * per_row)[:half]
    top = first + first[::-1]
    middle = second + second[::-1]
    return [top, middle, middle, top]


def main_islands(pattern, cell):
    """The main array of a row as (finger width, strips, gates), one island while MA1, MA2 and MA3
    share a width. Units of another width get a diffusion of their own, and each row-end dummy
    takes the width of the unit beside it."""
    runs = []
    for unit in pattern:
        gate, drain, key = MAIN_UNITS[unit]
        if not runs or runs[-1][0] != cell[key]:
            runs.append((cell[key], ["IIN"], []))
        runs[-1][1].extend([drain, "IIN"])
        runs[-1][2].extend([gate, gate])
    runs[0][1].insert(0, "IIN")
    runs[0][2].insert(0, "VSS")
    runs[-1][1].append("IIN")
    runs[-1][2].append("VSS")
    return runs


def chain_island(source, drain, gate, fingers, dummies):
    """One device's fingers in a row, alternating source and drain, with a dummy at each end."""
    strips = [source, source] if dummies else [source]
    gates = ["VSS"] if dummies else []
    net = source
    for _ in range(fingers):
        net = drain if net == source else source
        strips.append(net)
        gates.append(gate)
    if dummies:
        strips.append(net)
        gates.append("VSS")
    return strips, gates


def island(kind, finger_um, l_um, strips, gates, gap):
    return {"kind": kind, "w": finger_um, "l": l_um, "strips": strips, "gates": gates, "gap": gap}


def rows(cell):
    """The four rows, each a list of islands from left to right."""
    levels = (
        (cell["cascode_finger_um"], cell["cascode_l_um"], cell["cascode_fingers"] // ROWS, True),
        (cell["upper_finger_um"], cell["upper_l_um"], cell["upper_fingers"] // ROWS, True),
        (cell["stack_finger_um"], cell["stack_l_um"], cell["stack_fingers"] // ROWS, False),
    )
    result = []
    for pattern, pair in zip(main_patterns(cell["fingers"]), CROSSED):
        main = main_islands(pattern, cell)
        row = [island("ndiff", finger_um, cell["l_um"], strips, gates,
                      ISLAND_GAP if position == len(main) - 1 else WIDTH_GAP)
               for position, (finger_um, strips, gates) in enumerate(main)]
        for level, (finger_um, l_um, fingers, dummies) in enumerate(levels):
            order = pair if dummies else ("A", "B")
            for position, side in enumerate(order):
                source, drain, gate = CHAIN[side][level]
                strips, gates = chain_island(source, drain, gate, fingers, dummies)
                gap = PAIR_GAP if position == 0 else ISLAND_GAP
                row.append(island("ndiff", finger_um, l_um, strips, gates, gap))
        result.append({"pattern": pattern + " | " + " ".join(pair), "islands": row})
    return result


def dummies(cell):
    """Row-end dummies as (drain and source net, finger width, length, count)."""
    counts = {}
    for row in rows(cell):
        for part in row["islands"]:
            strips, gates = part["strips"], part["gates"]
            for index, gate in enumerate(gates):
                if gate != "VSS":
                    continue
                net = strips[index]
                if strips[index + 1] != net:
                    raise ValueError(f"dummy at strip {index} joins {net} and {strips[index + 1]}")
                key = (net, part["w"], part["l"])
                counts[key] = counts.get(key, 0) + 1
    return [(net, w, l, count) for (net, w, l), count in counts.items()]
