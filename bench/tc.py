"""VREF over temperature and supply after trim at 27 C, for one corner or sample.

All runs use the same netlist, so one mismatch sample: the R2 trim sweep at
27 C, a power-up at 27 C with the trimmed code that steps the supply 3.3, 3.0
and 3.6 V, and at each level DC sweeps from 27 C up to 125 C and down to
-40 C that start from the state at the end of that level's hold. Every point
of a sweep must be the good state and its first point must repeat the
power-up's, and the 27 C value at the corner's supply must repeat the trim
sweep's, which shows that the runs saw the same sample.

The run fails if the trimmed 27 C VREF is more than 5 mV from 1.200 V: a
sample that the R2 range cannot reach must not pass on its spread alone.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fulcra.bench import (GOOD_VREF, VREF_TARGET, environment, power_up, search_r2,  # noqa: E402
                          temperature_sweeps)
from fulcra.ngspice import NgspiceError  # noqa: E402
from fulcra.tc import box_tc_ppm, spread_mv  # noqa: E402

TRIM_LIMIT_MV = 5.0
REPEAT_MV = 0.3
TEMPS = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]
# supply steps: end of each hold and its level
HOLDS = [(100e-6, 3.3), (140e-6, 3.0), (180e-6, 3.6)]
SUPPLY = "PWL(0 0 50u 3.3 100u 3.3 105u 3.0 140u 3.0 145u 3.6 180u 3.6)"


def main() -> int:
    try:
        env = environment()
        code, swept = search_r2(env)
        tags = [f"v{n}" for n in range(len(HOLDS))]
        powered, starts = power_up(env, "power_up", f"r2code={code} r4code=8 range=0 edge=1", SUPPLY,
                                   [(tag, end) for tag, (end, _) in zip(tags, HOLDS)])

        vref, faults = {}, []
        for tag, (_, level) in zip(tags, HOLDS):
            found, bad = temperature_sweeps(env, f"dc_{level:g}", level, f"r2code={code} r4code=8 range=0 edge=0",
                                            powered[tag], starts[tag], GOOD_VREF)
            faults += bad
            vref.update({(t, level): found[t][0] for t in TEMPS})
        if faults:
            raise NgspiceError(f"{len(faults)} sweep points off the good state, first {faults[0]}")

        corner_vdd = min((v for _, v in HOLDS), key=lambda v: abs(v - env["vdd"]))
        if abs(corner_vdd - env["vdd"]) > 1e-6:
            raise NgspiceError(f"corner supply {env['vdd']} V is not one of the stepped levels")
        trimmed = vref[(27, corner_vdd)]
        if abs(trimmed - swept[code]) * 1e3 > REPEAT_MV:
            raise NgspiceError(f"27 C VREF {trimmed:.5f} V does not repeat the sweep's {swept[code]:.5f} V")
        at_corner = [vref[(t, corner_vdd)] for t in TEMPS]
        tc = box_tc_ppm(TEMPS, at_corner, VREF_TARGET)
        spread = spread_mv(list(vref.values()), trimmed)
        line = max(abs(vref[(t, 3.6)] - vref[(t, 3.0)]) for t in TEMPS) * 1e3
    except (NgspiceError, ValueError) as exc:
        print(f"tc: {exc}", file=sys.stderr)
        return 1
    error = abs(trimmed - VREF_TARGET) * 1e3
    print(f"r2_code = {code}")
    print(f"vref_mid_v = {swept[16]:.6f}")
    print(f"vref_trimmed_v = {trimmed:.6f}")
    print(f"trim_error_mv = {error:.4f}")
    print(f"tc_ppm = {tc:.4f}")
    print(f"spread_mv = {spread:.4f}")
    print(f"line_mv = {line:.4f}")
    if error > TRIM_LIMIT_MV:
        print(f"tc: trimmed VREF {trimmed:.5f} V at code {code} is {error:.1f} mV from 1.200 V,"
              " beyond the R2 range", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
