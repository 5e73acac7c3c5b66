import math
import re

import pytest
import sympy

from ladder_sizer import LadderError, equations
from ladder_sizer.equations import EquationError


@pytest.fixture
def fresh_require():
    """Clear require's cache around a test that patches a form, so that no result leaks either way."""
    equations.require.cache_clear()
    yield
    equations.require.cache_clear()


def failed(results):
    return {result.name for result in results if not result.passed}


def test_every_check_holds(fresh_require):
    results = equations.verify()
    assert not failed(results), equations.summary(results)
    assert len(results) == 12
    assert equations.summary(results).splitlines()[-1] == "12 of 12 equation checks hold"
    equations.require()


def test_equation_error_is_a_ladder_error():
    assert issubclass(EquationError, LadderError)


def test_only_an_exact_zero_holds():
    assert equations.vanishes(sympy.Integer(0)) == (True, "reduces to 0")
    assert equations.vanishes(sympy.Float(0.0)) == (False, "leaves 0.0")
    assert equations.vanishes(sympy.Integer(0), sympy.Rational(1, 2**40)) == (False, "leaves 1/1099511627776")


# each check against a wrong side

PAPER_GAIN, PAPER_VMIN = equations.paper_gain, equations.paper_vmin


def wrong_gain(bits):
    return PAPER_GAIN(bits) + 1 / sympy.Integer(2)**bits


def wrong_ladder(previous):
    return 1 / (sympy.sqrt(1 / previous) + sympy.sqrt(equations.LENGTH / equations.WIDTH))**2


def wrong_vmin(bits):
    return PAPER_VMIN(bits + 1)


def wrong_composite():
    return equations.UT * sympy.log(equations.RATIO)


@pytest.mark.parametrize("name, replacement, checks", [
    ("paper_gain", wrong_gain, {"(8) gain from (2) to (5), general n", "(8) at all 64 codes of 6 bits"}),
    ("paper_ladder", wrong_ladder, {"(10) from the saturation edge of MA3", "(10) closed form, general i",
                                    "(10) closed form against the recursion, i = 0 to 6"}),
    ("paper_vmin", wrong_vmin, {"(11) as the sum of the pair overdrives, general n", "(11) at n = 1 to 8"}),
    # the table forms are compared with the derived self-cascode, so they fail with it
    ("derive_composite", wrong_composite, {"weak-inversion self-cascode, V_X = U_T ln(1 + r)",
                                           "table forms against the sympy forms"}),
])
def test_wrong_side_fails_its_checks(monkeypatch, fresh_require, name, replacement, checks):
    monkeypatch.setattr(equations, name, replacement)
    results = equations.verify()
    assert failed(results) == checks
    text = equations.summary(results)
    assert all(f"{check}: FAILS, " in text for check in checks)
    assert text.endswith(f"{12 - len(checks)} of 12 equation checks hold")
    with pytest.raises(EquationError) as caught:
        equations.require()
    assert str(caught.value).startswith("the equation checks fail: ")
    assert all(check in str(caught.value) for check in checks)


def test_wrong_form_shows_what_is_left(monkeypatch, fresh_require):
    monkeypatch.setattr(equations, "paper_gain", wrong_gain)
    monkeypatch.setattr(equations, "checks", lambda: [("gain", equations.check_gain)])
    assert equations.verify() == [("gain", False, "leaves -1/2**n")]


def test_exception_in_a_check_is_a_failure(monkeypatch, fresh_require):
    def broken():
        raise ValueError("no closed form")

    monkeypatch.setattr(equations, "derive_ladder", broken)
    monkeypatch.setattr(equations, "checks", lambda: [("ladder", equations.check_ladder)])
    assert equations.verify() == [("ladder", False, "ValueError: no closed form")]


def test_failing_check_blocks_use(monkeypatch, fresh_require):
    monkeypatch.setattr(equations, "paper_vmin", wrong_vmin)
    monkeypatch.setattr(equations, "checks", lambda: [("vmin", equations.check_vmin)])
    for call in (lambda: equations.gain(1, 6), lambda: equations.composite_step(1.0),
                 lambda: equations.square_law_ladder(1.0, 2.0, 3),
                 lambda: equations.overdrive_sum(1e-5, 3e-4, 2.0, 6)):
        with pytest.raises(EquationError, match="the equation checks fail: vmin"):
            call()


# gain

def test_gain_against_sympy_at_every_code():
    derived = equations.derive_gain().subs(equations.BITS, 6).doit()
    for code in range(64):
        exact = derived.subs({equations.BIT[index]: (code >> index) & 1 for index in range(6)})
        assert equations.gain(code, 6) == float(exact)


@pytest.mark.parametrize("code, expected", [(0, 1 / 64), (1, 2 / 64), (32, 33 / 64), (63, 1.0)])
def test_gain_at_known_codes(code, expected):
    assert equations.gain(code, 6) == expected


@pytest.mark.parametrize("code, bits, message", [
    (64, 6, "code 64 does not fit in 6 bits"),
    (-1, 6, "the code must be an integer of at least 0, not -1"),
    (1, 0, "the number of bits must be an integer of at least 1, not 0"),
    (1.5, 6, "the code must be an integer of at least 0, not 1.5"),
    (True, 6, "the code must be an integer"),
])
def test_garbled_gain_input(code, bits, message):
    with pytest.raises(EquationError, match=re.escape(message)):
        equations.gain(code, bits)


# self-cascode

def test_composite_ratio_and_step():
    assert abs(equations.composite_ratio(1.0) - (math.e - 1)) < 1e-12
    for step in (0.05, 1.0, 3.7):
        assert equations.composite_step(equations.composite_ratio(step)) == pytest.approx(step, rel=1e-14)


@pytest.mark.parametrize("call", [equations.composite_ratio, equations.composite_step])
@pytest.mark.parametrize("value", [0.0, -0.5, math.inf, math.nan])
def test_composite_needs_a_positive_value(call, value):
    with pytest.raises(EquationError, match="must be a positive finite number"):
        call(value)


# bias ladder

def test_ladder_lines_rise_and_follow_the_closed_form():
    s0, pair = 7.5, 2.0
    widths = equations.square_law_ladder(s0, pair, 7)
    assert len(widths) == 7 and widths[0] == s0
    assert all(later < earlier for earlier, later in zip(widths, widths[1:]))
    for step, width in enumerate(widths):
        closed = 1 / (math.sqrt(1 / s0) + step * math.sqrt(1 / (2 * pair)))**2
        assert width == pytest.approx(closed, rel=1e-13)

    lines = equations.square_law_lines(s0, pair, 7, 10e-6, 300e-6, 0.35)
    assert all(later > earlier for earlier, later in zip(lines, lines[1:]))
    assert lines[0] == pytest.approx(0.35 + math.sqrt(2 * 10e-6 / (300e-6 * s0)), rel=1e-14)
    # neighbouring lines are one pair overdrive at I_M / 2 apart
    pair_overdrive = math.sqrt(10e-6 / (300e-6 * pair))
    assert all(later - earlier == pytest.approx(pair_overdrive, rel=1e-12)
               for earlier, later in zip(lines, lines[1:]))


def test_garbled_ladder_input():
    with pytest.raises(EquationError, match="W/L of MB_0 must be a positive finite number"):
        equations.square_law_ladder(0.0, 2.0, 3)
    with pytest.raises(EquationError, match="the number of lines must be an integer of at least 1"):
        equations.square_law_ladder(1.0, 2.0, 0)


# compliance voltage

def test_overdrive_sum_is_the_direct_sum():
    iin, mu_cox, w_over_l = 10e-6, 300e-6, 4.0
    direct = sum(math.sqrt(2 * (iin / 2**(level + 1)) / (mu_cox * w_over_l)) for level in range(6))
    assert abs(equations.overdrive_sum(iin, mu_cox, w_over_l, 6) - direct) < 1e-12


def test_overdrive_sum_of_one_cell_is_one_pair_device():
    iin, mu_cox, w_over_l = 10e-6, 300e-6, 4.0
    assert equations.overdrive_sum(iin, mu_cox, w_over_l, 1) == math.sqrt(iin / (mu_cox * w_over_l))
