import math
import re

import numpy as np
import pytest

from ladder_sizer import figures as arrays
from ladder_sizer import headroom, headroom_report as report, sizing as sizer, sizingfile, spice
from ladder_sizer.__main__ import main
from ladder_sizer.benches import BenchError, divider
from ladder_sizer.benches.divider import Polarity
from ladder_sizer.figures import FigureError
from ladder_sizer.headroom import HeadroomError
from ladder_sizer.limits import Corner, LimitsError, load, load_corners
from ladder_sizer.linearity import LinearityError
from ladder_sizer.tables import thermal_voltage

from conftest import ROOT, SIZING, rawfile

CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "cells" / "cdn6_n.spice"
TT_27 = Corner("tt_27", "tt", 1.2, 27.0)
SS_85 = Corner("ss_85", "ss", 1.2, 85.0)
NMOS = Polarity("n", 1.2)
PMOS = Polarity("p", 1.2)
FULL = 63
CODES = np.arange(FULL + 1)
UNIT = 1e-6 / 64
MOVE_LSB = 0.5
BUDGETS = headroom.Budgets(move_lsb=0.5, dnl_lsb=0.5, inl_lsb=0.5, settle_s=2e-6, prediction_pct=15.0)
OUT_AXIS = divider.sweep_axis(1.0, 0.2)


def ladder(dnl=None):
    """I_OUT of every code with the given DNL; the DNL must sum to zero so that the LSB stays UNIT."""
    steps = np.ones(FULL)
    for code, value in (dnl or {}).items():
        steps[code - 1] += value
    assert abs(sum((dnl or {}).values())) < 1e-12
    return UNIT * np.concatenate(([1.0], 1.0 + np.cumsum(steps)))


def grid(moves=None, out_axis=OUT_AXIS, reference=1.0):
    """I_OUT [code, OUT]: an exact ladder, with moves[code] = f(volts) in LSB added to it."""
    currents = np.tile(ladder()[:, None], (1, out_axis.size))
    for code, move in (moves or {}).items():
        currents[code] += UNIT * np.array([move(volts) for volts in out_axis])
    assert np.allclose(currents[:, np.argmin(np.abs(out_axis - reference))], ladder())
    return currents


# worst codes of a sweep

# Mirror codes tie when OUT and DUMP sit at one voltage (INL +-0.0616 LSB at codes 15 and 48 at ss_0),
# and the last bits of the sums decide which is larger, so each order is tried.
@pytest.mark.parametrize("high, low, code", [
    (0.0616, 0.0616 + 1e-9, 15), (0.0616 + 1e-9, 0.0616, 15), (0.0616, 0.0617, 48), (0.0617, 0.0616, 15)])
def test_mirror_codes_that_tie_once_written_give_the_lower_code(high, low, code):
    # code 15 sits high by high and code 48 low by low; DNL ties at 15, 16, 48 and 49 the same way
    currents = ladder({15: high, 16: -high, 48: -low, 49: low})
    column = np.tile(currents[:, None], (1, OUT_AXIS.size))
    sweep = divider.sweep_grid("dc_x", sweep_data(currents=column), CODES, OUT_AXIS, NMOS)
    figures = headroom.sweep_figures(SS_85, 0.75, sweep, NMOS, MOVE_LSB)
    for entry in figures.linearity:
        assert entry.inl[0] == code and entry.inl[1] == pytest.approx(high if code == 15 else -low)
        assert entry.dnl[0] == code and entry.dnl[1] == pytest.approx(high if code == 15 else -low)
    assert figures.worst("inl")[:2] == (0.5, code)


@pytest.mark.parametrize("first, second, code", [
    (0.2, 0.2 + 1e-9, 20), (0.2 + 1e-9, 0.2, 20), (0.2, 0.2001, 50), (0.2001, 0.2, 20)])
def test_change_lsb_on_a_tie_gives_the_lower_code(first, second, code):
    moves = {20: lambda volts: first * (1.0 - volts) / 0.5, 50: lambda volts: second * (1.0 - volts) / 0.5}
    for step in (None, 0.05):
        assert arrays.change_lsb("x", CODES, OUT_AXIS, grid(moves), (0.5, 1.0), step)[0] == code


@pytest.mark.parametrize("values, out_v", [
    ((0.3, -(0.3 + 1e-9), 0.2), 0.5), ((-(0.3 + 1e-9), 0.3, 0.2), 0.5), ((0.2, 0.3, -(0.3 + 1e-9)), 0.75),
    ((0.3, -0.3001, 0.2), 0.75)])
def test_the_worst_over_the_out_points_on_a_tie_is_the_first(values, out_v):
    case = figures()
    case.linearity = [headroom.Linearity(volts, (20, dnl), (40, dnl)) for volts, dnl in zip((0.5, 0.75, 1.0), values)]
    assert case.worst("dnl")[:2] == (out_v, 20)


def test_the_worst_of_no_out_point_fails():
    case = figures()
    case.linearity = []
    with pytest.raises(LinearityError, match="no value"):
        case.worst("inl")


@pytest.mark.parametrize("codes, currents, message", [
    (CODES + 1, grid(), "the code axis starts at 1, not 0"),
    (np.where(CODES == 17, 16, CODES), grid(), "does not rise from code 16 to 16"),
    (CODES, grid()[:-1], "I_OUT holds 63 codes, the code axis 64"),
    (CODES, grid()[::-1], "I_OUT does not rise from code 0 to code 63")])
def test_a_broken_ladder_fails_as_a_linearity_error_in_the_sweep_figures(codes, currents, message):
    assert not issubclass(LinearityError, FigureError)
    for call in (lambda: arrays.change_lsb("x", codes, OUT_AXIS, currents, (0.5, 1.0)),
                 lambda: arrays.compliance("x", codes, OUT_AXIS, currents, MOVE_LSB)):
        with pytest.raises(LinearityError, match=message):
            call()


# change_lsb

def test_change_lsb_from_known_slopes():
    """Code k loses k/250 LSB per volt below 1.0 V, so code 63 spreads 0.126 LSB over the 0.5 V window.

    Below 0.45 V every code collapses, which must stay out of the figure."""
    moves = {code: (lambda volts, code=code: code / 250 * (volts - 1.0)
                    - (50.0 if volts < 0.45 - 1e-9 else 0.0)) for code in CODES}
    code, spread = arrays.change_lsb("x", CODES, OUT_AXIS, grid(moves), (0.5, 1.0))
    assert (code, spread) == (63, pytest.approx(63 / 250 * 0.5))


@pytest.mark.parametrize("first, second, code, spread", [
    (0.3, 0.2, 20, 0.3), (0.2, 0.3, 50, 0.3), (0.25, -0.35, 50, 0.35), (-0.35, 0.25, 20, 0.35)])
def test_change_lsb_picks_the_code_that_moves_most(first, second, code, spread):
    moves = {20: lambda volts: first * (1.0 - volts) / 0.5, 50: lambda volts: second * (1.0 - volts) / 0.5}
    assert arrays.change_lsb("x", CODES, OUT_AXIS, grid(moves), (0.5, 1.0)) == (code, pytest.approx(spread))


def test_change_lsb_counts_a_bump_inside_the_window():
    moves = {33: lambda volts: 0.2 if abs(volts - 0.7) < 1e-9 else 0.0,
             12: lambda volts: -0.1 if abs(volts - 0.55) < 1e-9 else 0.0}
    assert arrays.change_lsb("x", CODES, OUT_AXIS, grid(moves), (0.5, 1.0)) == (33, pytest.approx(0.2))


def test_change_lsb_needs_both_ends_of_the_window():
    with pytest.raises(FigureError, match="no point at OUT = 0.5 V"):
        arrays.change_lsb("x", CODES, OUT_AXIS[:90], grid(out_axis=OUT_AXIS[:90]), (0.5, 1.0))


@pytest.mark.parametrize("between, on, fine, coarse", [
    (0.3, 0.2, (20, 0.3), (50, 0.2)), (0.2, 0.3, (50, 0.3), (50, 0.3))])
def test_the_coarse_grid_misses_a_peak_between_its_points(between, on, fine, coarse):
    # code 20 peaks at 0.725 V, between two coarse points; code 50 moves on one of them
    moves = {20: lambda volts: between if abs(volts - 0.725) < 1e-9 else 0.0,
             50: lambda volts: on if abs(volts - 0.7) < 1e-9 else 0.0}
    currents = grid(moves)
    code, spread = arrays.change_lsb("x", CODES, OUT_AXIS, currents, (0.5, 1.0))
    assert (code, spread) == (fine[0], pytest.approx(fine[1]))
    code, spread = arrays.change_lsb("x", CODES, OUT_AXIS, currents, (0.5, 1.0), 0.05)
    assert (code, spread) == (coarse[0], pytest.approx(coarse[1]))


def test_the_coarse_grid_keeps_its_eleven_points():
    keep = arrays.grid_mask("x", OUT_AXIS, (0.5, 1.0), 0.05)
    assert OUT_AXIS[keep] == pytest.approx(np.linspace(1.0, 0.5, 11))
    pmos_axis = divider.sweep_axis(0.2, 1.0)
    assert pmos_axis[arrays.grid_mask("x", pmos_axis, (0.2, 0.7), 0.05)] == pytest.approx(np.linspace(0.2, 0.7, 11))


@pytest.mark.parametrize("axis, message", [
    (divider.sweep_axis(1.0, 0.2, 0.02), "holds 6 of the 11 points of the 50 mV grid"),
    (divider.sweep_axis(1.0, 0.2, 0.03), "no point at OUT = 0.5 V"),
    (np.where(np.abs(OUT_AXIS - 0.75) < 1e-9, 0.75 + 2e-6, OUT_AXIS), "holds 10 of the 11 points")])
def test_a_sweep_off_the_coarse_grid_fails(axis, message):
    with pytest.raises(FigureError, match=message):
        arrays.change_lsb("x", CODES, axis, grid(out_axis=axis), (0.5, 1.0), 0.05)


def test_a_point_just_inside_the_grid_tolerance_counts():
    axis = np.where(np.abs(OUT_AXIS - 0.75) < 1e-9, 0.75 + 0.9e-6, OUT_AXIS)
    assert np.count_nonzero(arrays.grid_mask("x", axis, (0.5, 1.0), 0.05)) == 11


# compliance voltage

def drop(code_volts, size):
    """A move of size LSB from code_volts down."""
    return lambda volts: -size if volts < code_volts + 1e-9 else 0.0


def test_compliance_just_past_the_threshold():
    # every code collapses from 0.3 V, so the figure cannot fall below 0.305 V
    moves = {code: drop(0.3, 5.0) for code in CODES}
    assert arrays.compliance("x", CODES, OUT_AXIS, grid(moves), MOVE_LSB) == (pytest.approx(0.305), False)
    moves[40] = lambda volts: -0.5001 if volts < 0.4 + 1e-9 else 0.0
    assert arrays.compliance("x", CODES, OUT_AXIS, grid(moves), MOVE_LSB) == (pytest.approx(0.405), False)
    moves[40] = lambda volts: -0.4999 if 0.3 + 1e-9 < volts < 0.4 + 1e-9 else (-5.0 if volts < 0.3 + 1e-9 else 0.0)
    assert arrays.compliance("x", CODES, OUT_AXIS, grid(moves), MOVE_LSB) == (pytest.approx(0.305), False)


@pytest.mark.parametrize("early, late", [(10, 50), (50, 10)])
def test_compliance_follows_the_first_code_to_move(early, late):
    moves = {early: drop(0.42, 0.6), late: drop(0.36, 0.9)}
    assert arrays.compliance("x", CODES, OUT_AXIS, grid(moves), MOVE_LSB) == (pytest.approx(0.425), False)


def test_compliance_stops_at_the_first_move_even_if_it_comes_back():
    moves = {30: lambda volts: 0.6 if 0.39 < volts < 0.41 else 0.0}
    assert arrays.compliance("x", CODES, OUT_AXIS, grid(moves), MOVE_LSB) == (pytest.approx(0.41), False)


def test_compliance_over_the_whole_sweep_says_so():
    assert arrays.compliance("x", CODES, OUT_AXIS, grid(), MOVE_LSB) == (pytest.approx(0.2), True)


def test_compliance_of_the_pmos_twin_counts_up_from_0_2_volts():
    axis = divider.sweep_axis(0.2, 1.0)
    moves = {code: (lambda volts: -1.0 if volts > 0.9 - 1e-9 else 0.0) for code in CODES}
    moves[5] = lambda volts: 0.51 if volts > 0.8 - 1e-9 else 0.0
    assert arrays.compliance("x", CODES, axis, grid(moves, axis, 0.2), MOVE_LSB) == (pytest.approx(0.795), False)


# feeding mirror

MIRROR_AXIS = divider.sweep_axis(0.05, 0.4, 0.001)


def test_mirror_share_on_a_known_curve():
    current = 10e-6 * (1 - np.exp(-MIRROR_AXIS / 0.025)) * (1 + 0.2 * MIRROR_AXIS)
    there, share = arrays.mirror_share("x", MIRROR_AXIS, current, 0.1, divider.MIRROR_REFERENCE_V)
    expected = (1 - math.exp(-4)) * 1.02 / ((1 - math.exp(-12)) * 1.06)
    assert there == pytest.approx(10e-6 * (1 - math.exp(-4)) * 1.02, rel=1e-6)
    assert share == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("at, fails", [(0.05, False), (0.4, False), (0.0499, True), (0.4001, True)])
def test_mirror_share_at_the_ends_of_its_sweep(at, fails):
    current = np.full(MIRROR_AXIS.size, 10e-6)
    if fails:
        with pytest.raises(FigureError, match=f"covers 0.05 to 0.4 V, not {at:g} V"):
            arrays.mirror_share("x", MIRROR_AXIS, current, at, divider.MIRROR_REFERENCE_V)
    else:
        assert arrays.mirror_share("x", MIRROR_AXIS, current, at, divider.MIRROR_REFERENCE_V) == (pytest.approx(10e-6), pytest.approx(1.0))


@pytest.mark.parametrize("volts, current, message", [
    (MIRROR_AXIS[::-1], np.full(MIRROR_AXIS.size, 1e-5), "voltages must rise"),
    (MIRROR_AXIS, np.full(MIRROR_AXIS.size - 1, 1e-5), "has 351 voltages and 350 currents"),
    (MIRROR_AXIS, np.where(MIRROR_AXIS > 0.2, np.nan, 1e-5), "current holds a NaN"),
    (MIRROR_AXIS, np.zeros(MIRROR_AXIS.size), "carries no current at 0.3 V"),
    (MIRROR_AXIS[:0], np.zeros(0), "voltage axis is empty")])
def test_a_broken_mirror_sweep_fails(volts, current, message):
    with pytest.raises(FigureError, match=message):
        arrays.mirror_share("x", volts, current, 0.1, divider.MIRROR_REFERENCE_V)


@pytest.mark.parametrize("polarity", [NMOS, PMOS])
def test_the_mirror_curve_counts_from_the_rail(polarity):
    data = {"v(fed)": polarity.volts(MIRROR_AXIS), "i(vfed)": np.full(MIRROR_AXIS.size, -9.9e-6)}
    volts, current = divider.mirror_curve("mirror_x", data, polarity)
    assert volts == pytest.approx(MIRROR_AXIS) and current == pytest.approx(9.9e-6)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("i(vfed)"), "lacks i\\(vfed\\)"),
    (lambda data: data.update({"v(fed)": data["v(fed)"][::-1]}), "does not run from 0.05 to 0.4 V in 1 mV steps"),
    (lambda data: data.update({"v(fed)": data["v(fed)"][:-1]}), "does not run from 0.05 to 0.4 V"),
    (lambda data: data.update({"i(vfed)": data["i(vfed)"][:-1]}), "351 voltages and 350 currents")])
def test_a_garbled_mirror_sweep_fails(change, message):
    data = {"v(fed)": MIRROR_AXIS.copy(), "i(vfed)": np.full(MIRROR_AXIS.size, -9.9e-6)}
    change(data)
    with pytest.raises(BenchError, match=message):
        divider.mirror_curve("mirror_x", data, NMOS)


def test_the_weak_inversion_share_of_the_mirror_check():
    check = headroom.MirrorCheck(SS_85, 4 * thermal_voltage(85.0), 1e-5, 0.9)
    assert check.input_ut == pytest.approx(4.0)
    assert check.weak_share == pytest.approx((1 - math.exp(-4)) / (1 - math.exp(-0.3 / thermal_voltage(85.0))))


def test_prediction_error_in_both_directions():
    assert arrays.prediction_error_pct(0.345, 0.3) == pytest.approx(15.0)
    assert arrays.prediction_error_pct(0.3, 0.345) == pytest.approx(-13.043478)
    with pytest.raises(FigureError, match="cannot be compared"):
        arrays.prediction_error_pct(0.3, 0.0)


# settle time

TAU_UP, TAU_DOWN = 180e-9, 90e-9
LSB_A = 10e-6 / 64


def first_order(times, tau_up=TAU_UP, tau_down=TAU_DOWN, low=LSB_A, high=64 * LSB_A):
    first, second = divider.edges()
    current = np.full(times.size, low)
    rising = (times >= first) & (times < second)
    current[rising] = high - (high - low) * np.exp(-(times[rising] - first) / tau_up)
    falling = times >= second
    start = high - (high - low) * np.exp(-(second - first) / tau_up)
    current[falling] = low + (start - low) * np.exp(-(times[falling] - second) / tau_down)
    return current


def wave(current, times):
    return divider.Waveform("tran_x", times, current, current, np.zeros(times.size))


def sample_times(step=1e-9):
    return np.linspace(0.0, divider.stop_time(), round(divider.stop_time() / step) + 1)


def test_settle_time_of_a_first_order_step():
    """A 63 LSB step with time constant tau leaves a 0.5 LSB band at tau ln(126)."""
    times = sample_times()
    settle = headroom.settling("x", wave(first_order(times), times), FULL)
    assert settle.lsb == pytest.approx(LSB_A, rel=1e-9)
    assert settle.rise_s == pytest.approx(TAU_UP * math.log(126), abs=0.1e-9)
    assert settle.fall_s == pytest.approx(TAU_DOWN * math.log(126), abs=0.1e-9)


def test_settle_times_follow_their_own_edges():
    times = sample_times()
    settle = headroom.settling("x", wave(first_order(times, TAU_DOWN, TAU_UP), times), FULL)
    assert settle.rise_s == pytest.approx(TAU_DOWN * math.log(126), abs=0.1e-9)
    assert settle.fall_s == pytest.approx(TAU_UP * math.log(126), abs=0.1e-9)


def test_settle_time_on_a_coarse_grid_is_interpolated():
    fine, coarse = sample_times(0.05e-9), sample_times(2e-9)
    first, second = divider.edges()
    band = 0.5 * LSB_A
    exact = arrays.settle_time("fine", fine, first_order(fine), first, second, band, divider.SETTLED_BY)
    assert arrays.settle_time("coarse", coarse, first_order(coarse), first, second, band, divider.SETTLED_BY) == \
        pytest.approx(exact, abs=0.05e-9)


def test_settle_time_of_a_ringing_step():
    first, second = divider.edges()
    times = sample_times(0.5e-9)
    after = np.clip(times - first, 0.0, None)
    current = 1e-6 * (1 - np.exp(-after / 300e-9) * np.cos(2 * np.pi * after / 400e-9))
    current[times < first] = 0.0
    band = 5e-9
    settle = arrays.settle_time("x", times, current, first, second, band, divider.SETTLED_BY)
    outside = np.nonzero(np.abs(current[times <= second] - current[times <= second][-1]) > band)[0][-1]
    assert times[outside] - first <= settle <= times[outside + 1] - first


@pytest.mark.parametrize("blip, settled_at", [(0.5001, 3e-6), (0.4999, TAU_UP * math.log(126))])
def test_a_late_blip_just_past_the_band_sets_the_settle_time(blip, settled_at):
    first, second = divider.edges()
    times = sample_times(1e-9)
    current = first_order(times)
    current[np.argmin(np.abs(times - (first + 3e-6 - 1e-9)))] += blip * LSB_A
    settle = arrays.settle_time("x", times, current, first, second, 0.5 * LSB_A, divider.SETTLED_BY)
    assert settle == pytest.approx(settled_at, abs=1.5e-9)


@pytest.mark.parametrize("band, fails", [(0.0, True), (-1e-12, True), (1e-15, False)])
def test_the_band_must_be_positive(band, fails):
    times = sample_times(10e-9)
    first, second = divider.edges()
    if fails:
        with pytest.raises(FigureError, match="band must be positive"):
            arrays.settle_time("x", times, first_order(times), first, second, band, divider.SETTLED_BY)
    else:
        assert arrays.settle_time("x", times, first_order(times), first, second, band, divider.SETTLED_BY) > 0


def test_a_step_that_never_leaves_the_band_settles_at_once():
    times = sample_times(10e-9)
    first, second = divider.edges()
    assert arrays.settle_time("x", times, np.full(times.size, 1e-6), first, second, 1e-9, divider.SETTLED_BY) == 0.0


def test_a_step_still_moving_halfway_is_listed_as_late():
    times = sample_times(5e-9)
    settle = headroom.settling("ss_85", wave(first_order(times, tau_up=5e-6), times), FULL)
    assert settle.rise_s == math.inf and settle.fall_s < BUDGETS.settle_s
    assert report.settle_us(settle.rise_s) == "> 5"
    found = report.misses(made_study([figures()], [settle]))
    assert found == ["ss_85: I_OUT has not settled 5 us after the step up, against a budget of 2 us."]


def test_a_step_that_leaves_the_band_just_before_halfway_is_measured():
    first, second = divider.edges()
    times = sample_times(5e-9)
    tau = 0.499 * (second - first) / math.log(126)
    settle = headroom.settling("x", wave(first_order(times, tau_up=tau), times), FULL)
    # the end of the segment still sits step exp(-T / tau) short of the top
    step, segment = 63 * LSB_A, second - first
    expected = tau * math.log(step / (step * math.exp(-segment / tau) + 0.5 * settle.lsb))
    assert settle.rise_s == pytest.approx(expected, abs=1e-9)
    assert settle.rise_s < 0.5 * segment


@pytest.mark.parametrize("change, message", [
    (lambda times, current: (times[: times.size // 2], current[: times.size // 2]), "not the step from"),
    (lambda times, current: (times, current[:-1]), "has 20101 times and 20100 currents"),
    (lambda times, current: (times, np.where(times > 3e-6, np.nan, current)), "the current holds a NaN"),
    (lambda times, current: (np.where(times > 3e-6, np.inf, times), current), "the time axis holds a NaN"),
    (lambda times, current: (times[::-1], current), "runs backwards"),
    (lambda times, current: (times[:0], current[:0]), "the time axis is empty"),
    (lambda times, current: (times[[0, 100, 200, -1]], current[[0, 100, 200, -1]]), "holds 2 samples")])
def test_a_broken_waveform_fails(change, message):
    times = sample_times()
    times, current = change(times, first_order(times))
    first, second = divider.edges()
    with pytest.raises(FigureError, match=message):
        arrays.settle_time("x", times, current, first, second, 0.5 * LSB_A, divider.SETTLED_BY)


def test_a_waveform_that_does_not_step_fails():
    times = sample_times(10e-9)
    with pytest.raises(HeadroomError, match="not higher at code 63 than at code 0"):
        headroom.settling("x", wave(np.full(times.size, 1e-6), times), FULL)


# sweeps as ngspice writes them

def sweep_data(codes=CODES, axis=OUT_AXIS, polarity=NMOS, currents=None):
    currents = grid() if currents is None else currents
    return {
        "v(v-sweep)": np.tile(axis, codes.size),
        "v(out)": np.tile(axis, codes.size),
        "v(code)": np.repeat(codes.astype(float), axis.size),
        "v(iin)": np.full(codes.size * axis.size, 0.103),
        "i(vout)": polarity.sign * currents[codes].ravel(),
        "i(viin)": np.full(codes.size * axis.size, 64 * UNIT),
        "i(vvdd)": np.full(codes.size * axis.size, 7.6e-6),
    }


def test_sweep_grid_reads_code_outer_and_out_inner():
    sweep = divider.sweep_grid("dc_x", sweep_data(), CODES, OUT_AXIS, NMOS)
    assert sweep.out_current.shape == (64, OUT_AXIS.size)
    assert np.allclose(sweep.out_current, grid())


def test_sweep_grid_of_the_pmos_twin_takes_the_current_as_pushed():
    axis = divider.sweep_axis(0.2, 1.0)
    currents = grid(out_axis=axis, reference=0.2)
    data = sweep_data(axis=axis, polarity=PMOS, currents=currents)
    assert np.all(data["i(vout)"] > 0)
    assert np.allclose(divider.sweep_grid("dc_x", data, CODES, axis, PMOS).out_current, currents)


@pytest.mark.parametrize("polarity", [NMOS, PMOS])
def test_the_lead_in_point_is_dropped(pdk_root, polarity):
    axis = divider.sweep_axis(*divider.sweep_ends(polarity))
    assert axis.size == OUT_AXIS.size + 1
    assert axis[1] == pytest.approx(polarity.volts(1.0)) and axis[-1] == pytest.approx(polarity.volts(0.2))
    currents = grid(out_axis=OUT_AXIS if polarity is NMOS else divider.sweep_axis(0.2, 1.0),
                    reference=polarity.volts(1.0))
    # a lead-in point a whole LSB off must not reach the figures
    with_lead = np.concatenate((currents[:, :1] + UNIT, currents), axis=1)
    data = sweep_data(axis=axis, polarity=polarity, currents=with_lead)
    sizing = {"design": {"polarity": polarity.name, "bits": 6}}
    run = spice.Run("dc_x", None, "", ())
    sweep = divider.read_sweep(sizing, SS_85, run, {"sweep.raw": data})
    assert sweep.out_volts == pytest.approx(axis[1:]) and np.allclose(sweep.out_current, currents)
    assert sweep.in_volts.shape == sweep.vdd_current.shape == sweep.in_current.shape == currents.shape


def test_sweep_with_out_outer_fails():
    data = sweep_data()
    data["v(out)"] = np.repeat(OUT_AXIS, 64)
    data["v(code)"] = np.tile(CODES.astype(float), OUT_AXIS.size)
    with pytest.raises(BenchError, match="not in the expected order"):
        divider.sweep_grid("dc_x", data, CODES, OUT_AXIS, NMOS)


def test_sweep_in_the_other_direction_fails():
    data = sweep_data(axis=OUT_AXIS[::-1])
    with pytest.raises(BenchError, match=r"not in the expected order \(OUT inner from 1 to 0.2 V"):
        divider.sweep_grid("dc_x", data, CODES, OUT_AXIS, NMOS)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("i(viin)"), "the sweep lacks i\\(viin\\)"),
    (lambda data: data.update({"i(vout)": data["i(vout)"][:-161]}),
     "i\\(vout\\) holds 10143 points, not the 64 codes x 161 OUT points"),
    (lambda data: data.update({key: value[:5000] for key, value in data.items()}), "holds 5000 points"),
    (lambda data: data["i(vout)"].__setitem__(700, np.nan), "i\\(vout\\) holds a NaN"),
    (lambda data: data["v(code)"].__setitem__(400, 3.0), "not in the expected order")])
def test_a_broken_sweep_fails(change, message):
    data = sweep_data()
    change(data)
    with pytest.raises(BenchError, match=message):
        divider.sweep_grid("dc_x", data, CODES, OUT_AXIS, NMOS)


def test_a_rawfile_round_trip_gives_the_sweep(tmp_path):
    data = spice.read_raw("dc_x", rawfile(tmp_path / "sweep.raw", sweep_data()))
    assert np.allclose(divider.sweep_grid("dc_x", data, CODES, OUT_AXIS, NMOS).out_current, grid())


def test_a_truncated_rawfile_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="bytes of data"):
        spice.read_raw("dc_x", rawfile(tmp_path / "sweep.raw", sweep_data(), cut=8 * 7 * 3))


def test_a_garbled_rawfile_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_bytes(b"Title: test\nNo. Variables: two\nBinary:\n" + bytes(64))
    with pytest.raises(spice.SpiceError, match="no variable list or point count"):
        spice.read_raw("dc_x", path)


def test_a_missing_rawfile_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="sweep.raw was not written"):
        spice.read_raw("dc_x", tmp_path / "sweep.raw")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("i(vmir)"), "the waveform lacks i\\(vmir\\)"),
    (lambda data: data.update({"v(out)": data["v(out)"][:-1]}), "differ in length"),
    (lambda data: data["i(vout)"].__setitem__(3, np.nan), "i\\(vout\\) holds a NaN")])
def test_a_broken_transient_fails(change, message):
    times = sample_times(10e-9)
    data = {"time": times, "v(out)": np.zeros(times.size), "i(vout)": -first_order(times),
            "i(vmir)": first_order(times)}
    change(data)
    with pytest.raises(BenchError, match=message):
        divider.waveform("tran_x", data, NMOS)


# figures of one sweep

def test_sweep_figures_on_a_ladder_with_known_errors():
    moves = {63: lambda volts: -0.1 * (1.0 - volts) / 0.5, 31: drop(0.35, 2.0)}
    currents = grid(moves)
    currents[32] += 0.2 * UNIT
    currents[33] += 0.05 * UNIT
    sweep = divider.sweep_grid("dc_x", sweep_data(currents=currents), CODES, OUT_AXIS, NMOS)
    figures = headroom.sweep_figures(SS_85, 0.5, sweep, NMOS, MOVE_LSB)
    assert figures.change == (63, pytest.approx(0.1))
    assert figures.change_coarse == (63, pytest.approx(0.1))
    assert figures.change_full == pytest.approx(0.1)
    assert (figures.compliance_v, figures.compliance_whole) == (pytest.approx(0.355), False)
    assert [entry.out_v for entry in figures.linearity] == pytest.approx([0.5, 0.75, 1.0])
    at_1v = figures.linearity[2]
    assert at_1v.dnl == (32, pytest.approx(0.2)) and at_1v.inl == (32, pytest.approx(0.2))
    # at 0.5 V code 63 sits 0.1 LSB low, which the endpoint LSB spreads over every code
    assert figures.linearity[0].inl[0] == 32
    assert figures.input_margin_v == pytest.approx(0.103)
    assert figures.gain == pytest.approx(1.0 - 0.05 / 64)


@pytest.mark.parametrize("deep, shallow", [(5, 60), (60, 5)])
def test_the_input_margin_and_current_range_take_the_extremes(deep, shallow):
    data = sweep_data()
    volts, current = data["v(iin)"].reshape(64, -1), data["i(viin)"].reshape(64, -1)
    column = arrays.point_index("x", OUT_AXIS, 0.6)
    volts[deep, column], volts[shallow, column] = 0.090, 0.095
    current[deep, column], current[shallow, column] = 0.99e-6, 1.02e-6
    # a deeper dip below the window does not count
    volts[deep, arrays.point_index("x", OUT_AXIS, 0.3)] = 0.05
    sweep = divider.sweep_grid("dc_x", data, CODES, OUT_AXIS, NMOS)
    figures = headroom.sweep_figures(SS_85, 0.5, sweep, NMOS, MOVE_LSB)
    assert figures.input_margin_v == pytest.approx(0.090)
    assert figures.input_current == (pytest.approx(0.99e-6), pytest.approx(1.02e-6))


def test_sweep_figures_take_change_lsb_again_on_the_sizings_50_mv_grid():
    # code 12 moves most at 0.725 V, between the grid's points; code 33 moves at 0.75 V, on the 50 mV
    # grid but off a 100 mV one
    moves = {12: lambda volts: 0.3 if abs(volts - 0.725) < 1e-9 else 0.0,
             33: lambda volts: 0.2 if abs(volts - 0.75) < 1e-9 else 0.0}
    sweep = divider.sweep_grid("dc_x", sweep_data(currents=grid(moves)), CODES, OUT_AXIS, NMOS)
    figures = headroom.sweep_figures(SS_85, 0.75, sweep, NMOS, MOVE_LSB)
    assert figures.change == (12, pytest.approx(0.3))
    assert figures.change_coarse == (33, pytest.approx(0.2))


def test_the_input_node_at_full_scale_is_read_at_the_middle_of_the_window():
    data = sweep_data()
    volts = data["v(iin)"].reshape(64, -1)
    volts[63, arrays.point_index("x", OUT_AXIS, 0.75)] = 0.1181
    volts[62, arrays.point_index("x", OUT_AXIS, 0.75)] = 0.1
    volts[63, arrays.point_index("x", OUT_AXIS, 0.7)] = 0.11
    figures = headroom.sweep_figures(SS_85, 0.75, divider.sweep_grid("dc_x", data, CODES, OUT_AXIS, NMOS), NMOS, MOVE_LSB)
    assert figures.input_full_v == pytest.approx(0.1181)
    assert figures.input_margin_v == pytest.approx(0.1)


def test_sweep_figures_of_the_pmos_twin_use_mirrored_points():
    axis = divider.sweep_axis(0.2, 1.0)
    data = sweep_data(axis=axis, polarity=PMOS, currents=grid(out_axis=axis, reference=0.2))
    data["v(iin)"] = np.full(data["v(iin)"].size, 1.2 - 0.11)
    sweep = divider.sweep_grid("dc_x", data, CODES, axis, PMOS)
    figures = headroom.sweep_figures(SS_85, 0.7, sweep, PMOS, MOVE_LSB)
    assert [entry.out_v for entry in figures.linearity] == pytest.approx([0.7, 0.45, 0.2])
    assert figures.input_margin_v == pytest.approx(0.11)
    assert figures.input_full_v == pytest.approx(0.11)
    assert figures.compliance_v == pytest.approx(1.0)
    assert PMOS.dump_points == (pytest.approx(0.7), pytest.approx(0.45), 0.0)
    assert NMOS.dump_points == (0.5, 0.75, 1.2)


# budgets

def figures(corner=SS_85, change=0.1, dnl=0.1, inl=0.1, margin=0.2, compliance=0.35, dump=0.5, current=9.4e-6):
    linearity = [headroom.Linearity(volts, (20, dnl), (40, inl)) for volts in (0.5, 0.75, 1.0)]
    return headroom.SweepFigures(corner, dump, (63, change), (63, change), change, compliance, False, linearity,
                                 margin, (current, current), 0.9999, margin + 0.004)


def prediction(compliance=0.35, change=0.1, dnl=(32, 0.05), inl=(15, -0.03), node=0.119):
    return headroom.Prediction(compliance, change, 42, dnl[1], dnl[0], inl[1], inl[0], node)


def study_sizing():
    return {"design": {"name": "cdn6_n", "polarity": "n", "bits": 6, "iin_ua": 10.0},
            "source": {"tables": "ihp-sg13g2 MOS models sha256:0123456789abcdef"}}


def made_study(sweeps, settles=(), predicted=None, mirrors=()):
    sizing = study_sizing()
    return headroom.Study(sizing, NETLIST, [SS_85], list(sweeps), list(settles), list(mirrors),
                          {"ss_85": prediction()} if predicted is None else predicted, False, BUDGETS, SIZING)


def settle(rise, fall=0.5e-6):
    return headroom.Settling("ss_85", LSB_A, rise, fall, rise, fall, 0.75, 0.95)


@pytest.mark.parametrize("case, listed", [
    (figures(change=0.2501), "moves by 0.250 LSB"), (figures(change=0.2499), None),
    (figures(dnl=-0.5001), "DNL reaches -0.500 LSB at code 20"), (figures(dnl=0.4999), None),
    (figures(inl=0.5001), "INL reaches +0.500 LSB at code 40"), (figures(inl=-0.4999), None),
    (figures(compliance=0.35 * 1.1501), "+15.0 % off the prediction"), (figures(compliance=0.35 * 1.1499), None),
    (figures(compliance=0.35 * 0.8499), "-15.0 % off the prediction"), (figures(compliance=0.35 * 0.8501), None),
    (figures(margin=3 * thermal_voltage(85.0) - 1e-5), "less than 3 U_T"),
    (figures(margin=3 * thermal_voltage(85.0) + 1e-5), None)])
def test_a_figure_just_past_its_budget_is_listed(case, listed):
    found = report.misses(made_study([case]))
    if listed is None:
        assert found == []
    else:
        assert len(found) == 1 and listed in found[0]


@pytest.mark.parametrize("values, out_v, value", [
    ((0.3, -0.45, 0.2), 0.75, -0.45), ((-0.45, 0.3, 0.2), 0.5, -0.45),
    ((0.1, 0.52, -0.51), 0.75, 0.52), ((0.1, -0.51, 0.52), 1.0, 0.52)])
def test_the_worst_over_the_out_points_keeps_its_point_and_sign(values, out_v, value):
    case = figures()
    case.linearity = [headroom.Linearity(volts, (20, dnl), (40, -dnl)) for volts, dnl in zip((0.5, 0.75, 1.0), values)]
    assert case.worst("dnl") == (out_v, 20, value)
    assert case.worst("inl") == (out_v, 40, -value)
    found = report.misses(made_study([case]))
    over = sum(abs(dnl) > 0.5 for dnl in values)
    assert len(found) == (2 if over else 0)
    if over:
        assert f"DNL reaches {value:+.3f} LSB at code 20 with OUT at {out_v:g} V" in found[0]
        assert f"over it at {over} of 3 OUT points" in found[0]


def test_a_late_step_with_an_ideal_source_names_the_source():
    late = headroom.Settling("ss_85", LSB_A, 2.1e-6, 0.5e-6, 2.1e-6, 0.5e-6, 0.75, 0.95, "ideal")
    found = report.misses(made_study([figures()], [settle(1.0e-6), late]))
    assert found == ["ss_85 with an ideal source at IIN: I_OUT settles 2.100 us after the step up, "
                     "against a budget of 2 us."]


@pytest.mark.parametrize("rise, fall, listed", [
    (2.0001e-6, 0.5e-6, "after the step up"), (1.9999e-6, 0.5e-6, None),
    (0.5e-6, 2.0001e-6, "after the step down"), (0.5e-6, 1.9999e-6, None)])
def test_a_settle_time_just_past_its_budget_is_listed(rise, fall, listed):
    found = report.misses(made_study([figures()], [settle(rise, fall)]))
    if listed is None:
        assert found == []
    else:
        assert len(found) == 1 and listed in found[0]


def test_a_corner_without_a_prediction_lists_no_error():
    assert report.misses(made_study([figures(compliance=0.9)], predicted={})) == []


# report

def test_the_report_names_its_command_and_lists_every_miss(tmp_path):
    corners = [Corner(name, name[:2], 1.2, float(name[3:])) for name in headroom.CORNERS]
    sweeps = [figures(corner, dnl=0.52 if corner.name == "tt_85" else 0.1, dump=dump)
              for corner in corners for dump in NMOS.dump_points]
    mirrors = [headroom.MirrorCheck(corner, 0.2, 9.4e-6, 0.95) for corner in corners]
    ideal = headroom.Settling("ss_85", LSB_A, 1.45e-6, 0.5e-6, 1.45e-6, 0.5e-6, 0.75, 0.95, "ideal")
    result = headroom.Study(study_sizing(), NETLIST,
                            corners, sweeps, [settle(1.5e-6), settle(math.inf), ideal], mirrors,
                            {"ss_85": prediction(0.3)}, True, BUDGETS, SIZING, {"dc_ss_85_dump_0v50": 35.2})
    command = "python -m ladder_sizer headroom sizing/cdn6_n.toml --report doc/headroom.rst --no-prediction"
    path = report.write_report(result, tmp_path / "headroom.rst", command)
    text = path.read_text()
    assert text.splitlines()[0] == f".. Generated by `{command}`; do not edit."
    assert "no prediction for tt_85, ss_0, ff_85" in text and "--no-prediction" in text
    for dump in (0.5, 0.75, 1.2):
        assert f"tt_85 with DUMP at {dump:g} V: DNL reaches +0.520 LSB at code 20" in text
        assert f"ss_85 with DUMP at {dump:g} V: the compliance voltage is 0.350 V from the rail, +16.7 % off" in text
    assert "ss_85: I_OUT has not settled 5 us after the step up" in text
    assert "7 figures miss" in text
    assert "> 5" in text and "1.500" in text
    assert "At ss_85, I_OUT takes 1.500 us to settle" in text
    assert "At ss_85 with an ideal source at IIN, I_OUT takes 1.450 us to settle" in text
    assert re.search(r"^ss_85 +ideal +156\.25 +1\.450 +0\.500", text, re.MULTILINE)
    assert "makes 19 ngspice runs" in text and "35" not in text.split("Reproducing")[1]
    assert re.search(r"^ss_85 +0\.100 \(63\) +0\.100 \(42\) +\+0\.100 \(20\) +\+0\.050 \(32\)", text, re.MULTILINE)
    assert re.search(r"^tt_85 +200\.0 +6\.48 +0\.9500 +0\.9985 +9\.400", text, re.MULTILINE)
    summary = report.summary(result)
    assert "7 misses" in summary and "dc_ss_85_dump_0v50 35 s" in summary


TT_85 = Corner("tt_85", "tt", 1.2, 85.0)


@pytest.mark.parametrize("first, second", [((0.12, 9.9e-6), (0.11, 10.1e-6)), ((0.11, 10.1e-6), (0.12, 9.9e-6))])
def test_the_input_row_takes_the_extremes_over_the_corners_sweeps(first, second):
    sweeps = [figures(margin=first[0], current=first[1], dump=0.5),
              figures(margin=second[0], current=second[1], dump=1.2),
              figures(TT_85, margin=0.05, current=5e-6)]
    assert headroom.least_input(sweeps, SS_85) == pytest.approx(0.11)
    assert headroom.least_input(sweeps, TT_85) == pytest.approx(0.05)
    with pytest.raises(HeadroomError, match="no sweep at ss_0"):
        headroom.least_input(sweeps, Corner("ss_0", "ss", 1.2, 0.0))
    study = made_study(sweeps, mirrors=[headroom.MirrorCheck(SS_85, 0.11, 9.7e-6, 0.9)])
    (row,) = report.input_rows(study)
    assert row[0] == "ss_85" and row[1] == "110.0" and row[5:7] == ("9.900", "10.100")


def test_the_prediction_row_uses_the_middle_sweep():
    middle = figures(dump=0.75, dnl=-0.07, inl=0.04)
    middle.change_coarse = (41, 0.12)
    study = made_study([figures(dump=0.5, dnl=0.3), middle, figures(dump=1.2, dnl=0.4)])
    assert study.middle(SS_85) is middle
    assert study.middle(TT_85) is None
    (row,) = report.prediction_rows(study)
    assert row == ("ss_85", "0.120 (41)", "0.100 (42)", "-0.070 (20)", "+0.050 (32)", "+0.040 (40)", "-0.030 (15)")


def test_a_corner_without_a_middle_sweep_or_prediction_has_no_prediction_row():
    assert report.prediction_rows(made_study([figures(dump=0.5)])) == []
    assert report.prediction_rows(made_study([figures(dump=0.75)], predicted={})) == []


def test_one_miss_reads_as_one():
    text = report.report_text(made_study([figures(change=0.3)], mirrors=[headroom.MirrorCheck(SS_85, 0.2, 1e-5,
                                                                                                  0.95)]), "x")
    assert "1 figure misses:" in text


@pytest.mark.parametrize("first, second", [((0.119, 0.88), (0.095, 0.86)), ((0.095, 0.86), (0.119, 0.88))])
def test_the_input_node_section_takes_its_ranges_over_the_corners(first, second):
    corners = [SS_85, Corner("ss_0", "ss", 1.2, 0.0)]
    mirrors = [headroom.MirrorCheck(corner, volts, 8.8e-6, share) for corner, (volts, share) in zip(corners, (first, second))]
    sweeps = [figures(corner, dump=0.75, current=current) for corner, current in zip(corners, (8.7e-6, 8.9e-6))]
    predicted = {"tt_27": prediction(node=0.1007), "ss_85": prediction(node=0.1193), "ss_0": prediction(node=0.0941)}
    study = headroom.Study(study_sizing(), NETLIST,
                           corners, sweeps, [], mirrors, predicted, False, BUDGETS, SIZING)
    span = report.input_node_span(study)
    assert span["mv"] == pytest.approx((95.0, 119.0))
    assert span["ut"] == pytest.approx(tuple(sorted((first[0] / thermal_voltage(85.0),
                                                     second[0] / thermal_voltage(0.0)))))
    assert span["short"] == pytest.approx((12.0, 14.0))
    assert span["iin_ua"] == pytest.approx((8.7, 8.9))
    assert span["predicted_mv"] == pytest.approx((94.1, 119.3))
    assert span["offset_mv"] == pytest.approx(204.0 - 94.1)
    weak = sorted(100 * (1 - check.weak_share) for check in mirrors)
    assert span["weak_short"] == pytest.approx(tuple(weak))
    rows = report.input_node_rows(study)
    assert [row[0] for row in rows] == ["tt_27", "ss_85", "ss_0"]
    assert rows[0] == ("tt_27", "100.7", "not run", "not run", "not run", "not run")
    by_name = {row[0]: row for row in rows}
    assert by_name["ss_85"][1:5] == ("119.3", "204.0", f"{first[0] * 1000:.1f}",
                                     f"{first[0] / thermal_voltage(85.0):.2f}")
    assert by_name["ss_0"][5] == f"{100 * (1 - second[1]):.1f}"


@pytest.mark.parametrize("nodes", [(0.1170, 0.0990), (0.0990, 0.1170)])
def test_the_input_node_offset_is_the_largest_over_the_corners(nodes):
    # simulated at full scale 0.119 V at both corners: 2.0 mV from 0.117 V, 20.0 mV from 0.099 V
    corners = [SS_85, Corner("ss_0", "ss", 1.2, 0.0)]
    mirrors = [headroom.MirrorCheck(corner, 0.115, 9.8e-6, 0.9) for corner in corners]
    sweeps = [figures(corner, dump=0.75, margin=0.115) for corner in corners]
    predicted = {corner.name: prediction(node=node) for corner, node in zip(corners, nodes)}
    study = headroom.Study(study_sizing(), NETLIST,
                           corners, sweeps, [], mirrors, predicted, False, BUDGETS, SIZING)
    assert report.input_node_span(study)["offset_mv"] == pytest.approx(20.0)


def test_an_input_node_without_a_prediction_or_middle_sweep_says_so():
    study = made_study([figures(dump=0.5)], predicted={}, mirrors=[headroom.MirrorCheck(SS_85, 0.12, 9e-6, 0.9)])
    assert report.input_node_rows(study) == [("ss_85", "none", "none", "120.0", f"{0.12 / thermal_voltage(85.0):.2f}",
                                                "10.0")]
    assert report.input_node_span(study)["predicted_mv"] is None
    assert report.input_node_span(study)["offset_mv"] is None
    with pytest.raises(HeadroomError, match="no corner's input node was simulated"):
        report.input_node_span(made_study([figures()]))


def test_the_report_gives_the_input_node_for_the_datasheet():
    mirrors = [headroom.MirrorCheck(SS_85, 0.118, 8.8e-6, 0.878)]
    text = report.report_text(made_study([figures(dump=0.75, margin=0.118, current=8.82e-6)], mirrors=mirrors), "x")
    section = text.split("Input node compliance\n", 1)[1].split("\nMisses\n")[0]
    assert "comes down to 118.0 to 118.0 mV from VSS" in section
    assert "at 119.0 to 119.0 mV over the 1 corners" in section
    assert "rather than exactly 10 uA, and lies within 3.0 mV of the prediction" in section
    assert re.search(r"^ss_85 +119\.0 +122\.0 +118\.0 +3\.82 +12\.2 *$", section, re.MULTILINE)
    assert "sg13_lv_nmos mirror runs 12.2 to 12.2 % short" in section
    assert "I_IN comes to 8.820 to 8.820 uA from its 10 uA reference" in section
    assert "1:1, diode and output each 40 x 10 / 10 um" in text


# the whole study without ngspice

MIRROR_AXIS_FULL = divider.sweep_axis(*divider.MIRROR_SWEEP_V, divider.MIRROR_STEP_V)


def fake_results(run):
    """What ngspice would give for each kind of run, on the sweeps' own axes."""
    if run.name.startswith("mirror_"):
        return {"mirror.raw": {"v(fed)": MIRROR_AXIS_FULL,
                               "i(vfed)": -10e-6 * (1 - np.exp(-MIRROR_AXIS_FULL / 0.03))}}
    if run.name.startswith("dc_"):
        axis = divider.sweep_axis(*divider.sweep_ends(NMOS))
        moves = {code: drop(0.38, 5.0) for code in CODES}
        return {"sweep.raw": sweep_data(axis=axis, currents=grid(moves, axis))}
    times = sample_times(10e-9)
    return {"tran.raw": {"time": times, "v(out)": np.full(times.size, 0.8), "i(vout)": -first_order(times),
                         "i(vmir)": first_order(times)}}


def test_the_study_runs_through_to_its_report(sizing, tmp_path, monkeypatch):
    calls = []

    def execute_all(runs, kit_name, jobs, finish=None, timed=False):
        calls.append((runs, kit_name, jobs))
        return {run.name: (fake_results(run), 3.0) if timed else fake_results(run) for run in runs}

    monkeypatch.setattr(headroom, "execute_all", execute_all)
    monkeypatch.chdir(ROOT)
    result = headroom.study("sizing/cdn6_n.toml", build=tmp_path / "build", jobs=8, command="pytest study")
    ((runs, kit_name, jobs),) = calls
    assert kit_name == "ihp-sg13g2" and jobs == 2
    assert {run.folder.parent for run in runs} == {tmp_path / "build" / "cdn6_n"}
    assert result.netlist == (ROOT / "cells" / "cdn6_n.spice").resolve()
    assert [corner.name for corner in result.corners] == list(headroom.CORNERS)
    assert (len(result.mirrors), len(result.sweeps), len(result.settles)) == (4, 12, 8)
    assert [(settle.corner, settle.feed) for settle in result.settles] == \
        [(name, feed) for name in headroom.CORNERS for feed in ("mirror", "ideal")]
    assert all(figures.compliance_v == pytest.approx(0.385) for figures in result.sweeps)
    text = report.write_report(result, tmp_path / "headroom.rst", "pytest study").read_text()
    assert "makes 24 ngspice runs" in text and f"under {(tmp_path / 'build' / 'cdn6_n').as_posix()}/" in text
    assert "(cells/cdn6_n.spice)" in text
    assert re.search(r"^ss_0 +0\.5 +0\.000 \(0\) +0\.000 \(0\) +0\.000 +0\.385 +0\.316 +\+21\.7", text, re.MULTILINE)
    assert re.search(r"^fs_85 +\d+\.\d +not run", text, re.MULTILINE)
    assert "3 figures miss" in text
    assert "run times: mirror_ss_85 3 s" in report.summary(result)


# predictions in the sizing file

FIGURES = ("change_lsb = 0.1\nchange_code = 42\ndnl_lsb = -0.05\ndnl_code = 32\ninl_lsb = 0.03\ninl_code = 15\n"
           "node_mv = [119.3, 180.7, 233.3, 278.5, 318.7, 358.3, 410.1]\n")
PREDICTIONS = "".join(f'\n[[prediction]]\ncorner = "{name}"\ncompliance_v = {volts}\n{FIGURES}'
                      for name, volts in (("ss_85", 0.36), ("tt_85", 0.34), ("ss_0", 0.37), ("ff_85", 0.33)))


def without_predictions(text):
    """The sizing text with every [[prediction]] table taken out."""
    kept, inside = [], False
    for line in text.splitlines(keepends=True):
        if line.startswith("["):
            inside = line.strip() == "[[prediction]]"
        if not inside:
            kept.append(line)
    return "".join(kept)


def sizing_with(tmp_path, extra, head=""):
    path = tmp_path / "sizing.toml"
    path.write_text(head + without_predictions(SIZING.read_text()) + extra)
    return path


def test_the_committed_sizing_carries_every_prediction(pdk_root):
    predicted = headroom.predictions(sizingfile.load(SIZING), "s")
    assert set(headroom.CORNERS) <= set(predicted)
    assert all(entry.compliance_v > 0 for entry in predicted.values())


def test_predictions_are_read(tmp_path, pdk_root):
    sizing = sizingfile.load(sizing_with(tmp_path, PREDICTIONS))
    predicted = headroom.predictions(sizing, "s")
    assert {name: entry.compliance_v for name, entry in predicted.items()} == \
        {"ss_85": 0.36, "tt_85": 0.34, "ss_0": 0.37, "ff_85": 0.33}
    assert predicted["ss_0"] == headroom.Prediction(0.37, 0.1, 42, -0.05, 32, 0.03, 15, pytest.approx(0.1193))


def test_missing_predictions_fail(tmp_path, pdk_root):
    sizing = sizingfile.load(sizing_with(tmp_path, PREDICTIONS.split("[[prediction]]\ncorner = \"ss_0\"")[0]))
    with pytest.raises(HeadroomError, match="no prediction .* for ss_0, ff_85; .*--no-prediction"):
        headroom.predictions(sizing, "s")
    assert set(headroom.predictions(sizing, "s", allow_missing=True)) == {"ss_85", "tt_85"}


def entry(**changes):
    """A [[prediction]] for ss_85 with changes to its keys; a key set to None is left out."""
    lines = {"corner": '"ss_85"', "compliance_v": "0.3"}
    lines.update(dict(line.split(" = ") for line in FIGURES.splitlines()))
    for key, value in changes.items():
        if value is None:
            lines.pop(key)
        else:
            lines[key] = value
    return "\n[[prediction]]\n" + "".join(f"{key} = {value}\n" for key, value in lines.items())


@pytest.mark.parametrize("extra, message", [
    (entry(compliance_v='"0.3"'), "ss_85 has no numeric compliance_v"),
    (entry(compliance_v="0"), "ss_85 has no positive compliance_v"),
    (entry(compliance_v="-0.3"), "ss_85 has no positive compliance_v"),
    (entry(compliance_v="nan"), "ss_85 has no numeric compliance_v"),
    (entry(compliance_v=None), "ss_85 has no numeric compliance_v"),
    (entry(change_lsb="-0.001"), "ss_85 has a negative change_lsb"),
    (entry(change_lsb="true"), "ss_85 has no numeric change_lsb"),
    (entry(dnl_lsb=None), "ss_85 has no numeric dnl_lsb"),
    (entry(inl_lsb="inf"), "ss_85 has no numeric inl_lsb"),
    (entry(change_code="64"), "change_code = 64, not a code from 0 to 63"),
    (entry(change_code="-1"), "change_code = -1, not a code from 0 to 63"),
    (entry(dnl_code="0"), "dnl_code = 0, not a code from 1 to 63"),
    (entry(inl_code="15.0"), "inl_code = 15.0, not a code"),
    (entry(inl_code=None), "inl_code = None, not a code"),
    (entry(node_mv=None), "ss_85 has no node_mv of 7 positive node voltages"),
    (entry(node_mv="[119.3, 180.7, 233.3, 278.5, 318.7, 358.3]"), "no node_mv of 7"),
    (entry(node_mv="[119.3, 180.7, 233.3, 278.5, 318.7, 358.3, 410.1, 450.0]"), "no node_mv of 7"),
    (entry(node_mv="[0.0, 180.7, 233.3, 278.5, 318.7, 358.3, 410.1]"), "no node_mv of 7"),
    (entry(node_mv="[119.3, 180.7, 233.3, 278.5, 318.7, 358.3, nan]"), "no node_mv of 7"),
    (entry(node_mv='["119.3", 180.7, 233.3, 278.5, 318.7, 358.3, 410.1]'), "no node_mv of 7"),
    (entry(node_mv="[true, 180.7, 233.3, 278.5, 318.7, 358.3, 410.1]"), "no node_mv of 7"),
    (entry(node_mv="119.3"), "no node_mv of 7"),
    (entry(corner=None), "names no corner"),
    (entry(corner="5"), "names no corner"),
    (PREDICTIONS + entry(), "names ss_85 twice"),
    ("", "must be an array of tables")])
def test_a_garbled_prediction_fails(tmp_path, pdk_root, extra, message):
    sizing = sizingfile.load(sizing_with(tmp_path, extra, "" if extra else "prediction = 0.3\n"))
    with pytest.raises(HeadroomError, match=re.escape(message)):
        headroom.predictions(sizing, "s", allow_missing=True)


def test_prediction_codes_at_the_ends_are_read(tmp_path, pdk_root):
    sizing = sizingfile.load(sizing_with(tmp_path, entry(change_code="63", dnl_code="1", inl_code="0",
                                                         change_lsb="0")))
    predicted = headroom.predictions(sizing, "s", allow_missing=True)["ss_85"]
    assert (predicted.change_code, predicted.dnl_code, predicted.inl_code, predicted.change_lsb) == (63, 1, 0, 0.0)


def test_the_command_without_predictions_fails_before_any_run(tmp_path, pdk_root, capsys):
    sizing = sizing_with(tmp_path, "")
    assert "[[prediction]]" not in sizing.read_text()
    status = main(["headroom", str(sizing), "--build", str(tmp_path / "build")])
    assert status == 2
    assert "--no-prediction" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_the_budgets_are_the_rows_of_the_limits_file():
    budgets = headroom.budgets(load(ROOT / "signoff" / "cdn6_n.limits.toml"))
    assert budgets == BUDGETS
    assert (budgets.change_lsb, budgets.settle_aim_s) == (0.25, 1.4e-6)


@pytest.mark.parametrize("row, message", [
    ("settling", "has no row settling"), ("compliance_prediction", "has no row compliance_prediction")])
def test_a_limits_file_without_a_row_fails_before_any_run(tmp_path, pdk_root, capsys, row, message):
    text = (ROOT / "signoff" / "cdn6_n.limits.toml").read_text()
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace(f'name = "{row}"\n', f'name = "{row}_renamed"\n'))
    status = main(["headroom", str(SIZING), "--limits", str(limits), "--build", str(tmp_path / "build")])
    assert status == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("dnl_max, inl_max", [(0.4, 0.45), (0.45, 0.4)])
def test_the_dnl_and_inl_budgets_keep_their_rows(tmp_path, dnl_max, inl_max):
    text = (ROOT / "signoff" / "cdn6_n.limits.toml").read_text()
    for row, value in (("dnl", dnl_max), ("inl", inl_max)):
        text = text.replace(f'name = "{row}"\nfigure = "linearity.{row}_lsb"\nmax = 0.5',
                            f'name = "{row}"\nfigure = "linearity.{row}_lsb"\nmax = {value}')
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    budgets = headroom.budgets(load(limits))
    assert (budgets.dnl_lsb, budgets.inl_lsb) == (dnl_max, inl_max)


def test_a_miss_without_a_sentence_fails(monkeypatch):
    monkeypatch.setattr(report, "miss_records", lambda result: [report.Miss("change", "ss_85", {
        "code": 42, "spread": 0.3, "budget": 0.25}), report.Miss("unknown", "ss_85", {})])
    with pytest.raises(HeadroomError, match="2 misses gave 1 sentences; a kind has no sentence"):
        report.misses(made_study([figures()]))


def test_a_settling_row_in_other_units_fails(tmp_path):
    text = (ROOT / "signoff" / "cdn6_n.limits.toml").read_text()
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace('max = 2\nunit = "us"', 'max = 2000\nunit = "ns"'))
    with pytest.raises(LimitsError, match="row settling is in 'ns', not 'us'"):
        headroom.budgets(load(limits))


def test_a_missing_netlist_fails(tmp_path, pdk_root):
    with pytest.raises(BenchError, match="does not exist"):
        divider.check_netlist(tmp_path / "cdn6_n.spice", "cdn6_n")


def test_a_netlist_with_other_pins_fails(tmp_path):
    path = tmp_path / "cdn6_n.spice"
    path.write_text(".subckt cdn6_n IIN OUT DUMP IREF D0 D1 D2 D3 D4 D5 VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="has pins IIN OUT DUMP IREF D0 D1"):
        divider.check_netlist(path, "cdn6_n")
    path.write_text(".subckt cdn6_n IIN OUT DUMP IREF D5 D4 D3\n+ D2 D1 D0 VDD VSS\n.ends\n")
    assert divider.check_netlist(path, "cdn6_n") == path.resolve()


# decks

@pytest.fixture
def sizing(pdk_root):
    for folder in ("libs.tech/ngspice/models",):
        (pdk_root / "ihp-sg13g2" / folder).mkdir(parents=True)
    (pdk_root / "ihp-sg13g2" / "libs.tech/ngspice/models/cornerMOSlv.lib").write_text("")
    return sizingfile.load(SIZING)


def decoded(deck, code):
    bits = {}
    for bit, expression in re.findall(r"^BD(\d) d\d 0 V = (.*)$", deck, re.MULTILINE):
        text = expression.replace("v(code)", str(code)).replace("floor", "math.floor")
        bits[int(bit)] = eval(text, {"math": math})
    return bits


def test_the_sweep_deck(sizing):
    deck = divider.sweep_deck(sizing, SS_85, NETLIST, "python -m ladder_sizer headroom x", 0.5)
    lines = deck.splitlines()
    assert lines[0].startswith("cdn6_n DC sweep") and "ss_85" in lines[0] and "headroom x" in lines[0]
    assert "set num_threads=1" in lines
    assert ".param vdump=0.5" in lines and "VDUMP dump 0 {vdump}" in lines
    assert "dc VOUT 1.005 0.2 -0.005 VCODE 0 63 1" in lines
    assert "XDUT iin out dump iref d5 d4 d3 d2 d1 d0 vddb 0 cdn6_n" in lines
    assert "XMF1 feed feed 0 0 sg13_lv_nmos w=400u l=10u ng=40" in lines
    assert "XMF2 fed feed 0 0 sg13_lv_nmos w=400u l=10u ng=40" in lines
    assert "IREF iref 0 1.000000e-06" in lines and "VVDD vdd vddb 0" in lines
    for code in range(64):
        assert decoded(deck, code) == {bit: 1.2 * ((code >> bit) & 1) for bit in range(6)}, code


def test_the_sweep_deck_of_the_pmos_twin(sizing):
    sizing["design"] = dict(sizing["design"], name="cdn6_p", polarity="p")
    deck = divider.sweep_deck(sizing, SS_85, NETLIST, "x", 0.0)
    lines = deck.splitlines()
    assert "dc VOUT 0.195 1 0.005 VCODE 0 63 1" in lines
    assert "XMF1 feed feed vdd vdd sg13_lv_pmos w=400u l=10u ng=40" in lines
    assert "XMF2 fed feed vdd vdd sg13_lv_pmos w=400u l=10u ng=40" in lines
    assert "IREF 0 iref 1.000000e-06" in lines and "VIIN fed iin 0" in lines


@pytest.mark.parametrize("polarity, lines", [
    ("n", ["IFEED vdd feed 1.000000e-05", "XMF1 feed feed 0 0 sg13_lv_nmos w=400u l=10u ng=40",
           "XMF2 fed feed 0 0 sg13_lv_nmos w=400u l=10u ng=40", "VFED fed 0 0.05"]),
    ("p", ["IFEED feed 0 1.000000e-05", "XMF1 feed feed vdd vdd sg13_lv_pmos w=400u l=10u ng=40",
           "XMF2 fed feed vdd vdd sg13_lv_pmos w=400u l=10u ng=40", "VFED vdd fed 0.05"])])
def test_the_mirror_deck(sizing, polarity, lines):
    sizing["design"] = dict(sizing["design"], polarity=polarity)
    deck = divider.mirror_deck(sizing, SS_85, "python -m ladder_sizer headroom x").splitlines()
    assert deck[0].startswith("cdn6_n feeding mirror alone at ss_85") and "headroom x" in deck[0]
    assert ".temp 85.0" in deck and "set num_threads=1" in deck
    assert "dc VFED 0.05 0.4 0.001" in deck and "write mirror.raw" in deck
    for line in lines:
        assert line in deck


@pytest.mark.parametrize("polarity, source", [("n", "IFEED fed 0 1.000000e-05"), ("p", "IFEED vdd fed 1.000000e-05")])
def test_the_transient_deck_with_an_ideal_source(sizing, polarity, source):
    sizing["design"] = dict(sizing["design"], polarity=polarity)
    lines = divider.tran_deck(sizing, SS_85, NETLIST, "x", "ideal").splitlines()
    assert source in lines and not any(line.startswith("XMF") for line in lines)
    assert "VIIN iin fed 0" in lines if polarity == "n" else "VIIN fed iin 0" in lines
    mirrored = divider.tran_deck(sizing, SS_85, NETLIST, "x").splitlines()
    assert sum(line.startswith("XMF") for line in mirrored) == 2
    assert divider.tran_run(sizing, SS_85, NETLIST, "build", "x", "ideal").name == "tran_ss_85_ideal"
    with pytest.raises(BenchError, match="no feed 'ideel'"):
        divider.tran_deck(sizing, SS_85, NETLIST, "x", "ideel")


def test_the_few_code_sweep_must_end_on_full_scale(sizing):
    assert "VCODE 0 63 21" in divider.sweep_deck(sizing, SS_85, NETLIST, "x", 0.5, every=21)
    with pytest.raises(BenchError, match="does not end on code 63"):
        divider.sweep_deck(sizing, SS_85, NETLIST, "x", 0.5, every=10)


def test_the_transient_deck(sizing):
    deck = divider.tran_deck(sizing, SS_85, NETLIST, "x")
    lines = deck.splitlines()
    assert lines[0].startswith("cdn6_n code steps 0 to 63 and back")
    assert ".param vdump=0.75" in lines
    assert "XMR read read mirs mirs sg13_lv_pmos w=10u l=1u ng=1" in lines
    assert "CREAD read 0 5.000000e-13" in lines
    assert "VD5 d5 0 PWL(0 0 1.000000e-07 0 1.010000e-07 1.2 1.010000e-05 1.2 1.010100e-05 0)" in lines
    assert "tran 2.000000e-09 2.010000e-05 0 2.000000e-09" in lines
    assert any(line.startswith("option") and "method=gear" in line for line in lines)


# the real netlist

@pytest.mark.ngspice
def test_the_sweep_on_the_schematic_at_a_few_codes(tmp_path):
    sizing = sizingfile.load(SIZING)
    netlist = divider.check_netlist(NETLIST, "cdn6_n")
    run = divider.sweep_run(sizing, TT_27, netlist, tmp_path, "pytest", 0.75, every=21)
    result = spice.execute(run, "ihp-sg13g2")
    sweep = divider.read_sweep(sizing, TT_27, run, result, every=21)
    middle = arrays.point_index("x", sweep.out_volts, 0.75)
    full, zero, iin = sweep.out_current[-1, middle], sweep.out_current[0, middle], sweep.in_current[-1, middle]
    assert full == pytest.approx(iin, rel=0.01)
    assert zero == pytest.approx(iin / 64, rel=0.25)
    figures = headroom.sweep_figures(TT_27, 0.75, sweep, NMOS, MOVE_LSB)
    values = [figures.change[1], figures.change_full, figures.compliance_v, figures.input_margin_v, figures.gain]
    values += [value for entry in figures.linearity for value in (entry.dnl[1], entry.inl[1])]
    assert np.all(np.isfinite(values))
    assert 0.2 <= figures.compliance_v <= 0.5

    # the mirror alone must give the current that the divider drew from it at the same voltage
    run = divider.mirror_run(sizing, TT_27, tmp_path, "pytest")
    volts, current = divider.mirror_curve(run.name, spice.execute(run, "ihp-sg13g2")["mirror.raw"], NMOS)
    there, share = arrays.mirror_share(run.name, volts, current, sweep.in_volts[-1, middle], divider.MIRROR_REFERENCE_V)
    assert there == pytest.approx(iin, rel=1e-3)
    assert iin == pytest.approx(10e-6, rel=0.05) and 0.85 < share < 1.0


@pytest.mark.parametrize("first, read", [("0.5", 0.0005), ("1.0", 0.001)])
def test_a_node_voltage_just_above_zero_is_read(tmp_path, pdk_root, first, read):
    nodes = f"[{first}, 180.7, 233.3, 278.5, 318.7, 358.3, 410.1]"
    sizing = sizingfile.load(sizing_with(tmp_path, entry(node_mv=nodes)))
    assert headroom.predictions(sizing, "s", allow_missing=True)["ss_85"].input_v == pytest.approx(read)
