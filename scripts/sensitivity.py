"""Mismatch sensitivity: a bench over the fixed seeds with mismatch in one group of devices at a time.

Each group runs in a copy of the project under build/sensitivity/GROUP whose ip/ netlists keep
mismatch on that group's devices only. The runs simulate the schematics of every leaf, drawn or
not, because the restriction is made in ip/. Prints each figure's mean and sigma for each group.
"""
import argparse
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vref.mismatch import GROUPS, restrict  # noqa: E402

COPIED = ["ip", "benches", "signoff", "vref", "scripts", "runs"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def prepare(group, out):
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(ROOT / name, out / name, ignore=shutil.ignore_patterns("__pycache__"))
    (out / "build").mkdir()
    models = ROOT / "build" / "models"
    if not models.is_dir():
        raise SystemExit("build/models is missing: run 'make models' first")
    (out / "build" / "models").symlink_to(models)
    if group == "all":
        return "all"
    kept = 0
    for spice in sorted((out / "ip").glob("*.spice")):
        text, count = restrict(spice.read_text(), group)
        spice.write_text(text)
        kept += count
    if kept == 0:
        raise SystemExit(f"group {group} holds no device")
    return kept


def samples(out, bench, count):
    """({figure: [value of each sample]}, [samples that gave no figures]) from the sample runs' logs."""
    runs = sorted((out / "build" / "signoff").glob(f"*/spec/{bench}/tt_sample_*"))
    if len(runs) != count:
        raise SystemExit(f"{out}: {len(runs)} sample runs of {bench}, not {count}")
    figures, failed = {}, []
    for run in runs:
        found = {}
        log = run / ("command.log" if (run / "command.log").exists() else "run.log")
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
        if not found:
            failed.append(run.name)
        for name, value in found.items():
            figures.setdefault(name, []).append(value)
    return figures, failed


def describe():
    """The commit the copies are made from, with the count of files changed since."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode or status.returncode:
        raise SystemExit(f"git failed: {head.stderr.strip() or status.stderr.strip()}")
    changed = len([line for line in status.stdout.splitlines() if line.strip()])
    return head.stdout.strip() + (f" with local changes to {changed} files" if changed else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/vref.toml")
    parser.add_argument("--bench", default="tc")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--figures", default="untrimmed_err_pct,tc_ppm")
    parser.add_argument("--groups", default=",".join(list(GROUPS) + ["rest", "all"]))
    parser.add_argument("-j", "--jobs", type=int, help="cores for each group's run (default: signoff's)")
    args = parser.parse_args()
    wanted = args.figures.split(",")
    rows = []
    made_on = describe()
    for group in args.groups.split(","):
        out = ROOT / "build" / "sensitivity" / group
        kept = prepare(group, out)
        (out / "COMMIT").write_text(made_on + "\n")
        command = ["signoff", "sim", args.config, args.bench, "--corner", "tt", "--schematic",
                   "--samples", str(args.samples)]
        if args.jobs:
            command += ["-j", str(args.jobs)]
        done = subprocess.run(command, cwd=out, capture_output=True, text=True)
        (out / "sim.log").write_text(done.stdout + done.stderr)
        figures, failed = samples(out, args.bench, args.samples)
        if failed:
            print(f"{group}: no figures from {', '.join(failed)} (see {out}/sim.log); "
                  "the statistics below leave them out", flush=True)
        if len(failed) > args.samples // 10:
            raise SystemExit(f"group {group}: {len(failed)} of {args.samples} samples gave no figures")
        for name in wanted:
            values = figures.get(name)
            if not values or len(values) != args.samples - len(failed):
                raise SystemExit(f"group {group}: figure {name} in {len(values or [])} of {args.samples} samples")
            rows.append((group, kept, name, len(values), statistics.mean(values),
                         statistics.stdev(values), min(values), max(values)))
            print(f"{group:6} {name:20} mean {rows[-1][4]:+.4f} sigma {rows[-1][5]:.4f} "
                  f"range {rows[-1][6]:+.4f} .. {rows[-1][7]:+.4f}", flush=True)
    print("\n| group | devices with mismatch | figure | samples | mean | sigma | lowest | highest |")
    print("|---|---|---|---|---|---|---|---|")
    for group, kept, name, count, mean, sigma, low, high in rows:
        print(f"| {group} | {kept} | {name} | {count} | {mean:+.3f} | {sigma:.3f} | {low:+.3f} | {high:+.3f} |")


if __name__ == "__main__":
    main()
