import math
import random

import numpy as np
import pytest

from fulcra.trim import bits, minimax_code, nearest_code, reach

# 4-bit code table, 5 mV per LSB around 1.2 V
RISING = {c: 1.16 + 0.005 * c for c in range(16)}
FALLING = {c: 1.24 - 0.005 * c for c in range(16)}


def shuffled(d, seed):
    items = list(d.items())
    random.Random(seed).shuffle(items)
    return dict(items)


@pytest.mark.parametrize("table, target, code", [
    (RISING, 1.2012, 8), (RISING, 1.2031, 9), (FALLING, 1.2012, 8), (FALLING, 1.2031, 7),
])
def test_nearest_code(table, target, code):
    assert nearest_code(table, target) == code
    for seed in range(5):
        assert nearest_code(shuffled(table, seed), target) == code
    assert nearest_code(dict(reversed(list(table.items()))), target) == code


def test_nearest_tie_goes_low():
    # exact binary tie
    assert nearest_code({3: 1.0, 5: 2.0}, 1.5) == 3
    assert nearest_code({5: 2.0, 3: 1.0}, 1.5) == 3
    assert nearest_code({5: 1.0, 3: 2.0}, 1.5) == 3
    # decimal tie that floating point does not represent exactly
    assert nearest_code({9: 1.3, 4: 1.1}, 1.2) == 4
    assert nearest_code({9: 1.1, 4: 1.3}, 1.2) == 4
    # tie half-way between adjacent codes of the table
    assert nearest_code(shuffled(RISING, 1), 1.2025) == 8
    assert nearest_code(shuffled(FALLING, 1), 1.2025) == 7


def test_nearest_not_a_tie():
    assert nearest_code({3: 1.0, 5: 2.0}, 1.5 + 1e-9) == 5


def test_nearest_outside_range():
    assert nearest_code(shuffled(RISING, 2), 1.5) == 15
    assert nearest_code(shuffled(RISING, 2), 0.0) == 0
    assert nearest_code(shuffled(FALLING, 2), 1.5) == 0
    assert nearest_code(shuffled(FALLING, 2), -3.0) == 15


def test_nearest_numpy_codes():
    assert nearest_code({np.int64(2): 1.0, np.int64(1): 1.4}, 1.1) == 2


@pytest.mark.parametrize("table, target", [
    ({}, 1.2), ({0: 1.1, 1: math.nan}, 1.2), ({0: 1.1, 1: math.inf}, 1.2),
    (RISING, math.nan), (RISING, math.inf), ({0.5: 1.2}, 1.2), ({True: 1.2}, 1.2),
])
def test_nearest_bad_input(table, target):
    with pytest.raises(ValueError):
        nearest_code(table, target)


def test_minimax():
    errors = {0: (0.03, -0.01), 1: (0.01, -0.02), 2: (-0.005, 0.025), 3: (0.04, 0.0)}
    for seed in range(5):
        assert minimax_code(shuffled(errors, seed)) == 1
    # the sign of an error does not matter
    assert minimax_code({0: (-0.03, 0.0), 1: (0.02, -0.025)}) == 1


def test_minimax_tie_goes_low():
    assert minimax_code({7: (0.25, -0.5), 2: (-0.5, 0.0), 4: (0.5,)}) == 2
    assert minimax_code({7: (0.1, -0.3), 2: (0.3, 0.2)}) == 2


@pytest.mark.parametrize("errors", [
    {}, {0: ()}, {0: (0.1, math.nan)}, {0: (0.1,), 1: (math.inf,)}, {"a": (0.1,)},
])
def test_minimax_bad_input(errors):
    with pytest.raises(ValueError):
        minimax_code(errors)


def test_bits():
    assert bits(0, 4) == [0, 0, 0, 0]
    assert bits(1, 4) == [1, 0, 0, 0]
    assert bits(6, 4) == [0, 1, 1, 0]
    assert bits(15, 4) == [1, 1, 1, 1]
    assert bits(0b1000000, 7) == [0, 0, 0, 0, 0, 0, 1]
    for c in range(32):
        assert sum(b << i for i, b in enumerate(bits(c, 5))) == c


@pytest.mark.parametrize("code, width", [(-1, 4), (16, 4), (1, 0), (2.0, 4), (1, 2.5)])
def test_bits_bad_input(code, width):
    with pytest.raises(ValueError):
        bits(code, width)


def test_reach_known_answer():
    # falling table, as R2 codes lower VREF
    table = {code: 1.320 - 0.008 * code for code in range(32)}
    above, below = reach(table, 1.200)
    assert above == pytest.approx(0.120)
    assert below == pytest.approx(1.200 - (1.320 - 0.248))


def test_reach_either_order():
    rising = {0: 1.9e-6, 1: 2.0e-6, 2: 2.3e-6}
    falling = {0: 2.3e-6, 1: 2.0e-6, 2: 1.9e-6}
    assert reach(rising, 2e-6) == pytest.approx((0.3e-6, 0.1e-6))
    assert reach(falling, 2e-6) == pytest.approx((0.3e-6, 0.1e-6))


def test_reach_short_of_target_is_negative():
    above, below = reach({0: 1.1, 1: 1.15}, 1.2)
    assert above == pytest.approx(-0.05)
    assert below == pytest.approx(0.1)


@pytest.mark.parametrize("table, target", [({}, 1.2), ({0: float("nan")}, 1.2), ({0: 1.0}, float("inf")),
                                           ({0.5: 1.0}, 1.2)])
def test_reach_bad_input(table, target):
    with pytest.raises(ValueError):
        reach(table, target)
