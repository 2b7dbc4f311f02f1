"""A population of dies of the Verilog-A model: mismatch draws, one deck of every die, and its statistics."""
import json
import math
from collections import Counter
from pathlib import Path

import numpy as np

from vref.boxmethod import box_tc
from vref.modelfit import MODEL_PARAMS, model_card
from vref.ngsession import NgspiceError
from vref.tempsearch import grids
from vref.trimsearch import CODES, MID_CODE, TESTER_LOAD, TrimError, bits, err_pct, search

TRIM_TEMP = 27.0
TEMPS = grids()[0]  # the tc bench's fine grid: -40 to 125 degC in 5 degC steps, and 27 degC
VREF_SANE = (0.6, 0.9)

# one standard normal draw a column, per die
DRAWS = ("e_ab", "e_3", "etap", "vos", "r3", "ginl")
GROUPS = {"legs": ("e_ab", "e_3"), "taps": ("etap",), "amp": ("vos",), "rest": ("r3",), "curv": ("ginl",)}
LEG_AB = math.sqrt(2.0)  # leg B over leg A
LEG_3 = math.sqrt(1.5)  # VREF leg over the mean of A and B


def read_params(path):
    """The fitted model parameters: a JSON dict holding every model parameter as a finite number."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such parameter file")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise ValueError(f"{path}: not JSON: {err}") from None
    if not isinstance(params, dict):
        raise ValueError(f"{path}: not a dict of parameters")
    missing = [name for name in MODEL_PARAMS if name not in params]
    if missing:
        raise ValueError(f"{path}: model parameters missing: {', '.join(missing)}")
    for name, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {value!r}, not a finite number")
    return {name: float(value) for name, value in params.items()}


def draw(rng, count):
    """Standard normal draws, one row a die, one column of DRAWS each."""
    return rng.standard_normal((count, len(DRAWS)))


def die_params(nominal, z, sigmas):
    """One die's parameters: the nominal set moved by its draws z, each group at its sigma (absent = off)."""
    if len(z) != len(DRAWS):
        raise ValueError(f"{len(z)} draws for a die, not {len(DRAWS)}")
    unknown = set(sigmas) - set(GROUPS)
    if unknown:
        raise ValueError(f"unknown groups {sorted(unknown)}")
    d = dict(zip(DRAWS, z))
    p = dict(nominal)
    p.setdefault("etap", 0.0)
    s = {g: sigmas.get(g, 0.0) for g in GROUPS}
    p["na"] = nominal["na"] * (1 + LEG_AB * s["legs"] * d["e_ab"])
    p["m3"] = nominal["m3"] * (1 + LEG_3 * s["legs"] * d["e_3"])
    p["etap"] += s["taps"] * d["etap"]
    p["vos"] = nominal["vos"] + s["amp"] * d["vos"]
    p["r3"] = nominal["r3"] * (1 + s["rest"] * d["r3"])
    p["ginl"] = max(0.0, nominal["ginl"] * (1 + s["curv"] * d["ginl"]))
    if p["na"] <= 1 or p["r3"] <= 0:
        raise ValueError(f"a draw left na at {p['na']:g} or r3 at {p['r3']:g}")
    return p


def deck_text(dies, osdi, vdd, title="cavern-vref model population"):
    """One deck of every die: its own .model card, trim sources at code 16 and mode sources at 00."""
    lines = [title, f"vdd vdd 0 {vdd:g}"]
    start = bits(MID_CODE)
    for i, p in enumerate(dies):
        lines.append(model_card(p, f"vrefm{i}"))
        pins = " ".join(f"t{b}_{i}" for b in range(5))
        lines.append(f"n{i} vdd 0 vref{i} tpin{i} {pins} m0_{i} m1_{i} vrefm{i}")
        lines.append(f"rtp{i} tpin{i} 0 {TESTER_LOAD:g}")
        lines += [f"vt{b}_{i} t{b}_{i} 0 {start[f'b{b}'] * vdd:g}" for b in range(5)]
        lines += [f"vm0_{i} m0_{i} 0 0", f"vm1_{i} m1_{i} 0 0"]
    lines += [".control", f"pre_osdi {Path(osdi).resolve()}", ".endc", ".end", ""]
    return "\n".join(lines)


class Dies:
    """Every die in one ngspice circuit; trim and mode sources altered between operating points."""

    def __init__(self, session, folder, dies, osdi, vdd, name="dies"):
        self.session, self.vdd, self.count = session, vdd, len(dies)
        deck = Path(folder) / f"{name}.sp"
        deck.write_text(deck_text(dies, osdi, vdd))
        session.load(str(deck))
        self.levels = {}  # source name: volts now
        for i in range(self.count):
            for b, level in bits(MID_CODE).items():
                self.levels[f"vt{b[1]}_{i}"] = level * vdd
            self.levels[f"vm0_{i}"] = self.levels[f"vm1_{i}"] = 0.0
        self.ops = 0

    def close(self):
        """Remove the circuit, so that the session can load another."""
        self.session.command("remcirc")

    def _set(self, name, volts):
        if self.levels[name] != volts:
            self.session.command(f"alter {name} {volts:g}")
            self.levels[name] = volts

    def set_codes(self, codes):
        if len(codes) != self.count:
            raise ValueError(f"{len(codes)} codes for {self.count} dies")
        for i, code in enumerate(codes):
            for b, level in bits(int(code)).items():
                self._set(f"vt{b[1]}_{i}", level * self.vdd)

    def set_mode(self, mode):
        if mode not in ("00", "01", "10", "11"):
            raise ValueError(f"mode {mode!r} is not 00, 01, 10 or 11")
        for i in range(self.count):
            self._set(f"vm0_{i}", int(mode[1]) * self.vdd)
            self._set(f"vm1_{i}", int(mode[0]) * self.vdd)

    def op(self, temp):
        """(VREF, TPIN) of every die at one temperature: arrays, checked finite and VREF sane."""
        self.session.command(f"option temp={temp:g}")
        self.session.command("op")
        self.ops += 1
        vref = np.array([self.session.vector(f"vref{i}")[0] for i in range(self.count)])
        tpin = np.array([self.session.vector(f"tpin{i}")[0] for i in range(self.count)])
        self.session.command("destroy all")
        low, high = VREF_SANE
        bad = np.flatnonzero((vref < low) | (vref > high))
        if bad.size:
            raise NgspiceError(f"die {bad[0]}: VREF {vref[bad[0]]:.4f} V at {temp:g} degC, "
                               f"outside {low:g} to {high:g} V")
        return vref, tpin


def untrimmed(dies):
    """VREF's error in % at code 16, mode 00, 27 degC."""
    dies.set_mode("00")
    dies.set_codes([MID_CODE] * dies.count)
    return err_pct(dies.op(TRIM_TEMP)[0])


def tpin_table(dies):
    """TPIN of every die at every code in mode 11 at 27 degC: array [die, code]."""
    dies.set_mode("11")
    table = np.empty((dies.count, CODES))
    for code in range(CODES):
        dies.set_codes([code] * dies.count)
        table[:, code] = dies.op(TRIM_TEMP)[1]
    return table


def trim_codes(table):
    """The production search on each die's table of TPIN readings; the codes it picks."""
    codes = []
    for die, row in enumerate(table):
        if len(row) != CODES:
            raise ValueError(f"die {die}: {len(row)} readings, not {CODES}")
        try:
            codes.append(search(read=lambda code: row[code]).code)
        except TrimError as err:
            raise TrimError(f"die {die}: {err}") from None
    return codes


def trimmed(dies, codes, temps=TEMPS):
    """(error % at 27 degC, box TC ppm/degC, VREF [die, temp]) at each die's code in mode 00."""
    dies.set_mode("00")
    dies.set_codes(codes)
    err = err_pct(dies.op(TRIM_TEMP)[0])
    curves = np.array([dies.op(t)[0] for t in temps]).T
    tc = np.array([box_tc(temps, curve).tc_ppm for curve in curves])
    return err, tc, curves


def values(data, least=2):
    v = np.asarray(data, dtype=float)
    if v.ndim != 1 or v.size < least:
        raise ValueError(f"{v.size} values, at least {least} needed")
    if not np.all(np.isfinite(v)):
        raise ValueError("a value is NaN or infinite")
    return v


def spread(data):
    """(mean, sigma) of a sample, sigma with n - 1."""
    v = values(data)
    return float(np.mean(v)), float(np.std(v, ddof=1))


def share_within(data, limit):
    """The fraction of values within +-limit, the edges included."""
    v = values(data, least=1)
    return float(np.mean(np.abs(v) <= limit))


def worst(data):
    """(index, value) of the largest value; the first of equals."""
    v = values(data, least=1)
    i = int(np.argmax(v))
    return i, float(v[i])


def tc_stats(data, above=30.0):
    """Median, mean + 3 sigma, (die, worst), and the count above `above`."""
    v = values(data)
    mean, sigma = spread(v)
    return {"median": float(np.median(v)), "mean3": mean + 3 * sigma, "worst": worst(v),
            "above": int(np.sum(v > above))}


def histogram(codes):
    """{code: dies} for the codes used, in code order."""
    counted = Counter()
    for code in codes:
        if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
            raise ValueError(f"{code!r} is not a trim code 0..{CODES - 1}")
        counted[int(code)] += 1
    return dict(sorted(counted.items()))


def calibrate(trial, measured, target):
    """The sigma that gives `target`, from a run at `trial` that gave `measured` (linear)."""
    if not (math.isfinite(measured) and measured > 0):
        raise ValueError(f"the trial run's sigma is {measured!r}: the group moves nothing")
    return trial * target / measured


def subset_band(data, size, stat, rng, count=2000, share=0.9):
    """The central `share` of stat over `count` random subsets of `size` values (drawn without replacement)."""
    v = values(data)
    if not 2 <= size <= v.size:
        raise ValueError(f"subsets of {size} from {v.size} values")
    got = [stat(v[rng.choice(v.size, size, replace=False)]) for _ in range(count)]
    low, high = np.quantile(got, [(1 - share) / 2, (1 + share) / 2])
    return float(low), float(high)
