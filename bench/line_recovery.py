"""VREF's recovery and excursion after the line bench's supply steps."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fulcra.ngspice import NgspiceError, wrdata  # noqa: E402
from fulcra.settling import SettlingError, check_reference, line_steps  # noqa: E402

SUPPLY_LOW, SUPPLY_HIGH = 3.0, 3.6
GOOD_LOW, GOOD_HIGH = 1.1, 1.3
KICK_RELEASED_V = 0.01
BAND_V = 1e-3
WINDOW_S = 10e-6
KICK = "v(xfix.xbench.xcore.xstartup.kick)"


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        record = wrdata(folder / "line_vref.txt")
        time, vref, kick = record["time"], record["v(vref)"], record[KICK]
        steps = line_steps(time, vref, record["v(sup)"], SUPPLY_LOW, SUPPLY_HIGH,
                           band=BAND_V, window=WINDOW_S)
        levels = {("high" if s["rising"] else "low"): s["final"] for s in steps}
        if len(steps) != 2 or set(levels) != {"low", "high"}:
            raise SettlingError(f"expected one step up and one down, found {len(steps)} edges")
        check_reference(steps[0]["before"], GOOD_LOW, GOOD_HIGH)

        # kick before the first edge and at the end of every hold
        windows = [(steps[0]["start"] - WINDOW_S, steps[0]["start"])]
        windows += [(s["stop"] - WINDOW_S, s["stop"]) for s in steps]
        for start, stop in windows:
            highest = np.max(kick[(time >= start) & (time <= stop)])
            if highest > KICK_RELEASED_V:
                raise SettlingError(f"kick at {highest:.3f} V from {start * 1e6:.0f} to {stop * 1e6:.0f} us,"
                                    " not released")
    except (OSError, KeyError, ValueError, NgspiceError) as exc:
        print(f"line_recovery: {exc}", file=sys.stderr)
        return 1
    print(f"line_recovery_us = {max(s['recovery'] for s in steps) * 1e6:.3f}")
    print(f"line_excursion_mv = {max(s['excursion'] for s in steps) * 1e3:.3f}")
    print(f"vref_high_supply_v = {levels['high']:.6f}")
    print(f"vref_low_supply_v = {levels['low']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
