import math
from pathlib import Path

import pytest

from vref.boxmethod import box_tc, read_curve, tc_ppm, worst_tc, write_curve

CASES = Path(__file__).parent / "cases"


def curve(name):
    return read_curve(CASES / name)


def test_linear_ramp_gives_its_slope():
    box = box_tc(*curve("linear_30ppm.csv"))
    assert box.tc_ppm == pytest.approx(30.0, rel=1e-6)
    assert box.vnom_from == "27 degC"
    assert box.vnom == pytest.approx(0.75, rel=1e-12)


def test_falling_ramp_gives_a_positive_box():
    assert tc_ppm(*curve("linear_minus_30ppm.csv")) == pytest.approx(30.0, rel=1e-6)


def test_parabola_box_is_its_span_over_the_mean():
    # top 0.75 V at 40 degC; lowest at 125 degC, 85 K away: span 1e-6 * 85^2 = 7.225 mV
    # no 27 degC point, so Vnom is the mean: 0.75 - 1e-6 * 2412.5 = 0.7475875 V
    box = box_tc(*curve("parabola.csv"))
    assert box.vnom_from == "mean"
    assert box.vnom == pytest.approx(0.7475875, rel=1e-9)
    assert box.tc_ppm == pytest.approx(7.225e-3 / (0.7475875 * 165) * 1e6, rel=1e-6)
    assert box.tc_ppm == pytest.approx(58.5722, abs=1e-3)


def test_nominal_at_27_is_used_when_sampled():
    temps = [-40, 27, 125]
    volts = [0.74, 0.75, 0.76]
    box = box_tc(temps, volts)
    assert box.vnom == 0.75 and box.vnom_from == "27 degC"
    assert box.tc_ppm == pytest.approx(0.02 / (0.75 * 165) * 1e6)
    mean = box_tc([-40, 30, 125], volts)
    assert mean.vnom_from == "mean" and mean.vnom == pytest.approx(0.75)


def test_worst_of_named_curves_either_order():
    low = ([-40, 27, 125], [0.7495, 0.75, 0.7505])
    high = ([-40, 27, 125], [0.748, 0.75, 0.752])
    assert worst_tc({"tt": low, "ff": high}) == ("ff", pytest.approx(0.004 / (0.75 * 165) * 1e6))
    assert worst_tc({"ff": high, "tt": low}) == ("ff", pytest.approx(0.004 / (0.75 * 165) * 1e6))
    assert worst_tc({"a": curve("linear_30ppm.csv"), "b": curve("parabola.csv")})[0] == "b"
    assert worst_tc({"b": curve("parabola.csv"), "a": curve("linear_30ppm.csv")})[0] == "b"


def test_worst_names_the_bad_curve():
    with pytest.raises(ValueError, match="curve ss: .*NaN"):
        worst_tc({"tt": curve("linear_30ppm.csv"), "ss": ([-40, 27], [0.75, math.nan])})
    with pytest.raises(ValueError, match="no curves"):
        worst_tc({})


@pytest.mark.parametrize("name, message", [
    ("header_only.csv", "at least two points, got 0"),
    ("single.csv", "at least two points, got 1"),
    ("nan.csv", "voltage is NaN or infinite"),
    ("inf.csv", "voltage is NaN or infinite"),
    ("unsorted.csv", "not sorted"),
    ("duplicate.csv", "duplicate temperature 27"),
    ("zero_nominal.csv", "not positive"),
])
def test_bad_tables_fail_clearly(name, message):
    with pytest.raises(ValueError, match=message):
        box_tc(*curve(name))


@pytest.mark.parametrize("name, message", [
    ("empty.csv", "empty table"),
    ("garbled.csv", "line 3 is not two numbers"),
    ("short_row.csv", "line 3 has 1 fields"),
])
def test_garbled_files_fail_clearly(name, message):
    with pytest.raises(ValueError, match=message):
        read_curve(CASES / name)


def test_bad_arguments_fail_clearly():
    with pytest.raises(ValueError, match="3 temperatures but 2 voltages"):
        box_tc([-40, 27, 125], [0.75, 0.75])
    with pytest.raises(ValueError, match="temperature is NaN"):
        box_tc([-40, math.nan], [0.75, 0.75])
    with pytest.raises(ValueError, match="must be numbers"):
        box_tc(["cold", "hot"], [0.75, 0.75])
    with pytest.raises(ValueError, match="at least two points, got 0"):
        box_tc([], [])
    with pytest.raises(ValueError, match="not positive"):
        box_tc([-40, 27, 125], [0.1, -0.2, 0.1])


def test_curve_file_round_trip(tmp_path):
    temps, volts = curve("parabola.csv")
    write_curve(tmp_path / "tc.csv", temps, volts)
    assert read_curve(tmp_path / "tc.csv") == (temps, volts)
