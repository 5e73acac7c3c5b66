import math
import tomllib

import numpy as np
import pytest

from ladder_sizer import tablecheck, tables
from ladder_sizer.tablecheck import CheckError, HandCheck, Point, QuantityCheck, Result

from conftest import ROOT, TABLES

NMOS, PMOS = tablecheck.NMOS, tablecheck.PMOS
POINT = Point(NMOS, "tt", 27.0, 10.0, 7.0, 0.43, 0.051, 0.0)
HELD_POINT = Point(NMOS, "tt", 0.0, 6.76, 5.5, 0.43, 0.12, 0.4)
MODELS = "ihp-sg13g2 MOS models sha256:999ce24213d8988a"

# points of the lists that miss a band, by figure
LISTED_MISSES = {
    "current": {
        Point(NMOS, "tt", 27.0, 0.3, 0.13, 0.61, 0.305, 0.0):
            "current +35.7 %: a 0.3 um finger between the 0.15 and 0.5 um widths, where the narrow-width "
            "effect bends the current faster than the interpolation in ln W follows",
        Point(NMOS, "tt", 0.0, 6.76, 3.0, 0.27, 0.105, 0.4):
            "current -2.20 %: held out, L = 3 um between the 2 and 4 um lengths",
        Point(NMOS, "tt", 27.0, 7.53, 3.0, 0.194, 0.112, 0.192):
            "current -1.97 %: held out, L = 3 um between the 2 and 4 um lengths",
        Point(NMOS, "tt", 27.0, 7.82, 1.5, 0.37, 0.06, 0.1):
            "current -1.73 %: held out, L = 1.5 um between the 1 and 2 um lengths",
        Point(NMOS, "tt", 27.0, 6.76, 0.75, 0.45, 0.3, 0.0):
            "current -2.78 %: held out, L = 0.75 um between the 0.5 and 1 um lengths",
        Point(PMOS, "tt", 0.0, 8.62, 1.5, 0.43, 0.12, 0.4):
            "current -2.18 %: held out, L = 1.5 um between the 1 and 2 um lengths",
        Point(PMOS, "tt", 27.0, 6.68, 3.0, 0.45, 0.12, 0.24):
            "current -1.16 %: held out, L = 3 um between the 2 and 4 um lengths",
        Point(PMOS, "tt", 27.0, 8.94, 1.5, 0.41, 0.05, 0.2):
            "current -1.84 %: held out, L = 1.5 um between the 1 and 2 um lengths",
        Point(PMOS, "ss", 0.0, 7.31, 3.0, 0.51, 0.05, 0.3):
            "current -1.19 %: held out, L = 3 um between the 2 and 4 um lengths",
        Point(PMOS, "ff", 85.0, 5.36, 1.5, 0.33, 0.07, 0.4):
            "current -1.52 %: held out, L = 1.5 um between the 1 and 2 um lengths",
        Point(PMOS, "sf", 0.0, 8.88, 3.0, 0.41, 0.05, 0.2):
            "current -1.34 %: held out, L = 3 um between the 2 and 4 um lengths",
    },
    "vgs": {
        Point(PMOS, "ss", 0.0, 2.0, 0.13, 1.09, 0.45, 0.0):
            "V_GS +1.9 mV: a 2/0.13 um sg13_lv_pmos in strong inversion, where gm/ID is about 2.7 /V and "
            "the V_DS axis steps by 0.1 V",
        Point(NMOS, "tt", 27.0, 0.3, 0.13, 0.61, 0.305, 0.0):
            "V_GS -27.0 mV: a 0.3 um finger between the 0.15 and 0.5 um widths",
        Point(NMOS, "tt", 27.0, 7.82, 1.5, 0.37, 0.06, 0.1):
            "V_GS +1.87 mV: held out, L = 1.5 um between the 1 and 2 um lengths",
        Point(NMOS, "tt", 27.0, 6.76, 0.75, 0.45, 0.3, 0.0):
            "V_GS +3.15 mV: held out, L = 0.75 um between the 0.5 and 1 um lengths",
    },
    "gm_id": {
        Point(NMOS, "tt", 27.0, 0.3, 0.13, 0.61, 0.305, 0.0):
            "gm/ID -2.02 %: a 0.3 um finger between the 0.15 and 0.5 um widths",
        Point(NMOS, "tt", 27.0, 7.82, 1.5, 0.37, 0.06, 0.1):
            "gm/ID +1.24 %: held out, L = 1.5 um between the 1 and 2 um lengths",
        Point(NMOS, "tt", 27.0, 6.76, 0.75, 0.45, 0.3, 0.0):
            "gm/ID +1.07 %: held out, L = 0.75 um between the 0.5 and 1 um lengths",
    },
}

HAND = HandCheck(0.1, 0.2, 1e-9, 1e-8, 23.0)
QUANTITIES = [QuantityCheck("gds_id", 0.1, 0.1, "test"), QuantityCheck("vdsat", 0.3, 0.3, "test")]


def result_with(current_error=0.0, vgs_error=0.0, gm_id_error=0.0, point=POINT, kit_version=MODELS):
    return Result(point, 1e-7, 1e-7 * (1 + current_error), point.vgs + vgs_error, 20.0, 20.0 * (1 + gm_id_error),
                  kit_version)


def errors(figure, value):
    return {"current_error": 0.0, "vgs_error": 0.0, "gm_id_error": 0.0, f"{figure}_error": value}


# bands

@pytest.mark.parametrize("figure, band", [("current", 0.01), ("vgs", 1e-3), ("gm_id", 0.01)])
def test_bands_hold_their_ends(figure, band):
    assert tablecheck.within(figure, band) and tablecheck.within(figure, -band)
    assert not tablecheck.within(figure, band * 1.001) and not tablecheck.within(figure, -band * 1.001)


@pytest.mark.parametrize("figure, band", [("current", 0.01), ("vgs", 1e-3), ("gm_id", 0.01)])
@pytest.mark.parametrize("scale, passed", [(0.0, True), (0.999, True), (1.001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_bands(figure, band, scale, passed, sign):
    result = result_with(**errors(figure, sign * band * scale))
    assert result.met(figure) is passed
    assert result.passed is passed
    assert result.missed == ([] if passed else [figure])


def test_errors_have_the_table_high_when_positive():
    result = Result(POINT, density_sim=2e-7, density_table=2.04e-7, vgs_table=POINT.vgs - 0.0005,
                    gm_id_sim=20.0, gm_id_table=19.0, kit_version=MODELS)
    assert result.current_error == pytest.approx(0.02)
    assert result.vgs_error == pytest.approx(-0.0005)
    assert result.gm_id_error == pytest.approx(-0.05)


def test_missed_figures_are_named():
    assert result_with(0.02, 0.002, 0.02).missed_text() == "current, V_GS and gm/ID"
    assert result_with(0.02, 0.0, 0.02).missed_text() == "current and gm/ID"
    assert result_with(0.0, -0.002).missed_text() == "V_GS"


@pytest.mark.parametrize("figure", ["current", "vgs", "gm_id"])
@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_largest_picks_the_largest_magnitude_in_any_order(figure, order):
    results = [result_with(**errors(figure, value)) for value in (0.0002, -0.0007, 0.0004)]
    picked = tablecheck.largest([results[index] for index in order], figure)
    assert picked is results[1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_names_the_largest_errors_in_either_order(order):
    results = [result_with(0.002, -0.0009, 0.003), result_with(-0.005, 0.0004, -0.001)]
    text = tablecheck.summary([results[index] for index in order], HAND, QUANTITIES)
    assert "current: 2 of 2 points within 1 %, largest error -0.500 %" in text
    assert "V_GS: 2 of 2 points within 1 mV, largest error -0.900 mV" in text
    assert "gm/ID: 2 of 2 points within 1 %, largest error +0.300 %" in text


def test_summary_lists_a_miss():
    text = tablecheck.summary([result_with(0.0101), result_with(gm_id_error=-0.012)], HAND, QUANTITIES)
    assert "current: 1 of 2 points within 1 %" in text
    assert "gm/ID: 1 of 2 points within 1 %" in text
    assert text.count("miss: ") == 2
    assert "current +1.010 %, V_GS +0.000 mV, gm/ID +0.000 %" in text
    assert "gm/ID -1.200 %" in text


# weak-inversion slope

def test_hand_slope_from_two_currents():
    hand = HandCheck(0.1, 0.2, 1e-9, 1e-8, 23.0)
    assert hand.gm_id_hand == pytest.approx(math.log(10) / 0.1)


@pytest.mark.parametrize("scale, passed", [(1.0, True), (1.0499, True), (0.9501, True), (1.0501, False),
                                           (0.9499, False), (2.0, False), (0.5, False)])
def test_hand_band(scale, passed):
    slope = math.log(10) / 0.1
    assert HandCheck(0.1, 0.2, 1e-9, 1e-8, slope * scale).passed is passed


def test_hand_slope_with_currents_swapped_fails():
    slope = math.log(10) / 0.1
    assert not HandCheck(0.1, 0.2, 1e-8, 1e-9, slope).passed


# the other quantities

@pytest.mark.parametrize("quantity, band", [("gm_id", 0.01), ("gds_id", 0.02), ("cgg_w", 0.02), ("vdsat", 0.10)])
@pytest.mark.parametrize("scale, passed", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_quantity_bands(quantity, band, scale, passed, sign):
    check = QuantityCheck(quantity, 2.0 * (1 + sign * band * scale), 2.0, "test")
    assert check.passed is passed


def test_quantity_difference_has_the_table_high_when_positive():
    assert QuantityCheck("gds_id", 0.11, 0.10, "test").difference == pytest.approx(0.1)
    assert QuantityCheck("gds_id", 0.10, 0.11, "test").difference == pytest.approx(-1 / 11)


@pytest.mark.parametrize("quantity, value, text", [
    ("gm_id", 4.69, "4.690 /V"), ("gds_id", 0.0985, "0.0985 /V"), ("cgg_w", 5.8333e-14, "58.333 fF/um"),
    ("vdsat", 0.3547, "354.7 mV")])
def test_quantity_cells_print_their_units(quantity, value, text):
    assert tablecheck.quantity_cell(quantity, value) == text


REFERENCE_RUN = {"ids": 1e-6, "gm": 5e-6, "ids_low": 0.999e-6, "ids_high": 1.001e-6, "ig_real": 0.0,
                 "ig_imag": -2 * math.pi * 1e6 * 5e-13}


def test_quantity_references_by_hand():
    references = tablecheck.quantity_references(REFERENCE_RUN, POINT, 1.25)
    assert references["gm_id"] == pytest.approx(5.0)
    # 2 nA over 20 mV at 1 uA
    assert references["gds_id"] == pytest.approx(0.1)
    # 0.5 pF over a 10 um finger
    assert references["cgg_w"] == pytest.approx(5e-14)
    assert references["vdsat"] == pytest.approx(2 / (1.25 * 5.0))


@pytest.mark.parametrize("change, message", [
    ({"ids": 0.0}, "no positive drain current"),
    ({"ids_low": -1e-9}, "no positive drain current"),
    ({"ids_high": 0.0}, "no positive drain current"),
    ({"ids_low": 1.001e-6, "ids_high": 0.999e-6}, "does not rise with V_DS"),
    ({"ids_low": 1.001e-6, "ids_high": 1.001e-6}, "does not rise with V_DS"),
    ({"ig_imag": 2 * math.pi * 1e6 * 5e-13}, "does not lead the gate voltage"),
    ({"ig_imag": 0.0}, "does not lead the gate voltage"),
    ({"ids": math.nan}, "no positive drain current"),
])
def test_reference_run_that_makes_no_sense_fails(change, message):
    with pytest.raises(CheckError, match=message):
        tablecheck.quantity_references(dict(REFERENCE_RUN, **change), POINT, 1.25)


def test_quantity_point_shares_the_hand_device():
    point = tablecheck.QUANTITY_POINT
    device, process, temp, finger, length, _, vsb = tablecheck.HAND_DEVICE
    assert (point.device, point.process, point.temp, point.finger_um, point.l_um) == (device, process, temp,
                                                                                       finger, length)
    axes = tables.AXES.values()
    for axis, value in (("vgs", point.vgs), ("vds", point.vds), ("vsb", point.vsb)):
        assert np.any(np.isclose(axes[axis], value, rtol=0, atol=1e-9)), axis


# ngspice results

def operating_points(*pairs):
    return {"op.dat": {name: np.array([value]) for index, (ids, gm) in enumerate(pairs)
                       for name, value in ((f"ids{index}", ids), (f"gm{index}", gm))}}


def test_simulated_density_and_gm_id():
    point = Point(NMOS, "tt", 27.0, 5.0, 7.0, 0.43, 0.051, 0.0)
    values = tablecheck.simulated([POINT, point], operating_points((5e-7, 1e-5), (2e-7, 6e-6)))
    assert values[0] == (pytest.approx(5e-8), pytest.approx(20.0))
    assert values[1] == (pytest.approx(4e-8), pytest.approx(30.0))


@pytest.mark.parametrize("second, message", [((0.0, 1e-6), "no positive drain current"),
                                             ((-1e-9, 1e-6), "no positive drain current"),
                                             ((5e-7, 0.0), "no positive gm"),
                                             ((5e-7, -1e-6), "no positive gm")])
def test_point_without_current_or_gm_fails(second, message):
    with pytest.raises(CheckError, match=message):
        tablecheck.simulated([POINT, POINT], operating_points((5e-7, 1e-5), second))


def test_operating_points_that_lack_a_column_fail():
    results = operating_points((5e-7, 1e-5), (5e-7, 1e-5))
    del results["op.dat"]["gm1"]
    with pytest.raises(CheckError, match="lack gm1"):
        tablecheck.simulated([POINT, POINT], results)
    with pytest.raises(CheckError, match="lack ids0, gm0"):
        tablecheck.simulated([POINT], {})


def test_check_without_tables_fails(tmp_path):
    with pytest.raises(tables.TableError, match="is missing; run `make tables`"):
        tablecheck.check(tmp_path, "ihp-sg13g2", tmp_path / "build", 1)


def test_check_with_an_unknown_kit_fails(tmp_path):
    with pytest.raises(tablecheck.LadderError, match="nokit"):
        tablecheck.check(tmp_path, "nokit", tmp_path / "build", 1)


# the lists

def test_list_covers_what_the_sizing_reads():
    points = tablecheck.POINTS
    assert len(points) >= 30
    assert {point.device for point in points} == set(tables.DEVICES)
    assert any(point.finger_um == 0.15 for point in points)
    assert sum(point.vds < 3 * tables.thermal_voltage(point.temp) for point in points) >= 10
    for process, temp in (("ss", 0.0), ("ff", 85.0)):
        assert any(point.process == process and point.temp == temp and point.vsb == 0.5 for point in points)


def test_held_out_points_cover_the_corners():
    points = tablecheck.HELD_OUT
    assert {point.device for point in points} == set(tables.DEVICES)
    assert {point.process for point in points} == set(tables.PROCESSES)
    assert {point.temp for point in points} == set(tables.TEMPERATURES)
    assert any(point.process == "tt" and point.temp == 0.0 and point.vsb == 0.4 for point in points)
    assert HELD_POINT in points


def test_held_out_fingers_are_trimmed_widths_of_the_sizing():
    for name, device in (("cdn6_n", NMOS), ("cdn6_p", PMOS)):
        data = tomllib.loads((ROOT / "sizing" / f"{name}.toml").read_text())
        sections = [data[f"cell{index}"] for index in range(6)] + data["bias_line"]
        fingers = {value for section in sections for key, value in section.items() if key.endswith("finger_um")}
        off_axis = {finger for finger in fingers if not tablecheck.on_axis(finger, tables.AXES.finger_um)}
        held = {point.finger_um for point in tablecheck.HELD_OUT if point.device == device}
        assert held and held <= off_axis, (name, held - off_axis)


@pytest.mark.parametrize("name, finger_on_axis, l_on_axis, points", tablecheck.POINT_LISTS,
                         ids=[entry[0] for entry in tablecheck.POINT_LISTS])
def test_each_list_keeps_its_rule(name, finger_on_axis, l_on_axis, points):
    assert points
    assert tablecheck.rule_breaks(points, finger_on_axis, l_on_axis) == []


def test_lists_make_up_the_whole_check_once_each():
    assert [entry[1:3] for entry in tablecheck.POINT_LISTS] == [(True, True), (False, True), (False, False)]
    assert tablecheck.ALL_POINTS == tablecheck.POINTS + tablecheck.BETWEEN + tablecheck.HELD_OUT
    assert len(set(tablecheck.ALL_POINTS)) == len(tablecheck.ALL_POINTS)


def moved(point, **change):
    values = {field: getattr(point, field) for field in ("device", "process", "temp", "finger_um", "l_um", "vgs",
                                                         "vds", "vsb")}
    return Point(**dict(values, **change))


@pytest.mark.parametrize("change, finger_on_axis, l_on_axis, breaks", [
    ({}, True, True, False),
    ({"l_um": 6.5}, True, True, True),
    ({"l_um": 7.0 + 1e-6}, True, True, True),
    ({"l_um": 7.0 + 1e-10}, True, True, False),
    ({"finger_um": 9.0}, True, True, True),
    ({"l_um": 6.5}, True, False, False),
    ({"l_um": 6.5, "finger_um": 9.0}, False, False, False),
    ({"l_um": 6.5, "finger_um": 9.0}, False, True, True),
    ({"l_um": 6.5, "finger_um": 9.0}, True, False, True),
    ({}, False, False, True),
    ({"vgs": 0.44}, True, True, False),
    ({"vgs": 0.44, "vds": 0.05}, True, True, True),
    ({"vgs": 0.44, "vds": 0.05, "vsb": 0.05}, True, True, False),
    ({"finger_um": 0.1}, False, True, True),
    ({"finger_um": 10.5}, False, True, True),
    ({"l_um": 0.12}, True, False, True),
    ({"l_um": 10.5}, True, False, True),
    ({"finger_um": math.nan}, False, True, True),
    ({"l_um": math.nan}, True, False, True),
])
def test_rule_breaks(change, finger_on_axis, l_on_axis, breaks):
    point = moved(POINT, **change)
    assert tablecheck.rule_breaks([point], finger_on_axis, l_on_axis) == ([point] if breaks else [])


def test_rule_breaks_names_only_the_points_that_break():
    point = moved(POINT, l_um=6.5)
    assert tablecheck.rule_breaks([POINT, point, POINT], True, True) == [point]
    assert tablecheck.rule_breaks([point, POINT], True, True) == [point]


@pytest.mark.parametrize("change, breaks", [({}, False), ({"l_um": 6.0}, False), ({"finger_um": 7.5}, True),
                                            ({"l_um": 4.0}, True), ({"finger_um": 5.0, "l_um": 7.0}, True)])
def test_held_out_point_moved_onto_an_axis_breaks_the_rule(change, breaks):
    point = moved(HELD_POINT, **change)
    assert tablecheck.rule_breaks([point], False, False) == ([point] if breaks else [])


def test_placement():
    assert tablecheck.placement(POINT) == (True, True)
    assert tablecheck.placement(HELD_POINT) == (False, False)
    assert tablecheck.placement(moved(POINT, finger_um=7.76)) == (False, True)
    assert tablecheck.placement(moved(POINT, l_um=5.5)) == (True, False)


def test_listed_misses_are_points_of_the_lists():
    for figure, misses in LISTED_MISSES.items():
        assert set(misses) <= set(tablecheck.ALL_POINTS), figure


# the report

def test_report_lists_a_miss():
    results = [result_with(0.002), result_with(-0.0101, point=Point(PMOS, "ss", 0.0, 0.5, 1.0, 0.72, 0.038, 0.5))]
    text = tablecheck.report(results, HAND, QUANTITIES, "test")
    assert text.startswith(".. Generated by `test`; do not edit.")
    assert "2 of 2 points are within the band in current" not in text
    assert "1 of 2 points are within the band in current, 2 in V_GS and 2 in gm/ID." in text
    assert "1 of 2 points miss a band" in text
    assert ("sg13_lv_pmos at mos_ss and 0 C, finger 0.5 um, L 1 um, V_GS 0.720 V, V_DS 0.038 V, V_SB 0.50 V: "
            "current -1.010 %, V_GS +0.000 mV, gm/ID +0.000 %, outside the band in current.") in text
    assert text.count(" miss\n") == 1
    assert "within the band of 5 %." in text


def test_report_lists_a_gm_id_miss():
    text = tablecheck.report([result_with(gm_id_error=0.0102), result_with()], HAND, QUANTITIES, "test")
    assert "2 of 2 points are within the band in current, 2 in V_GS and 1 in gm/ID." in text
    assert "gm/ID +1.020 %, outside the band in gm/ID." in text


def test_report_with_every_point_met():
    text = tablecheck.report([result_with(0.002), result_with()], HAND, QUANTITIES, "test")
    assert "Every point is within all three bands." in text
    assert " miss\n" not in text


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_report_names_the_largest_errors_in_either_order(order):
    results = [result_with(0.002, -0.0009, 0.003), result_with(-0.005, 0.0004, -0.001),
               result_with(0.001, 0.0001, -0.0005)]
    text = tablecheck.report([results[index] for index in order], HAND, QUANTITIES, "test")
    assert "The largest errors here are -0.500 % in current, -0.900 mV in V_GS and +0.300 % in gm/ID." in text


def test_report_groups_points_by_their_axes():
    results = [result_with(0.001), result_with(-0.003, point=HELD_POINT),
               result_with(0.004, point=moved(POINT, finger_um=7.76)), result_with(0.002, point=HELD_POINT)]
    text = tablecheck.report(results, HAND, QUANTITIES, "test")
    titles = ["On the axes", "Fingers between two widths", "Held out"]
    places = [text.index(f"\n{title}\n") for title in titles]
    assert places == sorted(places)
    assert "Lengths between two of the axis" not in text
    held = text[places[2]:text.index("Weak-inversion slope")]
    assert "The largest errors here are -0.300 % in current" in held
    assert held.count("6.76 um") == 2 and "7.76 um" not in held
    between = text[places[1]:places[2]]
    assert "+0.400 %" in between and "6.76 um" not in between


def test_report_prints_the_point_columns():
    text = tablecheck.report([result_with(0.002, 0.0003, -0.004, point=HELD_POINT)], HAND, QUANTITIES, "test")
    row = next(line for line in text.splitlines() if line.startswith("sg13_lv_nmos"))
    assert row.split() == ["sg13_lv_nmos", "tt", "0", "C", "6.76", "um", "5.5", "um", "0.430", "V", "0.120", "V",
                           "0.40", "V", "1.000e-07", "A/um", "+0.200", "%", "+0.300", "mV", "20.00", "/V", "-0.400",
                           "%", "met"]


def test_report_names_a_missed_hand_check():
    text = tablecheck.report([result_with(0.002)], HandCheck(0.1, 0.2, 1e-9, 1e-8, 46.0), QUANTITIES, "test")
    assert "outside the band of 5 %, a miss." in text


def test_report_names_a_missed_quantity():
    quantities = [QuantityCheck("gds_id", 0.1, 0.1, "test"), QuantityCheck("vdsat", 0.4, 0.3, "test")]
    text = tablecheck.report([result_with(0.002)], HAND, quantities, "test")
    assert "1 of 2 quantities miss their band" in text
    assert "+33.33 %" in text and "miss" in text.split("Other quantities")[1]
    assert "400.0 mV" in text and "300.0 mV" in text
    text = tablecheck.report([result_with(0.002)], HAND, QUANTITIES, "test")
    assert "Every quantity is within its band." in text


def test_report_names_the_models_of_its_tables():
    text = tablecheck.report([result_with(0.002), result_with()], HAND, QUANTITIES, "test")
    assert f"The tables checked here were built from the {MODELS}." in text
    assert "sizing file" not in text


@pytest.mark.parametrize("order", [1, -1])
def test_report_on_tables_of_two_models_fails(order):
    other = "nokit MOS models sha256:0000000000000000"
    results = [result_with(), result_with(point=HELD_POINT, kit_version=other)][::order]
    with pytest.raises(CheckError, match=f"tables of 2 model versions, not one: {MODELS}, {other}$"):
        tablecheck.report(results, HAND, QUANTITIES, "test")


def test_report_without_results_fails():
    with pytest.raises(CheckError, match="tables of 0 model versions"):
        tablecheck.report([], HAND, QUANTITIES, "test")


# against ngspice

@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    results, hand, quantities = tablecheck.check(TABLES, "ihp-sg13g2", tmp_path_factory.mktemp("tablecheck"), jobs=2)
    return {result.point: result for result in results}, hand, quantities


def listed(figure):
    cases = []
    for name, _, _, points in tablecheck.POINT_LISTS:
        for index, point in enumerate(points):
            reason = LISTED_MISSES[figure].get(point)
            marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}")] if reason else []
            cases.append(pytest.param(point, id=f"{name.replace(' ', '_')}-{index}", marks=marks))
    return cases


def assert_met(result, figure):
    assert result.met(figure), f"{result.point.label}: {result.errors_text()}"


@pytest.mark.ngspice
@pytest.mark.parametrize("point", listed("current"))
def test_current_agrees_with_ngspice(checked, point):
    assert_met(checked[0][point], "current")


@pytest.mark.ngspice
@pytest.mark.parametrize("point", listed("vgs"))
def test_vgs_agrees_with_ngspice(checked, point):
    assert_met(checked[0][point], "vgs")


@pytest.mark.ngspice
@pytest.mark.parametrize("point", listed("gm_id"))
def test_gm_id_agrees_with_ngspice(checked, point):
    assert_met(checked[0][point], "gm_id")


@pytest.mark.ngspice
@pytest.mark.parametrize("quantity", list(tablecheck.QUANTITY_BANDS))
def test_other_quantities_agree_with_their_references(checked, quantity):
    _, _, quantities = checked
    check = {check.quantity: check for check in quantities}[quantity]
    assert check.passed, check


@pytest.mark.ngspice
def test_gm_id_is_read_midway_between_the_hand_points(checked, device_tables):
    _, hand, _ = checked
    device, process, temp, finger, length, vds, vsb = tablecheck.HAND_DEVICE
    middle = 0.5 * (hand.vgs_low + hand.vgs_high)
    table = device_tables.get(device, process, temp)
    assert hand.gm_id_table == pytest.approx(table.gm_id(finger, length, middle, vds, vsb), rel=1e-12)


@pytest.mark.ngspice
def test_results_name_the_models_of_their_tables(checked, device_tables):
    results, hand, quantities = checked
    for point, result in results.items():
        assert result.kit_version == device_tables.get(point.device, point.process, point.temp).kit_version
    version = device_tables.get(NMOS, "tt", 27.0).kit_version
    text = tablecheck.report(list(results.values()), hand, quantities, "test")
    assert f"The tables checked here were built from the {version}." in text


@pytest.mark.ngspice
def test_gm_id_matches_the_weak_inversion_slope(checked):
    _, hand, _ = checked
    assert hand.current_high / hand.current_low == pytest.approx(10, rel=0.05)
    assert hand.passed, hand
