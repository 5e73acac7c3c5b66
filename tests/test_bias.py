import itertools
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from ladder_sizer import bias, biasbench, tables
from ladder_sizer.bias import LINE_NAMES, BiasError, Device, Solution
from ladder_sizer.limits import Corner, load_corners
from ladder_sizer.tables import Tables, TableError, thermal_voltage

from conftest import ROOT, SIZING, TABLES

KIT = "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "cdn6_n.limits.toml"
_, CORNERS = load_corners(LIMITS)
TT_27 = Corner("tt_27", "tt", 1.2, 27.0)
SS_0 = Corner("ss_0", "ss", 1.2, 0.0)
SS_85 = Corner("ss_85", "ss", 1.2, 85.0)
FF_85 = Corner("ff_85", "ff", 1.2, 85.0)
# the file holds levels and lines to 0.01 mV and the current to 0.0001 uA
PREDICTION_BAND_V = 1e-5
PREDICTION_BAND_A = 1e-10


def committed():
    return tomllib.loads(SIZING.read_text())


def solution(corner, levels):
    return Solution(corner, thermal_voltage(corner.temp), 0.7, {}, dict(zip(LINE_NAMES, levels)), {}, 7.6e-6)


def stepped(corner, steps):
    """A solution with the given steps, in U_T from VSS up."""
    ut = thermal_voltage(corner.temp)
    return solution(corner, list(itertools.accumulate(step * ut for step in steps)))


def topped(corner, stack_top):
    """A solution whose top level with the OUT margin comes to stack_top."""
    top = stack_top - bias.OUT_MARGIN_UT * thermal_voltage(corner.temp)
    return solution(corner, [top * (index + 1) / len(LINE_NAMES) for index in range(len(LINE_NAMES))])


def targets():
    return [line.target_ut for line in bias.generator(committed()).lines]


def run_cli(*arguments):
    env = dict(os.environ, PDK_ROOT="/opt/pdk")
    return subprocess.run([sys.executable, "-m", "ladder_sizer", *map(str, arguments)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


# steps and budget

def test_step_just_under_its_target_is_a_miss():
    gen = bias.generator(committed())
    steps = [target + 0.01 for target in targets()]
    steps[2] = 1.75 - 1e-4
    [(corner, line, step, target)] = bias.step_misses({"ss_85": stepped(SS_85, steps)}, gen)
    assert (corner, line, target) == ("ss_85", "3", 1.75)
    assert step == pytest.approx(1.75 - 1e-4, abs=1e-9)


def test_step_just_over_its_target_is_not_a_miss():
    gen = bias.generator(committed())
    steps = [target + 1e-4 for target in targets()]
    assert bias.step_misses({"ss_85": stepped(SS_85, steps)}, gen) == []


def test_stack_just_over_the_floor_is_a_miss():
    [(corner, top)] = bias.budget_misses({"ss_85": topped(SS_85, bias.FLOOR_V + 1e-4)})
    assert corner == "ss_85"
    assert top == pytest.approx(bias.FLOOR_V + 1e-4, abs=1e-9)


def test_stack_just_under_the_floor_is_not_a_miss():
    assert bias.budget_misses({"ss_85": topped(SS_85, bias.FLOOR_V - 1e-4)}) == []


def test_budget_is_judged_at_85_c_only():
    assert bias.budget_misses({"ss_0": topped(SS_0, bias.FLOOR_V + 0.05)}) == []


# worst corner

@pytest.mark.parametrize("values, expected", [
    ({"tt_27": 0.2, "ff_85": -0.1}, ("ff_85", -0.1)), ({"ff_85": -0.1, "tt_27": 0.2}, ("ff_85", -0.1)),
    ({"tt_27": 0.02, "ss_0": 0.01}, ("ss_0", 0.01)), ({"ss_0": 0.01, "tt_27": 0.02}, ("ss_0", 0.01))])
def test_worst_is_the_smallest(values, expected):
    assert bias.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(BiasError, match="no corner to pick the worst from"):
        bias.worst({})


def margin_solutions(order):
    """ff_85 has the smallest margin on line 1, ss_85 its own on line 5 and ss_0 on line c."""
    margins = {"ff_85": (4, 0.012), "ss_85": (0, 0.070), "ss_0": (6, 0.128)}
    corners = {"ff_85": FF_85, "ss_85": SS_85, "ss_0": SS_0}
    result = {}
    for name in order:
        index, margin = margins[name]
        steps = [target + 0.2 for target in targets()]
        steps[index] = targets()[index] + margin
        result[name] = stepped(corners[name], steps)
    return result


@pytest.mark.parametrize("order", [("ff_85", "ss_85", "ss_0"), ("ss_0", "ss_85", "ff_85")])
def test_smallest_margin_in_both_orders(order):
    margins = bias.step_margins(margin_solutions(order), bias.generator(committed()))
    assert margins == pytest.approx({"ff_85": 0.012, "ss_85": 0.070, "ss_0": 0.128})
    corner, margin = bias.worst(margins)
    assert corner == "ff_85"
    assert margin == pytest.approx(0.012)


@pytest.mark.parametrize("order", [("ff_85", "ss_85", "ss_0"), ("ss_0", "ss_85", "ff_85")])
def test_summary_names_the_worst_corners(order):
    text = bias.summary(bias.sized_generator(committed()), margin_solutions(order))
    assert "smallest step margin +0.0120 U_T at ff_85" in text.splitlines()
    # ss_85's larger steps put its stack top above ff_85's
    assert re.search(r"stack top and 3 U_T at 85 C: at most [\d.]+ mV \(ss_85\), budget 500 mV", text)


# lower device

def test_lower_finger_rounds_down():
    assert bias.quantised(22.917, 10.0) == (3, 7.63)
    assert bias.quantised(22.89, 10.0) == (3, 7.63)


@pytest.mark.parametrize("width, finger", [
    (0.5, 10.0), (9.999, 10.0), (10.0, 10.0), (10.01, 10.0), (56.52, 5.0), (63.999, 10.0), (28.26, 5.0)])
def test_lower_fingers_are_no_wider_than_the_replica(width, finger):
    fingers, quantised = bias.quantised(width, finger)
    assert quantised <= finger
    assert width - fingers * bias.WIDTH_STEP_UM - 1e-9 < fingers * quantised <= width + 1e-9


def test_lower_finger_at_its_least_passes():
    assert bias.quantised(bias.MIN_FINGER_UM, 10.0) == (1, 0.5)


def test_lower_finger_under_its_least_fails():
    with pytest.raises(BiasError, match="0.499 um would need fingers under 0.5 um"):
        bias.quantised(0.499, 10.0)


# generator from the sizing file

def test_generator_of_the_committed_sizing():
    gen = bias.generator(committed())
    assert [line.name for line in gen.lines] == ["5", "4", "3", "2", "1", "0", "c"]
    assert [line.replica for line in gen.lines] == [Device(10.0, 3, 7.0)] * 5 + [Device(5.0, 6, 7.0)] * 2
    assert [line.mirror_fingers for line in gen.lines] == [15] * 7
    assert gen.reference == Device(1.0, 16, 4.0)
    assert gen.iref == pytest.approx(1e-6)
    assert all(line.lower is None for line in gen.lines)


def edited(section, key, value):
    """The committed sizing with one key set, or dropped when value is None; key None drops the section."""
    sizing = committed()
    if key is None:
        del sizing[section]
    elif value is None:
        del sizing[section][key]
    else:
        sizing[section][key] = value
    return sizing


@pytest.mark.parametrize("section, key, value, message", [
    ("bias", None, None, r"no \[bias\] section"),
    ("bias", "iref_ua", None, r"\[bias\] iref_ua is missing or not a number"),
    ("bias", "iref_ua", "1.0", r"\[bias\] iref_ua is missing or not a number"),
    ("bias", "reference_fingers", True, r"\[bias\] reference_fingers is missing or not a number"),
    ("bias", "reference_fingers", 16.0, r"\[bias\] reference_fingers is missing or not a number"),
    ("bias", "iref_ua", -1.0, r"\[bias\] iref_ua = -1.0 is outside 0.01 to 100.0"),
    ("bias", "iref_ua", 0.0099, r"iref_ua = 0.0099 is outside"),
    ("bias", "iref_ua", 100.01, r"iref_ua = 100.01 is outside"),
    ("bias", "mirror_finger_um", 0.149, r"mirror_finger_um = 0.149 is outside 0.15 to 10.0"),
    ("bias", "mirror_finger_um", 10.01, r"mirror_finger_um = 10.01 is outside"),
    ("bias", "mirror_l_um", 0.129, r"mirror_l_um = 0.129 is outside 0.13 to 10.0"),
    ("bias", "mirror_l_um", 10.01, r"mirror_l_um = 10.01 is outside"),
    ("bias", "reference_fingers", 0, r"reference_fingers = 0 is outside 1 to 256"),
    ("bias", "reference_fingers", 257, r"reference_fingers = 257 is outside"),
    ("bias", "iref_ua", 1.1, r"line 5: no replica of 1 to 3 of cell 5's fingers draws a whole number of mirror"),
    ("bias", "iref_ua", 0.3, r"line 5: one 10.0 um finger of cell 5's pair needs 0.312 uA, more than IREF"),
    ("design", "bits", 5, r"lines for 6 bits, the design has 5"),
])
def test_unusable_sizing_fails(section, key, value, message):
    with pytest.raises(BiasError, match=message):
        bias.generator(edited(section, key, value))


@pytest.mark.parametrize("fingers, replica_fingers, mirror_fingers", [(2, 12, 15), (3, 18, 15), (4, 24, 15)])
def test_each_line_copies_its_own_cell(fingers, replica_fingers, mirror_fingers):
    # a wider cell 0 runs at a lower density, so its replica takes more fingers for a whole
    # number of mirror fingers
    line = bias.generator(edited("cell0", "fingers", fingers)).lines[5]
    assert (line.name, line.replica.fingers, line.mirror_fingers) == ("0", replica_fingers, mirror_fingers)


def test_sized_generator_reads_the_lower_devices():
    sizing = committed()
    entries = {entry["line"]: entry for entry in sizing["bias_line"]}
    gen = bias.sized_generator(sizing)
    assert [line.name for line in gen.lines] == list(entries)
    for line in gen.lines:
        entry = entries[line.name]
        assert line.lower == Device(entry["lower_finger_um"], entry["lower_fingers"], entry["lower_l_um"])
        assert line.lower.l_um == line.replica.l_um


def spoilt_lines(line, key, value):
    sizing = committed()
    entry = next(entry for entry in sizing["bias_line"] if entry["line"] == line)
    if key is None:
        sizing["bias_line"].remove(entry)
    elif value is None:
        del entry[key]
    else:
        entry[key] = value
    return sizing


@pytest.mark.parametrize("line, key, value, message", [
    ("c", None, None, r"no \[\[bias_line\]\] for line c; size the design with `python -m ladder_sizer size`"),
    ("4", "lower_l_um", None, r"\[\[bias_line\]\] 4 lacks a usable lower device"),
    ("4", "lower_fingers", "seven", r"\[\[bias_line\]\] 4 lacks a usable lower device"),
    ("5", "lower_finger_um", 0.49, r"\[\[bias_line\]\] 5: the lower device is below 0.5 um a finger"),
    ("5", "lower_fingers", 0, r"\[\[bias_line\]\] 5: the lower device has no finger"),
])
def test_unusable_lower_device_fails(line, key, value, message):
    with pytest.raises(BiasError, match=message):
        bias.sized_generator(spoilt_lines(line, key, value))


def test_lower_device_at_its_least_finger_passes():
    gen = bias.sized_generator(spoilt_lines("5", "lower_finger_um", 0.5))
    assert gen.lines[0].lower == Device(0.5, 3, 7.0)


@pytest.mark.parametrize("key, value", [("lower_fingers", 3.7), ("lower_finger_um", "7.63")])
def test_garbled_lower_device_fails(key, value):
    with pytest.raises(BiasError, match=r"\[\[bias_line\]\] 5"):
        bias.sized_generator(spoilt_lines("5", key, value))


# predictions in the sizing file

def test_predictions_of_the_committed_file():
    sizing = committed()
    predicted = bias.predictions(sizing)
    assert list(predicted) == [corner.name for corner in CORNERS]
    entry = sizing["bias_corner"][0]
    assert predicted["tt_27"]["level"] == pytest.approx([value / 1000 for value in entry["level_mv"]])
    assert predicted["tt_27"]["line"] == pytest.approx([value / 1000 for value in entry["line_mv"]])
    assert predicted["tt_27"]["vdd_current"] == pytest.approx(entry["vdd_current_ua"] * 1e-6)
    for values in predicted.values():
        assert len(values["level"]) == len(values["line"]) == len(LINE_NAMES)
        assert values["level"] == sorted(values["level"])


@pytest.mark.parametrize("spoil, message", [
    (lambda sizing: sizing["bias_corner"][3].pop("line_mv"), "entry of the sizing file is incomplete"),
    (lambda sizing: sizing["bias_corner"][3].pop("corner"), "entry of the sizing file is incomplete"),
    (lambda sizing: sizing["bias_corner"][3].pop("vdd_current_ua"), "entry of the sizing file is incomplete"),
    (lambda sizing: sizing["bias_corner"][3].update(level_mv="109.08"), "entry of the sizing file is incomplete"),
    (lambda sizing: sizing["bias_corner"][3]["level_mv"].pop(), r"\] ss_0: level_mv holds 6 values, not 7"),
    (lambda sizing: sizing["bias_corner"][3]["line_mv"].append(600.0), r"\] ss_0: line_mv holds 8 values, not 7"),
    (lambda sizing: sizing["bias_corner"].clear(), r"holds no \[\[bias_corner\]\] predictions"),
    (lambda sizing: sizing.pop("bias_corner"), r"holds no \[\[bias_corner\]\] predictions"),
])
def test_unusable_predictions_fail(spoil, message):
    sizing = committed()
    spoil(sizing)
    with pytest.raises(BiasError, match=message):
        bias.predictions(sizing)


# composite on the tables

@pytest.mark.ngspice
def test_weak_inversion_step_against_the_hand_form(device_tables):
    table_step, hand = biasbench.hand_step(device_tables)
    assert hand == pytest.approx(math.log(7))
    assert abs(table_step / hand - 1) < biasbench.HAND_STEP_BAND
    # r off by a factor of two either way leaves the band
    for wrong in (math.log1p(12), math.log1p(3)):
        assert abs(table_step / wrong - 1) > biasbench.HAND_STEP_BAND


@pytest.mark.ngspice
@pytest.mark.parametrize("replica_fingers, lower_share", [(4, 1), (1, 4)])
def test_composite_step_follows_r(device_tables, replica_fingers, lower_share):
    table = device_tables.get(bias.NMOS, *biasbench.HAND_STEP_CORNER)
    replica, lower = Device(10.0, replica_fingers, 7.0), Device(10.0, 1, 7.0)
    current = biasbench.HAND_STEP_DENSITY * replica.width_um
    level, line = bias.composite(table, 0.0, replica, lower, current, lower_share * current)
    # r = 4 from the widths or from the currents
    assert abs(level / table.ut / math.log1p(4) - 1) < biasbench.HAND_STEP_BAND
    assert line > level


REPLICA = Device(10.0, 3, 7.0)


@pytest.mark.ngspice
@pytest.mark.parametrize("below, lower, message", [
    (0.5901, REPLICA, r"level above 590.1 mV leaves the tables \(.*vsb = 0.6001 V is outside"),
    (0.65, REPLICA, r"level above 650.0 mV leaves the tables \(.*vsb = 0.66 V is outside"),
    (0.1, Device(10.01, 3, 7.0), r"leaves the tables \(.*finger_um = 10.01 um is outside the table's axis"),
    (0.1, Device(0.149, 3, 7.0), r"leaves the tables \(.*finger_um = 0.149 um is outside the table's axis"),
])
def test_composite_off_the_tables_fails(device_tables, below, lower, message):
    table = device_tables.get(bias.NMOS, "tt", 27.0)
    with pytest.raises((BiasError, TableError), match=message):
        bias.composite(table, below, REPLICA, lower, 0.9375e-6, 6 * 0.9375e-6)


@pytest.mark.ngspice
def test_composite_on_the_end_of_the_finger_axis_passes(device_tables):
    table = device_tables.get(bias.NMOS, "tt", 27.0)
    level, line = bias.composite(table, 0.1, REPLICA, Device(10.0, 3, 7.0), 0.9375e-6, 6 * 0.9375e-6)
    assert 0.1 < level < line


# solution on the tables

@pytest.mark.ngspice
def test_solution_at_tt_27_matches_the_committed_prediction(device_tables):
    sizing = committed()
    gen = bias.sized_generator(sizing)
    solution = bias.solve(gen, *bias.corner_tables(device_tables, TT_27, gen), TT_27)
    predicted = bias.predictions(sizing)["tt_27"]
    assert [solution.levels[name] for name in LINE_NAMES] == pytest.approx(predicted["level"],
                                                                            abs=PREDICTION_BAND_V)
    assert [solution.lines[name] for name in LINE_NAMES] == pytest.approx(predicted["line"],
                                                                           abs=PREDICTION_BAND_V)
    assert solution.vdd_current == pytest.approx(predicted["vdd_current"], abs=PREDICTION_BAND_A)
    assert solution.vdd_current == pytest.approx(gen.iref + sum(solution.currents.values()))


@pytest.mark.ngspice
def test_table_for_nokit_fails(tmp_path):
    name = tables.file_name(bias.NMOS, "tt", 27.0)
    with np.load(TABLES / name) as contents:
        data = {key: contents[key] for key in contents.files}
    data["kit"] = np.array("nokit")
    with open(tmp_path / name, "wb") as stream:
        np.savez(stream, **data)
    with pytest.raises(TableError, match=f"{name} holds sg13_lv_nmos at mos_tt and 27 C for kit nokit, not"):
        bias.solve_all(bias.sized_generator(committed()), Tables(tmp_path, KIT), [TT_27])


@pytest.mark.ngspice
def test_stack_over_the_budget_fails(device_tables):
    # a 3 U_T step on VB4 lifts the stack top to about 514 mV at ss_85
    with pytest.raises(BiasError, match="ss_85"):
        bias.size(edited("levels", "d5", 3.0), device_tables, [corner for corner in CORNERS if corner.name == "ss_85"])


# command line

def test_cli_equations_hold():
    result = run_cli("equations")
    assert result.returncode == 0, result.stderr
    assert re.fullmatch(r"(\d+) of \1 equation checks hold", result.stdout.splitlines()[-1])
