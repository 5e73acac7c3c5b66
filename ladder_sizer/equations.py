"""Section 3 of "Low Voltage Digitally Controlled CMOS Current Conveyor" (El-Adawy, Soliman, Elwan),
derived in sympy and checked against the paper's own forms before any sizing code may use them."""

import functools
import math
from numbers import Integral, Real
from typing import NamedTuple

import sympy
from sympy import IndexedBase, Rational, Sum, Symbol, sqrt

from . import LadderError

# exact values for the numeric checks of (10): S_0 = 3 and a pair W/L of 5/2
FIRST_VALUE = 3
PAIR_WIDTH, PAIR_LENGTH = 5, 2
GAIN_BITS = 6
LADDER_STEPS = 6
VMIN_BITS = range(1, 9)
# the float table forms against the exact forms
TABLE_TOLERANCE = 1e-12


class EquationError(LadderError):
    pass


class Check(NamedTuple):
    name: str
    passed: bool
    detail: str


# symbols
BITS = Symbol("n", integer=True, positive=True)
CELL = Symbol("i", integer=True, nonnegative=True)
BIT = IndexedBase("a")
IIN = Symbol("I_I", positive=True)
MAX_CURRENT = Symbol("I_M", positive=True)
MU_COX = Symbol("mu_Cox", positive=True)
VT = Symbol("V_T", real=True)
WIDTH = Symbol("W", positive=True)
LENGTH = Symbol("L", positive=True)
FIRST = Symbol("S_0", positive=True)
PREVIOUS = Symbol("S_prev", positive=True)
LINE = Symbol("S_i", positive=True)
UT = Symbol("U_T", positive=True)
RATIO = Symbol("r", positive=True)


def overdrive(current, w_over_l):
    """Square law, I = (mu Cox / 2)(W/L)(V_GS - V_T)^2, solved for V_GS - V_T."""
    return sqrt(2 * current / (MU_COX * w_over_l))


# paper forms

def paper_gain(bits):
    """(8)"""
    return (1 + Sum(2**CELL * BIT[CELL], (CELL, 0, bits - 1))) / 2**bits


def paper_dump(bits):
    """(7) as I_O2 / I_I, with the complement of a_i as in (3)."""
    return Sum(2**CELL * (1 - BIT[CELL]), (CELL, 0, bits - 1)) / 2**bits


def paper_ladder(previous):
    """(10), W_i/L_i from W_(i-1)/L_(i-1)."""
    return 1 / (sqrt(1 / previous) + sqrt(LENGTH / (2 * WIDTH)))**2


def paper_vmin(bits):
    """(11)"""
    half = 1 / sqrt(2)
    return sqrt(IIN / (MU_COX * WIDTH / LENGTH)) * (1 - half**bits) / (1 - half)


def closed_ladder(first, step):
    return 1 / (sqrt(1 / first) + step * sqrt(LENGTH / (2 * WIDTH)))**2


# derivations

def one_solution(solutions, what):
    if len(solutions) != 1:
        raise EquationError(f"sympy found {len(solutions)} solutions for {what}, not one")
    return solutions[0]


def cell_inputs():
    """I_Ii of cell i from (4) and (5), with cell n-1 taking I_I."""
    current = sympy.Function("I")
    general = sympy.rsolve(current(CELL + 1) - 2 * current(CELL), current(CELL))
    if general is None:
        raise EquationError("rsolve found no solution of (4) and (5)")
    constants = general.free_symbols - {CELL}
    constant = one_solution(sorted(constants, key=str), "the constant of (4) and (5)")
    start = one_solution(sympy.solve(sympy.Eq(general.subs(CELL, BITS - 1), IIN), constant),
                         "the start of (4) and (5)")
    return general.subs(constant, start)


def derive_outputs():
    """I_O1 by (6) and I_O2 by (7), from (2) and (3) on the cell inputs."""
    inputs = cell_inputs()
    output = inputs.subs(CELL, 0) / 2 + Sum(BIT[CELL] * inputs / 2, (CELL, 0, BITS - 1))
    dump = Sum((1 - BIT[CELL]) * inputs / 2, (CELL, 0, BITS - 1))
    return output, dump


def derive_gain():
    output, _ = derive_outputs()
    return output / IIN


def derive_ladder():
    """W_i/L_i of MB_i from W_(i-1)/L_(i-1), at the saturation edge of MA3.

    MA3 has its gate on V_B(i-1), and its drain is the common source of the pair above, whose
    gate is on V_Bi. Every line is a grounded diode at I_M, and a pair device carries I_M / 2.
    We follow (10) as it is printed, with the index growing up the stack. The paper's cells are
    numbered the other way (cell 0 is on top and V_B0 is the highest line), so a ladder that
    starts at the MSB cell counts its lines down.
    """
    def line(w_over_l):
        return VT + overdrive(MAX_CURRENT, w_over_l)

    pair_source = line(LINE) - VT - overdrive(MAX_CURRENT / 2, WIDTH / LENGTH)
    # V_DS = V_GS - V_T, so the drain sits one V_T under the gate
    edge = sympy.Eq(pair_source, line(PREVIOUS) - VT)
    return one_solution(sympy.solve(edge, LINE), "the saturation edge of MA3")


def derive_overdrive_sum(bits):
    """Pair overdrives of the stack, cell j from the bottom carrying I_I / 2^j."""
    level = Symbol("j", integer=True, nonnegative=True)
    return Sum(overdrive(IIN / 2**(level + 1), WIDTH / LENGTH), (level, 0, bits - 1))


def derive_composite():
    """Middle node of a weak-inversion self-cascode over its lower device's source, in terms of r.

    The upper device is saturated, so its drain term is dropped. The lower device has its source
    on the reference node and its drain on the middle node X.
    """
    unit = Symbol("I_0", positive=True)
    upper, lower = Symbol("S_upper", positive=True), Symbol("S_lower", positive=True)
    upper_current, lower_current = Symbol("I_upper", positive=True), Symbol("I_lower", positive=True)
    pinch, middle = Symbol("V_P", real=True), Symbol("V_X", real=True)

    def law(w_over_l, source, drain_term):
        return unit * w_over_l * sympy.exp(pinch / UT) * (sympy.exp(-source / UT) - drain_term)

    equations = [sympy.Eq(upper_current, law(upper, middle, 0)),
                 sympy.Eq(lower_current, law(lower, 0, sympy.exp(-middle / UT)))]
    solution = one_solution(sympy.solve(equations, [middle, pinch], dict=True), "the self-cascode")
    return solution[middle].subs(upper, RATIO * lower * upper_current / lower_current)


# checks

def shorten(expression, limit=160):
    text = str(expression)
    return text if len(text) <= limit else text[:limit] + " ..."


def vanishes(*expressions):
    """Holds only when sympy reduces every expression to exactly 0."""
    for expression in expressions:
        reduced = sympy.simplify(expression)
        # simplify can stop at a sum of terms that cancel only once expanded
        if reduced is not sympy.S.Zero:
            reduced = sympy.simplify(sympy.expand(reduced))
        if reduced is not sympy.S.Zero:
            return False, f"leaves {shorten(reduced)}"
    return True, "reduces to 0"


def check_inputs():
    inputs = cell_inputs()
    return vanishes(inputs.subs(CELL, CELL - 1) - inputs / 2, inputs.subs(CELL, BITS - 1) - IIN)


def check_gain():
    return vanishes(derive_gain() - paper_gain(BITS))


def check_kcl():
    output, dump = derive_outputs()
    return vanishes(output + dump - IIN)


def check_dump():
    _, dump = derive_outputs()
    return vanishes(dump / IIN - paper_dump(BITS))


def code_bits(code, bits):
    return {BIT[index]: (code >> index) & 1 for index in range(bits)}


def check_gain_codes():
    derived = derive_gain().subs(BITS, GAIN_BITS).doit()
    paper = paper_gain(GAIN_BITS).doit()
    for code in range(2**GAIN_BITS):
        values = code_bits(code, GAIN_BITS)
        exact = Rational(1 + code, 2**GAIN_BITS)
        passed, detail = vanishes(derived.subs(values) - exact, paper.subs(values) - exact)
        if not passed:
            return False, f"code {code}: {detail}"
    return True, f"{2**GAIN_BITS} codes exact"


def check_ladder():
    return vanishes(derive_ladder() - paper_ladder(PREVIOUS))


def check_ladder_closed():
    step = Symbol("k", integer=True, nonnegative=True)
    return vanishes(paper_ladder(closed_ladder(FIRST, step)) - closed_ladder(FIRST, step + 1),
                    closed_ladder(FIRST, 0) - FIRST)


def pair_values():
    return {WIDTH: PAIR_WIDTH, LENGTH: PAIR_LENGTH}


def check_ladder_steps():
    first = sympy.Integer(FIRST_VALUE)
    value = first
    for step in range(LADDER_STEPS + 1):
        passed, detail = vanishes(closed_ladder(first, step).subs(pair_values()) - value)
        if not passed:
            return False, f"i = {step}: {detail}"
        value = paper_ladder(value).subs(pair_values())
    return True, f"i = 0 to {LADDER_STEPS} exact"


def check_vmin():
    return vanishes(derive_overdrive_sum(BITS).doit() - paper_vmin(BITS))


def check_vmin_bits():
    for bits in VMIN_BITS:
        passed, detail = vanishes(derive_overdrive_sum(bits).doit() - paper_vmin(bits))
        if not passed:
            return False, f"n = {bits}: {detail}"
    return True, f"n = {VMIN_BITS.start} to {VMIN_BITS.stop - 1} exact"


def check_composite():
    return vanishes(derive_composite() - UT * sympy.log(1 + RATIO))


def close(value, exact):
    return math.isclose(value, float(exact), rel_tol=TABLE_TOLERANCE, abs_tol=0.0)


def check_tables():
    derived = derive_gain().subs(BITS, GAIN_BITS).doit()
    for code in range(2**GAIN_BITS):
        if not close(table_gain(code, GAIN_BITS), derived.subs(code_bits(code, GAIN_BITS))):
            return False, f"gain at code {code}"

    pair = PAIR_WIDTH / PAIR_LENGTH
    numbers = {MAX_CURRENT: Rational(1, 10**5), MU_COX: Rational(3, 10**4), VT: Rational(2, 5),
               IIN: Rational(1, 10**5)}
    widths = table_ladder(FIRST_VALUE, pair, LADDER_STEPS + 1)
    lines = table_lines(FIRST_VALUE, pair, LADDER_STEPS + 1, float(numbers[MAX_CURRENT]), float(numbers[MU_COX]),
                        float(numbers[VT]))
    for step, (width, line) in enumerate(zip(widths, lines)):
        exact = closed_ladder(sympy.Integer(FIRST_VALUE), step).subs(pair_values())
        if not (close(width, exact) and close(line, (VT + overdrive(MAX_CURRENT, exact)).subs(numbers))):
            return False, f"ladder or line at i = {step}"

    for bits in VMIN_BITS:
        exact = derive_overdrive_sum(bits).doit().subs(pair_values()).subs(numbers)
        if not close(table_overdrive_sum(float(numbers[IIN]), float(numbers[MU_COX]), pair, bits), exact):
            return False, f"overdrive sum at n = {bits}"

    composite = derive_composite()
    for ratio in (Rational(1, 10), Rational(1), Rational(7, 2)):
        step = composite.subs({RATIO: ratio, UT: 1})
        if not (close(table_composite_step(float(ratio)), step)
                and close(table_composite_ratio(float(step)), ratio)):
            return False, f"self-cascode at r = {ratio}"
    return True, "within a relative 1e-12"


def checks():
    return [("(4) and (5) solved for the cell input currents", check_inputs),
            ("(8) gain from (2) to (5), general n", check_gain),
            ("(7) KCL, I_O1 + I_O2 = I_I, general n", check_kcl),
            ("(7) dump current with the complemented bits, general n", check_dump),
            (f"(8) at all {2**GAIN_BITS} codes of {GAIN_BITS} bits", check_gain_codes),
            ("(10) from the saturation edge of MA3", check_ladder),
            ("(10) closed form, general i", check_ladder_closed),
            (f"(10) closed form against the recursion, i = 0 to {LADDER_STEPS}", check_ladder_steps),
            ("(11) as the sum of the pair overdrives, general n", check_vmin),
            (f"(11) at n = {VMIN_BITS.start} to {VMIN_BITS.stop - 1}", check_vmin_bits),
            ("weak-inversion self-cascode, V_X = U_T ln(1 + r)", check_composite),
            ("table forms against the sympy forms", check_tables)]


def verify():
    results = []
    for name, check in checks():
        try:
            passed, detail = check()
        except Exception as error:
            passed, detail = False, f"{type(error).__name__}: {error}"
        results.append(Check(name, passed is True, detail))
    return results


@functools.cache
def require():
    """Runs the checks once per process and raises if any fails.

    A failure raises, so it is not cached and the next call runs the checks again.
    """
    failed = [result for result in verify() if not result.passed]
    if failed:
        raise EquationError("the equation checks fail: "
                            + "; ".join(f"{result.name} ({result.detail})" for result in failed))


def summary(results):
    lines = [f"{result.name}: {'holds' if result.passed else 'FAILS, ' + result.detail}" for result in results]
    held = sum(result.passed for result in results)
    lines.append(f"{held} of {len(results)} equation checks hold")
    return "\n".join(lines)


# table forms

def table_gain(code, bits):
    return (1 + code) / 2**bits


def table_ladder(first, pair_w_over_l, count):
    widths = [first]
    while len(widths) < count:
        widths.append(1 / (math.sqrt(1 / widths[-1]) + math.sqrt(1 / (2 * pair_w_over_l)))**2)
    return widths


def table_lines(first, pair_w_over_l, count, current, mu_cox, vt):
    return [vt + math.sqrt(2 * current / (mu_cox * width)) for width in table_ladder(first, pair_w_over_l, count)]


def table_overdrive_sum(iin, mu_cox, w_over_l, bits):
    half = 1 / math.sqrt(2)
    return math.sqrt(iin / (mu_cox * w_over_l)) * (1 - half**bits) / (1 - half)


def table_composite_ratio(step_ut):
    return math.expm1(step_ut)


def table_composite_step(ratio):
    return math.log1p(ratio)


def whole(value, name, low):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < low:
        raise EquationError(f"{name} must be an integer of at least {low}, not {value!r}")
    return int(value)


def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise EquationError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


def gain(code, bits):
    """alpha of (8), with bit i of the code as a_i."""
    require()
    bits = whole(bits, "the number of bits", 1)
    code = whole(code, "the code", 0)
    if code >= 2**bits:
        raise EquationError(f"code {code} does not fit in {bits} bits")
    return table_gain(code, bits)


def composite_ratio(step_ut):
    """r of a self-cascode whose middle node sits step_ut (in U_T) over the lower source."""
    require()
    return table_composite_ratio(positive(step_ut, "the self-cascode step"))


def composite_step(ratio):
    """Middle node of a self-cascode over the lower source, in U_T, for the ratio r."""
    require()
    return table_composite_step(positive(ratio, "the self-cascode ratio"))


def square_law_ladder(s0, pair_w_over_l, count):
    """W/L of the grounded diodes MB_0 to MB_(count-1), from MB_0's by (10)."""
    require()
    return table_ladder(positive(s0, "W/L of MB_0"), positive(pair_w_over_l, "the pair's W/L"),
                        whole(count, "the number of lines", 1))


def square_law_lines(s0, pair_w_over_l, count, current, mu_cox, vt):
    """Gate voltages of those diodes, each carrying current."""
    require()
    if isinstance(vt, bool) or not isinstance(vt, Real) or not math.isfinite(vt):
        raise EquationError(f"V_T must be a finite number, not {vt!r}")
    return table_lines(positive(s0, "W/L of MB_0"), positive(pair_w_over_l, "the pair's W/L"),
                       whole(count, "the number of lines", 1), positive(current, "the line current"),
                       positive(mu_cox, "mu Cox"), float(vt))


def overdrive_sum(iin, mu_cox, w_over_l, bits):
    """V_min of (11)."""
    require()
    return table_overdrive_sum(positive(iin, "the input current"), positive(mu_cox, "mu Cox"),
                               positive(w_over_l, "the pair's W/L"), whole(bits, "the number of bits", 1))
