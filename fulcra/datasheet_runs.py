"""Datasheet inputs: the work tree's commit, the sign-off run, the netlist and the bench fixture."""

import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from .signoff_run import changed_inputs, name_rows, read_report, read_table, read_values

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/fulcra.toml"
BENCHES = "bench/datasheet.toml"
CORNERS = ["typ", "ss_cold", "ff_hot"]
SOURCES = ["spice", "bench", "layout", "fulcra", "signoff"]


class DatasheetError(RuntimeError):
    pass


def tree_commit(root=ROOT) -> str:
    """Short HEAD of the tree, refused while the circuit, benches or code have uncommitted changes."""
    def git(*args):
        # --no-optional-locks: status must not write the index while a run reads the tree
        proc = subprocess.run(["git", "--no-optional-locks", "-C", str(root), *args],
                              capture_output=True, text=True)
        if proc.returncode != 0:
            raise DatasheetError(f"git {' '.join(args)}: {proc.stderr.strip()}")
        return proc.stdout

    head = git("rev-parse", "--short", "HEAD").strip()
    status = git("status", "--porcelain", "--untracked-files=all", "--", *SOURCES)
    files = [line[3:] for line in status.splitlines()]
    if files:
        raise DatasheetError(f"uncommitted changes in {', '.join(files)}: the figures would not"
                             f" belong to commit {head}, so commit or stash them first")
    return head


def read_signoff(folder: Path) -> dict:
    """Verdict, named table rows, values and stale inputs of a finished sign-off run."""
    report = read_report(folder / "report.json")
    table = read_table(folder / "spec" / "table.md")
    return {
        "verdict": report["verdict"],
        "rows": name_rows(table, ROOT / CONFIG),
        "values": read_values(folder / "spec" / "values.csv"),
        "changed": changed_inputs(report, ROOT),
    }


def model_measured(rows: list) -> bool:
    found = [r for r in rows if r["name"] == "model_agreement"]
    return bool(found) and "not measured" not in found[0]["Status"] and bool(found[0]["Worst"])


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
