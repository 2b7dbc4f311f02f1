import math

import pytest

from vref.trimsearch import TrimError, bits, err_pct, search, steps_pct, tpin_aim

LSB = 0.0013
R3 = 315e3
TESTER = 100e6


def trimmer(vref_mid, lsb=LSB, r3=R3):
    """A synthetic part: VREF rises one LSB a code; TPIN is VREF divided by R3 and the tester."""
    def vref(code):
        return vref_mid * (1 + lsb * (code - 16))

    def read(code):
        return vref(code) * TESTER / (TESTER + r3)
    return vref, read


def best_by_hand(read, aim):
    return min(range(32), key=lambda code: abs(read(code) - aim))


def test_aim_and_error_figures():
    assert tpin_aim() == pytest.approx(0.750 * (1 - 315e3 / 100e6), rel=1e-12)
    assert tpin_aim() == pytest.approx(0.7476375, rel=1e-12)
    assert err_pct(0.7515) == pytest.approx(0.2)
    assert err_pct(0.7485) == pytest.approx(-0.2)
    assert err_pct(0.75) == 0
    assert err_pct(1.0, target=0.5) == pytest.approx(100)


def test_bits_map_code_to_pins():
    assert bits(16) == {"b0": 0, "b1": 0, "b2": 0, "b3": 0, "b4": 1}
    assert bits(0b10101) == {"b0": 1, "b1": 0, "b2": 1, "b3": 0, "b4": 1}
    with pytest.raises(ValueError):
        bits(32)


@pytest.mark.parametrize("vref_mid, code", [
    (0.750, 16),
    (0.750 * (1 + 3 * LSB), 13),
    (0.750 * (1 - 5.2 * LSB), 21),
])
def test_known_best_code(vref_mid, code):
    vref, read = trimmer(vref_mid)
    result = search(read)
    assert result.code == code == best_by_hand(read, tpin_aim())
    assert result.reading == read(code)
    assert abs(err_pct(vref(code))) <= 100 * LSB / 2


def test_aiming_at_tpin_not_at_750():
    # 0.3% high at mid code; aiming TPIN at 0.750 would leave VREF 0.31% high in mode 00
    vref, read = trimmer(0.750 * 1.003)
    right = search(read)
    wrong = search(read, r3=0)
    assert right.aim == pytest.approx(0.7476375)
    assert wrong.aim == 0.750
    assert right.code == 14
    assert wrong.code == 16
    assert abs(err_pct(vref(right.code))) < 0.065
    assert err_pct(vref(wrong.code)) > 0.2


def test_record_holds_every_reading_once():
    vref, read = trimmer(0.750 * (1 + 3 * LSB))
    calls = []

    def counted(code):
        calls.append(code)
        return read(code)
    result = search(counted)
    assert calls[:2] == [16, 8]
    assert len(calls) == len(set(calls))
    assert [code for code, _ in result.record] == calls
    assert all(volts == read(code) for code, volts in result.record)
    assert result.code in calls


def test_best_code_at_the_bottom_end():
    vref, read = trimmer(0.750 * 1.03)
    result = search(read)
    assert result.code == 0
    assert (0, read(0)) in result.record


def test_best_code_at_the_top_end():
    vref, read = trimmer(0.750 * 0.97)
    result = search(read)
    assert result.code == 31
    assert [code for code, _ in result.record] == [16, 24, 28, 30, 31]


def test_upper_neighbour_wins_when_nearer():
    # code 10 reads 0.2 LSB above the aim: successive approximation stops at 9, 10 is nearer
    aim = tpin_aim()
    step = aim * LSB

    def read(code):
        return aim + (code - 10 + 0.2) * step
    assert search(read).code == 10

    def read_low(code):
        return aim + (code - 10 + 0.8) * step
    assert search(read_low).code == 9


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_reading_fails(bad):
    with pytest.raises(TrimError, match="not a finite voltage"):
        search(lambda code: bad if code == 8 else 0.75 + 0.001 * (code - 16))


@pytest.mark.parametrize("bad", [0.0, -0.75, 1.8, 7.5e5])
def test_reading_out_of_range_fails(bad):
    with pytest.raises(TrimError, match="outside the sane range"):
        search(lambda code: bad if code == 8 else 0.75 + 0.001 * (code - 16))


def test_reading_not_a_number_fails():
    with pytest.raises(TrimError, match="not a number"):
        search(lambda code: None)


def test_falling_readings_fail():
    # trim polarity reversed: code 8 reads above code 16
    with pytest.raises(TrimError, match="do not rise with the code"):
        search(lambda code: 0.75 - 0.001 * (code - 16))


def test_stuck_bit_fails():
    # TRIM2 does nothing: codes 12 and 8 read alike
    vref, read = trimmer(0.750 * (1 + 3 * LSB))
    with pytest.raises(TrimError, match="do not rise with the code"):
        search(lambda code: read(code & ~0b00100))


def test_read_that_raises_fails_with_its_cause():
    def read(code):
        if code == 8:
            raise OSError("tester lost contact")
        return 0.75 + 0.001 * (code - 16)
    with pytest.raises(TrimError, match="reading code 8 failed: tester lost contact") as caught:
        search(read)
    assert isinstance(caught.value.__cause__, OSError)


def test_steps_of_a_uniform_code_ladder():
    volts = [0.735 * 1.0013 ** code for code in range(32)]
    steps = steps_pct(volts)
    assert len(steps) == 31
    assert all(abs(step - 0.13) < 1e-9 for step in steps)


def test_steps_keep_the_sign_of_a_falling_step():
    volts = [0.74 + 0.001 * code for code in range(32)]
    volts[10], volts[11] = volts[11], volts[10]
    steps = steps_pct(volts)
    assert steps[9] > 0.2 and steps[10] < 0
    assert min(steps) == steps[10]


@pytest.mark.parametrize("volts, match", [
    ([0.75] * 31, "31 readings"),
    ([], "0 readings"),
    ([0.75] * 31 + [math.nan], "code 31 read nan"),
    ([0.75] * 31 + ["x"], "not a number"),
    ([0.0] + [0.75] * 31, "code 0 read 0.0"),
])
def test_steps_refuse_missing_or_garbled_readings(volts, match):
    with pytest.raises(ValueError, match=match):
        steps_pct(volts)
