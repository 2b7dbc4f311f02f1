"""Command bench: the tc bench at a fixed trim code, SIGNOFF_CODE (signoff sim ... --at code=0,16,31)."""
import importlib.util
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

from vref.tempsearch import extremes  # noqa: E402
from vref.topbench import TopBench, main, report  # noqa: E402
from vref.trimsearch import bits  # noqa: E402

BENCH = Path(__file__).resolve().parent.parent / "benches" / "tc.py"
spec = importlib.util.spec_from_file_location("tc_bench", BENCH)
tc_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tc_bench)


def fixed_code(env=os.environ):
    text = env.get("SIGNOFF_CODE")
    if text is None:
        raise RuntimeError("SIGNOFF_CODE is not set: run with --at code=N")
    try:
        code = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_CODE is {text!r}, not a trim code") from None
    if not math.isfinite(code) or code != int(code):
        raise ValueError(f"SIGNOFF_CODE is {text!r}, not a whole trim code")
    bits(int(code))
    return int(code)


def body():
    code = fixed_code()
    bench = TopBench(f"cavern-vref temperature bench, code {code}")
    report("code", code)
    tc_bench.figures(bench, code, extremes)
    print(bench.summary(), flush=True)


if __name__ == "__main__":
    main(body)
