"""Fits of the Verilog-A model's parameters (model/vref.va) to block simulations."""
import math

import numpy as np

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
CELSIUS0 = 273.15


def thermal_voltage(temp_c):
    return K_BOLTZMANN * (np.asarray(temp_c, dtype=float) + CELSIUS0) / Q_ELECTRON


def _columns(*arrays, least=1):
    """Equal-length float arrays of finite values, at least `least` long."""
    out = [np.asarray(a, dtype=float).ravel() for a in arrays]
    if len({len(a) for a in out}) != 1:
        raise ValueError(f"columns of unequal length: {[len(a) for a in out]}")
    if len(out[0]) < least:
        raise ValueError(f"{len(out[0])} points given, {least} needed")
    for a in out:
        if not np.all(np.isfinite(a)):
            raise ValueError("a column holds a value that is not a finite number")
    return out


def fit_pnp(temps_c, currents, vbe, tnom=27.0):
    """nf, is0, xti, eg of VBE = nf VT ln(I / IS(T)), IS(T) = is0 (T/T0)^(xti/nf) exp(eg/(nf VT) (T/T0 - 1)).

    Linear in (nf, nf ln is0, xti, eg), so one least-squares solve; needs two currents at least.
    """
    temps_c, currents, vbe = _columns(temps_c, currents, vbe, least=4)
    if np.any(currents <= 0):
        raise ValueError("emitter currents must be positive")
    if len(np.unique(currents)) < 2 or len(np.unique(temps_c)) < 3:
        raise ValueError("the fit needs two currents and three temperatures at least")
    temp = temps_c + CELSIUS0
    ratio = temp / (tnom + CELSIUS0)
    vt = thermal_voltage(temps_c)
    design = np.c_[vt * np.log(currents), -vt, -vt * np.log(ratio), -(ratio - 1)]
    (nf, nf_ln_is0, xti, eg), *_ = np.linalg.lstsq(design, vbe, rcond=None)
    fit = {"nf": float(nf), "is0": float(math.exp(nf_ln_is0 / nf)), "xti": float(xti), "eg": float(eg)}
    fit["worst_v"] = float(np.max(np.abs(design @ [nf, nf_ln_is0, xti, eg] - vbe)))
    return fit


def area_ratio(temps_c, vbe_unit, vbe_array, nf):
    """Q2's area in units from its VBE below Q1's at equal emitter currents: exp(dVBE / (nf VT)), the mean."""
    temps_c, vbe_unit, vbe_array = _columns(temps_c, vbe_unit, vbe_array)
    delta = vbe_unit - vbe_array
    if np.any(delta <= 0):
        raise ValueError("the array's VBE is not below the unit's: the array is not the larger")
    return float(np.mean(np.exp(delta / (nf * thermal_voltage(temps_c)))))


def fit_tc(temps_c, values, tnom=27.0):
    """value0, tc1, tc2 of value = value0 (1 + tc1 dT + tc2 dT^2), dT from tnom."""
    temps_c, values = _columns(temps_c, values, least=3)
    dt = temps_c - tnom
    (c0, c1, c2), *_ = np.linalg.lstsq(np.c_[np.ones_like(dt), dt, dt * dt], values, rcond=None)
    if c0 == 0:
        raise ValueError("the value at tnom fits to zero")
    return float(c0), float(c1 / c0), float(c2 / c0)


def fit_ptat(temps_c, volts, tnom=27.0):
    """vp0, vptc, vptc2 of V = vp0 (T/T0) (1 + vptc dT + vptc2 dT^2), dT from tnom.

    The PTAT cell's node bows about 0.9 mV from a straight vp0 (T/T0) (1 + vptc dT) over -40 to 125 degC;
    the square term takes it to within 0.07 mV.
    """
    temps_c, volts = _columns(temps_c, volts, least=3)
    if len(np.unique(temps_c)) < 3:
        raise ValueError("the fit needs three temperatures at least")
    ratio = (temps_c + CELSIUS0) / (tnom + CELSIUS0)
    dt = temps_c - tnom
    (a, b, c), *_ = np.linalg.lstsq(np.c_[ratio, ratio * dt, ratio * dt * dt], volts, rcond=None)
    if a == 0:
        raise ValueError("the PTAT node fits to zero at tnom")
    return float(a), float(b / a), float(c / a)


def ptat(temps_c, vp0, vptc, vptc2, tnom=27.0):
    """The PTAT node: vp0 (T/T0) (1 + vptc dT + vptc2 dT^2), as in the model."""
    t = np.asarray(temps_c, dtype=float)
    dt = t - tnom
    return vp0 * (t + CELSIUS0) / (tnom + CELSIUS0) * (1 + vptc * dt + vptc2 * dt * dt)


def knee(vptat, vknee, wknee, ginl):
    """Correction current: ginl wknee ln(1 + exp((vptat - vknee) / wknee)), as in the model."""
    x = (np.asarray(vptat, dtype=float) - vknee) / wknee
    return ginl * wknee * np.logaddexp(0.0, x)


def fit_knee(vptat, current):
    """vknee, wknee, ginl of knee() to the correction current against the PTAT node's voltage.

    A grid over the knee's voltage and width, the slope by least squares at each point, then a finer grid
    around the best; the error is in amperes, which VREF sees through R3.
    """
    vptat, current = _columns(vptat, current, least=5)
    if np.max(current) <= 0:
        raise ValueError("the correction current never flows")

    def best_on(knees, widths):
        best = None
        for vk in knees:
            for w in widths:
                shape = knee(vptat, vk, w, 1.0)
                norm = float(shape @ shape)
                if norm == 0:
                    continue
                g = float(shape @ current) / norm
                if g <= 0:
                    continue
                err = float(np.max(np.abs(g * shape - current)))
                if best is None or err < best[0]:
                    best = (err, vk, w, g)
        return best

    low, high = float(np.min(vptat)), float(np.max(vptat))
    best = best_on(np.linspace(low, high, 121), np.geomspace(1e-3, 0.2, 60))
    if best is None:
        raise ValueError("no knee fits the correction current")
    for _ in range(3):
        _, vk, w, _ = best
        span = (high - low) / 60
        best = best_on(np.linspace(vk - span, vk + span, 41), np.geomspace(w / 1.3, w * 1.3, 41))
    err, vk, w, g = best
    return {"vknee": vk, "wknee": w, "ginl": g, "worst_a": err}


def slope(x, y):
    """dy/dx of a straight line through the points."""
    x, y = _columns(x, y, least=2)
    if np.ptp(x) == 0:
        raise ValueError("the points share one abscissa")
    return float(np.polyfit(x, y, 1)[0])


def worst_difference(reference, model):
    """max |model - reference| and the index where it sits; both lists in the same order."""
    reference, model = _columns(reference, model)
    diff = np.abs(model - reference)
    where = int(np.argmax(diff))
    return float(diff[where]), where


OUT_BITS = 6
OUT_MID = 32  # the output trim's mid code: OTRIM5 alone


def bit_shares(temps_c, r_mid, r_toggled, tnom=27.0):
    """Each output bit's share of R3, ow_k, from R3 at the mid code and with bit k alone toggled from it.

    r_mid: R3 over temperature at the mid code; r_toggled: [bit][temperature], bit 0 first. The share is
    (R3 toggled / R3 at mid - 1) / (the bit's change, +1 or -1), taken at tnom from a quadratic over
    temperature (fit_tc). Returns (shares, worst spread of a share over temperature, relative to it).
    """
    temps_c, r_mid = _columns(temps_c, r_mid, least=3)
    toggled = list(r_toggled)
    if len(toggled) != OUT_BITS:
        raise ValueError(f"{len(toggled)} toggled bits given, not {OUT_BITS}")
    if np.any(r_mid <= 0):
        raise ValueError("R3 at the mid code is not positive")
    shares, spread = [], 0.0
    for bit, values in enumerate(toggled):
        _, values = _columns(temps_c, values, least=3)
        change = 1 - 2 * (OUT_MID >> bit & 1)
        share = (values / r_mid - 1) / change
        if not np.all(share > 0):
            raise ValueError(f"output bit {bit}: R3 does not rise with the bit")
        at_tnom = fit_tc(temps_c, share, tnom)[0]
        shares.append(at_tnom)
        spread = max(spread, float(np.max(np.abs(share / at_tnom - 1))))
    return tuple(shares), spread


def out_scale(code, shares):
    """R3 (and VREF) at an output code over the mid code's, as the model takes it: 1 + sum ow_k (bit_k - mid_k)."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << OUT_BITS:
        raise ValueError(f"output code {code!r} is outside 0..{(1 << OUT_BITS) - 1}")
    return 1 + sum(w * ((code >> k & 1) - (OUT_MID >> k & 1)) for k, w in enumerate(shares))


MODEL_PARAMS = ["is0", "nf", "xti", "eg", "na", "nd", "ndtc", "ndtc2", "r1", "r1tc1", "r1tc2", "dr0", "dr1", "dr2", "dr3",
                "dr4", "drtc1", "drtc2", "r2", "r2tc1", "r2tc2", "r3", "r3tc1", "r3tc2", "m3", "m3tc1", "m3tc2",
                "mr", "nrep", "vos", "etap", "ktap", "kline", "vp0", "vptc", "vptc2", "rptat", "vknee", "wknee", "ginl", "ron", "vdd0", "tnom",
                "ow0", "ow1", "ow2", "ow3", "ow4", "ow5"]


def model_card(params, name="vrefm"):
    missing = [p for p in MODEL_PARAMS if p not in params]
    if missing:
        raise RuntimeError(f"model parameters not fitted: {missing}")
    return f".model {name} vref_model " + " ".join(f"{p}={params[p]:.10g}" for p in MODEL_PARAMS)
