"""VREF and IOUT in both ranges over temperature after trim at 27 C, for the datasheet."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from fulcra.bench import VREF_TARGET, deck, environment, results, sample, search_r2  # noqa: E402
from fulcra.ngspice import NgspiceError, run  # noqa: E402
from fulcra.tc import box_tc_ppm  # noqa: E402
from trim import search_r4  # noqa: E402

TEMPS = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]
HOLD = 100e-6
COLUMNS = ["temp", "vref_low", "iout_low", "vref_high", "iout_high"]


def temperatures(env, r2_code: int, r4_code: int, rng: int) -> dict:
    """VREF and IOUT by temperature at the trimmed codes, one power-up each."""
    control, tags = [], {}
    for i, temp in enumerate(TEMPS):
        control += [f"option temp={temp} rshunt=1e12 abstol=1e-13 trtol=1", f"tran 0.5u {HOLD:.9g} uic"]
        tags[f"t{i}"] = temp
        control += sample(f"t{i}", HOLD)
    name = f"range{rng}"
    text = deck(env, f"FULCRA over temperature, RNG {rng}", "PWL(0 0 50u {vdd})",
                f"r2code={r2_code} r4code={r4_code} range={rng} edge=1", control)
    log = run(text, env["folder"] / name, name=name)
    found = results(log, list(tags))
    return {tags[tag]: found[tag] for tag in tags}


def main() -> int:
    try:
        env = environment()
        r2_code, swept = search_r2(env)
        r4 = search_r4(env, r2_code)
        low = temperatures(env, r2_code, r4["code"], 0)
        high = temperatures(env, r2_code, r4["code"], 1)
        vref = [low[t][0] for t in TEMPS]
        tc = box_tc_ppm(TEMPS, vref, VREF_TARGET)
    except (NgspiceError, ValueError) as exc:
        print(f"temperature: {exc}", file=sys.stderr)
        return 1

    # same layout as ngspice's wrdata, so one reader serves both
    table = np.array([[t, *low[t], *high[t]] for t in TEMPS])
    np.savetxt(env["folder"] / "temperature.txt", table, fmt="%.9e",
               header=" ".join(COLUMNS), comments="")

    iout_low = np.array([low[t][1] for t in TEMPS])
    iout_high = np.array([high[t][1] for t in TEMPS])
    print(f"r2_code = {r2_code}")
    print(f"r4_code = {r4['code']}")
    print(f"r2_step_mv = {(swept[0] - swept[31]) / 31 * 1e3:.4f}")
    print(f"r4_step_pct = {(r4['above'] + r4['below']) / 15 / 2e-6 * 100:.4f}")
    print(f"vref_27_v = {low[27][0]:.6f}")
    print(f"tc_ppm = {tc:.4f}")
    print(f"iout_low_27_ua = {low[27][1] * 1e6:.5f}")
    print(f"iout_high_27_ua = {high[27][1] * 1e6:.5f}")
    print(f"iout_low_span_pct = {(iout_low.max() - iout_low.min()) / 2e-6 * 100:.4f}")
    print(f"iout_high_span_pct = {(iout_high.max() - iout_high.min()) / 10e-6 * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
