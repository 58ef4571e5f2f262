from pathlib import Path

import pytest

from fulcra.node_cap import NetlistError, coupling, main, spice_value

CASES = Path(__file__).parent / "cases"


def test_spice_value():
    assert spice_value("1.5f") == pytest.approx(1.5e-15)
    assert spice_value("2.62069e-15") == pytest.approx(2.62069e-15)
    assert spice_value("3meg") == pytest.approx(3e6)
    with pytest.raises(NetlistError):
        spice_value("f1.5")


def test_known_answer():
    totals = coupling((CASES / "extracted_small.spice").read_text(), "small", "y")
    assert totals == pytest.approx({"vdd": 2.5e-15, "out": 2.25e-15, "vss": 0.25e-15})


def test_prints_all_but_excluded(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "extracted_small.spice"))
    assert main(["small", "y", "vdd"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "coupling_ff = 2.500"


@pytest.mark.parametrize("name", ["extracted_garbled.spice", "missing.spice"])
def test_bad_netlist_fails(monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / name))
    assert main(["small", "y", "vdd"]) == 1


def test_wrong_node_or_schematic():
    text = (CASES / "extracted_small.spice").read_text()
    with pytest.raises(NetlistError, match="no net"):
        coupling(text, "small", "z")
    schematic = "\n".join(line for line in text.splitlines() if not line.startswith(("Cw", "+")))
    with pytest.raises(NetlistError, match="no capacitor"):
        coupling(schematic, "small", "y")


def test_net_without_capacitor_fails():
    text = (CASES / "extracted_small.spice").read_text()
    with pytest.raises(NetlistError, match="no capacitor on net"):
        coupling(text.replace("Cw0 y vdd", "Cw0 out vdd").replace("Cw1 out y", "Cw1 out vss")
                 .replace("Cw2 vss y", "Cw2 vss out").replace("Cw3 y out", "Cw3 vss out"), "small", "y")
