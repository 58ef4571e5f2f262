from pathlib import Path

import pytest

from fulcra.bench import results, sample, slot_ends
from fulcra.ngspice import NgspiceError

CASES = Path(__file__).parent / "cases"
TAGS = ["s0", "s1"]


def log(name):
    return (CASES / name).read_text()


def test_slot_ends():
    assert slot_ends(3, start=100e-6, slot=20e-6) == pytest.approx([120e-6, 140e-6, 160e-6])


def test_sample_windows():
    lines = sample("s4", 200e-6)
    assert "meas tran vref_s4 avg v(vref) from=0.000198 to=0.0002" in lines
    assert "meas tran early_vref_s4 avg v(vref) from=0.000192 to=0.000194" in lines
    assert 'echo "kick_s4 = $&kick_s4"' in lines


def test_results_good():
    found = results(log("sweep_good.log"), TAGS)
    assert found["s0"] == pytest.approx((1.31958, 2.00512e-06))
    assert found["s1"] == pytest.approx((1.31200, 1.99870e-06))


@pytest.mark.parametrize("name, says", [
    ("sweep_half_on.log", "not the good state"),
    ("sweep_low_state.log", "not the good state"),
    ("sweep_moving.log", "still moving"),
    ("sweep_missing.log", "missing figures: iout_s1"),
    ("sweep_garbled.log", "unreadable value"),
])
def test_results_rejects(name, says):
    with pytest.raises(NgspiceError, match=says):
        results(log(name), TAGS)
