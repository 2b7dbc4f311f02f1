#!/usr/bin/env python3
"""Datasheet plots from the last sign-off runs, into docs/img/.

    python3 scripts/plots.py [--run build/signoff] [--only NAME ...]

temperature  VREF against temperature after the 27 degC trim at each corner (tc bench's tc.csv)
trim         VREF against the trim code at tt, 27 degC (codes bench's log)
model        the Verilog-A model against the transistors at each corner (model bench's model.csv)
population   TC after trim over the model's population, today's trim and the strategy chosen (build/population/)
layout       each drawn leaf from build/gds (scripts/layout_png.py)

Each title names its run (commit, bench, corners) and its source. Every plot's input must be there:
a missing or garbled one is reported and the script exits non-zero after drawing the others.
"""
import argparse
import csv
import hashlib
import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CORNERS = [("tt", "tt, 1.8 V"), ("slow_cold", "ss, 1.62 V"), ("fast_hot", "ff, 1.98 V")]
CODES_LINE = re.compile(r"^VREF by code \(V\): (.*)$", re.M)
MAX_BYTES = 150_000
NAMES = ["temperature", "trim", "model", "population", "fresh", "layout"]
# the population's strategy and scenario chosen (scripts/population.py, CHOICE)
CHOSEN = ("output", "calibrated")

_spec = importlib.util.spec_from_file_location("docs", ROOT / "scripts" / "docs.py")
docs = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(docs)


class Missing(Exception):
    """An input of a plot is absent or unreadable."""


def read_table(path, columns, among=False):
    """{column: [float]} of a csv with exactly these columns (among: these among others); missing, empty or
    garbled fails."""
    if not path.is_file():
        raise Missing(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or (rows[0] != columns and not (among and set(columns) <= set(rows[0]))):
        raise Missing(f"{path}: the header is not {','.join(columns)}" + (" or lacks one" if among else ""))
    if len(rows) < 2:
        raise Missing(f"{path} holds no points")
    table = {column: [] for column in columns}
    where = [rows[0].index(column) for column in columns]
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(rows[0]):
            raise Missing(f"{path}:{number}: {len(row)} fields, not {len(rows[0])}")
        for column, text in zip(columns, [row[i] for i in where]):
            try:
                value = float(text)
            except ValueError:
                raise Missing(f"{path}:{number}: {column} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise Missing(f"{path}:{number}: {column} is not finite: {text!r}")
            table[column].append(value)
    return table


def temperature_curve(path):
    table = read_table(path, ["temp", "vref"])
    return table["temp"], table["vref"]


def code_curve(path):
    if not path.is_file():
        raise Missing(f"{path} is missing")
    found = CODES_LINE.findall(path.read_text())
    if len(found) != 1:
        raise Missing(f"{path} holds {len(found)} lines of VREF by code, not one")
    try:
        pairs = [item.split(":") for item in found[0].split(", ")]
        codes, volts = [int(c) for c, _ in pairs], [float(v) for _, v in pairs]
    except ValueError:
        raise Missing(f"{path}: a garbled line of VREF by code") from None
    if codes != list(range(32)):
        raise Missing(f"{path} does not list codes 0 to 31 in order")
    return codes, volts


class Context:
    """The run, the commit and the words that every title carries."""

    def __init__(self, run, population, out):
        self.run, self.population, self.out = Path(run), Path(population), Path(out)
        self.project = docs.Project(self.run)
        head = docs.git("rev-parse", "--short", "HEAD")
        self.commit = head + ("+" if "local changes" in docs.commit_label() else "")
        report = self.project.runs["vref"].report
        self.stale = bool(report and docs.stale_inputs(report))

    def run_words(self, bench, corners):
        stale = ", inputs differ from the tree" if self.stale else ""
        source = self.project.source("vref", {"figure": f"{bench}.x"})
        return f"{bench} bench, {corners}; {source}; run {self.run}/vref, commit {self.commit}{stale}"

    def save(self, fig, name, colours=None):
        """Write OUT/NAME.png; a layout picture keeps few colours, so that it stays small."""
        self.out.mkdir(parents=True, exist_ok=True)
        path = self.out / f"{name}.png"
        fig.savefig(path)
        plt.close(fig)
        if colours:
            from PIL import Image
            with Image.open(path) as image:
                image.convert("RGB").quantize(colors=colours).save(path, optimize=True)
        size = path.stat().st_size
        if size > MAX_BYTES:
            path.unlink()
            raise Missing(f"{path} came out at {size} bytes, over {MAX_BYTES}")
        print(f"plots: wrote {path} ({size // 1000} kB)")


def figure(title, words):
    fig, axis = plt.subplots(figsize=(6.4, 3.9), dpi=100)
    fig.suptitle(title, fontsize=11)
    axis.set_title(textwrap.fill(words, 100), fontsize=7)
    return fig, axis


def plot_temperature(ctx):
    curves = [(label, temperature_curve(ctx.run / "vref" / "spec" / "tc" / corner / "tc.csv"))
              for corner, label in CORNERS]
    fig, axis = figure("VREF after one trim at 27 °C", ctx.run_words("tc", "tt, slow_cold, fast_hot"))
    for label, (temps, volts) in curves:
        axis.plot(temps, [v * 1e3 for v in volts], marker=".", label=label)
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("VREF (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    ctx.save(fig, "vref_temperature")


def plot_trim(ctx):
    codes, volts = code_curve(ctx.run / "vref" / "spec" / "codes" / "tt" / "command.log")
    fig, axis = figure("VREF against the trim code, 27 °C", ctx.run_words("codes", "tt, 1.8 V"))
    axis.plot(codes, [v * 1e3 for v in volts], marker=".")
    axis.set_xlabel("trim code")
    axis.set_ylabel("VREF (mV)")
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    ctx.save(fig, "vref_trim")


def plot_model(ctx):
    columns = ["temp_c", "vref_circuit_v", "vref_model_v"]
    tables = [(corner, label, read_table(ctx.run / "vref" / "spec" / "model" / corner / "model.csv", columns))
              for corner, label in CORNERS]
    words = (f"model bench, tt, slow_cold, fast_hot; Verilog-A model against schematic, core extracted; "
             f"run {ctx.run}/vref, commit {ctx.commit}" + (", inputs differ from the tree" if ctx.stale else ""))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    fig.suptitle("Verilog-A model against the transistors", fontsize=11)
    top.set_title(textwrap.fill(words, 100), fontsize=7)
    for corner, label, table in tables:
        line, = top.plot(table["temp_c"], [v * 1e3 for v in table["vref_circuit_v"]], marker=".", label=f"{label}, circuit")
        top.plot(table["temp_c"], [v * 1e3 for v in table["vref_model_v"]], "--", color=line.get_color(),
                 label=f"{label}, model")
        bottom.plot(table["temp_c"], [(m - c) * 1e3 for c, m in zip(table["vref_circuit_v"], table["vref_model_v"])],
                    marker=".", color=line.get_color(), label=label)
    top.set_ylabel("VREF (mV)")
    bottom.set_ylabel("model − circuit (mV)")
    bottom.set_xlabel("temperature (°C)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.legend(fontsize=7, ncol=3)
    fig.tight_layout()
    ctx.save(fig, "vref_model")


def plot_population(ctx):
    """TC after trim over the model's population of the final design: the specified PTAT trim alone against production's."""
    today = read_table(ctx.population / "population_calibrated.csv", ["die", "ptat_tc_ppm"], among=True)
    chosen = read_table(ctx.population / f"population_{CHOSEN[1]}.csv", ["die", f"{CHOSEN[0]}_tc_ppm"], among=True)
    dies = len(today["die"])
    record = ROOT / "docs" / "population.md"
    made = re.search(r"^- commit (\w+)", record.read_text(), re.M) if record.is_file() else None
    if made is None:
        raise Missing(f"{record} names no commit for the population's run")
    words = (f"{dies} dies of the Verilog-A model each, every group at its measured sigma (source: model); "
             f"{ctx.population}/population_{CHOSEN[1]}.csv, both trims on the same dies, make population on commit "
             f"{made.group(1)} (docs/population.md)")
    fig, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    fig.suptitle("TC after one trim at 27 degC over the model's population", fontsize=11, y=0.99)
    fig.text(0.5, 0.83, textwrap.fill(words, 110), ha="center", fontsize=7)
    bins = [2 * i for i in range(0, 41)]
    axis.hist(today["ptat_tc_ppm"], bins=bins, color="0.6", label="the specified PTAT trim alone, bit by bit")
    axis.hist(chosen[f"{CHOSEN[0]}_tc_ppm"], bins=bins, alpha=0.7,
              label="production's trim: the output trim, PTAT code held at 16")
    axis.axvline(30, color="k", linewidth=0.8, linestyle="--")
    axis.set_xlabel("box TC after trim (ppm/degC)")
    axis.set_ylabel("dies")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0, 1, 0.80))
    ctx.save(fig, "vref_population")


def plot_layout(ctx):
    layout = ctx.project.runs["vref_layout"].report
    python = os.environ.get("PYTHON_EXE", "python3")
    failed = []
    for cell in ctx.project.drawn["vref"]:
        gds = Path("build/gds") / f"{cell}.gds"
        if not gds.is_file():
            failed.append(f"{gds} is missing: run 'make layout'")
            continue
        checked = layout and layout["inputs"].get(str(gds)) == hashlib.sha256(gds.read_bytes()).hexdigest()
        verdict = (f"the GDS that the layout run checked (DRC {layout['checks']['drc']['status']}, "
                   f"LVS {layout['checks']['lvs']['status']})" if checked else "not the GDS that the layout run checked")
        with tempfile.TemporaryDirectory() as scratch:
            png = Path(scratch) / f"{cell}.png"
            done = subprocess.run([python, "scripts/layout_png.py", str(gds), cell, str(png), "600"],
                                  capture_output=True, text=True)
            if done.returncode != 0 or not png.is_file():
                failed.append(f"layout_png.py {cell} failed: {done.stderr.strip()[-300:]}")
                continue
            image = plt.imread(png)
        fig, axis = plt.subplots(figsize=(4.2, 4.6), dpi=100)
        fig.suptitle(f"{cell}, drawn", fontsize=11)
        axis.set_title(f"{gds}, commit {ctx.commit};\n{verdict}", fontsize=7)
        axis.imshow(image)
        axis.axis("off")
        fig.tight_layout()
        ctx.save(fig, cell, colours=64)
    if failed:
        raise Missing("; ".join(failed))


def plot_fresh(ctx):
    """Every fresh transistor die's VREF over temperature after its own trim (make fresh)."""
    from vref import population as pop
    from vref.trimsearch import TARGET
    try:
        run = pop.read_fresh(ROOT / "build" / "fresh")
        got = pop.final_figures(run["tcs"], run["curves"], TARGET)
    except (ValueError, FileNotFoundError) as error:
        raise Missing(str(error)) from None
    words = (f"make fresh: tc_shape bench, {len(run['tcs'])} mismatch samples of a seed of the project's own, tt, "
             f"each trimmed at 27 degC as production does; schematic, core extracted; commit {run['commit']}. "
             f"TC after trim: median {got['median']:.1f}, worst {got['worst']:.1f} ppm/degC, "
             f"{got['above']:.0f} above 30")
    fig, axis = figure("VREF of every fresh die after its own trim at 27 °C", words)
    for volts in run["curves"]:
        axis.plot(run["temps"], [(v / TARGET - 1) * 100 for v in volts], color="C0", alpha=0.25, linewidth=0.8)
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("VREF against 0.750 V (%)")
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    ctx.save(fig, "vref_fresh", colours=32)


PLOTS = {"temperature": plot_temperature, "trim": plot_trim, "model": plot_model, "population": plot_population,
         "fresh": plot_fresh, "layout": plot_layout}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff", help="folder holding vref/ and vref_layout/")
    parser.add_argument("--population", default="build/population")
    parser.add_argument("--out", default="docs/img")
    parser.add_argument("--only", action="append", choices=NAMES, help="draw this plot alone (repeatable)")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    ctx = Context(args.run, args.population, args.out)
    failed = []
    for name in args.only or NAMES:
        try:
            PLOTS[name](ctx)
        except Missing as error:
            print(f"plots: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: {len(failed)} of {len(args.only or NAMES)} plots not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
