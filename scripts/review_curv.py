"""The curvature lift's review runs: mismatch in vref_curv alone, and MNL's threshold moved by +-3 sigma.

Each case runs runs/curv_review.toml in a copy of the project (scripts/sensitivity.py's copy) under
build/review/curv/CASE: 'curv' keeps mismatch on vref_curv's devices only and runs the samples;
'mnl_plus3' and 'mnl_minus3' put a source in series with MNL's gate in the copy's netlist.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from sensitivity import prepare  # noqa: E402

CONFIG = "runs/curv_review.toml"
KIT_GLOBAL = "sky130A/libs.tech/combined/continuous/models_global.spice"
CELL = "vref_curv"
DEVICE = "xmnl"
MODEL = "sky130_fd_pr__nfet_01v8_lvt"
SIGMAS = {"mnl_plus3": 3.0, "mnl_minus3": -3.0}


def matching_constant(text, model=MODEL):
    """The kit's threshold matching constant of the model, in V um (sigma of one device is it / sqrt(W L))."""
    found = re.findall(rf"^\+?\s*sw_mm_vth0_{model}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} matching constants for {model} in the kit's models, not one")
    return float(found[0])


def shift_threshold(text, sigmas, constant, device=DEVICE, model=MODEL):
    """The netlist with the device's threshold moved by sigmas x constant / sqrt(W L); returns (text, volts).

    A source in series with the gate lowers the nfet's gate by the shift, which raises its threshold by as much.
    """
    lines = text.splitlines()
    hits = [i for i, line in enumerate(lines) if line.split() and line.split()[0].lower() == device]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} instances {device} in the netlist, not one")
    line = lines[hits[0]]
    body, _, comment = line.partition(";")
    words = body.split()
    plain = [w for w in words if "=" not in w]
    sizes = dict(w.lower().split("=", 1) for w in words if "=" in w)
    if len(plain) != 6 or plain[5].lower() != model:
        raise ValueError(f"{device} is not a four-terminal {model}: {line.strip()}")
    if "w" not in sizes or "l" not in sizes:
        raise ValueError(f"{device} has no w and l: {line.strip()}")
    volts = sigmas * constant / math.sqrt(float(sizes["w"]) * float(sizes["l"]))
    gate = plain[2]
    moved = f"{gate}_{device}_vt"
    words[words.index(gate, 2)] = moved
    lines[hits[0]] = " ".join(words) + (f" ;{comment}" if comment else "")
    lines.insert(hits[0] + 1, f"v{device[1:]}_vt {gate} {moved} dc {volts:.6g}")
    return "\n".join(lines) + "\n", volts


def simulate(out, benches, samples, jobs):
    """signoff sim in the copy; its output goes to the terminal and to out/sim.log. Returns the exit code."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", "tt", "--samples", str(samples),
               "-j", str(jobs), "--out", "build/signoff/review"]
    print(f"{out.name}: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=out, capture_output=True, text=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)
    for line in (done.stdout + done.stderr).splitlines():
        print(f"  {line}", flush=True)
    if done.returncode:
        print(f"{out.name}: signoff sim exited {done.returncode} (a row missed or a run failed), "
              f"see {out / 'sim.log'}", flush=True)
    print(f"  values: {out / 'build/signoff/review/spec/values.csv'}", flush=True)
    return done.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default="curv," + ",".join(SIGMAS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--tc", action="store_true", help="also run the tc bench in the MNL cases")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/review/curv")
    args = parser.parse_args()
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_GLOBAL
    if not kit.is_file():
        raise SystemExit(f"{kit} is missing: set PDK_ROOT")
    constant = matching_constant(kit.read_text())
    failed = []
    for case in args.cases.split(","):
        if case != "curv" and case not in SIGMAS:
            raise SystemExit(f"unknown case {case}: curv, {', '.join(SIGMAS)}")
        out = ROOT / args.out / case
        prepare("curv" if case == "curv" else "all", out)
        shutil.copytree(ROOT / "runs", out / "runs")
        if case in SIGMAS:
            netlist = out / "ip" / f"{CELL}.spice"
            text, volts = shift_threshold(netlist.read_text(), SIGMAS[case], constant)
            netlist.write_text(text)
            print(f"{case}: {DEVICE} threshold moved by {volts * 1e3:+.3f} mV "
                  f"({SIGMAS[case]:+g} x {constant * 1e3:.3f} mV um / sqrt(W L))", flush=True)
        # signoff runs every bench it is given for each sample: the samples run curvdelta alone
        if case == "curv":
            done = simulate(out, ["curvdelta"], args.samples, args.jobs)
        else:
            done = simulate(out, ["curvdelta"] + (["tc"] if args.tc else []), 0, args.jobs)
        if done:
            failed.append(case)
    if failed:
        raise SystemExit(f"rows missed or runs failed in {', '.join(failed)}")


if __name__ == "__main__":
    main()
