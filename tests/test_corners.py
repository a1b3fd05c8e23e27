import math

import pytest

from calmeas.corners import three_sigma, worst_corner

RUNS = [("tt", 201.0), ("slow", 176.5), ("fast", 224.0)]


@pytest.mark.parametrize("order", [RUNS, RUNS[::-1]])
def test_worst_corner_both_orders(order):
    values = dict(order)
    assert worst_corner(values, "max") == ("fast", 224.0)
    assert worst_corner(values, "min") == ("slow", 176.5)


def test_negative_figures():
    values = {"tt": -46.0, "slow": -41.5, "fast": -44.0}
    assert worst_corner(values, "max") == ("slow", -41.5)
    assert worst_corner(dict(reversed(values.items())), "min") == ("tt", -46.0)


def test_ties_do_not_depend_on_order():
    assert worst_corner({"slow": 3.0, "fast": 3.0, "tt": 1.0}, "max") == ("fast", 3.0)
    assert worst_corner({"tt": 1.0, "fast": 3.0, "slow": 3.0}, "max") == ("fast", 3.0)


def test_bad_corner_input():
    with pytest.raises(ValueError, match="no corners"):
        worst_corner({}, "max")
    with pytest.raises(ValueError, match="not measured"):
        worst_corner({"tt": 1.0, "slow": math.nan}, "min")
    with pytest.raises(ValueError, match="not a number"):
        worst_corner({"tt": "fail"}, "min")
    with pytest.raises(ValueError, match="'min' or 'max'"):
        worst_corner({"tt": 1.0}, "upper")


def test_three_sigma_uses_sample_sigma():
    spread = three_sigma([1.0, 2.0, 3.0, 4.0, 5.0])
    assert spread.mean == pytest.approx(3.0)
    assert spread.sigma == pytest.approx(math.sqrt(2.5))
    assert spread.high == pytest.approx(3.0 + 3 * math.sqrt(2.5))
    assert spread.low == pytest.approx(3.0 - 3 * math.sqrt(2.5))


def test_three_sigma_bound_takes_the_larger_side():
    spread = three_sigma([-4.0, -5.0, -6.0])
    assert spread.bound == pytest.approx(5.0 + 3.0)
    assert three_sigma([4.0, 5.0, 6.0]).bound == pytest.approx(8.0)


def test_three_sigma_needs_samples():
    with pytest.raises(ValueError, match="at least two"):
        three_sigma([])
    with pytest.raises(ValueError, match="at least two"):
        three_sigma([1.0])
    with pytest.raises(ValueError, match="not measured"):
        three_sigma([1.0, math.inf])
