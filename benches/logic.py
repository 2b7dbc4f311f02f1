"""Command bench: vref_ctrl's self-checking bench and reset test in Icarus, and its lint in Verilator."""
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = "rtl/vref_ctrl.sv"
BENCHES = {
    "ctrl": (["tb/vref_ctrl_tb.sv", "tb/vref_model.sv", RTL], ("failures",)),
    "reset": (["tb/vref_ctrl_reset_tb.sv", RTL], ("unknowns", "failures")),
}
COMPILE_S = 120
RUN_S = 300
SHOWN = 20  # bench messages echoed

FIGURE = re.compile(r"\s*(\w+)\s*=(.*)$")
COUNT = re.compile(r"\d+")
WARNING = re.compile(r"%Warning-\w+:")


class BenchError(RuntimeError):
    """A tool failed or printed what can't be read: no figures."""


def figures(text, names):
    """{name: count} from the lines 'name = N' of a bench's output; each name exactly once, N a whole number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise BenchError(f"'{name}' printed twice")
        if not COUNT.fullmatch(value):
            raise BenchError(f"'{name}' reads {value!r}, not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return found


def lint_warnings(text):
    """The first line of each Verilator warning."""
    return [line.strip() for line in text.splitlines() if WARNING.match(line.strip())]


def totals(ctrl, reset, warnings):
    """The two figures: every failed check and lint warning, and the reset test's unknown bits."""
    return {"failures": ctrl["failures"] + reset["failures"] + len(warnings), "unknowns": reset["unknowns"]}


def run(cmd, timeout, log):
    """Run a tool, keep its output in log, and return its stdout; a crash, time-out or non-zero exit raises."""
    try:
        done = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError(f"{cmd[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{cmd[0]} ran past {timeout} s") from None
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{cmd[0]} exited {done.returncode}: " + " | ".join(tail))
    return done.stdout, done.stderr


def body(work):
    lint = run(["verilator", "--lint-only", "-Wall", "-Wno-fatal", "--Mdir", str(work / "lint"), RTL],
               COMPILE_S, work / "lint.log")
    warnings = lint_warnings("\n".join(lint))
    for line in warnings:
        print(f"lint: {line}", flush=True)
    counts = {}
    for name, (sources, names) in BENCHES.items():
        image = work / f"{name}.vvp"
        run(["iverilog", "-g2012", "-o", str(image), *sources], COMPILE_S, work / f"{name}_compile.log")
        out, _ = run(["vvp", "-n", str(image)], RUN_S, work / f"{name}.log")
        counts[name] = figures(out, names)
        messages = [line for line in out.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
        for line in messages[:SHOWN]:
            print(f"{name}: {line}", flush=True)
        if len(messages) > SHOWN:
            print(f"{name}: {len(messages) - SHOWN} more in {work / (name + '.log')}", flush=True)
    return totals(counts["ctrl"], counts["reset"], warnings)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("no figures: SIGNOFF_DIR is not set: run this bench through signoff", flush=True)
        sys.exit(2)
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        result = body(work)
    except BenchError as err:
        print(f"no figures: {err}", flush=True)
        sys.exit(1)
    print(f"failures = {result['failures']}", flush=True)
    print(f"unknowns = {result['unknowns']}", flush=True)


if __name__ == "__main__":
    main()
