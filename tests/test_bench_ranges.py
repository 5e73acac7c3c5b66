import re
from itertools import groupby

import pytest

from ladder_sizer import biasbench, cellbench, headroom, sizingfile, tablecheck, tables, trimcheck
from ladder_sizer.benches import cell5, divider
from ladder_sizer.limits import load_corners

from conftest import ROOT

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
L_RANGE_UM = (0.13, 10.0)
MIN_FINGER_UM = 0.15
DESIGNS = ("cdn6_n", "cdn6_p")
COMMAND = "pytest bench ranges"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


class RangeError(Exception):
    pass


# the check

def metres(name, instance, key, text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise RangeError(f"{name}: {instance} has {key}={text}, which is not a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def instances(name, text):
    """(instance, parameters) of every sg13_lv_nmos and sg13_lv_pmos instance, continuation lines joined."""
    if "{{" in text or "{%" in text:
        raise RangeError(f"{name}: the deck holds an unrendered template tag")
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = re.sub(r"\s*=\s*", "=", line.strip()).split()
        if not words or words[0][0].upper() not in "XM":
            continue
        models = [word for word in words[1:] if word.lower() in MODELS]
        if not models:
            continue
        start = words.index(models[0]) + 1
        parameters = {}
        for word in words[start:]:
            key, equals, value = word.partition("=")
            if not equals or not value:
                raise RangeError(f"{name}: {words[0]} has a parameter {word!r} without a value")
            parameters[key.lower()] = value
        found.append((words[0], parameters))
    return found


def device_sizes(name, text):
    """(instance, L in um, finger width in um) of every kit MOS instance; a deck with none fails."""
    sizes = []
    for instance, parameters in instances(name, text):
        for key in ("w", "l"):
            if key not in parameters:
                raise RangeError(f"{name}: {instance} gives no {key}")
        fingers = parameters.get("ng", "1")
        if not fingers.isdigit() or int(fingers) < 1:
            raise RangeError(f"{name}: {instance} has ng={fingers}, not a whole number of fingers")
        width = metres(name, instance, "w", parameters["w"]) * 1e6
        length = metres(name, instance, "l", parameters["l"]) * 1e6
        sizes.append((instance, round(length, 6), round(width / int(fingers), 6)))
    if not sizes:
        raise RangeError(f"{name}: the deck holds no {' or '.join(MODELS)} instance")
    return sizes


def check_ranges(name, text):
    """Fail naming every instance with L outside 0.13 to 10 um or a finger under 0.15 um; returns the count."""
    sizes = device_sizes(name, text)
    outside = [f"{instance} (L {length:g} um, finger {finger:g} um)" for instance, length, finger in sizes
               if not L_RANGE_UM[0] <= length <= L_RANGE_UM[1] or finger < MIN_FINGER_UM]
    if outside:
        raise RangeError(f"{name}: outside the model card's ranges: {', '.join(outside)}")
    return len(sizes)


# the decks

@pytest.fixture
def kit_folder(pdk_root):
    models = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text("")
    return pdk_root


def design(name):
    sizing = sizingfile.load(ROOT / "sizing" / f"{name}.toml")
    _, corners = load_corners(ROOT / "signoff" / f"{name}.limits.toml")
    return sizing, corners


def headroom_decks(name):
    sizing, corners = design(name)
    netlist = ROOT / "cells" / f"{name}.spice"
    decks = {}
    for corner in (corner for corner in corners if corner.name in headroom.CORNERS):
        side = divider.Polarity(sizing["design"]["polarity"], corner.vdd)
        for dump_v in side.dump_points:
            decks[f"{name} dc {corner.name} {dump_v:g}"] = divider.sweep_deck(sizing, corner, netlist, COMMAND,
                                                                               dump_v)
        for feed in divider.FEEDS:
            decks[f"{name} tran {corner.name} {feed}"] = divider.tran_deck(sizing, corner, netlist, COMMAND, feed)
        decks[f"{name} mirror {corner.name}"] = divider.mirror_deck(sizing, corner, COMMAND)
    return decks


def run_texts(runs):
    """Each run's deck, with the netlist that it writes beside the deck when it has one."""
    return {run.name: run.deck + ("" if run.dut is None else "\n" + run.dut) for run in runs}


def cell_bench_decks(tmp_path):
    sizing, corners = design("cdn6_n")
    netlist = ROOT / "cells" / "cdn6_n_cell5.spice"
    decks = {f"cell sweep {corner.name}": cell5.deck_text(sizing, corner, netlist, "sweep", COMMAND)
             for corner in corners}
    runs = cell5.code_runs(sizing, corners[0], netlist, tmp_path, COMMAND)
    runs += cellbench.hand_runs(sizing, tmp_path, COMMAND)
    runs.append(cell5.op_run(sizing, "op", tmp_path / "op", cellbench.first_guess(sizing), COMMAND))
    return decks | run_texts(runs)


def bias_bench_decks(name, tmp_path):
    sizing, corners = design(name)
    return run_texts(biasbench.bench_runs(sizing, corners, tmp_path, COMMAND))


def trim_decks(name, tmp_path):
    sizing, _ = design(name)
    runs = []
    for index in trimcheck.trimmed_cells(sizing):
        steps = trimcheck.steps_of(sizing[f"cell{index}"]["upper_finger_um"])
        for trial in (steps - round(trimcheck.SPAN_UM / trimcheck.STEP_UM), steps,
                      steps + round(trimcheck.SPAN_UM / trimcheck.STEP_UM)):
            runs += trimcheck.point_runs(sizing, index, trial, tmp_path, COMMAND)
    return run_texts(runs)


def table_decks():
    decks = {f"table {device}": tables.deck(device, "tt", 27.0, "ihp-sg13g2", tables.AXES, COMMAND)
             for device in MODELS}

    def group(point):
        return point.device, point.process, point.temp

    for (device, process, temp), points in groupby(sorted(tablecheck.ALL_POINTS, key=group), key=group):
        decks[f"table check {device} {process} {temp:g}"] = tablecheck.deck(device, process, temp, list(points),
                                                                            "ihp-sg13g2", COMMAND)
    decks["table quantities"] = tablecheck.quantity_deck(tablecheck.QUANTITY_POINT, "ihp-sg13g2", COMMAND)
    return decks


def assert_in_range(decks):
    assert decks
    for deck_name, text in decks.items():
        assert check_ranges(deck_name, text) >= 1


@pytest.mark.parametrize("name", DESIGNS)
def test_every_headroom_deck_stays_in_range(kit_folder, name):
    decks = headroom_decks(name)
    assert len(decks) == 4 * 3 + 4 * 2 + 4
    assert_in_range(decks)


@pytest.mark.parametrize("name, model, count", [("cdn6_n", "sg13_lv_nmos", 40), ("cdn6_p", "sg13_lv_pmos", 40)])
def test_the_feeding_mirror_is_one_to_one_at_ten_um(kit_folder, name, model, count):
    deck = headroom_decks(name)[f"{name} mirror ss_85"]
    mirror = [(instance, parameters) for instance, parameters in instances("x", deck) if instance.startswith("XMF")]
    assert [instance for instance, _ in mirror] == ["XMF1", "XMF2"]
    assert all(parameters == {"w": f"{10 * count}u", "l": "10u", "ng": str(count)} for _, parameters in mirror)
    assert f" {model} " in deck


def test_every_cell_bench_deck_stays_in_range(kit_folder, tmp_path):
    assert_in_range(cell_bench_decks(tmp_path))


@pytest.mark.parametrize("name", DESIGNS)
def test_every_bias_bench_deck_stays_in_range(kit_folder, tmp_path, name):
    assert_in_range(bias_bench_decks(name, tmp_path))


@pytest.mark.parametrize("name", DESIGNS)
def test_every_trim_deck_stays_in_range(kit_folder, tmp_path, name):
    assert_in_range(trim_decks(name, tmp_path))


def test_every_table_deck_stays_in_range(kit_folder):
    assert_in_range(table_decks())


@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("*.spice")), ids=lambda path: path.name)
def test_every_committed_netlist_stays_in_range(path):
    assert check_ranges(path.name, path.read_text()) >= 1


# the check itself, on a deck edited here

MIRROR_LINE = "XMF1 feed feed 0 0 sg13_lv_nmos w=400u l=10u ng=40"


@pytest.fixture
def sweep_deck(kit_folder):
    deck = headroom_decks("cdn6_n")["cdn6_n dc ss_85 0.5"]
    assert MIRROR_LINE in deck.splitlines()
    return deck


def held_or_refused(sweep_deck, line, fails):
    """The deck with its mirror line replaced passes, or fails naming fails."""
    edited = sweep_deck.replace(MIRROR_LINE, line)
    if fails is None:
        assert check_ranges("edited", edited) >= 1
    else:
        with pytest.raises(RangeError, match=re.escape(fails)):
            check_ranges("edited", edited)


@pytest.mark.parametrize("line, fails", [
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u l=10.005u ng=4", "L 10.005 um"),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u l=10u ng=4", None),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u l=0.125u ng=4", "L 0.125 um"),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u l=0.13u ng=4", None),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=0.58u l=10u ng=4", "finger 0.145 um"),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=0.6u l=10u ng=4", None),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=0.149u l=10u", "finger 0.149 um"),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40e-6 l=1.0001e-5 ng=4", "L 10.001 um"),
    ("XMF1 feed feed 0 0 SG13_LV_NMOS W = 40U L = 15U NG = 4", "L 15 um"),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u\n+ l=15u ng=4", "L 15 um"),
    ("MF1 feed feed 0 0 sg13_lv_nmos w=40u l=15u ng=4", "L 15 um")])
def test_a_device_just_past_a_limit_fails(sweep_deck, line, fails):
    held_or_refused(sweep_deck, line, fails)


def test_every_device_outside_is_named(sweep_deck):
    edited = sweep_deck.replace(MIRROR_LINE, MIRROR_LINE.replace("l=10u", "l=12u")).replace(
        "XMF2 fed feed 0 0 sg13_lv_nmos w=400u l=10u ng=40", "XMF2 fed feed 0 0 sg13_lv_nmos w=0.4u l=10u ng=4")
    with pytest.raises(RangeError, match=r"XMF1 \(L 12 um, finger 10 um\), XMF2 \(L 10 um, finger 0.1 um\)"):
        check_ranges("edited", edited)


@pytest.mark.parametrize("line, message", [
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u ng=4", "gives no l"),
    ("XMF1 feed feed 0 0 sg13_lv_nmos l=10u ng=4", "gives no w"),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u l=ten ng=4", "l=ten, which is not a number"),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u l={lfeed} ng=4", "which is not a number"),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u l=10u ng=0", "ng=0, not a whole number"),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u l=10u ng=2.5", "ng=2.5, not a whole number"),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u ng=4 l=", "without a value"),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u l=10u ng={{ fingers }}", "unrendered template tag")])
def test_a_garbled_device_fails(sweep_deck, line, message):
    with pytest.raises(RangeError, match=re.escape(message)):
        check_ranges("edited", sweep_deck.replace(MIRROR_LINE, line))


def test_a_deck_without_a_kit_device_fails(sweep_deck):
    kept = "\n".join(line for line in sweep_deck.splitlines() if not line.startswith(("XMF", "XMR")))
    with pytest.raises(RangeError, match="holds no sg13_lv_nmos or sg13_lv_pmos instance"):
        check_ranges("edited", kept)
    with pytest.raises(RangeError, match="holds no"):
        check_ranges("empty", "")


@pytest.mark.parametrize("text, value", [
    ("2", 2.0), ("2f", 2e-15), ("2p", 2e-12), ("2n", 2e-9), ("2u", 2e-6), ("2U", 2e-6), ("2m", 2e-3),
    ("2k", 2e3), ("2meg", 2e6), ("2MEG", 2e6), ("2g", 2e9), ("2t", 2e12), ("1.5e-7", 1.5e-7), (".5u", 0.5e-6)])
def test_every_scale_suffix_is_read(text, value):
    assert metres("x", "XM1", "l", text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("line, fails", [
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40000n l=10000n ng=4", None),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40000n l=10005n ng=4", "L 10.005 um"),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u l=130000p ng=4", None),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u l=125000p ng=4", "L 0.125 um"),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u l=1e-11meg ng=4", None),
    ("XMF1 feed feed 0 0 sg13_lv_nmos w=40u l=1.2e-11meg ng=4", "L 12 um")])
def test_a_limit_in_other_units_holds(sweep_deck, line, fails):
    held_or_refused(sweep_deck, line, fails)
