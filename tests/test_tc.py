import math

import numpy as np
import pytest

from fulcra.tc import box_tc_ppm, spread_mv

T = np.arange(-40.0, 125.0 + 1, 5.0)


@pytest.mark.parametrize("slope", [100e-6, -100e-6])
def test_box_tc_line(slope):
    v = 1.2 + slope * (T - 27)
    assert box_tc_ppm(T, v, 1.2) == pytest.approx(100e-6 * 165 / (1.2 * 165) * 1e6, rel=1e-6)
    assert box_tc_ppm(T, v, 1.2) == pytest.approx(83.3333333, rel=1e-6)
    assert box_tc_ppm(T[::-1], v[::-1], 1.2) == pytest.approx(83.3333333, rel=1e-6)


def test_box_tc_uses_nominal_and_span():
    v = 1.2 + 100e-6 * T
    assert box_tc_ppm(T, v, 0.6) == pytest.approx(166.666667, rel=1e-6)
    m = (T >= 0) & (T <= 100)
    assert box_tc_ppm(T[m], v[m], 1.2) == pytest.approx(83.3333333, rel=1e-6)


def test_box_tc_parabola_vertex_inside():
    # vertex at 40 C: ends drop 6.4 mV (-40 C) and 7.225 mV (125 C)
    v = 1.2 - 1e-6 * (T - 40) ** 2
    assert T[np.argmax(v)] == 40
    expected = 7.225e-3 / (1.2 * 165) * 1e6
    assert box_tc_ppm(T, v, 1.2) == pytest.approx(expected, rel=1e-6)
    assert box_tc_ppm(T, v, 1.2) == pytest.approx(36.489899, rel=1e-6)
    rng = np.random.default_rng(1)
    p = rng.permutation(T.size)
    assert box_tc_ppm(T[p], v[p], 1.2) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("temps, values, nominal", [
    ([0, 1, 2], [1.2, 1.2], 1.2),
    ([25, 25, 25], [1.2, 1.21, 1.19], 1.2),
    ([25], [1.2], 1.2),
    ([], [], 1.2),
    ([0, math.nan], [1.2, 1.2], 1.2),
    ([0, 100], [1.2, math.nan], 1.2),
    ([0, 100], [1.2, 1.21], 0.0),
    ([0, 100], [1.2, 1.21], -1.2),
    ([0, 100], [1.2, 1.21], math.nan),
])
def test_box_tc_bad_input(temps, values, nominal):
    with pytest.raises(ValueError):
        box_tc_ppm(temps, values, nominal)


def test_spread_signed_offset():
    assert spread_mv([1.2031, 1.2040, 1.2035], 1.2) == pytest.approx(4.0, rel=1e-6)
    assert spread_mv([1.1969, 1.1960, 1.1965], 1.2) == pytest.approx(4.0, rel=1e-6)
    assert spread_mv([1.2030, 1.1975], 1.2) == pytest.approx(3.0, rel=1e-6)
    assert spread_mv([1.2020, 1.1965], 1.2) == pytest.approx(3.5, rel=1e-6)


@pytest.mark.parametrize("worst_at", ["cold", "hot"])
@pytest.mark.parametrize("order", [1, -1])
def test_spread_worst_end(worst_at, order):
    # parabola about 1.2 V with its vertex off-centre, so one end is clearly worse
    vertex = 60.0 if worst_at == "cold" else 0.0
    v = 1.2 + 2e-3 - 1e-6 * (T - vertex) ** 2
    cold, hot = abs(v[0] - 1.2) * 1e3, abs(v[-1] - 1.2) * 1e3
    assert (cold > hot + 1) if worst_at == "cold" else (hot > cold + 1)
    expected = 8.0 if worst_at == "cold" else 13.625
    assert max(cold, hot) == pytest.approx(expected, rel=1e-9)
    assert spread_mv(v[::order], 1.2) == pytest.approx(expected, rel=1e-6)


def test_spread_bad_input():
    for values, ref in (([], 1.2), ([1.2, math.nan], 1.2), ([1.2], math.nan)):
        with pytest.raises(ValueError):
            spread_mv(values, ref)
