"""Command bench: VREF over temperature before and after the production trim, for each error group's shape.

The tc bench with one more sweep: the untrimmed curve at production's PTAT code and the output trim's mid code, before the trim, then the trim at
27 degC and the trimmed curve at its code (signoff sim runs/tc.toml tc_shape; make sensitivity, make fresh).
Writes untrimmed.csv and tc.csv in the run folder; both come from one temperature sweep each, every 5 degC,
with 27 degC as an operating point.
"""
import importlib.util
import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

from vref.topbench import TopBench, main, production_trim, report  # noqa: E402
from vref.topbench import UNTRIMMED  # noqa: E402

BENCH = Path(__file__).resolve().parent.parent / "benches" / "tc.py"
spec = importlib.util.spec_from_file_location("tc_bench", BENCH)
tc_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tc_bench)


def body():
    bench = TopBench("cavern-vref temperature bench before and after the trim")
    tc_bench.figures(bench, UNTRIMMED, tc_bench.swept(bench, UNTRIMMED), prefix="untrimmed_")
    code = production_trim(bench, power_up=False).codes
    tc_bench.figures(bench, code, tc_bench.swept(bench, code))
    print(bench.summary(), flush=True)


if __name__ == "__main__":
    main(body)
