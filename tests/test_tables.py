import numpy as np
import pytest

from fulcra import tables
from fulcra.ngspice import NgspiceError
from fulcra.tables import divider_gain, mos_deck, mos_rows, npn_deck

T = np.arange(-40.0, 126.0, 5.0)


def test_divider_gain_linear():
    vbe = 0.75 - 1.8e-3 * (T - 27)
    dvbe = 0.2e-3 * (T + 273.15)
    k, vbg0, gain = divider_gain(T, vbe, dvbe)
    assert k == pytest.approx(9.0, rel=1e-9)
    assert vbg0 == pytest.approx(0.75 + 9 * 0.2e-3 * 300.15, rel=1e-9)
    assert gain == pytest.approx(1.2 / vbg0, rel=1e-12)
    assert divider_gain(T, vbe, dvbe, target=1.0)[2] == pytest.approx(1.0 / vbg0, rel=1e-12)


def test_divider_gain_curved_box_optimal():
    vbe = 0.75 - 1.8e-3 * (T - 27) - 1e-6 * (T - 27) ** 2
    dvbe = 0.2e-3 * (T + 273.15)
    k, vbg0, gain = divider_gain(T[::-1], vbe[::-1], dvbe[::-1])
    # ends: 0.75 + 0.1206 - 0.004489 and 0.75 - 0.1764 - 0.009604 over dvbe span 33 mV
    assert k == pytest.approx((0.1206 - 0.004489 + 0.1764 + 0.009604) / 0.033, rel=1e-9)
    vbg = vbe + k * dvbe
    assert vbg[0] == pytest.approx(vbg[-1], abs=1e-12)
    assert vbg0 == pytest.approx(0.75 + k * 0.2e-3 * 300.15, rel=1e-9)  # 27 C is off-grid
    assert gain == pytest.approx(1.2 / vbg0)


@pytest.mark.parametrize("args", [
    (T[:2], [0.8, 0.7], [0.05, 0.06]),
    (T, np.zeros(T.size - 1), np.zeros(T.size)),
    (T, np.full(T.size, 0.7), np.full(T.size, 0.05)),
    (np.arange(30.0, 100.0, 5.0), np.linspace(0.7, 0.6, 14), np.linspace(0.05, 0.06, 14)),
    (T, np.where(T == 0, np.nan, 0.7), np.linspace(0.05, 0.06, T.size)),
])
def test_divider_gain_bad_input(args):
    with pytest.raises(ValueError):
        divider_gain(*args)


def test_decks(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    deck = mos_deck("hv_pmos", "ss")
    lines = deck.splitlines()
    m = "/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    assert lines[1:7] == [f".lib {m}/cornerMOSlv.lib mos_ss", f".lib {m}/cornerMOShv.lib mos_ss",
                          f".lib {m}/cornerRES.lib res_wcs", f".lib {m}/cornerCAP.lib cap_wcs",
                          f".lib {m}/cornerHBT.lib hbt_wcs", f".lib {m}/cornerDIO.lib dio_ss"]
    assert "XM3 d3 g 0 0 sg13_hv_pmos w=5u l=2u ng=1" in lines
    assert "dc vg 0 2.5 0.01" in lines and "option temp=-40" in lines
    npn = npn_deck("typ").splitlines()
    assert f".lib {m}/cornerHBT.lib hbt_typ" in npn
    assert "XQ1 b1 b1 0 0 npn13G2 Nx=1" in npn
    assert sum(l.startswith("XQ8_") for l in npn) == 8
    assert "dc temp -40 125 5" in npn


def test_mos_rows_exponential(tmp_path):
    # weak-inversion law: gm/ID = 1/(n*UT) everywhere, ID/(W/L) known
    vgs = np.round(np.arange(0.0, 1.2 + 1e-9, 0.01), 10)
    n_ut = 1.3 * 0.02585
    lengths = tables.MOS["lv_nmos"][2]
    for t in tables.TEMPS:
        cols = [vgs] + [-1e-9 * l * np.exp(vgs / n_ut) for l in lengths]
        names = ["v-sweep"] + [f"i(vd{i})" for i in range(1, len(lengths) + 1)]
        np.savetxt(tmp_path / f"mos_{tables._tname(t)}.dat", np.column_stack(cols),
                   header=" ".join(names), comments="")
    rows = np.array(mos_rows("lv_nmos", tmp_path))
    assert len(rows) == (len(lengths) + 2) * vgs.size
    assert set(zip(rows[:, 0], rows[:, 1])) == {(27, l) for l in lengths} | {(-40, 2.0), (125, 2.0)}
    sel = (rows[:, 0] == 27) & (rows[:, 1] == 10)
    assert rows[sel, 3] == pytest.approx(1e-9 * 10 * np.exp(vgs / n_ut) / (5.0 / 10), rel=1e-9)
    assert rows[:, 4] == pytest.approx(1 / n_ut, rel=1e-6)


def test_mos_rows_rejects_negative_current(tmp_path):
    vgs = np.arange(0.0, 1.2 + 1e-9, 0.01)
    lengths = tables.MOS["lv_nmos"][2]
    for t in tables.TEMPS:
        cols = [vgs] + [np.full(vgs.size, 1e-6)] * len(lengths)
        names = ["v-sweep"] + [f"i(vd{i})" for i in range(1, len(lengths) + 1)]
        np.savetxt(tmp_path / f"mos_{tables._tname(t)}.dat", np.column_stack(cols),
                   header=" ".join(names), comments="")
    with pytest.raises(NgspiceError, match="non-positive"):
        mos_rows("lv_nmos", tmp_path)
