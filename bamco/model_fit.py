"""Fits of the model's curves to the block decks' levels."""

import math

import numpy as np

from bamco.model import Curve, Knee, ModelError, Rapp, Table


def _checked_points(x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < least:
        raise ModelError(f"a fit needs two equal lists of at least {least} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("a fit was given NaN or inf")
    if np.any(x <= 0) or np.any(y <= 0):
        raise ModelError("a fit needs positive drive and output levels")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) == 0):
        raise ModelError("two drive levels are equal")
    return x, y


def fit_rapp(x, y):
    """Least log-error Rapp curve; the gain comes from the lowest level, which must be linear."""
    x, y = _checked_points(x, y, 3)
    gain = y[0] / x[0]
    best = None
    for smoothness in np.arange(0.4, 8.01, 0.1):
        for saturation in np.geomspace(0.3 * y.max(), 5 * y.max(), 400):
            error = np.sum(np.log(Rapp(gain, saturation, smoothness)(x) / y) ** 2)
            if best is None or error < best[0]:
                best = (error, saturation, smoothness)
    _, saturation, smoothness = best
    return Rapp(float(gain), float(saturation), float(round(smoothness, 2)))


def fit_curve(x, y):
    x, y = _checked_points(x, y, 3)
    rapp = fit_rapp(x, y)
    return Curve(rapp, [float(v) for v in x], [float(v) for v in np.log(y / rapp(x))])


def fit_table(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ModelError("a table needs two equal lists of at least 2 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("a table was given NaN or inf")
    order = np.argsort(x)
    if np.any(np.diff(x[order]) == 0):
        raise ModelError("two drive levels are equal")
    return Table([float(v) for v in x[order]], [float(v) for v in y[order]])


def nelder_mead(cost, start, steps=600, scale=0.3):
    """Plain Nelder-Mead minimisation, a fixed number of steps."""
    points = [np.asarray(start, dtype=float)]
    for i in range(len(start)):
        point = points[0].copy()
        point[i] += scale
        points.append(point)
    values = [cost(p) for p in points]
    for _ in range(steps):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        cost_reflected = cost(reflected)
        if cost_reflected < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            cost_expanded = cost(expanded)
            if cost_expanded < cost_reflected:
                points[-1], values[-1] = expanded, cost_expanded
            else:
                points[-1], values[-1] = reflected, cost_reflected
        elif cost_reflected < values[-2]:
            points[-1], values[-1] = reflected, cost_reflected
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            cost_contracted = cost(contracted)
            if cost_contracted < values[-1]:
                points[-1], values[-1] = contracted, cost_contracted
            else:
                points = [points[0] + 0.5 * (p - points[0]) for p in points]
                values = [cost(p) for p in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def fit_knee(points):
    """Least log-error Knee through (gate amplitude, |impedance|, current) points of several loads."""
    data = np.asarray(points, dtype=float)
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 5:
        raise ModelError("a knee fit needs at least five (gate, impedance, current) points")
    if not np.all(np.isfinite(data)) or np.any(data <= 0):
        raise ModelError("a knee fit needs positive, finite points")
    x, impedance, current = data.T
    low = np.argmin(x)
    gain = current[low] / x[low]
    top = float(np.max(current))

    def unpack(theta):
        return Knee(Rapp(gain, top * math.exp(theta[0]), math.exp(theta[1])),
                    float(np.max(current * impedance)) * math.exp(theta[2]), math.exp(theta[3]))

    def cost(theta):
        if np.any(np.abs(theta) > 5):
            return 1e9
        return float(np.sum(np.log(unpack(theta)(x, impedance) / current) ** 2))

    theta, _ = nelder_mead(cost, [0.5, 0.7, 0.2, 0.7])
    return unpack(theta)


def fit_driver(gain, x, y):
    """Rapp curve through a known small-signal gain and compressed levels: for each knee exponent
    every level gives its own saturation, and the exponent whose saturations agree best is kept.
    Rapp's curve cannot expand, so a level at or above the small-signal gain is left out."""
    x, y = _checked_points(x, y, 1)
    if not (math.isfinite(gain) and gain > 0):
        raise ModelError(f"small-signal gain must be positive, got {gain!r}")
    ratio = gain * x / y
    compressed = ratio > 1
    if not np.any(compressed):
        return Rapp(float(gain), math.inf, 2.0)
    x, ratio = x[compressed], ratio[compressed]
    best = None
    for smoothness in (np.arange(0.3, 10.001, 0.01) if x.size > 1 else [2.0]):
        saturation = gain * x / (ratio ** (2 * smoothness) - 1) ** (1 / (2 * smoothness))
        spread = float(np.ptp(np.log(saturation)))
        if best is None or spread < best[0]:
            best = (spread, float(np.exp(np.mean(np.log(saturation)))), float(round(smoothness, 2)))
    return Rapp(float(gain), best[1], best[2])


def fit_phase(x, phase_deg, degree=2):
    """AM-PM as a polynomial in the drive, phase unwrapped against the lowest level."""
    phase = np.asarray(phase_deg, dtype=float)
    if phase.shape != np.shape(x) or not np.all(np.isfinite(phase)):
        raise ModelError("one finite phase per drive level is needed")
    order = np.argsort(np.asarray(x, dtype=float))
    x, _ = _checked_points(x, np.ones(len(x)), degree + 1)
    return [float(c) for c in np.polyfit(x, np.unwrap(phase[order], period=360.0), degree)]
