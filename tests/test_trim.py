import copy
import importlib.util
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from ladder_sizer import sizingfile, trimcheck
from ladder_sizer.__main__ import main
from ladder_sizer.spice import SpiceError
from ladder_sizer.trimcheck import TrimError

from conftest import ROOT, SIZING

SIZING_P = ROOT / "sizing" / "cdn6_p.toml"
CASES = ROOT / "tests" / "cases"
COMMAND = "python -m ladder_sizer trim --bisect test"

# The centred DNL(32) of the table trim, simulated, is held to 0.05 LSB. At the 0.49 LSB/um that
# cell 5 of cdn6_n shows in ngspice this is 0.10 um, so the bisected width must lie that close.
CENTRE_BAND_LSB = 0.05
WIDTH_BAND_UM = 0.10
# one step of 0.01 um at cell 5's sensitivity, with room to spare
STEP_BAND_LSB = 0.006
# The model's lines come from the bias generator's table solution, which lies within 1.2 mV of
# ngspice, and its nodes follow them.
NODE_BAND_V = 2e-3


def ideal_currents(index, step=0.0, lsb=10e-6 / 64):
    """I_OUT at the four codes of DNL(2^index), with the step into 2^index off by step LSB."""
    zero, below, above, full = trimcheck.codes(index)
    return [lsb * (1 + zero), lsb * (1 + below), lsb * (1 + above + step), lsb * (1 + full + step)]


# figures

@pytest.mark.parametrize("index, codes", [(5, (0, 31, 32, 63)), (2, (0, 3, 4, 63))])
def test_codes_of_a_carry(index, codes):
    assert trimcheck.codes(index) == codes


@pytest.mark.parametrize("index", [5, 4, 3, 2])
def test_ideal_divider_has_no_dnl(index):
    assert trimcheck.carry_dnl(ideal_currents(index)) == pytest.approx(0.0, abs=1e-12)


def test_step_error_shows_as_dnl():
    # the LSB takes its share of the error over the 63 steps from code 0 to 63
    dnl = trimcheck.carry_dnl(ideal_currents(5, 0.1))
    assert dnl == pytest.approx((1.1 * 63 / 63.1) - 1, rel=1e-9)


@pytest.mark.parametrize("currents, ends", [([0.0] * 4, "0.0000 uA) to code 63 (0.0000"),
                                             ([1e-6, 0.5e-6, 0.6e-6, 0.9e-6], "1.0000 uA) to code 63 (0.9000")])
def test_dnl_without_an_lsb_fails(currents, ends):
    message = f"I_OUT does not rise from code 0 ({ends} uA), so there is no LSB"
    with pytest.raises(TrimError, match=re.escape(message)):
        trimcheck.carry_dnl(currents)


def test_centre_of_the_spread():
    assert trimcheck.centre([-0.05, -0.007, 0.052]) == pytest.approx(0.001)
    assert trimcheck.centre([0.02]) == pytest.approx(0.02)


def test_widths_and_steps():
    assert trimcheck.steps_of(6.76) == 676
    assert trimcheck.width_of(676) == 6.76
    assert trimcheck.width_of(trimcheck.steps_of(4.7)) == 4.7


def test_node_and_line_names():
    assert trimcheck.NODE_NAMES == ("s5", "s4", "s3", "s2", "s1", "s0", "sc")
    assert trimcheck.columns() == ("i(vout)", "i(vdump)", "v(iin)", "v(xdut.s4)", "v(xdut.s3)", "v(xdut.s2)",
                                   "v(xdut.s1)", "v(xdut.s0)", "v(xdut.sc)", "v(xdut.vb5)", "v(xdut.vb4)",
                                   "v(xdut.vb3)", "v(xdut.vb2)", "v(xdut.vb1)", "v(xdut.vb0)", "v(xdut.vbc)")


def test_halved_nodes_fall_outside_the_band():
    simulated = {"s5": 0.1007, "sc": 0.3483}
    assert max(map(abs, trimcheck.differences(simulated, simulated).values())) == 0
    halved = {name: value / 2 for name, value in simulated.items()}
    assert min(map(abs, trimcheck.differences(halved, simulated).values())) > NODE_BAND_V
    with pytest.raises(TrimError, match="the simulation gives no s4"):
        trimcheck.differences({"s4": 0.15}, simulated)


# search

def linear(zero, slope=0.0049):
    return lambda steps: slope * (steps - zero)


def kinked(zero, left, right, sign=1.0):
    """A line through zero, with one slope below it and another above."""
    return lambda steps: sign * (steps - zero) * (left if steps < zero else right)


@pytest.mark.parametrize("zero, nearest", [(678.2, 678), (678.7, 679), (650.4, 650), (703.6, 704)])
def test_search_returns_the_nearer_step(zero, nearest):
    search = trimcheck.bisect(linear(zero), 646, 706, first=676)
    assert search.steps == nearest
    assert search.value == pytest.approx(0.0049 * (nearest - zero))
    assert [steps for steps, _ in search.tried[:3]] == [646, 706, 676]
    assert search.count <= 6


@pytest.mark.parametrize("zero, nearest", [(678.2, 678), (678.7, 679), (650.4, 650), (703.6, 704)])
def test_falling_curve_gives_the_same_step(zero, nearest):
    search = trimcheck.bisect(linear(zero, -0.0049), 646, 706, first=676)
    assert search.steps == nearest
    assert search.value == pytest.approx(-0.0049 * (nearest - zero))


def test_search_ends_next_to_each_other():
    search = trimcheck.bisect(linear(678.2), 646, 706, first=676)
    low, high = sorted(steps for steps, _ in search.tried[-2:])
    assert (low, high) == (678, 679)


def test_search_goes_on_past_a_bracket_two_steps_wide():
    search = trimcheck.bisect(kinked(646.4, 1.0, 0.2), 646, 706)
    assert [steps for steps, _ in search.tried] == [646, 706, 648, 647]
    assert search.steps == 647


@pytest.mark.parametrize("first", [646, 706, 640, 710])
def test_first_step_off_the_open_bracket_is_not_tried(first):
    search = trimcheck.bisect(linear(678.2), 646, 706, first=first)
    assert search.tried[2][0] != first
    assert search.steps == 678


@pytest.mark.parametrize("zero", [646, 706])
def test_zero_on_an_end(zero):
    search = trimcheck.bisect(linear(zero), 646, 706, first=676)
    assert (search.steps, search.value) == (zero, 0.0)


def test_bent_curve_is_halved_rather_than_crept_along():
    # On this kink the secant creeps in from the left one step a point, and would need some 55
    # points. Every third point is the middle of the bracket instead (677 = (648 + 706) // 2).
    search = trimcheck.bisect(kinked(700.3, 0.001, 1.0), 646, 706)
    assert [steps for steps, _ in search.tried] == [646, 706, 647, 648, 677, 678, 679, 692, 693, 694, 700, 701]
    assert search.steps == 700
    assert search.count == trimcheck.MAX_POINTS


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_creep_from_the_right_is_halved_too(sign):
    search = trimcheck.bisect(kinked(651.6, 1.0, 0.05, sign), 646, 706)
    assert [steps for steps, _ in search.tried] == [646, 706, 686, 677, 661, 660, 659, 652, 651]
    assert search.steps == 652


def test_kinked_curve_one_point_short_fails():
    with pytest.raises(TrimError, match=r"did not close on one step in 11 points; the bracket was still "
                                        r"7\.00 to 7\.06 um"):
        trimcheck.bisect(kinked(700.3, 0.001, 1.0), 646, 706, max_points=trimcheck.MAX_POINTS - 1)


def test_ends_that_do_not_bracket_fail():
    with pytest.raises(TrimError, match=r"the ends do not bracket the trim: the centred DNL is -0.3087 LSB at "
                                        r"6.46 um and -0.0147 LSB at 7.06 um"):
        trimcheck.bisect(linear(709), 646, 706, first=676)


@pytest.mark.parametrize("low, high, message", [(706, 646, "7.06 and 6.46"), (676, 676, "6.76 and 6.76")])
def test_ends_out_of_order_fail(low, high, message):
    with pytest.raises(TrimError, match=f"ends {message} um are not in order"):
        trimcheck.bisect(linear(678), low, high)


def test_search_stops_by_count():
    with pytest.raises(TrimError, match=r"did not close on one step in 4 points; the bracket was still "
                                        r"5\.50 to 7\.75 um"):
        trimcheck.bisect(lambda steps: -1.0 if steps < 700 else 1.0, 100, 1000, max_points=4)


# planted bugs in the search

def planted(name, tmp_path, monkeypatch):
    """A copy of trimcheck with the deliberate bug of tests/cases/name applied, as a module."""
    copy = tmp_path / "ladder_sizer" / "trimcheck.py"
    copy.parent.mkdir()
    shutil.copy(trimcheck.__file__, copy)
    subprocess.run(["patch", "--batch", "--forward", "--fuzz=0", "-p1", "-d", str(tmp_path), "-i", str(CASES / name)],
                   check=True, capture_output=True, text=True)
    module_name = f"ladder_sizer.planted_{copy.stem}"
    spec = importlib.util.spec_from_file_location(module_name, copy)
    module = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, module_name, module)
    spec.loader.exec_module(module)
    return module


def test_planted_step_outside_the_bracket_fails(tmp_path, monkeypatch):
    module = planted("trim_quarter_midpoint.patch", tmp_path, monkeypatch)
    with pytest.raises(module.TrimError, match=r"the bisection stepped to 3\.38 um, outside its bracket of "
                                               r"6\.48 to 7\.06 um"):
        module.bisect(kinked(700.3, 0.001, 1.0), 646, 706)


def test_planted_search_going_round_stops_by_count(tmp_path, monkeypatch):
    module = planted("trim_unguarded_midpoint.patch", tmp_path, monkeypatch)
    with pytest.raises(module.TrimError, match="did not close on one step in 12 points; the bracket was still"):
        module.bisect(kinked(700.3, 0.001, 1.0), 646, 706)


# cells and decks

@pytest.mark.parametrize("index", [1, 0, 6])
def test_cell_without_ma6_is_refused(index, tmp_path):
    sizing = sizingfile.load(SIZING)
    with pytest.raises(TrimError, match=f"cell {index} has no MA6 to trim; the trimmed cells are 5, 4, 3, 2"):
        trimcheck.bisect_cell(sizing, index, 5.0, tmp_path / "build", COMMAND)
    with pytest.raises(TrimError, match=f"cell {index} has no MA6"):
        trimcheck.simulate(sizing, index, 5.0, tmp_path / "build", COMMAND)
    assert not (tmp_path / "build").exists()


def test_trimmed_cells_are_those_with_ma6():
    sizing = sizingfile.load(SIZING)
    assert trimcheck.trimmed_cells(sizing) == [5, 4, 3, 2]
    for index in (1, 0):
        sizing[f"cell{index}"]["upper_finger_um"] = 5.0
    del sizing["cell3"]["upper_finger_um"]
    assert trimcheck.trimmed_cells(sizing) == [5, 4, 2, 1, 0]


def test_command_refuses_a_cell_without_ma6(capsys):
    assert main(["trim", str(SIZING), "--cell", "5", "--cell", "1"]) == 2
    assert capsys.readouterr().err == "ladder_sizer: error: cell 1 has no MA6 to trim; the trimmed cells are " \
                                      "5, 4, 3, 2\n"


def test_trial_width_reaches_only_its_own_cell():
    sizing = sizingfile.load(SIZING)
    before = copy.deepcopy(sizing)
    text = trimcheck.dut(sizing, 5, 7.0, COMMAND)
    assert sizing == before
    assert text.splitlines()[0] == f"* cdn6_n with MA6 and MA7 of cell 5 at fingers of 7.00 um, for `{COMMAND}`"
    cell5 = text.split(".subckt cdn6_n_cell5 ", 1)[1].split(".ends", 1)[0]
    assert "XMA6 DA1D VB3 DA1C VSS sg13_lv_nmos w=140u l=7u ng=20" in cell5
    assert "XMA7 DA2D VB3 DA2C VSS sg13_lv_nmos w=140u l=7u ng=20" in cell5
    cell4 = text.split(".subckt cdn6_n_cell4 ", 1)[1].split(".ends", 1)[0]
    assert "w=60.24u l=7u ng=8" in cell4
    assert ".subckt cdn6_n IIN OUT DUMP IREF D5 D4 D3 D2 D1 D0 VDD VSS" in text


@pytest.mark.parametrize("path, sources, terminal", [
    (SIZING, ["IIN iin 0 1.000000e-05", "IREF iref 0 1.000000e-06"], "0.75"),
    (SIZING_P, ["IIN 0 iin 1.000000e-05", "IREF 0 iref 1.000000e-06"], "0.45")])
def test_deck_holds_the_terminals(path, sources, terminal):
    sizing = sizingfile.load(path)
    name = sizing["design"]["name"]
    corner = trimcheck.trim_corners(sizing)[2]
    lines = trimcheck.deck(sizing, 5, 6.76, corner, COMMAND).splitlines()
    assert lines[0] == f"{name} trim of cell 5, MA6 and MA7 fingers of 6.76 um, at tt_85, generated by " \
                       f"`{COMMAND}`; do not edit"
    assert lines[1].endswith("cornerMOSlv.lib mos_tt")
    assert ".temp 85.0" in lines
    assert "set num_threads=1" in lines
    for source in sources:
        assert source in lines
    assert f"VOUT out 0 {terminal}" in lines
    assert f"VDUMP dump 0 {terminal}" in lines
    assert f"XDUT iin out dump iref d5 d4 d3 d2 d1 d0 vdd 0 {name}" in lines


def test_deck_sets_each_code_before_its_op():
    sizing = sizingfile.load(SIZING)
    lines = trimcheck.deck(sizing, 2, 4.7, trimcheck.trim_corners(sizing)[1], COMMAND).splitlines()
    blocks = "\n".join(lines).split("* code ")[1:]
    assert [block.split("\n", 1)[0] for block in blocks] == ["0", "3", "4", "63"]
    for block, code in zip(blocks, (0, 3, 4, 63)):
        for bit in range(6):
            level = "1.2" if code >> bit & 1 else "0"
            assert f"alter vd{bit} dc = {level}" in block
        assert block.count("alter vd") == 6
        assert block.index("op\n") < block.index(f"wrdata code{code}.dat i(vout)")


def operating_points(index, volts):
    """Results of one corner's run: an ideal divider, every node and line at volts."""
    def table(code):
        # NMOS output current flows out of the OUT source
        values = {column: np.array([volts]) for column in trimcheck.columns()}
        values["i(vout)"] = np.array([-10e-6 / 64 * (1 + code)])
        return values
    return {f"code{code}.dat": table(code) for code in trimcheck.codes(index)}


@pytest.mark.parametrize("jobs, used", [(None, 3), (2, 2), (8, 3)])
def test_one_width_runs_its_three_corners(jobs, used, monkeypatch, tmp_path):
    calls = []

    def execute_all(runs, kit_name, jobs):
        calls.append(([run.name for run in runs], kit_name, jobs))
        return {run.name: operating_points(5, 0.3) for run in runs}

    monkeypatch.setattr(trimcheck, "execute_all", execute_all)
    options = {} if jobs is None else {"jobs": jobs}
    point = trimcheck.simulate(sizingfile.load(SIZING), 5, 6.76, tmp_path, COMMAND, **options)
    assert calls == [([f"cdn6_n_cell5_6v76um_tt_{temp}" for temp in (0, 27, 85)], "ihp-sg13g2", used)]
    assert point.finger_um == 6.76


def test_results_are_read_as_single_operating_points():
    sizing = sizingfile.load(SIZING)
    runs = trimcheck.point_runs(sizing, 5, 676, "build", COMMAND)

    results = {run.name: operating_points(5, volts) for run, volts in zip(runs, (0.2, 0.3, 0.4))}
    point = trimcheck.read_point(sizing, 5, 676, runs, results)
    assert point.finger_um == 6.76
    assert point.dnl == pytest.approx({"tt_0": 0.0, "tt_27": 0.0, "tt_85": 0.0}, abs=1e-12)
    # nodes from the tt 27 C run alone
    assert point.nodes["s5"] == point.lines["c"] == 0.3

    results[runs[1].name]["code31.dat"]["i(vout)"] = np.array([1e-6, 2e-6])
    with pytest.raises(TrimError, match=r"tt_27: i\(vout\) holds 2 values, an operating point has one"):
        trimcheck.read_point(sizing, 5, 676, runs, results)


# the search on a stand-in for ngspice

def stand_in(calls, zero_um, slope=0.49):
    """simulate() stand-in: centred DNL rising through zero at zero_um, spread 0.02 LSB over the corners."""
    def simulate(sizing, index, finger_um, build, command, jobs):
        calls.append((index, finger_um, jobs))
        centre = slope * (finger_um - zero_um)
        return trimcheck.Point(finger_um, {"tt_0": centre - 0.01, "tt_27": centre + 0.004, "tt_85": centre + 0.01})
    return simulate


@pytest.mark.parametrize("guess, zero, ends", [(6.76, 6.803, (6.46, 7.06)), (0.6, 0.7, (0.5, 0.9)),
                                                (9.9, 9.62, (9.6, 10.0))])
def test_cell_search_spans_the_guess_within_the_trim_range(guess, zero, ends, monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(trimcheck, "simulate", stand_in(calls, zero))
    bisection = trimcheck.bisect_cell(sizingfile.load(SIZING), 5, guess, tmp_path, COMMAND, jobs=2)
    assert [finger for _, finger, _ in calls[:3]] == [*ends, guess]
    assert {(index, jobs) for index, _, jobs in calls} == {(5, 2)}
    assert bisection.finger_um == round(zero, 2)
    assert bisection.guess_um == guess
    assert sorted(bisection.points) == sorted(finger for _, finger, _ in calls)


def test_cell_search_summary(monkeypatch, tmp_path):
    monkeypatch.setattr(trimcheck, "simulate", stand_in([], 6.803))
    sizing = sizingfile.load(SIZING)
    bisection = trimcheck.bisect_cell(sizing, 5, 6.76, tmp_path, COMMAND)
    assert trimcheck.bisection_summary(sizing, bisection).splitlines() == [
        f"cell 5: upper_finger_um = 6.80 in ngspice (sizing file 6.76), {bisection.search.count} points, "
        "0.490 LSB/um",
        "  at 6.80 um: DNL(32) -0.0115, +0.0025, +0.0085 LSB at tt_0, tt_27, tt_85, centre -0.0015",
        "  at 6.76 um: DNL(32) -0.0311, -0.0171, -0.0111 LSB at tt_0, tt_27, tt_85, centre -0.0211"]


def test_sensitivity_from_the_outermost_points():
    points = {width: trimcheck.Point(width, {"tt_27": value}) for width, value in
              [(6.76, 0.01), (7.06, 0.2), (6.46, -0.1), (6.8, 0.03)]}
    assert trimcheck.sensitivity(points) == pytest.approx(0.3 / 0.6)
    assert trimcheck.sensitivity(dict(reversed(points.items()))) == pytest.approx(0.5)
    two = {width: points[width] for width in (6.76, 6.8)}
    assert trimcheck.sensitivity(two) == pytest.approx(0.02 / 0.04)
    with pytest.raises(TrimError, match="one point gives no sensitivity"):
        trimcheck.sensitivity({6.76: points[6.76]})


def test_table_summary():
    sizing = sizingfile.load(SIZING)
    result = trimcheck.TableTrim({5: 6.77, 2: 4.7}, {5: 20, 2: 4},
                                 {5: {"tt_0": -0.012, "tt_27": 0.002, "tt_85": 0.01},
                                  2: {"tt_0": 0.001, "tt_27": 0.0, "tt_85": -0.001}}, {}, {})
    assert trimcheck.table_summary(sizing, result, [5, 2]).splitlines() == [
        "cell 5: MA6 20 x 6.77 um on the tables (sizing file 20 x 6.76); DNL(32) -0.0120, +0.0020, +0.0100 LSB "
        "at tt_0, tt_27, tt_85, centre -0.0010",
        "cell 2: MA6 4 x 4.70 um on the tables (sizing file 4 x 4.70); DNL(4) +0.0010, +0.0000, -0.0010 LSB "
        "at tt_0, tt_27, tt_85, centre +0.0000"]


# against the tables and ngspice

@pytest.fixture(scope="module")
def table_trim(device_tables):
    return trimcheck.table_trim(sizingfile.load(SIZING), device_tables)


@pytest.fixture(scope="module")
def bisection(tmp_path_factory):
    sizing = sizingfile.load(SIZING)
    return trimcheck.bisect_cell(sizing, 5, sizing["cell5"]["upper_finger_um"],
                                 tmp_path_factory.mktemp("bisect"), COMMAND, jobs=2)


@pytest.mark.ngspice
def test_committed_trims_come_from_the_table_model(table_trim):
    sizing = sizingfile.load(SIZING)
    assert table_trim.cells == {index: sizing[f"cell{index}"]["upper_finger_um"] for index in (5, 4, 3, 2)}
    assert table_trim.fingers == {index: sizing[f"cell{index}"]["upper_fingers"] for index in (5, 4, 3, 2)}
    for dnl in table_trim.dnl.values():
        assert abs(trimcheck.centre(dnl.values())) < 0.005


@pytest.fixture(scope="module")
def pmos(device_tables, tmp_path_factory):
    """cdn6_p's table trim, and its cell 5 at that width in ngspice."""
    sizing = sizingfile.load(SIZING_P)
    result = trimcheck.table_trim(sizing, device_tables)
    point = trimcheck.simulate(sizing, 5, result.cells[5], tmp_path_factory.mktemp("pmos"), COMMAND, jobs=2)
    return sizing, result, point


@pytest.mark.ngspice
def test_committed_trims_of_the_pmos_twin(pmos):
    sizing, result, point = pmos
    assert result.cells == {index: sizing[f"cell{index}"]["upper_finger_um"] for index in (5, 4, 3, 2)}
    assert result.fingers == {index: sizing[f"cell{index}"]["upper_fingers"] for index in (5, 4, 3, 2)}
    assert abs(point.centre) <= CENTRE_BAND_LSB


@pytest.mark.ngspice
def test_pmos_node_voltages_of_the_model_against_ngspice(pmos):
    _, result, point = pmos
    for predicted, simulated in ((result.nodes, point.nodes), (result.lines, point.lines)):
        errors = trimcheck.differences(predicted, simulated)
        assert max(map(abs, errors.values())) <= NODE_BAND_V, errors
    # magnitudes from VDD, as the model gives them
    assert 0.09 < point.nodes["s5"] < point.nodes["s4"] < point.nodes["sc"] < 0.4


@pytest.mark.ngspice
def test_bisection_in_ngspice_checks_the_table_trim(table_trim, bisection):
    trimmed = table_trim.cells[5]
    assert bisection.guess_um == trimmed
    assert abs(bisection.points[trimmed].centre) <= CENTRE_BAND_LSB
    assert abs(bisection.finger_um - trimmed) <= WIDTH_BAND_UM, (bisection.finger_um, trimmed)
    assert abs(bisection.centre) <= STEP_BAND_LSB
    assert bisection.search.count <= trimcheck.MAX_POINTS
    assert 0.3 < trimcheck.sensitivity(bisection.points) < 0.7

    # the result is the nearer end of a bracket one step wide
    neighbours = [width for width in bisection.points if abs(width - bisection.finger_um) == pytest.approx(0.01)]
    assert any((bisection.points[width].centre > 0) != (bisection.centre > 0) for width in neighbours)
    assert all(abs(bisection.points[width].centre) >= abs(bisection.centre) for width in neighbours)


@pytest.mark.ngspice
def test_node_voltages_of_the_model_against_ngspice(table_trim, bisection):
    point = bisection.points[table_trim.cells[5]]
    for predicted, simulated in ((table_trim.nodes, point.nodes), (table_trim.lines, point.lines)):
        errors = trimcheck.differences(predicted, simulated)
        assert max(map(abs, errors.values())) <= NODE_BAND_V, errors
    assert list(point.nodes) == ["s5", "s4", "s3", "s2", "s1", "s0", "sc"]
    assert 0.09 < point.nodes["s5"] < point.nodes["s4"] < point.nodes["sc"] < 0.4


# failures in ngspice

@pytest.mark.ngspice
def test_ngspice_bisection_that_does_not_bracket_fails(tmp_path):
    sizing = sizingfile.load(SIZING)
    with pytest.raises(TrimError, match=r"the ends do not bracket the trim: the centred DNL is -0\.\d+ LSB at "
                                        r"5.90 um and -0\.\d+ LSB at 6.10 um"):
        trimcheck.bisect_cell(sizing, 5, 6.0, tmp_path, COMMAND, span_um=0.1, jobs=2)


@pytest.mark.ngspice
def test_ngspice_error_fails(tmp_path, monkeypatch):
    real = trimcheck.dut
    monkeypatch.setattr(trimcheck, "dut", lambda *args: real(*args).replace("sg13_lv_nmos w=160u", "nomodel w=160u"))
    with pytest.raises(SpiceError, match=r"3 of 3 runs failed:\n  run cdn6_n_cell5_6v76um_tt_0: ngspice"):
        trimcheck.simulate(sizingfile.load(SIZING), 5, 6.76, tmp_path, COMMAND, jobs=2)


@pytest.mark.ngspice
@pytest.mark.parametrize("change, message", [
    (lambda deck: deck.replace("wrdata code63.dat", "* wrdata code63.dat"), "result code63.dat was not written"),
    (lambda deck: deck.replace("wrdata code31.dat i(vout)", "wrdata code31.dat"), r"code31.dat lacks i\(vout\)")])
def test_missing_or_garbled_result_fails(tmp_path, monkeypatch, change, message):
    real = trimcheck.deck
    monkeypatch.setattr(trimcheck, "deck", lambda *args: change(real(*args)))
    with pytest.raises(SpiceError, match=message):
        trimcheck.simulate(sizingfile.load(SIZING), 5, 6.76, tmp_path, COMMAND, jobs=2)
