"""Equilibria of the operating-point map, with the kick at each."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fulcra.ngspice import NgspiceError, wrdata  # noqa: E402
from fulcra.opmap import MapError, states  # noqa: E402


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        record = wrdata(folder / "opmap.txt")
        found = states(record["v(vsns)"], record["v(vref)"], record["v(xfix.xcore.xstartup.kick)"])
        if math.isnan(found["kick_at_crossing_v"]):
            raise MapError("VREF never meets the loop input")
    except (OSError, KeyError, NgspiceError, MapError) as exc:
        print(f"opmap_states: {exc}", file=sys.stderr)
        return 1
    print(f"released_states = {max(found['released_rising'], found['released_falling'])}")
    print(f"released_states_least = {min(found['released_rising'], found['released_falling'])}")
    print(f"crossings_rising = {found['crossings_rising']}")
    print(f"crossings_falling = {found['crossings_falling']}")
    print(f"kick_at_crossing_v = {found['kick_at_crossing_v']:.4g}")
    print(f"kick_low_v = {found['kick_low_v']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
