"""The datasheet's text: its origin, tables, curve captions and the document itself."""

from pathlib import Path

from .datasheet_benches import RAMPS, STARTUP_TEMPS
from .datasheet_runs import BENCHES, CONFIG, CORNERS
from .signoff_run import typical


def join(words: list) -> str:
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def provenance(drawn: tuple) -> str:
    """Which blocks a bench run simulated extracted and which from the schematic."""
    extracted, schematic = drawn
    parts = []
    if extracted:
        parts.append(f"{join(extracted)} from the extracted layout")
    if schematic:
        parts.append(f"{join(schematic)} from the schematic")
    return "Transistor simulation, " + " and ".join(parts)


def origin(command: str, date, commit: str, verdict: str, changed: list) -> list:
    """Paragraphs that say how the document was made, so that a reader can make it again."""
    text = (f"This datasheet was written on {date:%Y-%m-%d} at commit {commit} by `{command}`. Its curves"
            f" come from the benches of `{BENCHES}`, run at that commit, and its electrical tables from a"
            f" finished `signoff run {CONFIG}` with the verdict SIGNOFF {verdict}")
    if not changed:
        return [text + ", whose inputs match this commit.", ""]
    return [text + ". The sign-off run's inputs differ from this commit in " + join([f"`{s}`" for s in changed])
            + ", so the tables and the curves may come from different versions of these files.", ""]


def number(value: float) -> str:
    return f"{value:.5g}"


def typical_text(value) -> str:
    if value is None:
        return ""
    if isinstance(value, tuple) and value[0] == "median":
        return f"{number(value[1])} (median)"
    if isinstance(value, tuple) and number(value[0]) == number(value[1]):
        return number(value[0])
    if isinstance(value, tuple):
        return f"{number(value[0])} to {number(value[1])}"
    return number(value)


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


def ramp_table(ramps: dict) -> list:
    """Markdown lines of VREF's peak for each corner and ramp."""
    lines = ["| Corner | " + " | ".join(f"Peak, {label} ramp (V)" for label in RAMPS.values()) + " |",
             "|---|" + "---|" * len(RAMPS)]
    for corner in CORNERS:
        lines.append(f"| {corner} | " + " | ".join(f"{ramps[corner, ramp]['peak']:.3f}" for ramp in RAMPS) + " |")
    return lines


def hold_table(sweep: dict) -> list:
    """Markdown lines of the hold's levels and VREF's rising peak for each corner and temperature."""
    lines = ["| Corner | Temperature (C) | Release (V) | Take-over (V) | VREF peak, rising (V) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        for temp in STARTUP_TEMPS:
            found = sweep[corner, temp]["figures"]
            lines.append(f"| {corner} | {temp} | {found['hold_release_v']:.3f} | {found['hold_takeover_v']:.3f}"
                         f" | {found['sweep_vref_peak_v']:.3f} |")
    return lines


def hold_caption(sweep: dict, made_from: str) -> str:
    release = [r["figures"]["hold_release_v"] for r in sweep.values()]
    takeover = [r["figures"]["hold_takeover_v"] for r in sweep.values()]
    return (f"VREF (top) and hold, the hold detector's output (bottom, VDD dotted), while VDD sweeps from 0 to"
            f" 3.6 V in 0.5 ms and back to 0 V in 0.5 ms, mid-codes, at the process and passives of"
            f" {join(CORNERS)}, each at {STARTUP_TEMPS[0]} C (solid) and {STARTUP_TEMPS[1]} C (dashed). hold"
            " follows VDD once HOLD lets go. The table gives the supply at which hold crosses half of VDD on"
            " the way up (release) and on the way down (take-over), and VREF's highest level on the way up."
            f" HOLD lets go between {min(release):.2f} and {max(release):.2f} V and takes over again between"
            f" {min(takeover):.2f} and {max(takeover):.2f} V. {made_from}. Bench `hold_sweep` of `{BENCHES}`.")


def line_caption(line: dict, made_from: str) -> str:
    recovery = {c: line[c]["figures"]["line_recovery_us"] for c in CORNERS}
    excursion = {c: line[c]["figures"]["line_excursion_mv"] for c in CORNERS}
    slowest, widest = max(recovery, key=recovery.get), max(excursion, key=excursion.get)
    shift = max(abs(line[c]["figures"]["vref_high_supply_v"] - line[c]["figures"]["vref_low_supply_v"])
                for c in CORNERS)
    return (f"VREF while VDD steps from 3.0 to 3.6 V (left) and back (right) with 1 us edges, mid-codes, at"
            f" {join(CORNERS)}, as its change from the level it held at the start of the edge. VREF is back"
            f" within 1 mV of its final value at most {recovery[slowest]:.1f} us after the start of an edge"
            f" ({slowest}), and moves by at most {excursion[widest]:.1f} mV ({widest}). Its settled levels at"
            f" 3.0 and 3.6 V differ by at most {shift * 1e6:.0f} uV. {made_from}. Bench `line` of `{BENCHES}`.")


def ramps_caption(made_from: str) -> str:
    return (f"VREF during and after a supply ramp from 0 V to the corner's supply in 1 us (solid) and"
            f" 10 us (dashed), mid-codes, at {join(CORNERS)}, each at the corner's own temperature. Every"
            f" run ends with the kick released and VREF in the good state. {made_from}."
            f" Bench `ramps` of `{BENCHES}`.")


def write_document(path: Path, parts: dict):
    run, trims, fixture = parts["run"], parts["trims"], parts["fixture"]
    spec_rows = [r for r in run["rows"] if r["file"].name.endswith(".limits.toml")]
    own_rows = [r for r in run["rows"] if not r["file"].name.endswith(".limits.toml")]
    model = [r for r in run["rows"] if r["name"] == "model_agreement"]
    model_status = model[0]["Status"] if model else "absent"

    lines = [
        "# FULCRA datasheet",
        "",
        "FULCRA is a trimmed, amplifier-free Brokaw bandgap on IHP SG13G2. It gives a 1.200 V reference (VREF)"
        " and a sourced bias current (IOUT) of 2 uA or 10 uA, selected by RNG, from a 3.0 to 3.6 V supply"
        " at -40 to 125 C. The trim and range pins take 1.2 V logic, and there is no logic inside.",
        "",
        *origin(parts["command"], parts["date"], parts["commit"], run["verdict"], run["changed"]),
        "## Pins", "", "| Pin | Direction | Function |", "|---|---|---|",
    ]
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
        f"The blocks {join(parts['drawn'][0])} are drawn and simulated extracted in the curves above."
        + (f" The blocks {join(parts['drawn'][1])} are not drawn yet." if parts["drawn"][1] else ""),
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
        " The supply and the logic level are " + join([f"{v} at {c}" for c, v in parts["levels"].items()]) + ".",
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
