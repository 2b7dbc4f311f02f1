"""Command bench: the tc bench's temperature sweep against operating points on the whole 5 degC grid.

Both run in one session, on one circuit, at the tc bench's trim code. Fails when the two box figures
differ, or a temperature reads differently in the two.
"""
import importlib.util
import os
import sys
from pathlib import Path
import time

sys.path.insert(0, os.getcwd())

from vref.tempsearch import full_grid  # noqa: E402
from vref.topbench import TopBench, main, production_trim, report  # noqa: E402

BENCH = Path(__file__).resolve().parent.parent / "benches" / "tc.py"
spec = importlib.util.spec_from_file_location("tc_bench", BENCH)
tc_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tc_bench)

# one circuit, one temperature, two ways to its DC solution: each stops within its own convergence
# tolerance (a swept point at reltol 1e-4 from its neighbour, an operating point from ngspice's guess)
SAME_UV = 2.0
SAME_PPM = 0.01


def timed(what, run):
    started = time.monotonic()
    result = run()
    report(f"{what}_s", time.monotonic() - started, digits=4)
    return result


def body():
    bench = TopBench("cavern-vref temperature bench, sweep and operating points")
    code = timed("trim", lambda: production_trim(bench, power_up=False).code)
    swept, swept_box = timed("sweep", lambda: tc_bench.figures(bench, code, tc_bench.swept(bench, code)))
    grid, grid_box = timed("grid", lambda: tc_bench.figures(bench, code, full_grid, prefix="grid_"))
    report("tc_diff_ppm", swept_box.tc_ppm - grid_box.tc_ppm)
    volts = dict(zip(grid.temps, grid.volts))
    moved = max(abs(v - volts[t]) for t, v in zip(swept.temps, swept.volts)) * 1e6
    report("point_diff_uv", moved)
    print(bench.summary(), flush=True)
    if moved > SAME_UV:
        print(f"the two sweeps read one temperature {moved:.3f} uV apart", flush=True)
        sys.exit(1)
    if abs(swept_box.tc_ppm - grid_box.tc_ppm) > SAME_PPM:
        print(f"the sweep's box {swept_box.tc_ppm:.6g} is not the grid's {grid_box.tc_ppm:.6g} ppm/degC",
              flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main(body)
