"""Trim yield of FULCRA from the Verilog-A model's equations, over mismatch-like draws.

Usage: python -m fulcra.trim_yield RUN OUTDIR

RUN is a sign-off run folder of signoff/fulcra.toml: its model bench at typ
gives the parameters, and its 30-sample TC run gives the untrimmed VREF spread
that scales the draws. OUTDIR receives yield.md and yield.png.
"""

import json
import re
import sys
from pathlib import Path

import numpy as np

from . import model
from .signoff_run import RunError, commit, run_time
from .tc import box_tc_ppm

DRAWS = 10_000
SEED = 1
TARGET = 1.200
TRIM_LIMIT_MV = 5.0
TC_LIMIT = 60.0
TEMPS = np.array([-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125], dtype=float)
UNTRIMMED_CODE = 16

# shape of the draws: the kit's 10% area sigma a unit, Q2 averaging eight units,
# and 0.5% for the mirror's two 20 um2 LV PMOS at gm/ID near 20
AREA_SIGMA = 0.10
MIRROR_SIGMA = 0.005


def sample_figures(run: Path) -> tuple:
    """Untrimmed VREF and trimmed TC of each mismatch sample of the TC bench at typ."""
    folders = sorted((Path(run) / "spec" / "tc").glob("typ_sample_*"))
    if len(folders) < 10:
        raise ValueError(f"{run}: {len(folders)} mismatch samples of the TC bench, need at least 10")
    mid, tc = [], []
    for folder in folders:
        log = folder / "command.log"
        try:
            text = log.read_text()
        except OSError as exc:
            raise ValueError(f"cannot read {log}: {exc}") from exc
        values = {}
        for name in ("vref_mid_v", "tc_ppm"):
            found = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.M)
            if not found:
                raise ValueError(f"{log}: no {name}")
            values[name] = float(found.group(1))
        mid.append(values["vref_mid_v"])
        tc.append(values["tc_ppm"])
    return np.array(mid), np.array(tc)


def model_parameters(run: Path) -> dict:
    path = Path(run) / "spec" / "model" / "typ" / "params.json"
    try:
        params = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise ValueError(f"cannot read the fitted model at {path}: {exc}") from exc
    return params


def draws(count: int, seed: int, scale: float) -> dict:
    rng = np.random.default_rng(seed)
    normal = rng.standard_normal((3, count))
    return {"area1": np.exp(scale * AREA_SIGMA * normal[0]),
            "area2": np.exp(scale * AREA_SIGMA / np.sqrt(model.AREA_RATIO) * normal[1]),
            "mirror": 1 + scale * MIRROR_SIGMA * normal[2]}


def untrimmed_sigma(params: dict, mismatch: dict) -> float:
    return float(np.std(model.vref(params, UNTRIMMED_CODE, 27.0, **mismatch), ddof=1))


def trim(params: dict, mismatch: dict) -> dict:
    """Nearest R2 code at 27 C for each draw (a tie goes to the lower code), its
    27 C error, and the box TC over -40 to 125 C at that code."""
    at_27 = np.array([model.vref(params, code, 27.0, **mismatch) for code in range(32)])
    if not np.all(np.isfinite(at_27)):
        raise ValueError("model gave a non-finite VREF")
    code = np.argmin(np.abs(at_27 - TARGET), axis=0)
    count = at_27.shape[1]
    error = at_27[code, np.arange(count)] - TARGET
    curves = np.empty((count, TEMPS.size))
    for chosen in np.unique(code):
        picked = code == chosen
        subset = {name: values[picked] for name, values in mismatch.items()}
        curves[picked] = np.array([model.vref(params, int(chosen), t, **subset) for t in TEMPS]).T
    tc = np.array([box_tc_ppm(TEMPS, curve, TARGET) for curve in curves])
    return {"code": code, "error_mv": error * 1e3, "tc_ppm": tc}


def summary(error_mv, tc_ppm) -> dict:
    error_mv, tc_ppm = np.asarray(error_mv, dtype=float), np.asarray(tc_ppm, dtype=float)
    if error_mv.size == 0 or error_mv.shape != tc_ppm.shape:
        raise ValueError("error and TC arrays must be non-empty and of equal length")
    if not (np.all(np.isfinite(error_mv)) and np.all(np.isfinite(tc_ppm))):
        raise ValueError("error or TC holds NaN or inf")
    trimmed = np.abs(error_mv) <= TRIM_LIMIT_MV
    return {"draws": int(error_mv.size), "trimmed": int(trimmed.sum()),
            "trimmed_share": float(trimmed.mean()), "worst_error_mv": float(np.max(np.abs(error_mv))),
            "tc_median": float(np.median(tc_ppm)), "tc_p90": float(np.percentile(tc_ppm, 90)),
            "tc_p99": float(np.percentile(tc_ppm, 99)), "tc_max": float(np.max(tc_ppm)),
            "tc_share": float(np.mean(tc_ppm <= TC_LIMIT))}


def write(out: Path, run: str, result: dict, stats: dict, sample_sigma: float, scale: float,
          samples_tc) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=80)
    axes[0].hist(result["error_mv"], bins=60, color="tab:blue")
    axes[0].axvline(-TRIM_LIMIT_MV, color="k", ls="--")
    axes[0].axvline(TRIM_LIMIT_MV, color="k", ls="--")
    axes[0].set_xlabel("VREF after trim at 27 C - 1.200 V (mV)")
    axes[1].hist(result["tc_ppm"], bins=60, color="tab:orange", label="model draws")
    axes[1].axvline(TC_LIMIT, color="k", ls="--")
    axes[1].set_xlabel("box TC after trim (ppm/C)")
    for axis in axes:
        axis.set_ylabel("draws")
    figure.suptitle(f"Trim yield, {stats['draws']} draws of the model at typ", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "yield.png")
    plt.close(figure)

    samples_tc = np.asarray(samples_tc)
    lines = [
        "# Trim yield from the model",
        "",
        "Generated by `make yield` (fulcra/trim_yield.py); do not edit.",
        "",
        f"Model parameters from the model bench at typ in {run}, and the draws",
        f"scaled so that the model's untrimmed VREF sigma at code {UNTRIMMED_CODE} equals that run's 30-sample",
        f"TC bench ({sample_sigma * 1e3:.1f} mV). The draws vary Q1's and Q2's saturation current",
        f"({AREA_SIGMA * 100:.0f}% and {AREA_SIGMA * 100 / np.sqrt(model.AREA_RATIO):.1f}% sigma before scaling) and the core mirror's ratio",
        f"({MIRROR_SIGMA * 100:.1f}%), with a scale of {scale:.3f}; seed {SEED}. Each draw takes the nearest of the 32 R2",
        "codes at 27 C, as `make trim` does on the transistors, and its box TC over -40 to 125 C at that code.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Draws | {stats['draws']} |",
        f"| Trimmed within {TRIM_LIMIT_MV:g} mV of 1.200 V | {stats['trimmed']} ({stats['trimmed_share'] * 100:.2f}%) |",
        f"| Draws the R2 range cannot trim | {stats['draws'] - stats['trimmed']} |",
        f"| Largest error after trim, failures included | {stats['worst_error_mv']:.2f} mV |",
        f"| TC median, 90th and 99th percentile | {stats['tc_median']:.1f}, {stats['tc_p90']:.1f}, {stats['tc_p99']:.1f} ppm/C |",
        f"| TC largest | {stats['tc_max']:.1f} ppm/C |",
        f"| TC at or below {TC_LIMIT:g} ppm/C | {stats['tc_share'] * 100:.2f}% |",
        f"| Transistor samples' TC, median and largest (same run) | {np.median(samples_tc):.1f}, {np.max(samples_tc):.1f} ppm/C |",
        "",
        "The model holds area and mirror mismatch only. The transistor samples also carry MOS",
        "offsets that change with temperature, and resistor mismatch, so the model's TC spread is",
        "narrower than theirs. Its trim share answers whether the R2 range covers the spread.",
        "",
        "![Trim yield](yield.png)",
        "",
    ]
    (out / "yield.md").write_text("\n".join(lines))


def main(argv) -> int:
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = Path(argv[1]), Path(argv[2])
    try:
        params = model_parameters(run)
        mid, samples_tc = sample_figures(run)
        sample_sigma = float(np.std(mid, ddof=1))
        scale = sample_sigma / untrimmed_sigma(params, draws(DRAWS, SEED, 1.0))
        result = trim(params, draws(DRAWS, SEED, scale))
        stats = summary(result["error_mv"], result["tc_ppm"])
    except ValueError as exc:
        print(f"yield: {exc}", file=sys.stderr)
        return 1
    try:
        named = (f"the sign-off run of signoff/fulcra.toml at commit {commit(run)}, its report dated"
                 f" {run_time(run / 'report.json'):%Y-%m-%d %H:%M} UTC by file time")
    except (RunError, OSError) as exc:
        print(f"yield: cannot name the run: {exc}", file=sys.stderr)
        return 1
    write(out, named, result, stats, sample_sigma, scale, samples_tc)
    print(json.dumps(stats, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
