import shutil
from pathlib import Path

import numpy as np
import pytest

from fulcra import model, trim_yield
from test_model import params

CASES = Path(__file__).parent / "cases"


def test_summary_counts_trimmed_draws_and_keeps_failures():
    stats = trim_yield.summary([1.0, -6.0, 4.9, -5.0], [10.0, 70.0, 20.0, 30.0])
    assert stats["draws"] == 4
    assert stats["trimmed"] == 3
    assert stats["worst_error_mv"] == 6.0
    assert stats["tc_max"] == 70.0
    assert stats["tc_share"] == 0.75


@pytest.mark.parametrize("order", [1, -1])
def test_summary_worst_in_either_order(order):
    errors = np.array([-2.0, 3.0, 0.5])[::order]
    tcs = np.array([40.0, 12.0, 80.0])[::order]
    stats = trim_yield.summary(errors, tcs)
    assert stats["worst_error_mv"] == 3.0
    assert stats["tc_max"] == 80.0


@pytest.mark.parametrize("errors, tcs", [([], []), ([1.0, np.nan], [1.0, 2.0]), ([1.0], [1.0, 2.0])])
def test_summary_rejects_bad_input(errors, tcs):
    with pytest.raises(ValueError):
        trim_yield.summary(errors, tcs)


def test_draws_scale_with_their_factor():
    narrow = trim_yield.draws(4000, 1, 1.0)
    wide = trim_yield.draws(4000, 1, 2.0)
    assert np.std(np.log(wide["area1"])) == pytest.approx(2 * np.std(np.log(narrow["area1"])), rel=1e-9)
    assert np.std(np.log(narrow["area1"])) == pytest.approx(trim_yield.AREA_SIGMA, rel=0.05)
    still = trim_yield.draws(10, 1, 0.0)
    assert np.all(still["area1"] == 1) and np.all(still["mirror"] == 1)


def test_trim_without_mismatch_takes_the_nearest_code():
    p = params()
    none = {name: np.ones(3) for name in ("area1", "area2", "mirror")}
    result = trim_yield.trim(p, none)
    values = {code: float(model.vref(p, code, 27.0)) for code in range(32)}
    best = min(values, key=lambda c: abs(values[c] - 1.2))
    assert np.all(result["code"] == best)
    assert result["error_mv"][0] == pytest.approx((values[best] - 1.2) * 1e3)


def test_trim_reports_a_draw_beyond_the_range():
    p = params()
    # Q1 at a third of its area lifts VREF far beyond the reach of code 31
    far = {"area1": np.array([1.0, 1 / 3]), "area2": np.ones(2), "mirror": np.ones(2)}
    result = trim_yield.trim(p, far)
    assert abs(result["error_mv"][0]) < 5
    assert result["code"][1] == 31 and abs(result["error_mv"][1]) > 5


def test_sample_figures_read_every_sample():
    mid, tc = trim_yield.sample_figures(CASES / "yield_run")
    assert mid.size == 12 and tc.size == 12
    assert np.std(mid, ddof=1) == pytest.approx(np.std(1.18 + 0.002 * np.arange(1, 13), ddof=1))


def test_sample_figures_fail_without_samples(tmp_path):
    with pytest.raises(ValueError):
        trim_yield.sample_figures(tmp_path)


def test_sample_figures_fail_on_a_garbled_log(tmp_path):
    shutil.copytree(CASES / "yield_run", tmp_path / "run")
    target = tmp_path / "run" / "spec" / "tc" / "typ_sample_3" / "command.log"
    target.write_text((CASES / "yield_sample_garbled.log").read_text())
    with pytest.raises(ValueError):
        trim_yield.sample_figures(tmp_path / "run")


def test_model_parameters_fail_when_missing(tmp_path):
    with pytest.raises(ValueError):
        trim_yield.model_parameters(tmp_path)
