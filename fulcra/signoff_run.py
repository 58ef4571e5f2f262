"""Reading a finished sign-off run: verdict, table, per-corner values."""

import csv
import hashlib
import json
import math
import re
import statistics
import subprocess
import tomllib
from datetime import datetime, timezone
from pathlib import Path


class RunError(RuntimeError):
    pass


TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "typ"


def read_report(path) -> dict:
    """report.json of a run whose spec rows all ran; anything else is an error."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as exc:
        raise RunError(f"no sign-off report: {exc}") from exc
    except ValueError as exc:
        raise RunError(f"garbled sign-off report {path}: {exc}") from exc
    if not isinstance(report, dict):
        raise RunError(f"garbled sign-off report {path}: not an object")
    verdict, checks = report.get("verdict"), report.get("checks")
    if not isinstance(verdict, str) or not verdict or not isinstance(checks, dict):
        raise RunError(f"garbled sign-off report {path}: no verdict or checks")
    not_run = report.get("not_run", [])
    if not isinstance(not_run, list):
        raise RunError(f"garbled sign-off report {path}: not_run is not a list")
    if "spec" in not_run or "spec" not in checks:
        raise RunError(f"sign-off report {path} has no spec rows (verdict {verdict}): the run did not finish")
    return report


def _cells(line: str) -> list:
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")):
        return []
    return [cell.strip() for cell in text[1:-1].split("|")]


def read_table(path) -> list:
    """Rows of spec/table.md as dicts keyed by its column names."""
    path = Path(path)
    try:
        lines = [l for l in path.read_text().splitlines() if l.strip()]
    except OSError as exc:
        raise RunError(f"no sign-off table: {exc}") from exc
    if len(lines) < 3 or _cells(lines[0]) != TABLE_COLUMNS:
        raise RunError(f"garbled sign-off table {path}: expected the columns {', '.join(TABLE_COLUMNS)}")
    rule = _cells(lines[1])
    if not rule or not all(set(cell) <= set("-: ") for cell in rule):
        raise RunError(f"garbled sign-off table {path}: no rule under the header")
    rows = []
    for line in lines[2:]:
        cells = _cells(line)
        if len(cells) != len(TABLE_COLUMNS) or not cells[0] or not cells[-1]:
            raise RunError(f"garbled sign-off table {path}: {line!r}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def read_values(path) -> list:
    """Rows of spec/values.csv, value as a float."""
    path = Path(path)
    try:
        with open(path, newline="") as f:
            reader = csv.reader(f)
            header = next(reader, None)
            records = [r for r in reader if r]
    except OSError as exc:
        raise RunError(f"no sign-off values: {exc}") from exc
    if header != VALUE_COLUMNS:
        raise RunError(f"garbled sign-off values {path}: header {header!r}")
    if not records:
        raise RunError(f"sign-off values {path} hold no rows")
    out = []
    for record in records:
        if len(record) != len(VALUE_COLUMNS):
            raise RunError(f"garbled sign-off values {path}: {','.join(record)!r}")
        entry = dict(zip(VALUE_COLUMNS, record))
        try:
            entry["value"] = float(entry["value"])
        except ValueError as exc:
            raise RunError(f"garbled sign-off values {path}: {','.join(record)!r}") from exc
        if not math.isfinite(entry["value"]):
            raise RunError(f"sign-off values {path}: {entry['row']} at {entry['where']} is not finite")
        out.append(entry)
    return out


def spec_rows(config) -> list:
    """(name, about, file) of every [[spec]] of a configuration, its include first."""
    config = Path(config)
    root = config.parent.parent
    found = []

    def load(path):
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, ValueError) as exc:
            raise RunError(f"cannot read configuration {path}: {exc}") from exc
        if "include" in data:
            load(root / data["include"])
        for spec in data.get("spec", []):
            found.append((spec["name"], spec.get("about", spec["name"]), path))

    load(config)
    return found


def name_rows(table: list, config) -> list:
    """Each table row with its spec name and the file that holds it."""
    by_about = {}
    for name, about, path in spec_rows(config):
        by_about.setdefault(about, []).append((name, path))
    out = []
    for row in table:
        entries = by_about.get(row["Row"], [])
        if len(entries) != 1:
            why = "is not a row of" if not entries else "names more than one row of"
            raise RunError(f"table row {row['Row']!r} {why} {config}: the run is from another configuration")
        name, path = entries[0]
        out.append({**row, "name": name, "file": path})
    return out


def limit_bounds(text: str) -> tuple:
    """(least, greatest) allowed by a limit such as 'at least 1.1, at most 1.3'."""
    low = re.search(r"at least\s+([-+0-9.eE]+)", text)
    high = re.search(r"at most\s+([-+0-9.eE]+)", text)
    if not low and not high:
        raise RunError(f"limit {text!r} has neither 'at least' nor 'at most'")
    return (float(low.group(1)) if low else None, float(high.group(1)) if high else None)


def worst(points: list, limit: str) -> tuple:
    """(where, value) nearest its limit, or furthest past it; a tie goes to the first."""
    if not points:
        raise RunError("no values to judge")
    low, high = limit_bounds(limit)

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(points, key=lambda p: margin(p[1]))


def _is_typical(where: str) -> bool:
    return where == TYPICAL or where.startswith(TYPICAL + " ")


def typical(values: list, name: str):
    """The typ corner's figure of a row: a value, a (least, greatest) span over its
    temperatures or supplies, ('median', value) of its mismatch samples, or None."""
    mine = [v for v in values if v["row"] == name and _is_typical(v["where"])]
    if not mine:
        return None
    samples = [v["value"] for v in mine if re.search(r" sample \d+$", v["where"])]
    if samples:
        if len(samples) != len(mine):
            raise RunError(f"{name}: typ values mix samples and corners")
        return ("median", statistics.median(samples))
    if len(mine) == 1:
        return mine[0]["value"]
    numbers = [v["value"] for v in mine]
    return (min(numbers), max(numbers))


def samples(values: list, name: str, corner: str = TYPICAL) -> list:
    """(sample number, value) of a row's mismatch samples at one corner, by number."""
    pattern = re.compile(rf"^{re.escape(corner)} sample (\d+)$")
    found = []
    for v in values:
        m = pattern.match(v["where"])
        if v["row"] == name and m:
            found.append((int(m.group(1)), v["value"]))
    if not found:
        raise RunError(f"no {corner} samples of {name} in the sign-off values")
    numbers = [n for n, _ in found]
    if len(set(numbers)) != len(numbers):
        raise RunError(f"{name}: a {corner} sample appears twice")
    return sorted(found)


def run_time(report_path) -> datetime:
    """The report's file time in UTC; the report holds no time stamp of its own."""
    return datetime.fromtimestamp(Path(report_path).stat().st_mtime, tz=timezone.utc)


def commit(folder) -> str:
    """HEAD of the repository that holds folder, marked when the tree has local changes."""
    def git(*args):
        # --no-optional-locks: status must not write the index of a tree that is not ours
        proc = subprocess.run(["git", "--no-optional-locks", "-C", str(folder), *args],
                              capture_output=True, text=True)
        if proc.returncode != 0:
            raise RunError(f"git {' '.join(args)} in {folder}: {proc.stderr.strip()}")
        return proc.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    return f"{head} with local changes" if git("status", "--porcelain") else head


def changed_inputs(report: dict, root) -> list:
    """Inputs of the run whose files in root differ from the run's, or are gone."""
    inputs = report.get("inputs", {})
    if not isinstance(inputs, dict):
        raise RunError("garbled sign-off report: inputs is not an object")
    changed = []
    for name, digest in sorted(inputs.items()):
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed
