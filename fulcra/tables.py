"""Design tables for FULCRA: MOS gm/ID and current density, npn13G2 VBE over temperature.

Usage: python -m fulcra.tables OUTDIR
"""

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .ngspice import NgspiceError, figures, ngspice_dir, run, wrdata

CORNERS = {
    "typ": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt"),
    "ss": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss"),
    "ff": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff"),
}
MOS = {  # device: (polarity, max |VGS|, lengths in um)
    "lv_nmos": (+1, 1.2, (0.13, 0.5, 1, 2, 5, 10)),
    "lv_pmos": (-1, 1.2, (0.13, 0.5, 1, 2, 5, 10)),
    "hv_nmos": (+1, 2.5, (0.5, 1, 2, 5, 10)),
    "hv_pmos": (-1, 2.5, (0.5, 1, 2, 5, 10)),
}
W_UM = 5.0
VDS = 0.6
VGS_STEP = 0.01
TEMPS = (27, -40, 125)
L_HOT_COLD = 2.0
NPN_TEMPS = (-40, 125, 5)
MOS_COLUMNS = ["temp_c", "l_um", "vgs_v", "id_per_square_a", "gm_over_id"]
NPN_COLUMNS = ["temp_c", "vbe_1u_one_unit_v", "vbe_1u_eight_units_v", "dvbe_v", "vbe_2u_one_unit_v",
               "vbe_ptat_one_unit_v", "dvbe_ptat_v"]

# The core runs at dVBE/R1, so the gain is taken at a PTAT current over rppd's TC1.
PTAT_CURRENT = "1u*(temper+273.15)/300.15/(1+1.7e-4*(temper-27))"


def header(title: str, corner: str) -> str:
    c = CORNERS[corner]
    models = ngspice_dir() / "models"
    libs = [("cornerMOSlv.lib", c["mos"]), ("cornerMOShv.lib", c["mos"]),
            ("cornerRES.lib", c["res"]), ("cornerCAP.lib", c["cap"]),
            ("cornerHBT.lib", c["hbt"]), ("cornerDIO.lib", c["dio"])]
    return "\n".join([title] + [f".lib {models / f} {s}" for f, s in libs]) + "\n"


def _tname(t):
    return f"m{-t}" if t < 0 else str(t)


def mos_deck(device: str, corner: str) -> str:
    pol, vmax, lengths = MOS[device]
    lines = [header(f"FULCRA gm/ID table sg13_{device} {corner}", corner).rstrip()]
    # the sweep source is oriented so that the swept value is |VGS| for both polarities
    lines.append("Vg g 0 0" if pol > 0 else "Vg 0 g 0")
    for i, l in enumerate(lengths, 1):
        lines.append(f"Vd{i} d{i} 0 {VDS}" if pol > 0 else f"Vd{i} 0 d{i} {VDS}")
        lines.append(f"XM{i} d{i} g 0 0 sg13_{device} w={W_UM:g}u l={l:g}u ng=1")
    vecs = " ".join(f"i(vd{i})" for i in range(1, len(lengths) + 1))
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for t in TEMPS:
        lines += [f"option temp={t}", f"dc vg 0 {vmax:g} {VGS_STEP:g}",
                  f"wrdata mos_{_tname(t)}.dat {vecs}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mos_rows(device: str, folder: Path) -> list:
    _, vmax, lengths = MOS[device]
    rows = []
    for t in TEMPS:
        data = wrdata(folder / f"mos_{_tname(t)}.dat")
        vgs = data["v-sweep"]
        if abs(vgs[0]) > 1e-9 or abs(vgs[-1] - vmax) > 1e-6:
            raise NgspiceError(f"{folder}: sweep covers {vgs[0]}..{vgs[-1]} V, not 0..{vmax} V")
        for i, l in enumerate(lengths, 1):
            if t != 27 and l != L_HOT_COLD:
                continue
            i_d = -data[f"i(vd{i})"]
            if np.any(i_d <= 0):
                raise NgspiceError(f"{folder}: non-positive drain current for L={l} um at {t} C")
            gm_id = np.gradient(np.log(i_d), vgs)
            for v, j, g in zip(vgs, i_d / (W_UM / l), gm_id):
                rows.append((t, l, round(float(v), 6), float(j), float(g)))
    return rows


def npn_deck(corner: str) -> str:
    lines = [header(f"FULCRA npn13G2 VBE table {corner}", corner).rstrip(),
             "I1 0 b1 1u", "XQ1 b1 b1 0 0 npn13G2 Nx=1", "I8 0 b8 1u"]
    lines += [f"XQ8_{k} b8 b8 0 0 npn13G2 Nx=1" for k in range(1, 9)]
    lines += ["I2 0 b2 2u", "XQ2 b2 b2 0 0 npn13G2 Nx=1",
              f"BP1 0 p1 I={PTAT_CURRENT}", "XQP1 p1 p1 0 0 npn13G2 Nx=1",
              f"BP8 0 p8 I={PTAT_CURRENT}"]
    lines += [f"XQP8_{k} p8 p8 0 0 npn13G2 Nx=1" for k in range(1, 9)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "dc temp {} {} {}".format(*NPN_TEMPS), "wrdata npn.dat v(b1) v(b8) v(b2) v(p1) v(p8)",
              "option temp=27", "op", "print v(b1) v(b8) v(b2)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def npn_rows(folder: Path) -> list:
    data = wrdata(folder / "npn.dat")
    t = data["temp-sweep"]
    expected = np.arange(NPN_TEMPS[0], NPN_TEMPS[1] + 1, NPN_TEMPS[2])
    if t.shape != expected.shape or np.max(np.abs(t - expected)) > 1e-6:
        raise NgspiceError(f"{folder}: unexpected temperature sweep {t[0]}..{t[-1]}")
    v1, v8, v2, p1, p8 = (data[f"v({n})"] for n in ("b1", "b8", "b2", "p1", "p8"))
    return [(int(round(a)), b, c, b - c, d, e, e - f) for a, b, c, d, e, f in zip(t, v1, v8, v2, p1, p8)]


def divider_gain(temps, vbe1, dvbe, target=1.2):
    """k making vbe1 + k*dvbe equal at both temperature ends, vbg at 27 C, and target/vbg0."""
    t = np.asarray(temps, dtype=float)
    a = np.asarray(vbe1, dtype=float)
    d = np.asarray(dvbe, dtype=float)
    if not (t.ndim == 1 and t.shape == a.shape == d.shape) or t.size < 3:
        raise ValueError("temps, vbe1 and dvbe must be 1-D of equal length >= 3")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(a)) and np.all(np.isfinite(d))):
        raise ValueError("NaN or inf in input")
    order = np.argsort(t)
    t, a, d = t[order], a[order], d[order]
    if np.any(np.diff(t) <= 0) or not t[0] <= 27 <= t[-1]:
        raise ValueError("temperatures must be distinct and span 27 C")
    if d[-1] == d[0]:
        raise ValueError("dvbe is equal at both ends")
    k = (a[0] - a[-1]) / (d[-1] - d[0])
    vbg = a + k * d
    near = np.argsort(np.abs(t - 27))[:3]  # quadratic through the three nearest points
    vbg0 = float(np.polyval(np.polyfit(t[near] - 27, vbg[near], 2), 0.0))
    return float(k), vbg0, target / vbg0


def _write(path: Path, columns, rows):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(columns)
        for r in rows:
            w.writerow([x if isinstance(x, int) else f"{x:.10g}" for x in r])


def build(outdir) -> dict:
    """Run all decks (at most 2 at once), write the CSV files, return summary figures."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    jobs = {}
    for corner in CORNERS:
        jobs[("npn", corner)] = (npn_deck(corner), outdir / f"run_npn_{corner}")
        for device in MOS:
            jobs[(device, corner)] = (mos_deck(device, corner), outdir / f"run_mos_{device}_{corner}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(run, deck, folder) for key, (deck, folder) in jobs.items()}
        logs = {key: f.result() for key, f in futures.items()}
    summary = {}
    for corner in CORNERS:
        for device in MOS:
            rows = mos_rows(device, jobs[(device, corner)][1])
            _write(outdir / f"mos_{device}_{corner}.csv", MOS_COLUMNS, rows)
        rows = npn_rows(jobs[("npn", corner)][1])
        _write(outdir / f"npn_vbe_{corner}.csv", NPN_COLUMNS, rows)
        op = figures(logs[("npn", corner)], required=["v(b1)", "v(b8)", "v(b2)"])
        t, v1, vp, dvp = (np.array([r[i] for r in rows]) for i in (0, 1, 5, 6))
        k, vbg0, gain = divider_gain(t, vp, dvp)
        summary[corner] = dict(k=k, vbg0=vbg0, gain=gain, vbe_m40=float(v1[0]),
                               vbe_27=op["v(b1)"], vbe_125=float(v1[-1]),
                               dvbe_27=op["v(b1)"] - op["v(b8)"])
    return summary


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m fulcra.tables OUTDIR", file=sys.stderr)
        return 2
    try:
        summary = build(argv[0])
    except NgspiceError as exc:
        print(f"fulcra.tables: {exc}", file=sys.stderr)
        return 1
    print(f"tables written to {argv[0]}")
    print("corner  k(2R2/R1)  vbg0@27C [V]  gain 1+RA/RB  VBE1u -40/27/125 C [V]    dVBE@27C [mV]")
    for corner, s in summary.items():
        print(f"{corner:6s}  {s['k']:9.4f}  {s['vbg0']:12.6f}  {s['gain']:12.6f}  "
              f"{s['vbe_m40']:.5f}/{s['vbe_27']:.5f}/{s['vbe_125']:.5f}  {s['dvbe_27'] * 1e3:13.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
