"""Worst corner and mismatch statistics."""

import math
from dataclasses import dataclass


@dataclass
class Spread:
    mean: float
    sigma: float
    low: float
    high: float

    @property
    def bound(self):
        """Largest magnitude within mean +/- 3 sigma, for a limit on |x|."""
        return max(abs(self.low), abs(self.high))


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: {value!r} was not measured")
    return number


def worst_corner(values, limit):
    """Return (corner, value) nearest to failing a 'min' or 'max' limit.

    A max limit is worst at the largest value, a min limit at the smallest.
    Ties go to the corner whose name sorts first, so the answer does not
    depend on the order in which the corners were run.
    """
    if limit not in ("min", "max"):
        raise ValueError(f"the limit must be 'min' or 'max', not {limit!r}")
    if not values:
        raise ValueError("no corners to pick from")

    checked = {str(corner): _finite(corner, value) for corner, value in values.items()}
    sign = 1 if limit == "max" else -1
    corner = min(checked, key=lambda name: (-sign * checked[name], name))
    return corner, checked[corner]


def three_sigma(samples):
    """Mean and sample sigma (n - 1) of mismatch samples, with mean +/- 3 sigma."""
    numbers = [_finite(f"sample {index}", value) for index, value in enumerate(samples)]
    if len(numbers) < 2:
        raise ValueError(f"a sigma needs at least two samples, got {len(numbers)}")

    mean = math.fsum(numbers) / len(numbers)
    sigma = math.sqrt(math.fsum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1))
    return Spread(mean=mean, sigma=sigma, low=mean - 3 * sigma, high=mean + 3 * sigma)
