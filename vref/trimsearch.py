"""The production trim at 27 degC, read on TPIN in mode 11, and the specified PTAT trim's bit-by-bit search.

Production (output_trim): the PTAT code is held at PTAT_CODE, the least-TC code of the circuit without
mismatch, and only the output-scale trim takes the value:

1. Power up, load PTAT code PTAT_CODE, output code OUT_MID and mode 11 in one register load; wait MODE_WAIT.
2. Read TPIN. The output code that puts VREF nearest its target follows from that reading and the output
   trim's step table (OUT_WEIGHTS, each bit's share of VREF): no search.
3. Load that code (mode stays 11); wait CODE_WAIT; read TPIN again. If the second reading and the table
   point to another code, load it, wait and read a third time, and keep whichever of the two read nearer
   the aim. One to three reads a die (one where the first reading already points to the mid code), against six
   for the bit-by-bit search.
4. Load mode 00 with the chosen codes; the chip that holds the IP keeps them and loads them into vref_ctrl.

TPIN in mode 11 is VREF through R3 into the tester's 100 Mohm, so the aim on TPIN is the target less that
division (tpin_aim).
"""
import math
from typing import NamedTuple

import numpy as np

TARGET = 0.750
BITS = 5
CODES = 1 << BITS
MID_CODE = 16
R3 = 365e3  # TPIN's source resistance in mode 11: R3 (336 kohm), the output trim's segments at their mid
# code (24 kohm) and the mux's T-switch (about 5 kohm); fitted 360.7 kohm for the first two at tt (model bench)
TESTER_LOAD = 100e6  # the tester's input resistance on TPIN

# the output-scale trim: six bits, code up VREF up, mid code 32 the design value
OUT_BITS = 6
OUT_CODES = 1 << OUT_BITS
OUT_MID = 32
PTAT_CODE = 16  # held: the least-TC PTAT code of the circuit without mismatch (make centring)
# each output bit's share of VREF, bit 0 first: fit_weights of VREF at all 64 output codes, PTAT code 16, in the
# codes bench at tt, 27 degC (commit ff16fb3, drawn leaves extracted); the verify read takes up what the
# table misses, and a die's own steps move by their segments' mismatch
OUT_WEIGHTS = (0.0006167, 0.0012297, 0.0024453, 0.0049122, 0.0098608, 0.0197612)
MODE_WAIT = 300e-6  # after entering mode 11: TPIN within 0.01% (row mode11_settle)
CODE_WAIT = 200e-6  # after a code change in mode 11: ten time constants of R3 into TPIN's 60 pF (19 us), estimated


class TrimError(RuntimeError):
    """The search met a reading it can't trust."""


class TrimResult(NamedTuple):
    code: int
    reading: float
    aim: float
    record: list  # every (code, reading) in the order taken


def err_pct(v, target=TARGET):
    return (v / target - 1) * 100


def tpin_aim(target=TARGET, r3=R3, load=TESTER_LOAD):
    """What TPIN reads when VREF is on target: R3 and the tester's load divide it."""
    return target * (1 - r3 / load)


def bits(code):
    """{'b0': ..., 'b4': ...}, each 0 or 1; b4 is TRIM4, the MSB."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"trim code {code} is outside 0..{CODES - 1}")
    return {f"b{i}": (code >> i) & 1 for i in range(BITS)}


class _Reader:
    def __init__(self, read, sane):
        self.read, self.sane = read, sane
        self.readings = {}
        self.record = []

    def __call__(self, code):
        if code in self.readings:
            return self.readings[code]
        try:
            value = self.read(code)
        except Exception as err:
            raise TrimError(f"reading code {code} failed: {err}") from err
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise TrimError(f"code {code} read {value!r}, not a number") from None
        if not math.isfinite(value):
            raise TrimError(f"code {code} read {value}, not a finite voltage")
        low, high = self.sane
        if not low <= value <= high:
            raise TrimError(f"code {code} read {value:.6g} V, outside the sane range {low:.4g} to {high:.4g} V")
        self.readings[code] = value
        self.record.append((code, value))
        ordered = sorted(self.readings.items())
        for (c1, v1), (c2, v2) in zip(ordered, ordered[1:]):
            if not v2 > v1:
                raise TrimError(f"readings do not rise with the code: code {c1} read {v1:.6g} V, "
                                f"code {c2} read {v2:.6g} V")
        return value


def search(read, target=TARGET, r3=R3, load=TESTER_LOAD, sane=None):
    """Trim as production does: read(code) -> volts on TPIN. Returns TrimResult.

    sane: (low, high) volts a reading must lie in; default the aim +-20%.
    """
    aim = tpin_aim(target, r3, load)
    reader = _Reader(read, sane or (0.8 * aim, 1.2 * aim))
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if reader(trial) < aim:
            code = trial
    # the final code reads below the aim (or is 0), so only its upper neighbour can be nearer
    candidates = [code, code + 1] if code + 1 < CODES else [code]
    best = min(candidates, key=lambda c: abs(reader(c) - aim))
    return TrimResult(best, reader(best), aim, reader.record)


class Codes(NamedTuple):
    """Both trims' codes: the PTAT code (TRIM4..0) and the output code (OTRIM5..0)."""
    ptat: int
    out: int = OUT_MID


def as_codes(code):
    """Codes from Codes, or from a PTAT code alone with the output trim at its mid code."""
    codes = code if isinstance(code, Codes) else Codes(code)
    bits(codes.ptat)
    out_bits(codes.out)
    return codes


class OutputTrim(NamedTuple):
    ptat: int    # the PTAT code, held at PTAT_CODE
    code: int    # the output code chosen
    reading: float
    aim: float
    record: list  # every (output code, reading) in the order taken

    @property
    def codes(self):
        return Codes(self.ptat, self.code)


def out_bits(code):
    """{'o0': ..., 'o5': ...}, each 0 or 1; o5 is OTRIM5, the MSB."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < OUT_CODES:
        raise ValueError(f"output code {code!r} is outside 0..{OUT_CODES - 1}")
    return {f"o{i}": (code >> i) & 1 for i in range(OUT_BITS)}


def out_scale(code, weights=OUT_WEIGHTS):
    """VREF at this output code over VREF at the mid code, from the step table."""
    return 1 + sum(w * (bit - mid) for w, bit, mid in
                   zip(weights, out_bits(code).values(), out_bits(OUT_MID).values()))


def check_weights(weights):
    weights = tuple(weights)
    if len(weights) != OUT_BITS:
        raise ValueError(f"{len(weights)} output weights given, not {OUT_BITS}")
    for i, w in enumerate(weights):
        if isinstance(w, bool) or not isinstance(w, (int, float)) or not math.isfinite(w) or not 0 < w < 0.05:
            raise ValueError(f"output bit {i}'s weight {w!r} is not a share of VREF between 0 and 5%")
    return weights


def nearest_code(reading, at, aim, weights=OUT_WEIGHTS):
    """The output code whose predicted reading is nearest the aim, from a reading taken at output code `at`."""
    unscaled = reading / out_scale(at, weights)
    return min(range(OUT_CODES), key=lambda code: (abs(unscaled * out_scale(code, weights) - aim), code))


def output_trim(read, target=TARGET, r3=R3, load=TESTER_LOAD, weights=OUT_WEIGHTS, sane=None):
    """Production trim: read(output code) -> volts on TPIN, PTAT code held at PTAT_CODE. Returns OutputTrim.

    sane: (low, high) volts a reading must lie in; default the aim +-20%.
    """
    weights = check_weights(weights)
    aim = tpin_aim(target, r3, load)
    reader = _Reader(read, sane or (0.8 * aim, 1.2 * aim))
    first = nearest_code(reader(OUT_MID), OUT_MID, aim, weights)
    second = nearest_code(reader(first), first, aim, weights)
    best = first
    if second != first:
        best = min((first, second), key=lambda c: (abs(reader(c) - aim), c))
    return OutputTrim(PTAT_CODE, best, reader(best), aim, reader.record)


def fit_weights(volts):
    """Each output bit's share of VREF, least squares over VREF at all 64 output codes (mid code 32)."""
    values = _readings(volts, OUT_CODES, "output code")
    rows = [[bit - m for bit, m in zip(out_bits(c).values(), out_bits(OUT_MID).values())] for c in range(OUT_CODES)]
    rhs = [v / values[OUT_MID] - 1 for v in values]
    shares, *_ = np.linalg.lstsq(np.array(rows, dtype=float), np.array(rhs), rcond=None)
    return tuple(float(w) for w in shares)


def _readings(volts, codes, what):
    """The readings as floats, one for each of `codes` codes, each a positive voltage."""
    if len(volts) != codes:
        raise ValueError(f"{len(volts)} readings given, not one for each of the {codes} {what}s")
    values = []
    for code, value in enumerate(volts):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{what} {code} read {value!r}, not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{what} {code} read {value}, not a positive voltage")
        values.append(value)
    return values


def steps_pct(volts, codes=CODES):
    """Step from each code to the next, in % of the lower code's VREF; every code 0..codes-1 must be given."""
    values = _readings(volts, codes, "code")
    return [(high / low - 1) * 100 for low, high in zip(values, values[1:])]
