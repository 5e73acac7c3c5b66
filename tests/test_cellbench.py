import tomllib
from pathlib import Path

import numpy as np
import pytest

from ladder_sizer import cellbench
from ladder_sizer.cellbench import BenchError, Corner, CornerSplit

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing" / "cdn6_n.toml"
LIMITS = ROOT / "signoff" / "cdn6_n.limits.toml"
SCHEMATIC = ROOT / "cells" / "cdn6_n_cell5.spice"

HEADER = " v-sweep             i(vout)             i(vdump)            i(vs4)\n"
COLUMNS = ("v-sweep", "i(vout)", "i(vdump)", "i(vs4)")
TT_27 = Corner("tt_27", "tt", 1.2, 27.0)


def write(path, text):
    path.write_text(text)
    return path


def flat_split(r1, r2, corner=TT_27, iin=10e-6):
    """A corner whose split errors do not move with OUT or DUMP."""
    out_volts = np.round(np.arange(11) * 0.05 + 0.5, 6)
    dump_volts = np.round(np.arange(15) * 0.05 + 0.5, 6)
    return CornerSplit(corner, out_volts, np.full(11, r1), dump_volts, np.full(15, r2),
                       np.full(11, iin / 2), iin)


# ngspice results

def test_result_parses(tmp_path):
    path = write(tmp_path / "a5_high.dat", HEADER
                 + " 5.0e-01 -5.02e-06 -1.25e-09 -4.97e-06\n"
                 + " 5.5e-01 -5.03e-06 -1.24e-09 -4.96e-06\n")
    table = cellbench.read_table("tt_27", path, COLUMNS)
    assert table["v-sweep"].tolist() == [0.5, 0.55]
    assert table["i(vs4)"][1] == -4.96e-06


def test_missing_result_fails(tmp_path):
    with pytest.raises(BenchError, match="run tt_27: result a5_high.dat was not written"):
        cellbench.read_table("tt_27", tmp_path / "a5_high.dat", COLUMNS)


@pytest.mark.parametrize("body, message", [
    (" 5.0e-01 -5.02e-06 -1.25e-09\n", "line 2 has 3 fields"),
    (" 5.0e-01 -5.02e-06 -1.25e-09 -4.9x7e-06\n", "line 2 is not numeric"),
    (" 5.0e-01 -5.02e-06 nan -4.97e-06\n", "NaN or infinite"),
    ("", "holds no data"),
])
def test_garbled_result_fails(tmp_path, body, message):
    path = write(tmp_path / "a5_high.dat", HEADER + body)
    with pytest.raises(BenchError, match=message):
        cellbench.read_table("tt_27", path, COLUMNS)


def test_result_without_column_fails(tmp_path):
    path = write(tmp_path / "a5_high.dat", " v-sweep i(vout)\n 0.5 -5e-06\n")
    with pytest.raises(BenchError, match=r"lacks i\(vdump\), i\(vs4\)"):
        cellbench.read_table("tt_27", path, COLUMNS)


@pytest.mark.parametrize("log, message", [
    ("Error: unknown subckt: xdut\n" + cellbench.MARKER, "ngspice reported 'Error: unknown subckt"),
    ("run simulation(s) aborted\n" + cellbench.MARKER, "aborted"),
    ("No. of Data Rows : 11\n", "stopped before the end"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(BenchError, match=message):
        cellbench.check_log("tt_27", log)


def test_bench_current_far_from_half_fails():
    with pytest.raises(BenchError, match="not near I_IN/2"):
        cellbench.ratio("tt_27", np.array([-5e-6]), np.array([-1e-9]), 10e-6)


# aim and worst case

def test_weight_just_past_aim_is_a_miss():
    split = flat_split(0.1001 / 32, 0.1001 / 32)
    assert split.weight == pytest.approx(0.1001)
    assert not split.met
    assert cellbench.misses([split]) == [split]


def test_weight_just_inside_aim_is_met():
    split = flat_split(-0.0999 / 32, -0.0999 / 32)
    assert split.weight == pytest.approx(-0.0999)
    assert split.met
    assert cellbench.misses([split]) == []


def test_worst_corner_in_both_orders():
    small = flat_split(0.001, 0.001, Corner("ff_0", "ff", 1.2, 0.0))
    large = flat_split(-0.002, -0.001, Corner("ss_85", "ss", 1.2, 85.0))
    assert cellbench.worst([small, large]) is large
    assert cellbench.worst([large, small]) is large


def test_worst_combination_in_both_orders():
    volts = np.array([0.5, 0.75, 1.0])
    r1 = np.array([-0.03, 0.0, 0.02])
    r2 = np.array([-0.01, 0.0, 0.005])
    assert cellbench.worst_combination(volts, r1, volts, r2) == pytest.approx((-0.64, 0.5, 0.5))
    assert cellbench.worst_combination(volts[::-1], r1[::-1], volts[::-1], r2[::-1]) == \
        pytest.approx((-0.64, 0.5, 0.5))
    assert cellbench.worst_combination(volts, -r1, volts, -r2) == pytest.approx((0.64, 0.5, 0.5))
    r2 = np.array([-0.005, 0.0, 0.03])
    assert cellbench.worst_combination(volts, r1, volts, r2) == pytest.approx((0.8, 1.0, 1.0))


def test_dump_at_vdd_uses_top_of_sweep():
    split = flat_split(0.0, 0.0)
    split.r2[-1] = 0.01
    split.r1[0] = -0.002
    assert split.worst_dump_at_vdd == pytest.approx((16 * 0.01, 0.55, 1.2))


# inputs

def test_corners_come_from_limits_file():
    _, corners = cellbench.load_corners(LIMITS)
    names = tomllib.loads(LIMITS.read_text())["corner"]
    assert [corner.name for corner in corners] == [entry["name"] for entry in names]
    assert len(corners) == 11


def test_limits_with_unknown_process_fails(tmp_path):
    path = write(tmp_path / "limits.toml",
                 'kit = "nokit"\n[[corner]]\nname = "xx_27"\nprocess = "xx"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(BenchError, match="process 'xx'"):
        cellbench.load_corners(path)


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
        cellbench.check_netlist(path, "cdn6_n_cell5")


def test_deck_follows_corner(tmp_path):
    sizing = tomllib.loads(SIZING.read_text())
    corner = Corner("ss_85", "ss", 1.2, 85.0)
    deck = cellbench.deck_text(sizing, corner, SCHEMATIC, "sweep", "python -m ladder_sizer cellbench x")
    lines = deck.splitlines()
    assert lines[0].startswith("cdn6_n_cell5 split bench at ss_85, generated by `python -m ladder_sizer")
    assert lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert ".temp 85.0" in lines
    assert "set num_threads=1" in lines
    ut = cellbench.thermal_voltage(85.0)
    assert float(next(line for line in lines if line.startswith("VR3")).split()[-1]) == \
        pytest.approx(7.75 * ut, rel=1e-6)


# ngspice runs, one corner

@pytest.fixture(scope="module")
def tt_27(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cellbench")
    report = folder / "cell5_split.rst"
    splits, hands, kind = cellbench.cellbench(
        SIZING, SCHEMATIC, LIMITS, folder / "build", jobs=3, report=report,
        command="python -m ladder_sizer cellbench test", corner_names=["tt_27"])
    return splits, hands, kind, report


def test_one_corner_meets_aim(tt_27):
    splits, _, kind, report = tt_27
    assert kind == "schematic"
    assert [split.corner.name for split in splits] == ["tt_27"]
    assert splits[0].met
    text = report.read_text()
    assert text.splitlines()[0] == ".. Generated by `python -m ladder_sizer cellbench test`; do not edit."
    assert "made on the schematic netlist" in text


def test_sweep_point_equals_operating_point(tt_27, tmp_path):
    sizing = tomllib.loads(SIZING.read_text())
    run = cellbench.op_run(sizing, "op_tt_27", tmp_path / "op_tt_27",
                           sizing["cell5"]["upper_finger_um"], "python -m ladder_sizer cellbench test")
    table = cellbench.execute(run, sizing["design"]["kit"])["op.dat"]
    r1 = table["i(vout)"][0] / table["i(vs4)"][0] - 1
    assert tt_27[0][0].r1_at(0.75) == pytest.approx(r1, abs=1e-6)


def test_hand_calculation_with_mean_gds(tt_27):
    # MA6 narrower than the trim holds MA4 lower, so MA1's drain and r1 fall, and wider raises them
    trimmed = tomllib.loads(SIZING.read_text())["cell5"]["upper_finger_um"]
    for hand in tt_27[1]:
        side = 1 if hand.finger_um > trimmed else -1
        assert hand.offset_v * side > 0 and hand.r1_sim * side > 0, hand
        assert hand.within_band(hand.r1_mean, hand.r1_sim), hand


def test_hand_calculation_from_ma1_at_first_guess(tt_27):
    hand = tt_27[1][1]
    assert hand.within_band(hand.r1_drain_end, hand.r1_sim), hand


def test_hand_calculation_from_ma1_untrimmed(tt_27):
    hand = tt_27[1][0]
    assert hand.within_band(hand.r1_drain_end, hand.r1_sim), hand


def test_failed_run_is_named(tmp_path):
    broken = SCHEMATIC.read_text().replace("sg13_lv_nmos w=160u", "nomodel w=160u", 1)
    netlist = write(tmp_path / "broken.spice", broken)
    with pytest.raises(BenchError, match=r"1 of 3 runs failed:\n  run tt_27: ngspice"):
        cellbench.cellbench(SIZING, netlist, LIMITS, tmp_path / "build", jobs=3, corner_names=["tt_27"])


def test_committed_trim_equals_fresh_bisection(tmp_path):
    committed = tomllib.loads(SIZING.read_text())["cell5"]["upper_finger_um"]
    value, offset, runs = cellbench.trim(SIZING, tmp_path / "build")
    assert abs(value - committed) <= 0.01 + 1e-9
    assert abs(offset) < 0.1e-3
    assert runs <= cellbench.TRIM_MAX_RUNS
