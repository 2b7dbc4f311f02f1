"""Error shapes: the basis, the fit onto 1, T and VBE(T), the slope and the regression; garbled input fails."""
import math

import numpy as np
import pytest

from vref import shapes
from vref.tempsearch import grids

TEMPS = np.array(grids()[0])


def test_kappa_known_values_and_sign():
    assert shapes.kappa([27.0])[0] == pytest.approx(0.0, abs=1e-15)
    r = 398.15 / 300.15
    assert shapes.kappa([125.0])[0] == pytest.approx(r * math.log(r) - (r - 1))
    assert shapes.kappa([125.0])[0] == pytest.approx(0.04830, abs=2e-5)
    assert shapes.kappa([-40.0])[0] == pytest.approx(0.02701, abs=2e-5)
    with pytest.raises(ValueError):
        shapes.kappa([-300.0])


def test_fit_recovers_known_coefficients():
    e = 1.2e-3 - 3e-6 * (TEMPS - 27) + 5e-3 * shapes.kappa(TEMPS)
    (a, b, c), worst = shapes.fit(TEMPS, e)
    assert a == pytest.approx(1.2e-3, rel=1e-6)
    assert b == pytest.approx(-3e-6, rel=1e-6)
    assert c == pytest.approx(5e-3, rel=1e-6)
    assert worst < 1e-12
    # the same error on a reversed grid gives the same fit
    (a2, b2, c2), _ = shapes.fit(TEMPS[::-1], e[::-1])
    assert (a2, b2, c2) == pytest.approx((a, b, c), rel=1e-9)
    assert np.allclose(shapes.curve((a, b, c), TEMPS), e, atol=1e-12)


@pytest.mark.parametrize("temps, errors, match", [
    ([0, 10, 20], [0, 0, 0], "four or more"),
    ([0, 10, 20, 30], [0, 0, 0], "temperatures but"),
    ([-40, 0, 27, 125], [0, float("nan"), 0, 0], "four or more finite"),
    ([20, 25, 27, 30, 35], [0, 0, 0, 0, 0], "too little"),
])
def test_fit_refuses_bad_input(temps, errors, match):
    with pytest.raises(ValueError, match=match):
        shapes.fit(temps, errors)


def test_error_curve_takes_the_nominal_away():
    t, e = shapes.error_curve([125, -40, 27], [0.752, 0.751, 0.7505], [-40, 27, 125, 50], [0.750, 0.7500, 0.751, 0.7])
    assert list(t) == [-40, 27, 125]
    assert e == pytest.approx([0.001, 0.0005, 0.001])
    with pytest.raises(ValueError, match="not on the nominal"):
        shapes.error_curve([-40, 30], [0.75, 0.75], [-40, 27], [0.75, 0.75])
    with pytest.raises(ValueError, match="twice"):
        shapes.error_curve([-40, -40], [0.75, 0.75], [-40, 27], [0.75, 0.75])
    with pytest.raises(ValueError, match="NaN"):
        shapes.error_curve([-40, 27], [0.75, float("nan")], [-40, 27], [0.75, 0.75])


def test_slope_is_hot_less_cold_in_mv():
    volts = 0.75 + 2e-6 * (TEMPS - 27)
    assert shapes.slope_mv(TEMPS, volts) == pytest.approx(0.33, rel=1e-9)
    assert shapes.slope_mv(TEMPS[::-1], volts[::-1]) == pytest.approx(0.33, rel=1e-9)
    assert shapes.slope_mv(TEMPS, -volts) == pytest.approx(-0.33, rel=1e-9)
    with pytest.raises(ValueError, match="125"):
        shapes.slope_mv(TEMPS[:-1], volts[:-1])


def test_moments_known_answer():
    rows = [[1, 2, 3], [3, 2, 1], [2, 5, 2]]
    mean, cov = shapes.moments(rows)
    assert mean == pytest.approx([2, 3, 2])
    assert cov[0, 0] == pytest.approx(1.0)
    assert cov[1, 1] == pytest.approx(3.0)
    assert cov[0, 2] == pytest.approx(-1.0)
    with pytest.raises(ValueError, match="at least 3"):
        shapes.moments(rows[:2])
    with pytest.raises(ValueError, match="columns"):
        shapes.moments([[1, 2], [3, 4], [5, 6]])
    with pytest.raises(ValueError, match="NaN"):
        shapes.moments([[1, 2, 3], [3, 2, 1], [2, float("inf"), 2]])


def test_regression_known_answer_in_both_orders():
    x = np.array([-0.4, -0.1, 0.0, 0.2, 0.5])
    y = -5.4 * x + 0.3
    k, r, resid = shapes.regression(x, y)
    assert k == pytest.approx(-5.4)
    assert r == pytest.approx(-1.0)
    assert resid == pytest.approx(0.0, abs=1e-12)
    assert shapes.regression(x[::-1], y[::-1])[0] == pytest.approx(-5.4)
    noisy = y + np.array([0.1, -0.1, 0.1, -0.1, 0.0])
    k2, r2, resid2 = shapes.regression(x, noisy)
    assert -1 < r2 < -0.9 and resid2 > 0.05
    with pytest.raises(ValueError, match="does not vary"):
        shapes.regression([1, 1, 1], [1, 2, 3])
    with pytest.raises(ValueError, match="equal counts"):
        shapes.regression([1, 2, 3], [1, 2])
