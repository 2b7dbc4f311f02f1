"""The production trim over a population of dies of the Verilog-A model, with their spread and TC.

Draws N dies whose parameters spread as the transistor mismatch runs measured, runs every die in one
ngspice circuit of the model (build/model/vref.osdi), trims each as production does (vref/trimsearch.py:
TPIN in mode 11 at 27 degC), and takes VREF in mode 00 at its code from -40 to 125 degC for the box TC
(vref/boxmethod.py). Writes OUT/population.csv, OUT/draws.csv and the record docs/population.md.

Mismatch groups of make sensitivity-op (commit e572d42, 30 seeds, schematics: sigma of the untrimmed VREF error) onto the
model's parameters, each by the model's own equations:

| group | transistors | model parameter | a die's draw |
|---|---|---|---|
| legs | 0.153% | na, m3 | na (1 + e_ab), e_ab of sigma sqrt(2) s_leg, leg B over leg A; m3 (1 + e_3), e_3 of sigma sqrt(1.5) s_leg, VREF leg over the mean of A and B |
| taps | 0.144% | etap | etap + e: the taps' ratio error, a node offset of etap VBE |
| pair and rest of the amplifier | sqrt(0.319^2 + 0.116^2) = 0.339% | vos | vos + e volts, tap-referred |
| rest | 0.096% | r3 | r3 (1 + e) |
| curvature | lift at 125 degC sigma 0.148 mV of 4.13 mV (make review-curv) | ginl | ginl (1 + e), sigma 3.6% |

s_leg and the sigmas of etap, vos and r3 are calibrated with the model: a run of --cal-dies dies with that
group alone at a trial sigma gives the untrimmed sigma, which scales the trial sigma linearly to the target;
the same dies at the calibrated sigma are run again as a check. Every die keeps its draws through all its
operating points. Population draws: numpy default_rng(seed); calibration draws: default_rng([seed, 1]).
"""
import argparse
import faulthandler
import math
import os
import shlex
import subprocess
import sys
import time
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vref import population as pop  # noqa: E402
from vref.ngsession import NgspiceError, Session  # noqa: E402
from vref.trimsearch import R3, TrimError  # noqa: E402

OSDI = "build/model/vref.osdi"
PARAMS = "build/population/model/spec/model/tt/vref_model.json"
TARGETS = {"legs": 0.153, "taps": 0.144, "amp": math.hypot(0.319, 0.116), "rest": 0.096}
TRIALS = {"legs": 1e-3, "taps": 1e-3, "amp": 0.5e-3, "rest": 1e-3}
UNITS = {"legs": "s_leg, relative", "taps": "etap", "amp": "vos, V", "rest": "r3, relative", "curv": "ginl, relative"}
CURV_SIGMA = 0.036
LIFT_TEMP = 125.0
LIFT_SIGMA_MV = 0.148  # make review-curv, 30 seeds, commit f73f943
SPEC_PCT = 0.2
TC_HIGH = 30.0
# the transistor runs the record compares with: trim and tc benches, 30 locked seeds at tt (README, docs/review.md)
# CI run of commit e572d42 (clean clone, drawn leaves extracted)
CIRCUIT = {"sigma": 0.32, "tc_mean3": 27.7, "tc_low": 6.5, "tc_high": 22.5, "tc_median": 11.1, "tc_above": 0,
           "samples": 30, "tc_corners": (10.68, 10.83), "tc_mean": 12.78, "tc_sigma": 4.98}
# tc_mean and tc_sigma: from the tc_mismatch row's mean -+ 3 sigma, -2.17 to 27.73 ppm/degC
FIT_TC_GAP = 3.0  # ppm/degC between the nominal die and the circuit beyond which the fit decides the TC
COLUMNS = ["die", "untrimmed_err_pct", "code", "trimmed_err_pct", "tc_ppm"]


class Clock:
    def __init__(self):
        self.start = self.last = time.monotonic()
        self.laps = []

    def lap(self, what):
        now = time.monotonic()
        self.laps.append((what, now - self.last))
        print(f"{what}: {now - self.last:.1f} s", flush=True)
        self.last = now

    def total(self):
        return time.monotonic() - self.start


def calibration(session, folder, nominal, count, seed, osdi, vdd):
    """{group: row} with the trial and calibrated sigmas, the sigmas they gave, and the curvature's lift."""
    z = pop.draw(np.random.default_rng([seed, 1]), count)
    groups = list(TARGETS) + ["curv"]
    trial = dict(TRIALS, curv=CURV_SIGMA)

    def run(sigmas, name, lift=False):
        dies = [pop.die_params(nominal, zi, {g: sigmas[g]}) for g in groups for zi in z]
        if lift:
            dies += [dict(nominal), dict(nominal, ginl=0.0)]
        circuit = pop.Dies(session, folder, dies, osdi, vdd, name=name)
        err = pop.untrimmed(circuit)
        hot = circuit.op(LIFT_TEMP)[0] if lift else None
        circuit.close()
        out = {g: pop.spread(err[k * count:(k + 1) * count])[1] for k, g in enumerate(groups)}
        if lift:
            bare = hot[-1]
            k = groups.index("curv")
            out["lift_mv"] = (hot[-2] - bare) * 1e3
            out["lift_sigma_mv"] = pop.spread(hot[k * count:(k + 1) * count] - bare)[1] * 1e3
        return out

    measured = run(trial, "calibration", lift=True)
    sigmas = {g: pop.calibrate(trial[g], measured[g], TARGETS[g]) for g in TARGETS}
    sigmas["curv"] = CURV_SIGMA
    check = run(sigmas, "calibration_check")
    rows = {g: {"trial": trial[g], "trial_pct": measured[g], "sigma": sigmas[g], "check_pct": check[g],
                "target_pct": TARGETS.get(g)} for g in groups}
    lift = {"lift_mv": measured["lift_mv"], "lift_sigma_mv": measured["lift_sigma_mv"]}
    return rows, lift


def population(session, folder, nominal, sigmas, count, seed, osdi, vdd, clock):
    """Results of each die (and of the nominal die, last) with the draws."""
    z = pop.draw(np.random.default_rng(seed), count)
    dies = [pop.die_params(nominal, zi, sigmas) for zi in z] + [dict(nominal)]
    circuit = pop.Dies(session, folder, dies, osdi, vdd, name="population")
    before = pop.untrimmed(circuit)
    table = pop.tpin_table(circuit)
    clock.lap(f"untrimmed and TPIN table of {len(dies)} dies ({circuit.ops} operating points)")
    codes = pop.trim_codes(table)
    after, tc, _ = pop.trimmed(circuit, codes)
    clock.lap(f"trimmed VREF and {len(pop.TEMPS)} temperatures ({circuit.ops} operating points in all)")
    circuit.close()
    return {"untrimmed": before, "code": np.array(codes), "trimmed": after, "tc": tc, "z": z, "dies": dies}


def write_csv(path, res, count):
    with open(path, "w") as f:
        f.write(",".join(COLUMNS) + "\n")
        for i in range(count):
            f.write(f"{i},{res['untrimmed'][i]:.6f},{res['code'][i]},{res['trimmed'][i]:.6f},{res['tc'][i]:.4f}\n")


def write_draws(path, res, count):
    with open(path, "w") as f:
        f.write("die," + ",".join(f"z_{d}" for d in pop.DRAWS) + ",na,m3,etap,vos,r3,ginl\n")
        for i in range(count):
            p = res["dies"][i]
            f.write(f"{i}," + ",".join(f"{v:.6f}" for v in res["z"][i]) + ","
                    + ",".join(f"{p[k]:.9g}" for k in ("na", "m3", "etap", "vos", "r3", "ginl")) + "\n")


def git_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode or status.returncode:
        raise RuntimeError(f"git failed: {head.stderr.strip() or status.stderr.strip()}")
    changed = [line for line in status.stdout.splitlines() if line.strip()]
    return head.stdout.strip(), len(changed)


def mapping_table():
    return [line for line in __doc__.splitlines() if line.startswith("|")]


def figures(res, count, seed):
    """The population's statistics, and the band of a 30-sample statistic drawn from it."""
    before, after, tc = res["untrimmed"][:count], res["trimmed"][:count], res["tc"][:count]
    mean, sigma = pop.spread(before)
    stats = pop.tc_stats(tc, TC_HIGH)
    rng = np.random.default_rng([seed, 2])
    n = min(CIRCUIT["samples"], count)
    return {
        "mean": mean, "sigma": sigma, "share": pop.share_within(after, SPEC_PCT),
        "trimmed_low": float(np.min(after)), "trimmed_high": float(np.max(after)), "tc": stats,
        "tc_low": float(np.min(tc)),
        "band_sigma": pop.subset_band(before, n, lambda v: pop.spread(v)[1], rng),
        "band_mean3": pop.subset_band(tc, n, lambda v: pop.tc_stats(v)["mean3"], rng),
        "tc_spread": pop.spread(tc),
        "band_tc_sigma": pop.subset_band(tc, n, lambda v: pop.spread(v)[1], rng),
        "band_median": pop.subset_band(tc, n, lambda v: float(np.median(v)), rng),
        "band_above": pop.subset_band(tc, n, lambda v: float(np.sum(v > TC_HIGH)), rng),
        "histogram": pop.histogram(res["code"][:count]),
    }


def record(path, args, cal, lift, res, fig, count, clock, commit, changed, params_path):
    c = CIRCUIT
    nominal = {k: res[k][-1] for k in ("untrimmed", "code", "trimmed", "tc")}
    st = fig["tc"]
    lines = [
        "# Population of the Verilog-A model: production trim and TC under mismatch",
        "",
        "<!-- generated by scripts/population.py: edit the script, not this file -->",
        "The figures come from the Verilog-A model (model/vref.va, build/model/vref.osdi) in ngspice, not from "
        "the transistors.",
        "",
        f"- commit {commit}, " + (f"with local changes to {changed} files" if changed else "clean tree"),
        f"- command: `{args.command}`",
        f"- parameters: `{params_path}`; VDD {args.vdd:g} V; {count} dies, seed {args.seed}; "
        f"calibration {args.cal_dies} dies a group",
        f"- one ngspice thread, {clock.total():.1f} s in all: "
        + ", ".join(f"{what} {seconds:.1f} s" for what, seconds in clock.laps),
        "",
        "## Mismatch onto the model",
        "",
        *mapping_table(),
        "",
        "Calibration: untrimmed sigma of the VREF error at code 16, mode 00, 27 degC with one group on.",
        "",
        "| group | sigma of | trial | untrimmed at trial | calibrated | untrimmed at calibrated | target |",
        "|---|---|---|---|---|---|---|",
    ]
    for g, row in cal.items():
        target = f"{row['target_pct']:.3f}%" if row["target_pct"] is not None else f"{CURV_SIGMA:.1%} of ginl"
        lines.append(f"| {g} | {UNITS[g]} | {row['trial']:.4g} | {row['trial_pct']:.4f}% | {row['sigma']:.4g} | "
                     f"{row['check_pct']:.4f}% | {target} |")
    lines += [
        "",
        f"The model's curvature lift at {LIFT_TEMP:g} degC (mode 00 against the same die with ginl = 0) is "
        f"{lift['lift_mv']:.3f} mV; ginl's {CURV_SIGMA:.1%} gives it sigma {lift['lift_sigma_mv']:.3f} mV over the calibration "
        f"dies (transistors: {LIFT_SIGMA_MV} mV).",
        "",
        "## Results",
        "",
        f"Trim: vref/trimsearch.py on TPIN in mode 11 at 27 degC for every code (aim {0.750 * (1 - R3 / 100e6):.6f} V, "
        f"the search's R3 of {R3 / 1e3:g} kOhm). TC: box method over -40 to 125 degC in 5 degC steps with 27 degC "
        "(the tc bench's fine grid), in mode 00 at each die's code.",
        "",
        "| figure | model, population | transistors, 30 locked seeds at tt |",
        "|---|---|---|",
        f"| untrimmed error, mean | {fig['mean']:+.4f}% | |",
        f"| untrimmed error, sigma | {fig['sigma']:.4f}% (30-die subsets: {fig['band_sigma'][0]:.3f} to "
        f"{fig['band_sigma'][1]:.3f}%) | {c['sigma']}% (trim bench) |",
        f"| untrimmed error, mean - 3 sigma to mean + 3 sigma | {fig['mean'] - 3 * fig['sigma']:+.3f} to "
        f"{fig['mean'] + 3 * fig['sigma']:+.3f}% | |",
        f"| trimmed error, within +-{SPEC_PCT}% | {fig['share'] * 100:.2f}% of dies ({fig['trimmed_low']:+.4f} to "
        f"{fig['trimmed_high']:+.4f}%) | |",
        f"| TC after trim, median | {st['median']:.2f} ppm/degC (30-die subsets: {fig['band_median'][0]:.1f} to "
        f"{fig['band_median'][1]:.1f}) | {c['tc_median']} ppm/degC |",
        f"| TC after trim, mean and sigma | {fig['tc_spread'][0]:.2f} and {fig['tc_spread'][1]:.2f} ppm/degC "
        f"(30-die subsets, sigma: {fig['band_tc_sigma'][0]:.1f} to {fig['band_tc_sigma'][1]:.1f}) | "
        f"{c['tc_mean']} and {c['tc_sigma']} ppm/degC |",
        f"| TC after trim, mean + 3 sigma | {st['mean3']:.2f} ppm/degC (30-die subsets: {fig['band_mean3'][0]:.1f} "
        f"to {fig['band_mean3'][1]:.1f}) | {c['tc_mean3']} ppm/degC |",
        f"| TC after trim, lowest to worst | {fig['tc_low']:.2f} to {st['worst'][1]:.2f} ppm/degC (worst die "
        f"{st['worst'][0]}) | {c['tc_low']} to {c['tc_high']} ppm/degC |",
        f"| TC above {TC_HIGH:g} ppm/degC | {st['above']} of {count} ({st['above'] / count * 100:.1f}%; 30-die "
        f"subsets: {fig['band_above'][0]:.0f} to {fig['band_above'][1]:.0f}) | {c['tc_above']} of {c['samples']} |",
        f"| nominal die (no mismatch) | untrimmed {nominal['untrimmed']:+.4f}%, code {nominal['code']}, "
        f"trimmed {nominal['trimmed']:+.4f}%, TC {nominal['tc']:.2f} ppm/degC | TC {c['tc_corners'][0]} to "
        f"{c['tc_corners'][1]} ppm/degC (tc row, three corners) |",
        "",
        "The 30-die subsets are 2000 random draws of 30 dies from the population; each bracket holds 90% of "
        "them, the spread a 30-sample run would show if the model's population were the truth.",
        "",
        "Codes used:",
        "",
        "| code | dies |",
        "|---|---|",
        *[f"| {code} | {dies} |" for code, dies in fig["histogram"].items()],
        "",
        "## Against the transistor runs",
        "",
    ]
    lines += comparison(fig, nominal)
    Path(path).write_text("\n".join(lines) + "\n")


def inside(value, band):
    return band[0] <= value <= band[1]


def comparison(fig, nominal):
    c, st = CIRCUIT, fig["tc"]
    out = []
    verdict = "inside" if inside(c["sigma"], fig["band_sigma"]) else "outside"
    out.append(f"- Untrimmed sigma: {fig['sigma']:.3f}% against {c['sigma']}%, {verdict} the band of 30-die "
               "subsets. The groups' sigmas were calibrated to the op target, whose quadrature sum is "
               f"{math.sqrt(sum(t * t for t in TARGETS.values())):.3f}%; the agreement checks the sum and the "
               "trim bench's run, not the mapping itself.")
    bands = {"tc_median": "band_median", "tc_sigma": "band_tc_sigma", "tc_mean3": "band_mean3",
             "tc_above": "band_above"}
    for name, key in (("median", "tc_median"), ("sigma", "tc_sigma"), ("mean + 3 sigma", "tc_mean3"),
                      ("count above 30 ppm/degC", "tc_above")):
        band = fig[bands[key]]
        verdict = "inside" if inside(c[key], band) else ("above" if c[key] > band[1] else "below")
        out.append(f"- TC {name}: the transistors' {c[key]} is {verdict} the model's 30-die band "
                   f"({band[0]:.1f} to {band[1]:.1f}).")
    low, high = c["tc_corners"]
    gap = max(low - nominal["tc"], nominal["tc"] - high, 0.0)
    out.append(f"- The nominal die's TC is {nominal['tc']:.2f} ppm/degC against the circuit's {low} to {high} "
               "(tc row, three corners)."
               + (f" The model's own curve misses the circuit's by {gap:.1f} ppm/degC before any mismatch, so its "
                  "TC figures above say more about the fit than about mismatch; compare them again once the "
                  "model row meets its 1 mV. The TC's sigma, which the nominal curve moves least, is the fairer "
                  "comparison until then." if gap > FIT_TC_GAP else ""))
    out += [
        "",
        "Why they may differ: the model moves each group through one parameter with a fixed temperature shape "
        "(na's ln term is PTAT, etap's offset follows VBE, vos is constant, m3 and r3 scale VREF, ginl scales the "
        "correction). It carries no TC-shaped error from the amplifier's sinks, loads and pair, whose offset "
        "changes with their currents and overdrives over temperature, none from the mirror legs' errors drifting "
        "through the lvt thresholds, none from the PTAT cell beyond ginl (its mismatch moves the knee as well as "
        "the slope), and the group 'rest' (the PNPs, R1, R3, the trim segments, the mirror's other legs, start-up "
        "and mux) only as a scale of VREF that the trim takes out, where the PNPs' errors follow VBE. Those errors "
        "add TC with little untrimmed error, so on a model whose nominal curve matched the circuit's the TC spread "
        "would be a lower bound. " + spread_note(c["sigma"]) + "The transistor figures are 30 samples: a 30-sample "
        "sigma has about 13% standard error, and its mean + 3 sigma and its count above 30 ppm/degC move by as much "
        "as the 30-die bands show.",
    ]
    return out


def spread_note(circuit_sigma):
    """A sentence where the transistor run's untrimmed sigma falls short of the groups' sum the model is set to."""
    total = math.sqrt(sum(t * t for t in TARGETS.values()))
    if circuit_sigma >= 0.9 * total:
        return ""
    return (f"Against that, the transistor run's own untrimmed sigma, {circuit_sigma}%, is under the groups' "
            f"quadrature sum, {total:.3f}%, to which the model is set, and a constant error turns into TC after "
            "trim in proportion to its size, so here the model's TC spread is the wider. ")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default=PARAMS, help="fitted model parameters (vref_model.json)")
    parser.add_argument("--dies", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--cal-dies", type=int, default=300, help="dies a group in the calibration")
    parser.add_argument("--osdi", default=OSDI)
    parser.add_argument("--out", default="build/population")
    parser.add_argument("--record", default="docs/population.md")
    parser.add_argument("--timeout", type=float, default=3600, help="seconds before the run is stopped as failed")
    args = parser.parse_args(argv)
    args.command = shlex.join(["python3", "scripts/population.py", *(sys.argv[1:] if argv is None else argv)])
    if args.dies < 2 or args.cal_dies < 2:
        parser.error("--dies and --cal-dies need at least 2 dies")
    faulthandler.dump_traceback_later(args.timeout, exit=True)

    try:
        nominal = pop.read_params(args.params)
        osdi = Path(args.osdi)
        if not osdi.is_file():
            raise FileNotFoundError(f"{args.osdi} is missing: run 'make model'")
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        commit, changed = git_state()
        clock = Clock()
        session = Session(log_path=out / "ngspice.log")
        cal, lift = calibration(session, out, nominal, args.cal_dies, args.seed, osdi, args.vdd)
        clock.lap(f"calibration, 2 runs of {5 * args.cal_dies + 2} dies")
        for g, row in cal.items():
            print(f"calibrated {g}: sigma {row['sigma']:.5g} ({UNITS[g]}), untrimmed {row['check_pct']:.4f}%"
                  + (f" for {row['target_pct']:.4f}%" if row["target_pct"] is not None else ""), flush=True)
        print(f"lift at {LIFT_TEMP:g} degC: {lift['lift_mv']:.3f} mV, sigma {lift['lift_sigma_mv']:.3f} mV", flush=True)
        res = population(session, out, nominal, {g: row["sigma"] for g, row in cal.items()}, args.dies, args.seed,
                         osdi, args.vdd, clock)
        write_csv(out / "population.csv", res, args.dies)
        write_draws(out / "draws.csv", res, args.dies)
        fig = figures(res, args.dies, args.seed)
        record(args.record, args, cal, lift, res, fig, args.dies, clock, commit, changed, args.params)
    except (NgspiceError, TrimError, ValueError, FileNotFoundError, RuntimeError) as err:
        print(f"population failed: {err}", file=sys.stderr, flush=True)
        return 1
    st = fig["tc"]
    print(f"untrimmed: mean {fig['mean']:+.4f}%, sigma {fig['sigma']:.4f}%; within +-{SPEC_PCT}% after trim: "
          f"{fig['share'] * 100:.2f}%; TC median {st['median']:.2f}, mean + 3 sigma {st['mean3']:.2f}, "
          f"worst {st['worst'][1]:.2f} ppm/degC (die {st['worst'][0]}); {clock.total():.1f} s", flush=True)
    print(f"wrote {out / 'population.csv'} and {args.record}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
