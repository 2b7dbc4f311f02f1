"""Command bench: the tc bench's temperature sweep against operating points on the whole 5 degC grid.

All run in one session, on one circuit, at the tc bench's trim code: the sweep and the grid's operating
points from the sample's nodesets, as the benches take them, then the grid again with every operating point
from ngspice's own guess. Fails when two box figures differ, or a temperature reads differently.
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


def compare(name, curve, box, reference, reference_box):
    """Print how far a curve reads from the reference; the worst difference in uV and in ppm/degC."""
    volts = dict(zip(reference.temps, reference.volts))
    moved = max(abs(v - volts[t]) for t, v in zip(curve.temps, curve.volts)) * 1e6
    report(f"{name}_point_diff_uv", moved)
    report(f"{name}_tc_diff_ppm", box.tc_ppm - reference_box.tc_ppm)
    return moved, abs(box.tc_ppm - reference_box.tc_ppm)


def body():
    bench = TopBench("cavern-vref temperature bench, sweep and operating points")
    code = timed("trim", lambda: production_trim(bench, power_up=False).codes)
    swept, swept_box = timed("sweep", lambda: tc_bench.figures(bench, code, tc_bench.swept(bench, code)))
    anchored, anchored_box = timed("grid", lambda: tc_bench.figures(bench, code, full_grid, prefix="grid_"))
    bench.release()
    fresh, fresh_box = timed("fresh", lambda: tc_bench.figures(bench, code, full_grid, prefix="fresh_"))
    print(bench.summary(), flush=True)
    failed = False
    for name, curve, box in (("sweep", swept, swept_box), ("grid", anchored, anchored_box)):
        moved, tc_moved = compare(name, curve, box, fresh, fresh_box)
        if moved > SAME_UV or tc_moved > SAME_PPM:
            print(f"the {name} reads {moved:.3f} uV and {tc_moved:.4g} ppm/degC from operating points solved "
                  "from ngspice's own guess", flush=True)
            failed = True
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main(body)
