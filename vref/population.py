"""A population of dies of the Verilog-A model: mismatch by each group's measured shape, every die in one deck.

A die's error is drawn group by group from the covariance of (a, b, c) that the group's transistor samples
gave (vref/shapes.py, model/shapes.json): the input pair's share goes into the model's pa, pb, pc (which the
chopper mode turns over), every other group's into ea, eb, ec; the curvature generator's spread scales ginl.
"""
import json
import math
import re
from pathlib import Path

import numpy as np

from vref.boxmethod import box_tc, read_curve
from vref.modelfit import MODEL_PARAMS, model_card
from vref.ngsession import NgspiceError
from vref import shapes as shape_basis
from vref.shapes import TERMS
from vref.strategies import OUT_MID
from vref.tempsearch import grids
from vref.trimsearch import CODES, MID_CODE, PTAT_CODE, TESTER_LOAD, TrimError, bits, check_weights, search

TRIM_TEMP = 27.0
TEMPS = grids()[0]  # the tc bench's fine grid: -40 to 125 degC in 5 degC steps, and 27 degC
VREF_SANE = (0.6, 0.9)
PAIR = "pair"
# drawn by shape; the curvature generator scales ginl. 'rest' is drawn by its parts: the PNPs, R1 and R3, the
# trim's segments and the mirror's other devices; the start-up, the mux and the bias (its remainder) are left out
SHAPE_GROUPS = ("legs", "taps", "pair", "amp", "rest_bjt", "rest_r1r3", "rest_trim", "rest_mirror")
DIE_PARAMS = ("ea", "eb", "ec", "pa", "pb", "pc")
OUT_WEIGHTS = tuple(f"ow{b}" for b in range(6))  # the model's output bit shares, fitted by benches/model.py


def _json(path, what):
    """The JSON a file holds; a missing file or one that is not JSON fails."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such {what}")
    try:
        return path, json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise ValueError(f"{path}: not JSON: {err}") from None


def read_params(path):
    """The fitted model parameters: a JSON dict holding every model parameter as a finite number."""
    path, params = _json(path, "parameter file")
    if not isinstance(params, dict):
        raise ValueError(f"{path}: not a dict of parameters")
    missing = [name for name in MODEL_PARAMS if name not in params]
    if missing:
        raise ValueError(f"{path}: model parameters missing: {', '.join(missing)}")
    for name, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {value!r}, not a finite number")
    return {name: float(value) for name, value in params.items()}


def weights(params):
    """The output trim's step table of the model: each bit's share of VREF (ow0..ow5), checked."""
    return check_weights(tuple(params[name] for name in OUT_WEIGHTS))


def read_shapes(path):
    """model/shapes.json: {group: covariance 3x3 of (a, b, c)} for the shape groups, and the ginl sigma."""
    path, data = _json(path, "shapes file (make shapes)")
    if not isinstance(data, dict) or not isinstance(data.get("groups"), dict):
        raise ValueError(f"{path}: no groups")
    cov = {}
    for group in SHAPE_GROUPS:
        entry = data["groups"].get(group)
        if not isinstance(entry, dict) or "cov" not in entry:
            raise ValueError(f"{path}: group {group} has no covariance")
        try:
            c = np.asarray(entry["cov"], dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{path}: group {group}: the covariance is not numbers") from None
        if c.shape != (len(TERMS), len(TERMS)) or not np.all(np.isfinite(c)) or not np.allclose(c, c.T, rtol=1e-9,
                                                                                              atol=0):
            raise ValueError(f"{path}: group {group}: the covariance is not a finite symmetric 3x3")
        if np.min(np.linalg.eigvalsh(c)) < -1e-12 * max(np.max(np.abs(c)), 1e-300):
            raise ValueError(f"{path}: group {group}: the covariance is not positive semidefinite")
        cov[group] = c
    sigma = data.get("ginl_sigma")
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not (0 <= sigma < 1):
        raise ValueError(f"{path}: ginl_sigma is {sigma!r}")
    return {"cov": cov, "ginl_sigma": float(sigma), "data": data}


def draw(rng, count):
    """Standard normal draws: {group: [count, 3]} for the shape groups, and one column for ginl."""
    z = {g: rng.standard_normal((count, len(TERMS))) for g in SHAPE_GROUPS}
    z["curv"] = rng.standard_normal(count)
    return z


def _root(c):
    """L with L L^T = c: Cholesky's lower triangle (a's draw alone sets a), eigenvectors where c is singular."""
    c = np.asarray(c, dtype=float)
    try:
        return np.linalg.cholesky(c)
    except np.linalg.LinAlgError:
        w, v = np.linalg.eigh(c)
        return v * np.sqrt(np.clip(w, 0, None))


def coefficients(z, shapes, scale=None):
    """{group: [count, 3]} of (a, b, c) in volts: the draws z through each group's covariance.

    scale: {group: factor on its sigma} (absent groups 1); the same z serve every scale.
    """
    scale = scale or {}
    unknown = set(scale) - set(SHAPE_GROUPS) - {"curv"}
    if unknown:
        raise ValueError(f"unknown groups {sorted(unknown)}")
    return {g: scale.get(g, 1.0) * (z[g] @ _root(shapes["cov"][g]).T) for g in SHAPE_GROUPS}


def die_params(nominal, coeffs, ginl_factor=1.0):
    """One die: the nominal set with the pair's (a, b, c) in pa, pb, pc and the rest's summed in ea, eb, ec."""
    unknown = set(coeffs) - set(SHAPE_GROUPS)
    if unknown:
        raise ValueError(f"unknown groups {sorted(unknown)}")
    for g, value in coeffs.items():
        if len(value) != len(TERMS) or not all(math.isfinite(float(x)) for x in value):
            raise ValueError(f"group {g}: {value!r} is not three finite coefficients")
    if not (math.isfinite(ginl_factor) and ginl_factor >= 0):
        raise ValueError(f"ginl factor {ginl_factor!r}")
    p = dict(nominal)
    rest = np.zeros(len(TERMS))
    pair = np.zeros(len(TERMS))
    for g, value in coeffs.items():
        if g == PAIR:
            pair += np.asarray(value, dtype=float)
        else:
            rest += np.asarray(value, dtype=float)
    # the nominal set's own ea, eb, ec (the model's nominal error, where it is corrected) stay under the die's
    rest += np.array([float(nominal.get(k, 0.0)) for k in ("ea", "eb", "ec")])
    p.update(ea=float(rest[0]), eb=float(rest[1]), ec=float(rest[2]),
             pa=float(pair[0]), pb=float(pair[1]), pc=float(pair[2]))
    p["ginl"] = nominal["ginl"] * ginl_factor
    return p


def card(params, name):
    """The die's .model card: the fitted parameters (the output trim's shares among them) and its own mismatch."""
    extra = " ".join(f"{k}={params[k]:.10g}" for k in DIE_PARAMS if k in params)
    return model_card(params, name) + (" " + extra if extra else "")


PINS = [f"t{b}" for b in range(5)] + ["m0", "m1"] + [f"o{b}" for b in range(6)] + ["ch"]


def deck_text(dies, osdi, vdd, title="cavern-vref model population"):
    """One deck of every die: its own .model card, a source on each logic pin; PTAT code 16, output code 32,
    mode 00, chopper off."""
    lines = [title, f"vdd vdd 0 {vdd:g}"]
    for i, p in enumerate(dies):
        lines.append(card(p, f"vrefm{i}"))
        pins = " ".join(f"{pin}_{i}" for pin in PINS)
        lines.append(f"n{i} vdd 0 vref{i} tpin{i} {pins} vrefm{i}")
        lines.append(f"rtp{i} tpin{i} 0 {TESTER_LOAD:g}")
        levels = start_levels(vdd)
        lines += [f"v{pin}_{i} {pin}_{i} 0 {levels[pin]:g}" for pin in PINS]
    lines += [".control", f"pre_osdi {Path(osdi).resolve()}", ".endc", ".end", ""]
    return "\n".join(lines)


def start_levels(vdd):
    levels = {pin: 0.0 for pin in PINS}
    for b, level in bits(MID_CODE).items():
        levels[f"t{b[1]}"] = level * vdd
    levels["o5"] = vdd  # output code 32
    return levels


def out_bits(code):
    if not 0 <= code < 64:
        raise ValueError(f"output code {code} is outside 0..63")
    return {f"o{b}": (code >> b) & 1 for b in range(6)}


class Dies:
    """Every die in one ngspice circuit; logic sources altered between operating points."""

    def __init__(self, session, folder, dies, osdi, vdd, name="dies"):
        self.session, self.vdd, self.count = session, vdd, len(dies)
        deck = Path(folder) / f"{name}.sp"
        deck.write_text(deck_text(dies, osdi, vdd))
        session.load(str(deck))
        start = start_levels(vdd)
        self.levels = {f"v{pin}_{i}": start[pin] for i in range(self.count) for pin in PINS}
        self.ops = 0

    def close(self):
        """Remove the circuit, so that the session can load another."""
        self.session.command("remcirc")

    def _set(self, name, volts):
        if self.levels[name] != volts:
            self.session.command(f"alter {name} {volts:g}")
            self.levels[name] = volts

    def _each(self, values, what):
        values = list(values)
        if len(values) != self.count:
            raise ValueError(f"{len(values)} {what} for {self.count} dies")
        return values

    def set_codes(self, codes):
        for i, code in enumerate(self._each(codes, "PTAT codes")):
            for b, level in bits(int(code)).items():
                self._set(f"vt{b[1]}_{i}", level * self.vdd)

    def set_out_codes(self, codes):
        for i, code in enumerate(self._each(codes, "output codes")):
            for pin, level in out_bits(int(code)).items():
                self._set(f"v{pin}_{i}", level * self.vdd)

    def set_chop(self, on):
        for i in range(self.count):
            self._set(f"vch_{i}", self.vdd if on else 0.0)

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
        bad = np.flatnonzero(~np.isfinite(vref) | (vref < low) | (vref > high))
        if bad.size:
            raise NgspiceError(f"die {bad[0]}: VREF {vref[bad[0]]:.4f} V at {temp:g} degC, "
                               f"outside {low:g} to {high:g} V")
        return vref, tpin

    def read(self, codes, out_codes, chop=False, temp=TRIM_TEMP):
        """TPIN in mode 11 at these codes: what the tester reads."""
        self.set_mode("11")
        self.set_chop(chop)
        self.set_codes(codes)
        self.set_out_codes(out_codes)
        return self.op(temp)[1]

    def curves(self, codes, out_codes, temps=TEMPS):
        """VREF [die, temp] in mode 00 at these codes, chopper off."""
        self.set_mode("00")
        self.set_chop(False)
        self.set_codes(codes)
        self.set_out_codes(out_codes)
        return np.array([self.op(t)[0] for t in temps]).T


def tpin_table(dies, out_codes=None):
    """TPIN of every die at every PTAT code in mode 11 at 27 degC: array [die, code]."""
    out_codes = [OUT_MID] * dies.count if out_codes is None else out_codes
    table = np.empty((dies.count, CODES))
    for code in range(CODES):
        table[:, code] = dies.read([code] * dies.count, out_codes)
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


def tc_stats(data, above=30.0, also=15.0):
    """Median, 90th percentile, mean + 3 sigma, (die, worst), and the counts above `above` and `also`."""
    v = values(data)
    mean, sigma = spread(v)
    return {"median": float(np.median(v)), "p90": float(np.quantile(v, 0.9)), "mean3": mean + 3 * sigma,
            "worst": worst(v), "above": int(np.sum(v > above)), "above_also": int(np.sum(v > also))}


def band_pct(curves, target):
    """(low, high): the lowest mean - 3 sigma and the highest mean + 3 sigma over temperature of VREF's error, %."""
    c = np.asarray(curves, dtype=float)
    if c.ndim != 2 or c.shape[0] < 2 or not np.all(np.isfinite(c)):
        raise ValueError("curves must be [die, temperature] of finite values, two dies or more")
    err = (c / target - 1) * 100
    mean, sigma = err.mean(axis=0), err.std(axis=0, ddof=1)
    return float(np.min(mean - 3 * sigma)), float(np.max(mean + 3 * sigma))


def box_tcs(curves, temps=TEMPS):
    return np.array([box_tc(temps, curve).tc_ppm for curve in curves])


def subset_band(data, size, stat, rng, count=2000, share=0.9):
    """The central `share` of stat over `count` random subsets of `size` rows (drawn without replacement).

    data: values, or rows (one a die) that stat takes whole."""
    v = np.asarray(data, dtype=float)
    if v.ndim == 1:
        v = values(v)
    if not 2 <= size <= len(v):
        raise ValueError(f"subsets of {size} from {len(v)} values")
    got = [stat(v[rng.choice(len(v), size, replace=False)]) for _ in range(count)]
    low, high = np.quantile(got, [(1 - share) / 2, (1 + share) / 2])
    return float(low), float(high)




def search_record(row):
    """(code, readings taken) of the production search on one die's table of TPIN readings."""
    if len(row) != CODES:
        raise ValueError(f"{len(row)} readings, not {CODES}")
    result = search(read=lambda code: row[code])
    return result.code, len(result.record)


# a transistor run of make fresh (signoff sim runs/tc.toml tc_shape --samples N --out build/fresh): one folder a
# sample under spec/tc_shape, each with the figures its command printed and its trimmed curve tc.csv
FRESH_LOGS = ("command.log", "run.log")
FRESH_NEEDED = ("tc_ppm", "code", "out_code")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def fresh_figures(run):
    """{figure: value} that one sample's command printed (tc_ppm, code, out_code needed, each finite)."""
    run = Path(run)
    log = next((run / name for name in FRESH_LOGS if (run / name).is_file()), None)
    if log is None:
        raise ValueError(f"{run}: no {' or '.join(FRESH_LOGS)}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in FRESH_NEEDED:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{log}: {match.group(1)} is {match.group(2)!r}, not a number") from None
    missing = [name for name in FRESH_NEEDED if name not in found]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)} (a run made before the output trim prints no out_code)")
    if not all(math.isfinite(v) for v in found.values()):
        raise ValueError(f"{log}: a figure is not finite: {found}")
    return found


def read_fresh(folder, ptat_code=PTAT_CODE):
    """The dies of a make fresh run: {'commit', 'names', 'tcs', 'temps', 'curves', 'out_codes'}.

    folder: the run's --out (build/fresh); its commit is in the file beside it (build/fresh.commit). Every sample
    must hold its figures and a curve on the same temperatures, and be trimmed at the PTAT code production holds.
    """
    folder = Path(folder)
    stamp = folder.parent / f"{folder.name}.commit"
    if not stamp.is_file():
        raise FileNotFoundError(f"{stamp}: no commit recorded for the fresh run (make fresh writes it)")
    commit = stamp.read_text().strip()
    if not commit or len(commit.split()) != 1:
        raise ValueError(f"{stamp}: {commit!r} is not a commit")
    base = folder / "spec" / "tc_shape"
    runs = list(base.glob("tt_sample_*"))
    if not runs:
        raise FileNotFoundError(f"{base}: no sample runs (tt_sample_*)")
    try:
        runs.sort(key=lambda p: int(p.name.rsplit("_", 1)[1]))
    except ValueError:
        raise ValueError(f"{base}: a sample folder is not tt_sample_SEED") from None
    names, tcs, curves, outs, temps = [], [], [], [], None
    for run in runs:
        found = fresh_figures(run)
        if found["code"] != ptat_code:
            raise ValueError(f"{run}: PTAT code {found['code']:g}, not {ptat_code}: not production's output trim")
        path = run / "tc.csv"
        if not path.is_file():
            raise ValueError(f"{run}: no tc.csv")
        t, v = read_curve(path)
        if len(t) < 3 or not all(math.isfinite(x) for x in t + v):
            raise ValueError(f"{path}: fewer than three points or a value that is not finite")
        if temps is None:
            temps = t
        elif t != temps:
            raise ValueError(f"{path}: its temperatures differ from {runs[0].name}'s")
        names.append(run.name)
        tcs.append(found["tc_ppm"])
        outs.append(int(found["out_code"]))
        curves.append(v)
    return {"commit": commit, "names": names, "tcs": np.array(tcs), "temps": temps, "curves": np.array(curves),
            "out_codes": outs}


def group_means(data):
    """{'ea', 'eb', 'ec'}: the sum over the drawn groups of each group's mean (a, b, c) over its samples."""
    total = np.zeros(len(TERMS))
    for g in SHAPE_GROUPS:
        mean = np.asarray(data["groups"][g]["mean"], dtype=float)
        if mean.shape != (len(TERMS),) or not np.all(np.isfinite(mean)):
            raise ValueError(f"group {g}: its mean shape is {data['groups'][g]['mean']!r}")
        total += mean
    return {"ea": float(total[0]), "eb": float(total[1]), "ec": float(total[2])}


def nominal_offset(path, temps, model_curve):
    """{'ea', 'eb', 'ec'}: the circuit's curve without mismatch (a CSV of temperature and volts) less the model's,
    on the model's temperatures, fitted onto 1, T - T0 and kappa(T) (vref/shapes.py)."""
    t, v = read_curve(path)
    temps = [float(x) for x in temps]
    model_curve = np.asarray(model_curve, dtype=float)
    if len(model_curve) != len(temps) or not np.all(np.isfinite(model_curve)):
        raise ValueError("the model's nominal curve does not match its temperatures")
    if min(t) > min(temps) or max(t) < max(temps) or not all(math.isfinite(x) for x in v):
        raise ValueError(f"{path}: its curve does not span {min(temps):g} to {max(temps):g} degC")
    circuit = np.interp(temps, t, v)
    (a, b, c), _ = shape_basis.fit(temps, circuit - model_curve)
    return {"ea": float(a), "eb": float(b), "ec": float(c)}


def final_figures(tcs, curves, target, above=30.0, also=15.0):
    """The figures the final design is judged by: {name: value}, TC in ppm/degC and VREF's band in %."""
    t = tc_stats(tcs, above, also)
    low, high = band_pct(curves, target)
    return {"above": float(t["above"]), "above_also": float(t["above_also"]), "median": t["median"],
            "p90": t["p90"], "worst": t["worst"][1], "mean3": t["mean3"], "band_low": low, "band_high": high}


def final_bands(tcs, curves, target, size, rng, count=1000, share=0.9):
    """{name: (low, high)}: the central share of each final figure over random subsets of `size` dies."""
    tcs = values(tcs)
    curves = np.asarray(curves, dtype=float)
    if curves.ndim != 2 or len(curves) != len(tcs):
        raise ValueError(f"{len(curves)} curves for {len(tcs)} TC values")
    if not 2 <= size <= len(tcs):
        raise ValueError(f"subsets of {size} from {len(tcs)} dies")
    picks = [rng.choice(len(tcs), size, replace=False) for _ in range(count)]
    got = [final_figures(tcs[i], curves[i], target) for i in picks]
    q = ((1 - share) / 2, (1 + share) / 2)
    return {name: tuple(float(x) for x in np.quantile([g[name] for g in got], q)) for name in got[0]}


def band_check(figures, bands):
    """{name: (value, band, inside)} for every figure the bands hold; a figure the bands lack fails."""
    missing = sorted(set(bands) - set(figures))
    if missing:
        raise ValueError(f"no transistor figure for {', '.join(missing)}")
    out = {}
    for name, (low, high) in bands.items():
        value = float(figures[name])
        if not math.isfinite(value):
            raise ValueError(f"the transistor figure {name} is {value}")
        out[name] = (value, (low, high), low <= value <= high)
    return out
