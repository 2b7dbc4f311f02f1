import math

import pytest

from vref.trimsearch import TrimError, bits, err_pct, search, steps_pct, tpin_aim

LSB = 0.0013
R3 = 365e3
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
    assert tpin_aim() == pytest.approx(0.750 * (1 - 365e3 / 100e6), rel=1e-12)
    assert tpin_aim() == pytest.approx(0.7472625, rel=1e-12)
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
    # 0.3% high at mid code; aiming TPIN at 0.750 would leave VREF 0.36% high in mode 00
    vref, read = trimmer(0.750 * 1.003)
    right = search(read)
    wrong = search(read, r3=0)
    assert right.aim == pytest.approx(0.7472625)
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


# the output-scale trim and production's procedure

from vref.trimsearch import (OUT_MID, OUT_WEIGHTS, PTAT_CODE, Codes, as_codes, fit_weights,  # noqa: E402
                             nearest_code, out_bits, out_scale, output_trim)


def output_part(vref_mid, weights=OUT_WEIGHTS, r3=R3):
    """A synthetic part: VREF at each output code from bit weights; TPIN is VREF divided by R3 and the tester."""
    def vref(code):
        return vref_mid * out_scale(code, weights)

    def read(code):
        return vref(code) * TESTER / (TESTER + r3)
    return vref, read


def best_output_by_hand(read, aim):
    return min(range(64), key=lambda code: abs(read(code) - aim))


def test_out_bits_and_scale():
    assert out_bits(32) == {"o0": 0, "o1": 0, "o2": 0, "o3": 0, "o4": 0, "o5": 1}
    assert out_bits(0b101001) == {"o0": 1, "o1": 0, "o2": 0, "o3": 1, "o4": 0, "o5": 1}
    for bad in (-1, 64, 3.0, True):
        with pytest.raises(ValueError):
            out_bits(bad)
    weights = (0.001, 0.002, 0.004, 0.008, 0.016, 0.032)
    assert out_scale(32, weights) == 1
    assert out_scale(33, weights) == pytest.approx(1.001)
    assert out_scale(31, weights) == pytest.approx(1 - 0.032 + 0.031)
    assert out_scale(0, weights) == pytest.approx(1 - 0.032)
    assert out_scale(63, weights) == pytest.approx(1 + 0.031)


def test_codes_from_a_ptat_code_alone():
    assert as_codes(20) == Codes(20, OUT_MID)
    assert as_codes(Codes(3, 60)) == Codes(3, 60)
    with pytest.raises(ValueError):
        as_codes(Codes(32, 0))
    with pytest.raises(ValueError):
        as_codes(Codes(0, 64))


@pytest.mark.parametrize("error_pct, code", [(0.0, 32), (0.5, 24), (-0.5, 40), (1.2, 13), (-1.5, 56)])
def test_output_trim_known_codes(error_pct, code):
    # a part with the table's own steps: the first reading lands the code, the second confirms it
    vref, read = output_part(0.750 * (1 + error_pct / 100))
    result = output_trim(read, r3=R3)
    aim = tpin_aim(r3=R3)
    assert result.code == best_output_by_hand(read, aim)
    assert abs(result.code - code) <= 1
    assert result.ptat == PTAT_CODE
    assert result.codes == Codes(PTAT_CODE, result.code)
    assert len(result.record) <= 2
    assert abs(err_pct(vref(result.code))) <= 100 * OUT_WEIGHTS[0] * 0.51


def test_output_trim_sign_and_scale():
    # high VREF wants a lower code; a factor of 2 in the error moves the code by twice as much
    _, high = output_part(0.750 * 1.005)
    _, higher = output_part(0.750 * 1.010)
    _, low = output_part(0.750 * 0.995)
    c_high, c_higher, c_low = (output_trim(r, r3=R3).code for r in (high, higher, low))
    assert c_high < OUT_MID < c_low
    assert (OUT_MID - c_higher) == pytest.approx(2 * (OUT_MID - c_high), abs=1)


def test_output_trim_verify_read_takes_up_a_wrong_table():
    # the part's steps are 8% larger than the table's: the second reading moves the code, the third picks
    weights = tuple(1.08 * w for w in OUT_WEIGHTS)
    vref, read = output_part(0.750 * 1.012, weights=weights)
    result = output_trim(read, r3=R3)
    aim = tpin_aim(r3=R3)
    assert len(result.record) == 3
    assert result.code == best_output_by_hand(read, aim)


def test_output_trim_keeps_the_nearer_of_two_in_either_order():
    aim = tpin_aim(r3=R3)
    for first_nearer in (True, False):
        # readings at 32, then c1 and c2 from a part whose table is off: nearer one wins whichever came first
        weights = tuple((0.7 if first_nearer else 1.4) * w for w in OUT_WEIGHTS)
        _, read = output_part(0.750 * 0.991, weights=weights)
        result = output_trim(read, r3=R3)
        codes = [c for c, _ in result.record]
        best = min(codes, key=lambda c: abs(read(c) - aim))
        assert result.code == best


def test_output_trim_refuses_garbled_readings():
    _, read = output_part(0.750)
    for bad in (lambda c: "0.75 V", lambda c: math.nan, lambda c: 0.0, lambda c: 1.5):
        with pytest.raises(TrimError):
            output_trim(bad, r3=R3)

    def falling(code):
        return 0.76 - 0.0001 * code
    with pytest.raises(TrimError):
        output_trim(falling, r3=R3)

    def broken(code):
        raise RuntimeError("tester timed out")
    with pytest.raises(TrimError):
        output_trim(broken, r3=R3)
    with pytest.raises(ValueError):
        output_trim(read, weights=OUT_WEIGHTS[:5])
    with pytest.raises(ValueError):
        output_trim(read, weights=(0.001, 0.002, -0.004, 0.008, 0.016, 0.032))


def test_nearest_code_from_a_reading_off_the_mid_code():
    weights = (0.001, 0.002, 0.004, 0.008, 0.016, 0.032)
    # read at code 40 (1.008 of mid): the unscaled VREF is 0.75 exactly, so the aim 0.75 gives 32
    assert nearest_code(0.750 * 1.008, 40, 0.750, weights) == 32
    assert nearest_code(0.750 * 1.008, 40, 0.750 * 1.003, weights) == 35


def test_fit_weights_recovers_the_table():
    weights = (0.0006, 0.0013, 0.0024, 0.0051, 0.0097, 0.0199)
    volts = [0.75 * out_scale(c, weights) for c in range(64)]
    assert fit_weights(volts) == pytest.approx(weights, rel=1e-9)
    with pytest.raises(ValueError):
        fit_weights(volts[:63])
    with pytest.raises(ValueError):
        fit_weights(volts[:10] + ["x"] + volts[11:])
    with pytest.raises(ValueError):
        fit_weights(volts[:10] + [math.inf] + volts[11:])
