#!/usr/bin/env python3
"""Datasheet plots from a finished sign-off run (build/signoff/vref): drawn leaves extracted, the rest schematic.

docs/vref_temperature.png: VREF against temperature after the 27 degC trim at each corner,
from the tc bench's curves (patched resistor model).
docs/vref_trim.png: VREF against the trim code at tt, 27 degC, from the codes bench's log.
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUN = Path("build/signoff/vref/spec")
CORNERS = [("tt", "tt, 1.8 V"), ("slow_cold", "ss, 1.62 V"), ("fast_hot", "ff, 1.98 V")]
CODES_LINE = re.compile(r"^VREF by code \(V\): (.*)$", re.M)


def temperature_curve(path):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing: run 'make signoff' first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plots: {path} holds no points")
    return [float(r["temp"]) for r in rows], [float(r["vref"]) for r in rows]


def code_curve(path):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing: run 'make signoff' first")
    found = CODES_LINE.findall(path.read_text())
    if len(found) != 1:
        raise SystemExit(f"plots: {path} holds {len(found)} lines of VREF by code, not one")
    pairs = [item.split(":") for item in found[0].split(", ")]
    codes, volts = [int(c) for c, _ in pairs], [float(v) for _, v in pairs]
    if codes != list(range(32)):
        raise SystemExit(f"plots: {path} does not list codes 0 to 31 in order")
    return codes, volts


def main():
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, label in CORNERS:
        temps, volts = temperature_curve(RUN / "tc" / corner / "tc.csv")
        axis.plot(temps, [v * 1e3 for v in volts], marker=".", label=label)
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title("VREF after one trim at 27 °C (core leaves extracted)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig("docs/vref_temperature.png")
    plt.close(fig)

    codes, volts = code_curve(RUN / "codes" / "tt" / "command.log")
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(codes, [v * 1e3 for v in volts], marker=".")
    axis.set_xlabel("trim code")
    axis.set_ylabel("VREF (mV)")
    axis.set_title("VREF against trim code, tt, 1.8 V, 27 °C (core leaves extracted)")
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig("docs/vref_trim.png")
    plt.close(fig)
    print("wrote docs/vref_temperature.png and docs/vref_trim.png")


if __name__ == "__main__":
    sys.exit(main())
