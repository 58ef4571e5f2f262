"""Worst phase margin of a loop bench's record, and any other records at its crossing.

Each argument FILE:NAME names a wrdata record whose NAME is printed at the
first 0 dB crossing as NAME_unity.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fulcra.loop import LoopError, margins, value_at  # noqa: E402
from fulcra.ngspice import NgspiceError, figures, transient_fallback, wrdata  # noqa: E402


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        log = (folder / "run.log").read_text()
        if figures(log, required=["const.good_state"])["const.good_state"] != 1:
            raise LoopError("operating point is not the good state")
        if transient_fallback(log):
            raise LoopError("operating point came from ngspice's transient fallback, not Newton")
        record = wrdata(folder / "loop.txt")
        gain = record["loop_re"] + 1j * record["loop_im"]
        found = margins(record["frequency"], gain)
        extra = {}
        for argument in sys.argv[1:]:
            name, _, column = argument.partition(":")
            other = wrdata(folder / name)
            extra[column] = value_at(other["frequency"], other[column], found["unity_hz"])
    except (OSError, KeyError, NgspiceError, LoopError) as exc:
        print(f"loop_margin: {exc}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {found['phase_margin_deg']:.3f}")
    print(f"crossings = {found['crossings']}")
    print(f"unity_hz = {found['unity_hz']:.6g}")
    print(f"dc_gain_db = {found['dc_gain_db']:.3f}")
    print(f"dc_return = {found['dc_return']:.4g}")
    for column, value in extra.items():
        print(f"{column}_unity = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
