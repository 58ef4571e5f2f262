import math
from pathlib import Path

import numpy as np
import pytest

from fulcra import model
from fulcra.ngspice import NgspiceError

CASES = Path(__file__).parent / "cases"
TEMPS = np.arange(-40.0, 126.0, 5.0)
KNOWN = {"nf": 1.02, "tnf": 1.6e-4, "is": 2e-17, "ea": 1.06, "xis": 2.3}


def vbe(params, current, temp):
    dt = temp - model.T_NOMINAL
    vt = model.thermal_voltage(temp)
    ratio = (temp + model.KELVIN) / (model.T_NOMINAL + model.KELVIN)
    n = params["nf"] * (1 + params["tnf"] * dt)
    return n * vt * np.log(current / params["is"]) + (1 + params["tnf"] * dt) * (
        params["ea"] * (1 - ratio) - params["xis"] * vt * np.log(ratio))


def synthetic_table():
    high = 1e-6 * (TEMPS + 273.15) / 300.15
    low = high / 8
    return TEMPS, high, vbe(KNOWN, high, TEMPS), low, vbe(KNOWN, low, TEMPS)


def params():
    """A full parameter set, near the typical fit."""
    p = dict(KNOWN)
    p.update(beta1=700.0, xtb1=-1.8, beta2=600.0, xtb2=-1.7, mirror_gate=8e-11,
             mirror_gate_tc1=0.013, mirror_gate_tc2=-2e-5, runit=6880.0, rtc1=1.6e-4, rtc2=4e-7,
             ron=31.0, ron_tc1=1.8e-3, ron_tc2=0.0, gate=6e-10, gate_tc1=4e-3, leak=3e-10,
             leak_slope=26.0, nsub=1.3, r4fixed=508e3, r4fixed_tc1=1.7e-4, r4fixed_tc2=0.0,
             r4unit=12.5e3, r4unit_tc1=1.6e-4, r4unit_tc2=0.0, r4on=40.0, vtoi_offset=0.0)
    return p


# VBE fit

@pytest.mark.parametrize("order", [1, -1])
def test_vbe_fit_recovers_known_parameters_in_either_order(order):
    columns = [np.asarray(c)[::order] for c in synthetic_table()]
    fitted = model.fit_vbe(*columns)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6), name


def test_vbe_fit_sees_doubled_temperature_slope_of_nf():
    temps, high, _, low, _ = synthetic_table()
    steeper = dict(KNOWN, tnf=2 * KNOWN["tnf"])
    fitted = model.fit_vbe(temps, high, vbe(steeper, high, temps), low, vbe(steeper, low, temps))
    assert fitted["tnf"] == pytest.approx(2 * KNOWN["tnf"], rel=1e-6)


@pytest.mark.parametrize("garble", ["nan", "short", "same_current", "repeat"])
def test_vbe_fit_rejects_bad_tables(garble):
    temps, high, vbe_high, low, vbe_low = (np.array(c, dtype=float) for c in synthetic_table())
    if garble == "nan":
        vbe_high[3] = math.nan
    elif garble == "short":
        vbe_low = vbe_low[:-1]
    elif garble == "same_current":
        low = high
    else:
        temps[1] = temps[0]
    with pytest.raises(ValueError):
        model.fit_vbe(temps, high, vbe_high, low, vbe_low)


def test_beta_fit_recovers_power_law():
    ratio = (TEMPS + 273.15) / 300.15
    ic = np.full(TEMPS.size, 1e-6)
    beta0, xtb = model.fit_beta(TEMPS, ic, ic / (500 * ratio ** -1.5))
    assert beta0 == pytest.approx(500, rel=1e-9)
    assert xtb == pytest.approx(-1.5, rel=1e-9)


def test_gate_fit_recovers_exponential():
    gate = 1e-10 * np.exp(0.012 * (TEMPS - 27) - 1e-5 * (TEMPS - 27) ** 2)
    fitted = model.fit_gate(TEMPS, gate)
    assert fitted["mirror_gate"] == pytest.approx(1e-10, rel=1e-9)
    assert fitted["mirror_gate_tc1"] == pytest.approx(0.012, rel=1e-9)


# resistors

def test_r2_without_switch_effects_is_units_and_on_resistance():
    p = params()
    p.update(gate=0.0, leak=0.0)
    for code in (0, 1, 14, 31):
        expected = 6880.0 * (34.5 - code / 2) + 31.0 * bin(code).count("1")
        assert model.r2_resistance(p, code, 27.0, 2e-6) == pytest.approx(expected, rel=1e-12)


def test_r2_gate_current_raises_and_leakage_lowers():
    p = params()
    clean = dict(p, gate=0.0, leak=0.0)
    # bit 4 on: its gate current flows down the 7.5 units below it
    assert model.r2_resistance(dict(clean, gate=1e-9), 16, 27.0, 2e-6) > model.r2_resistance(clean, 16, 27.0, 2e-6)
    # all off at 125 C: every switch leaks past its segment
    assert model.r2_resistance(dict(clean, leak=1e-8), 0, 125.0, 2e-6) < model.r2_resistance(clean, 0, 125.0, 2e-6)


def synthetic_resistors(p):
    temps = TEMPS
    unit = p["runit"] * (1 + p["rtc1"] * (temps - 27) + p["rtc2"] * (temps - 27) ** 2)
    current = 2 * model._bench_current(temps)
    r2 = np.array([model.r2_resistance(p, code, temps, current) for code in model.R2_CODES])
    return {"temp": temps, "r2": r2, "r1": 8 * unit, "ra": 6 * unit, "rb": 40 * unit}


def test_resistor_fit_recovers_switch_parameters():
    p = params()
    p.update(leak=2e-9, gate=3e-9)
    fitted = model.fit_resistors(synthetic_resistors(p))
    assert fitted["runit"] == pytest.approx(p["runit"], rel=1e-9)
    assert fitted["ron"] == pytest.approx(p["ron"], rel=1e-3)
    assert fitted["gate"] == pytest.approx(p["gate"], rel=1e-2)
    # the recovered law must give R2 back at every code, not only those fitted
    for code in range(32):
        assert model.r2_resistance(fitted, code, 125.0, 2.6e-6) == pytest.approx(
            model.r2_resistance(p, code, 125.0, 2.6e-6), abs=0.5)


def test_r4_fit_recovers_string():
    codes = np.arange(16)
    r4 = np.array([[500e3 + 12.5e3 * (15 - c) + 40 * bin(c).count("1")] * TEMPS.size for c in codes])
    fitted = model.fit_r4({"temp": TEMPS, "r4": r4, "offset": np.full_like(r4, 1e-4)})
    assert fitted["r4fixed"] == pytest.approx(500e3, rel=1e-9)
    assert fitted["r4unit"] == pytest.approx(12.5e3, rel=1e-9)
    assert fitted["r4on"] == pytest.approx(40, rel=1e-6)
    assert fitted["vtoi_offset"] == pytest.approx(1e-4)


# equations

def test_vref_known_answer_for_an_ideal_core():
    p = params()
    p.update(beta1=1e12, beta2=1e12, mirror_gate=0.0, gate=0.0, leak=0.0, ron=0.0)
    code, temp = 14, 27.0
    vt = model.thermal_voltage(temp)
    current = KNOWN["nf"] * vt * math.log(8) / (8 * 6880.0)
    vbg = KNOWN["nf"] * vt * math.log(current / KNOWN["is"]) + 2 * current * 6880.0 * (34.5 - 7)
    assert model.vref(p, code, temp) == pytest.approx(1.15 * vbg, rel=1e-9)


def test_mirror_gate_current_raises_vref():
    # the gate current feeds Q1's mirror node, so Q2 runs below Q1 and delta-VBE grows
    p = params()
    assert model.vref(dict(p, mirror_gate=1e-9), 14, 125.0) > model.vref(dict(p, mirror_gate=0.0), 14, 125.0)


def test_vref_falls_with_r2_code():
    p = params()
    values = [float(model.vref(p, code, 27.0)) for code in range(32)]
    assert all(a > b for a, b in zip(values, values[1:]))
    assert 7e-3 < (values[0] - values[31]) / 31 < 9e-3


# comparison

def test_comparison_flags_a_model_with_one_term_doubled():
    p = params()
    transistors = model.vref(p, 14, TEMPS)
    doubled = model.vref(dict(p, xis=2 * p["xis"]), 14, TEMPS)
    error, _ = model.largest_difference(TEMPS, doubled, TEMPS, transistors)
    assert error > 2e-3
    same, _ = model.largest_difference(TEMPS, transistors, TEMPS, transistors)
    assert same == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_comparison_finds_the_worst_temperature_in_either_order(reverse):
    temps = np.array([-40.0, 27.0, 125.0])
    transistors = np.array([1.2, 1.2, 1.2])
    for position in (0, 2):
        other = 2 - position
        curve = transistors.copy()
        curve[position] += 1e-3
        curve[other] -= 0.4e-3
        order = slice(None, None, -1) if reverse else slice(None)
        error, worst = model.largest_difference(temps[order], curve[order], temps, transistors)
        assert error == pytest.approx(1e-3)
        assert worst == temps[position]


@pytest.mark.parametrize("garble", ["nan", "missing_temp", "repeat", "length"])
def test_comparison_rejects_garbled_curves(garble):
    temps = np.array([-40.0, 27.0, 125.0])
    values = np.array([1.2, 1.2, 1.2])
    model_temps, model_values = temps.copy(), values.copy()
    if garble == "nan":
        model_values[1] = math.nan
    elif garble == "missing_temp":
        model_temps[2] = 110.0
    elif garble == "repeat":
        model_temps[2] = 27.0
    else:
        model_values = values[:2]
    with pytest.raises(ValueError):
        model.largest_difference(model_temps, model_values, temps, values)


# simulation outputs

def test_device_table_fails_on_missing_output(tmp_path):
    with pytest.raises(NgspiceError):
        model.device_table(tmp_path)


def test_device_table_fails_on_garbled_output(tmp_path):
    (tmp_path / "devices.dat").write_text((CASES / "devices_garbled.dat").read_text())
    with pytest.raises(NgspiceError):
        model.device_table(tmp_path)


def test_device_table_fails_on_short_temperature_sweep(tmp_path):
    (tmp_path / "devices.dat").write_text((CASES / "devices_short.dat").read_text())
    with pytest.raises(NgspiceError):
        model.device_table(tmp_path)


def test_resistor_table_fails_on_missing_output(tmp_path):
    with pytest.raises(NgspiceError):
        model.resistor_table(tmp_path)


def test_model_card_holds_every_parameter_and_count():
    card = model.model_card(params())
    assert card.startswith(".model fulcra_model fulcra")
    for name in list(params()) + list(model.UNIT_COUNTS):
        assert f"+ {name}=" in card


def test_model_deck_uses_the_fixture_source_impedance_and_loads():
    deck = model.model_deck(Path("header.spice"), params(), 14, 3.3, 1.2, [27])
    assert "Rsupply sup vdd 10" in deck
    assert "XMsink iout iout 0 0 sg13_hv_nmos" in deck
    assert "Rr2_1 drive_r2_1 r2_1 1k" in deck and "Vr2_1 drive_r2_1 0 1.2" in deck
    assert "Vr2_0 drive_r2_0 0 0.0" in deck
