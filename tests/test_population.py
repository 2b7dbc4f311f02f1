"""The model population's draws, deck, trim and statistics; one small end-to-end run of the model."""
import csv
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vref.modelfit import MODEL_PARAMS
from vref import population as pop
from vref.trimsearch import TrimError, tpin_aim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "population_params.json"
OSDI = ROOT / "build" / "model" / "vref.osdi"


def nominal():
    return pop.read_params(PARAMS)


def test_params_read_whole():
    p = nominal()
    assert set(MODEL_PARAMS) <= set(p)
    assert p["na"] == 8.0


def test_params_garbled_or_missing_fail(tmp_path):
    with pytest.raises(ValueError, match="not JSON"):
        pop.read_params(CASES / "population_params_garbled.json")
    with pytest.raises(FileNotFoundError):
        pop.read_params(tmp_path / "none.json")
    with pytest.raises(ValueError, match="missing: ginl"):
        pop.read_params(CASES / "population_params_missing.json")
    bad = json.loads(PARAMS.read_text())
    bad["r3"] = "329k"
    (tmp_path / "text.json").write_text(json.dumps(bad))
    with pytest.raises(ValueError, match="r3"):
        pop.read_params(tmp_path / "text.json")
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(ValueError, match="not a dict"):
        pop.read_params(tmp_path / "list.json")


def test_draws_map_onto_parameters():
    p0 = nominal()
    z = [1.0, -2.0, 0.5, -1.0, 2.0, 1.0]  # e_ab, e_3, etap, vos, r3, ginl
    sigmas = {"legs": 0.01, "taps": 1e-3, "amp": 1e-4, "rest": 0.02, "curv": 0.13}
    p = pop.die_params(p0, z, sigmas)
    assert p["na"] == pytest.approx(p0["na"] * (1 + math.sqrt(2) * 0.01))
    assert p["m3"] == pytest.approx(p0["m3"] * (1 - 2 * math.sqrt(1.5) * 0.01))
    assert p["etap"] == pytest.approx(0.5e-3)
    assert p["vos"] == pytest.approx(p0["vos"] - 1e-4)
    assert p["r3"] == pytest.approx(p0["r3"] * 1.04)
    assert p["ginl"] == pytest.approx(p0["ginl"] * 1.13)
    assert p["nd"] == p0["nd"]


def test_one_group_alone_moves_only_its_parameters():
    p0 = nominal()
    p = pop.die_params(p0, [1.0] * 6, {"taps": 1e-3})
    assert p["etap"] == pytest.approx(1e-3)
    for name in ("na", "m3", "vos", "r3", "ginl"):
        assert p[name] == p0[name]
    with pytest.raises(ValueError, match="unknown groups"):
        pop.die_params(p0, [0.0] * 6, {"pair": 1e-3})
    with pytest.raises(ValueError, match="draws"):
        pop.die_params(p0, [0.0] * 5, {})


def test_draws_repeat_with_the_seed():
    a = pop.draw(np.random.default_rng(1), 4)
    b = pop.draw(np.random.default_rng(1), 4)
    assert a.shape == (4, len(pop.DRAWS))
    assert np.array_equal(a, b)
    assert not np.array_equal(a, pop.draw(np.random.default_rng(2), 4))


def test_deck_has_one_card_and_source_set_a_die():
    p0 = nominal()
    dies = [p0, dict(p0, etap=2e-4)]
    text = pop.deck_text(dies, OSDI, 1.8)
    assert text.count(".model vrefm") == 2
    assert "n1 vdd 0 vref1 tpin1 t0_1 t1_1 t2_1 t3_1 t4_1 m0_1 m1_1 vrefm1" in text
    cards = [line for line in text.splitlines() if line.startswith(".model ")]
    assert cards[0].startswith(".model vrefm0 vref_model ") and cards[0].count(" etap=") == 1
    assert " etap=0.0002 " in cards[1]
    assert "vt4_0 t4_0 0 1.8" in text  # code 16
    assert "vt0_0 t0_0 0 0" in text
    assert "vm1_1 m1_1 0 0" in text
    assert "pre_osdi" in text


def test_spread_known_answer():
    mean, sigma = pop.spread([1, 2, 3, 4, 5])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(math.sqrt(2.5))
    with pytest.raises(ValueError):
        pop.spread([1.0])
    with pytest.raises(ValueError):
        pop.spread([1.0, float("nan"), 2.0])


def test_share_within_counts_the_edges():
    assert pop.share_within([-0.3, -0.2, -0.1, 0.0, 0.15, 0.2, 0.25, 0.5], 0.2) == pytest.approx(5 / 8)
    assert pop.share_within([0.21, -0.21], 0.2) == 0.0


@pytest.mark.parametrize("data, index", [([5.0, 9.0, 7.0], 1), ([9.0, 5.0, 7.0], 0), ([5.0, 7.0, 9.0], 2)])
def test_worst_picks_the_largest_in_any_order(data, index):
    assert pop.worst(data) == (index, 9.0)


def test_tc_stats_known_answer():
    data = [10.0, 12.0, 14.0, 40.0]
    st = pop.tc_stats(data, above=30.0)
    mean, sigma = np.mean(data), np.std(data, ddof=1)
    assert st["median"] == pytest.approx(13.0)
    assert st["mean3"] == pytest.approx(mean + 3 * sigma)
    assert st["mean3"] == pytest.approx(19.0 + 3 * 14.09492, rel=1e-5)
    assert st["worst"] == (3, 40.0)
    assert st["above"] == 1
    assert pop.tc_stats(list(reversed(data)))["worst"] == (0, 40.0)


def test_histogram_counts_codes_in_order():
    assert pop.histogram([17, 3, 3, 16, 31]) == {3: 2, 16: 1, 17: 1, 31: 1}
    assert list(pop.histogram(np.array([9, 2]))) == [2, 9]
    for bad in (32, -1, 2.5):
        with pytest.raises(ValueError):
            pop.histogram([bad])


def test_calibration_scales_linearly():
    assert pop.calibrate(1e-3, 0.2, 0.1) == pytest.approx(5e-4)
    assert pop.calibrate(1e-3, 0.05, 0.1) == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        pop.calibrate(1e-3, 0.0, 0.1)


def test_subset_band_of_a_constant_and_of_a_spread():
    rng = np.random.default_rng(1)
    assert pop.subset_band([2.0] * 50, 30, np.mean, rng, count=50) == (2.0, 2.0)
    low, high = pop.subset_band(np.arange(100.0), 30, np.mean, rng, count=400)
    assert 35 < low < 49.5 < high < 64
    with pytest.raises(ValueError):
        pop.subset_band([1.0, 2.0], 3, np.mean, rng)


def test_trim_search_on_made_up_tables():
    aim = tpin_aim()
    codes = np.arange(32)
    # aim falls 0.6375 LSB above code 17 on the first die, 0.3 LSB above code 5 on the second
    first = 0.730 + 0.001 * codes
    second = aim - 0.0003 + 0.001 * (codes - 5)
    assert first[17] < aim < first[18] and abs(first[18] - aim) < abs(first[17] - aim)
    assert pop.trim_codes([first, second]) == [18, 5]


def test_trim_search_fails_on_a_falling_table():
    falling = 0.76 - 0.001 * np.arange(32)
    with pytest.raises(TrimError, match="die 1"):
        pop.trim_codes([0.730 + 0.001 * np.arange(32), falling])
    with pytest.raises(ValueError, match="31 readings"):
        pop.trim_codes([np.ones(31)])


def test_three_dies_end_to_end(tmp_path):
    assert OSDI.is_file(), f"{OSDI} is missing: run 'make model' (make pytest builds it first)"
    record = tmp_path / "population.md"
    done = subprocess.run([sys.executable, "scripts/population.py", "--params", str(PARAMS), "--dies", "3",
                           "--cal-dies", "4", "--out", str(tmp_path), "--record", str(record), "--timeout", "300"],
                          cwd=ROOT, capture_output=True, text=True, timeout=400)
    assert done.returncode == 0, done.stdout + done.stderr
    with open(tmp_path / "population.csv") as f:
        rows = list(csv.reader(f))
    assert rows[0] == ["die", "untrimmed_err_pct", "code", "trimmed_err_pct", "tc_ppm"]
    assert [r[0] for r in rows[1:]] == ["0", "1", "2"]
    for r in rows[1:]:
        assert 0 <= int(r[2]) <= 31
        assert abs(float(r[3])) < 0.2
        assert abs(float(r[3])) <= abs(float(r[1])) + 0.08
        assert 0 < float(r[4]) < 200
    text = record.read_text()
    assert "generated by scripts/population.py" in text
    assert "come from the Verilog-A model" in text


def test_end_to_end_fails_on_a_garbled_params_file(tmp_path):
    done = subprocess.run([sys.executable, "scripts/population.py", "--params",
                           str(CASES / "population_params_garbled.json"), "--dies", "3", "--out", str(tmp_path),
                           "--record", str(tmp_path / "r.md")], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode != 0
    assert "not JSON" in done.stderr
    assert not (tmp_path / "population.csv").exists()


def test_spread_note_only_where_the_circuit_falls_short_of_the_groups_sum():
    import importlib.util
    spec = importlib.util.spec_from_file_location("population_script", ROOT / "scripts" / "population.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    total = math.sqrt(sum(t * t for t in script.TARGETS.values()))
    assert script.spread_note(total) == ""
    assert script.spread_note(round(0.95 * total, 3)) == ""
    note = script.spread_note(0.2)
    assert "0.2%" in note and f"{total:.3f}%" in note and "model's TC spread is the wider" in note
