"""Every die's TC after its own trim on a fresh draw of samples (make fresh): the figures the model's bands check.

Reads the tc_shape runs under build/fresh (signoff sim runs/tc.toml tc_shape --samples N --seed S) through
vref.population.read_fresh, and prints the count above 30 and above 15 ppm/degC, the median, the 90th
percentile, the worst, mean + 3 sigma, the 3 sigma band of VREF over temperature and the output codes used;
writes them to build/fresh/summary.json. A sample without its figures or its curve fails the run. Exits 1 when
a die is above 30 ppm/degC: that is a finding, recorded too.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vref import population as pop  # noqa: E402
from vref.trimsearch import TARGET  # noqa: E402

TC_MAX = 30.0
TC_ALSO = 15.0


def summarise(fresh, expected):
    """The final figures of a read_fresh run, with its worst die and output codes; fails on a short run."""
    count = len(fresh["tcs"])
    if count != expected:
        raise ValueError(f"{count} samples with figures, not the {expected} asked for")
    got = pop.final_figures(fresh["tcs"], fresh["curves"], TARGET, TC_MAX, TC_ALSO)
    worst = int(np.argmax(fresh["tcs"]))
    return dict(got, samples=count, commit=fresh["commit"], worst_sample=fresh["names"][worst],
                out_codes=[min(fresh["out_codes"]), max(fresh["out_codes"])],
                tc_ppm=dict(zip(fresh["names"], (float(t) for t in fresh["tcs"]))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/fresh")
    parser.add_argument("--samples", type=int, default=100)
    args = parser.parse_args(argv)
    folder = ROOT / args.folder
    try:
        result = summarise(pop.read_fresh(folder), args.samples)
    except (ValueError, FileNotFoundError) as err:
        print(f"fresh failed: {err}", file=sys.stderr, flush=True)
        return 2
    (folder / "summary.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"{result['samples']} fresh samples, commit {result['commit']}: TC after trim above 30 ppm/degC "
          f"{result['above']:.0f}, above 15 {result['above_also']:.0f}; median {result['median']:.2f}, 90th "
          f"percentile {result['p90']:.2f}, worst {result['worst']:.2f} ({result['worst_sample']}), mean + 3 sigma "
          f"{result['mean3']:.2f} ppm/degC; VREF over temperature, 3 sigma band {result['band_low']:+.3f} to "
          f"{result['band_high']:+.3f}%; output codes {result['out_codes'][0]} to {result['out_codes'][1]}",
          flush=True)
    return 1 if result["above"] else 0


if __name__ == "__main__":
    sys.exit(main())
