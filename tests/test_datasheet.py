import shutil
from datetime import datetime, timezone
from pathlib import Path

import pytest

from fulcra.datasheet_benches import blocks, read_curves, read_hold_sweep, read_line, read_ramps, read_startup
from fulcra.datasheet_plots import plot_hold_sweep, plot_line, plot_ramps
from fulcra.datasheet_runs import CORNERS, DatasheetError, fixture_conditions, levels, pin_rows, ports, read_model
from fulcra.datasheet_text import (hold_caption, hold_table, line_caption, provenance, ramp_table, typical_text,
                                  write_document)
from fulcra.signoff_run import name_rows, read_table, read_values

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
BENCH_RUN = CASES / "datasheet_benches"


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
    assert provenance(blocks(tmp_path)) == ("Transistor simulation, brokaw_cell from the extracted layout"
                                            " and startup and v_to_i from the schematic")
    with pytest.raises(DatasheetError, match="no netlists"):
        blocks(tmp_path / "netlists")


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
    for corner in CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "curves.csv").write_text(text)
    return tmp_path


def test_model_curves_read_back(tmp_path):
    run = _model_run(tmp_path, "temp_c,model_v,transistors_v\n-40,1.1990,1.1989\n125,1.1994,1.1990\n")
    curves = read_model(run)
    assert curves["typ"]["model_v"][1] == pytest.approx(1.1994)


def test_model_curves_missing_fail(tmp_path):
    with pytest.raises(DatasheetError):
        read_model(tmp_path)


def test_model_curves_garbled_fail(tmp_path):
    run = _model_run(tmp_path, "temp_c,model_v,transistors_v\n-40,1.1990,garbled\n125,1.1994,1.1990\n")
    with pytest.raises(DatasheetError):
        read_model(run)


# Line step and power-up ramps

def _benches(tmp_path):
    shutil.copytree(BENCH_RUN, tmp_path / "run")
    return tmp_path / "run"


def _swap(line, name, first, second):
    line[first]["figures"][name], line[second]["figures"][name] = \
        line[second]["figures"][name], line[first]["figures"][name]


def test_line_read_back_and_caption():
    line = read_line(BENCH_RUN)
    assert line["ss_cold"]["figures"]["line_recovery_us"] == pytest.approx(2.042)
    assert line["typ"]["record"]["v(sup)"][5] == pytest.approx(3.6)
    text = line_caption(line, "Made")
    assert "at most 2.0 us after the start of an edge (ss_cold)" in text
    assert "at most 4.8 mV (ss_cold)" in text
    assert "differ by at most 2 uV" in text
    _swap(line, "line_recovery_us", "ss_cold", "ff_hot")
    _swap(line, "line_excursion_mv", "ss_cold", "typ")
    text = line_caption(line, "Made")
    assert "at most 2.0 us after the start of an edge (ff_hot)" in text
    assert "at most 4.8 mV (typ)" in text


def test_line_missing_or_garbled(tmp_path):
    run = _benches(tmp_path)
    (run / "spec" / "line" / "ff_hot" / "post.log").unlink()
    with pytest.raises(DatasheetError, match="bench run"):
        read_line(run)
    (run / "spec" / "line" / "ff_hot" / "post.log").write_text("line_recovery_us = 1.9\nline_excursion_mv = 2.2\n")
    with pytest.raises(DatasheetError, match="missing figures: vref_high_supply_v"):
        read_line(run)
    shutil.copy(BENCH_RUN / "spec" / "line" / "ff_hot" / "post.log", run / "spec" / "line" / "ff_hot")
    path = run / "spec" / "line" / "typ" / "line_vref.txt"
    path.write_text(path.read_text().replace("v(sup)", "v(vdd)"))
    with pytest.raises(DatasheetError, match="no v\\(sup\\)"):
        read_line(run)
    path.write_text(path.read_text().replace("3.6000000000e+00", "3.6O00000000e+00", 1))
    with pytest.raises(DatasheetError, match="cannot read"):
        read_line(run)


def test_ramps_read_back_and_table():
    ramps = read_ramps(BENCH_RUN)
    assert ramps["ff_hot", "1us"]["peak"] == pytest.approx(1.665)
    assert ramps["typ", "10us"]["record"]["v(sup)"][-1] == pytest.approx(3.3)
    assert ramp_table(ramps) == [
        "| Corner | Peak, 1 us ramp (V) | Peak, 10 us ramp (V) |",
        "|---|---|---|",
        "| typ | 1.472 | 1.447 |",
        "| ss_cold | 1.501 | 1.459 |",
        "| ff_hot | 1.665 | 1.612 |",
    ]


@pytest.mark.parametrize("old, new, says", [
    ("kick_10us_v          =  4.7e-10", "kick_10us_v          =  0.52", "10us ramp ends"),
    ("end_1us_v           =  1.172800e+00", "end_1us_v           =  1.0200e+00", "1us ramp ends"),
    ("peak_1us_v          =  1.665000e+00", "peak_1us_v          =  1.6x5e+00", "unreadable value"),
    ("end_10us_v", "tail_10us_v", "missing figures: end_10us_v"),
])
def test_ramps_not_good_or_garbled(tmp_path, old, new, says):
    run = _benches(tmp_path)
    log = run / "spec" / "ramps" / "ff_hot" / "run.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(DatasheetError, match=says):
        read_ramps(run)


def test_ramp_record_missing(tmp_path):
    run = _benches(tmp_path)
    (run / "spec" / "ramps" / "ss_cold" / "ramp_10us.txt").unlink()
    with pytest.raises(DatasheetError, match="cannot read"):
        read_ramps(run)


def test_line_and_ramp_plots(tmp_path):
    assert plot_line(read_line(BENCH_RUN), tmp_path) == "line.png"
    assert plot_ramps(read_ramps(BENCH_RUN), tmp_path) == "ramps.png"
    assert (tmp_path / "line.png").stat().st_size > 1000
    assert (tmp_path / "ramps.png").stat().st_size > 1000
    line = read_line(BENCH_RUN)
    supply = line["typ"]["record"]["v(sup)"]
    supply[supply > 3.0] = 3.0
    with pytest.raises(DatasheetError, match="line record of typ"):
        plot_line(line, tmp_path)


# Supply sweep and power-up hold

def test_hold_sweep_read_back_table_and_caption():
    sweep = read_hold_sweep(BENCH_RUN)
    assert sweep["ss_cold", 125]["figures"]["hold_takeover_v"] == pytest.approx(1.4552)
    assert sweep["typ", -40]["record"]["v(xfix.xbench.xcore.hold)"][5] == pytest.approx(3.6)
    assert hold_table(sweep) == [
        "| Corner | Temperature (C) | Release (V) | Take-over (V) | VREF peak, rising (V) |",
        "|---|---|---|---|---|",
        "| typ | -40 | 2.718 | 2.382 | 1.187 |",
        "| typ | 125 | 2.465 | 1.340 | 1.179 |",
        "| ss_cold | -40 | 2.853 | 2.497 | 1.192 |",
        "| ss_cold | 125 | 2.571 | 1.455 | 1.183 |",
        "| ff_hot | -40 | 2.603 | 2.251 | 1.181 |",
        "| ff_hot | 125 | 2.344 | 1.226 | 1.172 |",
    ]
    text = hold_caption(sweep, "Made")
    assert "HOLD lets go between 2.34 and 2.85 V and takes over again between 1.23 and 2.50 V. Made." in text


@pytest.mark.parametrize("old, new, says", [
    ("hold_takeover_v     =  2.251300e+00", "hold_takeover_v     =  2.2x13e+00", "unreadable value"),
    ("sweep_vref_peak_v", "sweep_vref_high_v", "missing figures: sweep_vref_peak_v"),
])
def test_hold_sweep_garbled_figure(tmp_path, old, new, says):
    run = _benches(tmp_path)
    log = run / "spec" / "hold_sweep" / "ff_hot_temp_-40.0" / "run.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(DatasheetError, match=says):
        read_hold_sweep(run)


def test_hold_sweep_missing_or_garbled_files(tmp_path):
    run = _benches(tmp_path)
    folder = run / "spec" / "hold_sweep" / "ss_cold_temp_125.0"
    (folder / "run.log").unlink()
    with pytest.raises(DatasheetError, match="bench run"):
        read_hold_sweep(run)
    shutil.copy(BENCH_RUN / "spec" / "hold_sweep" / "ss_cold_temp_125.0" / "run.log", folder)
    path = folder / "hold_sweep.txt"
    path.write_text(path.read_text().replace("v(xfix.xbench.xcore.hold)", "v(hold)"))
    with pytest.raises(DatasheetError, match="no v\\(xfix.xbench.xcore.hold\\)"):
        read_hold_sweep(run)
    path.write_text(path.read_text().replace("2.8800000000e+00", "2.88OO000000e+00", 1))
    with pytest.raises(DatasheetError, match="cannot read"):
        read_hold_sweep(run)
    path.unlink()
    with pytest.raises(DatasheetError, match="cannot read"):
        read_hold_sweep(run)
    shutil.rmtree(folder)
    with pytest.raises(DatasheetError, match="0 runs of ss_cold at 125 C"):
        read_hold_sweep(run)


def test_hold_sweep_plot(tmp_path):
    assert plot_hold_sweep(read_hold_sweep(BENCH_RUN), tmp_path) == "hold_sweep.png"
    assert (tmp_path / "hold_sweep.png").stat().st_size > 1000


def test_document_names_command_date_and_commit(tmp_path):
    table = read_table(CASES / "signoff_run" / "table.md")
    run = {"verdict": "PASS", "rows": name_rows(table, CASES / "signoff_run" / "signoff" / "top.toml"),
           "values": read_values(CASES / "signoff_run" / "values.csv"), "changed": []}
    trim = {"r2_code": 16, "r4_code": 8, "r2_step_mv": 7.5, "r4_step_pct": 0.6}
    ramps = read_ramps(BENCH_RUN)
    figures = [("line.png", "Line step", line_caption(read_line(BENCH_RUN), "Made")),
               ("ramps.png", "Power-up ramps", "Caption.\n\n" + "\n".join(ramp_table(ramps)))]
    write_document(tmp_path / "datasheet.md", {
        "model": None, "yield": False, "run": run, "trims": {c: trim for c in CORNERS}, "figures": figures,
        "command": "python3 -m fulcra.datasheet", "date": datetime(2027, 1, 5, tzinfo=timezone.utc),
        "commit": "abc1234", "pins": pin_rows(ports(ROOT / "spice" / "fulcra.sp")),
        "fixture": fixture_conditions(ROOT / "bench" / "fixture.sp"),
        "levels": levels(ROOT / "bench" / "datasheet.toml"),
        "drawn": (["brokaw_cell"], ["startup"]),
    })
    text = (tmp_path / "datasheet.md").read_text()
    assert "written on 2027-01-05 at commit abc1234 by `python3 -m fulcra.datasheet`" in text
    assert "### Line step\n\n![Line step](datasheet/line.png)" in text
    assert "| ff_hot | 1.665 | 1.612 |" in text
    assert "local changes" not in text
    assert str(tmp_path) not in text and str(ROOT) not in text
