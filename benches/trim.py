"""Command bench: the production trim at 27 degC, read on TPIN in mode 11, scored on VREF in mode 00."""
import os
import sys

sys.path.insert(0, os.getcwd())

from vref.topbench import TRIM_TEMP, TopBench, main, production_trim, report  # noqa: E402
from vref.trimsearch import err_pct  # noqa: E402


def body():
    bench = TopBench("cavern-vref trim bench")
    result = production_trim(bench)
    trimmed = bench.running(result.codes, "00", TRIM_TEMP)
    report("trimmed_err_pct", err_pct(trimmed["vref"]))
    print(bench.summary(), flush=True)


if __name__ == "__main__":
    main(body)
