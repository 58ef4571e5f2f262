"""FULCRA datasheet: doc/datasheet.md and its figures, from a sign-off run and the datasheet benches."""

import argparse
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from .datasheet_benches import (CURVE_BENCHES, STARTUP_TEMPS, blocks, check_stamp, read_curves,
                                read_hold_sweep, read_line, read_ramps, read_startup, simulate, stamp)
from .datasheet_plots import (plot_hold_sweep, plot_line, plot_loop, plot_mismatch, plot_model, plot_psrr,
                              plot_ramps, plot_startup, plot_temperature)
from .datasheet_runs import (BENCHES, CORNERS, ROOT, DatasheetError, fixture_conditions, levels,
                             model_measured, pin_rows, ports, read_model, read_signoff, tree_commit)
from .datasheet_text import (hold_caption, hold_table, join, line_caption, number, provenance, ramp_table,
                             ramps_caption, write_document)
from .signoff_run import RunError, samples, worst

COMMAND = "python3 -m fulcra.datasheet"


def run_benches(sim: Path, commit: str, reuse: bool) -> tuple:
    """Curve runs, and start-up and hold-sweep runs at both temperatures, made now or read back from the
    same commit."""
    curves_out, startup_out = sim / "curves", sim / "startup"
    if reuse:
        check_stamp(sim, commit)
    else:
        (sim / "commit").unlink(missing_ok=True)
        simulate(CURVE_BENCHES, curves_out, [])
        temps = ["--at", "temp=" + ",".join(str(t) for t in STARTUP_TEMPS)]
        simulate(["startup", "hold_sweep"], startup_out, temps)
        stamp(sim, commit)
    return curves_out, startup_out


def mismatch_part(run: dict, folder: Path) -> tuple:
    limits = {r["name"]: r for r in run["rows"]}
    spread = samples(run["values"], "vref_spread")
    tc = samples(run["values"], "vref_tc_mismatch")
    worst_spread = worst([(f"sample {n}", v) for n, v in spread], limits["vref_spread"]["Limit"])
    worst_tc = worst([(f"sample {n}", v) for n, v in tc], limits["vref_tc_mismatch"]["Limit"])
    bounds = {name: float(re.search(r"[-+0-9.eE]+", limits[name]["Limit"]).group(0))
              for name in ("vref_spread", "vref_tc_mismatch")}
    return (plot_mismatch(spread, tc, bounds, folder), "VREF with mismatch",
            f"VREF spread over 3.0 to 3.6 V and -40 to 125 C (left) and box TC (right) of the {len(spread)}"
            f" mismatch samples at typ, after trim. The largest spread is {number(worst_spread[1])} mV at"
            f" {worst_spread[0]} and the largest TC is {number(worst_tc[1])} ppm/C at {worst_tc[0]}. Transistor"
            f" simulation, listed by the sign-off as on the {run['values'][0]['netlist']}. Sign-off rows"
            " `vref_spread` and `vref_tc_mismatch`.")


def model_part(run_folder: Path, folder: Path) -> tuple:
    curves = read_model(run_folder)
    errors = {c: np.max(np.abs(curves[c]["model_v"] - curves[c]["transistors_v"])) * 1e3 for c in CORNERS}
    return (plot_model(curves, folder),
            f"VREF of the Verilog-A model (dashed) and of the transistors (solid) at the trimmed R2 code,"
            f" from -40 to 125 C, at {join(CORNERS)}, each model fitted at its own corner. The largest"
            " difference is " + join([f"{errors[c]:.2f} mV ({c})" for c in CORNERS]) + "."
            " Model simulated in ngspice, transistors with brokaw_cell and brokaw_resistors from the"
            " extracted layout. Sign-off bench `model`.")


def build(run_folder: Path, doc: Path, sim: Path, reuse: bool):
    commit = tree_commit()
    run = read_signoff(run_folder)

    # benches
    curves_out, startup_out = run_benches(sim, commit, reuse)
    curves = read_curves(curves_out)
    startup = read_startup(startup_out)
    sweep = read_hold_sweep(startup_out)
    line = read_line(curves_out)
    ramps = read_ramps(curves_out)

    # figures
    folder = doc / "datasheet"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.png"):
        old.unlink()
    temperature_pngs = plot_temperature(curves, folder)
    made_from = provenance(blocks(curves_out))
    startup_from = provenance(blocks(startup_out))
    corners = join(CORNERS)
    span = max(curves[c]["trim"][k] for c in CORNERS for k in ("iout_low_span_pct", "iout_high_span_pct"))
    psrr_worst = min(curves[c]["psrr_figures"]["psrr_worst_db"] for c in CORNERS)
    margins = {c: curves[c]["loop_figures"] for c in CORNERS}
    settle = {key: r["figures"]["settle_us"] for key, r in startup.items()}
    slowest = max(settle, key=settle.get)
    peak = max(r["figures"]["vref_peak_v"] for r in startup.values())
    pngs = [
        (temperature_pngs[0], "VREF over temperature",
         f"VREF after trim at 27 C, from -40 to 125 C at each corner's supply, at {corners}, with the box TC"
         f" of each curve. {made_from}. Bench `temperature` of `{BENCHES}`."),
        mismatch_part(run, folder),
        (plot_psrr(curves, folder), "PSRR over frequency",
         f"Supply rejection from VDD to VREF at {corners}, mid-codes, with the 10 kHz point marked. The"
         f" least rejection at any frequency from 10 Hz to 10 MHz is {psrr_worst:.1f} dB. {made_from}."
         f" Bench `psrr` of `{BENCHES}`."),
        (plot_line(line, folder), "Line step", line_caption(line, made_from)),
        (plot_startup(startup, folder), "Start-up",
         f"VREF and the start-up kick during and after a 10 us supply ramp from 0 V, mid-codes, at {corners}"
         f" at -40 C (solid) and 125 C (dashed). VREF peaks at {peak:.2f} V during the ramp, and the slowest"
         f" case settles to 1% in {settle[slowest]:.1f} us ({slowest[0]}, {slowest[1]} C)."
         f" {startup_from}. Bench `startup` of `{BENCHES}`."),
        (plot_ramps(ramps, folder), "Power-up ramps",
         ramps_caption(made_from) + "\n\n" + "\n".join(ramp_table(ramps))),
        (plot_hold_sweep(sweep, folder), "Power-up hold",
         hold_caption(sweep, startup_from) + "\n\n" + "\n".join(hold_table(sweep))),
        (temperature_pngs[1], "IOUT over temperature",
         f"IOUT in both ranges after trim at 27 C, from -40 to 125 C, at {corners}. Over temperature IOUT"
         f" moves by up to {span:.1f}% of its nominal value. {made_from}. Bench `temperature` of `{BENCHES}`."),
        (plot_loop(curves, folder), "Brokaw loop gain",
         "Loop gain and phase of the Brokaw loop, broken with Tian's probe at the VREF/VSNS pair, mid-codes,"
         f" at {corners}. The phase margin is " + join([
             f"{margins[c]['phase_margin_deg']:.1f} deg at {margins[c]['unity_hz'] / 1e3:.0f} kHz ({c})"
             for c in CORNERS]) + ". The phase is unwrapped from 0.01 Hz, and the return ratio there is "
         + join([f"{'positive' if curves[c]['loop']['loop_re'][0] > 0 else 'negative'} at {c}" for c in CORNERS])
         + f". {made_from}. Bench `loop` of `{BENCHES}`."),
    ]
    model = model_part(run_folder, folder) if model_measured(run["rows"]) else None

    # document
    # Checked again, because the tree can change while the benches run.
    if tree_commit() != commit:
        raise DatasheetError(f"HEAD moved from {commit} while the benches ran")
    write_document(doc / "datasheet.md", {
        "model": model, "yield": (doc / "yield.md").is_file(),
        "run": run, "trims": {c: curves[c]["trim"] for c in CORNERS}, "figures": pngs,
        "command": COMMAND, "date": datetime.now(timezone.utc), "commit": commit,
        "pins": pin_rows(ports(ROOT / "spice" / "fulcra.sp")),
        "fixture": fixture_conditions(ROOT / "bench" / "fixture.sp"), "levels": levels(ROOT / BENCHES),
        "drawn": blocks(curves_out),
    })


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--run", default="build/signoff/fulcra", help="folder of a finished sign-off run")
    parser.add_argument("--doc", default="doc", help="folder for datasheet.md and its figures")
    parser.add_argument("--sim", default="build/datasheet", help="folder for the datasheet benches")
    parser.add_argument("--reuse", action="store_true", help="read the benches' last runs, run nothing")
    args = parser.parse_args(argv)
    try:
        build(Path(args.run), ROOT / args.doc, ROOT / args.sim, args.reuse)
    except (RunError, DatasheetError, OSError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {Path(args.doc) / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
