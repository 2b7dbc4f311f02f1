"""Each mismatch group's shape from the transistor runs, for the model's population (writes model/shapes.json).

Reads the tc_shape runs of make sensitivity (build/sensitivity/GROUP: the locked samples with mismatch in one
group of devices at a time, and in all at once; build/sensitivity/nominal: no mismatch) and of make fresh
(build/fresh: a fresh draw of samples with its own run without mismatch). For each sample: its untrimmed
curve (mid code) less the nominal untrimmed curve, fitted onto 1, T and VBE(T) (vref/shapes.py); its figures
(untrimmed error, code, TC after trim) and the slope of its curves (VREF at 125 less at -40 degC). For each
group: the mean and covariance of (a, b, c). The output is generated: edit this script, not the JSON.
"""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vref import shapes  # noqa: E402
from vref.boxmethod import read_curve  # noqa: E402

GROUPS = ("legs", "taps", "pair", "amp", "curv", "rest", "all")
PARTS = ("rest_bjt", "rest_r1r3", "rest_trim", "rest_mirror")  # parts of rest, shown but not drawn
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
NEEDED = ("untrimmed_err_pct", "code", "tc_ppm", "untrimmed_tc_ppm")
# the curvature generator's spread, as a share of ginl: its lift at 125 degC has sigma 0.148 mV of 4.13 mV
# (make review-curv, 30 locked samples, commit f73f943)
GINL_SIGMA = 0.036


def figures(run):
    """{figure: value} printed by one tc_shape run (command.log)."""
    log = run / "command.log"
    if not log.is_file():
        raise ValueError(f"{run}: no command.log")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise ValueError(f"{run}: no {', '.join(missing)} in command.log")
    return found


def curves(run):
    """(untrimmed, trimmed) curves of one run, each (temps, volts)."""
    out = []
    for name in ("untrimmed_tc.csv", "tc.csv"):
        path = run / name
        if not path.is_file():
            raise ValueError(f"{run}: no {name}")
        out.append(read_curve(path))
    return out


def sample_runs(folder):
    runs = sorted(folder.glob("tt_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not runs:
        raise ValueError(f"{folder}: no sample runs")
    return runs


def one_sample(run, nominal):
    found = figures(run)
    (ut, uv), (tt, tv) = curves(run)
    temps, err = shapes.error_curve(ut, uv, *nominal)
    coeffs, residual = shapes.fit(temps, err)
    return {"sample": run.name, "untrimmed_err_pct": found["untrimmed_err_pct"], "code": int(found["code"]),
            "tc_ppm": found["tc_ppm"], "untrimmed_tc_ppm": found["untrimmed_tc_ppm"], "coeffs": list(coeffs),
            "fit_worst_v": residual, "slope_untrimmed_mv": shapes.slope_mv(ut, uv),
            "slope_trimmed_mv": shapes.slope_mv(tt, tv)}


def summary(samples):
    x = np.array([s["coeffs"] for s in samples])
    mean, cov = shapes.moments(x)
    err = np.array([s["untrimmed_err_pct"] for s in samples])
    tc = np.array([s["tc_ppm"] for s in samples])
    slope = np.array([s["slope_trimmed_mv"] for s in samples])
    k, r, resid = shapes.regression(err, slope)
    return {"count": len(samples), "mean": mean.tolist(), "cov": cov.tolist(),
            "sigma": np.sqrt(np.diag(cov)).tolist(),
            "untrimmed_sigma_pct": float(np.std(err, ddof=1)), "tc_mean": float(np.mean(tc)),
            "tc_sigma": float(np.std(tc, ddof=1)), "tc_worst": float(np.max(tc)),
            "tc_above_30": int(np.sum(tc > 30)), "tc_above_15": int(np.sum(tc > 15)),
            "slope_sigma_mv": float(np.std(slope, ddof=1)), "slope_per_pct_mv": k, "slope_r": r,
            "slope_residual_mv": resid, "fit_worst_v": float(max(s["fit_worst_v"] for s in samples))}


def nominal_curve(run):
    found = figures(run)
    (ut, uv), _ = curves(run)
    return (ut, uv), found


def git_head():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"git failed: {done.stderr.strip()}")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sensitivity", default="build/sensitivity")
    parser.add_argument("--fresh", default="build/fresh")
    parser.add_argument("--out", default="model/shapes.json")
    args = parser.parse_args(argv)
    base = ROOT / args.sensitivity
    try:
        made_on = {}
        for name, path in [(g, base / g / "COMMIT") for g in GROUPS + PARTS] + [("fresh", ROOT / "build" / "fresh.commit")]:
            if not path.is_file():
                raise ValueError(f"{path} is missing: the run that made it did not record its commit")
            made_on[name] = path.read_text().strip()
        nominal, nominal_figures = nominal_curve(base / "nominal" / "spec" / "tc_shape" / "tt")
        groups = {}
        for group in GROUPS + PARTS:
            folder = next((base / group / "build" / "signoff").glob("*/spec/tc_shape"), None)
            if folder is None:
                raise ValueError(f"{base / group}: no tc_shape run")
            samples = [one_sample(run, nominal) for run in sample_runs(folder)]
            groups[group] = dict(summary(samples), samples=samples)
            print(f"{group:5} {len(samples)} samples: untrimmed sigma {groups[group]['untrimmed_sigma_pct']:.3f}%, "
                  f"TC sigma {groups[group]['tc_sigma']:.2f}, worst {groups[group]['tc_worst']:.1f} ppm/degC; "
                  "sigma of a, b, c: " + ", ".join(f"{v:.3g}" for v in groups[group]["sigma"])
                  + f"; fit within {groups[group]['fit_worst_v'] * 1e3:.3f} mV", flush=True)
        fresh_base = ROOT / args.fresh / "spec" / "tc_shape"
        fresh_nominal, fresh_nominal_figures = nominal_curve(fresh_base / "tt")
        fresh = [one_sample(run, fresh_nominal) for run in sample_runs(fresh_base)]
        fresh_summary = dict(summary(fresh), samples=fresh)
        print(f"fresh {len(fresh)} samples: TC above 30: {fresh_summary['tc_above_30']}, worst "
              f"{fresh_summary['tc_worst']:.1f}; slope {fresh_summary['slope_per_pct_mv']:.2f} mV per %, "
              f"r {fresh_summary['slope_r']:.3f}, residual {fresh_summary['slope_residual_mv']:.2f} mV", flush=True)
    except ValueError as err:
        print(f"shapes failed: {err}", file=sys.stderr, flush=True)
        return 1
    data = {
        "generated_by": "scripts/shapes.py from the tc_shape runs of make sensitivity and make fresh; "
                        "edit the script, not this file",
        "commit": made_on["legs"], "made_on": made_on, "head_when_written": git_head(),
        "terms": "e(T) = a + b (T - T0) + c kappa(T), volts; kappa = (T/T0) ln(T/T0) - (T/T0 - 1); T0 = 27 degC",
        "nominal": {"view": "schematics", "code": int(nominal_figures["code"]), "tc_ppm": nominal_figures["tc_ppm"],
                    "untrimmed_err_pct": nominal_figures["untrimmed_err_pct"]},
        "ginl_sigma": GINL_SIGMA,
        "groups": groups,
        "fresh": dict(fresh_summary, view="drawn leaves extracted",
                      nominal={"code": int(fresh_nominal_figures["code"]),
                               "tc_ppm": fresh_nominal_figures["tc_ppm"]}),
    }
    out = ROOT / args.out
    out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
