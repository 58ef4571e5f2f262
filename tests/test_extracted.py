from pathlib import Path

import pytest

from fulcra.extracted import ExtractedError, main, without_self_heating

CASE = Path(__file__).parent / "cases" / "extracted_cell.spice"


def test_every_npn_and_nothing_else():
    out = without_self_heating(CASE.read_text()).splitlines()
    assert out[2] == "X0 c b e vss npn13g2 nx=1 selft=0"
    assert out[3] == "X1 c b vss vss npn13g2 nx=1 selft=0"
    assert "selft" not in out[4] and "selft" not in out[5]
    assert sum("selft=0" in line for line in out) == 2


def test_no_npn_fails():
    with pytest.raises(ExtractedError):
        without_self_heating(".subckt cell a b\nR1 a b 1k\n.ends\n")


def test_garbled_input_fails():
    with pytest.raises(ExtractedError):
        without_self_heating("X0 c b e vss npn13g2 nx=1\n")


def test_already_set_fails():
    with pytest.raises(ExtractedError):
        without_self_heating(".subckt cell c b e\nX0 c b e 0 npn13g2 nx=1 selft=1\n.ends\n")


def test_missing_file_fails(tmp_path):
    assert main(["extracted", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
