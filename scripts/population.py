"""Trim strategies compared on a population of dies of the Verilog-A model (writes docs/population.md).

Each die's mismatch is drawn group by group from the shape each group's transistor samples gave
(model/shapes.json, scripts/shapes.py; vref/population.py): the input pair's share apart, so that a chopper
mode can turn it over. Every die of a scenario runs in one ngspice circuit of the model (build/model/vref.osdi).
The tester reads TPIN in mode 11 at 27 degC. Production's trim ('output') holds the PTAT code at
trimsearch.PTAT_CODE and runs trimsearch.output_trim on each die, its step table the model's output bit shares
(ow0..ow5, fitted by benches/model.py from R3 and its segments); the other strategies compute their codes from
those readings and the step tables of the die without mismatch (vref/strategies.py), or, for the specified trim
alone, search the PTAT code bit by bit (vref/trimsearch.py). The box TC is taken in mode 00 from -40 to 125 degC every 5 degC
with 27 degC (the tc bench's fine grid).

Draws: numpy default_rng(seed); every scenario uses the same draws, scaled. The transistor samples are also
replayed one by one on the model with production's trim, which checks the shapes die by die.

The record leads with the final design (CHOICE: strategy 'output', scenarios calibrated and upper) and, with --fresh,
checks a transistor run of make fresh against the model's bands for that many dies; --no-fresh leaves the check
out and the record says so.
"""
import argparse
import faulthandler
import math
import multiprocessing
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
from vref import shapes  # noqa: E402
from vref import strategies as st  # noqa: E402
from vref.ngsession import NgspiceError, Session  # noqa: E402
from vref.trimsearch import PTAT_CODE, TARGET, TrimError, err_pct  # noqa: E402

OSDI = "build/model/vref.osdi"
PARAMS = "build/population/model/spec/model/tt/vref_model.json"
SHAPES = "model/shapes.json"
FRESH = "build/fresh"
FINAL_SIZE = 100  # the dies of a transistor run that checks the model's bands (make fresh)
UPPER = 1.28  # the 95% upper bound of a sigma from 30 samples (chi-squared, 29 degrees of freedom)
TC_HIGH, TC_ALSO = 30.0, 15.0
SPEC_PCT = 0.2
STRATEGIES = {
    # name: (what it is, the parts it reads apart, whether the PTAT code moves, reads beside the mid-code one)
    "ptat": ("the specified PTAT trim alone, searched bit by bit", None, True, 0),
    "output": (f"production: the PTAT code held at {PTAT_CODE}, the output code from the step table, a verify read",
               None, False, 1),
    "split": ("both trims, the split from the one reading", {"lumped": "all"}, True, 1),
    "split_chop": ("both, with a second reading: the pair's offset through a chopper", {"lumped": "others",
                                                                                         "pair": ["pair"]}, True, 2),
    "split_taps": ("both, with the taps' share known (a bound: no circuit reads it)", {"lumped": "others",
                                                                                       "taps": ["taps"]}, True, 1),
    "slope_known": ("both, with each die's whole slope known (a bound)", None, True, 1),
}
SCENARIOS = {
    # name: (what, sigma factor on every group, {group: its area's factor})
    "calibrated": ("every group at its measured sigma", 1.0, {}),
    "upper": (f"every group at its 95% upper bound (x{UPPER})", UPPER, {}),
    "pnp": ("the PNPs at 4 times their units (Q1 of 4, Q2 of 32), measured sigma", 1.0, {"rest_bjt": 4}),
    "pnp_upper": ("the PNPs at 4 times their units, upper bound", UPPER, {"rest_bjt": 4}),
    "pnp_taps_pair_upper": ("the PNPs, the taps and the pair at 4 times their area, upper bound", UPPER,
                            {"rest_bjt": 4, "taps": 4, "pair": 4}),
    "pnp9": ("the PNPs at 9 times their units (Q1 of 9, Q2 of 72), measured sigma", 1.0, {"rest_bjt": 9}),
    "pnp9_upper": ("the PNPs at 9 times their units, upper bound", UPPER, {"rest_bjt": 9}),
    "pnp9_amp_upper": ("the PNPs at 9 times their units and the amplifier's other devices at 4 times their area, "
                       "upper bound", UPPER, {"rest_bjt": 9, "amp": 4}),
}
# run unless --scenarios names others: the final design at both sigmas (the shapes are measured on it)
DEFAULT_SCENARIOS = ("calibrated", "upper")
FINAL_FIGURES = (("above", "dies above 30 ppm/degC", 0), ("above_also", "dies above 15 ppm/degC", 0),
                 ("median", "TC median, ppm/degC", 1), ("p90", "TC 90th percentile, ppm/degC", 1),
                 ("worst", "TC worst, ppm/degC", 1), ("mean3", "TC mean + 3 sigma, ppm/degC", 1),
                 ("band_low", "VREF over temperature, 3 sigma band, low end, %", 3),
                 ("band_high", "VREF over temperature, 3 sigma band, high end, %", 3))


# the strategy chosen, and the scenarios at measured sigma and at the upper bound of the design chosen; the shapes
# of model/shapes.json are measured on that design, so no group's sigma is scaled (pnp9 and pnp9_upper scaled the
# PNPs of the one-unit array, whose shapes chose it)
CHOICE = ("output", "calibrated", "upper")
CHOICE_REASONS = [
    "Why (as the choice was made, on the shapes of the circuit with Q1 of one unit, commit b265739, and the "
    "scenarios pnp9 and pnp9_upper): each die's error splits into what one reading at 27 degC sees (a, the value) and a slope b that it "
    "mostly does not. The specified PTAT trim, searched for the value, turns a into slope. An output trim takes a "
    "out without touching the slope, and frees the PTAT code to stay where the circuit without mismatch has its "
    "least TC. What is left is each die's own slope, and its largest part comes from the PNPs (rest_bjt above: "
    "sigma of b 7.1 uV/K with no correlation to a), which no reading at 27 degC tells: the kit's PNP mismatch moves "
    "each unit's saturation current, its XTI and its beta, which tilt and bow the curve about 27 degC. Only more units "
    "shrink it; the PNP array is small, so nine times its units costs little area. Splitting the correction between "
    "the two trims from the one reading, a chopper's reading of the pair's offset, or even an ideal reading of the "
    "taps' share lower the count above 15 ppm/degC but not the worst die, because the PTAT trim moves the slope in "
    "steps of about 4 ppm/degC and a wrong guess costs a whole step; they cost a regression calibrated on the model, "
    "a third reading, or a mode that BP1 of the design review shows to be hazardous. The chopper is therefore not "
    "built.",
]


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


def parts_of(spec):
    """{part: [groups]} of a strategy's reading."""
    out = {}
    named = [g for key, value in spec.items() if key != "lumped" for g in value]
    for key, value in spec.items():
        if key == "lumped":
            out[key] = [g for g in pop.SHAPE_GROUPS if g not in named] if value in ("all", "others") else value
        else:
            out[key] = list(value)
    return out


def nominal_tables(session, folder, nominal, osdi, vdd):
    """Step tables of the die without mismatch, and its curve at every PTAT code."""
    dies = pop.Dies(session, folder, [dict(nominal)] * st.PTAT_CODES, osdi, vdd, name="nominal")
    codes = list(range(st.PTAT_CODES))
    curves = dies.curves(codes, [st.OUT_MID] * st.PTAT_CODES)
    tpin = dies.read(codes, [st.OUT_MID] * st.PTAT_CODES)
    dies.close()
    i27 = pop.TEMPS.index(pop.TRIM_TEMP)
    v27 = curves[:, i27]
    slope = np.array([shapes.fit(pop.TEMPS, curves[c] - curves[st.PTAT_MID])[0][1] for c in codes])
    aim = st.aim_slope(pop.TEMPS, curves[st.PTAT_MID], 0.0)
    tables = st.Tables(v27=v27, slope=slope, aim_slope=aim, weights=pop.weights(nominal),
                       ratio=float(tpin[st.PTAT_MID] / v27[st.PTAT_MID]), target=TARGET)
    st.check_tables(tables)
    tcs = pop.box_tcs(curves)
    return tables, curves, tcs


def replay(session, folder, nominal, data, osdi, vdd, tables):
    """Each transistor sample's own (a, b, c) on the model, trimmed by production's trim: {set: rows}."""
    sets, dies = [], []
    for group, entry in list(data["groups"].items()) + [("fresh", data["fresh"])]:
        for s in entry["samples"]:
            # a group that is not drawn by itself (rest, all, the curvature generator, the fresh dies) goes in ea, eb, ec
            target = group if group in pop.SHAPE_GROUPS else "legs"
            dies.append(pop.die_params(nominal, {target: s["coeffs"]}))
            sets.append((group, s))
    circuit = pop.Dies(session, folder, dies, osdi, vdd, name="replay")
    count = len(dies)
    trims = st.output_trims(lambda o: circuit.read([PTAT_CODE] * count, o), count, tables.weights)
    curves = circuit.curves([t.ptat for t in trims], [t.code for t in trims])
    circuit.close()
    tcs = pop.box_tcs(curves)
    out = {}
    for (group, s), tc in zip(sets, tcs):
        out.setdefault(group, []).append((s["tc_ppm"], float(tc)))
    return out


def factors_of(factor, larger):
    """{group: sigma factor}: every group's, each larger group's sigma shrunk by the root of its area factor."""
    larger = dict(larger)
    return {g: factor / math.sqrt(larger.get(g, 1.0)) for g in pop.SHAPE_GROUPS}


def run_scenario(session, folder, nominal, shapes_data, z, scale, gains, tables, osdi, vdd, name):
    """Every strategy on one scenario's dies: {strategy: result}, and the draws' coefficients."""
    factors = factors_of(*scale)
    coeffs = pop.coefficients(z, shapes_data, factors)
    count = len(z["curv"])
    ginl = np.clip(1 + scale[0] * shapes_data["ginl_sigma"] * z["curv"], 0, None)
    dies = [pop.die_params(nominal, {g: coeffs[g][i] for g in pop.SHAPE_GROUPS}, ginl[i]) for i in range(count)]
    circuit = pop.Dies(session, folder, dies, osdi, vdd, name=name)
    mid = [st.PTAT_MID] * count
    outs = [st.OUT_MID] * count
    reading = circuit.read(mid, outs)
    chopped = circuit.read(mid, outs, chop=True)
    table = pop.tpin_table(circuit)
    untrimmed = err_pct(reading / tables.ratio)
    results = {}
    for strategy, (_, spec, moves, _) in STRATEGIES.items():
        reads = np.ones(count)
        if strategy == "ptat":
            found = [pop.search_record(row) for row in table]
            codes = [f[0] for f in found]
            reads = np.array([f[1] for f in found], dtype=float)
            out_codes = outs
        elif strategy == "output":
            # production's procedure, each die through trimsearch.output_trim, every die read at once
            trims = st.output_trims(lambda o: circuit.read([PTAT_CODE] * count, o), count, tables.weights)
            codes = [t.ptat for t in trims]
            out_codes = [t.code for t in trims]
            reads = np.array([len(t.record) for t in trims], dtype=float)
        else:
            codes, out_codes = [], []
            for i in range(count):
                known = {}
                if strategy == "split_chop":
                    known["pair"] = (reading[i] - chopped[i]) / 2 / tables.ratio
                elif strategy == "split_taps":
                    known["taps"] = float(coeffs["taps"][i][0])
                if strategy == "slope_known":
                    b = sum(float(coeffs[g][i][1]) for g in pop.SHAPE_GROUPS)
                    p = st.ptat_code(tables.aim_slope - b, tables)
                    o = st.out_code(reading[i] / tables.ratio + tables.v27[p] - tables.v27[st.PTAT_MID], st.OUT_MID,
                                    tables)
                else:
                    p, o = st.choose(float(reading[i]), known, tables, gains[strategy], ptat=moves)
                codes.append(p)
                out_codes.append(o)
            # the second reading at the chosen codes sets the output code exactly
            check = circuit.read(codes, out_codes) / tables.ratio
            out_codes = [st.out_code(float(v), o, tables) for v, o in zip(check, out_codes)]
            reads = reads + 1 + (strategy == "split_chop")
        curves = circuit.curves(codes, out_codes)
        results[strategy] = summarise(curves, codes, out_codes, untrimmed, reads, tables)
        print(f"{name} {strategy}: above {TC_HIGH:g}: {results[strategy]['tc']['above']}, above {TC_ALSO:g}: "
              f"{results[strategy]['tc']['above_also']}, mean + 3 sigma {results[strategy]['tc']['mean3']:.2f}, "
              f"worst {results[strategy]['tc']['worst'][1]:.2f} ppm/degC", flush=True)
    circuit.close()
    return results, coeffs


def summarise(curves, codes, out_codes, untrimmed, reads, tables):
    tcs = pop.box_tcs(curves)
    i27 = pop.TEMPS.index(pop.TRIM_TEMP)
    trimmed = err_pct(curves[:, i27])
    ptat_pct = (tables.v27[np.array(codes)] / tables.v27[st.PTAT_MID] - 1) * 100
    out_pct = np.array([(st.out_scale(int(o), tables.weights) - 1) * 100 for o in out_codes])
    slopes = (curves[:, -1] - curves[:, 0]) * 1e3
    return {"tc": pop.tc_stats(tcs, TC_HIGH, TC_ALSO), "tcs": tcs, "band": pop.band_pct(curves, TARGET),
            "die_codes": np.array(codes), "die_out_codes": np.array(out_codes), "trimmed_pct": trimmed,
            "trimmed": (float(np.min(trimmed)), float(np.max(trimmed))),
            "within": pop.share_within(trimmed, SPEC_PCT),
            "ptat_span": (float(np.min(ptat_pct)), float(np.max(ptat_pct))),
            "ptat_codes": (int(np.min(codes)), int(np.max(codes))),
            "out_span": (float(np.min(out_pct)), float(np.max(out_pct))),
            "out_codes": (int(np.min(out_codes)), int(np.max(out_codes))),
            "clipped": int(np.sum((np.array(out_codes) == 0) | (np.array(out_codes) == st.OUT_CODES - 1))
                           + np.sum((np.array(codes) == 0) | (np.array(codes) == st.PTAT_CODES - 1))),
            "reads": (float(np.mean(reads)), int(np.max(reads))), "untrimmed": untrimmed, "slopes": slopes,
            "curves": curves}


def regression_check(res, seed):
    """The one-reading regression of the slope after a trim on the untrimmed error, with subset bands."""
    x, y = res["untrimmed"], res["slopes"]
    full = shapes.regression(x, y)
    rows = np.c_[x, y]
    rng = np.random.default_rng([seed, 3])
    bands = {}
    for n in (30, 100):
        if n > len(rows):
            continue
        bands[n] = {
            "k": pop.subset_band(rows, n, lambda r: shapes.regression(r[:, 0], r[:, 1])[0], rng, count=1000),
            "r": pop.subset_band(rows, n, lambda r: shapes.regression(r[:, 0], r[:, 1])[1], rng, count=1000),
            "res": pop.subset_band(rows, n, lambda r: shapes.regression(r[:, 0], r[:, 1])[2], rng, count=1000),
            "sigma": pop.subset_band(rows, n, lambda r: float(np.std(r[:, 1], ddof=1)), rng, count=1000),
            "above": pop.subset_band(res["tcs"], n, lambda v: float(np.sum(v > TC_HIGH)), rng, count=1000),
            "above_also": pop.subset_band(res["tcs"], n, lambda v: float(np.sum(v > TC_ALSO)), rng, count=1000),
            "median": pop.subset_band(res["tcs"], n, lambda v: float(np.median(v)), rng, count=1000),
            "p90": pop.subset_band(res["tcs"], n, lambda v: float(np.quantile(v, 0.9)), rng, count=1000),
        }
    return {"k": full[0], "r": full[1], "res": full[2], "sigma": float(np.std(y, ddof=1)), "bands": bands}


def write_csv(path, per):
    """One row a die: the untrimmed error, then each strategy's codes, trimmed error and TC."""
    names = list(per)
    untrimmed = per[names[0]]["untrimmed"]
    with open(path, "w") as f:
        f.write("die,untrimmed_err_pct," + ",".join(f"{s}_code,{s}_out_code,{s}_trimmed_err_pct,{s}_tc_ppm"
                                                     for s in names) + "\n")
        for i, value in enumerate(untrimmed):
            f.write(f"{i},{value:.6f}," + ",".join(
                f"{per[s]['die_codes'][i]},{per[s]['die_out_codes'][i]},{per[s]['trimmed_pct'][i]:.6f},"
                f"{per[s]['tcs'][i]:.4f}"
                for s in names) + "\n")


def scenario_job(job, session=None):
    """One scenario, in its own ngspice session unless one is given: (name, results, regression check)."""
    name, params, shapes_path, seed, count, osdi, vdd, out, tables, offset = job
    nominal = dict(pop.read_params(params), **offset)
    data = pop.read_shapes(shapes_path)
    z = pop.draw(np.random.default_rng(seed), count)
    _, factor, larger = SCENARIOS[name]
    # production's gains are design constants: from the measured shapes of the design the scenario builds, each
    # group at its measured sigma (not at the upper bound, which production does not know)
    design = factors_of(1.0, larger)
    gains = gains_for({g: data["cov"][g] * design[g] ** 2 for g in pop.SHAPE_GROUPS})
    started = time.monotonic()
    session = session or Session(log_path=Path(out) / f"ngspice_{name}.log")
    results, _ = run_scenario(session, Path(out), nominal, data, z, (factor, larger), gains, tables, osdi, vdd, name)
    write_csv(Path(out) / f"population_{name}.csv", results)
    print(f"scenario {name}: {time.monotonic() - started:.1f} s", flush=True)
    return name, results, regression_check(results[CHOICE[0]], seed)


def git_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode or status.returncode:
        raise RuntimeError(f"git failed: {head.stderr.strip() or status.stderr.strip()}")
    return head.stdout.strip(), len([line for line in status.stdout.splitlines() if line.strip()])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default=PARAMS, help="fitted model parameters (vref_model.json)")
    parser.add_argument("--shapes", default=SHAPES)
    parser.add_argument("--dies", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--scenarios", default=",".join(DEFAULT_SCENARIOS), help=f"of {', '.join(SCENARIOS)}")
    parser.add_argument("--fresh", default=FRESH, help="a transistor run of make fresh to check the final design's "
                        "bands against (its commit in the file beside it, FRESH.commit)")
    parser.add_argument("--no-fresh", action="store_true", help="leave the check against a transistor run out")
    parser.add_argument("--no-replay", action="store_true", help="leave out the replay of the transistor samples")
    parser.add_argument("--nominal-curve", help="the circuit's untrimmed curve without mismatch at PTAT code 16 and "
                        "output code 32 (a tc_shape run's untrimmed_tc.csv): the model's error against it, fitted onto "
                        "1, T and VBE(T), is added to every die")
    parser.add_argument("--group-means", action="store_true", help="add each drawn group's mean shape over its "
                        "transistor samples to every die")
    parser.add_argument("--osdi", default=OSDI)
    parser.add_argument("--out", default="build/population")
    parser.add_argument("--record", default="docs/population.md")
    parser.add_argument("--timeout", type=float, default=5400, help="seconds before the run is stopped as failed")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="scenarios run at once, one process and core each")
    args = parser.parse_args(argv)
    args.command = shlex.join(["python3", "scripts/population.py", *(sys.argv[1:] if argv is None else argv)])
    if args.dies < 10:
        parser.error("--dies needs at least 10 dies")
    scenarios = args.scenarios.split(",")
    unknown = [s for s in scenarios if s not in SCENARIOS]
    if unknown:
        parser.error(f"unknown scenarios {unknown}")
    faulthandler.dump_traceback_later(args.timeout, exit=True)
    try:
        nominal = pop.read_params(args.params)
        data = pop.read_shapes(args.shapes)
        fresh = None if args.no_fresh else pop.read_fresh(args.fresh)
        if fresh:
            print(f"fresh run {args.fresh}: {len(fresh['tcs'])} dies, commit {fresh['commit']}", flush=True)
        osdi = Path(args.osdi)
        if not osdi.is_file():
            raise FileNotFoundError(f"{args.osdi} is missing: run 'make model'")
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        commit, changed = git_state()
        clock = Clock()
        session = Session(log_path=out / "ngspice.log")
        tables, nominal_curves, nominal_tcs = nominal_tables(session, out, nominal, osdi, args.vdd)
        offset = {}
        if args.group_means:
            # each drawn group's mean shape over its transistor samples: mismatch shifts the mean die as well as
            # spreading the dies (the draws themselves have zero mean)
            offset = pop.group_means(data["data"])
            print("the groups' mean shapes: " + ", ".join(f"{k} {v * 1e3:+.4f} mV" for k, v in offset.items()),
                  flush=True)
        if args.nominal_curve:
            # the model's own error against the circuit without mismatch, at production's untrimmed codes, onto
            # 1, T and VBE(T): every die carries it, and the step tables are taken again with it
            error = pop.nominal_offset(args.nominal_curve, pop.TEMPS, nominal_curves[st.PTAT_MID])
            offset = {k: offset.get(k, 0.0) + v for k, v in error.items()}
            print("the model's nominal error against " + args.nominal_curve + ": "
                  + ", ".join(f"{k} {v * 1e3:+.4f} mV" for k, v in error.items()), flush=True)
        if offset:
            nominal = dict(nominal, **offset)
            tables, nominal_curves, nominal_tcs = nominal_tables(session, out, nominal, osdi, args.vdd)
        args.offset = offset
        clock.lap("step tables of the die without mismatch")
        replayed = None if args.no_replay else replay(session, out, nominal, data["data"], osdi, args.vdd, tables)
        if replayed:
            clock.lap("replay of the transistor samples")
        jobs = [(name, args.params, args.shapes, args.seed, args.dies, str(osdi), args.vdd, str(out), tables, offset)
                for name in scenarios]
        if args.jobs > 1:
            # one process a scenario, each with its own ngspice (its shared library holds one session a process);
            # spawned, so that none inherits this one's
            with multiprocessing.get_context("spawn").Pool(min(args.jobs, len(jobs)), maxtasksperchild=1) as workers:
                done = workers.map(scenario_job, jobs, chunksize=1)
        else:
            done = [scenario_job(job, session) for job in jobs]
        results = {name: res for name, res, _ in done}
        checks = {name: check for name, _, check in done}
        clock.lap(f"{len(scenarios)} scenarios of {args.dies} dies, {min(args.jobs, len(jobs))} at a time")
        record(args, data["data"], tables, nominal_tcs, replayed, results, checks, gains_for(data["cov"]), clock,
               commit, changed, fresh)
    except (NgspiceError, TrimError, ValueError, FileNotFoundError, RuntimeError) as err:
        print(f"population failed: {err}", file=sys.stderr, flush=True)
        return 1
    print(f"wrote {args.record}; {clock.total():.1f} s", flush=True)
    return 0


def gains_for(cov):
    """{strategy: {part: db/da}} of the strategies that split a reading, from the groups' covariances."""
    return {s: st.slope_gains(cov, parts_of(spec)) for s, (_, spec, _, _) in STRATEGIES.items() if spec}


def fmt_band(bands, n, key, digits=1):
    """A subset band as text; empty where the population is smaller than the subsets."""
    if n not in bands:
        return "(fewer dies)"
    low, high = bands[n][key]
    return f"{low:.{digits}f} to {high:.{digits}f}"


def inside(value, band):
    return band[0] <= value <= band[1]


def record(args, data, tables, nominal_tcs, replayed, results, checks, gains, clock, commit, changed, fresh):
    lines = [
        "# Trim by shape: strategies on a population of the Verilog-A model",
        "",
        "<!-- generated by scripts/population.py: edit the script, not this file -->",
        "The figures come from the Verilog-A model (model/vref.va, build/model/vref.osdi) in ngspice, its dies "
        "drawn from each mismatch group's shape as measured on the transistors (model/shapes.json); the "
        "transistor figures quoted beside them come from the runs named.",
        "",
        f"- commit {commit}, " + (f"with local changes to {changed} files" if changed else "clean tree"),
        f"- command: `{args.command}`",
        f"- shapes: `{args.shapes}`, from the tc_shape runs of make sensitivity and make fresh on commit "
        f"{data['commit']} (scripts/shapes.py)",
        *([f"- added to every die and to the step tables: "
            + " and ".join(w for w, on in (("each drawn group's mean shape over its transistor samples",
                                            args.group_means),
                                           (f"the model's own error against the circuit without mismatch "
                                            f"(`{args.nominal_curve}`, PTAT code {PTAT_CODE}, output code 32), fitted onto "
                                            "1, T and VBE(T)", args.nominal_curve)) if on)
            + f": a {args.offset['ea'] * 1e3:+.4f} mV, b {args.offset['eb'] * 1e6:+.4f} uV/K, "
            f"c {args.offset['ec'] * 1e3:+.4f} mV in all"] if getattr(args, "offset", None) else []),
        f"- {args.dies} dies a scenario, seed {args.seed}, every scenario on the same draws; VDD {args.vdd:g} V; "
        f"one ngspice thread, {clock.total():.0f} s in all",
        f"- the model's output bit shares (ow0 to ow5, `{args.params}`): "
        + ", ".join(f"{w * 100:.4f}%" for w in tables.weights),
        "",
        *shapes_words(data),
        "",
        *final_section(args, results, fresh),
        "## Each group's shape",
        "",
        "A sample's untrimmed curve (mid code, -40 to 125 degC) less the curve without mismatch, fitted onto "
        "e(T) = a + b (T - T0) + c kappa(T), which spans 1, T and VBE(T) (vref/shapes.py). Sigmas over the "
        "locked 30 samples, one group of devices with mismatch at a time (schematics, tt).",
        "",
        "| group | untrimmed sigma | TC after the transistor run's trim: mean, sigma, worst | sigma of a | sigma of b | "
        "sigma of c | correlation of a and b | slope after trim per % of untrimmed error | fit within |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for group, g in data["groups"].items():
        cov = np.asarray(g["cov"])
        corr = cov[0, 1] / math.sqrt(cov[0, 0] * cov[1, 1]) if cov[0, 0] > 0 and cov[1, 1] > 0 else float("nan")
        lines.append(f"| {group} | {g['untrimmed_sigma_pct']:.3f}% | {g['tc_mean']:.1f}, {g['tc_sigma']:.2f}, "
                     f"{g['tc_worst']:.1f} ppm/degC | {g['sigma'][0] * 1e3:.3f} mV | {g['sigma'][1] * 1e6:.2f} uV/K | "
                     f"{g['sigma'][2] * 1e3:.2f} mV | {corr:+.2f} | {g['slope_per_pct_mv']:+.2f} mV | "
                     f"{g['fit_worst_v'] * 1e6:.0f} uV |")
    f = data["fresh"]
    lines += [
        "",
        f"The curvature generator's group is drawn as a spread of ginl (sigma {data['ginl_sigma']:.1%}, from make "
        "review-curv), not by its fit: its error is a knee above 27 degC, which 1, T and VBE(T) do not follow.",
        "",
        f"Fresh samples (make fresh, seed of the project's own, {f['count']} samples, tt, {f['view']}): TC after "
        f"the run's trim mean {f['tc_mean']:.1f}, sigma {f['tc_sigma']:.2f}, worst {f['tc_worst']:.1f} ppm/degC, "
        f"{f['tc_above_30']} above 30 and {f['tc_above_15']} above 15; slope after trim {f['slope_per_pct_mv']:+.2f} "
        f"mV per % of untrimmed error, r {f['slope_r']:+.2f}, residual {f['slope_residual_mv']:.2f} mV, "
        f"slope sigma {f['slope_sigma_mv']:.2f} mV.",
        "",
    ]
    if replayed:
        lines += ["## Replay: each transistor sample on the model", "",
                  "Each sample's own (a, b, c) on the model die, trimmed by production's trim, TC against the "
                  "transistors' TC after theirs.", "",
                  "| samples | count | TC, model less transistors: mean, worst |", "|---|---|---|"]
        for group, rows in replayed.items():
            diff = np.array([m - t for t, m in rows])
            lines.append(f"| {group} | {len(rows)} | {np.mean(diff):+.2f}, {diff[np.argmax(np.abs(diff))]:+.2f} "
                         f"ppm/degC |")
        lines.append("")
    if CHOICE[1] not in checks:
        lines += ["## The model against the transistors: production's trim", "",
                  f"Not run: the comparison takes the scenario '{CHOICE[1]}', which this run left out.", ""]
    else:
        lines += against(args, data, results, checks, f)
    lines += [
        "## Strategies",
        "",
        f"Step tables from the die without mismatch: PTAT code {st.PTAT_MID} gives VREF {tables.v27[st.PTAT_MID]:.5f} V "
        f"at 27 degC; a PTAT code moves VREF by {np.min(np.diff(tables.v27)) / tables.v27[st.PTAT_MID] * 100:.3f} to "
        f"{np.max(np.diff(tables.v27)) / tables.v27[st.PTAT_MID] * 100:.3f}% and its slope by "
        f"{np.min(np.diff(tables.slope)) * 165e3:.3f} to {np.max(np.diff(tables.slope)) * 165e3:.3f} mV over 165 K; "
        f"the aim slope is {tables.aim_slope * 165e3:+.3f} mV over 165 K from code {st.PTAT_MID}'s; the output trim "
        f"spans {(st.out_scale(0, tables.weights) - 1) * 100:+.3f} to "
        f"{(st.out_scale(st.OUT_CODES - 1, tables.weights) - 1) * 100:+.3f}% over 64 codes. Nominal die: least TC {np.min(nominal_tcs):.2f} ppm/degC "
        f"at PTAT code {int(np.argmin(nominal_tcs))}.",
        "",
        "Gains of the slope estimate (b per volt of a, from the measured shapes): "
        + "; ".join(f"{s}: " + ", ".join(f"{part} {g * 1e3:+.3f} uV/K per mV" for part, g in gv.items())
                    for s, gv in gains.items()) + ".",
        "",
    ]
    for name, per in results.items():
        lines += [f"### {SCENARIOS[name][0]} ({name})", "",
                  "| strategy | above 30 | above 15 | median | 90th percentile | worst | mean + 3 sigma | "
                  "VREF over temperature, 3 sigma band | trimmed at 27 degC | PTAT trim used | output trim used | "
                  "at a code's end | reads, mean and most |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for s, r in per.items():
            t = r["tc"]
            lines.append(f"| {s}: {STRATEGIES[s][0]} | {t['above']} | {t['above_also']} | {t['median']:.1f} | "
                         f"{t['p90']:.1f} | {t['worst'][1]:.1f} | {t['mean3']:.1f} | {r['band'][0]:+.3f} to "
                         f"{r['band'][1]:+.3f}% | {r['trimmed'][0]:+.3f} to {r['trimmed'][1]:+.3f}% | "
                         f"{r['ptat_span'][0]:+.2f} to {r['ptat_span'][1]:+.2f}% (codes {r['ptat_codes'][0]} to "
                         f"{r['ptat_codes'][1]}) | {r['out_span'][0]:+.2f} to {r['out_span'][1]:+.2f}% | "
                         f"{r['clipped']} | {r['reads'][0]:.1f}, {r['reads'][1]} |")
        lines.append("")
    lines += [
        "TC figures in ppm/degC, box method; counts of the population's dies. 'Reads' counts the tester's readings "
        "of TPIN: the bit-by-bit search reads five codes and one neighbour at most; the computed strategies read "
        "once at the mid codes (and once more with the chopper on), then once at the codes computed, which sets "
        "the output code exactly. The PTAT and output spans are the range the population's dies used, which for "
        "1,000 dies is about the 1-in-1,000 die.",
        "",
        *choice(results, nominal_tcs),
    ]
    Path(args.record).write_text("\n".join(lines) + "\n")


def shapes_words(data):
    """What design the shapes were measured on, and how the final design's scenarios draw them: lines."""
    _, measured, _ = CHOICE
    larger = SCENARIOS[measured][2]
    made = data["commit"].split()[0]
    if larger:
        return [f"The shapes are those measured on commit {made}'s circuit; the final design's scenarios scale "
                + ", ".join(f"{g}'s variance by 1/{k:g}" for g, k in larger.items()) + "; every other group is drawn "
                "as measured.", ""]
    return [f"The shapes are measured on the final design (commit {made}: the output trim, Q1 of 9 and Q2 of 72 "
            "units), each group over the locked 30 samples, and every group is drawn as measured; the transistor runs "
            "of this record are trimmed by production's trim, as the model's dies are.", ""]


def final_section(args, results, fresh):
    """The final design's figures, its 100-die bands and the transistor run's check: lines."""
    strategy, measured, upper = CHOICE
    lines = ["## The final design", ""]
    if measured not in results or upper not in results:
        return lines + [f"Not stated: this run left out the scenarios {measured} and {upper}.", ""]
    r = results[measured][strategy]
    size = min(FINAL_SIZE, len(r["tcs"]))
    lines += [
        f"Strategy '{strategy}' ({STRATEGIES[strategy][0]}), PNP array of Q1 of 9 and Q2 of 72 units, "
        f"{args.dies} model dies in each column. TC by the box method from -40 to 125 degC after each die's trim; "
        "VREF's band is the lowest mean - 3 sigma and the highest mean + 3 sigma of VREF's error over temperature.",
        "",
        f"| figure | {SCENARIOS[measured][0]} ({measured}) | {SCENARIOS[upper][0]} ({upper}) | "
        f"{measured}: 90% band of {size} dies |",
        "|---|---|---|---|",
    ]
    figures = {name: pop.final_figures(results[name][strategy]["tcs"], results[name][strategy]["curves"], TARGET,
                                       TC_HIGH, TC_ALSO) for name in (measured, upper)}
    bands = {}
    rng = np.random.default_rng([args.seed, 5])
    bands[size] = pop.final_bands(r["tcs"], r["curves"], TARGET, size, rng)
    for key, label, digits in FINAL_FIGURES:
        low, high = bands[size][key]
        lines.append(f"| {label} | {figures[measured][key]:.{digits}f} | {figures[upper][key]:.{digits}f} | "
                     f"{low:.{digits}f} to {high:.{digits}f} |")
    at = results[measured][strategy]
    lines += [
        "",
        f"The band holds 90% of 1,000 random subsets of {size} of the {len(r['tcs'])} dies at measured sigma: the "
        "range a transistor run of that many dies must fall in, figure by figure, if the model holds. Output codes "
        f"used {at['out_codes'][0]} to {at['out_codes'][1]} ({at['out_span'][0]:+.2f} to {at['out_span'][1]:+.2f}%), "
        f"{at['clipped']} dies at an end; TPIN read {at['reads'][0]:.2f} times a die on average, {at['reads'][1]} at "
        f"most; VREF after the trim {at['trimmed'][0]:+.3f} to {at['trimmed'][1]:+.3f}% at 27 degC.",
        "",
        "### Against a transistor run",
        "",
    ]
    if fresh is None:
        return lines + ["Not run: this record was made with --no-fresh, without a transistor run of make fresh to "
                        "check the bands against.", ""]
    n = len(fresh["tcs"])
    if n > len(r["tcs"]):
        raise ValueError(f"the fresh run has {n} dies, more than the model's {len(r['tcs'])}")
    if n not in bands:
        bands[n] = pop.final_bands(r["tcs"], r["curves"], TARGET, n, np.random.default_rng([args.seed, 6]))
    got = pop.final_figures(fresh["tcs"], fresh["curves"], TARGET, TC_HIGH, TC_ALSO)
    checked = pop.band_check(got, bands[n])
    lines += [
        f"`{args.fresh}`: {n} transistor dies of make fresh on commit {fresh['commit']}, each trimmed by production's "
        f"trim (PTAT code {PTAT_CODE}, output codes {min(fresh['out_codes'])} to {max(fresh['out_codes'])}), "
        f"against the model's band for {n} dies.",
        "",
        f"| figure | transistors, {n} dies | model's 90% band of {n} dies | inside |",
        "|---|---|---|---|",
    ]
    for key, label, digits in FINAL_FIGURES:
        value, (low, high), ok = checked[key]
        lines.append(f"| {label} | {value:.{digits}f} | {low:.{digits}f} to {high:.{digits}f} | "
                     f"{'yes' if ok else 'NO'} |")
    outside = [label for key, label, _ in FINAL_FIGURES if not checked[key][2]]
    lines += ["", f"{len(FINAL_FIGURES) - len(outside)} of {len(FINAL_FIGURES)} figures inside the model's band"
              + (f"; outside: {', '.join(outside)}." if outside else "."), ""]
    return lines


def figure_line(r):
    t = r["tc"]
    return (f"{t['above']} of {len(r['tcs'])} above 30 and {t['above_also']} above 15 ppm/degC, median {t['median']:.1f}, "
            f"90th percentile {t['p90']:.1f}, worst {t['worst'][1]:.1f}, mean + 3 sigma {t['mean3']:.1f} ppm/degC; "
            f"VREF over temperature within {r['band'][0]:+.3f} to {r['band'][1]:+.3f}% (3 sigma); after the trim "
            f"{r['trimmed'][0]:+.3f} to {r['trimmed'][1]:+.3f}% at 27 degC; output trim used "
            f"{r['out_span'][0]:+.2f} to {r['out_span'][1]:+.2f}%")


def choice(results, nominal_tcs):
    """The strategy and design chosen, with their predicted figures, where the run holds their scenarios."""
    strategy, measured, upper = CHOICE
    if measured not in results or upper not in results:
        return ["## The choice", "", f"Not stated: this run left out the scenarios {measured} and {upper}."]
    at, up = results[measured][strategy], results[upper][strategy]
    lines = [
        "## The choice",
        "",
        f"Strategy '{strategy}' ({STRATEGIES[strategy][0]}), with the design of scenarios '{measured}' and '{upper}': "
        f"{SCENARIOS[measured][0]}.",
        "",
        f"- Predicted with every group at its measured sigma: {figure_line(at)}.",
        f"- Predicted with every group at its 95% upper bound: {figure_line(up)}.",
        f"- The tester reads TPIN {at['reads'][1]} times a die in mode 11 at 27 degC, against up to "
        f"{results[measured]['ptat']['reads'][1]} for the bit-by-bit search on the same dies (six at most).",
    ]
    for other in ("split", "split_chop", "split_taps"):
        if other in results[upper]:
            o = results[upper][other]["tc"]
            lines.append(f"- '{other}' at the upper bound: {o['above']} above 30, {o['above_also']} above 15, worst "
                         f"{o['worst'][1]:.1f}, mean + 3 sigma {o['mean3']:.1f} ppm/degC.")
    lines += ["", *CHOICE_REASONS, "",
              f"How far the model's own curve can be trusted here: the model's die without mismatch has its least TC at "
              f"PTAT code {int(np.argmin(nominal_tcs))} ({np.min(nominal_tcs):.2f} ppm/degC) and "
              f"{nominal_tcs[PTAT_CODE]:.2f} ppm/degC at code {PTAT_CODE}, which production holds because the circuit "
              "without mismatch has its least TC there (make centring). The model rows hold the model within 1 mV of the "
              "transistors at every temperature (model, model_otrim; about 0.3 to 0.5 mV at tt, worst at 125 degC), "
              "and 0.5 mV at one end of the range alone moves a box TC by up to 4 ppm/degC (0.5 mV / 0.75 V / 165 K): "
              "each TC above may be that much off on silicon."]
    return lines


def against(args, data, results, checks, f):
    """The model's one-reading regression after production's trim against the transistor runs: lines."""
    strategy, measured, _ = CHOICE
    c = checks[measured]
    a = data["groups"]["all"]
    res = results[measured][strategy]
    b = c["bands"]
    lines = [
        "## The model against the transistors: production's trim",
        "",
        "The slope after production's trim (VREF at 125 less at -40 degC) against the untrimmed error, on the model's "
        f"dies ('{measured}') and on the transistor runs of model/shapes.json, each trimmed the same way. The bands hold "
        "90% of 1,000 random subsets of the population's dies of that size.",
        "",
        "| figure | model, 1,000 dies | band of 30 | band of 100 | transistors: make fresh, 100 dies | "
        "transistors: locked 30 |",
        "|---|---|---|---|---|---|",
    ]
    for label, key, rkey, unit in (("slope per % of untrimmed error", "k", "slope_per_pct_mv", "mV"),
                                   ("correlation r", "r", "slope_r", ""),
                                   ("residual sigma of the slope", "res", "slope_residual_mv", "mV"),
                                   ("sigma of the slope", "sigma", "slope_sigma_mv", "mV")):
        lines.append(f"| {label} | {c[key]:+.2f} {unit} | {fmt_band(b, 30, key, 2)} | {fmt_band(b, 100, key, 2)} | "
                     f"{f[rkey]:+.2f} | {a[rkey]:+.2f} |")
    lines.append(f"| TC above 30 ppm/degC | {res['tc']['above']} of {args.dies} | {fmt_band(b, 30, 'above', 0)} | "
                 f"{fmt_band(b, 100, 'above', 0)} | {f['tc_above_30']} | {a['tc_above_30']} |")
    lines.append(f"| TC above 15 ppm/degC | {res['tc']['above_also']} of {args.dies} | "
                 f"{fmt_band(b, 30, 'above_also', 0)} | {fmt_band(b, 100, 'above_also', 0)} | {f['tc_above_15']} | "
                 f"{a['tc_above_15']} |")
    lines += ["", *verdicts(c, f, a), ""]
    return lines


def verdicts(c, fresh, locked):
    out = []
    for label, key, rkey in (("slope per %", "k", "slope_per_pct_mv"), ("correlation", "r", "slope_r"),
                             ("residual", "res", "slope_residual_mv"), ("slope sigma", "sigma", "slope_sigma_mv")):
        got = []
        for who, n, value in (("make fresh's 100", 100, fresh[rkey]), ("the locked 30", 30, locked[rkey])):
            if n not in c["bands"]:
                got.append(f"{who}: no band (fewer dies)")
                continue
            band = c["bands"][n][key]
            got.append(f"{who} {'inside' if inside(value, band) else 'outside'}")
        out.append(f"- {label}: " + ", ".join(got) + " the model's band.")
    return out

if __name__ == "__main__":
    sys.exit(main())
