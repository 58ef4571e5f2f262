"""Run ngspice in batch mode on the IHP SG13G2 kit and read its results."""

import math
import os
import re
import subprocess
from pathlib import Path

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class NgspiceError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    return Path(root)


def ngspice_dir() -> Path:
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice"


def spiceinit_text(extra_osdi=()) -> str:
    osdi_dir = ngspice_dir() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for path in [osdi_dir / name for name in OSDI] + [Path(p) for p in extra_osdi]:
        if not path.is_file():
            raise NgspiceError(f"OSDI model missing: {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


_ERROR = (re.compile(r"^\s*error", re.I), re.compile(r"error:", re.I))
_FATAL = (
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"is not available or has zero length", re.I),
    re.compile(r"cannot open", re.I),
    re.compile(r"no such file or directory", re.I),
    re.compile(r"(include|lib).*not found|not found.*(include|lib)", re.I),
)
_WARNING = re.compile(r"^\s*warning", re.I)


def fatal_line(text: str):
    """First line of an ngspice log that marks a failed run, or None."""
    for line in text.splitlines():
        patterns = _FATAL if _WARNING.match(line) else _ERROR + _FATAL
        if any(p.search(line) for p in patterns):
            return line.strip()
    return None


def run(deck: str, folder, name: str = "run", timeout: float = 600, extra_osdi=()) -> str:
    """Write folder/.spiceinit and folder/{name}.cir, run ngspice -b, return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text(extra_osdi))
    (folder / f"{name}.cir").write_text(deck if deck.endswith("\n") else deck + "\n")
    log = folder / f"{name}.log"
    try:
        with open(log, "wb") as out:
            proc = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder,
                                  stdin=subprocess.DEVNULL, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError as exc:
        raise NgspiceError(f"ngspice not found on PATH ({exc})") from exc
    except subprocess.TimeoutExpired as exc:
        raise NgspiceError(f"ngspice timed out after {timeout} s, log {log}") from exc
    text = log.read_bytes().decode("utf-8", errors="replace")
    bad = fatal_line(text)
    if bad is not None:
        raise NgspiceError(f"ngspice failed, log {log}: {bad}")
    if proc.returncode != 0:
        tail = next((l.strip() for l in reversed(text.splitlines()) if l.strip()), "")
        raise NgspiceError(f"ngspice exited with {proc.returncode}, log {log}: {tail}")
    return text


_NAME = r"[A-Za-z_][A-Za-z0-9_.]*(?:\([A-Za-z0-9_.#,:]*\))?"
_LINE = re.compile(rf"^\s*({_NAME})\s*=(.*)$")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def figures(text: str, required=None) -> dict:
    """Every `name = number` line of a log; the last occurrence of a name wins."""
    found = {}
    for line in text.splitlines():
        m = _LINE.match(line)
        if not m:
            continue
        name, rest = m.group(1), m.group(2).split()
        value = float(rest[0]) if rest and _NUMBER.fullmatch(rest[0]) else math.nan
        if not math.isfinite(value):
            raise NgspiceError(f"unreadable value for {name}: {line.strip()!r}")
        found[name] = value
    missing = [n for n in (required or ()) if n not in found]
    if missing:
        raise NgspiceError(f"missing figures: {', '.join(missing)}")
    return found


def wrdata(path) -> dict:
    """Columns of a file written by `wrdata` with wr_singlescale and wr_vecnames set."""
    import numpy as np

    path = Path(path)
    try:
        with open(path) as f:
            names = f.readline().split()
            data = np.loadtxt(f, ndmin=2)
    except (OSError, ValueError) as exc:
        raise NgspiceError(f"cannot read {path}: {exc}") from exc
    if not names or data.shape[0] == 0 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise NgspiceError(f"malformed wrdata file {path}")
    return {n: data[:, i] for i, n in enumerate(names)}


def transient_fallback(text: str) -> bool:
    """True if ngspice reached an operating point only by its transient
    fallback, whose end state has given AC figures far off a Newton solve."""
    return bool(re.search(r"^\s*Note: Transient op started", text, re.M))


def analyses_finished(text: str) -> int:
    """How many analyses of a run wrote their rows."""
    return len(re.findall(r"^\s*No\. of Data Rows\s*:\s*[1-9]", text, re.M))
