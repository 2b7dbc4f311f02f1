#!/usr/bin/env python3
"""Datasheet plots from a finished sign-off run (build/signoff/vref).

Writes docs/vref_temperature.png: VREF against temperature after the 27 degC trim, at each
corner, from the tc bench's curves (schematic, patched resistor model).
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUN = Path("build/signoff/vref/spec/tc")
CORNERS = [("tt", "tt, 1.8 V"), ("slow_cold", "ss, 1.62 V"), ("fast_hot", "ff, 1.98 V")]


def curve(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plots: {path} holds no points")
    return [float(r["temp"]) for r in rows], [float(r["vref"]) for r in rows]


def main():
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, label in CORNERS:
        path = RUN / corner / "tc.csv"
        if not path.is_file():
            raise SystemExit(f"plots: {path} is missing: run 'make signoff' first")
        temps, volts = curve(path)
        axis.plot(temps, [v * 1e3 for v in volts], marker=".", label=label)
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title("VREF after one trim at 27 °C (schematic)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    fig.tight_layout()
    out = Path("docs/vref_temperature.png")
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
