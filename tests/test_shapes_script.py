"""scripts/shapes.py: one sample's figures and curves read from its run folder; missing or garbled input fails."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from vref import shapes
from vref.boxmethod import write_curve
from vref.tempsearch import grids

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("shapes_script", ROOT / "scripts" / "shapes.py")
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)

TEMPS = np.array(grids()[0])
LOG = "untrimmed_err_pct = 0.2\ncode = 14\ntc_ppm = 12.5\nuntrimmed_tc_ppm = 9.5\n"


def run_folder(folder, error, log=LOG):
    folder.mkdir(parents=True)
    nominal = 0.75 + 1e-8 * (TEMPS - 42.5) ** 2
    write_curve(folder / "untrimmed_tc.csv", TEMPS, nominal + shapes.curve(error, TEMPS))
    write_curve(folder / "tc.csv", TEMPS, nominal + 2e-6 * (TEMPS - 27))
    (folder / "command.log").write_text(log)
    return TEMPS, nominal


def test_one_sample_known_answer(tmp_path):
    temps, nominal = run_folder(tmp_path / "tt_sample_3", (1e-3, -2e-6, 4e-4))
    s = script.one_sample(tmp_path / "tt_sample_3", (temps, nominal))
    assert s["coeffs"] == pytest.approx([1e-3, -2e-6, 4e-4], rel=1e-4)
    assert s["code"] == 14 and s["tc_ppm"] == 12.5 and s["untrimmed_err_pct"] == 0.2
    assert s["slope_trimmed_mv"] == pytest.approx(0.33, rel=1e-4)  # the curve files hold 9 digits


@pytest.mark.parametrize("log, said", [
    (LOG.replace("code = 14\n", ""), "no code"),
    (LOG.replace("tc_ppm = 12.5", "tc_ppm = n/a"), "no tc_ppm"),
])
def test_a_log_without_its_figures_fails(tmp_path, log, said):
    temps, nominal = run_folder(tmp_path / "tt_sample_1", (0, 0, 0), log)
    with pytest.raises(ValueError, match=said):
        script.one_sample(tmp_path / "tt_sample_1", (temps, nominal))


def test_a_missing_curve_or_log_fails(tmp_path):
    temps, nominal = run_folder(tmp_path / "tt_sample_1", (0, 0, 0))
    (tmp_path / "tt_sample_1" / "tc.csv").unlink()
    with pytest.raises(ValueError, match="no tc.csv"):
        script.one_sample(tmp_path / "tt_sample_1", (temps, nominal))
    (tmp_path / "tt_sample_1" / "command.log").unlink()
    with pytest.raises(ValueError, match="no command.log"):
        script.one_sample(tmp_path / "tt_sample_1", (temps, nominal))
    with pytest.raises(ValueError, match="no sample runs"):
        script.sample_runs(tmp_path / "nothing")


def test_sample_runs_in_seed_order(tmp_path):
    for seed in (10, 2, 1):
        (tmp_path / f"tt_sample_{seed}").mkdir()
    assert [p.name for p in script.sample_runs(tmp_path)] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
