"""Box-method temperature coefficient of a reference voltage."""
import csv
import math
from typing import NamedTuple

import numpy as np

NOMINAL_TEMP = 27.0


class BoxTC(NamedTuple):
    tc_ppm: float
    vnom: float
    vnom_from: str  # "27 degC" or "mean"


def _curve(temps, volts):
    try:
        t = np.asarray(temps, dtype=float)
        v = np.asarray(volts, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"temperatures and voltages must be numbers: {err}") from None
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("temperatures and voltages must be flat lists")
    if len(t) != len(v):
        raise ValueError(f"{len(t)} temperatures but {len(v)} voltages")
    if len(t) < 2:
        raise ValueError(f"a box needs at least two points, got {len(t)}")
    if not np.all(np.isfinite(t)):
        raise ValueError("a temperature is NaN or infinite")
    if not np.all(np.isfinite(v)):
        raise ValueError("a voltage is NaN or infinite")
    steps = np.diff(t)
    if np.any(steps == 0):
        raise ValueError(f"duplicate temperature {t[1:][steps == 0][0]:g} degC")
    if np.any(steps < 0):
        raise ValueError(f"temperatures are not sorted: {t[1:][steps < 0][0]:g} degC follows a higher one")
    return t, v


def box_tc(temps, volts, nominal_temp=NOMINAL_TEMP):
    """(Vmax - Vmin) / (Vnom (Tmax - Tmin)) in ppm/degC; Vnom at nominal_temp if sampled, else the mean."""
    t, v = _curve(temps, volts)
    at_nominal = np.flatnonzero(np.abs(t - nominal_temp) < 1e-9)
    if at_nominal.size:
        vnom, vnom_from = float(v[at_nominal[0]]), f"{nominal_temp:g} degC"
    else:
        vnom, vnom_from = float(np.mean(v)), "mean"
    if not vnom > 0:
        raise ValueError(f"nominal voltage ({vnom_from}) is {vnom:g} V, not positive")
    tc = (v.max() - v.min()) / (vnom * (t[-1] - t[0])) * 1e6
    return BoxTC(float(tc), vnom, vnom_from)


def tc_ppm(temps, volts, nominal_temp=NOMINAL_TEMP):
    return box_tc(temps, volts, nominal_temp).tc_ppm


def worst_tc(curves, nominal_temp=NOMINAL_TEMP):
    """The curve with the largest box TC: (name, tc_ppm). curves maps name -> (temps, volts)."""
    if not curves:
        raise ValueError("no curves to compare")
    worst = None
    for name, (temps, volts) in curves.items():
        try:
            tc = tc_ppm(temps, volts, nominal_temp)
        except ValueError as err:
            raise ValueError(f"curve {name}: {err}") from None
        if worst is None or tc > worst[1]:
            worst = (name, tc)
    return worst


def read_curve(path):
    """A two-column CSV (temperature, voltage) with a header line."""
    temps, volts = [], []
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    if not rows:
        raise ValueError(f"{path}: empty table")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise ValueError(f"{path}: line {number} has {len(row)} fields, not 2")
        try:
            temps.append(float(row[0]))
            volts.append(float(row[1]))
        except ValueError:
            raise ValueError(f"{path}: line {number} is not two numbers: {row}") from None
    return temps, volts


def write_curve(path, temps, volts, header=("temp", "vref")):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(header)
        for t, v in zip(temps, volts):
            if not (math.isfinite(t) and math.isfinite(v)):
                raise ValueError(f"non-finite point ({t}, {v})")
            out.writerow([f"{t:g}", f"{v:.9g}"])
