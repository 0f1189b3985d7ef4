"""fT against collector current"""

import numpy as np


def _sweep(currents, ft):
    currents = np.asarray(currents, dtype=float)
    ft = np.asarray(ft, dtype=float)
    if currents.ndim != 1 or currents.shape != ft.shape or len(currents) < 3:
        raise ValueError("fT sweep needs at least three currents with one fT each")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(ft))):
        raise ValueError("fT sweep holds a value that is not a number")
    if np.any(currents <= 0):
        raise ValueError("fT sweep currents must be positive")

    # Sort by current, which must not repeat
    order = np.argsort(currents)
    currents, ft = currents[order], ft[order]
    if np.any(np.diff(currents) <= 0):
        raise ValueError("fT sweep repeats a current")
    return np.log(currents), ft


def _parabola(x, y):
    """Coefficients a, b, c of y = a x^2 + b x + c through three points."""
    return np.polyfit(x, y, 2)


def peak(currents, ft):
    """(current at peak fT, peak fT), from a parabola in log current through the top three points."""
    x, y = _sweep(currents, ft)
    top = int(np.argmax(y))
    if top == 0 or top == len(y) - 1:
        raise ValueError("fT peaks at the edge of the sweep, so the sweep must be widened")

    a, b, c = _parabola(x[top - 1:top + 2], y[top - 1:top + 2])
    if a >= 0:
        return float(np.exp(x[top])), float(y[top])
    vertex = -b / (2 * a)
    return float(np.exp(vertex)), float(c - b * b / (4 * a))


def at(currents, ft, current):
    """fT at one current, from a parabola in log current through the three nearest points."""
    x, y = _sweep(currents, ft)
    if not np.isfinite(current) or current <= 0:
        raise ValueError(f"current {current} is not a positive number")
    where = np.log(current)
    if where < x[0] - 1e-12 or where > x[-1] + 1e-12:
        raise ValueError(f"current {current:g} lies outside the sweep ({np.exp(x[0]):g} to {np.exp(x[-1]):g})")

    # Pick the three points around it
    right = int(np.clip(np.searchsorted(x, where), 1, len(x) - 1))
    start = int(np.clip(right - 2 if where - x[right - 1] < x[right] - where else right - 1, 0, len(x) - 3))
    a, b, c = _parabola(x[start:start + 3], y[start:start + 3])
    return float(a * where * where + b * where + c)


def fraction(currents, ft, current):
    """fT at one current over the peak fT of the same sweep."""
    return at(currents, ft, current) / peak(currents, ft)[1]
