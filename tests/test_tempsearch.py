import math

import pytest

from vref.boxmethod import box_tc
from vref.tempsearch import extremes, full_grid, grids


class Counted:
    """A curve that counts its evaluations and refuses a second one at any temperature."""

    def __init__(self, shape):
        self.shape, self.asked = shape, []

    def __call__(self, temp):
        assert temp not in self.asked, f"{temp} degC asked twice"
        self.asked.append(temp)
        return self.shape(temp)


def both(shape):
    """(search, full grid) of one shape, checked to be consistent."""
    counted = Counted(shape)
    found = extremes(counted)
    assert found.points == len(counted.asked) == len(found.temps)
    assert found.temps == sorted(counted.asked)
    assert found.volts == [shape(t) for t in found.temps]
    grid = full_grid(shape)
    assert grid.points == 35
    return found, grid


def peak_dip(curve):
    volts = dict(zip(curve.temps, curve.volts))
    return max(volts, key=volts.get), min(volts, key=volts.get)


def box(curve):
    return box_tc(curve.temps, curve.volts).tc_ppm


def test_grids_hold_the_ends_and_the_trim_temperature():
    fine, coarse = grids()
    assert fine == sorted([-40.0 + 5 * k for k in range(34)] + [27.0])
    assert coarse == [-40.0, -25.0, -10.0, 5.0, 20.0, 27.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0]
    assert set(coarse) <= set(fine)


def test_parabola_peak_between_coarse_points():
    # top 0.75 V at 40 degC, between 35 and 50; lowest at 125 degC, 85 K away: 7.225 mV
    # Vnom at 27 degC: 0.75 - 1e-6 * 13^2
    found, grid = both(lambda t: 0.75 - 1e-6 * (t - 40) ** 2)
    assert peak_dip(found) == (40.0, 125.0)
    assert box(found) == box(grid)
    assert box(found) == pytest.approx(7.225e-3 / (0.749831 * 165) * 1e6, rel=1e-9)
    assert box(found) == pytest.approx(58.39700, abs=1e-4)
    assert found.points == 17


def test_dip_between_coarse_points():
    found, grid = both(lambda t: 0.75 + 1e-6 * (t - 40) ** 2)
    assert peak_dip(found) == (125.0, 40.0)
    assert box(found) == box(grid)
    assert box(found) == pytest.approx(7.225e-3 / (0.750169 * 165) * 1e6, rel=1e-9)


def cubic(t, k=1e-8, sign=1):
    # max at -3 degC, min at 83 degC; on the 5 degC grid at -5 and 85
    u = t - 40
    return 0.75 + sign * k * (u ** 3 / 3 - 43 ** 2 * u)


def test_cubic_with_interior_max_and_min():
    found, grid = both(cubic)
    assert peak_dip(found) == (-5.0, 85.0)
    assert peak_dip(grid) == (-5.0, 85.0)
    assert box(found) == box(grid)
    # span 2 k (43^2 45 - 45^3 / 3) = 105660 k; Vnom 0.75 + k (43^2 13 - 13^3 / 3)
    vnom = 0.75 + 1e-8 * (43 ** 2 * 13 - 13 ** 3 / 3)
    assert box(found) == pytest.approx(105660e-8 / (vnom * 165) * 1e6, rel=1e-9)
    assert box(found) == pytest.approx(8.53553, abs=1e-4)


def test_cubic_with_max_and_min_swapped():
    found, grid = both(lambda t: cubic(t, sign=-1))
    assert peak_dip(found) == (85.0, -5.0)
    assert box(found) == box(grid)
    vnom = 0.75 - 1e-8 * (43 ** 2 * 13 - 13 ** 3 / 3)
    assert box(found) == pytest.approx(105660e-8 / (vnom * 165) * 1e6, rel=1e-9)


@pytest.mark.parametrize("slope", [30e-6, -30e-6])
def test_line_gives_its_slope_from_few_points(slope):
    found, grid = both(lambda t: 0.75 * (1 + slope * (t - 27)))
    assert peak_dip(found) == ((125.0, -40.0) if slope > 0 else (-40.0, 125.0))
    assert box(found) == pytest.approx(30.0, rel=1e-9)
    assert box(found) == box(grid)
    # 13 coarse points and one neighbour of each end
    assert found.points == 15
    assert sorted(set(found.temps) - set(grids()[1])) == [-35.0, 120.0]


@pytest.mark.parametrize("sign", [1, -1])
def test_extremum_at_an_end_and_at_the_trim_temperature(sign):
    # peak (dip) at 27 degC, the one point off the 5 degC grid; the far end is the other extreme
    found, grid = both(lambda t: 0.75 - sign * 1e-6 * (t - 27) ** 2)
    assert peak_dip(found) == ((27.0, 125.0) if sign > 0 else (125.0, 27.0))
    assert box(found) == box(grid)
    assert box(found) == pytest.approx(98 ** 2 * 1e-6 / (0.75 * 165) * 1e6, rel=1e-9)
    assert {25.0, 30.0} <= set(found.temps)


def test_peak_beyond_the_hot_end():
    found, grid = both(lambda t: 0.75 - 1e-6 * (t - 150) ** 2)
    assert peak_dip(found) == (125.0, -40.0)
    assert box(found) == box(grid)
    assert box(found) == pytest.approx((190 ** 2 - 25 ** 2) * 1e-6 / ((0.75 - 123 ** 2 * 1e-6) * 165) * 1e6,
                                       rel=1e-9)


def test_spike_narrower_than_the_coarse_step_is_missed():
    # the documented limit: a peak between 35 and 50 degC that the coarse points do not see
    spike = lambda t: 0.75 + 30e-6 * (t - 27) / 165 + (1e-3 if t in (40.0, 45.0) else 0.0)  # noqa: E731
    found, grid = both(spike)
    assert peak_dip(grid)[0] in (40.0, 45.0)
    assert peak_dip(found)[0] == 125.0
    assert box(found) < box(grid)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "0.75", True])
def test_garbled_voltage_fails(bad):
    shape = lambda t: bad if t == 50.0 else 0.75  # noqa: E731
    with pytest.raises(ValueError, match="VREF at 50 degC is"):
        extremes(shape)
    with pytest.raises(ValueError, match="VREF at 50 degC is"):
        full_grid(shape)


def test_garbled_voltage_met_in_the_climb_fails():
    shape = lambda t: math.nan if t == 45.0 else 0.75 - 1e-6 * (t - 40) ** 2  # noqa: E731
    with pytest.raises(ValueError, match="VREF at 45 degC is nan"):
        extremes(shape)


def test_evaluator_failure_passes_through():
    class Withheld(Exception):
        pass

    def shape(temp):
        if temp == 125.0:
            raise Withheld("not running")
        return 0.75

    with pytest.raises(Withheld, match="not running"):
        extremes(shape)


@pytest.mark.parametrize("kwargs, message", [
    (dict(low=27, high=27), "empty range"),
    (dict(low=125, high=-40), "empty range"),
    (dict(low=math.nan), "not a finite temperature"),
    (dict(coarse=20), "coarse step 20 does not divide 165 K"),
    (dict(fine=4), "fine step 4 does not divide 165 K"),
    (dict(fine=0), "not a positive number"),
    (dict(coarse=-15), "not a positive number"),
    (dict(coarse=300), "does not divide"),
    (dict(low=-40, high=80, fine=10, coarse=15), "not a whole number of fine steps"),
    (dict(extra=(130,)), "outside -40 to 125"),
])
def test_bad_grid_fails(kwargs, message):
    with pytest.raises(ValueError, match=message):
        extremes(lambda t: 0.75, **kwargs)
