"""Command bench: VREF in mode 00 at all 32 PTAT trim codes, at the run's temperature; at the trim
temperature, 27 degC, also at all 64 output codes with the PTAT code that production holds."""
import os
import sys

sys.path.insert(0, os.getcwd())

from vref.topbench import TRIM_TEMP, TopBench, main, report  # noqa: E402
from vref.trimsearch import (CODES, MID_CODE, OUT_CODES, OUT_MID, PTAT_CODE, Codes, fit_weights,  # noqa: E402
                             steps_pct)


def body():
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    bench = TopBench("cavern-vref trim code bench")
    # the circuit starts: a power-up from zero at mid code before the operating points
    bench.running_after_power_up(MID_CODE, "00", temp)
    volts = [bench.running(code, "00", temp)["vref"] for code in range(CODES)]
    print("VREF by code (V): " + ", ".join(f"{code}:{v:.6f}" for code, v in enumerate(volts)), flush=True)
    steps = steps_pct(volts)
    report("trim_step_min_pct", min(steps))
    report("trim_step_max_pct", max(steps))
    report("trim_down_pct", (volts[0] / volts[MID_CODE] - 1) * 100)
    report("trim_up_pct", (volts[-1] / volts[MID_CODE] - 1) * 100)
    if temp == TRIM_TEMP:
        # the output trim is set at the trim temperature only
        out = [bench.running(Codes(PTAT_CODE, code), "00", temp)["vref"] for code in range(OUT_CODES)]
        print(f"VREF by output code at PTAT code {PTAT_CODE} (V): "
              + ", ".join(f"{code}:{v:.6f}" for code, v in enumerate(out)), flush=True)
        steps = steps_pct(out, OUT_CODES)
        report("otrim_step_min_pct", min(steps))
        report("otrim_step_max_pct", max(steps))
        report("otrim_down_pct", (out[0] / out[OUT_MID] - 1) * 100)
        report("otrim_up_pct", (out[-1] / out[OUT_MID] - 1) * 100)
        weights = fit_weights(out)
        print("output bit weights, % of VREF at the mid code, bit 0 first: "
              + ", ".join(f"{w * 100:.5f}" for w in weights), flush=True)
    print(bench.summary(), flush=True)


if __name__ == "__main__":
    main(body)
