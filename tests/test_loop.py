import numpy as np
import pytest

from fulcra.loop import LoopError, margins, value_at

F = np.logspace(-2, 9, 221)


def two_pole(dc, p1, p2, sign=1.0):
    s = 1j * F
    return sign * dc / ((1 + s / p1) * (1 + s / p2))


def test_two_pole_known_answer():
    # dominant pole at 10 Hz, second at the crossing: 45 degrees there
    dc = 1e5
    p2 = 1e6
    found = margins(F, two_pole(dc, 10.0, p2))
    assert found["crossings"] == 1
    assert found["dc_gain_db"] == pytest.approx(100, abs=0.01)
    assert found["unity_hz"] == pytest.approx(786e3, rel=0.02)
    assert found["phase_margin_deg"] == pytest.approx(180 - 90 - np.degrees(np.arctan(0.786)), abs=0.5)


def test_right_half_plane_start():
    # a loop that starts at -180 degrees, as the Brokaw loop does below 30 Hz
    plain = margins(F, two_pole(1e5, 10.0, 1e6))
    found = margins(F, -two_pole(1e5, 10.0, 1e6) * (1 - 1j * F / 10.0) / (1 + 1j * F / 10.0))
    assert found["crossings"] == 1
    assert found["phase_margin_deg"] == pytest.approx(plain["phase_margin_deg"], abs=0.5)


def test_worst_of_several_crossings():
    s = 1j * F
    lead = (1 + s / 1e3) ** 2 / (1 + s / 1e5) ** 2
    gain = 30 / (1 + s / 10) * lead / (1 + s / 3e7)
    found = margins(F, gain)
    assert found["crossings"] == 3

    # analytic margin at each crossing, worst of the three
    def phase(f):
        return np.degrees(-np.arctan(f / 10) + 2 * np.arctan(f / 1e3) - 2 * np.arctan(f / 1e5) - np.arctan(f / 3e7))
    fine = np.logspace(-2, 9, 200001)
    magnitude = np.abs(30 / (1 + 1j * fine / 10) * (1 + 1j * fine / 1e3) ** 2 / (1 + 1j * fine / 1e5) ** 2
                       / (1 + 1j * fine / 3e7))
    edges = np.flatnonzero(np.diff(np.sign(magnitude - 1)))
    expected = [180 + (phase(fine[i]) - 360 * np.ceil(phase(fine[i]) / 360)) for i in edges]
    assert len(expected) == 3
    assert found["phase_margin_deg"] == pytest.approx(min(expected), abs=0.5)
    assert found["unity_hz"] == pytest.approx(fine[edges[0]], rel=0.01)


def test_dc_return_keeps_its_sign():
    plain = margins(F, two_pole(1e5, 10.0, 1e6))
    assert plain["dc_return"] == pytest.approx(1e5, rel=1e-3)

    # a right-half-plane pole from a local loop turns the DC return negative
    s = 1j * F
    local = -two_pole(3e3, 10.0, 1e6) * (1 + s / 10.0) / (1 - s / 10.0)
    assert margins(F, local)["dc_return"] == pytest.approx(-3e3, rel=1e-3)


def test_sign_matters():
    good = margins(F, two_pole(1e5, 10.0, 1e6))["phase_margin_deg"]
    flipped = margins(F, two_pole(1e5, 10.0, 1e6, sign=-1.0))["phase_margin_deg"]
    assert flipped == pytest.approx(good - 180, abs=0.5)


@pytest.mark.parametrize("frequency, gain", [
    (F[:1], two_pole(1e5, 10.0, 1e6)[:1]),
    (F, np.full(F.size, 0.5 + 0j)),
    (F, np.where(F > 1e3, np.nan, 1.0) * two_pole(1e5, 10.0, 1e6)),
    (F[::-1], two_pole(1e5, 10.0, 1e6)),
    (F, two_pole(1e5, 10.0, 1e6)[:-1]),
])
def test_bad_records_fail(frequency, gain):
    with pytest.raises(LoopError):
        margins(frequency, gain)


def test_value_at_known_answer():
    # linear in log frequency, so exact at any point between samples
    values = 3 * np.log10(F) - 2
    assert value_at(F, values, 1.7e5) == pytest.approx(3 * np.log10(1.7e5) - 2, abs=1e-9)
    assert value_at(F, values, 1.7e5) != pytest.approx(value_at(F, values, 3.4e5), abs=0.1)


def test_value_at_fails_outside_or_garbled():
    with pytest.raises(LoopError):
        value_at(F, np.ones_like(F), 1e10)
    with pytest.raises(LoopError):
        value_at(F, np.full_like(F, np.nan), 1e3)
    with pytest.raises(LoopError):
        value_at(F[::-1], np.ones_like(F), 1e3)
    with pytest.raises(LoopError):
        value_at(F[:5], np.ones(4), 1e-1)
