"""High-to-low IOUT ratio from -40 to 125 C at the corner's supply, for one corner or sample.

A power-up at 27 C with RNG low and then high gives the state of each range,
and for each range DC sweeps from 27 C up to 125 C and down to -40 C start
from it. Every point of a sweep must be the good state, with VREF within the
project's good window and the kick released, and the ratio is printed only if
all are. The sweeps run untrimmed (R2 code 16), where a mismatch sample's VREF
may sit near 1.1 V.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fulcra.bench import GOOD_VREF, POWER_UP, environment, power_up, temperature_sweeps  # noqa: E402
from fulcra.ngspice import NgspiceError  # noqa: E402
from fulcra.ratio import worst_error_pct  # noqa: E402

TEMPS = list(range(-40, 126, 15))
# RNG low until 140 us, then high (the fixture's sweep, two states)
POWERED = "r2code=16 r4code=8 range=0 edge=1 sweep=2 slot=40u start=100u"
HOLDS = [("low", 140e-6), ("high", 180e-6)]


def main() -> int:
    try:
        env = environment()
        powered, starts = power_up(env, "power_up", POWERED, POWER_UP, HOLDS, max_step="0.2u")

        iout, faults = {}, []
        for level, (tag, _) in enumerate(HOLDS):
            found, bad = temperature_sweeps(env, f"dc_{tag}", env["vdd"], f"r2code=16 r4code=8 range={level} edge=0",
                                            powered[tag], starts[tag], GOOD_VREF)
            iout[tag] = {t: found[t][1] for t in TEMPS}
            faults += bad
        print(f"bad_states = {len(faults)}")
        if faults:
            raise NgspiceError(f"{len(faults)} sweep points off the good state, first {faults[0]}")
        error = worst_error_pct(iout["low"], iout["high"], TEMPS)
    except (NgspiceError, ValueError) as exc:
        print(f"ratio: {exc}", file=sys.stderr)
        return 1
    print(f"ratio_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
