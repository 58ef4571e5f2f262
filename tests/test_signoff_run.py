from pathlib import Path

import pytest

from fulcra.signoff_run import (RunError, changed_inputs, limit_bounds, name_rows, read_report, read_table,
                                read_values, samples, typical, worst)

CASES = Path(__file__).parent / "cases" / "signoff_run"


def test_report():
    report = read_report(CASES / "report.json")
    assert report["verdict"] == "OPEN"


@pytest.mark.parametrize("name, says", [
    ("report_partial.json", "did not finish"),
    ("report_garbled.json", "garbled"),
    ("no_report.json", "no sign-off report"),
])
def test_report_rejects(name, says):
    with pytest.raises(RunError, match=says):
        read_report(CASES / name)


def test_table():
    rows = read_table(CASES / "table.md")
    assert [r["Worst"] for r in rows] == ["1.1848", "11.149", ""]
    assert rows[1]["Where"] == "ss_cold temp=-40"
    assert rows[2]["Status"] == "not measured"


def test_table_rejects():
    with pytest.raises(RunError, match="garbled"):
        read_table(CASES / "table_garbled.md")
    with pytest.raises(RunError, match="garbled"):
        read_table(CASES / "values.csv")


def test_values_rejects():
    with pytest.raises(RunError, match="garbled"):
        read_values(CASES / "values_garbled.csv")
    with pytest.raises(RunError, match="no sign-off values"):
        read_values(CASES / "missing.csv")


def test_names_from_configuration():
    rows = name_rows(read_table(CASES / "table.md"), CASES / "signoff" / "top.toml")
    assert [r["name"] for r in rows] == ["vref", "startup", "model_agreement"]
    assert [r["file"].name for r in rows] == ["limits.toml", "limits.toml", "top.toml"]


def test_names_reject_another_configuration():
    rows = read_table(CASES / "table.md")
    rows[0] = {**rows[0], "Row": "VREF somewhere else"}
    with pytest.raises(RunError, match="another configuration"):
        name_rows(rows, CASES / "signoff" / "top.toml")


def test_typical():
    values = read_values(CASES / "values.csv")
    assert typical(values, "vref") == 1.1848
    assert typical(values, "startup") == (8.828, 9.58)
    assert typical(values, "spread") == ("median", 2.5)
    assert typical(values, "model_agreement") is None


def test_samples_by_number():
    values = read_values(CASES / "values.csv")
    assert samples(values, "spread") == [(1, 8.1), (2, 1.9), (3, 2.5)]
    assert samples(values, "spread", "ss_cold") == [(1, 9.9)]
    with pytest.raises(RunError, match="no typ samples"):
        samples(values, "vref")


def test_limit_bounds():
    assert limit_bounds("at least 1.176, at most 1.224") == (1.176, 1.224)
    assert limit_bounds("at most 5") == (None, 5.0)
    with pytest.raises(RunError):
        limit_bounds("between 1 and 2")


@pytest.mark.parametrize("limit, expected", [
    ("at most 18", ("b", 8.1)),
    ("at least 1", ("a", 1.9)),
    ("at least 0, at most 9", ("b", 8.1)),
    ("at least 1.5, at most 100", ("a", 1.9)),
])
def test_worst_both_orders(limit, expected):
    points = [("a", 1.9), ("b", 8.1)]
    assert worst(points, limit) == expected
    assert worst(points[::-1], limit) == expected


def test_worst_past_the_limit():
    assert worst([("in", 17.0), ("out", 19.0)], "at most 18") == ("out", 19.0)
    with pytest.raises(RunError):
        worst([], "at most 18")


def test_changed_inputs(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "cell.sp").write_text("* cell\n")
    report = read_report(CASES / "report.json")
    assert changed_inputs(report, tmp_path) == ["spice/cell.sp"]
    assert changed_inputs({"inputs": {}}, tmp_path) == []
