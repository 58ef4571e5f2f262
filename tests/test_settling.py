import math

import numpy as np
import pytest
from scipy.optimize import brentq

from fulcra.settling import SettlingError, check_reference, settle_time

ZETA, WN, VREF = 0.3, 2 * math.pi * 1e6, 1.2


def step2(t):
    """Unit step response of an underdamped second-order system."""
    wd = WN * math.sqrt(1 - ZETA ** 2)
    return 1 - np.exp(-ZETA * WN * t) / math.sqrt(1 - ZETA ** 2) * np.sin(wd * t + math.acos(ZETA))


def last_exit(tol, t_end=10e-6, dt=1e-11):
    """Exact last exit from the band 1 +- tol: fine grid, then a root of the band edge."""
    t = np.arange(0.0, t_end, dt)
    out = np.flatnonzero(np.abs(step2(t) - 1) > tol)[-1]
    return brentq(lambda x: abs(step2(x) - 1) - tol, t[out], t[out + 1], xtol=1e-15)


@pytest.fixture(scope="module")
def record():
    h = 2e-9
    t = np.arange(0.0, 10e-6, h)
    return h, t, VREF * step2(t)


@pytest.mark.parametrize("tol", [0.01, 0.02, 0.005])
def test_underdamped(record, tol):
    h, t, v = record
    assert settle_time(t, v, VREF, tolerance=tol) == pytest.approx(last_exit(tol), abs=h)


def test_underdamped_tolerance_matters(record):
    h, t, v = record
    t1 = settle_time(t, v, VREF, tolerance=0.01)
    t2 = settle_time(t, v, VREF, tolerance=0.02)
    assert t1 - t2 > 100 * h
    assert settle_time(t, v, VREF) == t1


def test_underdamped_start_offset(record):
    h, t, v = record
    t0 = 3e-6
    shifted = settle_time(t + t0, v, VREF, start=t0)
    assert shifted == pytest.approx(last_exit(0.01), abs=h)


def test_first_order():
    tau, t0, h = 1e-6, 1e-6, 1e-9
    t = np.arange(0.0, 12e-6, h)
    v = np.where(t < t0, 0.0, VREF * (1 - np.exp(-(t - t0) / tau)))
    assert settle_time(t, v, VREF, start=t0) == pytest.approx(tau * math.log(100), abs=h)
    assert settle_time(t, v, VREF, 0.02, t0) == pytest.approx(tau * math.log(50), abs=h)
    assert settle_time(t, v, VREF, start=0.0) == pytest.approx(t0 + tau * math.log(100), abs=h)


def test_negative_step_from_above():
    tau, h = 1e-6, 1e-9
    t = np.arange(0.0, 10e-6, h)
    v = -1.2 - 0.5 * np.exp(-t / tau)
    assert settle_time(t, v, -1.2) == pytest.approx(tau * math.log(0.5 / 0.012), abs=h)


def test_late_glitch_counts():
    t = np.linspace(0, 10, 11)
    v = np.array([0, 1, 1, 1, 1, 1, 1.5, 1, 1, 1, 1.0])
    assert settle_time(t, v, 1.0, 0.1) == pytest.approx(6.8)


def test_already_settled():
    t = np.linspace(0, 1, 5)
    assert settle_time(t, np.full(5, 1.2), 1.2) == 0.0
    assert settle_time([0, 1, 2, 3], [0, 1.2, 1.2, 1.2], 1.2, start=2.0) == 0.0


def test_never_settles():
    t = np.linspace(0, 5e-6, 501)
    v = VREF * (1 - np.exp(-t / 2e-6))
    with pytest.raises(SettlingError, match="never settled"):
        settle_time(t, v, VREF)


@pytest.mark.parametrize("time, value, kw", [
    ([], [], {}),
    ([0, 1, 2], [1.2, 1.2], {}),
    ([0, 1, 2], [1.2, math.nan, 1.2], {}),
    ([0, math.nan, 2], [1.2, 1.2, 1.2], {}),
    ([0, 1, 1, 2], [1.2, 1.2, 1.2, 1.2], {}),
    ([0, 2, 1, 3], [1.2, 1.2, 1.2, 1.2], {}),
    ([0, 1, 2], [1.2, 1.2, 1.2], {"start": 5.0}),
    ([0, 1, 2], [1.2, 1.2, 1.2], {"reference": 0.0}),
    ([0, 1, 2], [1.2, 1.2, 1.2], {"reference": math.nan}),
    ([0, 1, 2], [1.2, 1.2, 1.2], {"tolerance": 0.0}),
])
def test_garbled(time, value, kw):
    kw.setdefault("reference", 1.2)
    with pytest.raises(SettlingError):
        settle_time(time, value, **kw)


def test_settling_error_is_value_error():
    assert issubclass(SettlingError, ValueError)


def test_check_reference():
    check_reference(1.2003, 1.1, 1.3)
    check_reference(1.1, 1.1, 1.3)
    for bad in (0.05, 1.35, math.nan, math.inf, None):
        with pytest.raises(SettlingError):
            check_reference(bad, 1.1, 1.3)
