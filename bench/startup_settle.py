"""Settling time of the start-up run against the good operating point."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fulcra.ngspice import NgspiceError, figures, wrdata  # noqa: E402
from fulcra.settling import SettlingError, check_reference, settle_time  # noqa: E402

GOOD_LOW, GOOD_HIGH = 1.1, 1.3
KICK_RELEASED_V = 0.01


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        log = (folder / "run.log").read_text()
        found = figures(log, required=["vref_good_v", "kick_good_v"])
        reference = found["vref_good_v"]
        check_reference(reference, GOOD_LOW, GOOD_HIGH)
        if found["kick_good_v"] > KICK_RELEASED_V:
            raise SettlingError(f"reference point has the kick at {found['kick_good_v']:.3f} V, not released")
        record = wrdata(folder / "startup_vref.txt")
        seconds = settle_time(record["time"], record["v(vref)"], reference, tolerance=0.01, start=0.0)
    except (OSError, NgspiceError, SettlingError) as exc:
        print(f"startup_settle: {exc}", file=sys.stderr)
        return 1
    print(f"vref_reference_v = {reference:.6f}")
    print(f"settle_us = {seconds * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
