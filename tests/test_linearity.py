import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ladder_sizer import linearity
from ladder_sizer.linearity import LinearityError, worst_code


@pytest.mark.parametrize("codes, values, expected", [
    ([1, 2], [0.3, -0.5], (2, -0.5)),
    ([1, 2], [-0.5, 0.3], (1, -0.5)),
    ([1, 2], [0.5, -0.3], (1, 0.5)),
    ([1, 2], [-0.3, 0.5], (2, 0.5)),
    ([0, 1, 2, 3], [0.0, 0.01, -0.02, 0.015], (2, -0.02)),
])
def test_largest_magnitude_in_either_order(codes, values, expected):
    assert worst_code(codes, values) == expected


# INL at tt 85 C with OUT and DUMP at 0.75 V: codes 15 and 48 mirror each other
MIRROR = 0.031949


@pytest.mark.parametrize("codes, values", [
    ([15, 48], [-MIRROR, np.nextafter(MIRROR, 1.0)]),
    ([15, 48], [np.nextafter(-MIRROR, -1.0), MIRROR]),
    ([48, 15], [np.nextafter(MIRROR, 1.0), -MIRROR]),
    ([48, 15], [MIRROR, np.nextafter(-MIRROR, -1.0)]),
])
def test_tie_in_the_last_bit_goes_to_the_lowest_code(codes, values):
    code, value = worst_code(codes, values)
    assert code == 15 and value < 0


@pytest.mark.parametrize("codes, values, expected", [
    ([15, 48], [-0.03194, 0.03186], 15),
    ([48, 15], [0.03186, -0.03194], 15),
    ([15, 48], [-0.03184, 0.03196], 48),
    ([48, 15], [0.03196, -0.03184], 48),
])
def test_values_are_compared_at_four_places(codes, values, expected):
    # 0.03194 and 0.03186 both write as 0.0319; 0.03196 writes as 0.0320
    assert worst_code(codes, values)[0] == expected


def test_decimals_set_the_tie():
    assert worst_code([15, 48], [-0.031, 0.0316], decimals=2)[0] == 15
    assert worst_code([15, 48], [-0.031, 0.0316], decimals=3)[0] == 48


def test_value_is_returned_unrounded():
    assert worst_code([3], [0.123456789]) == (3, 0.123456789)


@pytest.mark.parametrize("codes, values", [
    ([], []),
    ([1, 2], [0.1]),
    ([1], [0.1, 0.2]),
    ([[1, 2]], [[0.1, 0.2]]),
])
def test_missing_values_fail(codes, values):
    with pytest.raises(LinearityError, match="no value, or no code for every value"):
        worst_code(codes, values)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf")])
def test_value_that_is_not_a_number_fails(bad):
    with pytest.raises(LinearityError, match="not a number"):
        worst_code([1, 2], [0.1, bad])


def test_code_given_twice_fails():
    with pytest.raises(LinearityError, match="a code is given twice"):
        worst_code([5, 5], [0.1, -0.1])


@pytest.mark.parametrize("codes, values", [([15, 48], [-0.03186, 0.03194]), ([48, 15], [0.03194, -0.03186])])
def test_a_tie_at_four_places_goes_to_the_lowest_code_though_the_higher_is_larger_beyond(codes, values):
    # both are written as 0.0319; code 48 is the larger only in the fifth place
    assert worst_code(codes, values) == (15, -0.03186)


# LSB, DNL and INL

FULL = 63
CODES = np.arange(FULL + 1)
IIN_A = 10e-6
UNIT = IIN_A / (FULL + 1)
IIN = np.full(FULL + 1, IIN_A)


def ladder(dnl=None):
    """I_OUT of every code with the given DNL; the DNL must sum to zero so that the LSB stays UNIT."""
    steps = np.ones(FULL)
    for code, value in (dnl or {}).items():
        steps[code - 1] += value
    assert abs(sum((dnl or {}).values())) < 1e-12
    return UNIT * np.concatenate(([1.0], 1.0 + np.cumsum(steps)))


def placed(inl):
    """I_OUT of every code with the given INL; codes 0 and 63 must stay on the line."""
    offsets = np.zeros(FULL + 1)
    for code, value in inl.items():
        offsets[code] = value
    assert offsets[0] == 0.0 and offsets[-1] == 0.0
    return UNIT * (1.0 + CODES + offsets)


def test_exact_ladder_has_no_dnl_or_inl():
    assert linearity.lsb_current("x", CODES, ladder()) == pytest.approx(UNIT)
    assert np.max(np.abs(linearity.dnl("x", CODES, ladder()))) < 1e-9
    assert np.max(np.abs(linearity.inl("x", CODES, ladder()))) < 1e-9


def test_dnl_and_inl_of_known_steps():
    currents = ladder({10: 0.3, 40: -0.4, 50: 0.1})
    values = linearity.dnl("x", CODES, currents)
    assert values.size == FULL
    assert values[9] == pytest.approx(0.3) and values[39] == pytest.approx(-0.4)
    assert values[49] == pytest.approx(0.1)
    integral = linearity.inl("x", CODES, currents)
    assert integral[0] == pytest.approx(0.0, abs=1e-12) and integral[-1] == pytest.approx(0.0, abs=1e-12)
    assert integral[10] == pytest.approx(0.3) and integral[40] == pytest.approx(-0.1)
    assert integral[50] == pytest.approx(0.0, abs=1e-12)


def test_a_step_over_several_codes_is_shared_out():
    codes = np.array([0, 21, 42, 63])
    currents = ladder({21: 0.21, 42: -0.21})[codes]
    assert linearity.dnl("x", codes, currents) == pytest.approx([0.01, -0.01, 0.0], abs=1e-12)


def test_the_figures_of_a_known_ladder():
    currents = ladder({10: 0.3, 40: -0.4, 50: 0.1})
    result = linearity.figures("x", CODES, currents, IIN)
    assert result.lsb == pytest.approx(UNIT, rel=1e-12)
    assert result.dnl == (40, pytest.approx(-0.4)) and result.dnl_lsb == pytest.approx(0.4)
    assert result.inl == (10, pytest.approx(0.3)) and result.inl_lsb == pytest.approx(0.3)
    assert result.gain_error_pct == pytest.approx(0.0, abs=1e-9)


def test_the_figures_are_frozen():
    result = linearity.figures("x", CODES, ladder(), IIN)
    with pytest.raises(AttributeError):
        result.dnl_lsb = 0.0


# worst code, largest positive against largest negative

@pytest.mark.parametrize("dnl, code, value", [
    ({10: 0.3, 40: -0.4, 50: 0.1}, 40, -0.4), ({10: -0.4, 40: 0.3, 50: 0.1}, 10, -0.4),
    ({10: 0.45, 40: -0.2, 50: -0.25}, 10, 0.45), ({10: -0.2, 40: 0.45, 50: -0.25}, 40, 0.45)])
def test_worst_dnl_keeps_its_code_and_sign(dnl, code, value):
    worst = worst_code(CODES[1:], linearity.dnl("x", CODES, ladder(dnl)))
    assert worst[0] == code and worst[1] == pytest.approx(value)
    result = linearity.figures("x", CODES, ladder(dnl), IIN)
    assert result.dnl == (code, pytest.approx(value)) and result.dnl_lsb == pytest.approx(abs(value))


@pytest.mark.parametrize("high, low, code, value", [
    ((10, 0.3), (40, 0.4), 40, -0.4), ((40, 0.3), (10, 0.4), 10, -0.4),
    ((10, 0.45), (40, 0.2), 10, 0.45), ((40, 0.45), (10, 0.2), 40, 0.45)])
def test_worst_inl_keeps_its_code_and_sign(high, low, code, value):
    currents = placed({high[0]: high[1], low[0]: -low[1]})
    worst = worst_code(CODES, linearity.inl("x", CODES, currents))
    assert worst[0] == code and worst[1] == pytest.approx(value)
    result = linearity.figures("x", CODES, currents, IIN)
    assert result.inl == (code, pytest.approx(value)) and result.inl_lsb == pytest.approx(abs(value))


@pytest.mark.parametrize("low, high", [(-0.03186, 0.03194), (0.03186, -0.03194)])
def test_a_tie_at_four_places_gives_the_lower_code_and_the_true_largest_magnitude(low, high):
    # code 15 sits off by low and code 48 by high; both write as 0.0319, and DNL ties at 15, 16, 48 and 49
    result = linearity.figures("x", CODES, placed({15: low, 48: high}), IIN)
    assert result.inl == (15, pytest.approx(low)) and result.dnl == (15, pytest.approx(low))
    assert result.inl_lsb == pytest.approx(0.03194) and result.dnl_lsb == pytest.approx(0.03194)


# broken sweeps

def without(values, index):
    return np.delete(np.asarray(values, dtype=float), index)


@pytest.mark.parametrize("codes, currents, message", [
    (None, ladder(), "the code axis is missing"),
    (np.array([]), ladder(), "the code axis is empty"),
    (5.0, ladder(), "the code axis is a single number"),
    (CODES[:1], ladder()[:1], "the code axis holds one code"),
    (np.where(CODES == 17, np.nan, CODES), ladder(), "the code axis holds a NaN"),
    (np.where(CODES == 17, np.inf, CODES), ladder(), "the code axis holds a NaN or infinite value"),
    (["0", "one"], ladder()[:2], "the code axis holds a value that is not a number"),
    (np.stack([CODES, CODES]), ladder(), "the code axis is not one column"),
    (np.where(CODES == 17, 17.5, CODES), ladder(), "code 17.5 on the code axis is not a whole number"),
    (CODES + np.where(CODES == 17, 2e-6, 0.0), ladder(), "code 17.000002 on the code axis is not a whole number"),
    (CODES + 1, ladder(), "the code axis starts at 1, not 0"),
    (CODES[::-1], ladder(), "the code axis starts at 63, not 0"),
    (np.where(CODES == 17, 16, CODES), ladder(), "does not rise from code 16 to 16"),
    (np.where(CODES == 17, 18, np.where(CODES == 18, 17, CODES)), ladder(), "does not rise from code 18 to 17"),
    (CODES, None, "I_OUT is missing"),
    (CODES, np.array([]), "I_OUT is empty"),
    (CODES, ladder()[:-1], "I_OUT holds 63 codes, the code axis 64"),
    (CODES[:-1], ladder(), "I_OUT holds 64 codes, the code axis 63"),
    (CODES, np.where(CODES == 17, np.nan, ladder()), "I_OUT holds a NaN"),
    (CODES, ladder()[::-1], "I_OUT does not rise from code 0 to code 63"),
    (CODES, np.full(64, 1e-6), "does not rise"),
    (CODES, ladder() - np.where(CODES == 63, 63 * UNIT + 1e-15, 0.0), "does not rise")])
def test_a_broken_ladder_fails(codes, currents, message):
    for call in (lambda: linearity.dnl("x", codes, currents), lambda: linearity.inl("x", codes, currents),
                 lambda: linearity.lsb_current("x", codes, currents),
                 lambda: linearity.figures("x", codes, currents, IIN)):
        with pytest.raises(LinearityError, match=f"^x: .*{message}"):
            call()


def test_a_ladder_that_just_rises_has_an_lsb():
    currents = ladder() - np.where(CODES == 63, 63 * UNIT - 1e-15, 0.0)
    assert linearity.lsb_current("x", CODES, currents) == pytest.approx(1e-15 / 63, rel=1e-3)


@pytest.mark.parametrize("in_current, message", [
    (None, "I_IN is missing"),
    (IIN[:-1], "I_IN holds 63 codes, the code axis 64"),
    (np.append(IIN, IIN_A), "I_IN holds 65 codes, the code axis 64"),
    (np.stack([IIN, IIN]), "I_IN is not one column"),
    (np.where(CODES == 17, np.nan, IIN), "I_IN holds a NaN"),
    (np.where(CODES == 63, 0.0, IIN), "I_IN at the last code is 0 A, not positive"),
    (np.where(CODES == 63, -IIN_A, IIN), "I_IN at the last code is -1e-05 A, not positive")])
def test_a_broken_input_current_fails(in_current, message):
    with pytest.raises(LinearityError, match=f"^x: {message}"):
        linearity.figures("x", CODES, ladder(), in_current)


def test_codes_within_the_tolerance_count_as_whole():
    codes = CODES + np.where(CODES % 2, 0.9e-6, -0.9e-6)
    currents = ladder({10: 0.3, 40: -0.4, 50: 0.1})
    assert linearity.figures("x", codes, currents, IIN) == linearity.figures("x", CODES, currents, IIN)
    assert linearity.figures("x", codes, currents, IIN).dnl[0] == 40


def test_a_code_just_below_a_whole_number_keeps_its_number():
    codes = np.where(CODES == 40, 40 - 1e-9, CODES)
    assert linearity.figures("x", codes, ladder({10: 0.3, 40: -0.4, 50: 0.1}), IIN).dnl[0] == 40


# gain error

@pytest.mark.parametrize("out_a, in_a, expected", [
    (10.05e-6, 10e-6, 0.5), (9.95e-6, 10e-6, -0.5), (9.8e-6, 10e-6, -2.0), (10e-6, 9.8e-6, 2.0408163265)])
def test_gain_error_keeps_its_sign(out_a, in_a, expected):
    out_current = np.append(ladder()[:-1], out_a)
    in_current = np.full(FULL + 1, in_a)
    assert linearity.gain_error_pct("x", out_current, in_current) == pytest.approx(expected)
    assert linearity.figures("x", CODES, out_current, in_current).gain_error_pct == pytest.approx(expected)


def test_gain_error_reads_the_last_code_only():
    in_current = np.linspace(-1e-6, 10e-6, FULL + 1)
    assert linearity.gain_error_pct("x", ladder(), in_current) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("out_current, in_current, message", [
    ([1e-6, 2e-6], [1e-6], "I_OUT holds 2 codes and I_IN 1"),
    ([[1e-6, 2e-6]], [1e-6, 2e-6], "I_OUT is not one column"),
    ([1e-6, 2e-6], [[1e-6, 2e-6]], "I_IN is not one column"),
    ([1e-6, 2e-6], [1e-6, 0.0], "I_IN at the last code is 0 A, not positive"),
    ([1e-6, 2e-6], [1e-6, -2e-6], "I_IN at the last code is -2e-06 A, not positive"),
    ([1e-6, np.nan], [1e-6, 2e-6], "I_OUT holds a NaN"),
    ([1e-6, 2e-6], None, "I_IN is missing")])
def test_a_gain_error_that_cannot_be_taken_fails(out_current, in_current, message):
    with pytest.raises(LinearityError, match=f"^x: {message}"):
        linearity.gain_error_pct("x", out_current, in_current)


# stored cases and a second route to DNL and INL

CASES = Path(__file__).resolve().parent / "cases" / "linearity"
SCRIPT = CASES / "make_ladders.py"
GENERATED = ("exact.csv", "random_steps.csv", "dnl_past.csv", "dnl_inside.csv", "inl_past.csv", "inl_inside.csv")
COLUMNS = "code,i_out_a,i_in_a"
BUILT = re.compile(r"built to have DNL ([+-]\d+\.\d+) LSB at code (\d+), INL ([+-]\d+\.\d+) LSB at code (\d+) "
                   r"and a gain error of ([+-]\d+\.\d+) %")


def stored_cases():
    return sorted(CASES.glob("*.csv"))


def built_cases():
    return [path for path in stored_cases() if BUILT.search(path.read_text().partition("\n")[0])]


def read_case(path):
    """(comment line, codes, I_OUT, I_IN) of a stored case."""
    lines = path.read_text().splitlines()
    assert len(lines) > 2 and lines[0].startswith("# "), f"{path.name} does not begin with a comment line"
    assert lines[1] == COLUMNS, f"{path.name} has columns {lines[1]!r}, not {COLUMNS!r}"
    table = np.loadtxt(lines[2:], delimiter=",", ndmin=2)
    assert table.shape[1] == 3, f"{path.name} has {table.shape[1]} columns"
    return lines[0], table[:, 0], table[:, 1], table[:, 2]


def endpoint_twin(codes, out_current):
    """DNL and INL in LSB, INL first from the line through the end points and DNL as its slope."""
    codes = np.rint(codes)
    line = np.polyfit(codes[[0, -1]], out_current[[0, -1]], 1)
    integral = (out_current - np.polyval(line, codes)) / line[0]
    return np.diff(integral) / np.diff(codes), integral


def test_the_stored_cases_are_there():
    names = [path.name for path in stored_cases()]
    assert names, f"there is no stored case in {CASES}"
    assert set(GENERATED) <= set(names)


def test_the_stored_cases_are_what_their_script_writes(tmp_path):
    subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], check=True)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(GENERATED)
    for name in GENERATED:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} differs from its script"


@pytest.mark.parametrize("path", stored_cases(), ids=lambda path: path.name)
def test_the_twin_agrees_on_a_stored_case(path):
    _, codes, out_current, in_current = read_case(path)
    # every code, and every third one so that each step spans three codes
    for keep in (slice(None), np.arange(0, codes.size, 3)):
        differential, integral = endpoint_twin(codes[keep], out_current[keep])
        assert np.max(np.abs(linearity.dnl(path.name, codes[keep], out_current[keep]) - differential)) <= 1e-9
        assert np.max(np.abs(linearity.inl(path.name, codes[keep], out_current[keep]) - integral)) <= 1e-9
    differential, integral = endpoint_twin(codes, out_current)
    result = linearity.figures(path.name, codes, out_current, in_current)
    assert result.dnl_lsb == pytest.approx(np.max(np.abs(differential)), abs=1e-9)
    assert result.inl_lsb == pytest.approx(np.max(np.abs(integral)), abs=1e-9)


@pytest.mark.parametrize("path", built_cases(), ids=lambda path: path.name)
def test_a_stored_case_has_the_figures_its_comment_gives(path):
    comment, codes, out_current, in_current = read_case(path)
    dnl_value, dnl_code, inl_value, inl_code, gain = BUILT.search(comment).groups()
    result = linearity.figures(path.name, codes, out_current, in_current)
    assert result.dnl == (int(dnl_code), pytest.approx(float(dnl_value), abs=5e-5))
    assert result.inl == (int(inl_code), pytest.approx(float(inl_value), abs=5e-5))
    assert result.gain_error_pct == pytest.approx(float(gain), abs=5e-5)


@pytest.mark.parametrize("name, key, code, past", [
    ("dnl_past.csv", "dnl", 32, True), ("dnl_inside.csv", "dnl", 32, False),
    ("inl_past.csv", "inl", 21, True), ("inl_inside.csv", "inl", 21, False)])
def test_a_case_just_past_or_just_inside_half_an_lsb(name, key, code, past):
    _, codes, out_current, in_current = read_case(CASES / name)
    result = linearity.figures(name, codes, out_current, in_current)
    magnitude = getattr(result, f"{key}_lsb")
    assert getattr(result, key) == (code, pytest.approx(magnitude))
    assert magnitude == pytest.approx(0.501 if past else 0.499, abs=1e-9)
    assert (magnitude > 0.5) == past
    other = "inl" if key == "dnl" else "dnl"
    assert getattr(result, f"{other}_lsb") < 0.4


@pytest.mark.parametrize("text, message", [
    ("code,i_out_a,i_in_a\n0,1,1\n1,2,1\n", "does not begin with a comment line"),
    ("# a ladder\ncode,i_out_a\n0,1\n1,2\n", "has columns 'code,i_out_a'"),
    ("# a ladder\n", "does not begin with a comment line")])
def test_a_garbled_stored_case_fails(tmp_path, text, message):
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(AssertionError, match=message):
        read_case(path)
