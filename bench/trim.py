"""Trim search at 27 C: R2 code for VREF, then R4 code for IOUT in both ranges."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fulcra.bench import environment, point, simulate  # noqa: E402
from fulcra.ngspice import NgspiceError  # noqa: E402
from fulcra.trim import minimax_code, nearest_code  # noqa: E402

VREF_TARGET = 1.200
IOUT_LOW = 2e-6
IOUT_HIGH = 10e-6


def search_r2(env) -> tuple:
    control = ["option temp=27"]
    for code in range(32):
        control += point(f"r2_{code}", [f"alterparam r2code={code}"])
    found = simulate(env, "r2", "FULCRA R2 trim sweep", control, [f"r2_{c}" for c in range(32)])
    vref = {code: found[f"r2_{code}"][0] for code in range(32)}
    code = nearest_code(vref, VREF_TARGET)
    return code, vref[code]


def search_r4(env, r2_code: int) -> dict:
    control = ["option temp=27", f"alterparam r2code={r2_code}"]
    tags = []
    for code in range(16):
        for band in (0, 1):
            tags.append(f"r4_{code}_{band}")
            control += point(tags[-1], [f"alterparam r4code={code}", f"alterparam range={band}"])
    found = simulate(env, "r4", "FULCRA R4 trim sweep", control, tags)
    iout = {code: (found[f"r4_{code}_0"][1], found[f"r4_{code}_1"][1]) for code in range(16)}
    errors = {code: (low / IOUT_LOW - 1, high / IOUT_HIGH - 1) for code, (low, high) in iout.items()}
    code = minimax_code(errors)
    return {"code": code, "low": iout[code][0], "high": iout[code][1]}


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
    print(f"vref_v = {vref:.6f}")
    print(f"vref_error_mv = {abs(vref - VREF_TARGET) * 1e3:.4f}")
    print(f"iout_low_ua = {r4['low'] * 1e6:.5f}")
    print(f"iout_high_ua = {r4['high'] * 1e6:.5f}")
    print(f"iout_low_error_pct = {abs(r4['low'] / IOUT_LOW - 1) * 100:.4f}")
    print(f"iout_high_error_pct = {abs(r4['high'] / IOUT_HIGH - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
