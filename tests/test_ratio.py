import math

import pytest

from fulcra.ratio import worst_error_pct

TEMPS = [-40, 27, 125]


@pytest.mark.parametrize("high_cold, high_hot, expected", [
    (10.1e-6, 9.95e-6, 1.0),
    (9.95e-6, 10.1e-6, 1.0),
    (9.9e-6, 10.02e-6, 1.0),
    (20e-6, 10e-6, 100.0),
])
def test_worst_error(high_cold, high_hot, expected):
    low = {-40: 2e-6, 27: 2e-6, 125: 2e-6}
    high = {-40: high_cold, 27: 10e-6, 125: high_hot}
    assert worst_error_pct(low, high, TEMPS) == pytest.approx(expected, rel=1e-9)


def test_worst_error_reads_only_the_temperatures_asked():
    low = {-40: 2e-6, 26: 2e-6, 27: 2e-6, 125: 2e-6}
    high = {-40: 10e-6, 26: 11e-6, 27: 10e-6, 125: 10e-6}
    assert worst_error_pct(low, high, TEMPS) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("low, high, temps", [
    ({-40: 2e-6}, {-40: 10e-6}, []),
    ({-40: 2e-6}, {-40: 10e-6}, [-40, 125]),
    ({-40: 2e-6, 125: 2e-6}, {-40: 10e-6}, [-40, 125]),
    ({-40: 0.0}, {-40: 10e-6}, [-40]),
    ({-40: -2e-6}, {-40: 10e-6}, [-40]),
    ({-40: 2e-6}, {-40: math.nan}, [-40]),
])
def test_worst_error_bad_input(low, high, temps):
    with pytest.raises(ValueError):
        worst_error_pct(low, high, temps)
