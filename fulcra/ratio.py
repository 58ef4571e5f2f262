"""High-to-low IOUT range ratio figure."""

import math

RATIO = 5.0


def worst_error_pct(low: dict, high: dict, temps: list) -> float:
    """Largest |high / low / 5 - 1| in percent over temps, IOUT by temperature."""
    if not temps:
        raise ValueError("no temperature")
    worst = 0.0
    for temp in temps:
        if temp not in low or temp not in high:
            raise ValueError(f"no IOUT at {temp:g} C")
        if not (math.isfinite(low[temp]) and math.isfinite(high[temp])) or low[temp] <= 0:
            raise ValueError(f"IOUT at {temp:g} C is {low[temp]:.4g} A low and {high[temp]:.4g} A high")
        worst = max(worst, abs(high[temp] / low[temp] / RATIO - 1) * 100)
    return worst
