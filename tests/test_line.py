import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fulcra.settling import SettlingError, line_steps, supply_edges, window_mean

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "bench" / "line_recovery.py"
KICK = "v(xfix.xbench.xcore.xstartup.kick)"
UP, DOWN, END = 200e-6, 350e-6, 500e-6
BAND = 1e-3
SHIFT = 0.5e-3


def record(first, second, vref=1.2, step=0.05e-6):
    """Supply and first-order VREF of the line bench; each edge is (tau, amplitude)."""
    t = np.arange(round(END / step) + 1) * step
    supply = np.interp(t, [0, 10e-6, UP, UP + 1e-6, DOWN, DOWN + 1e-6], [0, 3.0, 3.0, 3.6, 3.6, 3.0])
    v = np.minimum(t / 10e-6, 1.0) * vref
    after_up = (t > UP) & (t <= DOWN)
    v = np.where(after_up, vref + SHIFT + first[1] * np.exp(-(t - UP) / first[0]), v)
    v = np.where(t > DOWN, vref + second[1] * np.exp(-(t - DOWN) / second[0]), v)
    return t, v, supply


def recovery(tau, amplitude):
    return tau * math.log(abs(amplitude) / BAND)


def write(folder, t, v, supply, kick=None):
    kick = np.zeros_like(t) if kick is None else kick
    table = np.column_stack([t, v, supply, kick])
    np.savetxt(folder / "line_vref.txt", table, fmt="%.10e",
               header=f"time v(vref) v(sup) {KICK}", comments="")


def post(folder):
    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    proc = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    found = {}
    for line in proc.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return proc.returncode, found, proc.stderr


def fails(folder, says):
    code, found, errors = post(folder)
    return code != 0 and not found and says in errors


def test_window_mean():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    assert window_mean(t, 2 * t, 0.5, 3.5) == pytest.approx(4.0)
    assert window_mean(t, np.ones(4), 0.0, 4.0) == pytest.approx(1.0)
    with pytest.raises(SettlingError, match="not inside"):
        window_mean(t, t, 3.0, 5.0)


def test_supply_edges():
    t, _, supply = record((5e-6, 0.02), (8e-6, -0.015))
    edges = supply_edges(t, supply, 3.0, 3.6)
    assert [t[i] for edge in edges for i in edge] == pytest.approx([UP, UP + 1e-6, DOWN, DOWN + 1e-6])
    with pytest.raises(SettlingError, match="never crosses"):
        supply_edges(t, np.minimum(supply, 3.0), 3.0, 3.6)
    with pytest.raises(SettlingError, match="does not run"):
        supply_edges(t, np.minimum(supply, 3.5), 3.0, 3.6)


def test_first_order_recovery():
    t, v, supply = record((5e-6, 0.02), (8e-6, -0.015))
    up, down = line_steps(t, v, supply, 3.0, 3.6, band=BAND)
    assert up["rising"] and not down["rising"]
    assert up["recovery"] == pytest.approx(recovery(5e-6, 0.02), rel=0.02)
    assert down["recovery"] == pytest.approx(recovery(8e-6, 0.015), rel=0.02)
    assert up["before"] == pytest.approx(1.2)
    assert up["final"] == pytest.approx(1.2 + SHIFT)
    assert up["excursion"] == pytest.approx(0.02 + SHIFT, rel=0.01)
    assert down["excursion"] == pytest.approx(0.015 + SHIFT, rel=0.01)


@pytest.mark.parametrize("first, second", [
    ((5e-6, 0.02), (8e-6, -0.015)),
    ((8e-6, 0.015), (5e-6, -0.02)),
])
def test_post_picks_the_longer_edge(tmp_path, first, second):
    write(tmp_path, *record(first, second))
    code, found, _ = post(tmp_path)
    assert code == 0
    assert found["line_recovery_us"] == pytest.approx(recovery(8e-6, 0.015) * 1e6, rel=0.02)
    assert found["line_excursion_mv"] == pytest.approx((0.02 + SHIFT) * 1e3, rel=0.01)
    assert found["vref_high_supply_v"] == pytest.approx(1.2 + SHIFT, abs=1e-6)
    assert found["vref_low_supply_v"] == pytest.approx(1.2, abs=1e-6)


def test_post_never_in_band(tmp_path):
    t, v, supply = record((5e-6, 0.02), (8e-6, -0.015))
    square = 2e-3 * np.sign(np.sin(2 * np.pi * (t - DOWN) / 10e-6 + 0.1))
    write(tmp_path, t, np.where(t > DOWN, 1.2 + square, v), supply)
    assert fails(tmp_path, "never settled")


def test_post_still_moving(tmp_path):
    t, v, supply = record((5e-6, 0.02), (8e-6, -0.015))
    drift = 0.5e-3 * (t - DOWN) / 20e-6
    write(tmp_path, t, np.where(t > DOWN, v + drift, v), supply)
    assert fails(tmp_path, "still moving")


def test_post_kick_held(tmp_path):
    t, v, supply = record((5e-6, 0.02), (8e-6, -0.015))
    write(tmp_path, t, v, supply, kick=np.where(t > 400e-6, 0.5, 0.0))
    assert fails(tmp_path, "not released")


def test_post_wrong_state(tmp_path):
    write(tmp_path, *record((5e-6, 0.02), (8e-6, -0.015), vref=1.02))
    assert fails(tmp_path, "outside [1.1, 1.3]")


def test_post_missing_or_garbled(tmp_path):
    assert fails(tmp_path, "cannot read")
    (tmp_path / "line_vref.txt").write_text((CASES / "line_garbled.txt").read_text())
    assert fails(tmp_path, "cannot read")
