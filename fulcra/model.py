"""FULCRA behavioural model: block benches, parameter fit, equations and comparison.

The equations here are the ones in model/fulcra.va, so that long records such as
the trim yield can run in Python and the bench can check the two against each other.
"""

import math
from pathlib import Path

import numpy as np

from .ngspice import NgspiceError, wrdata

T_NOMINAL = 27.0
KELVIN = 273.15
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
BLOCK_TEMPS = (-40, 125, 5)   # dc temp sweep of the block benches
BRANCH_CURRENT = 1e-6         # Q1's collector current at 27 C
AREA_RATIO = 8                # Q2 units over Q1 units
MIRROR_DEVICE = "sg13_lv_pmos w=2u l=10u ng=1"
MIRROR_GATES = 3.5            # MP1, MP3 and ML1, and MPS1 at half width, on Q1's mirror node

# unit counts of brokaw_resistors
R1_UNITS = 8
R2_FIXED_UNITS = 19          # segments of 8, 4, 2, 1 and a half unit below
RA_UNITS = 6
RB_UNITS = 40
R2_BITS = 5
R2_CODES = (0, 1, 2, 4, 8, 16, 31)   # each bit alone, both ends

# unit counts of the R4 string in v_to_i: six fixed, segments of 8, 4, 2 and 1 trim units
R4_BITS = 4
R4_TRIM_UNITS = 15

# a PTAT current over rppd's TC1, as the core runs
PTAT = f"{BRANCH_CURRENT:g}*(temper+{KELVIN})/{T_NOMINAL + KELVIN}/(1+1.7e-4*(temper-{T_NOMINAL:g}))"


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, dtype=float) + KELVIN)


def popcount(code: int) -> int:
    return bin(int(code)).count("1")


# block benches

def _control(data_file: str, vectors: list) -> list:
    start, stop, step = BLOCK_TEMPS
    return [".control", "set wr_singlescale", "set wr_vecnames",
            f"dc temp {start} {stop} {step}", f"wrdata {data_file} " + " ".join(vectors),
            ".endc", ".end"]


def device_deck(header: Path, vdd: float) -> str:
    """One npn13G2 unit at Q1's current and one at an eighth of it, and one unit
    of the core mirror's LV PMOS at Q1's current, over temperature.

    The collector-base source carries the base current, so IC = IX - IB exactly.
    A diode-connected unit sets the PMOS gate; the unit under test has its drain
    0.25 V under the supply, as in the mirror, and its gate source reads the gate
    current that it sends into the node.
    """
    lines = ["* FULCRA model fit: npn13G2 unit VBE at two currents, mirror gate current",
             f".include {header}",
             f"Bhigh 0 ch I={PTAT}", "Vbase_high ch bh 0", "XQhigh ch bh 0 0 npn13G2 Nx=1 selft=0",
             f"Blow 0 cl I={PTAT}/{AREA_RATIO}", "Vbase_low cl bl 0", "XQlow cl bl 0 0 npn13G2 Nx=1 selft=0",
             f"Vsupply vdd 0 {vdd}", f"Bdiode pg 0 I={PTAT}", f"XMdiode pg pg vdd vdd {MIRROR_DEVICE}",
             f"Vdrain vdd pd {0.25}", "Vgate pg pt 0", f"XMmirror pd pt vdd vdd {MIRROR_DEVICE}"]
    lines += _control("devices.dat", ["v(bh)", "v(bl)", "i(vbase_high)", "i(vbase_low)", "i(vgate)"])
    return "\n".join(lines) + "\n"


def device_table(folder: Path) -> dict:
    """Temperature, collector current, VBE and base current of both units, and
    the gate current that one mirror unit sends into its gate node."""
    data = wrdata(Path(folder) / "devices.dat")
    temp = _temperatures(data, folder)
    kelvin = temp + KELVIN
    high = BRANCH_CURRENT * kelvin / (T_NOMINAL + KELVIN) / (1 + 1.7e-4 * (temp - T_NOMINAL))
    table = {"temp": temp}
    for name, drive, base, vbe in (("high", high, "i(vbase_high)", "v(bh)"),
                                   ("low", high / AREA_RATIO, "i(vbase_low)", "v(bl)")):
        ib = data[base]
        if np.any(ib <= 0) or np.any(ib >= drive):
            raise NgspiceError(f"{folder}: base current of the {name} unit out of range")
        table[f"ic_{name}"] = drive - ib
        table[f"ib_{name}"] = ib
        table[f"vbe_{name}"] = data[vbe]
    table["gate"] = -data["i(vgate)"]
    if np.any(table["gate"] <= 0):
        raise NgspiceError(f"{folder}: mirror gate current is not into the gate node")
    return table


def _temperatures(data: dict, folder) -> np.ndarray:
    start, stop, step = BLOCK_TEMPS
    expected = np.arange(start, stop + step / 2, step)
    temp = data.get("temp-sweep")
    if temp is None or temp.shape != expected.shape or np.max(np.abs(temp - expected)) > 1e-6:
        raise NgspiceError(f"{folder}: temperature sweep is not {start} to {stop} C")
    return temp


def _bit_sources(prefix: str, node: str, code: int, width: int) -> list:
    return [f"V{prefix}_{k} {node}{k} 0 {{vdd_logic*{(code >> k) & 1}}}" for k in range(width)]


def resistor_deck(header: Path, netlist: Path) -> str:
    """brokaw_resistors at every R2 code, the two branches' PTAT currents into e1 and e2."""
    lines = ["* FULCRA model fit: brokaw_resistors at every R2 code", f".include {header}",
             f".include {netlist}"]
    vectors = []
    for code in R2_CODES:
        lines += _bit_sources(f"bit{code}", f"trim{code}_", code, R2_BITS)
        bits = " ".join(f"trim{code}_{k}" for k in range(R2_BITS))
        lines += [f"Xarray{code} vsns{code} vbg{code} e1_{code} e2_{code} 0 {bits} brokaw_resistors",
                  f"Vsns{code} vsns{code} 0 1.2",
                  f"Bq1_{code} 0 e1_{code} I={PTAT}", f"Bq2_{code} 0 e2_{code} I={PTAT}"]
        vectors += [f"v(e1_{code})", f"v(e2_{code})", f"v(vbg{code})", f"i(vsns{code})"]
    lines += _control("resistors.dat", vectors)
    return "\n".join(lines) + "\n"


def resistor_table(folder: Path) -> dict:
    """R1, R2 at each code, RA and RB over temperature, in ohms."""
    data = wrdata(Path(folder) / "resistors.dat")
    temp = _temperatures(data, folder)
    current = _bench_current(temp)
    r2 = np.empty((len(R2_CODES), temp.size))
    r1, ra, rb = [], [], []
    for row, code in enumerate(R2_CODES):
        e1, e2, vbg = data[f"v(e1_{code})"], data[f"v(e2_{code})"], data[f"v(vbg{code})"]
        divider = -data[f"i(vsns{code})"]
        if np.any(divider <= 0):
            raise NgspiceError(f"{folder}: no divider current at code {code}")
        r2[row] = e1 / (2 * current)
        r1.append((e2 - e1) / current)
        ra.append((1.2 - vbg) / divider)
        rb.append(vbg / divider)
    table = {"temp": temp, "r2": r2, "r1": np.mean(r1, axis=0),
             "ra": np.mean(ra, axis=0), "rb": np.mean(rb, axis=0)}
    for name in ("r1", "ra", "rb"):
        if np.any(table[name] <= 0):
            raise NgspiceError(f"{folder}: {name} is not positive")
    if np.any(r2 <= 0):
        raise NgspiceError(f"{folder}: R2 is not positive")
    return table


def _bench_current(temp):
    return BRANCH_CURRENT * (temp + KELVIN) / (T_NOMINAL + KELVIN) / (1 + 1.7e-4 * (temp - T_NOMINAL))


def r4_deck(header: Path, netlist: Path, vdd: float) -> str:
    """v_to_i at every R4 code from an ideal 1.200 V, biased as in the core."""
    lines = ["* FULCRA model fit: v_to_i at every R4 code", f".include {header}",
             f".include {netlist}", f"Vsupply vdd 0 {vdd}", "Vref vref 0 1.2",
             "* bias as the core makes it",
             "XMbias vbp vbp vdd vdd sg13_lv_pmos w=2u l=10u ng=1",
             "Ibias vbp 0 1u",
             "XRcascode vdd pc 0 rppd w=0.5u l=705u b=0",
             "XMcascode vcp vcp pc vdd sg13_hv_pmos w=4u l=1u ng=1",
             "Icascode vcp 0 1u"]
    vectors = []
    for code in range(2 ** R4_BITS):
        lines += _bit_sources(f"bit{code}", f"trim{code}_", code, R4_BITS)
        bits = " ".join(f"trim{code}_{k}" for k in range(R4_BITS))
        lines += [f"Xvtoi{code} vdd 0 vref vr4_{code} vr4_{code} drain{code} vbp vcp {bits} v_to_i",
                  f"Vdrain{code} vdd drain{code} 1"]
        vectors += [f"v(vr4_{code})", f"i(vdrain{code})"]
    lines += _control("r4.dat", vectors)
    return "\n".join(lines) + "\n"


def r4_table(folder: Path) -> dict:
    """R4 at each code and the loop's input offset, over temperature."""
    data = wrdata(Path(folder) / "r4.dat")
    temp = _temperatures(data, folder)
    r4 = np.empty((2 ** R4_BITS, temp.size))
    offset = np.empty_like(r4)
    for code in range(2 ** R4_BITS):
        vr4, current = data[f"v(vr4_{code})"], data[f"i(vdrain{code})"]
        if np.any(current <= 0):
            raise NgspiceError(f"{folder}: no R4 current at code {code}")
        r4[code] = vr4 / current
        offset[code] = vr4 - 1.2
    return {"temp": temp, "r4": r4, "offset": offset}


# fit

def _quadratic_tc(temp, values):
    """value = v0 (1 + tc1 dT + tc2 dT^2), dT from 27 C."""
    dt = np.asarray(temp, dtype=float) - T_NOMINAL
    c2, c1, c0 = np.polyfit(dt, np.asarray(values, dtype=float), 2)
    return float(c0), float(c1 / c0), float(c2 / c0)


def fit_vbe(temp, ic_high, vbe_high, ic_low, vbe_low) -> dict:
    """nf, tnf, is, ea and xis of VBE = n(T) VT ln(IC/IS) + (1 + tnf dT)(ea (1 - T/T0) - xis VT ln(T/T0)).

    n(T) = nf (1 + tnf dT) comes from the two-current delta-VBE alone, then IS, EA and
    XIS from both tables by linear least squares.
    """
    arrays = [np.asarray(a, dtype=float) for a in (temp, ic_high, vbe_high, ic_low, vbe_low)]
    temp, ic_high, vbe_high, ic_low, vbe_low = arrays
    if any(a.ndim != 1 or a.shape != temp.shape for a in arrays) or temp.size < 4:
        raise ValueError("VBE table: columns must be 1-D, of equal length, at least 4 rows")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("VBE table holds NaN or inf")
    if np.any(ic_high <= 0) or np.any(ic_low <= 0) or np.any(np.isclose(ic_high, ic_low)):
        raise ValueError("VBE table: currents must be positive and differ")
    order = np.argsort(temp)
    temp, ic_high, vbe_high, ic_low, vbe_low = (a[order] for a in arrays)
    if np.unique(temp).size != temp.size:
        raise ValueError("VBE table: repeated temperature")

    vt = thermal_voltage(temp)
    dt = temp - T_NOMINAL
    n = (vbe_high - vbe_low) / (vt * np.log(ic_high / ic_low))
    slope, intercept = np.polyfit(dt, n, 1)
    nf, tnf = float(intercept), float(slope / intercept)

    n_t = nf * (1 + tnf * dt)
    ratio = (temp + KELVIN) / (T_NOMINAL + KELVIN)
    scale = 1 + tnf * dt
    rows, targets = [], []
    for ic, vbe in ((ic_high, vbe_high), (ic_low, vbe_low)):
        rows.append(np.column_stack([-n_t * vt, scale * (1 - ratio), -scale * vt * np.log(ratio)]))
        targets.append(vbe - n_t * vt * np.log(ic))
    solution, *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(targets), rcond=None)
    log_is, ea, xis = (float(x) for x in solution)
    return {"nf": nf, "tnf": tnf, "is": math.exp(log_is), "ea": ea, "xis": xis}


def fit_beta(temp, ic, ib) -> tuple:
    """beta0 and xtb of beta = beta0 (T/T0)^xtb."""
    temp, ic, ib = (np.asarray(a, dtype=float) for a in (temp, ic, ib))
    if np.any(ic <= 0) or np.any(ib <= 0):
        raise ValueError("beta: currents must be positive")
    ratio = (temp + KELVIN) / (T_NOMINAL + KELVIN)
    xtb, log_beta = np.polyfit(np.log(ratio), np.log(ic / ib), 1)
    return float(math.exp(log_beta)), float(xtb)


def string_voltage(code: int, current, unit, ron, gate, leak, slope_voltage, vt):
    """Voltage across the R2 trim string (segments and switches) carrying current.

    An on switch leaks gate current into the string, which flows down through
    every segment below it. An off switch leaks leak exp(-vs / slope_voltage)
    (1 - exp(-vds / VT)) past its segment, vs being its source's voltage.
    """
    source = 0.0
    for k in range(R2_BITS):
        above = sum((code >> j) & 1 for j in range(k + 1, R2_BITS))
        flowing = current + gate * above
        if (code >> k) & 1:
            source = source + flowing * ron
        else:
            segment = 2 ** k / 2 * unit
            vds = flowing * segment
            shunt = leak * np.exp(-source / slope_voltage) * (1 - np.exp(-vds / vt))
            source = source + (flowing - shunt) * segment
    return source


def fit_resistors(table: dict) -> dict:
    """Unit resistance, and the trim switches' on-resistance and off-leakage over temperature.

    runit comes from R1, RA and RB. The switches are identical, so one on-resistance
    and one leakage law serve every bit; they are fitted to R2 at the bench's codes.
    """
    from scipy.optimize import least_squares

    temp, r2 = np.asarray(table["temp"], dtype=float), np.asarray(table["r2"], dtype=float)
    unit = (table["r1"] / R1_UNITS + table["ra"] / RA_UNITS + table["rb"] / RB_UNITS) / 3
    runit, rtc1, rtc2 = _quadratic_tc(temp, unit)
    dt = temp - T_NOMINAL
    unit_t = runit * (1 + rtc1 * dt + rtc2 * dt ** 2)
    current = 2 * _bench_current(temp)
    vt = thermal_voltage(temp)

    def model(x, code):
        ron0, ron_tc1, ron_tc2, gate0, gate_tc1, log_leak, slope, nsub = x
        ron = ron0 * (1 + ron_tc1 * dt + ron_tc2 * dt ** 2)
        gate = gate0 * (1 + gate_tc1 * dt)
        leak = np.exp(log_leak + dt / slope)
        string = string_voltage(code, current, unit_t, ron, gate, leak, nsub * vt, vt)
        return (R2_FIXED_UNITS * unit_t * current + string) / current

    def residuals(x):
        return np.concatenate([model(x, code) - r2[row] for row, code in enumerate(R2_CODES)])

    start = [50.0, 3e-3, 0.0, 1e-9, 0.0, math.log(1e-9), 15.0, 1.3]
    low = [0.0, -0.02, -1e-3, -1e-6, -0.02, math.log(1e-15), 3.0, 0.5]
    high = [1e4, 0.02, 1e-3, 1e-6, 0.02, math.log(1e-5), 100.0, 20.0]
    result = least_squares(residuals, start, bounds=(low, high), x_scale="jac")
    if not result.success:
        raise ValueError(f"R2 switch fit did not converge: {result.message}")
    ron0, ron_tc1, ron_tc2, gate0, gate_tc1, log_leak, slope, nsub = (float(v) for v in result.x)
    return {"runit": runit, "rtc1": rtc1, "rtc2": rtc2, "ron": ron0, "ron_tc1": ron_tc1,
            "ron_tc2": ron_tc2, "gate": gate0, "gate_tc1": gate_tc1, "leak": math.exp(log_leak),
            "leak_slope": slope, "nsub": nsub}


def fit_r4(table: dict) -> dict:
    """R4(code) = r4fixed + r4unit (15 - code) + r4on popcount(code), and the loop offset."""
    temp, r4 = table["temp"], table["r4"]
    codes = np.arange(2 ** R4_BITS)
    design = np.column_stack([np.ones(codes.size), R4_TRIM_UNITS - codes, [popcount(c) for c in codes]])
    fixed, unit, ron = [], [], []
    for k in range(temp.size):
        (f, u, s), *_ = np.linalg.lstsq(design, r4[:, k], rcond=None)
        fixed.append(f)
        unit.append(u)
        ron.append(s)
    r4fixed, r4fixed_tc1, r4fixed_tc2 = _quadratic_tc(temp, fixed)
    r4unit, r4unit_tc1, r4unit_tc2 = _quadratic_tc(temp, unit)
    nominal = np.argmin(np.abs(temp - T_NOMINAL))
    return {"r4fixed": r4fixed, "r4fixed_tc1": r4fixed_tc1, "r4fixed_tc2": r4fixed_tc2,
            "r4unit": r4unit, "r4unit_tc1": r4unit_tc1, "r4unit_tc2": r4unit_tc2,
            "r4on": float(np.mean(ron)), "vtoi_offset": float(np.mean(table["offset"][:, nominal]))}


def fit_gate(temp, gate) -> dict:
    """gate current = gate0 exp(g1 dT + g2 dT^2)."""
    temp, gate = np.asarray(temp, dtype=float), np.asarray(gate, dtype=float)
    if np.any(gate <= 0):
        raise ValueError("gate current must be positive")
    g2, g1, g0 = np.polyfit(temp - T_NOMINAL, np.log(gate), 2)
    return {"mirror_gate": float(math.exp(g0)), "mirror_gate_tc1": float(g1), "mirror_gate_tc2": float(g2)}


def fit(vbe: dict, resistors: dict, r4: dict) -> dict:
    """Every model parameter from the three block tables."""
    params = fit_vbe(vbe["temp"], vbe["ic_high"], vbe["vbe_high"], vbe["ic_low"], vbe["vbe_low"])
    params.update(fit_gate(vbe["temp"], vbe["gate"]))
    params["beta1"], params["xtb1"] = fit_beta(vbe["temp"], vbe["ic_high"], vbe["ib_high"])
    params["beta2"], params["xtb2"] = fit_beta(vbe["temp"], vbe["ic_low"], vbe["ib_low"])
    params.update(fit_resistors(resistors))
    params.update(fit_r4(r4))
    return params


# equations, as in model/fulcra.va

def vref(params: dict, code: int, temp_c, area1=1.0, area2=1.0, mirror=1.0):
    """VREF at R2 code and temperature. area1, area2 and mirror are mismatch factors
    (Q1's and Q2's saturation current, Q2's collector current over Q1's)."""
    p = params
    temp_c = np.asarray(temp_c, dtype=float)
    dt = temp_c - T_NOMINAL
    vt = thermal_voltage(temp_c)
    ratio = (temp_c + KELVIN) / (T_NOMINAL + KELVIN)
    n = p["nf"] * (1 + p["tnf"] * dt)
    runit = p["runit"] * (1 + p["rtc1"] * dt + p["rtc2"] * dt ** 2)
    r1 = R1_UNITS * runit
    gain = 1 + RA_UNITS / RB_UNITS
    beta1 = p["beta1"] * ratio ** p["xtb1"]
    beta2 = p["beta2"] * ratio ** p["xtb2"]

    # Q2's collector current i2 = mirror i1 - gate current on Q1's mirror node
    gate = MIRROR_GATES * p["mirror_gate"] * np.exp(p["mirror_gate_tc1"] * dt + p["mirror_gate_tc2"] * dt ** 2)
    i2 = n * vt * np.log(AREA_RATIO) / (r1 * (1 + 1 / beta2))
    for _ in range(4):
        i1 = (i2 + gate) / mirror
        i2 = n * vt * np.log(AREA_RATIO * area2 * i1 / (area1 * i2)) / (r1 * (1 + 1 / beta2))
    i1 = (i2 + gate) / mirror
    vbe1 = n * vt * np.log(i1 / (area1 * p["is"])) + (1 + p["tnf"] * dt) * (
        p["ea"] * (1 - ratio) - p["xis"] * vt * np.log(ratio))
    emitters = i1 * (1 + 1 / beta1) + i2 * (1 + 1 / beta2)
    bases = i1 / beta1 + i2 / beta2
    vbg = vbe1 + emitters * r2_resistance(p, code, temp_c, emitters)
    return gain * vbg + bases * RA_UNITS * runit


def r2_resistance(params: dict, code: int, temp_c, current):
    """R2 at a code as its current sees it, switch leakage included."""
    p = params
    temp_c = np.asarray(temp_c, dtype=float)
    dt = temp_c - T_NOMINAL
    runit = p["runit"] * (1 + p["rtc1"] * dt + p["rtc2"] * dt ** 2)
    ron = p["ron"] * (1 + p["ron_tc1"] * dt + p["ron_tc2"] * dt ** 2)
    gate = p["gate"] * (1 + p["gate_tc1"] * dt)
    leak = p["leak"] * np.exp(dt / p["leak_slope"])
    vt = thermal_voltage(temp_c)
    string = string_voltage(code, current, runit, ron, gate, leak, p["nsub"] * vt, vt)
    return R2_FIXED_UNITS * runit + string / current


def r4(params: dict, code: int, temp_c):
    p = params
    dt = np.asarray(temp_c, dtype=float) - T_NOMINAL
    fixed = p["r4fixed"] * (1 + p["r4fixed_tc1"] * dt + p["r4fixed_tc2"] * dt ** 2)
    unit = p["r4unit"] * (1 + p["r4unit_tc1"] * dt + p["r4unit_tc2"] * dt ** 2)
    return fixed + unit * (R4_TRIM_UNITS - code) + p["r4on"] * popcount(code)


def iout(params: dict, r2_code: int, r4_code: int, high: bool, temp_c):
    return (vref(params, r2_code, temp_c) + params["vtoi_offset"]) / r4(params, r4_code, temp_c) * (5 if high else 1)


# comparison

def largest_difference(temps_model, model, temps_transistors, transistors) -> tuple:
    """Largest |model - transistors| at common temperatures, and where: (volts, temp).

    Both curves must hold the same temperatures, finite values, no repeats.
    """
    curves = {}
    for name, temps, values in (("model", temps_model, model), ("transistors", temps_transistors, transistors)):
        temps = np.asarray(temps, dtype=float)
        values = np.asarray(values, dtype=float)
        if temps.ndim != 1 or temps.shape != values.shape or temps.size < 2:
            raise ValueError(f"{name}: temperatures and values must be 1-D of equal length >= 2")
        if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
            raise ValueError(f"{name}: NaN or inf")
        if np.unique(temps).size != temps.size:
            raise ValueError(f"{name}: repeated temperature")
        curves[name] = dict(zip(temps.tolist(), values.tolist()))
    if set(curves["model"]) != set(curves["transistors"]):
        raise ValueError("model and transistors are not at the same temperatures")
    worst = max(curves["model"], key=lambda t: abs(curves["model"][t] - curves["transistors"][t]))
    return abs(curves["model"][worst] - curves["transistors"][worst]), worst


# Verilog-A model

MODEL_SOURCE = Path(__file__).resolve().parents[1] / "model" / "fulcra.va"
UNIT_COUNTS = {"r1_units": R1_UNITS, "r2_fixed_units": R2_FIXED_UNITS, "ra_units": RA_UNITS,
               "rb_units": RB_UNITS, "r4_trim_units": R4_TRIM_UNITS, "area_ratio": AREA_RATIO,
               "mirror_gates": MIRROR_GATES, "tnom": T_NOMINAL}


def compile_model(folder: Path) -> Path:
    """model/fulcra.va through OpenVAF into folder/fulcra.osdi."""
    import shutil
    import subprocess

    if shutil.which("openvaf") is None:
        raise NgspiceError("openvaf not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder.resolve() / "fulcra.osdi"
    proc = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)],
                          capture_output=True, text=True, timeout=300)
    if proc.returncode != 0 or not target.is_file():
        raise NgspiceError(f"openvaf failed on {MODEL_SOURCE}: {(proc.stderr or proc.stdout).strip()[-400:]}")
    return target


def model_card(params: dict) -> str:
    values = {**params, **UNIT_COUNTS}
    lines = [".model fulcra_model fulcra"]
    lines += [f"+ {name}={value:.10g}" for name, value in sorted(values.items())]
    return "\n".join(lines)


def model_deck(header: Path, params: dict, r2_code: int, vdd: float, vdd_logic: float, temps) -> str:
    """The model in the transistor benches' fixture: supply through 10 ohm, pins through
    1 kohm, 2 pF and a comparator gate on VREF, IOUT into the diode-connected sink."""
    lines = ["* FULCRA Verilog-A model, VREF over temperature", f".include {header}",
             ".option reltol=1e-6 vntol=1e-9", model_card(params),
             "Nfulcra vdd 0 vref iout rng r2_0 r2_1 r2_2 r2_3 r2_4 r4_0 r4_1 r4_2 r4_3 fulcra_model",
             f"Vsupply sup 0 {vdd}", "Rsupply sup vdd 10", "Vrange range 0 0", "Rrange range rng 1k",
             "XCload vref 0 cap_cmim w=36.5u l=36.5u",
             "XMcomparator 0 vref 0 0 sg13_hv_nmos w=2u l=1u ng=1",
             "XMsink iout iout 0 0 sg13_hv_nmos w=1.3u l=10u ng=1"]
    for name, width, code in (("r2", R2_BITS, r2_code), ("r4", R4_BITS, 8)):
        for k in range(width):
            lines += [f"V{name}_{k} drive_{name}_{k} 0 {vdd_logic * ((code >> k) & 1)}",
                      f"R{name}_{k} drive_{name}_{k} {name}_{k} 1k"]
    lines += [".control"]
    for i, temp in enumerate(temps):
        lines += [f"option temp={temp}", "op", f'echo "model_vref_t{i} = $&v(vref)"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
