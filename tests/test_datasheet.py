from pathlib import Path

import pytest

from fulcra import datasheet
from fulcra.datasheet import (DatasheetError, fixture_conditions, pin_rows, ports, provenance, read_curves,
                              read_startup, typical_text)

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


def test_ports_and_pins():
    names = ports(CASES / "fulcra_ports.sp")
    assert names == ["vdd", "vss", "vref", "iout", "rng", "r2_trim0", "r2_trim1", "r4_trim0", "r4_trim1"]
    rows = pin_rows(names)
    assert [r[0] for r in rows] == ["vdd", "vss", "vref", "iout", "rng", "r2_trim0 to r2_trim1",
                                    "r4_trim0 to r4_trim1"]
    with pytest.raises(DatasheetError, match="no description"):
        pin_rows(["vdd", "nokit"])
    with pytest.raises(DatasheetError, match="no subcircuit"):
        ports(CASES / "fulcra_ports.sp", "fulcra_core")


def test_product_pins_all_described():
    assert len(pin_rows(ports(ROOT / "spice" / "fulcra.sp"))) == 7


def test_fixture_conditions():
    found = fixture_conditions(ROOT / "bench" / "fixture.sp")
    assert found["supply_ohm"] == "10 ohm"
    assert found["pin_ohm"] == "1 kohm"
    assert found["load"] == "2 pF"
    assert found["sink"] == "W 1.3 um, L 10 um"
    assert found["sink_low"] == "1.18 V"
    with pytest.raises(DatasheetError, match="no supply_ohm"):
        fixture_conditions(CASES / "fulcra_ports.sp")


def test_provenance(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ["brokaw_cell.spice", "startup.schematic.spice", "v_to_i.schematic.spice"]:
        (tmp_path / "netlists" / name).write_text("")
    assert provenance(tmp_path) == ("Transistor simulation, brokaw_cell from the extracted layout"
                                    " and startup and v_to_i from the schematic")
    with pytest.raises(DatasheetError, match="no netlists"):
        provenance(tmp_path / "netlists")


def test_typical_text():
    assert typical_text(1.18482366) == "1.1848"
    assert typical_text((8.828, 9.58)) == "8.828 to 9.58"
    assert typical_text(("median", 2.5)) == "2.5 (median)"
    assert typical_text(None) == ""


def test_bench_runs_missing_or_garbled(tmp_path):
    with pytest.raises(DatasheetError, match="bench run"):
        read_curves(tmp_path)
    with pytest.raises(DatasheetError, match="0 runs of typ at -40 C"):
        read_startup(tmp_path)
    folder = tmp_path / "spec" / "psrr" / "typ"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("const.good = 0\npsrr_10k_db = 60\npsrr_worst_db = 17\n")
    with pytest.raises(DatasheetError, match="not in the good state"):
        read_curves(tmp_path)
    (folder / "run.log").write_text("const.good = 1\npsrr_10k_db = 6x0\npsrr_worst_db = 17\n")
    with pytest.raises(DatasheetError, match="unreadable value"):
        read_curves(tmp_path)


def _model_run(tmp_path, text):
    for corner in datasheet.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "curves.csv").write_text(text)
    return tmp_path


def test_model_curves_read_back(tmp_path):
    run = _model_run(tmp_path, "temp_c,model_v,transistors_v\n-40,1.1990,1.1989\n125,1.1994,1.1990\n")
    curves = datasheet.read_model(run)
    assert curves["typ"]["model_v"][1] == pytest.approx(1.1994)


def test_model_curves_missing_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model(tmp_path)


def test_model_curves_garbled_fail(tmp_path):
    run = _model_run(tmp_path, "temp_c,model_v,transistors_v\n-40,1.1990,garbled\n125,1.1994,1.1990\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model(run)
