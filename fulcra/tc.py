"""Temperature coefficient figures."""

import numpy as np


def _finite(name, x):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name} holds NaN or inf")
    return x


def box_tc_ppm(temps, values, nominal) -> float:
    """Box-method TC in ppm/C: (max - min) / (nominal * temperature span) * 1e6."""
    t = _finite("temps", temps)
    v = _finite("values", values)
    if t.size != v.size:
        raise ValueError(f"{t.size} temperatures but {v.size} values")
    if np.unique(t).size < 2:
        raise ValueError("need at least 2 distinct temperatures")
    if not np.isfinite(nominal) or nominal <= 0:
        raise ValueError(f"nominal must be positive, got {nominal!r}")
    return float((v.max() - v.min()) / (nominal * (t.max() - t.min())) * 1e6)


def spread_mv(values, reference) -> float:
    """Largest |value - reference| in mV."""
    v = _finite("values", values)
    if not np.isfinite(reference):
        raise ValueError(f"reference is not finite: {reference!r}")
    return float(np.max(np.abs(v - reference)) * 1e3)
