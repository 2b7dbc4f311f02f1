"""Every die's TC after its own trim on a fresh draw of samples (make fresh): the figures the model's bands check.

Reads the tc_shape runs under build/fresh (signoff sim runs/tc.toml tc_shape --samples N --seed S), one folder
a sample with its command.log (tc_ppm, out_code, code) and its trimmed curve tc.csv, and prints the count above
30 and above 15 ppm/degC, the median, the 90th percentile, the worst, mean + 3 sigma, the 3 sigma band of VREF
over temperature and the output codes used; writes them to build/fresh/summary.json. A sample without its
figures or its curve fails the run. Exits 1 when a die is above 30 ppm/degC: that is a finding, recorded too.
"""
import argparse
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vref import population as pop  # noqa: E402
from vref.trimsearch import TARGET  # noqa: E402

spec = importlib.util.spec_from_file_location("shapes_script", ROOT / "scripts" / "shapes.py")
runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runs)

TC_MAX = 30.0
TC_ALSO = 15.0


def read(folder, expected):
    """[(sample, tc_ppm, out_code, curve volts)], temps; fails on a missing, garbled or short run."""
    base = Path(folder) / "spec" / "tc_shape"
    found, temps = [], None
    for run in runs.sample_runs(base):
        figures = runs.figures(run)
        if "out_code" not in figures:
            raise ValueError(f"{run}: no out_code in command.log")
        _, (t, v) = runs.curves(run)
        if temps is None:
            temps = list(t)
        elif list(t) != temps:
            raise ValueError(f"{run}: its curve's temperatures differ from the first sample's")
        found.append((run.name, figures["tc_ppm"], int(figures["out_code"]), list(v)))
    if len(found) != expected:
        raise ValueError(f"{base}: {len(found)} samples with figures, not the {expected} asked for")
    return found, temps


def summarise(found, target=TARGET):
    tcs = np.array([tc for _, tc, _, _ in found])
    curves = np.array([v for _, _, _, v in found])
    stats = pop.tc_stats(tcs, TC_MAX, TC_ALSO)
    worst_die = found[stats["worst"][0]][0]
    out_codes = [code for _, _, code, _ in found]
    return {"samples": len(found), "above_30": stats["above"], "above_15": stats["above_also"],
            "median": stats["median"], "p90": stats["p90"], "worst": stats["worst"][1], "worst_sample": worst_die,
            "mean_3sigma": stats["mean3"], "band_pct": list(pop.band_pct(curves, target)),
            "out_codes": [min(out_codes), max(out_codes)],
            "tc_ppm": {name: tc for name, tc, _, _ in found}}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/fresh")
    parser.add_argument("--samples", type=int, default=100)
    args = parser.parse_args(argv)
    folder = ROOT / args.folder
    try:
        commit_file = folder.parent / "fresh.commit" if folder.name == "fresh" else folder / "COMMIT"
        if not commit_file.is_file():
            raise ValueError(f"{commit_file} is missing: the run did not record its commit")
        found, _ = read(folder, args.samples)
        result = dict(summarise(found), commit=commit_file.read_text().strip())
    except ValueError as err:
        print(f"fresh failed: {err}", file=sys.stderr, flush=True)
        return 2
    (folder / "summary.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"{result['samples']} fresh samples, commit {result['commit']}: TC after trim above 30 ppm/degC "
          f"{result['above_30']}, above 15 {result['above_15']}; median {result['median']:.2f}, 90th percentile "
          f"{result['p90']:.2f}, worst {result['worst']:.2f} ({result['worst_sample']}), mean + 3 sigma "
          f"{result['mean_3sigma']:.2f} ppm/degC; VREF over temperature, 3 sigma band {result['band_pct'][0]:+.3f} "
          f"to {result['band_pct'][1]:+.3f}%; output codes {result['out_codes'][0]} to {result['out_codes'][1]}",
          flush=True)
    return 1 if result["above_30"] else 0


if __name__ == "__main__":
    sys.exit(main())
