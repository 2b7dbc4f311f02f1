"""Each error group's shape: a die's VREF error against temperature, fitted onto 1, T and VBE(T).

VBE(T) = VG0 - (VG0 - VBE0) T/T0 - (eta - 1) VT0 (T/T0) ln(T/T0), so 1, T and VBE(T) span the same
curves as the three used here, which are better conditioned over -40 to 125 degC:

    e(T) = a + b (T - T0) + c kappa(T),   kappa(T) = (T/T0) ln(T/T0) - (T/T0 - 1)

a is the error at T0 (volts), b its slope (volts per kelvin), c its bow (volts; kappa is 0 at T0 with no
slope there, 0.0270 at -40 degC and 0.0483 at 125 degC). A die's error is its curve less the curve of the
circuit without mismatch, both at the same trim code and mode.
"""
import math

import numpy as np

CELSIUS0 = 273.15
TNOM = 27.0
COLD, HOT = -40.0, 125.0
TERMS = ("a", "b", "c")


def kappa(temps_c, tnom=TNOM):
    """VBE's bow: (T/T0) ln(T/T0) - (T/T0 - 1), temperatures in degC."""
    r = (np.asarray(temps_c, dtype=float) + CELSIUS0) / (tnom + CELSIUS0)
    if np.any(r <= 0):
        raise ValueError("a temperature is at or below absolute zero")
    return r * np.log(r) - (r - 1)


def basis(temps_c, tnom=TNOM):
    """Columns 1, T - T0 (kelvin) and kappa(T): the design matrix of fit()."""
    t = np.asarray(temps_c, dtype=float)
    return np.c_[np.ones_like(t), t - tnom, kappa(t, tnom)]


def curve(coeffs, temps_c, tnom=TNOM):
    """The error a + b (T - T0) + c kappa(T) at these temperatures."""
    if len(coeffs) != len(TERMS):
        raise ValueError(f"{len(coeffs)} coefficients, not {len(TERMS)}")
    return basis(temps_c, tnom) @ np.asarray(coeffs, dtype=float)


def _pair(temps, volts, what):
    t = np.asarray(temps, dtype=float).ravel()
    v = np.asarray(volts, dtype=float).ravel()
    if len(t) != len(v):
        raise ValueError(f"{what}: {len(t)} temperatures but {len(v)} voltages")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{what}: a value is NaN or infinite")
    if len(np.unique(t)) != len(t):
        raise ValueError(f"{what}: a temperature is given twice")
    return dict(zip(np.round(t, 6), v))


def error_curve(temps, volts, nominal_temps, nominal_volts):
    """(temps, die less nominal) on the die's temperatures; each must be on the nominal curve too."""
    die = _pair(temps, volts, "die")
    nominal = _pair(nominal_temps, nominal_volts, "nominal")
    missing = [t for t in die if t not in nominal]
    if missing:
        raise ValueError(f"temperatures {missing[:3]} of the die are not on the nominal curve")
    t = np.array(sorted(die))
    return t, np.array([die[x] - nominal[x] for x in t])


def fit(temps, errors, tnom=TNOM):
    """(a, b, c) and the worst residual, by least squares; needs the range's ends and a point between."""
    t = np.asarray(temps, dtype=float).ravel()
    e = np.asarray(errors, dtype=float).ravel()
    if len(t) != len(e):
        raise ValueError(f"{len(t)} temperatures but {len(e)} errors")
    if len(t) < 4 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))):
        raise ValueError("the fit needs four or more finite points")
    if np.ptp(t) < 50:
        raise ValueError(f"the points span {np.ptp(t):g} K: too little to tell a slope from a bow")
    design = basis(t, tnom)
    coeffs, *_ = np.linalg.lstsq(design, e, rcond=None)
    return tuple(float(x) for x in coeffs), float(np.max(np.abs(design @ coeffs - e)))


def slope_mv(temps, volts, cold=COLD, hot=HOT):
    """VREF at the hot end less at the cold end, in mV."""
    points = _pair(temps, volts, "curve")
    for end in (cold, hot):
        if round(end, 6) not in points:
            raise ValueError(f"the curve has no point at {end:g} degC")
    return (points[round(hot, 6)] - points[round(cold, 6)]) * 1e3


def moments(rows):
    """(mean, covariance with n - 1) of coefficient rows, one row a die."""
    x = np.asarray(rows, dtype=float)
    if x.ndim != 2 or x.shape[1] != len(TERMS):
        raise ValueError(f"coefficient rows must have {len(TERMS)} columns")
    if x.shape[0] < 3:
        raise ValueError(f"{x.shape[0]} dies: at least 3 are needed for a covariance")
    if not np.all(np.isfinite(x)):
        raise ValueError("a coefficient is NaN or infinite")
    return x.mean(axis=0), np.cov(x, rowvar=False, ddof=1)


def regression(x, y):
    """(dy/dx, correlation r, sigma of the residual with n - 2) of y against x."""
    x = np.asarray(x, dtype=float).ravel()
    y = np.asarray(y, dtype=float).ravel()
    if len(x) != len(y) or len(x) < 3:
        raise ValueError(f"{len(x)} and {len(y)} values: need equal counts of 3 or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a value is NaN or infinite")
    if np.ptp(x) == 0 or np.ptp(y) == 0:
        raise ValueError("one of the two variables does not vary")
    k, c0 = np.polyfit(x, y, 1)
    r = float(np.corrcoef(x, y)[0, 1])
    residual = y - (k * x + c0)
    return float(k), r, float(math.sqrt(np.sum(residual ** 2) / (len(x) - 2)))
