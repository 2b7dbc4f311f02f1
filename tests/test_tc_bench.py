import importlib.util
from pathlib import Path

import pytest

from vref.tempsearch import grids

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tc_bench", ROOT / "benches" / "tc.py")
tc_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tc_bench)


class Bench:
    """A bench whose sweep and operating points follow a known line, 30 ppm/degC about 27 degC."""

    def __init__(self, dip=None):
        self.swept, self.taken, self.dip = [], [], dip

    @staticmethod
    def volts(temp):
        return 0.75 * (1 + 30e-6 * (temp - 27.0))

    def temperature_sweep(self, code, mode, temps):
        self.swept.append((code, mode, list(temps)))
        table = {t: {"vref": self.volts(t)} for t in temps}
        if self.dip is not None:
            table[self.dip]["vref"] -= 5e-3
        return table

    def running(self, code, mode, temp):
        self.taken.append((code, mode, temp))
        return {"vref": self.volts(temp)}

    def over_temperature(self, code, mode, grid, extra=()):
        points = {t: self.running(code, mode, t) for t in extra if t not in grid}
        points.update(self.temperature_sweep(code, mode, grid))
        return points


def test_the_sweep_covers_the_fine_grid_and_the_trim_point_comes_from_an_operating_point(tmp_path):
    bench = Bench()
    bench.dir = tmp_path
    curve, box = tc_bench.figures(bench, 15, tc_bench.swept(bench, 15))
    fine = grids(extra=())[0]
    assert bench.swept == [(15, "00", fine)]
    assert bench.taken == [(15, "00", 27.0)]
    assert curve.points == len(fine) + 1 and 27.0 in curve.temps
    assert box.tc_ppm == pytest.approx(30.0, rel=1e-6)
    assert (tmp_path / "tc.csv").is_file()


@pytest.mark.parametrize("dip", [-40.0, 65.0, 125.0])
def test_a_dip_anywhere_on_the_grid_sets_the_box(tmp_path, dip):
    bench = Bench(dip=dip)
    bench.dir = tmp_path
    _, box = tc_bench.figures(bench, 15, tc_bench.swept(bench, 15))
    volts = [Bench.volts(t) - (5e-3 if t == dip else 0.0) for t in grids()[0]]
    expected = (max(volts) - min(volts)) / (0.75 * 165) * 1e6
    assert box.tc_ppm == pytest.approx(expected, rel=1e-6)
    assert box.tc_ppm > 35.0


def test_a_row_holds_the_output_code_or_the_bench_trims():
    assert tc_bench.held_output({}) is None
    assert tc_bench.held_output({"SIGNOFF_OCODE": "0"}) == 0
    assert tc_bench.held_output({"SIGNOFF_OCODE": "63.0"}) == 63
    for bad in ("64", "-1", "3.5", "low", "nan"):
        with pytest.raises(ValueError):
            tc_bench.held_output({"SIGNOFF_OCODE": bad})
