"""The datasheet's own curve benches: running them and reading back what they wrote."""

import subprocess
from pathlib import Path

from .datasheet_runs import BENCHES, CORNERS, ROOT, DatasheetError
from .ngspice import NgspiceError, figures, wrdata

CURVE_BENCHES = ["temperature", "psrr", "loop", "line", "ramps"]
STARTUP_TEMPS = [-40, 125]
HOLD_COLUMNS = ["time", "v(xfix.xbench.vdd)", "v(vref)", "v(xfix.xbench.xcore.hold)"]
HOLD_FIGURES = ["hold_release_v", "hold_takeover_v", "sweep_vref_peak_v"]
RAMPS = {"1us": "1 us", "10us": "10 us"}
GOOD_LOW, GOOD_HIGH = 1.1, 1.3
KICK_RELEASED_V = 0.01
STAMP = "commit"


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


def stamp(sim: Path, commit: str):
    sim.mkdir(parents=True, exist_ok=True)
    (sim / STAMP).write_text(commit + "\n")


def check_stamp(sim: Path, commit: str):
    """Refuse bench runs that were made at another commit, or whose commit is unknown."""
    try:
        made = (sim / STAMP).read_text().strip()
    except OSError as exc:
        raise DatasheetError(f"bench runs in {sim} have no commit stamp: {exc}") from exc
    if made != commit:
        raise DatasheetError(f"bench runs in {sim} were made at commit {made}, not {commit}")


def blocks(out: Path) -> tuple:
    """Blocks that a run simulated extracted, and those it took from the schematic."""
    netlists = sorted(p.name for p in (out / "netlists").glob("*.spice"))
    if not netlists:
        raise DatasheetError(f"run {out} has no netlists")
    schematic = [n[:-len(".schematic.spice")] for n in netlists if n.endswith(".schematic.spice")]
    extracted = [n[:-len(".spice")] for n in netlists if not n.endswith(".schematic.spice")]
    return extracted, schematic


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


def record(path: Path, columns=()) -> dict:
    try:
        data = wrdata(path)
    except NgspiceError as exc:
        raise DatasheetError(str(exc)) from exc
    missing = [c for c in columns if c not in data]
    if missing:
        raise DatasheetError(f"{path} has no {', '.join(missing)}")
    return data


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


def read_hold_sweep(out: Path) -> dict:
    """Supply-sweep records and hold levels by (corner, temperature)."""
    found = {}
    for corner in CORNERS:
        for temp in STARTUP_TEMPS:
            folder = _at_temperature(out / "spec" / "hold_sweep", corner, temp)
            found[corner, temp] = {
                "record": record(folder / "hold_sweep.txt", HOLD_COLUMNS),
                "figures": run_figures(folder, ["run.log"], HOLD_FIGURES),
            }
    return found


def read_line(out: Path) -> dict:
    """Line-step records and the post script's figures, by corner."""
    found = {}
    for corner in CORNERS:
        folder = out / "spec" / "line" / corner
        found[corner] = {
            "record": record(folder / "line_vref.txt", ["time", "v(vref)", "v(sup)"]),
            "figures": run_figures(folder, ["post.log"], ["line_recovery_us", "line_excursion_mv",
                                                          "vref_high_supply_v", "vref_low_supply_v"]),
        }
    return found


def read_ramps(out: Path) -> dict:
    """Power-up records and peaks by (corner, ramp), each from a run that ends in the good state."""
    found = {}
    for corner in CORNERS:
        folder = out / "spec" / "ramps" / corner
        names = [f"{kind}_{ramp}_v" for ramp in RAMPS for kind in ("peak", "end", "kick")]
        numbers = run_figures(folder, ["run.log"], names)
        for ramp in RAMPS:
            end, kick = numbers[f"end_{ramp}_v"], numbers[f"kick_{ramp}_v"]
            if not GOOD_LOW <= end <= GOOD_HIGH or kick > KICK_RELEASED_V:
                raise DatasheetError(f"bench run {folder}: the {ramp} ramp ends with VREF at {end:.4f} V"
                                     f" and the kick at {kick:.3g} V, not in the good state")
            found[corner, ramp] = {
                "record": record(folder / f"ramp_{ramp}.txt", ["time", "v(vref)", "v(sup)"]),
                "peak": numbers[f"peak_{ramp}_v"],
            }
    return found
