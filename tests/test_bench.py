from pathlib import Path

import pytest

from fulcra.bench import hold_lines, results, sample, slot_ends, state_lines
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


def test_state_lines():
    assert state_lines("v1", 140e-6) == [
        "let cut-tstart = 0.000138",
        "let cut-tstop = 0.00014",
        "cutout",
        "wrdata state_v1.txt all",
        "setplot $power_up",
    ]


def test_hold_lines_from_the_last_row():
    assert hold_lines(CASES / "state_small.txt") == [
        "Vhold hold 0 0",
        "Bhold1 vref 0 I = 0.1*(v(vref) - 1.2014434)*((temper - 27 - 0.5*v(hold))*v(hold) > 0)",
        "Bhold2 xfix.xbench.xcore.vbg 0 I = 0.1*(v(xfix.xbench.xcore.vbg) - 1.0445331)"
        "*((temper - 27 - 0.5*v(hold))*v(hold) > 0)",
        "Bhold3 xfix.xbench.xcore.xcell.y 0 I = 0.1*(v(xfix.xbench.xcore.xcell.y) - 2.8289012)"
        "*((temper - 27 - 0.5*v(hold))*v(hold) > 0)",
        "Bhold4 xfix.xbench.xcore.xcell.x48.s1 0 I = 0.1*(v(xfix.xbench.xcore.xcell.x48.s1) - 5.4268e-10)"
        "*((temper - 27 - 0.5*v(hold))*v(hold) > 0)",
    ]


@pytest.mark.parametrize("name, says", [
    ("state_no_core.txt", "no net of the core"),
    ("dc_up_garbled.txt", "malformed"),
    ("state_missing.txt", "cannot read"),
])
def test_hold_lines_rejects(name, says):
    with pytest.raises(NgspiceError, match=says):
        hold_lines(CASES / name)
