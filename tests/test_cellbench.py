import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ladder_sizer import cellbench, sizingfile
from ladder_sizer.benches import cell5
from ladder_sizer.cellbench import BenchError, CornerSplit, HandCheck, SecondCheck
from ladder_sizer.limits import Corner, load_corners
from ladder_sizer.render import um
from ladder_sizer.sizingfile import SizingError
from ladder_sizer.spice import SpiceError
from ladder_sizer.tables import thermal_voltage

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing" / "cdn6_n.toml"
LIMITS = ROOT / "signoff" / "cdn6_n.limits.toml"
SCHEMATIC = ROOT / "cells" / "cdn6_n_cell5.spice"

TT_27 = Corner("tt_27", "tt", 1.2, 27.0)
IIN = 10e-6
OUT_AXIS = cell5.sweep_axis(0.5, 1.0)
DUMP_AXIS = cell5.sweep_axis(0.5, 1.2)


def write(path, text):
    path.write_text(text)
    return path


def side_currents(r, leak, iin=IIN):
    """Selected, always-on and leakage currents of a cell whose split error is r."""
    always_on = (iin - leak) / (2 + r)
    return always_on * (1 + r), always_on, leak


def grid_split(r1=0.0, r2=0.0, leak_dump=0.0, leak_out=0.0, corner=TT_27, bits=6):
    """A synthetic corner; each argument is a number or an [OUT, DUMP] array."""
    shape = (OUT_AXIS.size, DUMP_AXIS.size)
    r1, r2, leak_dump, leak_out = (np.broadcast_to(np.asarray(value, dtype=float), shape)
                                   for value in (r1, r2, leak_dump, leak_out))
    out, s4, dump = side_currents(r1, leak_dump)
    high = {"out": out, "dump": dump, "s4": s4}
    dump, s4, out = side_currents(r2, leak_out)
    low = {"out": out, "dump": dump, "s4": s4}
    return CornerSplit(corner, OUT_AXIS, DUMP_AXIS, high, low, IIN, bits)


def r1_for_weight(weight):
    """r1 that gives this code-32 weight with r2 and the leakage at zero: w = 31 r1 / (2 + r1)."""
    return 2 * weight / (31 - weight)


def nested_table(out_axis, dump_axis):
    """A sweep table in ngspice's order, OUT inner and DUMP outer, with currents that name their point."""
    dump, out = np.meshgrid(dump_axis, out_axis, indexing="ij")
    out, dump = out.ravel(), dump.ravel()
    return {"v(out)": out, "v(dump)": dump, "i(vout)": -(out + 10 * dump),
            "i(vdump)": -(2 * out + 20 * dump), "i(vs4)": -(3 * out + 30 * dump)}


def test_grid_is_indexed_out_then_dump():
    currents = cell5.grid_currents("tt_27", nested_table(OUT_AXIS, DUMP_AXIS), OUT_AXIS, DUMP_AXIS)
    assert currents["out"].shape == (11, 15)
    assert currents["out"][2, 3] == pytest.approx(OUT_AXIS[2] + 10 * DUMP_AXIS[3])
    assert currents["s4"][10, 14] == pytest.approx(3 * 1.0 + 30 * 1.2)


def test_grid_with_sweeps_swapped_fails():
    table = nested_table(DUMP_AXIS[:11], OUT_AXIS.tolist() + [1.05, 1.1, 1.15, 1.2])
    table["v(out)"], table["v(dump)"] = table["v(dump)"], table["v(out)"]
    with pytest.raises(BenchError, match="not the expected OUT and DUMP grid"):
        cell5.grid_currents("tt_27", table, OUT_AXIS, DUMP_AXIS)


@pytest.mark.parametrize("column", ["v(out)", "v(dump)"])
@pytest.mark.parametrize("offset", [2e-6, -2e-6])
def test_grid_point_just_off_fails(column, offset):
    table = nested_table(OUT_AXIS, DUMP_AXIS)
    table[column] = table[column].copy()
    table[column][17] += offset
    with pytest.raises(BenchError, match="not the expected OUT and DUMP grid"):
        cell5.grid_currents("tt_27", table, OUT_AXIS, DUMP_AXIS)


def test_grid_point_within_tolerance_passes():
    table = nested_table(OUT_AXIS, DUMP_AXIS)
    table["v(out)"] = table["v(out)"] + 0.5e-6
    cell5.grid_currents("tt_27", table, OUT_AXIS, DUMP_AXIS)


def test_short_grid_fails():
    table = {name: values[:-1] for name, values in nested_table(OUT_AXIS, DUMP_AXIS).items()}
    with pytest.raises(BenchError, match="has 164 points, not the 11 x 15 expected"):
        cell5.grid_currents("tt_27", table, OUT_AXIS, DUMP_AXIS)


# split errors and their guards

def test_bench_current_far_from_half_fails():
    with pytest.raises(BenchError, match="not near I_IN/2"):
        cellbench.ratio("tt_27", np.array([-5e-6]), np.array([-1e-9]), IIN)


@pytest.mark.parametrize("share", [0.7501, 0.2499])
@pytest.mark.parametrize("sign", [1, -1])
def test_selected_current_just_past_its_bounds_fails(share, sign):
    with pytest.raises(BenchError, match="the selected output current is not near I_IN/2"):
        cellbench.ratio("tt_27", np.array([sign * share * IIN]), np.array([sign * 0.5 * IIN]), IIN)


@pytest.mark.parametrize("share", [0.7501, 0.2499])
@pytest.mark.parametrize("sign", [1, -1])
def test_always_on_current_just_past_its_bounds_fails(share, sign):
    with pytest.raises(BenchError, match="the S4 current is not near I_IN/2"):
        cellbench.ratio("tt_27", np.array([sign * 0.5 * IIN]), np.array([sign * share * IIN]), IIN)


@pytest.mark.parametrize("share", [0.7499, 0.2501])
def test_currents_just_inside_their_bounds_pass(share):
    assert cellbench.ratio("tt_27", np.array([share * IIN]), np.array([share * IIN]), IIN)[0] == 0.0


def test_one_current_past_its_bound_in_a_sweep_fails():
    selected = np.full(5, 0.5 * IIN)
    selected[3] = 0.76 * IIN
    with pytest.raises(BenchError, match="selected output"):
        cellbench.ratio("tt_27", selected, np.full(5, 0.5 * IIN), IIN)
    selected[3] = 0.24 * IIN
    with pytest.raises(BenchError, match="selected output"):
        cellbench.ratio("tt_27", selected, np.full(5, 0.5 * IIN), IIN)


@pytest.mark.parametrize("share", [0.25, 0.75])
@pytest.mark.parametrize("sign", [1, -1])
def test_bounds_of_the_currents_are_inclusive_and_either_sign(share, sign):
    current = np.array([sign * share * IIN])
    assert cellbench.ratio("tt_27", current, current, IIN)[0] == 0.0


def test_split_errors_follow_their_own_sides():
    split = grid_split(r1=0.003, r2=-0.001)
    assert split.r1_at(0.75) == pytest.approx(0.003)
    assert split.r2_at(0.75) == pytest.approx(-0.001)
    assert split.split == pytest.approx(16 * 0.002)


@pytest.mark.parametrize("offset", [1.5e-6, -1.5e-6])
def test_point_just_off_the_grid_fails(offset):
    volts = np.array([0.5, 0.75 + offset, 1.0])
    with pytest.raises(BenchError, match="the sweep has no point at 0.75 V"):
        cellbench.point_index("tt_27", volts, 0.75)


def test_point_within_the_grid_tolerance_is_found():
    volts = np.array([0.5, 0.75 + 0.5e-6, 1.0])
    assert cellbench.point_index("tt_27", volts, 0.75) == 1


# weight, leakage and aim

@pytest.mark.parametrize("weight, met", [(0.1001, False), (-0.1001, False), (0.0999, True), (-0.0999, True)])
def test_aim_at_both_limits(weight, met):
    assert cellbench.meets_aim(weight) is met
    split = grid_split(r1=r1_for_weight(weight))
    assert split.weight == pytest.approx(weight, abs=1e-9)
    assert split.met is met
    assert cellbench.misses([split]) == ([] if met else [split])


def test_aim_holds_its_own_limit():
    assert cellbench.meets_aim(cellbench.AIM_LSB) and cellbench.meets_aim(-cellbench.AIM_LSB)


def test_leakage_pulls_the_step_down():
    clean = grid_split(r1=0.001, r2=0.001)
    leaky = grid_split(r1=0.001, r2=0.001, leak_dump=20e-9, leak_out=10e-9)
    assert leaky.split == pytest.approx(clean.split)
    assert leaky.leak_dump == pytest.approx(20e-9) and leaky.leak_out == pytest.approx(10e-9)
    assert leaky.weight - clean.weight == pytest.approx(cellbench.leakage_lsb(leaky), rel=0.02)
    assert cellbench.leakage_lsb(leaky) == pytest.approx(-(20 * 33 / 64 + 10 / 2) / 156.25)


def test_five_bit_cell():
    # LSB = I_IN/32, the carry from code 15 to 16, and cell 4 passes 1/16 of S4
    clean = grid_split(bits=5)
    assert clean.lsb_current == pytest.approx(IIN / 32)
    assert clean.weight == pytest.approx(0.0, abs=1e-12)
    leaky = grid_split(leak_dump=31.25e-9, bits=5)
    assert leaky.weight == pytest.approx(-0.1 * (0.5 + 1 / 32), rel=0.01)
    assert cellbench.leakage_lsb(leaky) == pytest.approx(-0.1 * (0.5 + 1 / 32))


def test_each_leakage_counts_on_its_own():
    base = grid_split().weight
    assert grid_split(leak_dump=15.625e-9).weight - base == pytest.approx(-0.1 * 33 / 64, rel=0.01)
    assert grid_split(leak_out=15.625e-9).weight - base == pytest.approx(-0.05, rel=0.01)


def test_worst_corner_in_both_orders():
    small = grid_split(r1=0.001, corner=Corner("ff_0", "ff", 1.2, 0.0))
    large = grid_split(r1=-0.002, corner=Corner("ss_85", "ss", 1.2, 85.0))
    assert cellbench.worst([small, large]) is large
    assert cellbench.worst([large, small]) is large


@pytest.mark.parametrize("dump, out", [(20e-9, 2e-9), (2e-9, 20e-9)])
def test_leakiest_corner_in_both_orders(dump, out):
    cool = grid_split(leak_dump=5e-9, leak_out=5e-9, corner=TT_27)
    hot = grid_split(leak_dump=dump, leak_out=out, corner=Corner("ff_85", "ff", 1.2, 85.0))
    assert cellbench.leakiest([cool, hot]) is hot
    assert cellbench.leakiest([hot, cool]) is hot


def test_widest_spread_in_both_orders():
    narrow = SimpleNamespace(out_change_lsb=0.0097, corner=TT_27)
    wide = SimpleNamespace(out_change_lsb=0.0107, corner=Corner("ff_85", "ff", 1.2, 85.0))
    assert cellbench.widest_spread([narrow, wide]) is wide
    assert cellbench.widest_spread([wide, narrow]) is wide
    with pytest.raises(cellbench.BenchError, match="no corner was simulated"):
        cellbench.widest_spread([])


def test_worst_combination_in_both_orders():
    volts = np.array([0.5, 0.75, 1.0])
    weights = np.array([[-0.3, 0.0, 0.1], [0.0, 0.0, 0.0], [0.2, 0.0, 0.25]])
    assert cellbench.worst_combination(weights, volts, volts) == pytest.approx((-0.3, 0.5, 0.5))
    assert cellbench.worst_combination(-weights, volts, volts) == pytest.approx((0.3, 0.5, 0.5))
    flipped = weights[::-1, ::-1]
    assert cellbench.worst_combination(flipped, volts[::-1], volts[::-1]) == pytest.approx((-0.3, 0.5, 0.5))
    weights[2, 2] = 0.35
    assert cellbench.worst_combination(weights, volts, volts) == pytest.approx((0.35, 1.0, 1.0))


def test_window_leaves_dump_above_one_volt_out():
    r2 = np.zeros((OUT_AXIS.size, DUMP_AXIS.size))
    r2[:, DUMP_AXIS > 1.0 + 1e-9] = 0.01
    r2[0, 0] = -0.002
    split = grid_split(r2=r2)
    weight, out, dump = split.worst_window
    assert (out, dump) == pytest.approx((0.5, 0.5))
    assert weight == pytest.approx(grid_split(r2=-0.002).weight)
    at_vdd, out, dump = split.worst_dump_at_vdd
    assert dump == pytest.approx(1.2)
    assert at_vdd == pytest.approx(grid_split(r2=0.01).weight)


def test_out_spread_in_lsb():
    r1 = np.zeros((OUT_AXIS.size, DUMP_AXIS.size))
    r1[:, :] = np.linspace(-0.002, 0.002, OUT_AXIS.size)[:, None]
    split = grid_split(r1=r1)
    assert split.out_change_lsb == pytest.approx(16 * 0.004, rel=0.01)


def test_weights_follow_the_bit_count():
    # five bits: LSB = I_IN/32, the major carry at code 16, and the split weighs 2^5/4
    assert cellbench.split_lsb(0.001, 0.002, 5) == pytest.approx(8 * 0.003)
    lsb = IIN / 32
    assert cellbench.step_weight(0.5 * IIN, 0.5 * IIN + 1.1 * lsb, IIN, 5) == pytest.approx(0.1)
    assert cellbench.step_weight(0.5 * IIN, 0.5 * IIN + 1.1 * IIN / 128, IIN, 7) == pytest.approx(0.1)


def test_level_sums():
    levels = tomllib.loads(SIZING.read_text())["levels"]
    assert cell5.level_sums(levels) == pytest.approx([4.0, 6.0, 7.75, 9.25, 10.5, 11.5, 12.5])


@pytest.mark.parametrize("difference, agrees", [(0.00099, True), (-0.00099, True),
                                                (0.00101, False), (-0.00101, False)])
def test_second_simulation_band(difference, agrees):
    assert SecondCheck("ff_85", -0.035, -0.035 + difference).agrees is agrees


# bench devices

def test_bias_lines_copy_each_cells_pair():
    sizing = tomllib.loads(SIZING.read_text())
    ut = thermal_voltage(27.0)
    lines = cell5.bias_lines(sizing, ut)
    assert [line["name"] for line in lines] == ["5", "4", "3", "2", "1", "0", "c"]
    for line, cell_index, level in zip(lines, (5, 4, 3, 2, 1, 0, 0), (4, 6, 7.75, 9.25, 10.5, 11.5, 12.5)):
        cell = sizing[f"cell{cell_index}"]
        # cell k carries I_IN / 2^(5 - k), half of it in each pair device
        assert line["current"] == pytest.approx(IIN / 2 ** (6 - cell_index))
        assert line["device"] == cell5.replica(cell["finger_um"], cell["fingers"], cell["l_um"])
        assert line["level"] == pytest.approx(level * ut)


@pytest.mark.parametrize("width, fingers", [(5.0, 1), (10.0, 1), (10.01, 2), (62.15, 7), (80.0, 8)])
def test_side_device_fingers(width, fingers):
    assert cell5.side_device(width, 7.0)["fingers"] == fingers


def test_upper_stack_devices():
    sizing = tomllib.loads(SIZING.read_text())
    sizing["cell0"]["finger_um"], sizing["cell0"]["fingers"] = 2.5, 2
    stack = {level["cell"]: level for level in cell5.upper_stack(sizing)}
    assert list(stack) == ["4", "3", "2", "1", "0"]
    assert stack["4"]["pair"] == {"w": "160u", "l": "7u", "ng": 16}
    assert stack["4"]["side"]["w"] == um(2 * 40 * (1 - np.exp(-1.5)))
    assert (stack["4"]["drain"], stack["4"]["side_gate"]) == ("n3", "3")
    assert stack["0"]["pair"] == {"w": "10u", "l": "7u", "ng": 4}
    assert stack["0"]["side"]["w"] == "10u"
    assert (stack["0"]["drain"], stack["0"]["side_gate"]) == ("nc", "c")


# hand calculation guards

OP_TABLE = {"v(xdut.da1)": [0.1062], "v(xdut.da2)": [0.1059], "v(s4)": [0.1060],
            "i(vout)": [-5.01e-6], "i(vdump)": [-4.99e-6], "i(vs4)": [-5.0e-6],
            "gds_ma1": [44e-6], "ids_ma1": [5.01e-6], "gds_ma2": [45e-6], "ids_ma2": [4.99e-6],
            "gds_ma3": [44.5e-6], "ids_ma3": [5.0e-6]}


@pytest.mark.parametrize("side", [1, 2])
def test_hand_check_reads_its_own_side(side):
    table = {name: np.array(values) for name, values in OP_TABLE.items()}
    hand = cellbench.hand_check_from("op", side, 7.76, table, IIN)
    assert hand.offset_v == pytest.approx(0.2e-3 if side == 1 else -0.1e-3)
    assert hand.r_sim == pytest.approx(0.002 if side == 1 else -0.002)
    assert hand.gds_on == (44e-6 if side == 1 else 45e-6)


@pytest.mark.parametrize("quantity", ["gds_ma1", "ids_ma1", "gds_ma3", "ids_ma3"])
@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_hand_check_refuses_an_unusable_operating_point(quantity, value):
    table = {name: np.array(values) for name, values in OP_TABLE.items()}
    table[quantity] = np.array([value])
    with pytest.raises(BenchError, match="cannot use"):
        cellbench.hand_check_from("op", 1, 7.76, table, IIN)


def test_hand_check_refuses_a_zero_split():
    table = {name: np.array(values) for name, values in OP_TABLE.items()}
    table["i(vout)"] = table["i(vs4)"]
    with pytest.raises(BenchError, match="exactly zero"):
        cellbench.hand_check_from("op", 1, 7.76, table, IIN)


def test_hand_points():
    sizing = tomllib.loads(SIZING.read_text())
    # MA6 untrimmed: 4 x 40 um over 20 fingers; first guess times 1 - exp(-1.5)
    assert cellbench.untrimmed_finger(sizing) == pytest.approx(8.0)
    assert cellbench.first_guess(sizing) == pytest.approx(8.0 * (1 - np.exp(-1.5)))
    assert cellbench.hand_points(sizing) == [
        ("handcalc_ma1_untrimmed", 1, 8.0), ("handcalc_ma1_first_guess", 1, 6.21),
        ("handcalc_ma2_untrimmed", 2, 8.0), ("handcalc_ma2_first_guess", 2, 6.21)]


def test_hand_difference_sign():
    assert HandCheck.difference(1.1e-3, 1.0e-3) == pytest.approx(0.1)
    assert HandCheck.difference(-0.9e-3, -1.0e-3) == pytest.approx(-0.1)


@pytest.mark.parametrize("hand, within", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_hand_band(hand, within):
    assert HandCheck.within_band(hand * -0.002, -0.002) is within


# inputs

CORNER = 'name = "tt_27"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'


def test_limits_for_another_kit_fail(pdk_root, tmp_path):
    limits = write(tmp_path / "limits.toml", 'kit = "nokit"\n[[corner]]\n' + CORNER)
    with pytest.raises(BenchError, match="is for kit 'nokit', the sizing file for 'ihp-sg13g2'"):
        cellbench.cellbench(SIZING, SCHEMATIC, limits, tmp_path / "build")
    assert not (tmp_path / "build").exists()


def test_missing_netlist_fails_clearly(pdk_root, tmp_path):
    missing = tmp_path / "cdn6_n_cell5.spice"
    with pytest.raises(BenchError, match=f"netlist {missing} does not exist"):
        cellbench.cellbench(SIZING, missing, LIMITS, tmp_path / "build")


def test_missing_extracted_netlist_names_extraction(pdk_root, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(BenchError, match=r"build/extracted/cdn6_n_cell5.spice does not exist; "
                                         r"extract the layout first \(signoff extract "
                                         r"signoff/cdn6_n.toml cdn6_n_cell5\)"):
        cellbench.cellbench(SIZING, limits_path=LIMITS, build=tmp_path / "build")


def test_netlist_with_other_port_order_fails(tmp_path):
    text = SCHEMATIC.read_text().replace("IIN S4 OUT DUMP", "IIN OUT S4 DUMP", 1)
    path = write(tmp_path / "swapped.spice", text)
    with pytest.raises(BenchError, match="has ports IIN OUT S4 DUMP"):
        cell5.check_netlist(path, "cdn6_n_cell5")


def test_netlist_kinds(tmp_path):
    body = SCHEMATIC.read_text().split("\n", 1)[1]
    extracted = write(tmp_path / "extracted.spice", "* cdn6_n_cell5, extracted by Magic\n" + body)
    assert cell5.netlist_kind(SCHEMATIC, "cdn6_n_cell5") == "schematic"
    assert cell5.netlist_kind(extracted, "cdn6_n_cell5") == "extracted"


@pytest.mark.parametrize("first", ["* cdn6_n_cell5 drawn in xschem", "* other_cell, extracted by Magic", ""])
def test_unknown_netlist_fails(pdk_root, tmp_path, first):
    body = SCHEMATIC.read_text().split("\n", 1)[1]
    path = write(tmp_path / "unknown.spice", first + "\n" + body)
    with pytest.raises(BenchError, match="comes neither from"):
        cellbench.cellbench(SIZING, path, LIMITS, tmp_path / "build", corner_names=["tt_27"])
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("value", [None, '""'])
def test_sizing_without_its_tables_fails(pdk_root, sizing_copy, tmp_path, value):
    path = sizing_copy("source", "tables", value)
    with pytest.raises(SizingError, match=r"\[source\] has no tables"):
        cellbench.cellbench(path, SCHEMATIC, LIMITS, tmp_path / "build")
    assert not (tmp_path / "build").exists()


def test_deck_follows_corner():
    sizing = tomllib.loads(SIZING.read_text())
    corner = Corner("ss_85", "ss", 1.2, 85.0)
    deck = cell5.deck_text(sizing, corner, SCHEMATIC, "sweep", "python -m ladder_sizer cellbench x")
    lines = deck.splitlines()
    assert lines[0].startswith("cdn6_n_cell5 split bench at ss_85, generated by `python -m ladder_sizer")
    assert lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert ".temp 85.0" in lines
    assert "set num_threads=1" in lines
    assert not any(line.startswith("FSHARE") for line in lines)
    ut = thermal_voltage(85.0)
    assert float(next(line for line in lines if line.startswith("VR3")).split()[-1]) == \
        pytest.approx(7.75 * ut, rel=1e-6)


def test_deck_of_unknown_mode_fails():
    sizing = tomllib.loads(SIZING.read_text())
    with pytest.raises(BenchError, match="no mode 'tran'"):
        cell5.deck_text(sizing, TT_27, SCHEMATIC, "tran", "test")


def test_code_decks_take_the_share_from_out():
    sizing = tomllib.loads(SIZING.read_text())
    below, above = cell5.code_runs(sizing, TT_27, SCHEMATIC, Path("build"), "test")
    assert (below.name, above.name) == ("tt_27_code31", "tt_27_code32")
    for run, share, d5 in ((below, "-1.000000000e+00", "VD5 d5 0 0"), (above, "-3.125000000e-02", "VD5 d5 0 1.2")):
        lines = run.deck.splitlines()
        assert f"FSHARE out 0 VS4 {share}" in lines
        assert d5 in lines
        assert "wrdata code.dat i(VOUT)" in lines


# report

def synthetic_result():
    """Two corners, the second check and four hand points, with no ngspice run."""
    splits = [grid_split(r1=0.001, corner=TT_27),
              grid_split(r1=-0.002, leak_dump=5e-9, leak_out=5e-9, corner=Corner("ff_85", "ff", 1.2, 85.0))]
    second = SecondCheck("ff_85", splits[1].weight, splits[1].weight)
    hands = [HandCheck(side, finger, offset, 44e-6, 5e-6, 44e-6, 5e-6, 44e-6 / 5e-6 * offset)
             for side in (1, 2) for finger, offset in ((8.0, 0.5e-3), (6.21, -2.7e-3))]
    return cellbench.BenchResult(splits, second, hands, "schematic")


def test_report_names_sizing_file_and_its_tables(pdk_root, sizing_copy, tmp_path):
    path = sizing_copy("source", "tables", '"nokit MOS models sha256:0123456789abcdef"')
    text = cellbench.report_text(sizingfile.load(path), path, synthetic_result(), SCHEMATIC,
                                 "python -m ladder_sizer cellbench x", tmp_path / "build")
    assert text.splitlines()[0] == ".. Generated by `python -m ladder_sizer cellbench x`; do not edit."
    assert (f"from the sizing file {path.as_posix()}, which was sized on device tables of the "
            "nokit MOS models sha256:0123456789abcdef.") in text
    assert "made on the schematic netlist" in text


# ngspice runs on the schematic, at tt 27 C and at ff 85 C

CORNERS = ["tt_27", "ff_85"]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cellbench")
    report = folder / "cell5_split.rst"
    result = cellbench.cellbench(
        SIZING, SCHEMATIC, LIMITS, folder / "build", jobs=2, report=report,
        command="python -m ladder_sizer cellbench test", corner_names=CORNERS)
    return result, report


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    """The cell at both corners as plain operating points, once with D5 high and once low."""
    folder = tmp_path_factory.mktemp("op")
    sizing = tomllib.loads(SIZING.read_text())
    _, corners = load_corners(LIMITS)
    runs = [cell5.op_run(sizing, f"{corner.name}_{a5}", folder / f"{corner.name}_{a5}",
                             sizing["cell5"]["upper_finger_um"], "test", a5=a5, corner=corner)
            for corner in corners if corner.name in CORNERS for a5 in (True, False)]
    results = cellbench.execute_all(runs, sizing["design"]["kit"], 2)
    return {name: result["op.dat"] for name, result in results.items()}


def split_of(bench, name):
    return next(split for split in bench[0].splits if split.corner.name == name)


@pytest.mark.ngspice
def test_bench_runs_every_corner_asked(bench):
    result, report = bench
    assert result.netlist_type == "schematic"
    assert [split.corner.name for split in result.splits] == CORNERS
    text = report.read_text()
    assert text.splitlines()[0] == ".. Generated by `python -m ladder_sizer cellbench test`; do not edit."
    assert "made on the schematic netlist" in text
    tables = tomllib.loads(SIZING.read_text())["source"]["tables"]
    assert f"from the sizing file {SIZING.as_posix()}, which was sized on device tables of the {tables}." in text


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss: at the whole-divider trim of MA6 (6.76 um) the code-32 "
                                       "weight on this bench is -0.45 LSB at tt_27 and -0.41 LSB at ff_85, "
                                       "past the 0.1 LSB aim, since the bench's lines and stack are not the "
                                       "divider's")
def test_corners_meet_aim(bench):
    assert all(split.met for split in bench[0].splits)


@pytest.mark.ngspice
def test_missed_corners_are_listed(bench):
    result, report = bench
    missed = [split for split in result.splits if not split.met]
    listed = ", ".join(f"{split.corner.name} ({split.weight:+.3f} LSB)" for split in missed)
    if missed:
        assert f"{len(missed)} of {len(result.splits)} corners miss the aim: {listed}." in report.read_text()
    else:
        assert "Every corner meets the aim." in report.read_text()


@pytest.mark.ngspice
def test_report_gives_leakage_at_every_corner(bench):
    result, report = bench
    lines = report.read_text().splitlines()
    for split in result.splits:
        row = next(line for line in lines if line.startswith(split.corner.name + " ")).split()
        assert float(row[4]) == pytest.approx(split.leak_dump * 1e9, abs=0.006)
        assert float(row[5]) == pytest.approx(split.leak_out * 1e9, abs=0.006)
        assert float(row[6]) == pytest.approx(split.weight, abs=0.0006)


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", CORNERS)
def test_sweep_point_equals_operating_point(bench, operating_points, corner):
    split = split_of(bench, corner)
    high, low = operating_points[f"{corner}_True"], operating_points[f"{corner}_False"]
    r1 = high["i(vout)"][0] / high["i(vs4)"][0] - 1
    r2 = low["i(vdump)"][0] / low["i(vs4)"][0] - 1
    assert split.r1_at(0.75) == pytest.approx(r1, abs=1e-6)
    assert split.r2_at(0.75) == pytest.approx(r2, abs=1e-6)
    assert split.leak_dump == pytest.approx(-high["i(vdump)"][0], rel=1e-3)
    assert split.leak_out == pytest.approx(-low["i(vout)"][0], rel=1e-3)


@pytest.mark.ngspice
def test_r1_and_r2_at_ff_85_are_alike(bench):
    # MA4 and MA5 sit below S4 on this bench with MA6 at the whole-divider trim, on both sides alike
    split = split_of(bench, "ff_85")
    assert -0.012 < split.r1_at(0.75) < -0.006
    assert split.r2_at(0.75) == pytest.approx(split.r1_at(0.75), rel=1e-4)


@pytest.mark.ngspice
def test_second_simulation_agrees(bench):
    second = bench[0].second
    assert second.corner == "ff_85"
    assert second.agrees, second
    assert second.sweep == pytest.approx(split_of(bench, "ff_85").weight)


@pytest.mark.ngspice
def test_leakage_share_matches_hand_form(bench):
    split = split_of(bench, "ff_85")
    share = split.weight - split.split
    assert share < -0.1
    assert share == pytest.approx(cellbench.leakage_lsb(split), rel=0.05)


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", CORNERS)
def test_out_spread_follows_r1(bench, corner):
    # I(OUT) is I_IN (1 + r1) / (2 + r1), so it moves 64 / (2 + r1)^2 LSB a unit of r1, 16 near r1 = 0
    split = split_of(bench, corner)
    keep = split.window(split.out_volts)
    _, nominal = split.at()
    r1 = split.r1[keep, nominal]
    assert split.out_change_lsb == pytest.approx(64 / (2 + np.mean(r1)) ** 2 * np.ptp(r1), rel=0.02)


@pytest.mark.ngspice
def test_hand_calculation_sign(bench):
    # MA6 narrower than the trim holds MA4 lower, so the drain and the split fall, and wider raises them
    trimmed = tomllib.loads(SIZING.read_text())["cell5"]["upper_finger_um"]
    hands = bench[0].hands
    assert sorted(hand.side for hand in hands) == [1, 1, 2, 2]
    for hand in hands:
        side = 1 if hand.finger_um > trimmed else -1
        assert hand.offset_v * side > 0 and hand.r_sim * side > 0, hand


@pytest.mark.ngspice
@pytest.mark.parametrize("index", range(4))
def test_hand_calculation_with_mean_gds(bench, index):
    hand = bench[0].hands[index]
    assert hand.within_band(hand.r_mean, hand.r_sim), hand


@pytest.mark.ngspice
@pytest.mark.parametrize("index", range(4))
def test_hand_calculation_from_selected_device(bench, index):
    hand = bench[0].hands[index]
    assert hand.within_band(hand.r_drain_end, hand.r_sim), hand


@pytest.mark.ngspice
def test_failed_run_is_named(tmp_path):
    broken = SCHEMATIC.read_text().replace("sg13_lv_nmos w=160u", "nomodel w=160u", 1)
    netlist = write(tmp_path / "broken.spice", broken)
    with pytest.raises(SpiceError, match=r"1 of 5 runs failed:\n  run tt_27: ngspice"):
        cellbench.cellbench(SIZING, netlist, LIMITS, tmp_path / "build", jobs=2, corner_names=["tt_27"])
