"""FULCRA datasheet: doc/datasheet.md and its figures, from a sign-off run and the datasheet benches."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from .ngspice import NgspiceError, figures, wrdata
from .signoff_run import (RunError, changed_inputs, commit, name_rows, read_report, read_table,
                          read_values, run_time, samples, typical, worst)

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/fulcra.toml"
BENCHES = "bench/datasheet.toml"
CORNERS = ["typ", "ss_cold", "ff_hot"]
STARTUP_TEMPS = [-40, 125]
COLOURS = {"typ": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 3.2)
DPI = 80


class DatasheetError(RuntimeError):
    pass


# Pin descriptions, by port name or bus prefix
PINS = {
    "vdd": ("supply", "3.0 to 3.6 V supply"),
    "vss": ("ground", "ground and substrate"),
    "vref": ("output", "1.200 V reference after trim"),
    "iout": ("output", "sourced bias current, 2 uA with RNG low and 10 uA with RNG high, after trim"),
    "rng": ("input", "IOUT range, 1.2 V logic"),
    "r2_trim": ("input", "VREF trim code (R2), bit 0 first, 1.2 V logic"),
    "r4_trim": ("input", "IOUT trim code (R4), bit 0 first, 1.2 V logic"),
}


def ports(netlist, cell: str = "fulcra") -> list:
    """Ports of one subcircuit of a SPICE file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
    raise DatasheetError(f"no subcircuit {cell} in {netlist}")


def pin_rows(names: list) -> list:
    """(pins, direction, description), buses folded into one row."""
    rows, seen = [], set()
    for name in names:
        bus = re.fullmatch(r"(.*?)(\d+)", name)
        key = bus.group(1) if bus and bus.group(1) in PINS else name
        if key not in PINS:
            raise DatasheetError(f"pin {name} of fulcra has no description")
        if key in seen:
            continue
        seen.add(key)
        members = [n for n in names if n == key or re.fullmatch(rf"{re.escape(key)}\d+", n)]
        label = members[0] if len(members) == 1 else f"{members[0]} to {members[-1]}"
        rows.append((label, *PINS[key]))
    return rows


# Bench runs

def simulate(benches: list, out: Path, extra: list) -> str:
    """One `signoff sim` of the datasheet benches at the three corners; its printout."""
    command = ["signoff", "sim", BENCHES, *benches, "--corner", ",".join(CORNERS),
               "-j", "2", "--out", str(out), *extra]
    print(" ".join(command), flush=True)
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    Path(f"{out}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        tail = "\n".join((proc.stdout + proc.stderr).strip().splitlines()[-5:])
        raise DatasheetError(f"signoff sim failed ({proc.returncode}), log {out}.log:\n{tail}")
    return proc.stdout


def blocks(out: Path) -> tuple:
    """Blocks that a run simulated extracted, and those it took from the schematic."""
    netlists = sorted(p.name for p in (out / "netlists").glob("*.spice"))
    if not netlists:
        raise DatasheetError(f"run {out} has no netlists")
    schematic = [n[:-len(".schematic.spice")] for n in netlists if n.endswith(".schematic.spice")]
    extracted = [n[:-len(".spice")] for n in netlists if not n.endswith(".schematic.spice")]
    return extracted, schematic


def provenance(out: Path) -> str:
    """Which blocks a run simulated extracted and which from the schematic."""
    extracted, schematic = blocks(out)
    parts = []
    if extracted:
        parts.append(f"{_join(extracted)} from the extracted layout")
    if schematic:
        parts.append(f"{_join(schematic)} from the schematic")
    return "Transistor simulation, " + " and ".join(parts)


def _join(words: list) -> str:
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def run_figures(folder: Path, logs: list, required: list) -> dict:
    text = ""
    for name in logs:
        try:
            text += (folder / name).read_text()
        except OSError as exc:
            raise DatasheetError(f"bench run {folder}: {exc}") from exc
    try:
        return figures(text, required=required)
    except NgspiceError as exc:
        raise DatasheetError(f"bench run {folder}: {exc}") from exc


def record(path: Path) -> dict:
    try:
        return wrdata(path)
    except NgspiceError as exc:
        raise DatasheetError(str(exc)) from exc


def read_curves(out: Path) -> dict:
    """Temperature, PSRR and loop records with their figures, by corner."""
    spec = out / "spec"
    curves = {}
    for corner in CORNERS:
        temperature = spec / "temperature" / corner
        psrr = spec / "psrr" / corner
        loop = spec / "loop" / corner
        good = run_figures(psrr, ["run.log"], ["const.good", "psrr_10k_db", "psrr_worst_db"])
        if good["const.good"] != 1:
            raise DatasheetError(f"PSRR run {psrr} is not in the good state")
        curves[corner] = {
            "temperature": record(temperature / "temperature.txt"),
            "trim": run_figures(temperature, ["command.log"],
                                ["r2_code", "r4_code", "tc_ppm", "r2_step_mv", "r4_step_pct",
                                 "iout_low_span_pct", "iout_high_span_pct"]),
            "psrr": record(psrr / "psrr.txt"),
            "psrr_figures": good,
            "loop": record(loop / "loop.txt"),
            "loop_figures": run_figures(loop, ["post.log"], ["phase_margin_deg", "unity_hz", "dc_gain_db"]),
        }
    return curves


def _at_temperature(folder: Path, corner: str, temp: float) -> Path:
    """Run folder of one corner at one --at temperature ('typ_temp_-40.0')."""
    prefix = f"{corner}_temp_"
    found = []
    for path in folder.glob(prefix + "*"):
        try:
            if float(path.name[len(prefix):]) == temp:
                found.append(path)
        except ValueError:
            continue
    if len(found) != 1:
        raise DatasheetError(f"bench run {folder}: {len(found)} runs of {corner} at {temp} C")
    return found[0]


def read_startup(out: Path) -> dict:
    """Start-up records and figures by (corner, temperature)."""
    found = {}
    for corner in CORNERS:
        for temp in STARTUP_TEMPS:
            folder = _at_temperature(out / "spec" / "startup", corner, temp)
            found[corner, temp] = {
                "record": record(folder / "startup_vref.txt"),
                "figures": run_figures(folder, ["run.log", "post.log"], ["settle_us", "vref_peak_v"]),
            }
    return found


# Figures

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def _save(fig, path: Path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    fig.clf()


def plot_temperature(curves: dict, folder: Path) -> list:
    plt = _pyplot()
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data, trim = curves[corner]["temperature"], curves[corner]["trim"]
        axis.plot(data["temp"], data["vref_low"], "o-", ms=3, color=COLOURS[corner],
                  label=f"{corner}, R2 code {trim['r2_code']:.0f}, {trim['tc_ppm']:.1f} ppm/C")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (V)")
    axis.legend()
    _save(fig, folder / "vref_temperature.png")

    fig, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, column, title in zip(axes, ["iout_low", "iout_high"], ["RNG low", "RNG high"]):
        for corner in CORNERS:
            data, trim = curves[corner]["temperature"], curves[corner]["trim"]
            axis.plot(data["temp"], data[column] * 1e6, "o-", ms=3, color=COLOURS[corner],
                      label=f"{corner}, R4 code {trim['r4_code']:.0f}")
        axis.set_title(title)
        axis.set_xlabel("temperature (C)")
    axes[0].set_ylabel("IOUT (uA)")
    axes[0].legend()
    _save(fig, folder / "iout_temperature.png")
    return ["vref_temperature.png", "iout_temperature.png"]


def plot_mismatch(spread: list, tc: list, limits: dict, folder: Path) -> str:
    plt = _pyplot()
    fig, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, points, name, unit in [(axes[0], spread, "vref_spread", "mV"), (axes[1], tc, "vref_tc_mismatch", "ppm/C")]:
        numbers = [n for n, _ in points]
        axis.bar(numbers, [v for _, v in points], color="tab:blue")
        axis.axhline(limits[name], color="tab:red", lw=1, label=f"limit {limits[name]:g} {unit}")
        axis.set_xlabel("mismatch sample")
        axis.set_ylabel(f"{name} ({unit})")
        axis.legend(loc="upper right")
    _save(fig, folder / "vref_mismatch.png")
    return "vref_mismatch.png"


def plot_psrr(curves: dict, folder: Path) -> str:
    plt = _pyplot()
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = curves[corner]["psrr"]
        axis.semilogx(data["frequency"], data["rejection_db"], color=COLOURS[corner], label=corner)
    axis.axvline(10e3, color="grey", lw=0.8, ls=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend()
    _save(fig, folder / "psrr.png")
    return "psrr.png"


def plot_loop(curves: dict, folder: Path) -> str:
    plt = _pyplot()
    fig, axes = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    for corner in CORNERS:
        data = curves[corner]["loop"]
        gain = data["loop_re"] + 1j * data["loop_im"]
        axes[0].semilogx(data["frequency"], 20 * np.log10(np.abs(gain)), color=COLOURS[corner], label=corner)
        axes[1].semilogx(data["frequency"], np.degrees(np.unwrap(np.angle(gain))), color=COLOURS[corner])
    axes[0].axhline(0, color="grey", lw=0.8)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend()
    _save(fig, folder / "loop.png")
    return "loop.png"


def plot_startup(startup: dict, folder: Path, until: float = 40e-6) -> str:
    plt = _pyplot()
    fig, axes = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    styles = {STARTUP_TEMPS[0]: "-", STARTUP_TEMPS[1]: "--"}
    for (corner, temp), run in startup.items():
        data = run["record"]
        keep = data["time"] <= until
        kick = next(v for k, v in data.items() if k.endswith("kick)"))
        label = f"{corner}, {temp} C"
        axes[0].plot(data["time"][keep] * 1e6, data["v(vref)"][keep], styles[temp], color=COLOURS[corner], label=label)
        axes[1].plot(data["time"][keep] * 1e6, kick[keep], styles[temp], color=COLOURS[corner])
    axes[0].set_ylabel("VREF (V)")
    axes[1].set_ylabel("kick (V)")
    axes[1].set_xlabel("time (us)")
    axes[0].legend(ncol=2, fontsize=7)
    _save(fig, folder / "startup.png")
    return "startup.png"


# Document

def read_model(run_folder: Path) -> dict:
    """Model and transistor VREF over temperature from the sign-off run's model bench, by corner."""
    curves = {}
    for corner in CORNERS:
        path = run_folder / "spec" / "model" / corner / "curves.csv"
        try:
            data = np.genfromtxt(path, delimiter=",", names=True)
        except (OSError, ValueError) as exc:
            raise DatasheetError(f"model curves {path}: {exc}") from exc
        names = data.dtype.names or ()
        if set(names) != {"temp_c", "model_v", "transistors_v"} or data.size < 2 \
                or not all(np.all(np.isfinite(data[n])) for n in names):
            raise DatasheetError(f"model curves {path} are garbled")
        curves[corner] = {n: np.asarray(data[n], dtype=float) for n in names}
    return curves


def plot_model(curves: dict, folder: Path) -> str:
    plt = _pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    for corner in CORNERS:
        c = curves[corner]
        top.plot(c["temp_c"], c["transistors_v"], color=COLOURS[corner], label=f"{corner} transistors")
        top.plot(c["temp_c"], c["model_v"], color=COLOURS[corner], ls="--", label=f"{corner} model")
        bottom.plot(c["temp_c"], (c["model_v"] - c["transistors_v"]) * 1e3, color=COLOURS[corner], label=corner)
    top.set_ylabel("VREF (V)")
    top.legend(fontsize=6, ncol=3)
    bottom.set_ylabel("model - transistors (mV)")
    bottom.set_xlabel("temperature (C)")
    bottom.legend(fontsize=7)
    _save(fig, folder / "model.png")
    return "model.png"


def _number(value: float) -> str:
    return f"{value:.5g}"


def typical_text(value) -> str:
    if value is None:
        return ""
    if isinstance(value, tuple) and value[0] == "median":
        return f"{_number(value[1])} (median)"
    if isinstance(value, tuple) and _number(value[0]) == _number(value[1]):
        return _number(value[0])
    if isinstance(value, tuple):
        return f"{_number(value[0])} to {_number(value[1])}"
    return _number(value)


def limit_text(text: str) -> str:
    return text.replace(", at most", " and at most")


def electrical_rows(rows: list, values: list) -> list:
    """Markdown lines of the electrical table, one per sign-off row."""
    lines = ["| Row | Parameter | Limit | Typical | Worst | Where | Unit | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        measured = row["Status"] != "not measured"
        typ = typical_text(typical(values, row["name"])) if measured else ""
        cells = [f"`{row['name']}`", row["Row"], limit_text(row["Limit"]), typ,
                 row["Worst"] if measured else "", row["Where"], row["Unit"], row["Status"]]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def fixture_conditions(path) -> dict:
    """Source resistance, pin drive, VREF load and IOUT sink of the benches' fixture."""
    text = Path(path).read_text()
    patterns = {
        "supply_ohm": r"^Rsupply\s+\S+\s+\S+\s+(\S+)",
        "pin_ohm": r"^Rr2_0\s+\S+\s+\S+\s+(\S+)",
        "load": r"^XCload\s.*\$\s*(.+)$",
        "comparator": r"^XMcomparator\s.*?w=(\S+)\s+l=(\S+)",
        "sink": r"^XMsink\s.*?w=(\S+)\s+l=(\S+)",
        "sink_low": r"^XMsink\s.*\$\s*(\S+ V) at 2 uA",
        "sink_high": r"^XMsink\s.*\$.*?(\S+ V) at 10 uA",
    }
    found = {}
    for key, pattern in patterns.items():
        m = re.search(pattern, text, re.M)
        if not m:
            raise DatasheetError(f"{path}: no {key} in the fixture")
        if key in ("comparator", "sink"):
            found[key] = f"W {_quantity(m.group(1), 'm')}, L {_quantity(m.group(2), 'm')}"
        elif key.endswith("_ohm"):
            found[key] = _quantity(m.group(1), "ohm")
        else:
            found[key] = m.group(1).strip()
    return found


def _quantity(spice: str, unit: str) -> str:
    """A SPICE number with its scale letter as a quantity: '1k' and 'ohm' give '1 kohm'."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", spice.lower())
    if not m:
        raise DatasheetError(f"not a SPICE number: {spice!r}")
    prefix = {"meg": "M", "u": "u", None: ""}.get(m.group(2), m.group(2) or "")
    return f"{m.group(1)} {prefix}{unit}"


def levels(config) -> dict:
    """Supply and logic level of each corner of the bench configuration, as text."""
    try:
        corners = {c["name"]: c for c in tomllib.loads(Path(config).read_text())["corner"]}
        return {name: f"{corners[name]['vdd']} V and {corners[name]['params']['vdd_logic']} V"
                for name in CORNERS}
    except (OSError, ValueError, KeyError) as exc:
        raise DatasheetError(f"corners of {config}: {exc}") from exc


def write_document(path: Path, parts: dict):
    run, curves = parts["run"], parts["curves"]
    fixture = parts["fixture"]
    trims = {c: curves[c]["trim"] for c in CORNERS}
    spec_rows = [r for r in run["rows"] if r["file"].name.endswith(".limits.toml")]
    own_rows = [r for r in run["rows"] if not r["file"].name.endswith(".limits.toml")]
    stale = run["changed"]
    model = [r for r in run["rows"] if r["name"] == "model_agreement"]
    model_status = model[0]["Status"] if model else "absent"

    lines = [
        "# FULCRA datasheet",
        "",
        "FULCRA is a trimmed, amplifier-free Brokaw bandgap on IHP SG13G2. It gives a 1.200 V reference (VREF)"
        " and a sourced bias current (IOUT) of 2 uA or 10 uA, selected by RNG, from a 3.0 to 3.6 V supply"
        " at -40 to 125 C. The trim and range pins take 1.2 V logic, and there is no logic inside.",
        "",
        f"This document was written by `{parts['command']}` at commit {parts['commit']}. Its electrical"
        f" tables come from the sign-off run `signoff run {CONFIG}` in `{shown(run['folder'])}`, dated"
        f" {run['time']:%Y-%m-%d %H:%M} UTC by the file time of its report (the report holds no time stamp),"
        f" at commit {run['commit']}, with the verdict SIGNOFF {run['verdict']}.",
        "",
    ]
    if stale:
        lines += [
            "The run's inputs differ from this tree in " + _join([f"`{s}`" for s in stale]) + ", so"
            " the tables and the curves may come from different versions of these files.",
            "",
        ]
    lines += ["## Pins", "", "| Pin | Direction | Function |", "|---|---|---|"]
    lines += [f"| {pin} | {direction} | {text} |" for pin, direction, text in parts["pins"]]
    lines += [
        "",
        "## Electrical characteristics",
        "",
        "Every row is judged at the three corners: typ (tt, 3.3 V, 27 C), ss_cold (ss with worst-case passives,"
        " 3.0 V, -40 C) and ff_hot (ff with best-case passives, 3.6 V, 125 C), unless it names fewer."
        " Typical is the typ corner's value. Where the typ corner has several temperatures or supplies the"
        " column gives their span, and for mismatch rows it gives the median of the typ samples."
        " Worst is the sign-off's own figure, nearest its limit, at the corner named under Where.",
        "",
        "### Specification",
        "",
        *electrical_rows(spec_rows, run["values"]),
        "",
        "### Design rows",
        "",
        "These rows are the project's own, and guard the trim reach, the start-up and the operating points.",
        "",
        *electrical_rows(own_rows, run["values"]),
        "",
        "## Curves",
        "",
    ]
    for name, title, text in parts["figures"]:
        lines += [f"### {title}", "", f"![{title}](datasheet/{name})", "", text, ""]
    lines += [
        "### Layout",
        "",
        f"The blocks {_join(parts['drawn'][0])} are drawn and simulated extracted in the curves above."
        + (f" The blocks {_join(parts['drawn'][1])} are not drawn yet." if parts["drawn"][1] else ""),
        "",
        "| Brokaw cell | Resistor array |",
        "|---|---|",
        "| ![brokaw_cell layout](brokaw_cell_layout.png) | ![brokaw_resistors layout](brokaw_resistors_layout.png) |",
        "",
        "## Application notes",
        "",
        "### Trim",
        "",
        "The benches trim at 27 C at each corner's supply. Set RNG low and step the R2 code from 0 to 31, which moves"
        f" VREF down by about {trims['typ']['r2_step_mv']:.2f} mV a step at typ, and keep the code that"
        " brings VREF nearest 1.200 V. With that R2 code, step the R4 code from 0 to 15 in both ranges,"
        f" which moves IOUT up by about {trims['typ']['r4_step_pct']:.2f}% a step, and keep the code whose"
        " larger error of the two ranges is the smaller.",
        "",
        "`make trim CORNER=typ` (or `ss_cold`, `ff_hot`) runs this search in simulation at one corner and"
        " prints both codes with the trimmed VREF and IOUT. The datasheet benches found these codes:",
        "",
        "| Corner | R2 code | R4 code |",
        "|---|---|---|",
        *[f"| {c} | {trims[c]['r2_code']:.0f} | {trims[c]['r4_code']:.0f} |" for c in CORNERS],
        "",
        "### Bench conditions",
        "",
        f"Every bench powers FULCRA through {fixture['supply_ohm']} from the supply and drives the"
        f" trim and range pins from the logic level through {fixture['pin_ohm']} with 10 ns edges."
        f" VREF carries {fixture['load']} of MIM capacitance and a comparator input, an HV NMOS gate of"
        f" {fixture['comparator']}. IOUT sinks into a diode-connected HV NMOS of {fixture['sink']},"
        f" which holds the pin at {fixture['sink_low']} at 2 uA and {fixture['sink_high']} at 10 uA at typ."
        " The supply and the logic level are " + _join([f"{v} at {c}" for c, v in parts["levels"].items()]) + ".",
        "",
        "The benches draw no DC current from VREF, so a resistive load on VREF is not characterized."
        " IOUT is characterized only at the sink's voltages above.",
        "",
        "## Model",
        "",
        "`model/fulcra.va` is a Verilog-A model for OpenVAF with the pins of `fulcra`. VREF follows"
        " (1 + RA/RB)(VBE1 + (IE1 + IE2) R2) + (IB1 + IB2) RA, with delta-VBE from a unit's two-current fit,"
        " the R2 trim string with its switches' on-resistance, gate current and leakage, and the core"
        " mirror's gate current. IOUT is (VREF + offset) / R4, times 5 with RNG high. `make model CORNER=typ`"
        " fits the parameters from block benches at that corner, compiles the model and writes its model"
        " card. The model has no line or load regulation beyond an output resistance, and its supply"
        " current is a constant.",
        "",
    ]
    if parts["model"] is None:
        lines += [f"In the sign-off run read here the `model_agreement` row is {model_status}.", ""]
    else:
        name, text = parts["model"]
        lines += [f"![Model against the transistors](datasheet/{name})", "", text, ""]
    if parts["yield"]:
        lines += ["`make yield` runs 10,000 mismatch-like draws of the model through the trim search;"
                  " its record is in [yield.md](yield.md).", ""]
    path.write_text("\n".join(lines))


def model_status_of(rows: list) -> str:
    found = [r for r in rows if r["name"] == "model_agreement"]
    return "measured" if found and "not measured" not in found[0]["Status"] and found[0]["Worst"] else "absent"


def shown(path: Path) -> str:
    """A path as the document prints it, relative to the project where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def build(run_folder: Path, doc: Path, sim: Path, reuse: bool, command: str):
    # sign-off run
    report_path = run_folder / "report.json"
    report = read_report(report_path)
    table = read_table(run_folder / "spec" / "table.md")
    values = read_values(run_folder / "spec" / "values.csv")
    rows = name_rows(table, ROOT / CONFIG)
    run = {
        "folder": run_folder, "verdict": report["verdict"], "rows": rows, "values": values,
        "time": run_time(report_path), "commit": commit(run_folder),
        "changed": changed_inputs(report, ROOT),
    }

    # benches
    curves_out, startup_out = sim / "curves", sim / "startup"
    if not reuse:
        simulate(["temperature", "psrr", "loop"], curves_out, [])
        simulate(["startup"], startup_out, ["--at", "temp=" + ",".join(str(t) for t in STARTUP_TEMPS)])
    curves = read_curves(curves_out)
    startup = read_startup(startup_out)

    # figures
    folder = doc / "datasheet"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.png"):
        old.unlink()
    limits = {r["name"]: r for r in rows}
    spread = samples(values, "vref_spread")
    tc = samples(values, "vref_tc_mismatch")
    worst_spread = worst([(f"sample {n}", v) for n, v in spread], limits["vref_spread"]["Limit"])
    worst_tc = worst([(f"sample {n}", v) for n, v in tc], limits["vref_tc_mismatch"]["Limit"])
    mismatch_limits = {name: float(re.search(r"[-+0-9.eE]+", limits[name]["Limit"]).group(0))
                       for name in ("vref_spread", "vref_tc_mismatch")}
    temperature_pngs = plot_temperature(curves, folder)
    made_from = provenance(curves_out)
    span = max(curves[c]["trim"][k] for c in CORNERS for k in ("iout_low_span_pct", "iout_high_span_pct"))
    psrr_worst = min(curves[c]["psrr_figures"]["psrr_worst_db"] for c in CORNERS)
    margins = {c: curves[c]["loop_figures"] for c in CORNERS}
    settle = {key: r["figures"]["settle_us"] for key, r in startup.items()}
    slowest = max(settle, key=settle.get)
    peak = max(r["figures"]["vref_peak_v"] for r in startup.values())
    corners = _join(CORNERS)
    pngs = [
        (temperature_pngs[0], "VREF over temperature",
         f"VREF after trim at 27 C, from -40 to 125 C at each corner's supply, at {corners}, with the box TC"
         f" of each curve. {made_from}. Run `{shown(curves_out)}`, bench `temperature`."),
        (plot_mismatch(spread, tc, mismatch_limits, folder), "VREF with mismatch",
         f"VREF spread over 3.0 to 3.6 V and -40 to 125 C (left) and box TC (right) of the {len(spread)}"
         f" mismatch samples at typ, after trim. The largest spread is {_number(worst_spread[1])} mV at"
         f" {worst_spread[0]} and the largest TC is {_number(worst_tc[1])} ppm/C at {worst_tc[0]}. Transistor"
         f" simulation, listed by the sign-off as on the {values[0]['netlist']}. Sign-off run `{shown(run_folder)}`,"
         " rows `vref_spread` and `vref_tc_mismatch`."),
        (plot_psrr(curves, folder), "PSRR over frequency",
         f"Supply rejection from VDD to VREF at {corners}, mid-codes, with the 10 kHz point marked. The"
         f" least rejection at any frequency from 10 Hz to 10 MHz is {psrr_worst:.1f} dB. {made_from}."
         f" Run `{shown(curves_out)}`, bench `psrr`."),
        (plot_startup(startup, folder), "Start-up",
         f"VREF and the start-up kick during and after a 10 us supply ramp from 0 V, mid-codes, at {corners}"
         f" at -40 C (solid) and 125 C (dashed). VREF peaks at {peak:.2f} V during the ramp, and the slowest"
         f" case settles to 1% in {settle[slowest]:.1f} us ({slowest[0]}, {slowest[1]} C). {provenance(startup_out)}."
         f" Run `{shown(startup_out)}`, bench `startup`."),
        (temperature_pngs[1], "IOUT over temperature",
         f"IOUT in both ranges after trim at 27 C, from -40 to 125 C, at {corners}. Over temperature IOUT"
         f" moves by up to {span:.1f}% of its nominal value. {made_from}."
         f" Run `{shown(curves_out)}`, bench `temperature`."),
        (plot_loop(curves, folder), "Brokaw loop gain",
         "Loop gain and phase of the Brokaw loop, broken with Tian's probe at the VREF/VSNS pair, mid-codes,"
         f" at {corners}. The phase margin is " + _join([
             f"{margins[c]['phase_margin_deg']:.1f} deg at {margins[c]['unity_hz'] / 1e3:.0f} kHz ({c})"
             for c in CORNERS]) + ". The phase is unwrapped from 0.01 Hz, and the return ratio there is "
         + _join([f"{'positive' if curves[c]['loop']['loop_re'][0] > 0 else 'negative'} at {c}" for c in CORNERS])
         + f". {made_from}. Run `{shown(curves_out)}`, bench `loop`."),
    ]
    model_part = None
    if model_status_of(rows) == "measured":
        model_curves = read_model(run_folder)
        errors = {c: np.max(np.abs(model_curves[c]["model_v"] - model_curves[c]["transistors_v"])) * 1e3
                  for c in CORNERS}
        model_part = (plot_model(model_curves, folder),
                      f"VREF of the Verilog-A model (dashed) and of the transistors (solid) at the trimmed R2 code,"
                      f" from -40 to 125 C, at {corners}, each model fitted at its own corner. The largest"
                      " difference is " + _join([f"{errors[c]:.2f} mV ({c})" for c in CORNERS]) + "."
                      " Model simulated in ngspice, transistors with brokaw_cell and brokaw_resistors from the"
                      f" extracted layout. Sign-off run `{shown(run_folder)}`, bench `model`.")
    write_document(doc / "datasheet.md", {
        "model": model_part, "yield": (doc / "yield.md").is_file(),
        "run": run, "curves": curves, "figures": pngs, "command": command,
        "commit": commit(ROOT), "pins": pin_rows(ports(ROOT / "spice" / "fulcra.sp")),
        "fixture": fixture_conditions(ROOT / "bench" / "fixture.sp"), "levels": levels(ROOT / BENCHES),
        "drawn": blocks(curves_out),
    })


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m fulcra.datasheet")
    parser.add_argument("--run", default="build/signoff/fulcra", help="folder of a finished sign-off run")
    parser.add_argument("--doc", default="doc", help="folder for datasheet.md and its figures")
    parser.add_argument("--sim", default="build/datasheet", help="folder for the datasheet benches")
    parser.add_argument("--reuse", action="store_true", help="read the benches' last runs, run nothing")
    args = parser.parse_args(argv)
    command = "python3 -m fulcra.datasheet --run " + args.run
    try:
        build(Path(args.run), ROOT / args.doc, ROOT / args.sim, args.reuse, command)
    except (RunError, DatasheetError, OSError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {Path(args.doc) / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
