import os
import stat
from pathlib import Path

import pytest

from fulcra.ngspice import (NgspiceError, OSDI, fatal_line, figures, run, spiceinit_text,
                            wrdata)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


@pytest.fixture
def fake_pdk(tmp_path, monkeypatch):
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in OSDI:
        (osdi / name).write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return osdi


def test_spiceinit_expands_paths(fake_pdk):
    lines = spiceinit_text().splitlines()
    assert lines[:3] == ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    assert lines[3:] == [f"osdi {fake_pdk / n}" for n in
                         ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]


def test_spiceinit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NgspiceError, match="PDK_ROOT"):
        spiceinit_text()


def test_spiceinit_missing_osdi(fake_pdk):
    (fake_pdk / "r3_cmc.osdi").unlink()
    with pytest.raises(NgspiceError, match="r3_cmc.osdi"):
        spiceinit_text()


@pytest.mark.parametrize("log, expected", [
    ("missing_include.log", "Could not find include file"),
    ("missing_lib_file.log", "Could not find library file"),
    ("missing_lib_section.log", "section definition mos_xx not found"),
    ("missing_osdi.log", 'Error opening osdi lib'),
    ("unknown_subckt.log", "unknown subckt"),
    ("meas_failed.log", "measure  tx"),
    ("timestep_too_small.log", "Timestep too small"),
    ("aborted_op.log", "op simulation(s) aborted"),
    ("no_such_vector.log", "vector nothere is not available"),
    ("no_such_vector_let.log", "no such vector v(vreff)"),
    ("warning_only.log", None),
    ("kit_nan_warning.log", None),
    ("figures_good.log", None),
])
def test_classifier(log, expected):
    found = fatal_line(case(log))
    if expected is None:
        assert found is None
    else:
        assert found is not None and expected in found


def test_classifier_lines():
    assert fatal_line("Warning: singular matrix:  check node a\n") is None
    assert fatal_line("The temperature limiting function received NaN.\n") is None
    assert fatal_line("x.dat: No such file or directory\n") is not None
    assert fatal_line("ERROR: fatal error in ngspice, exit(1)\n") is not None
    assert fatal_line("1.2e+00Error: incomplete netlist\n") is not None
    assert fatal_line("Warning: cannot open file foo\n") is not None


def test_figures_good():
    f = figures(case("figures_good.log"), required=["v(vref)", "tsettle"])
    assert f == {"v(vref)": 1.20034, "i(vdd)": -1.2345e-05, "tsettle": 3.456e-06,
                 "tdelay": 1e-06, "iout_2u": 2e-6, "slope": -4.5, "gain.lo": 3.0, "x_1": 0.5}


@pytest.mark.parametrize("log", ["figures_garbled.log", "figures_nan.log",
                                 "figures_empty_value.log"])
def test_figures_unreadable_value(log):
    with pytest.raises(NgspiceError, match="unreadable"):
        figures(case(log))


def test_figures_required_missing():
    with pytest.raises(NgspiceError, match="vref_27, iout_2u"):
        figures("v(vref) = 1.2\n", required=["v(vref)", "vref_27", "iout_2u"])


def test_figures_ignores_prose():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"
    assert figures(text) == {}


def test_wrdata(tmp_path):
    p = tmp_path / "a.dat"
    p.write_text(" v-sweep  i(vd1)\n 0.0 -1e-9\n 0.5 -2e-6\n")
    d = wrdata(p)
    assert list(d) == ["v-sweep", "i(vd1)"] and d["i(vd1)"][1] == -2e-6
    p.write_text(" v-sweep  i(vd1)\n 0.0\n")
    with pytest.raises(NgspiceError):
        wrdata(p)


def _fake_ngspice(bindir: Path, log: str, rc: int):
    bindir.mkdir(exist_ok=True)
    (bindir / "fake.log").write_text(log)
    exe = bindir / "ngspice"
    exe.write_text(f"#!/bin/sh\ncat '{bindir / 'fake.log'}'\nexit {rc}\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)


def test_run_without_ngspice(fake_pdk, tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(NgspiceError, match="not found"):
        run("t\n.end\n", tmp_path / "r")


@pytest.mark.parametrize("log, rc, message", [
    ("timestep_too_small.log", 1, "Timestep too small"),
    ("missing_lib_section.log", 0, "mos_xx not found"),
    ("figures_good.log", 3, "exited with 3"),
])
def test_run_failures(fake_pdk, tmp_path, monkeypatch, log, rc, message):
    _fake_ngspice(tmp_path / "bin", case(log), rc)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(NgspiceError) as err:
        run("t\n.end\n", tmp_path / "r", name="deck")
    assert message in str(err.value) and str(tmp_path / "r" / "deck.log") in str(err.value)


def test_run_writes_folder(fake_pdk, tmp_path, monkeypatch):
    _fake_ngspice(tmp_path / "bin", case("kit_nan_warning.log"), 0)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    text = run("t\n.end", tmp_path / "r" / "s", name="deck")
    folder = tmp_path / "r" / "s"
    assert (folder / "deck.cir").read_text() == "t\n.end\n"
    assert (folder / ".spiceinit").read_text() == spiceinit_text()
    assert (folder / "deck.log").read_text() == text
    assert figures(text)["v(b1)"] == 0.66534617207


DIVIDER = """divider
V1 in 0 1.2
R1 in out 3k
R2 out 0 1k
.control
op
print v(out) i(v1)
.endc
.end
"""


@pytest.mark.ngspice
def test_real_ngspice_divider(tmp_path):
    f = figures(run(DIVIDER, tmp_path / "div"), required=["v(out)", "i(v1)"])
    assert f["v(out)"] == pytest.approx(0.3, rel=1e-9)
    assert f["i(v1)"] == pytest.approx(-0.3e-3, rel=1e-9)


@pytest.mark.ngspice
def test_real_ngspice_missing_include(tmp_path):
    deck = DIVIDER.replace("V1 in", ".include /nonexistent/x.lib\nV1 in")
    with pytest.raises(NgspiceError, match="include"):
        run(deck, tmp_path / "bad")


def test_transient_fallback_found_and_not():
    from fulcra.ngspice import transient_fallback
    assert transient_fallback("Note: Starting dynamic gmin stepping\nNote: Transient op started\nNote: Transient op finished successfully\n")
    assert not transient_fallback("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert not transient_fallback("")


def test_analyses_finished_counts_rows():
    from fulcra.ngspice import analyses_finished
    assert analyses_finished("No. of Data Rows : 1\nNote: x\nNo. of Data Rows : 121\n") == 2
    assert analyses_finished("No. of Data Rows : 0\n") == 0
    assert analyses_finished("Note: Starting dynamic gmin stepping\n") == 0
    assert analyses_finished("") == 0
