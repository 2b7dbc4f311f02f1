import importlib.util
from pathlib import Path

import numpy as np
import pytest

from vref import population as pop
from vref.boxmethod import write_curve

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("fresh_script", ROOT / "scripts" / "fresh.py")
fresh = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fresh)

TEMPS = [-40.0, 27.0, 125.0]


def sample(base, number, tc, out_code, volts, log_extra=""):
    run = base / "spec" / "tc_shape" / f"tt_sample_{number}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(f"untrimmed_err_pct = 0.1\ncode = 16\nout_code = {out_code}\n"
                                     f"untrimmed_tc_ppm = 9\ntc_ppm = {tc}\n{log_extra}")
    write_curve(run / "untrimmed_tc.csv", TEMPS, [v * 1.001 for v in volts])
    write_curve(run / "tc.csv", TEMPS, volts)
    return run


def made(tmp_path, tcs):
    (tmp_path / "fresh.commit").write_text("abc1234\n")
    base = tmp_path / "fresh"
    for i, tc in enumerate(tcs, 1):
        sample(base, 20260000 + i, tc, 30 + i, [0.750, 0.750 + 0.0001 * i, 0.750])
    return base


def test_figures_of_a_known_run(tmp_path):
    base = made(tmp_path, [10.0, 40.0, 20.0, 12.0])
    got = fresh.summarise(pop.read_fresh(base), 4)
    assert got["commit"] == "abc1234"
    assert (got["above"], got["above_also"]) == (1, 2)
    assert got["median"] == pytest.approx(16.0)
    assert got["worst"] == 40.0 and got["worst_sample"] == "tt_sample_20260002"
    tcs = np.array([10.0, 40.0, 20.0, 12.0])
    assert got["mean3"] == pytest.approx(tcs.mean() + 3 * tcs.std(ddof=1))
    assert got["out_codes"] == [31, 34]
    # the band: at 27 degC the samples read +0.0133 to +0.0533%, at the ends all 0; mean -+ 3 sigma at 27 degC
    # sets both edges
    err = np.array([0.0001 * i / 0.75 * 100 for i in range(1, 5)])
    assert got["band_high"] == pytest.approx(err.mean() + 3 * err.std(ddof=1))
    assert got["band_low"] == pytest.approx(err.mean() - 3 * err.std(ddof=1))


@pytest.mark.parametrize("tcs, worst", [([31.0, 12.0], "tt_sample_20260001"), ([12.0, 31.0], "tt_sample_20260002")])
def test_worst_die_in_either_order(tmp_path, tcs, worst):
    got = fresh.summarise(pop.read_fresh(made(tmp_path, tcs)), 2)
    assert got["worst_sample"] == worst and got["worst"] == 31.0


def test_a_short_or_garbled_run_fails(tmp_path):
    base = made(tmp_path, [10.0, 11.0])
    with pytest.raises(ValueError):
        fresh.summarise(pop.read_fresh(base), 3)
    (base / "spec" / "tc_shape" / "tt_sample_20260002" / "tc.csv").unlink()
    with pytest.raises(ValueError):
        pop.read_fresh(base)


def test_a_run_without_its_output_code_fails(tmp_path):
    base = made(tmp_path, [10.0, 11.0])
    run = base / "spec" / "tc_shape" / "tt_sample_20260001"
    (run / "command.log").write_text("untrimmed_err_pct = 0.1\ncode = 16\nuntrimmed_tc_ppm = 9\ntc_ppm = 10\n")
    with pytest.raises(ValueError):
        pop.read_fresh(base)


def test_main_exits_on_a_die_above_30_and_on_a_missing_commit(tmp_path, monkeypatch):
    base = made(tmp_path, [10.0, 31.0])
    monkeypatch.setattr(fresh, "ROOT", tmp_path)
    (tmp_path / "fresh.commit").unlink()
    assert fresh.main(["--folder", "fresh", "--samples", "2"]) == 2  # no fresh.commit beside it
    (tmp_path / "fresh.commit").write_text("abc1234\n")
    assert fresh.main(["--folder", "fresh", "--samples", "2"]) == 1
    assert (base / "summary.json").is_file()
    (base / "spec" / "tc_shape" / "tt_sample_20260002" / "command.log").write_text("tc_ppm = 11\n")
    assert fresh.main(["--folder", "fresh", "--samples", "2"]) == 2
