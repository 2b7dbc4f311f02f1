"""Trim by shape: the slope gains, the estimate and the codes computed from readings and step tables."""
import numpy as np
import pytest

from vref import strategies as st
from vref import trimsearch as ts
from vref.tempsearch import grids

TEMPS = np.array(grids()[0])
BINARY = tuple(0.000625 * 2 ** k for k in range(6))  # 0.0625% an LSB


def tables(**change):
    codes = np.arange(32)
    base = dict(v27=0.75 + 0.001 * (codes - 16), slope=1e-6 * (codes - 16), aim_slope=0.0, weights=BINARY,
                ratio=1.0, target=0.750)
    base.update(change)
    return st.Tables(**base)


def cov(var_a, cov_ab):
    return np.array([[var_a, cov_ab, 0], [cov_ab, 1, 0], [0, 0, 1]])


def test_slope_gains_known_answer():
    covariances = {"taps": cov(4.0, -2.0), "pair": cov(1.0, 0.5), "legs": cov(3.0, -1.0)}
    gains = st.slope_gains(covariances, {"lumped": ["taps", "legs"], "pair": ["pair"]})
    assert gains["lumped"] == pytest.approx(-3.0 / 7.0)
    assert gains["pair"] == pytest.approx(0.5)
    with pytest.raises(ValueError, match="two parts"):
        st.slope_gains(covariances, {"lumped": ["taps"], "pair": ["taps"]})
    with pytest.raises(ValueError, match="no covariance"):
        st.slope_gains(covariances, {"lumped": ["amp"]})
    with pytest.raises(ValueError, match="does not vary"):
        st.slope_gains({"taps": cov(0.0, 0.0)}, {"lumped": ["taps"]})


def test_estimate_slope_splits_the_known_share():
    gains = {"lumped": -2.0, "pair": 0.5}
    assert st.estimate_slope(1.0, {}, gains) == pytest.approx(-2.0)
    assert st.estimate_slope(1.0, {"pair": 0.4}, gains) == pytest.approx(-2.0 * 0.6 + 0.5 * 0.4)
    with pytest.raises(ValueError):
        st.estimate_slope(1.0, {"taps": 0.1}, gains)


def test_out_code_known_answers():
    t = tables()
    assert st.out_code(0.750, 32, t) == 32
    assert st.out_code(0.750 * (1 - 0.005), 32, t) == 40  # 0.5% low: 8 steps of 0.0625% up
    assert st.out_code(0.750 * (1 + 0.005), 32, t) == 24
    assert st.out_code(0.750, 40, t) == 40  # read on target at code 40: stays
    assert st.out_code(0.700, 32, t) == 63
    assert st.out_code(0.800, 32, t) == 0
    with pytest.raises(ValueError):
        st.out_code(0.0, 32, t)


def test_ptat_code_nearest():
    t = tables()
    assert st.ptat_code(2.2e-6, t) == 18
    assert st.ptat_code(2.6e-6, t) == 19
    assert st.ptat_code(-2.7e-6, t) == 13
    assert st.ptat_code(1.0, t) == 31


def test_choose_known_answer():
    t = tables()
    gains = {"lumped": -0.002}
    # 1 mV above the mid code's VREF: slope estimated -2 uV/K, so PTAT code 18; VREF 0.753 V there, 6.4 steps high
    assert st.choose(0.751, {}, t, gains) == (18, 26)
    # 1 mV below: code 14, VREF 0.747 V there
    assert st.choose(0.749, {}, t, gains) == (14, 38)
    # the output trim alone keeps the PTAT code at the aim's
    assert st.choose(0.751, {}, t, gains, ptat=False) == (16, 30)
    # a tester load that reads 1% low is divided out
    assert st.choose(0.751 * 0.99, {}, t._replace(ratio=0.99), gains) == (18, 26)


def test_tables_garbled_fail():
    with pytest.raises(ValueError, match="rise"):
        st.check_tables(tables(v27=0.75 - 0.001 * np.arange(32)))
    with pytest.raises(ValueError, match="32"):
        st.check_tables(tables(v27=np.ones(31)))
    with pytest.raises(ValueError, match="finite"):
        st.check_tables(tables(slope=np.r_[np.nan, 1e-6 * np.arange(31)]))
    with pytest.raises(ValueError, match="bit 3"):
        st.check_tables(tables(weights=BINARY[:3] + (0.5,) + BINARY[4:]))
    with pytest.raises(ValueError, match="5 output weights"):
        st.check_tables(tables(weights=BINARY[:5]))
    with pytest.raises(ValueError, match="out of range"):
        st.check_tables(tables(ratio=0.5))
    with pytest.raises(ValueError, match="positive voltage"):
        st.choose(float("nan"), {}, tables(), {"lumped": 0.0})


def test_aim_slope_cancels_a_linear_curve_and_keeps_a_bow_balanced():
    line = 0.75 + 5e-6 * (TEMPS - 27)
    assert st.aim_slope(TEMPS, line, 5e-6) == pytest.approx(0.0, abs=2e-8)
    bow = 0.75 - 1e-8 * (TEMPS - 42.5) ** 2  # symmetric about the range's middle: no slope to add
    assert st.aim_slope(TEMPS, bow, 0.0) == pytest.approx(0.0, abs=2e-8)
    assert st.aim_slope(TEMPS, bow + 3e-6 * (TEMPS - 27), 3e-6) == pytest.approx(0.0, abs=2e-8)


def test_out_code_follows_unequal_bit_weights():
    # bit 5 weighs 1.8% rather than 2%: code 0 is 1.8% below the mid code
    weights = BINARY[:5] + (0.018,)
    t = tables(weights=weights)
    assert st.out_scale(0, weights) == pytest.approx(1 - 0.018)
    assert st.out_code(0.750 * (1 - 0.018), 0, t) == 32  # read at code 0, 1.8% low: on target at mid code
    assert st.out_code(0.750, 0, t) == 0


class Dies:
    """Dies read together: die i reads TPIN = aim (1 + err_i) scale(code); each call is one tester round."""

    def __init__(self, errors, weights, bad=None):
        self.errors, self.weights, self.bad, self.calls = list(errors), weights, bad, []

    def one(self, die, code):
        if die == self.bad:
            return float("nan")
        return ts.tpin_aim() * (1 + self.errors[die]) * ts.out_scale(code, self.weights)

    def __call__(self, codes):
        self.calls.append(list(codes))
        return [self.one(i, c) for i, c in enumerate(codes)]


@pytest.mark.parametrize("order", [1, -1])
def test_output_trims_are_output_trim_die_by_die(order):
    # the table is production's binary one; the dies' own bits are 3% lighter, so some need the verify read twice
    weights = tuple(0.97 * w for w in BINARY)
    errors = [0.0, 0.0038, -0.0061, 0.0151, -0.0189, 0.00031][::order]
    dies = Dies(errors, weights)
    got = st.output_trims(dies, len(errors), BINARY)
    for die, result in enumerate(got):
        want = ts.output_trim(lambda code, die=die: dies.one(die, code), weights=BINARY)
        assert result == want
        assert result.ptat == ts.PTAT_CODE
    assert dies.calls[0] == [32] * len(errors)  # every die read first at the mid code
    assert 2 <= len(dies.calls) <= 3  # one round for each read a die takes at most
    assert max(len(r.record) for r in got) == len(dies.calls)


def test_output_trims_name_the_die_whose_reading_fails():
    dies = Dies([0.0, 0.001, 0.002], BINARY, bad=1)
    with pytest.raises(ts.TrimError, match="die 1"):
        st.output_trims(dies, 3, BINARY)
    with pytest.raises(ValueError, match="2 readings for 3 dies"):
        st.output_trims(lambda codes: [0.75, 0.75], 3, BINARY)
    with pytest.raises(ValueError, match="bit 0"):
        st.output_trims(dies, 3, (0.0,) + BINARY[1:])
