"""Command bench: trim at 27 degC, then VREF in mode 00 from -40 to 125 degC every 5 degC; box-method TC.

With SIGNOFF_OCODE set (a row's at = {ocode = [0, 63]}), the output trim is held at that code and the PTAT
code at production's instead of trimming: the curve at an end of the output trim.
"""
import os
import sys

sys.path.insert(0, os.getcwd())

from vref.boxmethod import box_tc, write_curve  # noqa: E402
from vref.tempsearch import full_grid, grids  # noqa: E402
from vref.topbench import TRIM_TEMP, TopBench, main, production_trim, report  # noqa: E402
from vref.trimsearch import PTAT_CODE, Codes, out_bits  # noqa: E402


def figures(bench, code, sweep, prefix=""):
    """VREF over temperature at this code, swept by sweep(evaluate); the curve and the box figures."""
    curve = sweep(lambda temp: bench.running(code, "00", temp)["vref"], extra=(TRIM_TEMP,))
    write_curve(bench.dir / f"{prefix}tc.csv", curve.temps, curve.volts)
    volts = dict(zip(curve.temps, curve.volts))
    print(f"temperatures simulated: {curve.points}, peak at {max(volts, key=volts.get):g} degC, "
          f"dip at {min(volts, key=volts.get):g} degC", flush=True)
    box = box_tc(curve.temps, curve.volts, nominal_temp=TRIM_TEMP)
    print(f"box method: Vnom taken at {box.vnom_from}, {box.vnom:.6f} V", flush=True)
    report(f"{prefix}tc_ppm", box.tc_ppm)
    nominal = volts[TRIM_TEMP]
    report(f"{prefix}vref_cold_mv", (curve.volts[0] - nominal) * 1e3)
    report(f"{prefix}vref_hot_mv", (curve.volts[-1] - nominal) * 1e3)
    report(f"{prefix}tc_points", curve.points)
    return curve, box


def swept(bench, code):
    """A sweep for figures(): the extra points one by one, then the whole fine grid from one temperature sweep."""
    def sweep(evaluate, extra):
        fine, _ = grids(extra=())
        table = bench.over_temperature(code, "00", fine, extra=extra)
        return full_grid(lambda temp: table[temp]["vref"], extra=extra)
    return sweep


def held_output(env=os.environ):
    """The output code a row holds (SIGNOFF_OCODE), or None to trim as production does."""
    text = env.get("SIGNOFF_OCODE")
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_OCODE is {text!r}, not an output code") from None
    if value != int(value):
        raise ValueError(f"SIGNOFF_OCODE is {text!r}, not a whole output code")
    out_bits(int(value))
    return int(value)


def body():
    bench = TopBench("cavern-vref temperature bench")
    held = held_output()
    if held is None:
        # the trim bench powers every sample up from zero; here the first reading is the running state
        codes = production_trim(bench, power_up=False).codes
    else:
        codes = Codes(PTAT_CODE, held)
        report("code", codes.ptat)
        report("out_code", codes.out)
    figures(bench, codes, swept(bench, codes))
    print(bench.summary(), flush=True)


if __name__ == "__main__":
    main(body)
