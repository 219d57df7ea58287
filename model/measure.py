"""Measurements on the channel's transfer curve: integral nonlinearity and linear range."""

import re

import numpy as np


def read_points(text):
    """(charges in fC, shaped and held amplitudes in V) from the lines 'point Q SHAPED HELD'."""
    rows = re.findall(r"(?m)^point\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text)
    if not rows:
        raise ValueError("no 'point' lines in the bench output")
    values = np.array(rows, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a point is not a number")
    return values[:, 0], values[:, 1], values[:, 2]


def fit_line(charges, amplitudes, low, high):
    inside = (charges >= low) & (charges <= high)
    if inside.sum() < 3:
        raise ValueError(f"fewer than three points from {low} to {high} fC")
    return np.polyfit(charges[inside], amplitudes[inside], 1), inside


def inl_percent(charges, amplitudes, low=2.0, high=80.0):
    """Largest deviation from the best-fit line over low..high, as a share of the fitted full scale."""
    charges, amplitudes = np.asarray(charges, float), np.asarray(amplitudes, float)
    (slope, offset), inside = fit_line(charges, amplitudes, low, high)
    residual = amplitudes[inside] - (slope * charges[inside] + offset)
    return float(np.max(np.abs(residual)) / (slope * high + offset) * 100)


def linear_range(charges, amplitudes, low=2.0, high=80.0, tolerance_percent=1.0):
    """Largest amplitude up to which every point lies within the tolerance of the line fitted over low..high.

    The tolerance is a share of the fitted amplitude at high, as for the nonlinearity."""
    charges, amplitudes = np.asarray(charges, float), np.asarray(amplitudes, float)
    (slope, offset), _ = fit_line(charges, amplitudes, low, high)
    full_scale = slope * high + offset
    order = np.argsort(charges)
    reached = 0.0
    for charge, amplitude in zip(charges[order], amplitudes[order]):
        line = slope * charge + offset
        if abs(amplitude - line) > tolerance_percent / 100 * full_scale:
            break
        reached = amplitude
    return float(reached)
