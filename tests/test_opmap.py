import numpy as np
import pytest

from fulcra.opmap import MapError, states

UP = np.linspace(0, 1.5, 301)
SWEEP = np.concatenate([UP, UP[::-1][1:]])


def transfer(x):
    # high while the input is low, one steep fall through 1.2 V
    return 0.4 + 1.8 / (1 + np.exp((x - 1.2) / 0.005))


def test_one_good_state_known_answer():
    kick = np.where(SWEEP < 0.75, 3.3, 0.0)
    found = states(SWEEP, transfer(SWEEP), kick)
    assert found["crossings_rising"] == 1
    assert found["crossings_falling"] == 1
    assert found["kick_at_crossing_v"] == 0.0
    assert (found["released_rising"], found["released_falling"]) == (1, 1)
    assert found["kick_low_v"] == pytest.approx(3.3)


def test_a_second_state_with_the_kick_on():
    vref = transfer(SWEEP) * (SWEEP > 0.3) + 0.9 * SWEEP * (SWEEP <= 0.3)
    kick = np.where(SWEEP < 0.75, 3.3, 0.0)
    found = states(SWEEP, vref, kick)
    assert found["crossings_rising"] >= 2
    assert found["released_rising"] == 1
    assert found["kick_at_crossing_v"] == pytest.approx(3.3)


def test_a_second_released_state_is_counted():
    vref = transfer(SWEEP) * (SWEEP > 0.3) + 0.9 * SWEEP * (SWEEP <= 0.3)
    found = states(SWEEP, vref, np.zeros(SWEEP.size))
    assert found["released_rising"] >= 2


def test_kick_released_low_is_reported():
    kick = np.where(SWEEP < 0.2, 0.0, 0.0)
    assert states(SWEEP, transfer(SWEEP), kick)["kick_low_v"] == 0.0


def test_falling_half_counted_apart():
    vref = np.concatenate([transfer(UP), UP[::-1][1:] - 0.1])
    found = states(SWEEP, vref, np.zeros(SWEEP.size))
    assert (found["crossings_rising"], found["crossings_falling"]) == (1, 0)


@pytest.mark.parametrize("x, v, k", [
    (UP, transfer(UP), np.zeros(UP.size)),
    (SWEEP[:2], SWEEP[:2], SWEEP[:2]),
    (SWEEP, np.where(SWEEP > 1, np.nan, 1.0), np.zeros(SWEEP.size)),
    (SWEEP, transfer(SWEEP)[:-1], np.zeros(SWEEP.size)),
    (SWEEP + 1.0, transfer(SWEEP + 1.0), np.zeros(SWEEP.size)),
])
def test_bad_records_fail(x, v, k):
    with pytest.raises(MapError):
        states(x, v, k)
