"""Trim code selection."""

import math
import numbers

_TIE_REL = 1e-12


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise ValueError(f"trim code must be an int, got {code!r}")


def _pick(costs: dict, scale: float) -> int:
    """Lowest code whose cost equals the minimum to within 1e-12 of scale (float rounding)."""
    best = min(costs.values())
    return int(min(c for c, v in costs.items() if v - best <= _TIE_REL * scale))


def nearest_code(values: dict, target: float) -> int:
    """Code whose value is nearest target; a tie goes to the lower code."""
    if not values:
        raise ValueError("empty code table")
    if not math.isfinite(target):
        raise ValueError(f"target is not finite: {target!r}")
    for code, value in values.items():
        _check_code(code)
        if not math.isfinite(value):
            raise ValueError(f"code {code}: value is not finite: {value!r}")
    scale = max(abs(target), *(abs(v) for v in values.values()))
    return _pick({c: abs(v - target) for c, v in values.items()}, scale)


def minimax_code(errors: dict) -> int:
    """Code whose largest absolute error is smallest; a tie goes to the lower code."""
    if not errors:
        raise ValueError("empty error table")
    worst = {}
    for code, errs in errors.items():
        _check_code(code)
        errs = tuple(errs)
        if not errs:
            raise ValueError(f"code {code}: no errors given")
        if not all(math.isfinite(e) for e in errs):
            raise ValueError(f"code {code}: error is not finite: {errs!r}")
        worst[code] = max(abs(e) for e in errs)
    return _pick(worst, max(worst.values()))


def bits(code: int, width: int) -> list:
    """Bits of code, LSB first."""
    _check_code(code)
    _check_code(width)
    if width < 1 or not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit in {width} bits")
    return [(int(code) >> i) & 1 for i in range(int(width))]


def reach(values: dict, target: float) -> tuple:
    """How far the code table reaches above and below target, as (above, below)."""
    if not values:
        raise ValueError("empty code table")
    for code, value in values.items():
        _check_code(code)
        if not math.isfinite(value):
            raise ValueError(f"code {code}: value is not finite: {value!r}")
    if not math.isfinite(target):
        raise ValueError(f"target is not finite: {target!r}")
    return max(values.values()) - target, target - min(values.values())
