"""Equilibria of an open-loop sweep: where VREF meets the loop input."""

import numpy as np


class MapError(ValueError):
    pass


def states(loop_input, vref, kick, low_input=0.5, released_v=0.01):
    """Crossings of VREF with the input, and the kick at each and below low_input.

    Returns the crossing count of the rising and the falling half of the sweep,
    how many of each have the kick released (at most released_v), the highest
    kick voltage at any crossing, and the lowest kick voltage while the input
    is under low_input.
    """
    x = np.asarray(loop_input, dtype=float)
    v = np.asarray(vref, dtype=float)
    k = np.asarray(kick, dtype=float)
    if x.ndim != 1 or x.size < 3 or x.shape != v.shape or x.shape != k.shape:
        raise MapError(f"bad record: {x.shape}, {v.shape}, {k.shape} samples")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(v)) and np.all(np.isfinite(k))):
        raise MapError("record holds NaN or inf")
    top = int(np.argmax(x))
    if top == 0 or top == x.size - 1:
        raise MapError("the input does not rise and fall again")

    error = v - x
    found = {"rising": 0, "falling": 0}
    released = {"rising": 0, "falling": 0}
    kicks = []
    for i in np.flatnonzero(np.sign(error[:-1]) != np.sign(error[1:])):
        half = "rising" if i < top else "falling"
        found[half] += 1
        kicks.append(max(k[i], k[i + 1]))
        if kicks[-1] <= released_v:
            released[half] += 1
    low = x < low_input
    if not low.any():
        raise MapError(f"the input never goes under {low_input} V")
    return {
        "crossings_rising": found["rising"],
        "crossings_falling": found["falling"],
        "released_rising": released["rising"],
        "released_falling": released["falling"],
        "kick_at_crossing_v": max(kicks) if kicks else float("nan"),
        "kick_low_v": float(k[low].min()),
    }
