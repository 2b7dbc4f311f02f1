"""VREF over temperature for the box method: the whole fine grid, or a coarse grid and a climb to each extremum."""
import math
import numbers
from typing import NamedTuple

from vref.boxmethod import NOMINAL_TEMP

LOW = -40.0
HIGH = 125.0
FINE = 5.0
COARSE = 15.0  # divides the 165 K range; every third fine point


class Curve(NamedTuple):
    temps: list  # the points simulated, sorted
    volts: list
    points: int  # simulations run


def _steps(span, step, what):
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"the {what} step is {step!r}, not a positive number")
    count = round(span / step)
    if count < 1 or abs(count * step - span) > 1e-9 * max(1.0, abs(span)):
        raise ValueError(f"the {what} step {step:g} does not divide {span:g} K")
    return count


def grids(low=LOW, high=HIGH, fine=FINE, coarse=COARSE, extra=(NOMINAL_TEMP,)):
    """(fine grid, its coarse subset): both hold the ends and the extra temperatures; sorted floats."""
    for name, value in (("low", low), ("high", high)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the range's {name} end is {value!r}, not a finite temperature")
    if not high > low:
        raise ValueError(f"empty range: {low:g} to {high:g} degC")
    span = high - low
    n_fine = _steps(span, fine, "fine")
    n_coarse = _steps(span, coarse, "coarse")
    if n_fine % n_coarse:
        raise ValueError(f"the coarse step {coarse:g} is not a whole number of fine steps {fine:g}")
    for t in extra:
        if not (isinstance(t, (int, float)) and low <= t <= high):
            raise ValueError(f"extra temperature {t!r} is outside {low:g} to {high:g} degC")
    fine_temps = {round(low + k * span / n_fine, 9) for k in range(n_fine + 1)}
    coarse_temps = {round(low + k * span / n_coarse, 9) for k in range(n_coarse + 1)}
    extra = {round(float(t), 9) for t in extra}
    return sorted(fine_temps | extra), sorted(coarse_temps | extra)


class _Points:
    """evaluate(temp) -> volts, each temperature once; a value that is not a finite number fails."""

    def __init__(self, evaluate, temps):
        self.evaluate, self.temps, self.volts = evaluate, temps, {}

    def __call__(self, i):
        if i not in self.volts:
            t = self.temps[i]
            v = self.evaluate(t)
            if isinstance(v, bool) or not isinstance(v, numbers.Real):
                raise ValueError(f"VREF at {t:g} degC is {v!r}, not a number")
            v = float(v)
            if not math.isfinite(v):
                raise ValueError(f"VREF at {t:g} degC is {v}, not a finite voltage")
            self.volts[i] = v
        return self.volts[i]

    def curve(self):
        done = sorted(self.volts)
        return Curve([self.temps[i] for i in done], [self.volts[i] for i in done], len(done))


def full_grid(evaluate, low=LOW, high=HIGH, fine=FINE, extra=(NOMINAL_TEMP,)):
    """Every point of the fine grid."""
    temps, _ = grids(low, high, fine, fine, extra)
    points = _Points(evaluate, temps)
    for i in range(len(temps)):
        points(i)
    return points.curve()


def _climb(points, start, sign):
    """From start, step to the higher (sign -1: lower) fine neighbour until neither is."""
    i = start
    while True:
        best = i
        for j in (i - 1, i + 1):
            if 0 <= j < len(points.temps) and sign * points(j) > sign * points(best):
                best = j
        if best == i:
            return i
        i = best


def extremes(evaluate, low=LOW, high=HIGH, fine=FINE, coarse=COARSE, extra=(NOMINAL_TEMP,)):
    """The coarse grid, then a climb on the fine grid from the coarse maximum and from the coarse minimum.

    The ends and the extra temperatures are always simulated, so the box's span and nominal point
    are the full grid's. Its maximum and minimum are too whenever the curve has no extremum
    narrower than the coarse step: a peak (dip) that stands above (below) every coarse point off
    its slopes for a coarse step or more holds a coarse point, and the climb from there reaches its
    top. A narrower peak, or a second one of near equal height, can be missed.
    """
    temps, coarse_temps = grids(low, high, fine, coarse, extra)
    points = _Points(evaluate, temps)
    first = [temps.index(t) for t in coarse_temps]
    for i in first:
        points(i)
    _climb(points, max(first, key=points), +1)
    _climb(points, min(first, key=points), -1)
    return points.curve()
