"""The datasheet's plots, one PNG each."""

from pathlib import Path

import numpy as np

from .datasheet_benches import RAMPS, STARTUP_TEMPS
from .datasheet_runs import CORNERS, DatasheetError
from .settling import SettlingError, supply_edges

COLOURS = {"typ": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 3.2)
DPI = 80
LINE_LEVELS = (3.0, 3.6)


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


def plot_ramps(ramps: dict, folder: Path, until: float = 40e-6) -> str:
    plt = _pyplot()
    fig, axis = plt.subplots(figsize=SIZE)
    styles = dict(zip(RAMPS, ["-", "--"]))
    for (corner, ramp), run in ramps.items():
        data = run["record"]
        keep = data["time"] <= until
        axis.plot(data["time"][keep] * 1e6, data["v(vref)"][keep], styles[ramp], color=COLOURS[corner],
                  label=f"{corner}, {RAMPS[ramp]} ramp")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VREF (V)")
    axis.legend(ncol=2, fontsize=7, loc="lower right")
    _save(fig, folder / "ramps.png")
    return "ramps.png"


def plot_hold_sweep(sweep: dict, folder: Path) -> str:
    """VREF (top) and the hold detector's output (bottom) over the supply sweep, VDD in grey."""
    plt = _pyplot()
    fig, axes = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    styles = {STARTUP_TEMPS[0]: "-", STARTUP_TEMPS[1]: "--"}
    for (corner, temp), run in sweep.items():
        data = run["record"]
        time = data["time"] * 1e3
        axes[0].plot(time, data["v(vref)"], styles[temp], color=COLOURS[corner], label=f"{corner}, {temp} C")
        axes[1].plot(time, data["v(xfix.xbench.xcore.hold)"], styles[temp], color=COLOURS[corner])

    # supply, the same sweep in every run
    data = next(iter(sweep.values()))["record"]
    axes[1].plot(data["time"] * 1e3, data["v(xfix.xbench.vdd)"], ":", color="grey", label="VDD")
    axes[0].set_ylabel("VREF (V)")
    axes[1].set_ylabel("hold (V)")
    axes[1].set_xlabel("time (ms)")
    # beside the axes, since the six curves fill both panels
    for axis in axes:
        axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    _save(fig, folder / "hold_sweep.png")
    return "hold_sweep.png"


def plot_line(line: dict, folder: Path, before: float = 5e-6, after: float = 20e-6) -> str:
    """VREF's change from its level at the start of each supply edge, up (left) and down (right)."""
    plt = _pyplot()
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner in CORNERS:
        data = line[corner]["record"]
        time, vref = data["time"], data["v(vref)"]
        try:
            edges = supply_edges(time, data["v(sup)"], *LINE_LEVELS)
        except SettlingError as exc:
            raise DatasheetError(f"line record of {corner}: {exc}") from exc
        if len(edges) != 2:
            raise DatasheetError(f"line record of {corner} has {len(edges)} supply edges, not 2")
        for axis, (first, _) in zip(axes, edges):
            keep = (time >= time[first] - before) & (time <= time[first] + after)
            axis.plot((time[keep] - time[first]) * 1e6, (vref[keep] - vref[first]) * 1e3,
                      color=COLOURS[corner], label=corner)
    for axis, title in zip(axes, ["VDD 3.0 to 3.6 V", "VDD 3.6 to 3.0 V"]):
        axis.set_title(title)
        axis.set_xlabel("time from the edge (us)")
    axes[0].set_ylabel("VREF change (mV)")
    axes[0].legend()
    _save(fig, folder / "line.png")
    return "line.png"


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
