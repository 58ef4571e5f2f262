"""Trim search at 27 C: R2 code for VREF, then R4 code for IOUT in both ranges.

Each search is one transient: power-up, then every code of the trim in turn
(the fixture's sweep), at the corner's process and supply.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fulcra.bench import VREF_TARGET, environment, search_r2, sweep  # noqa: E402
from fulcra.ngspice import NgspiceError  # noqa: E402
from fulcra.trim import minimax_code, reach  # noqa: E402

IOUT_LOW = 2e-6
IOUT_HIGH = 10e-6


def search_r4(env, r2_code: int) -> dict:
    # state = 2 * R4 code + RNG
    # The RNG edges stop the run with "timestep too small" unless the step
    # stays under 50 ns.
    states = sweep(env, "r4", f"r2code={r2_code} r4code=0 range=0 sweep=2", max_step="50n")
    iout = {code: (states[2 * code][1], states[2 * code + 1][1]) for code in range(16)}
    errors = {code: (low / IOUT_LOW - 1, high / IOUT_HIGH - 1) for code, (low, high) in iout.items()}
    code = minimax_code(errors)
    above, below = reach({c: low for c, (low, _) in iout.items()}, IOUT_LOW)
    return {"code": code, "low": iout[code][0], "high": iout[code][1], "vref": states[2 * code][0],
            "above": above, "below": below}


def main() -> int:
    try:
        env = environment()
        r2_code, vref = search_r2(env)
        r4 = search_r4(env, r2_code)
    except (NgspiceError, ValueError) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        return 1
    print(f"r2_code = {r2_code}")
    print(f"r4_code = {r4['code']}")
    print(f"vref_mid_v = {vref[16]:.6f}")
    print(f"vref_v = {vref[r2_code]:.6f}")
    print(f"vref_error_mv = {abs(vref[r2_code] - VREF_TARGET) * 1e3:.4f}")
    print(f"trim_step_mv = {(vref[0] - vref[31]) / 31 * 1e3:.4f}")
    above, below = reach(vref, VREF_TARGET)
    print(f"vref_reach_above_mv = {above * 1e3:.3f}")
    print(f"vref_reach_below_mv = {below * 1e3:.3f}")
    print(f"iout_reach_above_pct = {r4['above'] / IOUT_LOW * 100:.3f}")
    print(f"iout_reach_below_pct = {r4['below'] / IOUT_LOW * 100:.3f}")
    print(f"iout_low_ua = {r4['low'] * 1e6:.5f}")
    print(f"iout_high_ua = {r4['high'] * 1e6:.5f}")
    print(f"iout_low_error_pct = {abs(r4['low'] / IOUT_LOW - 1) * 100:.4f}")
    print(f"iout_high_error_pct = {abs(r4['high'] / IOUT_HIGH - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
