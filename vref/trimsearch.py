"""Production trim search: successive approximation on the five trim bits, read on TPIN in mode 11."""
import math
from typing import NamedTuple

TARGET = 0.750
BITS = 5
CODES = 1 << BITS
MID_CODE = 16
R3 = 315e3  # VREF's output resistance
TESTER_LOAD = 100e6  # the tester's input resistance on TPIN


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
    if not 0 <= code < CODES:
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


def steps_pct(volts):
    """Step from each code to the next, in % of the lower code's VREF; every code 0..31 must be given."""
    if len(volts) != CODES:
        raise ValueError(f"{len(volts)} readings given, not one for each of the {CODES} codes")
    values = []
    for code, value in enumerate(volts):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"code {code} read {value!r}, not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"code {code} read {value}, not a positive voltage")
        values.append(value)
    return [(high / low - 1) * 100 for low, high in zip(values, values[1:])]
