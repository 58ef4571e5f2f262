from pathlib import Path

import pytest

from fulcra.dc_sweep import control, read, restart_faults, start_faults
from fulcra.ngspice import NgspiceError

CASES = Path(__file__).parent / "cases"
COLUMNS = ["v(vref)", "v(xfix.xbench.xcore.xstartup.kick)", "i(v.xfix.xbench.vmeter)"]
WINDOW = (1.1, 1.3)


def test_control_lines_start_at_the_held_point():
    assert control("hot", 27, 125, COLUMNS) == [
        "dc temp 26 125 1",
        "wrdata hot.txt v(vref) v(xfix.xbench.xcore.xstartup.kick) i(v.xfix.xbench.vmeter)",
    ]
    assert control("cold", 27, -40, COLUMNS)[0] == "dc temp 28 -40 -1"


@pytest.mark.parametrize("name, stop, at, expected", [
    ("dc_up_good.txt", 31, 30, (1.2014915, 1.99885e-06)),
    ("dc_down_good.txt", 23, 24, (1.2013989, 1.99927e-06)),
    ("dc_up_held_off.txt", 31, 30, (1.2014915, 1.99885e-06)),
])
def test_read_good(name, stop, at, expected):
    values, faults = read(CASES / name, 27, stop, COLUMNS, WINDOW)
    assert faults == []
    assert sorted(values) == sorted(float(t) for t in range(min(27, stop), max(27, stop) + 1))
    assert values[27] == pytest.approx((1.2014434, 1.99906e-06), rel=1e-9)
    assert values[at] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("name, stop, says", [
    ("dc_up_jump.txt", 31, ["28 to 30 C: VREF steps by +0.016 then +0.415 mV",
                            "29 to 31 C: VREF steps by +0.415 then +0.015 mV"]),
    ("dc_down_jump.txt", 23, ["27 to 25 C: VREF steps by -0.414 then -0.015 mV"]),
    ("dc_down_kick.txt", 23, ["25 C: kick at 0.180 V, not released"]),
    ("dc_up_low.txt", 31, ["31 C: VREF 0.4700 V outside 1.1 to 1.3 V", "31 C: IOUT -1e-09 A, not flowing",
                           "29 to 31 C: VREF steps by +0.015 then -731.491 mV"]),
])
def test_read_finds_points_off_the_state(name, stop, says):
    values, faults = read(CASES / name, 27, stop, COLUMNS, WINDOW)
    assert faults == says
    assert len(values) == 5


@pytest.mark.parametrize("name, stop, says", [
    ("dc_up_short.txt", 31, "4 points from 26 to 29 C, not 26 to 31 C"),
    ("dc_up_good.txt", 23, "not 28 to 23 C"),
    ("dc_up_garbled.txt", 31, "malformed"),
    ("dc_up_no_kick.txt", 31, r"no column v\(xfix.xbench.xcore.xstartup.kick\)"),
    ("dc_missing.txt", 31, "cannot read"),
])
def test_read_rejects(name, stop, says):
    with pytest.raises(NgspiceError, match=says):
        read(CASES / name, 27, stop, COLUMNS, WINDOW)


def test_start_faults():
    values = {27.0: (1.2014434, 1.99906e-06)}
    assert start_faults(values, 27, (1.2014400, 1.99910e-06)) == []
    for powered in [(1.2019434, 1.99906e-06), (1.2009434, 1.99906e-06),
                    (1.2014434, 2.01906e-06), (1.2014434, 1.97906e-06)]:
        assert len(start_faults(values, 27, powered)) == 1


def test_restart_faults():
    note = "Note: Starting dynamic gmin stepping\n"
    assert restart_faults("", 2) == []
    assert restart_faults(note * 2, 2) == []
    assert restart_faults(note * 3, 2) == ["3 operating points by gmin stepping in 2 sweeps"]
