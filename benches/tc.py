"""Command bench: trim at 27 degC, then VREF in mode 00 from -40 to 125 degC; box-method TC."""
import os
import sys

sys.path.insert(0, os.getcwd())

from vref.boxmethod import box_tc, write_curve  # noqa: E402
from vref.topbench import TRIM_TEMP, TopBench, main, production_trim, report  # noqa: E402

# every 5 degC, and the trim temperature as the box's nominal point
TEMPS = sorted(set(range(-40, 126, 5)) | {int(TRIM_TEMP)})


def body():
    bench = TopBench("cavern-vref temperature bench")
    code = production_trim(bench).code
    volts = [bench.running(code, "00", temp)["vref"] for temp in TEMPS]
    write_curve(bench.dir / "tc.csv", TEMPS, volts)
    box = box_tc(TEMPS, volts, nominal_temp=TRIM_TEMP)
    print(f"box method: Vnom taken at {box.vnom_from}, {box.vnom:.6f} V", flush=True)
    report("tc_ppm", box.tc_ppm)
    nominal = volts[TEMPS.index(int(TRIM_TEMP))]
    report("vref_cold_mv", (volts[0] - nominal) * 1e3)
    report("vref_hot_mv", (volts[-1] - nominal) * 1e3)
    print(bench.summary(), flush=True)


if __name__ == "__main__":
    main(body)
