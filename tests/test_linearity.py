import numpy as np
import pytest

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
