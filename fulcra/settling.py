"""Settling time of a transient record."""

import math

import numpy as np


class SettlingError(ValueError):
    pass


def check_reference(reference, low, high):
    """Reject a reference (e.g. a VREF operating point) that is not finite or not in [low, high]."""
    try:
        ok = math.isfinite(reference) and low <= reference <= high
    except TypeError as exc:
        raise SettlingError(f"reference {reference!r} is not a number") from exc
    if not ok:
        raise SettlingError(f"reference {reference!r} outside [{low}, {high}]")


def settle_time(time, value, reference, tolerance=0.01, start=0.0) -> float:
    """Time from start after which value stays within reference*(1 +- tolerance)."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float)
    if t.ndim != 1 or t.size == 0 or t.shape != v.shape:
        raise SettlingError(f"bad record: {t.shape} time, {v.shape} value samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SettlingError("record holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise SettlingError("time is not strictly increasing")
    for name, x in (("reference", reference), ("tolerance", tolerance), ("start", start)):
        if not math.isfinite(x):
            raise SettlingError(f"{name} is not finite: {x!r}")
    half = abs(reference) * tolerance
    if half <= 0:
        raise SettlingError("tolerance band has zero width")
    if t[-1] < start:
        raise SettlingError(f"record ends at {t[-1]} before start {start}")
    outside = np.abs(v - reference) > half
    if outside[-1]:
        raise SettlingError(f"never settled: last value {v[-1]} outside "
                            f"{reference} +- {half}")
    idx = np.flatnonzero(outside)
    if idx.size == 0:
        return 0.0
    i = idx[-1]
    edge = reference + half if v[i] > reference else reference - half
    crossing = t[i] + (edge - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
    return float(max(crossing - start, 0.0))
