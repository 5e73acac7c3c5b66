import difflib
import os
import subprocess
import sys
import tomllib
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from ladder_sizer import LadderError, bias, sizing, sizingfile
from ladder_sizer.bias import Device
from ladder_sizer.limits import Corner, load_corners
from ladder_sizer.design import Design, DesignError
from ladder_sizer.sizing import Candidate, SizingError
from ladder_sizer.tables import Tables, TableError

from conftest import ROOT, TABLES

CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "cdn6_n.limits.toml"
DESIGN = Design(name="cdn6_n", kit="ihp-sg13g2", polarity="n", bits=6, iin_ua=10.0, iref_ua=1.0, vdd=1.2,
                out_v=(0.5, 1.0), dump_v=(0.5, 1.2), cells="scaled")
PAIR = Device(10.0, 16, 7.0)
NOMINAL_V = 0.75


def committed(name="cdn6_n"):
    return tomllib.loads((ROOT / "sizing" / f"{name}.toml").read_text())


def run_cli(*arguments):
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return subprocess.run([sys.executable, "-m", "ladder_sizer", *map(str, arguments)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


# committed sizing files

@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["cdn6_n", "cdn6_p"])
def test_committed_sizing_is_what_size_writes(fresh_sizing, name):
    run, path = fresh_sizing[name]
    assert run.returncode == 0, run.stderr
    fresh = path.read_text()
    kept = (ROOT / "sizing" / f"{name}.toml").read_text()
    if fresh != kept:
        changes = "".join(list(difflib.unified_diff(kept.splitlines(keepends=True), fresh.splitlines(keepends=True),
                                                    f"sizing/{name}.toml", "fresh"))[:40])
        pytest.fail(f"sizing/{name}.toml is stale; `make sizing` rewrites it\n{changes}")


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["cdn6_n", "cdn6_p"])
def test_size_prints_the_chosen_pair(fresh_sizing, name):
    run, path = fresh_sizing[name]
    [chosen] = [candidate for candidate in tomllib.loads(path.read_text())["candidate"] if candidate["chosen"]]
    first = run.stdout.splitlines()[0]
    assert first.startswith(f"pair {chosen['fingers']} x {chosen['finger_um']:g}/{chosen['l_um']:g} um, ")
    steps = run.stderr.splitlines()
    assert steps[0] == f"ladder_sizer: {name}: searching the pairs on the tables"
    assert all(line.startswith(f"ladder_sizer: {name}: ") for line in steps)


# design rules

def test_levels_of_six_bits():
    assert sizing.levels(6) == {"s5": 4.0, "d5": 2.0, "d4": 1.75, "d3": 1.5, "d2": 1.25, "d1": 1.0, "d0": 1.0}


@pytest.mark.parametrize("bits", [5, 7])
def test_levels_refuse_what_the_design_check_refuses(bits):
    with pytest.raises(SizingError, match=rf"^\[design\] bits = {bits} is not 6; ladder_sizer sizes 6-bit dividers, "
                                          r"whose bias generator has seven lines$"):
        sizing.levels(bits)


def test_output_range_as_magnitudes():
    assert sizing.magnitudes(DESIGN, DESIGN.out_v) == (0.5, 1.0)
    twin = replace(DESIGN, polarity="p", out_v=(0.2, 0.7))
    assert sizing.magnitudes(twin, twin.out_v) == pytest.approx((0.5, 1.0))


def test_mismatch_from_the_kit():
    assert sizing.mismatch("ihp-sg13g2", "sg13_lv_nmos") == (0.0039, 0.005)
    assert sizing.mismatch("ihp-sg13g2", "sg13_lv_pmos") == (0.0022, 0.0033)


def test_major_carry_sigma_by_hand():
    # 16 sqrt(6) sqrt((gm/ID A_VT)^2 + A_beta^2) / sqrt(WL)
    assert sizing.major_carry_sigma(6, 25.0, 1600.0, 0.004, 0.005) == pytest.approx(
        16 * 6 ** 0.5 * (0.1 ** 2 + 0.005 ** 2) ** 0.5 / 40)


# cells

def test_cell_currents_halve_down_the_ladder():
    assert [sizing.cell_current(64.0, index) for index in range(6)] == [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]


def test_scaled_cells():
    cells = sizing.cell_devices(10.0, 16, 7.0, "scaled")
    assert cells == {5: Device(10.0, 16, 7.0), 4: Device(10.0, 8, 7.0), 3: Device(10.0, 4, 7.0),
                     2: Device(10.0, 2, 7.0), 1: Device(10.0, 1, 7.0), 0: Device(5.0, 1, 7.0)}


def test_uniform_cells():
    assert sizing.cell_devices(5.0, 32, 4.0, "uniform") == {index: Device(5.0, 32, 4.0) for index in range(6)}


def test_scaled_cell_off_the_finger_axis():
    # cell 0 of 16 x 7.5 um needs one 3.75 um finger
    assert sizing.cell_devices(7.5, 16, 7.0, "scaled") is None
    with pytest.raises(SizingError, match="cell 0 of a 16 x 7.5 um pair needs a finger that the tables do not hold"):
        sizing.divider(DESIGN, Device(7.5, 16, 7.0), sizing.levels(6), tables=None)


def test_whole_fingers():
    density = 5e-6 / 160
    assert sizing.whole_fingers(5e-6, density, 10.0, "MA4 of cell 5") == 16
    with pytest.raises(SizingError, match="MA4 of cell 5 would need 21.333 fingers of 7.5 um"):
        sizing.whole_fingers(5e-6, density, 7.5, "MA4 of cell 5")
    # a count that rounds to no finger at all
    with pytest.raises(SizingError, match="MC would need 0.000 fingers of 10 um"):
        sizing.whole_fingers(1e-16, density, 10.0, "MC")


@pytest.mark.parametrize("width, step, expected", [
    (73.0, 4, Device(10.0, 8, 4.0)), (12.0, 1, Device(10.0, 2, 4.0)), (6.0, 1, Device(5.0, 2, 4.0)),
    (0.3, 1, Device(0.5, 1, 4.0))])
def test_top_device(width, step, expected):
    assert sizing.top_device(width * 1e-7, step, 1e-7) == expected


def test_upper_start_by_hand():
    # MA6 of cell 5 copies cell 3's pair (160 um at its density for cell 5's current), scaled by
    # (1 - exp(-1.5)) / (1 - exp(-4.75)) = 0.7837 to 125.4 um, in 20 fingers of at most 7.5 um
    upper = sizing.upper_start(5e-6, 1.25e-6 / 40, sizing.levels(6), 5, 7.0)
    assert (upper.fingers, upper.finger_um, upper.l_um) == (20, pytest.approx(6.27), 7.0)


def test_switched_devices_take_the_pair_width():
    cascode = Device(5.0, 2, 7.0)
    built = SimpleNamespace(pairs={1: Device(10.0, 1, 7.0), 0: Device(5.0, 1, 7.0)},
                            chains={1: {"cascode": cascode, "stack": cascode}, 0: {"cascode": cascode}},
                            terminal=Device(5.0, 1, 7.0))
    sections = sizing.sizing_tables(built, {1: "x_cell1", 0: "x_cell0"})
    assert list(sections["cell1"]) == ["name", "l_um", "finger_um", "fingers", "ma1_finger_um", "ma2_finger_um",
                                       "cascode_l_um", "cascode_finger_um", "cascode_fingers",
                                       "stack_l_um", "stack_finger_um", "stack_fingers"]
    for index, pair in built.pairs.items():
        cell = sections[f"cell{index}"]
        assert cell["ma1_finger_um"] == cell["ma2_finger_um"] == cell["finger_um"] == pair.finger_um
    assert "ma1_finger_um" not in sections["terminal"]
    text = "\n".join(sizingfile.section_text("cell1", sections["cell1"]))
    assert "fingers = 1\nma1_finger_um = 10.0\nma2_finger_um = 10.0\ncascode_l_um = 7.0" in text


@pytest.mark.ngspice
@pytest.mark.parametrize("name, pair", [("cdn6_n", Device(10.0, 16, 7.0)), ("cdn6_p", Device(10.0, 16, 2.0))])
def test_divider_of_the_chosen_pair(device_tables, name, pair):
    design_data = replace(DESIGN, name=name, polarity=name[-1])
    built = sizing.divider(design_data, pair, sizing.levels(6), device_tables)
    kept = committed(name)
    for section, values in sizing.sizing_tables(built).items():
        for key, value in values.items():
            # MA6 and MA7 are trimmed afterwards
            if key != "upper_finger_um":
                assert kept[section][key] == value, f"[{section}] {key}"

    # MA4 and MA5 at the density of the pair below, at twice its current
    for index in range(1, 6):
        assert built.chains[index]["cascode"].width_um == pytest.approx(2 * built.pairs[index - 1].width_um)
    assert built.chains[0]["cascode"] == built.terminal
    # the top device of cell 1 copies MC at twice its current
    assert built.chains[1]["stack"] == Device(built.terminal.finger_um, 2 * built.terminal.fingers,
                                              built.terminal.l_um)


# pair search

def candidate(sigma, sag):
    return Candidate(PAIR, 26.0, sigma, 1120.0, 15716.0, 0.83, sag, "ss_0")


@pytest.mark.parametrize("sigma, sag, meets", [
    (0.13, 0.5, True), (0.1301, 0.5, False), (0.13, 0.5001, False), (0.1, 0.2, True)])
def test_budgets_of_the_pair(sigma, sag, meets):
    assert candidate(sigma, sag).meets is meets


# the choice on the network model

def choice(monkeypatch, network, refused=()):
    """choose over candidates whose sized divider gives network[pair] as sigma(DNL), or is refused."""
    tried = []

    def sized(design_data, pair, tables, corners, levels_ut):
        tried.append(pair)
        if pair in refused:
            raise SizingError("bias generator: the stack top and 3 U_T pass the budget's 500 mV")
        return SimpleNamespace(pair=pair)

    monkeypatch.setattr(sizing, "sized_divider", sized)
    monkeypatch.setattr(sizing, "matching_sigma", lambda trial: network[trial.pair])
    monkeypatch.setattr(sizing, "progress", lambda message: None)
    return tried


def area_candidate(fingers, sigma, gate_area, sag=0.4):
    return Candidate(Device(10.0, fingers, 7.0), 26.0, sigma, 70.0 * fingers, gate_area, 0.83, sag, "ss_0")


def test_the_network_keeps_the_first_pick(monkeypatch):
    first = area_candidate(16, 0.121, 15716.0)
    larger = area_candidate(32, 0.09, 30000.0)
    tried = choice(monkeypatch, {first.pair: 0.094, larger.pair: 0.07})
    chosen, trial = sizing.choose(SimpleNamespace(name="cdn6_n"), None, [], [larger, first], first, None)
    assert chosen is first and trial.pair == first.pair and tried == [first.pair]
    assert first.network_sigma == 0.094 and first.refused is None


@pytest.mark.parametrize("order", [1, -1])
def test_the_network_takes_a_smaller_pair_in_either_order(monkeypatch, order):
    first = area_candidate(16, 0.121, 15716.0)
    smaller = area_candidate(8, 0.16, 10000.0)
    # 0.16 scaled by 0.094 / 0.121 is 0.1243, under the target
    tried = choice(monkeypatch, {first.pair: 0.094, smaller.pair: 0.125})
    chosen, trial = sizing.choose(SimpleNamespace(name="cdn6_n"), None, [], [first, smaller][::order], first, None)
    assert chosen is smaller and trial.pair == smaller.pair and smaller.chosen and not first.chosen
    assert tried == [first.pair, smaller.pair]


def test_a_smaller_pair_just_past_the_target_is_passed_over(monkeypatch):
    first = area_candidate(16, 0.121, 15716.0)
    smaller = area_candidate(8, 0.16, 10000.0)
    choice(monkeypatch, {first.pair: 0.094, smaller.pair: 0.1301})
    chosen, _ = sizing.choose(SimpleNamespace(name="cdn6_n"), None, [], [first, smaller], first, None)
    assert chosen is first
    assert smaller.refused == "sigma(DNL) of 0.1301 LSB on the network model is over 0.13 LSB"


def test_a_pair_that_cannot_be_sized_is_passed_over(monkeypatch):
    first = area_candidate(16, 0.121, 15716.0)
    smaller = area_candidate(8, 0.15, 15368.0)
    choice(monkeypatch, {first.pair: 0.094}, refused=(smaller.pair,))
    chosen, _ = sizing.choose(SimpleNamespace(name="cdn6_n"), None, [], [first, smaller], first, None)
    assert chosen is first and smaller.refused.startswith("bias generator: ")


def test_a_pair_whose_scaled_sigma_misses_is_not_tried(monkeypatch):
    first = area_candidate(16, 0.121, 15716.0)
    sagging = area_candidate(8, 0.10, 10000.0, sag=0.51)
    # 0.18 scaled by 0.094 / 0.121 is 0.1398
    missing = area_candidate(4, 0.18, 9000.0)
    tried = choice(monkeypatch, {first.pair: 0.094})
    chosen, _ = sizing.choose(SimpleNamespace(name="cdn6_n"), None, [], [first, sagging, missing], first, None)
    assert chosen is first and tried == [first.pair]


def test_no_pair_on_the_network_fails(monkeypatch):
    first = area_candidate(16, 0.121, 15716.0)
    choice(monkeypatch, {first.pair: 0.1301})
    with pytest.raises(SizingError, match="no pair meets sigma\\(DNL\\) of 0.13 LSB at tt 0 C on the network model"):
        sizing.choose(SimpleNamespace(name="cdn6_n"), None, [], [first], first, None)


def searched(monkeypatch, figures, reverse):
    """search over the pairs of figures alone, each with its (sigma(DNL), sag, gate area), in the
    loop's order or in reverse."""
    fingers_um = sorted({pair.finger_um for pair in figures}, reverse=reverse)
    counts = sorted({pair.fingers for pair in figures}, reverse=reverse)
    monkeypatch.setattr(sizing, "LENGTHS_UM", (7.0,))
    monkeypatch.setattr(sizing, "FINGERS_UM", tuple(fingers_um))
    monkeypatch.setattr(sizing, "FINGER_COUNTS", tuple(counts))
    monkeypatch.setattr(sizing, "mismatch", lambda kit_name, device: (0.0039, 0.005))

    def divider(design_data, pair, levels_ut, tables):
        if pair not in figures:
            raise SizingError("not among the figures")
        return SimpleNamespace(pair=pair, pairs={})

    # the pair stands in for the divider's parts, and sigma(DNL) rides on gm/ID
    monkeypatch.setattr(sizing, "divider", divider)
    monkeypatch.setattr(sizing, "check_buildable", lambda *arguments: None)
    monkeypatch.setattr(sizing, "stack_parts", lambda built: built.pair)
    monkeypatch.setattr(sizing, "gate_area", lambda pair: figures[pair][2])
    monkeypatch.setattr(sizing, "pair_bias", lambda table, pair, *rest: (0.2, figures[pair][0], 0.05))
    monkeypatch.setattr(sizing, "major_carry_sigma", lambda bits, gm_id, *rest: gm_id)
    monkeypatch.setattr(sizing, "saturation_voltage", lambda *arguments: 0.8)
    monkeypatch.setattr(sizing, "largest_sag", lambda tables, cell_device, corners, pair, *rest: (figures[pair][1], "ss_0"))
    table = SimpleNamespace(ut=0.025)
    return sizing.search(DESIGN, SimpleNamespace(get=lambda *key: table), DESIGN.kit, [])


NARROW, WIDE = Device(5.0, 32, 7.0), Device(10.0, 16, 7.0)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("figures, expected", [
    # least gate area, though on more fingers
    ({NARROW: (0.12, 0.4, 15000.0), WIDE: (0.12, 0.4, 15716.0)}, NARROW),
    # a tie goes to fewer fingers, also when the areas differ by rounding
    ({NARROW: (0.12, 0.4, 15716.0), WIDE: (0.12, 0.4, 15716.0)}, WIDE),
    ({NARROW: (0.12, 0.4, 15716.0), WIDE: (0.12, 0.4, 15716.0 + 1e-9)}, WIDE),
    # a smaller pair just past a budget is passed over; one on the budgets is taken
    ({NARROW: (0.1301, 0.4, 15000.0), WIDE: (0.12, 0.4, 15716.0)}, WIDE),
    ({NARROW: (0.12, 0.5001, 15000.0), WIDE: (0.12, 0.4, 15716.0)}, WIDE),
    ({NARROW: (0.13, 0.5, 15000.0), WIDE: (0.12, 0.4, 15716.0)}, NARROW),
])
def test_chosen_pair(monkeypatch, figures, expected, reverse):
    candidates, chosen = searched(monkeypatch, figures, reverse)
    assert {candidate.pair for candidate in candidates} == set(figures)
    assert chosen.pair == expected
    assert [candidate.pair for candidate in candidates if candidate.chosen] == [expected]


def test_no_pair_meets_the_budgets(monkeypatch):
    figures = {NARROW: (0.1301, 0.4, 15000.0), WIDE: (0.14, 0.3, 15716.0)}
    with pytest.raises(SizingError, match=r"no pair meets sigma\(DNL\) of 0.13 LSB at tt 0 C with a sag of at most "
                                          r"0.5 U_T; the most accurate is 32 x 5/7 um with 0.130 LSB"):
        searched(monkeypatch, figures, False)


def test_no_pair_can_be_built(monkeypatch):
    with pytest.raises(SizingError, match="no pair on the tables' axes can be built into the cells"):
        searched(monkeypatch, {}, False)


@pytest.mark.ngspice
def test_search_on_the_tables_breaks_the_area_tie(device_tables):
    _, corners = load_corners(LIMITS)
    candidates, chosen = sizing.search(DESIGN, device_tables, DESIGN.kit, corners)
    assert chosen.pair == WIDE
    # 32 x 5 um meets the budgets on the same gate area
    [tied] = [candidate for candidate in candidates if candidate.pair == NARROW]
    assert tied.meets and round(tied.gate_area, 6) == round(chosen.gate_area, 6)
    assert all(round(candidate.gate_area, 6) >= round(chosen.gate_area, 6)
               for candidate in candidates if candidate.meets)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["cdn6_n", "cdn6_p"])
def test_search_gives_the_committed_candidates(device_tables, name):
    design_data = replace(DESIGN, name=name, polarity=name[-1])
    _, corners = load_corners(ROOT / "signoff" / f"{name}.limits.toml")
    candidates, _ = sizing.search(design_data, device_tables, design_data.kit, corners)
    text = "\n".join(line for candidate in candidates for line in sizingfile.candidate_text(candidate))
    # the network's sigma and the refusals come from choose(), after the search
    chosen_keys = ("network_sigma_dnl_lsb", "refused")
    searched = [{key: value for key, value in entry.items() if key not in chosen_keys}
                for entry in committed(name)["candidate"]]
    assert tomllib.loads(text)["candidate"] == searched


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, raises=sizing.SizingError,
                   reason="listed miss: no pair of uniform cells both fits the sizing file and meets the matching "
                          "and headroom targets; 32 x 5/7 um meets them but its cell 5 top devices need 388 fingers "
                          "against 256, and sized anyway its bias generator missed the voltage budget (530 mV at "
                          "ss 85 C)")
def test_uniform_pair_fits_the_sizing_file(device_tables):
    uniform = replace(DESIGN, cells="uniform")
    _, corners = load_corners(LIMITS)
    _, chosen = sizing.search(uniform, device_tables, uniform.kit, corners)
    built = sizing.divider(uniform, chosen.pair, sizing.levels(6), device_tables)
    sizingfile.check(sizing.sizing_data(uniform, built, sizing.levels(6)))


@pytest.mark.parametrize("values, expected", [
    ({"tt_27": 0.3, "ss_0": 0.46}, ("ss_0", 0.46)), ({"ss_0": 0.46, "tt_27": 0.3}, ("ss_0", 0.46)),
    ({"ff_85": -0.2, "tt_27": -0.1}, ("tt_27", -0.1)), ({"tt_27": -0.1, "ff_85": -0.2}, ("tt_27", -0.1))])
def test_largest_sag(monkeypatch, values, expected):
    corners = [Corner(name, name.split("_")[0], 1.2, float(name.split("_")[1])) for name in values]
    by_table = {(corner.process, corner.temp): values[corner.name] for corner in corners}
    calls = []

    def sag(table, device, current, vds_ut, vsb_ut):
        calls.append((device, current, vds_ut, vsb_ut))
        return by_table[table]

    monkeypatch.setattr(sizing, "sag", sag)
    tables = SimpleNamespace(get=lambda device, process, temp: (process, temp))
    result = sizing.largest_sag(tables, "sg13_lv_nmos", corners, PAIR, 5e-6, sizing.levels(6))
    assert result == (expected[1], expected[0])
    # the MSB pair at its V_DS of d5 over its source on s5
    assert set(calls) == {(PAIR, 5e-6, 2.0, 4.0)}


# trim of MA6 and MA7

def trim_case(widths, cell=5, finger_um=6.0, fingers=4):
    """A sizing whose step at the major carry of cell goes as 0.01 LSB per um of MA6 over the
    width that centres it at each corner."""
    def carry_dnl(model, trial, index):
        section = trial[f"cell{index}"]
        return 0.01 * (section["upper_finger_um"] * section["upper_fingers"] - widths[model])
    return {f"cell{cell}": {"upper_finger_um": finger_um, "upper_fingers": fingers}}, carry_dnl


def test_trim_centres_the_step_between_the_extremes(monkeypatch):
    sized, carry_dnl = trim_case({"tt_0": 16.0, "tt_27": 20.0, "tt_85": 26.0})
    monkeypatch.setattr(sizing, "carry_dnl", carry_dnl)
    # halfway between the ends (16 and 26 um), not at the mean of the three
    trimmed = sizing.trim_cell(sized, 5, ["tt_0", "tt_27", "tt_85"])
    assert trimmed["cell5"] == {"upper_finger_um": 5.25, "upper_fingers": 4}
    assert sized["cell5"]["upper_finger_um"] == 6.0


def test_trim_doubles_the_fingers_when_10_um_falls_short(monkeypatch):
    sized, carry_dnl = trim_case({"tt_0": 96.0, "tt_27": 100.0, "tt_85": 128.0})
    monkeypatch.setattr(sizing, "carry_dnl", carry_dnl)
    assert sizing.trim_cell(sized, 5, ["tt_0", "tt_27", "tt_85"])["cell5"] == {"upper_finger_um": 7.0,
                                                                               "upper_fingers": 16}


def test_trim_of_a_step_that_is_high_everywhere_fails(monkeypatch):
    sized, carry_dnl = trim_case({"tt_0": 0.5, "tt_27": 0.5, "tt_85": 0.5})
    monkeypatch.setattr(sizing, "carry_dnl", carry_dnl)
    with pytest.raises(SizingError, match=r"no MA6 in cell 5 of up to 4 fingers of 0.5 to 10 um centres the step "
                                          r"at code 32 \(it runs \+0.015 to \+0.395 LSB\)"):
        sizing.trim_cell(sized, 5, ["tt_0", "tt_27", "tt_85"])


def test_trim_that_runs_out_of_fingers_names_the_most_it_tried(monkeypatch):
    # 4, 8, 16 and 32 fingers of at most 10 um all fall short of 1000 um
    sized, carry_dnl = trim_case({"tt_0": 1000.0, "tt_27": 1000.0, "tt_85": 1000.0})
    monkeypatch.setattr(sizing, "carry_dnl", carry_dnl)
    with pytest.raises(SizingError, match="of up to 32 fingers"):
        sizing.trim_cell(sized, 5, ["tt_0", "tt_27", "tt_85"])


def corner_models(names):
    return {name: SimpleNamespace(corner=Corner(name, name.split("_")[0], 1.2, float(name.split("_")[1])))
            for name in names}


def test_trim_passes_until_the_cells_settle(monkeypatch):
    # cell 2 centres on cell 5's finger, which is trimmed after it in each pass
    def carry_dnl(model, trial, index):
        finger = trial[f"cell{index}"]["upper_finger_um"]
        return 0.01 * (finger - (trial["cell5"]["upper_finger_um"] if index == 2 else 6.0 + model.corner.temp / 85))

    monkeypatch.setattr(sizing, "carry_dnl", carry_dnl)
    sized = {"cell5": {"upper_finger_um": 5.0, "upper_fingers": 4}, "cell2": {"upper_finger_um": 3.0, "upper_fingers": 4},
             "cell1": {"fingers": 1}, "cell3": {}, "cell4": {}}
    trimmed = sizing.trim(sized, corner_models(["ss_0", "tt_0", "tt_27", "tt_85", "ff_85"]))
    # cell 5 centres between tt 0 C and tt 85 C, the ss and ff corners are not counted
    assert trimmed["cell5"]["upper_finger_um"] == 6.5
    assert trimmed["cell2"]["upper_finger_um"] == 6.5


def test_trim_needs_tt_at_85_c():
    with pytest.raises(SizingError, match="the corners hold no tt corner at 85 C, where the trim is centred"):
        sizing.trim({"cell5": {"upper_finger_um": 6.0}}, corner_models(["tt_0", "tt_27", "ss_85"]))


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["cdn6_n", "cdn6_p"])
def test_committed_ma6_centres_its_step(divider_model, name):
    data, _ = divider_model(name, "tt_27")
    models = [divider_model(name, corner)[1] for corner in ("tt_0", "tt_27", "tt_85")]
    for index in range(2, 6):
        finger = data[f"cell{index}"]["upper_finger_um"]
        centres = []
        for trial in (finger - sizing.TRIM_STEP_UM, finger + sizing.TRIM_STEP_UM):
            values = [sizing.carry_dnl(model, sizing.with_upper(data, index, trial), index) for model in models]
            centres.append(0.5 * (max(values) + min(values)))
        assert centres[0] * centres[1] <= 0, f"cell {index}: {centres}"


# predictions on the tables

@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["cdn6_n", "cdn6_p"])
def test_compliance_is_where_a_code_moves_half_an_lsb(divider_prediction, name):
    prediction, model_stack = divider_prediction(name, "tt_27")
    codes = np.arange(64)
    top = model_stack.solve(codes, 1.0, NOMINAL_V)
    lsb = (top.out[-1] - top.out[0]) / 63

    def moved(voltage):
        return np.max(np.abs(model_stack.solve(codes, voltage, NOMINAL_V, top.voltages).out - top.out)) / lsb

    assert moved(prediction.compliance_v) == pytest.approx(0.5, abs=0.01)
    assert moved(prediction.compliance_v + 0.002) < 0.5 < moved(prediction.compliance_v - 0.002)


def written_worst(values):
    """Code of the largest magnitude once written to four places, the lowest code on a tie."""
    return min(values, key=lambda code: (-round(abs(float(values[code])), 4), code))


def test_written_worst_takes_the_lower_of_mirror_codes():
    assert written_worst({15: 0.03191, 48: -0.031905}) == 15
    assert written_worst({15: -0.031905, 48: 0.03191}) == 15
    assert written_worst({15: 0.0319, 48: -0.0320}) == 48


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["cdn6_n", "cdn6_p"])
def test_change_over_the_output_range(divider_prediction, name):
    prediction, model_stack = divider_prediction(name, "tt_27")
    codes = np.arange(64)
    outs = [model_stack.solve(codes, voltage, NOMINAL_V).out for voltage in np.linspace(1.0, 0.5, 11)]
    lsb = (outs[0][-1] - outs[0][0]) / 63
    spread = (np.max(outs, axis=0) - np.min(outs, axis=0)) / lsb
    assert prediction.change_code == written_worst(dict(enumerate(spread)))
    assert prediction.change_lsb == pytest.approx(spread[prediction.change_code], rel=1e-6)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["cdn6_n", "cdn6_p"])
def test_nodes_and_linearity_at_nominal(divider_prediction, name):
    prediction, model_stack = divider_prediction(name, "tt_27")
    codes = np.arange(64)
    operating = model_stack.solve(codes, NOMINAL_V, NOMINAL_V)
    assert list(prediction.nodes) == ["s5", "s4", "s3", "s2", "s1", "s0", "sc"]
    assert prediction.nodes["s5"] == pytest.approx(operating.node("s5")[63], abs=1e-9)

    lsb = (operating.out[-1] - operating.out[0]) / 63
    # step k runs from code k - 1 to code k
    steps = {code: (operating.out[code] - operating.out[code - 1]) / lsb - 1 for code in range(1, 64)}
    worst = written_worst(steps)
    assert (prediction.dnl_code, prediction.dnl) == (worst, pytest.approx(steps[worst], abs=1e-9))
    inl = (operating.out - operating.out[0]) / lsb - codes
    assert prediction.inl_code == written_worst(dict(enumerate(inl)))
    assert prediction.inl == pytest.approx(inl[prediction.inl_code], abs=1e-9)


# budgets of the predictions

def predicted(change=0.1, compliance=0.4):
    return SimpleNamespace(predictions={"ss_85": SimpleNamespace(change_lsb=change, change_code=42,
                                                                  compliance_v=compliance)})


@pytest.mark.parametrize("change, missed", [(0.25, False), (0.2501, True), (0.1, False)])
def test_change_budget(change, missed):
    found = sizing.misses(predicted(change=change), (0.5, 1.0))
    assert len(found) == missed
    if missed:
        assert found[0].startswith("ss_85: I(OUT) moves 0.2501 LSB at code 42 over OUT 0.5 to 1 V")
        assert found[0].endswith("over the budget's 0.25 LSB")


@pytest.mark.parametrize("compliance, missed", [(0.5, False), (0.5001, True), (0.45, False)])
def test_compliance_budget(compliance, missed):
    found = sizing.misses(predicted(compliance=compliance), (0.5, 1.0))
    assert found == ([f"ss_85: the compliance voltage {compliance:.4f} V is above the bottom of the output "
                      "range, 0.5 V"] if missed else [])


def test_compliance_budget_of_the_pmos_twin():
    twin = replace(DESIGN, polarity="p", out_v=(0.2, 0.7))
    out_range = sizing.magnitudes(twin, twin.out_v)
    assert sizing.misses(predicted(compliance=out_range[0]), out_range) == []
    assert len(sizing.misses(predicted(compliance=out_range[0] + 1e-4), out_range)) == 1


def test_both_budgets_missed_at_two_corners():
    result = SimpleNamespace(predictions={
        "tt_27": SimpleNamespace(change_lsb=0.3, change_code=10, compliance_v=0.51),
        "ss_85": SimpleNamespace(change_lsb=0.1, change_code=42, compliance_v=0.52)})
    found = sizing.misses(result, (0.5, 1.0))
    assert [line.split(":")[0] for line in found] == ["tt_27", "tt_27", "ss_85"]


# errors write nothing

@pytest.fixture(params=["absent", "present"])
def target(request, tmp_path):
    """The sizing file to write, in a folder of its own, absent or holding an older file."""
    folder = tmp_path / "out"
    folder.mkdir()
    path = folder / "cdn6_n.toml"
    if request.param == "present":
        path.write_text("# an older sizing file\n")
    return path


def untouched(target):
    listing = sorted(path.name for path in target.parent.iterdir())
    if target.exists():
        return listing == [target.name] and target.read_text() == "# an older sizing file\n"
    return listing == []


@pytest.mark.parametrize("case, message", [
    ("sizing_zero_bits.toml", r"sizing_zero_bits.toml: \[design\] bits = 0 is not 6; ladder_sizer sizes 6-bit "
                              r"dividers"),
    ("sizing_negative_current.toml", r"\[design\] iin_ua = -10.0 must be above 0 uA"),
    ("sizing_out_above_vdd.toml", r"\[design\] out_v = \[0.5, 1.3\] ends above vdd = 1.2 V"),
    ("sizing_missing_key.toml", r"\[design\] has no key 'iref_ua'"),
    ("sizing_garbled.toml", r"sizing_garbled.toml is not valid TOML"),
    ("sizing_nokit.toml", r"\[design\] kit = \"nokit\" cannot be used: kit 'nokit' is not supported"),
])
def test_unusable_design_writes_nothing(pdk_root, target, case, message):
    # the kit folder is empty, so nothing past the design file's check can run
    with pytest.raises(DesignError, match=message):
        sizing.write(CASES / case, target, Tables(TABLES, "ihp-sg13g2"), LIMITS)
    assert untouched(target)


def test_missing_table_folder_writes_nothing(target, tmp_path):
    with pytest.raises(TableError, match=r"no table for sg13_lv_nmos at mos_tt and 0 C: .*no_tables.* is missing; "
                                         r"run `make tables`"):
        sizing.write(ROOT / "designs" / "cdn6_n.toml", target, Tables(tmp_path / "no_tables", "ihp-sg13g2"), LIMITS)
    assert untouched(target)


@pytest.mark.ngspice
@pytest.mark.parametrize("target", ["present"], indirect=True)
def test_limits_without_85_c_write_nothing(target):
    with pytest.raises(SizingError, match="no corner is at 85 C, where the voltage budget is held"):
        sizing.write(ROOT / "designs" / "cdn6_n.toml", target, Tables(TABLES, "ihp-sg13g2"),
                     CASES / "sizing_limits_no_85c.toml")
    assert untouched(target)


class BiasSized(Exception):
    pass


@pytest.mark.ngspice
@pytest.mark.parametrize("limits, message", [("sizing_limits_no_85c.toml", "85 C"),
                                             ("sizing_limits_no_tt_85c.toml", "no tt corner at 85 C")])
def test_limits_are_checked_before_the_bias_sizing(monkeypatch, tmp_path, limits, message):
    def sized(*arguments):
        raise BiasSized("the bias generator was sized")

    monkeypatch.setattr(bias, "size", sized)
    with pytest.raises(LadderError, match=message):
        sizing.write(ROOT / "designs" / "cdn6_n.toml", tmp_path / "cdn6_n.toml", Tables(TABLES, "ihp-sg13g2"),
                     CASES / limits)


def test_supply_off_the_corners_writes_nothing(pdk_root, target):
    with pytest.raises(SizingError, match=r"^design file .*sizing_supply_0v5.toml: \[design\] vdd = 0.5 V is not "
                                          r"the supply of the corners in .*cdn6_n.limits.toml \(1.2 V\), at which "
                                          r"the divider is sized$"):
        sizing.write(CASES / "sizing_supply_0v5.toml", target, Tables(TABLES, "ihp-sg13g2"), LIMITS)
    assert untouched(target)


@pytest.mark.parametrize("vdd, passed", [(1.2, True), (1.2 + 2e-9, False), (1.2 - 2e-9, False), (1.08, False)])
def test_supply_check_at_its_tolerance(vdd, passed):
    corners = [Corner("tt_27", "tt", 1.2, 27.0), Corner("ss_85", "ss", 1.2, 85.0)]
    if passed:
        sizing.check_supply(replace(DESIGN, vdd=vdd), corners)
    else:
        with pytest.raises(SizingError, match=r"is not the supply of the corners"):
            sizing.check_supply(replace(DESIGN, vdd=vdd), corners)


def test_supply_check_names_every_supply_of_the_corners():
    corners = [Corner("tt_27", "tt", 1.2, 27.0), Corner("tt_27_low", "tt", 1.08, 27.0)]
    with pytest.raises(SizingError, match=r"\(1.08 and 1.2 V\)"):
        sizing.check_supply(DESIGN, corners)


def test_cli_supply_off_the_corners_writes_nothing(target):
    run = run_cli("size", CASES / "sizing_supply_0v5.toml", "-o", target)
    assert run.returncode == 2
    [line] = run.stderr.splitlines()
    assert line.startswith("ladder_sizer: error: design file ") and "vdd = 0.5 V is not the supply" in line
    assert run.stdout == ""
    assert untouched(target)


def test_cli_garbled_design_writes_nothing(target):
    run = run_cli("size", CASES / "sizing_garbled.toml", "-o", target)
    assert run.returncode == 2
    [line] = run.stderr.splitlines()
    assert line.startswith("ladder_sizer: error: design file ") and "is not valid TOML" in line
    assert run.stdout == ""
    assert untouched(target)


def test_cli_missing_table_folder_writes_nothing(target, tmp_path):
    run = run_cli("size", "designs/cdn6_n.toml", "-o", target, "--tables", tmp_path / "no_tables")
    assert run.returncode == 2
    *steps, line = run.stderr.splitlines()
    assert steps == ["ladder_sizer: cdn6_n: searching the pairs on the tables"]
    assert line.startswith("ladder_sizer: error: no table for sg13_lv_nmos at mos_tt and 0 C")
    assert untouched(target)


# writing the sizing file

def stubbed_write(monkeypatch, target, text):
    monkeypatch.setattr(sizing, "size", lambda design_data, tables, limits, *sources: SimpleNamespace())
    monkeypatch.setattr(sizing, "sizing_text", lambda result, design_path, tables_version: text)
    monkeypatch.setattr(Tables, "version", property(lambda tables: "stub models"))
    return sizing.write(ROOT / "designs" / "cdn6_n.toml", target, Tables(TABLES, "ihp-sg13g2"), LIMITS)


def test_invalid_toml_writes_nothing(pdk_root, monkeypatch, target):
    with pytest.raises(SizingError, match="the sizing file would not be valid TOML"):
        stubbed_write(monkeypatch, target, "[design\n")
    assert untouched(target)


def test_incomplete_sizing_writes_nothing(pdk_root, monkeypatch, target):
    with pytest.raises(LadderError, match=r"cdn6_n.toml: section \[design\] is missing"):
        stubbed_write(monkeypatch, target, "[levels]\ns5 = 4.0\n")
    assert untouched(target)


def test_sizing_is_written_whole(pdk_root, monkeypatch, target):
    text = (ROOT / "sizing" / "cdn6_n.toml").read_text()
    stubbed_write(monkeypatch, target, text)
    assert target.read_text() == text
    assert sorted(path.name for path in target.parent.iterdir()) == [target.name]
    assert target.stat().st_mode & 0o777 == 0o644
