"""Phase margin at every 0 dB crossing of a loop gain."""

import numpy as np


class LoopError(ValueError):
    pass


def margins(frequency, gain) -> dict:
    """Worst phase margin over all 0 dB crossings, with the crossings, DC gain and first crossing.

    dc_return is the real part of the return ratio at the lowest frequency,
    sign kept: a loop with a right-half-plane pole starts negative.

    gain is the complex loop gain (return ratio) at each frequency. The margin at
    a crossing is 180 degrees plus its phase folded into -360 to 0.
    """
    f = np.asarray(frequency, dtype=float)
    t = np.asarray(gain, dtype=complex)
    if f.ndim != 1 or f.size < 2 or f.shape != t.shape:
        raise LoopError(f"bad record: {f.shape} frequencies, {t.shape} gains")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise LoopError("record holds NaN or inf")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise LoopError("frequency is not positive and strictly increasing")
    if np.any(t == 0):
        raise LoopError("loop gain is exactly zero somewhere")

    db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    found = []
    for i in np.flatnonzero(np.sign(db[:-1]) != np.sign(db[1:])):
        if db[i] == 0 and i > 0:
            continue
        x = np.log10(f[i]) + (0 - db[i]) / (db[i + 1] - db[i]) * (np.log10(f[i + 1]) - np.log10(f[i]))
        share = (x - np.log10(f[i])) / (np.log10(f[i + 1]) - np.log10(f[i]))
        at = phase[i] + share * (phase[i + 1] - phase[i])
        folded = at - 360 * np.ceil(at / 360)
        found.append((10 ** x, 180 + folded))
    if not found:
        raise LoopError("loop gain never crosses 0 dB")
    return {
        "phase_margin_deg": min(m for _, m in found),
        "crossings": len(found),
        "unity_hz": found[0][0],
        "dc_gain_db": float(db[0]),
        "dc_return": float(t[0].real),
    }


def value_at(frequency, values, at_hz) -> float:
    """A record's value at at_hz, linear in log frequency between its points."""
    f = np.asarray(frequency, dtype=float)
    v = np.asarray(values, dtype=float)
    if f.ndim != 1 or f.size < 2 or f.shape != v.shape:
        raise LoopError(f"bad record: {f.shape} frequencies, {v.shape} values")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(v)) and np.isfinite(at_hz)):
        raise LoopError("record holds NaN or inf")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise LoopError("frequency is not positive and strictly increasing")
    if not f[0] <= at_hz <= f[-1]:
        raise LoopError(f"{at_hz:g} Hz lies outside the record, {f[0]:g} to {f[-1]:g} Hz")
    return float(np.interp(np.log10(at_hz), np.log10(f), v))
