"""Settling time of the start-up run against its own settled end state."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fulcra.ngspice import NgspiceError, figures, wrdata  # noqa: E402
from fulcra.settling import SettlingError, check_reference, settle_time  # noqa: E402

GOOD_LOW, GOOD_HIGH = 1.1, 1.3
KICK_RELEASED_V = 0.01
STILL_V = 0.5e-3


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        log = (folder / "run.log").read_text()
        found = figures(log, required=["vref_end_v", "vref_early_v", "kick_end_v", "vref_peak_v"])
        reference = found["vref_end_v"]
        check_reference(reference, GOOD_LOW, GOOD_HIGH)
        if found["kick_end_v"] > KICK_RELEASED_V:
            raise SettlingError(f"end state has the kick at {found['kick_end_v']:.3f} V, not released")
        if abs(found["vref_early_v"] - reference) > STILL_V:
            raise SettlingError("VREF still moving over the last 100 us")
        record = wrdata(folder / "startup_vref.txt")
        seconds = settle_time(record["time"], record["v(vref)"], reference, tolerance=0.01, start=0.0)
    except (OSError, KeyError, NgspiceError, SettlingError) as exc:
        print(f"startup_settle: {exc}", file=sys.stderr)
        return 1
    print(f"vref_reference_v = {reference:.6f}")
    print(f"settle_us = {seconds * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
