"""Trim by shape: the PTAT code and the output code computed from readings at 27 degC and fitted step tables.

A die's VREF error over temperature is e(T) = a + b (T - T0) + c kappa(T) (vref/shapes.py). The PTAT trim
moves a and b together; the output trim scales VREF and so moves a alone. The tester reads VREF (on TPIN,
mode 11) at the mid PTAT code and the mid output code, which gives a but not b. b is estimated from what is
read by the regression of b on a that each group's measured shape gives (slope_gains), the PTAT code is
chosen to take that slope out, and the output code to put VREF on target at that PTAT code; a second
reading at the chosen codes sets the output code exactly. Tables come from the circuit without mismatch.

Production's own procedure (output_trims) holds the PTAT code at trimsearch.PTAT_CODE and runs
trimsearch.output_trim on each die: the output code from the step table and a verify read.
"""
import math
from typing import NamedTuple

import numpy as np

from vref import trimsearch as ts

PTAT_CODES = ts.CODES
PTAT_MID = ts.PTAT_CODE
OUT_BITS = ts.OUT_BITS
OUT_CODES = ts.OUT_CODES
OUT_MID = ts.OUT_MID


class Tables(NamedTuple):
    """Step tables of the circuit without mismatch, at 27 degC and the mid output code."""
    v27: np.ndarray      # VREF at each PTAT code, volts
    slope: np.ndarray    # the linear term b of VREF's curve at each PTAT code, volts per kelvin
    aim_slope: float     # the b that gives the least box TC with this circuit's own bow
    weights: tuple       # each output bit's share of VREF, bit 0 first (the step table)
    ratio: float         # TPIN over VREF in mode 11 (R3 into the tester's load)
    target: float        # VREF's target, volts


def check_tables(tables):
    v27 = np.asarray(tables.v27, dtype=float)
    slope = np.asarray(tables.slope, dtype=float)
    if v27.shape != (PTAT_CODES,) or slope.shape != (PTAT_CODES,):
        raise ValueError(f"step tables need {PTAT_CODES} PTAT codes each")
    if not (np.all(np.isfinite(v27)) and np.all(np.isfinite(slope))):
        raise ValueError("a step table holds a value that is not finite")
    if not np.all(np.diff(v27) > 0):
        raise ValueError("VREF does not rise with the PTAT code in the table")
    if not np.all(np.diff(slope) > 0):
        raise ValueError("the slope does not rise with the PTAT code in the table")
    for name in ("aim_slope", "ratio", "target"):
        value = getattr(tables, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is {value!r}, not a finite number")
    if not (0.9 < tables.ratio <= 1 and tables.target > 0):
        raise ValueError("ratio or target is out of range")
    ts.check_weights(tables.weights)


def slope_gains(covariances, parts):
    """{part: db/da} for each part of the reading: the regression of the slope b on the error a at 27 degC.

    covariances: {group: 3x3 covariance of (a, b, c)}; parts: {part: [groups]}, each group in one part.
    A part is what the tester can tell apart: 'lumped', what one reading sums, or the pair's share through a
    chopper.
    """
    seen = [g for groups in parts.values() for g in groups]
    if len(seen) != len(set(seen)):
        raise ValueError("a group is in two parts")
    missing = sorted(set(seen) - set(covariances))
    if missing:
        raise ValueError(f"no covariance for {missing}")
    gains = {}
    for part, groups in parts.items():
        var = sum(float(np.asarray(covariances[g])[0, 0]) for g in groups)
        cov = sum(float(np.asarray(covariances[g])[0, 1]) for g in groups)
        if not var > 0:
            raise ValueError(f"part {part}: its error at 27 degC does not vary")
        gains[part] = cov / var
    return gains


def estimate_slope(error, known, gains):
    """b estimated from the error a at 27 degC (volts) and the known shares {part: volts} of it.

    The part 'lumped' takes what the known shares leave of a.
    """
    unknown = set(known) - set(gains)
    if unknown or "lumped" not in gains:
        raise ValueError(f"no gain for {sorted(unknown) or ['lumped']}")
    lumped = error - sum(known.values())
    return gains["lumped"] * lumped + sum(gains[k] * v for k, v in known.items())


def out_scale(code, weights):
    """VREF at an output code over VREF at the mid code, from the step table (trimsearch.out_scale)."""
    return ts.out_scale(code, weights)


def out_code(vref, code, tables):
    """The output code that puts VREF, read at output code `code`, nearest the target (clipped at the ends)."""
    if not (isinstance(vref, (int, float)) and math.isfinite(vref) and vref > 0):
        raise ValueError(f"VREF read {vref!r}")
    return ts.nearest_code(float(vref), code, tables.target, tables.weights)


class _NotRead(Exception):
    def __init__(self, code):
        super().__init__(f"output code {code} not read yet")
        self.code = code


def output_trims(read, count, weights, rounds=4):
    """Production's output trim (trimsearch.output_trim) on `count` dies that are read together.

    read(out_codes) -> TPIN of every die in mode 11 at 27 degC, the PTAT code held at PTAT_CODE and each die
    at its own output code. Each die runs output_trim on the readings taken so far; the reading it asks for
    next is taken for every die that asks in one call of read, and the dies run again, until all are done
    (three rounds at most: the mid code, the table's code, and the table's second code). Returns [OutputTrim].
    """
    weights = ts.check_weights(weights)
    taken = [{} for _ in range(count)]
    where = [OUT_MID] * count
    done = [None] * count

    def reader(die):
        def read_one(code):
            if code not in taken[die]:
                raise _NotRead(code)
            return taken[die][code]
        return read_one

    for _ in range(rounds):
        asked = {}
        for die in range(count):
            if done[die] is not None:
                continue
            try:
                done[die] = ts.output_trim(reader(die), weights=weights)
            except ts.TrimError as err:
                if not isinstance(err.__cause__, _NotRead):
                    raise ts.TrimError(f"die {die}: {err}") from None
                asked[die] = err.__cause__.code
        if not asked:
            return done
        where = [asked.get(die, where[die]) for die in range(count)]
        values = list(read(list(where)))
        if len(values) != count:
            raise ValueError(f"{len(values)} readings for {count} dies")
        for die, code in asked.items():
            taken[die][code] = values[die]
    raise ts.TrimError(f"{sum(d is None for d in done)} dies still reading after {rounds} rounds")


def ptat_code(slope_wanted, tables):
    """The PTAT code whose slope is nearest slope_wanted."""
    slope = np.asarray(tables.slope, dtype=float)
    return int(np.argmin(np.abs(slope - slope_wanted)))


def choose(reading, known, tables, gains, ptat=True):
    """(PTAT code, output code) from a reading on TPIN at the mid codes, mode 11, 27 degC.

    known: the shares of the error that other readings give {part: volts}. ptat=False keeps the PTAT code at
    the one nearest the aim for the circuit without mismatch (an output trim alone).
    """
    check_tables(tables)
    if not (isinstance(reading, (int, float)) and math.isfinite(reading) and reading > 0):
        raise ValueError(f"the reading is {reading!r}, not a positive voltage")
    vref = reading / tables.ratio
    error = vref - tables.v27[PTAT_MID]
    if ptat:
        b = estimate_slope(error, known, gains)
        code = ptat_code(tables.aim_slope - b, tables)
    else:
        code = ptat_code(tables.aim_slope, tables)
    predicted = vref + tables.v27[code] - tables.v27[PTAT_MID]
    return code, out_code(predicted, OUT_MID, tables)


def aim_slope(temps, volts, slope_of, low=-2e-5, high=2e-5, steps=4001):
    """The linear slope (V/K) a curve should have for the least box TC with its own bow.

    volts: the curve; slope_of: its own linear term b. Tried on a grid of added slopes.
    """
    from vref.boxmethod import tc_ppm
    t = np.asarray(temps, dtype=float)
    v = np.asarray(volts, dtype=float)
    best = min(np.linspace(low, high, steps), key=lambda s: tc_ppm(t, v + s * (t - 27.0)))
    return slope_of + float(best)
