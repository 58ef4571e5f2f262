"""DC temperature sweeps from the powered state: their control lines and the check of every point.

Each sweep begins one step before its start, at a point where the deck holds
the powered state; read drops that point.
"""

import numpy as np

from .ngspice import NgspiceError, wrdata

STEP_C = 1.0
SCALE = "temp-sweep"
KICK_RELEASED_V = 0.01   # the kick rests near 0 V in the good state; a half-on
                         # start-up at 0.18 V marks the low state found at -40 C
# A point that lands on another state changes VREF's step by 0.13 mV or
# more, while along the good state the step changes by under 1 uV per degree.
# Untrimmed samples step by up to 0.15 mV per degree, so the step's change is
# checked, not the step.
JUMP_V = 0.02e-3
REPEAT_V = 0.3e-3
REPEAT_REL = 2e-3


def control(tag: str, start: float, stop: float, columns: list) -> list:
    """Control lines for one sweep from the held point before start to stop, written to {tag}.txt."""
    step = STEP_C if stop >= start else -STEP_C
    return [f"dc temp {start - step:g} {stop:g} {step:g}", f"wrdata {tag}.txt {' '.join(columns)}"]


def grid(start: float, stop: float) -> np.ndarray:
    count = int(round(abs(stop - start) / STEP_C)) + 1
    return start + np.sign(stop - start) * STEP_C * np.arange(count)


def read(path, start: float, stop: float, columns: list, window: tuple) -> tuple:
    """VREF and IOUT by temperature, and a line for each point off the good state.

    columns names the VREF, kick and IOUT vectors in that order. A file that
    does not hold every point of the sweep is an error.
    """
    data = wrdata(path)
    missing = [name for name in [SCALE, *columns] if name not in data]
    if missing:
        raise NgspiceError(f"{path}: no column {', '.join(missing)}")

    step = STEP_C if stop >= start else -STEP_C
    temps = data[SCALE]
    expected = grid(start - step, stop)
    if temps.size != expected.size or np.max(np.abs(temps - expected)) > 1e-6:
        raise NgspiceError(f"{path}: {temps.size} points from {temps[0]:g} to {temps[-1]:g} C,"
                           f" not {start - step:g} to {stop:g} C every {STEP_C:g} C")

    temps = temps[1:]
    vref, kick, iout = (data[name][1:] for name in columns)
    faults = []
    for n, temp in enumerate(temps):
        if not window[0] <= vref[n] <= window[1]:
            faults.append(f"{temp:g} C: VREF {vref[n]:.4f} V outside {window[0]:g} to {window[1]:g} V")
        if kick[n] > KICK_RELEASED_V:
            faults.append(f"{temp:g} C: kick at {kick[n]:.3f} V, not released")
        if iout[n] <= 0:
            faults.append(f"{temp:g} C: IOUT {iout[n]:.3g} A, not flowing")
    steps = np.diff(vref)
    for n in np.flatnonzero(np.abs(np.diff(steps)) > JUMP_V):
        faults.append(f"{temps[n]:g} to {temps[n + 2]:g} C: VREF steps by {steps[n] * 1e3:+.3f}"
                      f" then {steps[n + 1] * 1e3:+.3f} mV")

    values = {round(float(t), 6): (float(v), float(i)) for t, v, i in zip(temps, vref, iout)}
    return values, faults


def start_faults(values: dict, start: float, powered: tuple) -> list:
    """A line if the sweep's first point does not repeat the power-up's (VREF, IOUT)."""
    vref, iout = values[round(float(start), 6)]
    if abs(vref - powered[0]) <= REPEAT_V and abs(iout - powered[1]) <= REPEAT_REL * abs(powered[1]):
        return []
    return [f"{start:g} C: VREF {vref:.5f} V and IOUT {iout:.4g} A,"
            f" against {powered[0]:.5f} V and {powered[1]:.4g} A at the end of the power-up"]


def restart_faults(log: str, sweeps: int) -> list:
    """A line if ngspice restarted the operating point anywhere but at the first point of each sweep.

    A point that Newton cannot reach from the one before is solved afresh by
    gmin stepping, which may land on another state.
    """
    starts = log.count("Starting dynamic gmin stepping")
    if starts <= sweeps:
        return []
    return [f"{starts} operating points by gmin stepping in {sweeps} sweeps"]
