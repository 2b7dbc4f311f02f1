import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from vref import modelfit as fit

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model as bench  # noqa: E402

TEMPS = [-40, -10, 27, 60, 95, 125]


def pnp_vbe(temps, currents, nf=1.013, is0=5.5e-18, xti=5.6, eg=1.11, tnom=27.0):
    temps = np.asarray(temps, dtype=float)
    ratio = (temps + fit.CELSIUS0) / (tnom + fit.CELSIUS0)
    vt = fit.thermal_voltage(temps)
    is_t = is0 * ratio ** (xti / nf) * np.exp(eg / (nf * vt) * (ratio - 1))
    return nf * vt * np.log(np.asarray(currents) / is_t)


def test_pnp_fit_returns_the_parameters_it_was_made_with():
    temps = TEMPS * 2
    currents = [1e-6] * 6 + [2e-6] * 6
    got = fit.fit_pnp(temps, currents, pnp_vbe(temps, currents))
    assert got["nf"] == pytest.approx(1.013, rel=1e-6)
    assert got["is0"] == pytest.approx(5.5e-18, rel=1e-4)
    assert got["xti"] == pytest.approx(5.6, rel=1e-4)
    assert got["eg"] == pytest.approx(1.11, rel=1e-6)
    assert got["worst_v"] < 1e-9


def test_pnp_fit_needs_two_currents_and_good_numbers():
    with pytest.raises(ValueError, match="two currents"):
        fit.fit_pnp(TEMPS, [1e-6] * 6, pnp_vbe(TEMPS, [1e-6] * 6))
    with pytest.raises(ValueError, match="positive"):
        fit.fit_pnp(TEMPS * 2, [1e-6] * 6 + [-1e-6] * 6, [0.6] * 12)
    with pytest.raises(ValueError, match="finite"):
        fit.fit_pnp(TEMPS * 2, [1e-6] * 6 + [2e-6] * 6, [0.6] * 11 + [float("nan")])
    with pytest.raises(ValueError, match="unequal"):
        fit.fit_pnp(TEMPS, [1e-6] * 5, [0.6] * 6)


def test_area_ratio_of_eight_and_of_seven_units():
    vt = fit.thermal_voltage(TEMPS)
    unit = np.full(6, 0.65)
    assert fit.area_ratio(TEMPS, unit, unit - 1.01 * vt * math.log(8), 1.01) == pytest.approx(8.0, rel=1e-9)
    assert fit.area_ratio(TEMPS, unit, unit - 1.01 * vt * math.log(7), 1.01) == pytest.approx(7.0, rel=1e-9)
    # swapped: the array would be the smaller device
    with pytest.raises(ValueError, match="not below"):
        fit.area_ratio(TEMPS, unit - 0.05, unit, 1.01)


def test_tc_fit_of_a_quadratic_resistor():
    dt = np.asarray(TEMPS) - 27.0
    r0, tc1, tc2 = fit.fit_tc(TEMPS, 500e3 * (1 - 2.47e-3 * dt + 2.7e-6 * dt * dt))
    assert r0 == pytest.approx(500e3, rel=1e-9)
    assert tc1 == pytest.approx(-2.47e-3, rel=1e-6)
    assert tc2 == pytest.approx(2.7e-6, rel=1e-6)
    with pytest.raises(ValueError, match="needed"):
        fit.fit_tc([27, 28], [1.0, 1.0])


def ptat_volts(temps, vp0=0.3425, vptc=-2.7e-5, vptc2=-5.5e-7, tnom=27.0):
    temps = np.asarray(temps, dtype=float)
    dt = temps - tnom
    return vp0 * (temps + fit.CELSIUS0) / (tnom + fit.CELSIUS0) * (1 + vptc * dt + vptc2 * dt * dt)


def test_ptat_fit_returns_the_curve_it_was_made_with():
    vp0, vptc, vptc2 = fit.fit_ptat(TEMPS, ptat_volts(TEMPS))
    assert vp0 == pytest.approx(0.3425, rel=1e-9)
    assert vptc == pytest.approx(-2.7e-5, rel=1e-6)
    assert vptc2 == pytest.approx(-5.5e-7, rel=1e-6)
    # the square term's sign and size: a bow the other way, twice as deep
    assert fit.fit_ptat(TEMPS, ptat_volts(TEMPS, vptc2=1.1e-6))[2] == pytest.approx(1.1e-6, rel=1e-6)
    # a straight PTAT node has no square term
    vp0, vptc, vptc2 = fit.fit_ptat(TEMPS, ptat_volts(TEMPS, vptc=-1e-4, vptc2=0.0))
    assert (vp0, vptc) == (pytest.approx(0.3425, rel=1e-9), pytest.approx(-1e-4, rel=1e-6))
    assert abs(vptc2) < 1e-12


def test_ptat_fit_of_a_deeper_bow_at_another_trim_temperature():
    volts = ptat_volts(TEMPS, vp0=0.30, vptc=1e-5, vptc2=-1.2e-6, tnom=25.0)
    got = fit.fit_ptat(TEMPS, volts, tnom=25.0)
    assert got == (pytest.approx(0.30, rel=1e-9), pytest.approx(1e-5, rel=1e-5), pytest.approx(-1.2e-6, rel=1e-6))


@pytest.mark.parametrize("temps, volts, said", [
    ([-40, 27], [0.27, 0.34], "needed"),
    ([27, 27, 125, 125], [0.34, 0.34, 0.45, 0.45], "three temperatures"),
    (TEMPS, [0.34] * 5 + [float("nan")], "finite"),
    (TEMPS, [0.34] * 5, "unequal"),
    (TEMPS, [0.0] * 6, "zero"),
])
def test_ptat_fit_of_garbled_input_fails(temps, volts, said):
    with pytest.raises(ValueError, match=said):
        fit.fit_ptat(temps, volts)


def test_knee_fit_finds_the_knee_it_was_made_with():
    vptat = np.linspace(0.27, 0.45, 37)
    current = fit.knee(vptat, 0.38, 0.012, 2.1e-7)
    got = fit.fit_knee(vptat, current)
    assert got["vknee"] == pytest.approx(0.38, abs=1e-3)
    assert got["wknee"] == pytest.approx(0.012, rel=0.1)
    assert got["ginl"] == pytest.approx(2.1e-7, rel=0.05)
    assert got["worst_a"] < 0.05e-9
    # twice the slope is seen as twice the slope
    assert fit.fit_knee(vptat, 2 * current)["ginl"] == pytest.approx(4.2e-7, rel=0.05)
    with pytest.raises(ValueError, match="never flows"):
        fit.fit_knee(vptat, -current)


def test_worst_difference_in_both_orders():
    assert fit.worst_difference([0.75, 0.75, 0.75], [0.7501, 0.7497, 0.7502]) == (pytest.approx(3e-4), 1)
    assert fit.worst_difference([0.75, 0.75, 0.75], [0.7497, 0.7501, 0.7502]) == (pytest.approx(3e-4), 0)
    assert fit.worst_difference([0.75, 0.75], [0.7502, 0.7505]) == (pytest.approx(5e-4), 1)
    with pytest.raises(ValueError):
        fit.worst_difference([0.75], [])


def test_slope():
    assert fit.slope([1.62, 1.98], [0.7500, 0.7503]) == pytest.approx(0.0003 / 0.36)
    assert fit.slope([1.62, 1.98], [0.7503, 0.7500]) == pytest.approx(-0.0003 / 0.36)
    with pytest.raises(ValueError, match="abscissa"):
        fit.slope([1.8, 1.8], [0.75, 0.76])


def test_block_rows_read_and_reject(tmp_path):
    out = tmp_path / "b.txt"
    out.write_text(" 1.0e+00 -4.0e+01 2.0e+00\n 1.0e+00 2.7e+01 3.0e+00\n")
    rows = bench.read_rows(out, 1, [-40, 27])
    assert rows == {-40.0: [2.0], 27.0: [3.0]}
    with pytest.raises(RuntimeError, match="missing"):
        bench.read_rows(out, 1, [-40, 27, 125])
    out.write_text(" 1.0e+00 -4.0e+01 2.0e+00\n 1.0e+00 2.7e+01\n")
    with pytest.raises(RuntimeError, match="columns"):
        bench.read_rows(out, 1, [-40, 27])
    out.write_text(" 1.0e+00 -4.0e+01 nan\n")
    with pytest.raises(RuntimeError, match="finite"):
        bench.read_rows(out, 1, [-40])
    out.write_text(" 1.0e+00 -4.0e+01 x\n")
    with pytest.raises(RuntimeError, match="not numbers"):
        bench.read_rows(out, 1, [-40])
    with pytest.raises(RuntimeError, match="not written"):
        bench.read_rows(tmp_path / "none.txt", 1, [-40])


def test_model_card_holds_every_parameter():
    params = {name: 1.0 for name in fit.MODEL_PARAMS}
    card = fit.model_card(params)
    assert card.startswith(".model vrefm vref_model ")
    assert all(f" {name}=1" in card for name in fit.MODEL_PARAMS)
    params.pop("ginl")
    with pytest.raises(RuntimeError, match="ginl"):
        fit.model_card(params)


def test_line_coefficient_signs():
    params = {"r1": 56.6e3, "dr4": 2.49e3, "r2": 516e3, "r3": 323e3, "m3": 1.0, "ktap": 0.75}
    # a VREF leg that grows with the supply lifts VREF; an offset that grows with it lowers VREF
    assert bench.line_coefficient(params, 1e-5, 0.0, 0.0) == pytest.approx(323e3 * (0.751 / 323e3) * 1e-5)
    assert bench.line_coefficient(params, 0.0, 1e-6, 0.0) < 0
    assert bench.line_coefficient(params, 0.0, 0.0, 1e-10) == pytest.approx(323e3 * 1e-10)


def test_comparison_prints_every_point_and_the_worst(capsys):
    worst = bench.compare([-40.0, 27.0, 125.0], [0.75, 0.75, 0.75], [0.7501, 0.7497, 0.7502], " at 1.62 V")
    assert worst == pytest.approx(3e-4)
    out = capsys.readouterr().out
    assert "model less circuit at 1.62 V (degC:mV): -40:+0.100, 27:-0.300, 125:+0.200" in out
    assert "worst at 1.62 V at 27 degC" in out
    with pytest.raises(ValueError, match="unequal"):
        bench.compare([-40.0, 27.0], [0.75, 0.75], [0.75])


class SupplyBlocks:
    """Stands in for bench.Blocks: each block's figures as functions of the supply its steps set.

    Inside 1.62 to 1.98 V every figure moves on a straight line; below 1.62 V it falls away, as a block out of
    headroom does, so a fit that samples below the range gets a slope many times too steep.
    """

    def __init__(self, vdd):
        self.vdd, self.temps, self.supplies = vdd, list(bench.BLOCK_TEMPS), {}

    def run(self, name, circuit, steps, vectors):
        before = steps.get("before", "")
        found = re.search(r"alterparam vsup = ([0-9.]+)", before)
        vsup = float(found.group(1)) if found else self.vdd
        self.supplies[name] = vsup
        rows = {}
        for t in self.temps:
            values = self.figures(vsup, t, before)
            rows[round(float(t), 6)] = [values[v] for v in vectors]
        return rows

    @staticmethod
    def figures(vsup, t, before):
        line = vsup - 1.8
        drop = max(0.0, 1.62 - vsup)
        # the bench's 10 nA load is pushed into the node
        vptat = ptat_volts([t])[0] + (10e-9 * 95e3 if "iload" in before else 0.0)
        inl = 0.0 if "en = 0" in before else float(fit.knee(vptat, 0.38, 0.012, 2.1e-7)) + 1e-10 * line - 1e-8 * drop
        return {"m3": 1 + 2e-4 * line - 0.05 * drop, "mr": 1.0,
                "lega": bench.LEG_27 * (1 + bench.LEG_SLOPE * (t - bench.TNOM)),
                "vos": 5e-6 + 3e-6 * line + 1e-3 * drop, "inl": inl, "v(ptat)": vptat, "v(psns)": 0.68}


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_supply_slopes_come_from_the_supply_range_at_every_corner(vdd):
    blocks, params = SupplyBlocks(vdd), {}
    assert bench.mirror(blocks, params) == pytest.approx(2e-4, rel=1e-6)
    assert bench.amplifier(blocks, params) == pytest.approx(-3e-6, rel=1e-6)
    _, _, dinl = bench.correction(blocks, params)
    assert dinl == pytest.approx(1e-10, rel=1e-4)
    assert params["vos"] == pytest.approx(-(5e-6 + 3e-6 * (vdd - 1.8)), rel=1e-9)
    assert params["vptc2"] == pytest.approx(-5.5e-7, rel=1e-6)
    assert params["rptat"] == pytest.approx(95e3, rel=1e-6)
    assert {1.62, 1.98} <= set(blocks.supplies.values()) <= {vdd, 1.62, 1.98}


def test_ptat_shape_is_the_models_equation():
    assert fit.ptat([27.0], 0.34, 1e-3, -5e-7)[0] == pytest.approx(0.34)
    # 125 degC: 0.34 (398.15 / 300.15) (1 + 0.098 - 0.004802)
    assert fit.ptat([125.0], 0.34, 1e-3, -5e-7)[0] == pytest.approx(0.34 * 398.15 / 300.15 * 1.093198)
    assert fit.ptat([-40.0], 0.34, 0.0, 0.0)[0] == pytest.approx(0.34 * 233.15 / 300.15)


SHARES = (0.000617, 0.00123, 0.00245, 0.00492, 0.00987, 0.0198)


def r3_at(code, t, shares=SHARES, r0=360e3, tc1=-2.4e-3, drift=0.0):
    """R3 with the output trim at `code`: each bit's share grows by `drift` per kelvin (a switch's Ron)."""
    scale = 1 + sum(w * (1 + drift * (t - 27)) * ((code >> k & 1) - (32 >> k & 1)) for k, w in enumerate(shares))
    return r0 * (1 + tc1 * (t - 27)) * scale


def test_bit_shares_return_the_shares_they_were_made_with():
    temps = bench.BLOCK_TEMPS
    mid = [r3_at(32, t) for t in temps]
    toggled = [[r3_at(32 ^ 1 << k, t) for t in temps] for k in range(6)]
    shares, spread = fit.bit_shares(temps, mid, toggled)
    assert shares == pytest.approx(SHARES, rel=1e-9)
    assert spread == pytest.approx(0.0, abs=1e-9)
    # a share that drifts 1e-4/K is taken at 27 degC and reported as spread: 98 K to 125 degC
    drifting = [[r3_at(32 ^ 1 << k, t, drift=1e-4) for t in temps] for k in range(6)]
    shares, spread = fit.bit_shares(temps, mid, drifting)
    assert shares == pytest.approx(SHARES, rel=1e-6)
    assert spread == pytest.approx(98e-4, rel=1e-3)


def test_bit_shares_of_garbled_input_fail():
    temps = bench.BLOCK_TEMPS
    mid = [r3_at(32, t) for t in temps]
    toggled = [[r3_at(32 ^ 1 << k, t) for t in temps] for k in range(6)]
    with pytest.raises(ValueError, match="not 6"):
        fit.bit_shares(temps, mid, toggled[:5])
    with pytest.raises(ValueError, match="bit 5"):
        fit.bit_shares(temps, mid, toggled[:5] + [mid])  # bit 5 toggled changes nothing
    with pytest.raises(ValueError, match="finite"):
        fit.bit_shares(temps, mid, toggled[:4] + [[math.nan] * len(temps)] + toggled[5:])
    with pytest.raises(ValueError, match="unequal"):
        fit.bit_shares(temps, mid[:-1], toggled)


def test_out_scale_is_the_models_sum():
    assert fit.out_scale(32, SHARES) == 1.0
    assert fit.out_scale(0, SHARES) == pytest.approx(1 - SHARES[5])
    assert fit.out_scale(63, SHARES) == pytest.approx(1 + sum(SHARES[:5]))
    assert fit.out_scale(33, SHARES) == pytest.approx(1 + SHARES[0])
    for bad in (64, -1, 3.0, True):
        with pytest.raises(ValueError):
            fit.out_scale(bad, SHARES)


class R3Blocks:
    """Stands in for bench.Blocks: R3 from the output trim's code that the circuit's sources set."""

    def __init__(self, vdd=1.8):
        self.vdd, self.temps, self.codes = vdd, list(bench.BLOCK_TEMPS), {}

    def run(self, name, circuit, steps, vectors):
        levels = dict(re.findall(r"^vo(\d) o\d 0 (\S+)$", circuit, re.M))
        code = sum((float(levels[str(k)]) > self.vdd / 2) << k for k in range(6))
        self.codes[name] = code
        return {round(float(t), 6): [r3_at(code, t, drift=2e-5)] for t in self.temps}


def test_output_weights_toggle_each_bit_from_the_mid_code():
    blocks, params = R3Blocks(), {}
    spread = bench.output_weights(blocks, params)
    assert tuple(params[f"ow{k}"] for k in range(6)) == pytest.approx(SHARES, rel=1e-6)
    assert spread == pytest.approx(98 * 2e-5, rel=1e-3)
    assert blocks.codes == {"r3_mid": 32, "r3_bit0": 33, "r3_bit1": 34, "r3_bit2": 36, "r3_bit3": 40, "r3_bit4": 48,
                            "r3_bit5": 0}


def test_r3_is_measured_through_the_output_trim_at_its_mid_code():
    text = bench.res_circuit(1.8, 32)
    assert "xr va ta vb tb r1e vref r3e 0 vref_res" in text
    assert "xo r3e 0 o0 o1 o2 o3 o4 o5 vdd vref_otrim" in text
    assert "vo5 o5 0 1.8" in text and "vo0 o0 0 0" in text


def test_model_deck_drives_both_codes():
    text = bench.model_deck(".model vrefm vref_model", "x.osdi", 1.8, bench.Codes(16, 5), "00", [27.0], "o.txt")
    assert "vt4 t4 0 1.8" in text and "vt0 t0 0 0" in text  # PTAT code 16
    assert "vo0 o0 0 1.8" in text and "vo2 o2 0 1.8" in text and "vo5 o5 0 0" in text  # output code 5
    assert "n1 vdd 0 vref tpin t0 t1 t2 t3 t4 m0 m1 o0 o1 o2 o3 o4 o5 0 vrefm" in text
    # a PTAT code alone keeps the output trim at its mid code
    assert "vo5 o5 0 1.8" in bench.model_deck("", "x.osdi", 1.8, 16, "11", [27.0], "o.txt")
    with pytest.raises(ValueError):
        bench.model_deck("", "x.osdi", 1.8, bench.Codes(16, 64), "00", [27.0], "o.txt")


def test_model_trim_is_productions():
    from vref.trimsearch import OUT_WEIGHTS, PTAT_CODE, out_scale, output_trim, tpin_aim
    asked = []

    def read(codes):
        asked.append(codes)
        return tpin_aim() * 0.9962 * out_scale(codes.out, SHARES)  # 0.38% low: about six LSB up

    got = bench.model_trim(read)
    assert {c.ptat for c in asked} == {PTAT_CODE}
    want = output_trim(lambda out: tpin_aim() * 0.9962 * out_scale(out, SHARES), weights=OUT_WEIGHTS)
    assert got == want
    assert got.codes == bench.Codes(PTAT_CODE, got.code)
    assert 37 <= got.code <= 39 and [c.out for c in asked] == [code for code, _ in got.record]
