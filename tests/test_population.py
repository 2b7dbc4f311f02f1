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
FRESH = CASES / "fresh_small"  # four synthetic transistor dies: TC 10, 20, 35, 12; VREF +-0.1% flat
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


SHAPES = CASES / "shapes_small.json"


def test_shapes_read_and_garbled_fail(tmp_path):
    data = pop.read_shapes(SHAPES)
    assert set(data["cov"]) == set(pop.SHAPE_GROUPS)
    assert data["cov"]["pair"][0, 0] == pytest.approx(4e-6)
    assert data["ginl_sigma"] == pytest.approx(0.036)
    raw = json.loads(SHAPES.read_text())
    with pytest.raises(FileNotFoundError):
        pop.read_shapes(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text(SHAPES.read_text()[:200])
    with pytest.raises(ValueError, match="not JSON"):
        pop.read_shapes(tmp_path / "garbled.json")
    cases = {
        "no_taps": lambda d: d["groups"].pop("taps"),
        "asymmetric": lambda d: d["groups"]["legs"]["cov"][0].__setitem__(1, 1.0),
        "text": lambda d: d["groups"]["amp"].__setitem__("cov", "none"),
        "negative": lambda d: d["groups"]["rest_bjt"].__setitem__("cov", [[-1e-6, 0, 0], [0, 1e-12, 0], [0, 0, 1e-6]]),
        "ginl": lambda d: d.__setitem__("ginl_sigma", "3.6%"),
    }
    for name, spoil in cases.items():
        bad = json.loads(json.dumps(raw))
        spoil(bad)
        (tmp_path / f"{name}.json").write_text(json.dumps(bad))
        with pytest.raises(ValueError):
            pop.read_shapes(tmp_path / f"{name}.json")


def test_coefficients_follow_each_covariance():
    shapes = {"cov": {g: np.diag([1e-6, 4e-12, 9e-8]) for g in pop.SHAPE_GROUPS}}
    z = {g: np.array([[1.0, -2.0, 0.5]]) for g in pop.SHAPE_GROUPS}
    z["curv"] = np.array([0.0])
    c = pop.coefficients(z, shapes)
    # a diagonal covariance: each coefficient is its draw times its sigma
    assert c["taps"][0] == pytest.approx([1e-3, -4e-6, 1.5e-4])
    twice = pop.coefficients(z, shapes, {"taps": 2.0})
    assert twice["taps"][0] == pytest.approx(2 * c["taps"][0])
    assert twice["pair"][0] == pytest.approx(c["pair"][0])
    with pytest.raises(ValueError, match="unknown groups"):
        pop.coefficients(z, shapes, {"nokit": 2.0})


def test_coefficients_draw_the_measured_covariance():
    data = pop.read_shapes(SHAPES)
    z = pop.draw(np.random.default_rng(5), 20000)
    c = pop.coefficients(z, data)
    got = np.cov(c["taps"], rowvar=False)
    want = data["cov"]["taps"]
    assert got[0, 0] == pytest.approx(want[0, 0], rel=0.05)
    assert got[0, 1] / np.sqrt(got[0, 0] * got[1, 1]) == pytest.approx(-0.8, abs=0.02)


def test_die_params_put_the_pair_apart():
    p0 = nominal()
    p = pop.die_params(p0, {"pair": [1e-3, 2e-6, 3e-4], "taps": [-2e-3, 1e-6, 0.0], "legs": [5e-4, 0.0, 1e-4]},
                       ginl_factor=1.1)
    assert (p["pa"], p["pb"], p["pc"]) == pytest.approx((1e-3, 2e-6, 3e-4))
    assert (p["ea"], p["eb"], p["ec"]) == pytest.approx((-1.5e-3, 1e-6, 1e-4))
    assert p["ginl"] == pytest.approx(1.1 * p0["ginl"])
    assert "ostep" not in p and p["ow5"] == p0["ow5"]
    assert p["na"] == p0["na"]
    with pytest.raises(ValueError, match="unknown groups"):
        pop.die_params(p0, {"nokit": [0, 0, 0]})
    with pytest.raises(ValueError, match="three finite"):
        pop.die_params(p0, {"taps": [0, 0]})
    with pytest.raises(ValueError, match="ginl"):
        pop.die_params(p0, {}, ginl_factor=-1.0)


def test_deck_has_one_card_and_source_set_a_die():
    p0 = nominal()
    dies = [pop.die_params(p0, {}), pop.die_params(p0, {"pair": [2e-4, 0, 0]})]
    text = pop.deck_text(dies, OSDI, 1.8)
    assert text.count(".model vrefm") == 2
    assert ("n1 vdd 0 vref1 tpin1 t0_1 t1_1 t2_1 t3_1 t4_1 m0_1 m1_1 o0_1 o1_1 o2_1 o3_1 o4_1 o5_1 ch_1 vrefm1"
            in text)
    cards = [line for line in text.splitlines() if line.startswith(".model ")]
    assert " pa=0.0002" in cards[1] and " pa=0 " in cards[0]
    assert "vt4_0 t4_0 0 1.8" in text  # PTAT code 16
    assert "vt0_0 t0_0 0 0" in text
    assert "vo5_1 o5_1 0 1.8" in text and "vo4_1 o4_1 0 0" in text  # output code 32
    assert "vch_1 ch_1 0 0" in text
    assert "pre_osdi" in text


def test_out_bits():
    assert pop.out_bits(32) == {"o0": 0, "o1": 0, "o2": 0, "o3": 0, "o4": 0, "o5": 1}
    assert pop.out_bits(5) == {"o0": 1, "o1": 0, "o2": 1, "o3": 0, "o4": 0, "o5": 0}
    for bad in (64, -1):
        with pytest.raises(ValueError):
            pop.out_bits(bad)


def test_band_known_answer():
    curves = np.array([[0.75, 0.753], [0.75, 0.747]])
    low, high = pop.band_pct(curves, 0.75)
    sigma = np.std([0.4, -0.4], ddof=1)
    assert low == pytest.approx(-3 * sigma)
    assert high == pytest.approx(3 * sigma)
    with pytest.raises(ValueError):
        pop.band_pct([[0.75, float("nan")], [0.75, 0.75]], 0.75)
    with pytest.raises(ValueError):
        pop.band_pct([[0.75, 0.75]], 0.75)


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
    assert st["above_also"] == 1
    assert pop.tc_stats(data, above=30.0, also=11.0)["above_also"] == 3
    assert st["p90"] == pytest.approx(np.quantile(data, 0.9))
    assert pop.tc_stats(list(reversed(data)))["worst"] == (0, 40.0)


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
    first = aim - 0.0176375 + 0.001 * codes
    second = aim - 0.0003 + 0.001 * (codes - 5)
    assert first[17] < aim < first[18] and abs(first[18] - aim) < abs(first[17] - aim)
    assert pop.trim_codes([first, second]) == [18, 5]


def test_search_record_counts_reads():
    aim = tpin_aim()
    row = aim - 0.0003 + 0.001 * (np.arange(32) - 5)
    code, reads = pop.search_record(row)
    assert code == 5
    assert 5 <= reads <= 6
    with pytest.raises(ValueError):
        pop.search_record(row[:31])


def test_trim_search_fails_on_a_falling_table():
    falling = 0.76 - 0.001 * np.arange(32)
    with pytest.raises(TrimError, match="die 1"):
        pop.trim_codes([0.730 + 0.001 * np.arange(32), falling])
    with pytest.raises(ValueError, match="31 readings"):
        pop.trim_codes([np.ones(31)])


def test_small_population_end_to_end(tmp_path):
    assert OSDI.is_file(), f"{OSDI} is missing: run 'make model' (make pytest builds it first)"
    record = tmp_path / "population.md"
    done = subprocess.run([sys.executable, "scripts/population.py", "--params", str(PARAMS), "--shapes", str(SHAPES),
                           "--dies", "12", "--scenarios", "calibrated,upper", "--out", str(tmp_path),
                           "--record", str(record), "--fresh", str(FRESH), "--timeout", "300"], cwd=ROOT,
                          capture_output=True, text=True, timeout=400)
    assert done.returncode == 0, done.stdout + done.stderr
    text = record.read_text()
    assert "generated by scripts/population.py" in text
    assert "come from the Verilog-A model" in text
    for strategy in ("ptat", "output", "split", "split_chop", "split_taps", "slope_known"):
        assert f"| {strategy}: " in text
    with open(tmp_path / "population_calibrated.csv") as f:
        table = list(csv.DictReader(f))
    assert [row["die"] for row in table] == [str(i) for i in range(12)]
    for row in table:
        assert 0 <= int(row["split_code"]) <= 31 and 0 <= int(row["split_out_code"]) <= 63
        assert int(row["ptat_out_code"]) == 32 and int(row["output_code"]) == 16  # production holds code 16
        assert abs(float(row["split_trimmed_err_pct"])) < 0.04
        assert 0 < float(row["ptat_tc_ppm"]) < 200
    rows = [line for line in text.splitlines() if line.startswith("| split: ")]
    trimmed = rows[0].split(" | ")[8]  # trimmed at 27 degC: within the step of the output trim
    low, high = (float(v.strip("%")) for v in trimmed.split(" to "))
    assert -0.04 < low <= high < 0.04
    # the record leads with the final design, and checks the synthetic fresh run against the bands of 4 dies
    assert text.index("## The final design") < text.index("## Each group's shape")
    assert "4 transistor dies of make fresh on commit 2026abc" in text
    assert "| dies above 30 ppm/degC | 1 |" in text and "of 8 figures inside the model's band" in text
    # with 12 dies the band of 12 is the measured-sigma column itself, figure by figure
    for line in text[text.index("## The final design"):text.index("### Against")].splitlines():
        if line.startswith("| TC ") or line.startswith("| dies ") or line.startswith("| VREF "):
            cells = [c.strip() for c in line.strip("|").split("|")]
            assert cells[3] == f"{cells[1]} to {cells[1]}", line
    # the shapes are measured on the final design: no group is scaled, and the record says so
    assert "The shapes are measured on the final design" in text and "variance by 1/" not in text
    assert "## The model against the transistors: production's trim" in text


def test_end_to_end_without_the_fresh_run_says_so_or_fails(tmp_path):
    record = tmp_path / "population.md"
    base = [sys.executable, "scripts/population.py", "--params", str(PARAMS), "--shapes", str(SHAPES), "--dies", "12",
            "--scenarios", "calibrated,upper", "--no-replay", "--out", str(tmp_path), "--record", str(record)]
    done = subprocess.run(base + ["--fresh", str(tmp_path / "nofresh")], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode != 0 and "no commit recorded" in done.stderr
    assert not record.exists()
    done = subprocess.run(base + ["--no-fresh"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Not run: this record was made with --no-fresh" in record.read_text()


def test_end_to_end_fails_on_a_garbled_params_file(tmp_path):
    done = subprocess.run([sys.executable, "scripts/population.py", "--params",
                           str(CASES / "population_params_garbled.json"), "--shapes", str(SHAPES), "--dies", "12",
                           "--out", str(tmp_path), "--record", str(tmp_path / "r.md")], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "not JSON" in done.stderr
    assert not (tmp_path / "r.md").exists()


def test_the_plot_shows_the_strategy_the_record_chooses():
    import importlib.util
    loaded = {}
    for name in ("population", "plots"):
        spec = importlib.util.spec_from_file_location(f"script_{name}", ROOT / "scripts" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        loaded[name] = module
    strategy, measured, upper = loaded["population"].CHOICE
    assert loaded["plots"].CHOSEN == (strategy, measured)
    assert strategy in loaded["population"].STRATEGIES
    assert {measured, upper} <= set(loaded["population"].SCENARIOS)


def test_fresh_run_read_whole():
    fresh = pop.read_fresh(FRESH)
    assert fresh["commit"] == "2026abc"
    assert fresh["names"] == [f"tt_sample_2026000{i}" for i in range(1, 5)]
    assert list(fresh["tcs"]) == [10, 20, 35, 12]
    assert fresh["out_codes"] == [30, 29, 31, 33]
    assert fresh["temps"] == [-40, 27, 125]
    assert fresh["curves"].shape == (4, 3)


def copy_fresh(tmp_path):
    import shutil
    shutil.copytree(FRESH, tmp_path / "fresh")
    shutil.copy(CASES / "fresh_small.commit", tmp_path / "fresh.commit")
    return tmp_path / "fresh", tmp_path / "fresh" / "spec" / "tc_shape" / "tt_sample_20260002"


@pytest.mark.parametrize("garble, said", [
    (lambda run: (run / "command.log").write_text("code = 16\ntc_ppm = 20\n"), "no out_code"),
    (lambda run: (run / "command.log").write_text("code = 16\nout_code = 29\ntc_ppm = nan\n"), "not finite"),
    (lambda run: (run / "command.log").write_text("code = 16\nout_code = 29\ntc_ppm = twenty\n"), "not a number"),
    (lambda run: (run / "command.log").write_text("code = 17\nout_code = 29\ntc_ppm = 20\n"), "PTAT code 17"),
    (lambda run: (run / "command.log").unlink(), "no command.log or run.log"),
    (lambda run: (run / "tc.csv").unlink(), "no tc.csv"),
    (lambda run: (run / "tc.csv").write_text("temp,vref\n-40,0.75\n27,nan\n125,0.75\n"), "not finite"),
    (lambda run: (run / "tc.csv").write_text("temp,vref\n-40,0.75\n25,0.75\n125,0.75\n"), "temperatures differ"),
    (lambda run: (run / "tc.csv").write_text("temp,vref\n-40,0.75\n27,x\n125,0.75\n"), "not two numbers"),
    (lambda run: (run.parent.parent.parent.parent / "fresh.commit").unlink(), "no commit recorded"),
    (lambda run: run.rename(run.parent / "tt_sample_x"), "not tt_sample_SEED"),
])
def test_fresh_run_garbled_or_missing_fails(tmp_path, garble, said):
    folder, run = copy_fresh(tmp_path)
    garble(run)
    with pytest.raises((ValueError, FileNotFoundError), match=said):
        pop.read_fresh(folder)


def test_fresh_run_read_from_run_log_and_missing_folder_fails(tmp_path):
    folder, run = copy_fresh(tmp_path)
    (run / "command.log").rename(run / "run.log")
    assert list(pop.read_fresh(folder)["tcs"]) == [10, 20, 35, 12]
    with pytest.raises(FileNotFoundError):
        pop.read_fresh(tmp_path / "none")


def fresh_like(order):
    tcs = np.array([10.0, 20.0, 35.0, 12.0])[order]
    x = 0.75 * 0.001
    curves = (0.75 + np.array([[x] * 3, [x] * 3, [-x] * 3, [-x] * 3]))[order]
    return tcs, curves


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_final_figures_known_answer_in_both_orders(order):
    got = pop.final_figures(*fresh_like(order), 0.75)
    sigma = np.std([10, 20, 35, 12], ddof=1)
    assert got["above"] == 1 and got["above_also"] == 2
    assert got["median"] == pytest.approx(16.0) and got["p90"] == pytest.approx(30.5)
    assert got["worst"] == 35.0 and got["mean3"] == pytest.approx(19.25 + 3 * sigma)
    # +-0.1% on two dies each: mean 0, sigma 0.1% sqrt(4/3) at every temperature
    assert got["band_low"] == pytest.approx(-0.3 * math.sqrt(4 / 3))
    assert got["band_high"] == pytest.approx(0.3 * math.sqrt(4 / 3))


def test_final_bands_of_the_whole_set_are_its_figures():
    tcs, curves = fresh_like([0, 1, 2, 3])
    rng = np.random.default_rng(1)
    bands = pop.final_bands(tcs, curves, 0.75, 4, rng, count=20)
    whole = pop.final_figures(tcs, curves, 0.75)
    assert bands == {k: pytest.approx((v, v)) for k, v in whole.items()}
    low, high = pop.final_bands(tcs, curves, 0.75, 2, rng, count=200)["worst"]
    assert 10 <= low <= high == 35
    with pytest.raises(ValueError):
        pop.final_bands(tcs, curves, 0.75, 5, rng)
    with pytest.raises(ValueError):
        pop.final_bands(tcs, curves[:3], 0.75, 2, rng)


def test_band_check_inside_edges_outside_and_missing():
    bands = {"median": (10.0, 12.0), "worst": (20.0, 30.0)}
    got = pop.band_check({"median": 10.0, "worst": 30.5, "extra": 1.0}, bands)
    assert got["median"] == (10.0, (10.0, 12.0), True)  # an edge is inside
    assert got["worst"][2] is False
    assert "extra" not in got
    with pytest.raises(ValueError, match="worst"):
        pop.band_check({"median": 11.0}, bands)
    with pytest.raises(ValueError, match="nan"):
        pop.band_check({"median": 11.0, "worst": math.nan}, bands)


def test_weights_read_from_the_fitted_parameters():
    w = pop.weights(nominal())
    assert len(w) == 6 and all(0 < x < 0.05 for x in w)
    with pytest.raises(ValueError, match="bit 2"):
        pop.weights(dict(nominal(), ow2=-1e-3))


def test_nominal_offset_recovers_a_known_error(tmp_path):
    from vref import shapes as shape_basis
    from vref.boxmethod import write_curve
    temps = [float(t) for t in range(-40, 126, 5)]
    model = np.full(len(temps), 0.75)
    known = (2e-4, -3e-6, 5e-4)
    error = shape_basis.basis(np.array(temps)) @ np.array(known)
    path = tmp_path / "nominal.csv"
    write_curve(path, temps, list(model + error))
    got = pop.nominal_offset(path, temps, model)
    # the CSV keeps nine digits, about 1 nV
    assert (got["ea"], got["eb"], got["ec"]) == pytest.approx(known, rel=1e-5, abs=1e-9)
    # the sign: a circuit above the model gives a positive a
    assert got["ea"] > 0
    # the die carries it under its own draw
    die = pop.die_params(dict(nominal(), **got), {"legs": [1e-4, 0.0, 0.0]})
    assert die["ea"] == pytest.approx(known[0] + 1e-4)
    assert die["eb"] == pytest.approx(known[1])
    write_curve(path, temps[2:], list(model[2:]))
    with pytest.raises(ValueError):
        pop.nominal_offset(path, temps, model)
    with pytest.raises(ValueError):
        pop.nominal_offset(path, temps, model[:-1])


def test_group_means_sum_the_drawn_groups_only():
    data = {"groups": {g: {"mean": [1e-4 * (i + 1), 1e-7, 0.0]} for i, g in enumerate(pop.SHAPE_GROUPS)}}
    data["groups"]["all"] = {"mean": [1.0, 1.0, 1.0]}  # not drawn: left out
    got = pop.group_means(data)
    n = len(pop.SHAPE_GROUPS)
    assert got["ea"] == pytest.approx(1e-4 * n * (n + 1) / 2)
    assert got["eb"] == pytest.approx(1e-7 * n)
    assert got["ec"] == 0.0
    data["groups"]["legs"]["mean"] = [1e-4, "x", 0.0]
    with pytest.raises((ValueError, TypeError)):
        pop.group_means(data)
    del data["groups"]["legs"]
    with pytest.raises(KeyError):
        pop.group_means(data)
