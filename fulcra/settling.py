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


def _record(time, *columns) -> tuple:
    """Time and value columns as float arrays, checked for shape, NaN and order."""
    t = np.asarray(time, dtype=float)
    arrays = [np.asarray(c, dtype=float) for c in columns]
    if t.ndim != 1 or t.size == 0 or any(a.shape != t.shape for a in arrays):
        raise SettlingError(f"bad record: {t.shape} time, {[a.shape for a in arrays]} value samples")
    if not all(np.all(np.isfinite(a)) for a in (t, *arrays)):
        raise SettlingError("record holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise SettlingError("time is not strictly increasing")
    return (t, *arrays)


def settle_time(time, value, reference, tolerance=0.01, start=0.0) -> float:
    """Time from start after which value stays within reference*(1 +- tolerance)."""
    t, v = _record(time, value)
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


def window_mean(time, value, start, stop) -> float:
    """Time average of value over [start, stop], its ends interpolated."""
    t, v = _record(time, value)
    if not (t[0] <= start < stop <= t[-1]):
        raise SettlingError(f"window {start} to {stop} is not inside the record ({t[0]} to {t[-1]})")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, v)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def supply_edges(time, supply, low, high, tolerance=1e-6) -> list:
    """(start, end) sample indices of each move of the supply between low and high."""
    t, s = _record(time, supply)

    # An ideal source holds its levels exactly, so the tight tolerance finds
    # the edge's own breakpoint and not a sample partway up the edge.
    middle = (low + high) / 2
    above = s > middle
    edges, last_end = [], 0
    for i in np.flatnonzero(above[1:] != above[:-1]):
        before, after = (low, high) if above[i + 1] else (high, low)
        held = np.flatnonzero(np.abs(s[last_end:i + 1] - before) <= tolerance)
        reached = np.flatnonzero(np.abs(s[i + 1:] - after) <= tolerance)
        if held.size == 0 or reached.size == 0:
            raise SettlingError(f"supply edge at {t[i]} does not run from {before} to {after}")
        edges.append((last_end + int(held[-1]), i + 1 + int(reached[0])))
        last_end = edges[-1][1]
    if not edges:
        raise SettlingError(f"supply never crosses {middle}")
    return edges


def line_steps(time, value, supply, low, high, band=1e-3, window=10e-6, gap=20e-6, still=0.2e-3) -> list:
    """Recovery and excursion of value after each supply edge, one dict per edge.

    The hold after an edge runs to the next edge or the end of the record, and
    its final value is the mean of its last window.
    """
    t, v, s = _record(time, value, supply)
    edges = supply_edges(t, s, low, high)
    steps = []
    for k, (first, last) in enumerate(edges):
        end = edges[k + 1][0] if k + 1 < len(edges) else t.size - 1
        start, stop = t[first], t[end]
        if stop - gap - window < t[last]:
            raise SettlingError(f"hold after the edge at {start} is too short for its windows")
        if start - window < t[0]:
            raise SettlingError(f"no {window} s of record before the edge at {start}")
        before = window_mean(t, v, start - window, start)
        final = window_mean(t, v, stop - window, stop)
        if final == 0:
            raise SettlingError(f"final value after the edge at {start} is zero")
        earlier = window_mean(t, v, stop - gap - window, stop - gap)
        if abs(final - earlier) > still:
            raise SettlingError(f"still moving at the end of the hold after {start}: "
                                f"{earlier} then {final} {gap} s later")
        span = slice(first, end + 1)
        steps.append({
            "start": float(start), "stop": float(stop), "rising": bool(s[last] > s[first]),
            "before": before, "final": final,
            "recovery": settle_time(t[span], v[span], final, band / abs(final), start),
            "excursion": float(np.max(np.abs(v[span] - before))),
        })
    return steps
