"""Verilog-A model against the transistors at one corner.

Block benches (npn13G2 units, the mirror's gate current, brokaw_resistors at
seven R2 codes and v_to_i at every R4 code) give the parameters; the model is compiled and run at the
trimmed R2 code of the transistors, and the largest VREF difference over -40 to
125 C is the figure. The fitted model card and curves stay in the run folder.
"""
import csv
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fulcra import model  # noqa: E402
from fulcra.bench import environment, search_r2, temperatures  # noqa: E402
from fulcra.ngspice import NgspiceError, figures, run  # noqa: E402

TEMPS = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]
HOLD = 100e-6
EQUATIONS_UV = 20.0   # Verilog-A against the same equations in Python


def blocks(env: dict, vdd: float) -> dict:
    folder = env["folder"]
    run(model.device_deck(env["header"], vdd), folder / "devices", name="devices")
    run(model.resistor_deck(env["header"], env["netlist"]), folder / "resistors", name="resistors")
    run(model.r4_deck(env["header"], env["netlist"], vdd), folder / "r4", name="r4")
    return model.fit(model.device_table(folder / "devices"),
                     model.resistor_table(folder / "resistors"),
                     model.r4_table(folder / "r4"))


def simulate_model(env: dict, params: dict, code: int, vdd: float, vdd_logic: float) -> np.ndarray:
    osdi = model.compile_model(env["folder"] / "openvaf")
    text = model.model_deck(env["header"], params, code, vdd, vdd_logic, TEMPS)
    log = run(text, env["folder"] / "model", name="model", extra_osdi=[osdi])
    values = figures(log, required=[f"model_vref_t{i}" for i in range(len(TEMPS))])
    return np.array([values[f"model_vref_t{i}"] for i in range(len(TEMPS))])


def main() -> int:
    try:
        env = environment()
        vdd = env["vdd"]
        if not os.environ.get("SIGNOFF_VDD_LOGIC"):
            raise NgspiceError("sign-off setting missing: SIGNOFF_VDD_LOGIC")
        vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])

        params = blocks(env, vdd)
        code, _ = search_r2(env)
        found = temperatures(env, code, TEMPS, [(HOLD, vdd)], f"PWL(0 0 50u {vdd})")
        transistors = np.array([found[(t, vdd)] for t in TEMPS])
        simulated = simulate_model(env, params, code, vdd, vdd_logic)

        equations = model.vref(params, code, np.array(TEMPS, dtype=float))
        drift_uv = float(np.max(np.abs(simulated - equations))) * 1e6
        if drift_uv > EQUATIONS_UV:
            raise NgspiceError(f"Verilog-A and the Python equations differ by {drift_uv:.1f} uV")
        error, worst = model.largest_difference(TEMPS, simulated, TEMPS, transistors)
    except (NgspiceError, ValueError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1

    folder = env["folder"]
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    (folder / "fulcra_model.lib").write_text(model.model_card(params) + "\n")
    with open(folder / "curves.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["temp_c", "model_v", "transistors_v"])
        for row in zip(TEMPS, simulated, transistors):
            writer.writerow([row[0], f"{row[1]:.7f}", f"{row[2]:.7f}"])

    print(f"r2_code = {code}")
    print(f"vref_error_mv = {error * 1e3:.4f}")
    print(f"worst_temp_c = {worst:g}")
    print(f"equations_uv = {drift_uv:.2f}")
    for name in ("nf", "tnf", "ea", "xis", "beta1", "runit", "ron", "mirror_gate"):
        print(f"fit_{name} = {params[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
