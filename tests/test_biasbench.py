import math
import re
import shlex
import tomllib
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from ladder_sizer import biasbench, netlist
from ladder_sizer.bias import LINE_NAMES
from ladder_sizer.biasbench import BiasBenchError
from ladder_sizer.limits import Corner, LimitsError, load_corners
from ladder_sizer.tables import thermal_voltage

from conftest import ROOT, SIZING

LIMITS = ROOT / "signoff" / "cdn6_n.limits.toml"
REPORT = ROOT / "doc" / "bias_check.rst"
_, CORNERS = load_corners(LIMITS)
TT_27 = Corner("tt_27", "tt", 1.2, 27.0)
SS_0 = Corner("ss_0", "ss", 1.2, 0.0)
COMMAND = "python -m ladder_sizer biasbench x"
STEP = biasbench.STARTUP_STEP_S
TIME = np.arange(round(biasbench.STARTUP_STOP_S / STEP) + 1) * STEP
FINALS = {name: 0.3 + 0.05 * index for index, name in enumerate(LINE_NAMES)}


OTHER_MODELS = "nokit MOS models sha256:0000000000000000"


def committed():
    return tomllib.loads(SIZING.read_text())


# picking the largest difference

@pytest.mark.parametrize("differences, expected", [
    ({"5": 0.001, "4": -0.002}, ("4", -0.002)), ({"4": -0.002, "5": 0.001}, ("4", -0.002)),
    ({"3": 0.003, "2": -0.001}, ("3", 0.003)), ({"2": -0.001, "3": 0.003}, ("3", 0.003)),
    ({"1": -0.0012, "c": 0.0008}, ("1", -0.0012)), ({"c": 0.0008, "1": -0.0012}, ("1", -0.0012))])
def test_largest_difference_by_magnitude(differences, expected):
    assert biasbench.largest_difference(differences) == expected


def test_largest_of_no_difference_fails():
    with pytest.raises(BiasBenchError, match="no difference to pick the largest from"):
        biasbench.largest_difference({})


# operating point

def op_table(rows=1):
    data = {}
    for index, name in enumerate(LINE_NAMES):
        data[f"v(vb{name})"] = np.full(rows, FINALS[name])
        data[f"v(xbias.r{name})"] = np.full(rows, 0.1 + 0.04 * index)
        data[f"ids_mb{name}"] = np.full(rows, 0.9375e-6 + 1e-9 * index)
    data["i(vdd)"] = np.full(rows, -7.6e-6)
    return data


def test_operating_point_reads_its_columns():
    data = op_table()
    assert set(data) == set(biasbench.columns("op"))
    point = biasbench.operating_point("op_tt_27", data)
    assert point["line"] == [FINALS[name] for name in LINE_NAMES]
    assert point["level"] == pytest.approx([0.1 + 0.04 * index for index in range(7)])
    assert point["replica"] == pytest.approx([0.9375e-6 + 1e-9 * index for index in range(7)])
    assert point["vdd_current"] == pytest.approx(7.6e-6)


def test_operating_point_of_two_rows_fails():
    with pytest.raises(BiasBenchError, match="run op_tt_27: the operating point holds 2 rows, not one"):
        biasbench.operating_point("op_tt_27", op_table(rows=2))


# start-up

def start_trace(late_line, late_s):
    """Every line steps from 0 V to its final value at 2 us, late_line at late_s."""
    data = {"time": TIME}
    for name in LINE_NAMES:
        data[f"v(vb{name})"] = np.where(TIME < (late_s if name == late_line else 2e-6), 0.0, FINALS[name])
        data[f"v(xbias.r{name})"] = np.zeros(TIME.size)
    data["i(vdd)"] = np.full(TIME.size, -7.6e-6)
    return data


@pytest.mark.parametrize("late_line", ["5", "c"])
def test_start_up_settles_when_its_last_line_does(late_line):
    point = {"line": [FINALS[name] + (4e-4 if name == late_line else 1e-4) for name in LINE_NAMES]}
    start = biasbench.startup("startup_ss_0", start_trace(late_line, 7.5e-6), point)
    # the first sample back inside the band, at or after 7.5 us
    assert start.settle_s == TIME[np.argmax(TIME >= 7.5e-6)]
    assert start.end_error_v == pytest.approx(4e-4)
    assert start.final == pytest.approx(FINALS)
    assert start.end_current == pytest.approx(7.6e-6)


def test_start_up_ends_on_the_last_sample():
    data = start_trace("5", 2e-6)
    data["v(vb3)"] = data["v(vb3)"].copy()
    data["v(vb3)"][-1] += 5e-4
    data["i(vdd)"] = np.linspace(-7.0e-6, -7.6e-6, TIME.size)
    start = biasbench.startup("startup_ss_0", data, {"line": list(FINALS.values())})
    assert start.final["3"] == FINALS["3"] + 5e-4
    assert start.end_error_v == pytest.approx(5e-4)
    assert start.end_current == pytest.approx(7.6e-6)


def test_line_exactly_on_the_band_edge_has_settled():
    # a line held at 1 mV against an op value of 0 V is exactly SETTLED_V away in floating point
    data = start_trace("5", 2e-6)
    data["v(vbc)"] = np.full(TIME.size, biasbench.SETTLED_V)
    point = {"line": [0.0 if name == "c" else FINALS[name] for name in LINE_NAMES]}
    start = biasbench.startup("startup_ss_0", data, point)
    assert start.settle_s == TIME[np.argmax(TIME >= 2e-6)]


def test_line_still_moving_at_the_end_fails():
    data = start_trace("5", 2e-6)
    data["v(vb2)"] = np.linspace(0.0, FINALS["2"] - 2e-3, TIME.size)
    with pytest.raises(BiasBenchError, match=r"run startup_ss_0: line 2 has not settled at the end "
                                             r"\(448\.00 mV against 450\.00 mV at the op\)"):
        biasbench.startup("startup_ss_0", data, {"line": list(FINALS.values())})


# printed summary

def corner_row(name, worst, difference):
    """A corner whose line worst is off its prediction by difference and every other line by 0.1 mV."""
    predicted = {"line": list(FINALS.values())}
    simulated = {"line": [FINALS[line] + (difference if line == worst else 1e-4) for line in LINE_NAMES]}
    return biasbench.CornerResult(Corner(name, name.split("_")[0], 1.2, float(name.split("_")[1])),
                                  predicted, simulated)


def start_result(name, settle_s):
    return biasbench.Startup(f"startup_{name}", settle_s, dict(FINALS), 2e-4, 7.6e-6)


SUMMARY = ["largest line error 12.10 mV (VB1 at ff_85)",
           "start-up settled after 7.50 us at most",
           "hand step 0.973 U_T against 1.946; hand VB5 226.64 mV against 226.10 mV"]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_gives_the_worst_line_and_latest_start_in_mv_and_us(order):
    rows = [corner_row("tt_27", "3", 8.1e-3), corner_row("ff_85", "1", -12.1e-3)][::order]
    starts = [start_result("ss_0", 7.5e-6), start_result("ff_85", 3.25e-6)][::order]
    text = biasbench.summary(rows, starts, (0.973, 1.946), (0.22664, 0.2261))
    assert text.splitlines() == SUMMARY


def test_summary_without_rows_or_starts_fails():
    with pytest.raises(BiasBenchError, match="no difference to pick the largest from"):
        biasbench.summary([], [start_result("ss_0", 7.5e-6)], (1.0, 1.0), (0.2, 0.2))
    with pytest.raises(BiasBenchError, match="there is no start-up run to summarise"):
        biasbench.summary([corner_row("tt_27", "3", 1e-3)], [], (1.0, 1.0), (0.2, 0.2))


# the bench's runs read back

def fake_bench(calls):
    """execute_all stand-in: every op run at its own VB5 level and VDD current, start-ups settling at
    3 us (ss_0) and 5 us (ff_85)."""
    def execute_all(runs, kit_name, jobs):
        calls.append(([run.name for run in runs], kit_name, jobs))
        results = {}
        for index, run in enumerate(runs):
            if run.name.startswith("op_"):
                table = op_table()
                table["v(xbias.r5)"] = np.array([0.1 + 0.001 * index])
                table["i(vdd)"] = np.array([-7.6e-6 - 1e-9 * index])
                results[run.name] = {"op.dat": table}
            else:
                results[run.name] = {"startup.dat": start_trace("c", 3e-6 if run.name.endswith("ss_0") else 5e-6)}
        return results
    return execute_all


def test_bench_reads_every_run_into_its_corner(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(biasbench, "execute_all", fake_bench(calls))
    # without a limits file the bench takes the design's own from signoff/
    monkeypatch.chdir(ROOT)
    sizing, rows, starts = biasbench.simulate(SIZING, None, tmp_path, jobs=2, command=COMMAND)
    names = [corner.name for corner in CORNERS]
    assert calls == [([f"op_{name}" for name in names] + ["startup_ss_0", "startup_ff_85"], "ihp-sg13g2", 2)]
    assert [row.corner.name for row in rows] == names
    predicted = biasbench.bias.predictions(sizing)
    for index, row in enumerate(rows):
        assert row.predicted == predicted[row.corner.name]
        assert row.simulated["level"][0] == pytest.approx(0.1 + 0.001 * index)
        assert row.simulated["vdd_current"] == pytest.approx(7.6e-6 + 1e-9 * index)
    assert [start.corner for start in starts] == ["startup_ss_0", "startup_ff_85"]
    assert [start.settle_s for start in starts] == [TIME[np.argmax(TIME >= when)] for when in (3e-6, 5e-6)]


def test_bench_of_a_corner_without_a_prediction_fails(monkeypatch, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text() + '\n[[corner]]\nname = "tt_50"\nprocess = "tt"\nvdd = 1.2\ntemp = 50\n')
    calls = []
    monkeypatch.setattr(biasbench, "execute_all", fake_bench(calls))
    with pytest.raises(BiasBenchError, match=r"the sizing file has no prediction for tt_50; run "
                                             r"`python -m ladder_sizer bias` on it"):
        biasbench.simulate(SIZING, limits, tmp_path, jobs=2, command=COMMAND)
    assert calls == []


# hand checks on the tables

@pytest.mark.ngspice
def test_hand_line_on_the_predicted_point_gives_the_predicted_line(device_tables):
    predicted = biasbench.bias.predictions(committed())
    rows = []
    for corner in (SS_0, TT_27):
        simulated = dict(predicted[corner.name], replica=[0.9375e-6] * len(LINE_NAMES))
        rows.append(biasbench.CornerResult(corner, predicted[corner.name], simulated))
    hand, line = biasbench.hand_line(committed(), device_tables, rows)
    assert line == predicted["tt_27"]["line"][0]
    assert abs(hand - line) <= biasbench.HAND_LINE_BAND_V


@pytest.mark.ngspice
def test_hand_step_against_the_log_of_the_width_ratio(device_tables):
    table_step, hand = biasbench.hand_step(device_tables)
    assert hand == math.log1p(6)
    assert abs(table_step / hand - 1) < biasbench.HAND_STEP_BAND


# decks and netlist

def test_op_deck():
    lines = biasbench.deck(committed(), TT_27, "op", COMMAND).splitlines()
    assert lines[0] == f"cdn6_n_bias operating point at tt_27, generated by `{COMMAND}`; do not edit"
    assert lines[1].endswith("cornerMOSlv.lib mos_tt")
    assert ".include dut.spice" in lines
    assert "set num_threads=1" in lines
    assert "op" in lines
    assert not any(line.startswith("tran") for line in lines)

    # the cells' pair devices, two on each line, as loads with every other terminal on VSS
    loads = [line.split() for line in lines if line.startswith("XL")]
    assert Counter(words[2] for words in loads) == {f"vb{name}": 2 for name in LINE_NAMES}
    assert all(words[1] == words[3] == words[4] == "0" and words[5] == "sg13_lv_nmos" for words in loads)
    sizes = {words[2]: " ".join(words[6:]) for words in loads}
    assert sizes["vb5"] == "w=160u l=7u ng=16"
    assert sizes["vbc"] == "w=10u l=7u ng=2"
    assert sizes["vb1"] == "w=10u l=7u ng=1"
    assert sizes["vb0"] == "w=5u l=7u ng=1"


def test_columns_of_each_run():
    lines = [f"v(vb{name})" for name in LINE_NAMES] + [f"v(xbias.r{name})" for name in LINE_NAMES]
    assert biasbench.columns("op") == tuple(lines + [f"ids_mb{name}" for name in LINE_NAMES] + ["i(vdd)"])
    assert biasbench.columns("startup") == ("time", *lines, "i(vdd)")


def test_bench_runs_every_corner_and_both_start_ups(tmp_path):
    runs = biasbench.bench_runs(committed(), CORNERS, tmp_path, COMMAND)
    names = [f"op_{corner.name}" for corner in CORNERS] + ["startup_ss_0", "startup_ff_85"]
    assert [run.name for run in runs] == names
    assert [run.folder for run in runs] == [tmp_path / name for name in names]
    assert runs[-1].outputs == (("startup.dat", biasbench.columns("startup")),)
    assert runs[-1].deck.splitlines()[0].startswith("cdn6_n_bias start-up at ff_85")


@pytest.mark.parametrize("name", biasbench.STARTUP_CORNERS)
def test_bench_without_a_start_up_corner_fails(name, tmp_path):
    corners = [corner for corner in CORNERS if corner.name != name]
    with pytest.raises(BiasBenchError, match=f"the limits file has no corner {name} for the start-up run"):
        biasbench.bench_runs(committed(), corners, tmp_path, COMMAND)


def test_start_up_deck():
    lines = biasbench.deck(committed(), SS_0, "startup", COMMAND).splitlines()
    assert lines[0].startswith("cdn6_n_bias start-up at ss_0, generated by")
    assert ".temp 0.0" in lines
    assert "tran 2e-08 0.0002 uic" in lines
    assert "op" not in lines


def test_bias_netlist_holds_only_kit_devices():
    lines = netlist.bias_netlist(committed(), "sizing/cdn6_n.toml").splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    cards = [line for line in lines[start + 1:lines.index(".ends")] if line.strip() and not line.startswith("*")]
    # the reference, then a mirror device, a replica and a lower device for every line
    assert len(cards) == 1 + 3 * len(LINE_NAMES)
    assert not [card for card in cards if card[0].upper() in "VIRCLEFGHB"]
    for card in cards:
        assert re.fullmatch(r"X\w+( \w+){4} sg13_lv_[np]mos w=[\d.]+u l=[\d.]+u ng=\d+", card), card


# the bench in ngspice

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Every corner's operating point and both start-up runs."""
    return biasbench.simulate(SIZING, LIMITS, tmp_path_factory.mktemp("biasbench"), jobs=2, command="test")


@pytest.mark.ngspice
def test_every_line_lands_on_its_prediction(bench):
    _, rows, _ = bench
    assert [row.corner.name for row in rows] == [corner.name for corner in CORNERS]
    for row in rows:
        line, difference = row.largest
        assert abs(difference) <= biasbench.AIM_V, (row.corner.name, line, difference)


@pytest.mark.ngspice
def test_every_simulated_step_meets_its_target(bench):
    sizing, rows, _ = bench
    assert [entry["line"] for entry in sizing["bias_line"]] == list(LINE_NAMES)
    targets = np.array([entry["target_ut"] for entry in sizing["bias_line"]])
    for row in rows:
        steps = np.diff([0.0] + row.simulated["level"]) / thermal_voltage(row.corner.temp)
        assert np.all(steps >= targets), (row.corner.name, steps - targets)


@pytest.mark.ngspice
def test_current_from_vdd_matches_its_prediction(bench):
    _, rows, _ = bench
    for row in rows:
        assert row.simulated["vdd_current"] == pytest.approx(row.predicted["vdd_current"], rel=1e-3), \
            row.corner.name


@pytest.mark.ngspice
def test_start_up_ends_on_the_operating_point(bench):
    _, _, starts = bench
    assert [start.corner for start in starts] == [f"startup_{name}" for name in biasbench.STARTUP_CORNERS]
    for start in starts:
        # settling in the first half leaves the second half of the run flat
        assert start.settle_s < biasbench.STARTUP_STOP_S / 2, start
        assert start.end_error_v < biasbench.STARTUP_MATCH_V, start


@pytest.mark.ngspice
def test_hand_line_agrees_with_the_bench(bench, device_tables):
    sizing, rows, _ = bench
    hand, simulated = biasbench.hand_line(sizing, device_tables, rows)
    assert abs(hand - simulated) <= biasbench.HAND_LINE_BAND_V


@pytest.mark.ngspice
def test_report_matches_the_committed_one(bench, device_tables, tmp_path):
    sizing, rows, starts = bench
    committed_text = REPORT.read_text()
    command = re.match(r"\.\. Generated by `([^`]+)`", committed_text).group(1)
    sizing_path = shlex.split(command)[4]
    path = tmp_path / "bias_check.rst"
    biasbench.report(sizing, rows, starts, device_tables, path, command, sizing_path)
    text = path.read_text()
    assert text.splitlines()[0].startswith(".. Generated by `")
    assert all(corner.name in text for corner in CORNERS)
    assert text == committed_text

    # the printed summary gives the report's own figures
    printed = biasbench.report(sizing, rows, starts, device_tables, None, command, sizing_path).splitlines()
    error = re.search(r"line voltage is (\d+\.\d\d mV \(VB\w+ at \w+\))", text).group(1)
    assert printed[0] == f"largest line error {error}"
    start_up = text.split("\nStart-up\n", 1)[1].split("\nHand checks\n", 1)[0]
    settled = [float(row.split()[1]) for row in start_up.splitlines() if row.startswith(("ss_", "ff_"))]
    assert len(settled) == len(biasbench.STARTUP_CORNERS)
    assert printed[1] == f"start-up settled after {max(settled):.2f} us at most"


@pytest.mark.ngspice
def test_report_that_cannot_be_written_leaves_nothing(bench, device_tables, tmp_path):
    sizing, rows, starts = bench
    blocker = tmp_path / "doc"
    blocker.write_text("")
    with pytest.raises(OSError):
        biasbench.report(sizing, rows, starts, device_tables, blocker / "bias_check.rst", "test", SIZING)
    assert [entry.name for entry in tmp_path.iterdir()] == ["doc"]
    assert blocker.read_text() == ""


@pytest.mark.ngspice
def test_report_names_its_sizing_file_and_models(bench, device_tables, tmp_path):
    sizing, rows, starts = bench
    path = tmp_path / "bias_check.rst"
    biasbench.report(sizing, rows, starts, device_tables, path, "test", "elsewhere/cdn6_n.toml")
    models = sizing["source"]["tables"]
    assert models == device_tables.version
    assert (f"The sizing file was elsewhere/cdn6_n.toml, which was sized on device tables of the {models}, and "
            "the hand checks below read tables of the same models.") in path.read_text()


@pytest.mark.ngspice
def test_report_takes_the_band_from_the_limits_file(bench, device_tables, tmp_path):
    sizing, rows, starts = bench
    limits = tmp_path / "limits.toml"
    text = (ROOT / "signoff" / "cdn6_n.limits.toml").read_text()
    limits.write_text(text.replace('max = 15\nunit = "mV"', 'max = 14\nunit = "mV"'))
    path = tmp_path / "bias_check.rst"
    biasbench.report(sizing, rows, starts, device_tables, path, "test", SIZING, limits)
    assert "the specification's band (bias_prediction) is 14 mV." in path.read_text()
    limits.write_text(text.replace('max = 15\nunit = "mV"', 'max = 15\nunit = "V"'))
    with pytest.raises(LimitsError, match="row bias_prediction is in 'V', not 'mV'"):
        biasbench.report(sizing, rows, starts, device_tables, path, "test", SIZING, limits)


@pytest.mark.ngspice
def test_report_on_tables_of_other_models_than_the_sizing_fails(bench, device_tables, sizing_copy, tmp_path):
    _, rows, starts = bench
    copy = sizing_copy("source", "tables", f'"{OTHER_MODELS}"')
    sizing = biasbench.bias.sizingfile.load(copy)
    path = tmp_path / "bias_check.rst"
    with pytest.raises(BiasBenchError) as raised:
        biasbench.report(sizing, rows, starts, device_tables, path, "test", copy)
    message = str(raised.value)
    assert "\n" not in message
    assert device_tables.version in message and OTHER_MODELS in message and str(copy) in message
    assert not path.exists()


class StubTables:
    folder = Path("build/tables")

    def __init__(self, version):
        self.version = version


@pytest.mark.parametrize("sized_on, tables", [(OTHER_MODELS, "ihp-sg13g2 MOS models sha256:999ce24213d8988a"),
                                              ("ihp-sg13g2 MOS models sha256:999ce24213d8988a", OTHER_MODELS)])
def test_hand_checks_on_other_models_than_the_sizing_fail(sized_on, tables):
    sizing = dict(committed(), source={"tables": sized_on})
    with pytest.raises(BiasBenchError, match=re.escape(
            f"the hand checks read tables of the {tables} in build/tables, but sizing/x.toml was sized on tables "
            f"of the {sized_on}")):
        biasbench.hand_models(sizing, StubTables(tables), "sizing/x.toml")


def test_hand_checks_on_the_sizing_models_pass():
    sizing = committed()
    models = sizing["source"]["tables"]
    assert biasbench.hand_models(sizing, StubTables(models), "sizing/x.toml") == models


def test_line_away_from_its_op_at_the_end_fails():
    data = start_trace("5", 2e-6)
    point = {"line": [FINALS[name] + (2e-3 if name == "3" else 0.0) for name in LINE_NAMES]}
    with pytest.raises(BiasBenchError, match="line 3 has not settled at the end"):
        biasbench.startup("startup_ff_85", data, point)


def test_line_settled_at_half_the_run_passes():
    half = TIME[-1] * biasbench.SETTLED_BY
    assert TIME[TIME.size // 2] == half
    start = biasbench.startup("startup_ff_85", start_trace("0", half), {"line": list(FINALS.values())})
    assert start.settle_s == half


def test_line_settled_one_sample_after_half_the_run_fails():
    half = TIME[-1] * biasbench.SETTLED_BY
    with pytest.raises(BiasBenchError, match=r"run startup_ff_85: line 0 has not settled at the end \(it stays "
                                             r"within 1 mV of its op value only from 100\.0 us, later than 50% "
                                             r"of the run\)"):
        biasbench.startup("startup_ff_85", start_trace("0", half + STEP / 2), {"line": list(FINALS.values())})
