"""Command bench: VREF in mode 00 at all 32 trim codes, at the run's temperature."""
import os
import sys

sys.path.insert(0, os.getcwd())

from vref.topbench import TopBench, main, report  # noqa: E402
from vref.trimsearch import MID_CODE, steps_pct  # noqa: E402


def body():
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    bench = TopBench("cavern-vref trim code bench")
    # the circuit starts: a power-up from zero at mid code before the operating points
    bench.running_after_power_up(MID_CODE, "00", temp)
    volts = [bench.running(code, "00", temp)["vref"] for code in range(32)]
    print("VREF by code (V): " + ", ".join(f"{code}:{v:.6f}" for code, v in enumerate(volts)), flush=True)
    steps = steps_pct(volts)
    report("trim_step_min_pct", min(steps))
    report("trim_step_max_pct", max(steps))
    report("trim_down_pct", (volts[0] / volts[MID_CODE] - 1) * 100)
    report("trim_up_pct", (volts[-1] / volts[MID_CODE] - 1) * 100)
    print(bench.summary(), flush=True)


if __name__ == "__main__":
    main(body)
