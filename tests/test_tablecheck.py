import math

import numpy as np
import pytest

from ladder_sizer import tablecheck, tables
from ladder_sizer.tablecheck import CheckError, HandCheck, Point, QuantityCheck, Result

from conftest import TABLES

POINT = Point("sg13_lv_nmos", "tt", 27.0, 10.0, 7.0, 0.43, 0.051, 0.0)

# points of the list that miss a band, by their place in tablecheck.POINTS
LISTED_MISSES = {
    23: "a 2/0.13 um sg13_lv_pmos in strong inversion at ss 0 C reads 0.50 % low in current but 1.9 mV "
        "off in V_GS, because gm/ID is about 2.7 /V there and the V_DS axis steps by 0.1 V",
    41: "a 0.3 um finger at L = 0.13 um, between the 0.15 and 0.5 um widths of the axis, reads about "
        "36 % high, so the sizing takes fingers under 0.5 um from the axis",
}


HAND = HandCheck(0.1, 0.2, 1e-9, 1e-8, 23.0)
QUANTITIES = [QuantityCheck("gds_id", 0.1, 0.1, "test"), QuantityCheck("vdsat", 0.3, 0.3, "test")]


def result_with(current_error=0.0, vgs_error=0.0, point=POINT):
    return Result(point, 1e-7, 1e-7 * (1 + current_error), point.vgs + vgs_error)


# bands

def test_bands_hold_their_ends():
    assert tablecheck.within(tablecheck.CURRENT_BAND, 0.0)
    assert tablecheck.within(-tablecheck.CURRENT_BAND, 0.0)
    assert tablecheck.within(0.0, tablecheck.VGS_BAND_V)
    assert tablecheck.within(0.0, -tablecheck.VGS_BAND_V)


@pytest.mark.parametrize("current_error, vgs_error, passed", [
    (0.0, 0.0, True), (0.00999, 0.0, True), (-0.00999, 0.0, True), (0.01001, 0.0, False), (-0.01001, 0.0, False),
    (0.0, 0.000999, True), (0.0, -0.000999, True), (0.0, 0.001001, False), (0.0, -0.001001, False)])
def test_bands(current_error, vgs_error, passed):
    assert result_with(current_error, vgs_error).passed is passed


def test_errors_have_the_table_high_when_positive():
    result = Result(POINT, density_sim=2e-7, density_table=2.04e-7, vgs_table=POINT.vgs - 0.0005)
    assert result.current_error == pytest.approx(0.02)
    assert result.vgs_error == pytest.approx(-0.0005)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_names_the_largest_errors_in_either_order(order):
    results = [result_with(0.002, -0.0009), result_with(-0.005, 0.0004)]
    text = tablecheck.summary([results[index] for index in order], HAND, QUANTITIES)
    assert "largest errors -0.500 % and -0.900 mV" in text


def test_summary_lists_a_miss():
    text = tablecheck.summary([result_with(0.0101)], HAND, QUANTITIES)
    assert text.startswith("0 of 1 points")
    assert "miss: " in text and "+1.010 %" in text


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


# ngspice results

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
    ({"ids_low": 1.001e-6, "ids_high": 0.999e-6}, "does not rise with V_DS"),
    ({"ig_imag": 2 * math.pi * 1e6 * 5e-13}, "does not lead the gate voltage"),
    ({"ig_imag": 0.0}, "does not lead the gate voltage"),
    ({"ids": math.nan}, "no positive drain current"),
])
def test_reference_run_that_makes_no_sense_fails(change, message):
    with pytest.raises(CheckError, match=message):
        tablecheck.quantity_references(dict(REFERENCE_RUN, **change), POINT, 1.25)


def test_report_names_a_missed_quantity():
    quantities = [QuantityCheck("gds_id", 0.1, 0.1, "test"), QuantityCheck("vdsat", 0.4, 0.3, "test")]
    text = tablecheck.report([result_with(0.002)], HAND, quantities, "test")
    assert "1 of 2 quantities miss their band" in text
    assert "+33.33 %" in text and "miss" in text.split("Other quantities")[1]
    text = tablecheck.report([result_with(0.002)], HAND, QUANTITIES, "test")
    assert "Every quantity is within its band." in text


def test_quantity_point_shares_the_hand_device():
    point = tablecheck.QUANTITY_POINT
    device, process, temp, finger, length, _, vsb = tablecheck.HAND_DEVICE
    assert (point.device, point.process, point.temp, point.finger_um, point.l_um) == (device, process, temp,
                                                                                       finger, length)
    axes = tables.AXES.values()
    for axis, value in (("vgs", point.vgs), ("vds", point.vds), ("vsb", point.vsb)):
        assert np.any(np.isclose(axes[axis], value, rtol=0, atol=1e-9)), axis


def test_point_without_current_fails():
    points = [POINT, POINT]
    results = {"op.dat": {"ids0": np.array([5e-7]), "gm0": np.array([1e-5]),
                          "ids1": np.array([0.0]), "gm1": np.array([0.0])}}
    with pytest.raises(CheckError, match="no positive drain current"):
        tablecheck.simulated(points, results)


def test_check_without_tables_fails(tmp_path):
    with pytest.raises(tables.TableError, match="is missing; run `make tables`"):
        tablecheck.check(tmp_path, "ihp-sg13g2", tmp_path / "build", 1)


# the list

def test_list_covers_what_the_sizing_reads():
    points = tablecheck.POINTS
    assert len(points) >= 30
    assert {point.device for point in points} == set(tables.DEVICES)
    assert any(point.finger_um == 0.15 for point in points)
    assert sum(point.vds < 3 * tables.thermal_voltage(point.temp) for point in points) >= 10
    for process, temp in (("ss", 0.0), ("ff", 85.0)):
        assert any(point.process == process and point.temp == temp and point.vsb == 0.5 for point in points)
    assert all(tables.AXES.finger_um[0] <= point.finger_um <= tables.AXES.finger_um[-1] for point in points)


def test_listed_misses_name_their_points():
    assert tablecheck.POINTS[23] == Point("sg13_lv_pmos", "ss", 0.0, 2.0, 0.13, 1.09, 0.45, 0.0)
    assert tablecheck.POINTS[41].finger_um == 0.3 and tablecheck.POINTS[41].l_um == 0.13


def test_every_point_is_interpolated():
    def on_node(value, axis):
        return bool(np.any(np.isclose(axis, value, rtol=0, atol=1e-9)))

    axes = tables.AXES.values()
    for point in tablecheck.POINTS:
        biases = (("vgs", point.vgs), ("vds", point.vds), ("vsb", point.vsb))
        assert not all(on_node(value, axes[axis]) for axis, value in biases), point


def test_report_lists_a_miss():
    results = [result_with(0.002), result_with(-0.0101, point=Point("sg13_lv_pmos", "ss", 0.0, 0.5, 1.0,
                                                                        0.72, 0.038, 0.5))]
    text = tablecheck.report(results, HAND, QUANTITIES, "test")
    assert text.startswith(".. Generated by `test`; do not edit.")
    assert "1 of 2 points miss a band" in text
    assert "sg13_lv_pmos at mos_ss and 0 C, finger 0.5 um, L 1 um: current -1.010 %" in text
    assert text.count(" miss\n") == 1
    assert "within the band of 5 %." in text


def test_report_names_a_missed_hand_check():
    text = tablecheck.report([result_with(0.002)], HandCheck(0.1, 0.2, 1e-9, 1e-8, 46.0), QUANTITIES, "test")
    assert "outside the band of 5 %, a miss." in text


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    return tablecheck.check(TABLES, "ihp-sg13g2", tmp_path_factory.mktemp("tablecheck"), jobs=None)


@pytest.mark.ngspice
@pytest.mark.parametrize("index", range(len(tablecheck.POINTS)))
def test_tables_agree_with_ngspice(checked, index):
    results, _, _ = checked
    result = results[index]
    if index in LISTED_MISSES:
        pytest.xfail(f"listed miss: {LISTED_MISSES[index]}")
    assert result.passed, (f"{result.point}: current {result.current_error * 100:+.3f} %, "
                           f"V_GS {result.vgs_error * 1000:+.3f} mV")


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
def test_gm_id_matches_the_weak_inversion_slope(checked):
    _, hand, _ = checked
    assert hand.current_high / hand.current_low == pytest.approx(10, rel=0.05)
    assert hand.passed, hand
