import os

import pytest

from conftest import HEADER, MODELS, synthetic_rows, write_rows
from flicker.fit import SIZING, fit, residual_table
from flicker.kit import FlickerError, oxide
from flicker.tables import TableError, read_table


def load(*paths):
    return [read_table(path) for path in paths]


def test_case_oxide():
    assert oxide("pmos", MODELS).cox == pytest.approx(4.9330e-3, rel=1e-4)
    assert oxide("nmos", MODELS).cox == pytest.approx(4.6042e-3, rel=1e-4)
    assert oxide("pmos", MODELS, corner="mos_ss").cox == pytest.approx(4.7433e-3, rel=1e-4)


def test_kit_oxide():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit"
    assert oxide("pmos").cox == pytest.approx(4.9721e-3, rel=1e-4)
    assert oxide("nmos").cox == pytest.approx(4.6503e-3, rel=1e-4)


def test_oxide_errors(tmp_path):
    with pytest.raises(FlickerError, match="sg13g2_moshv_parm.lib"):
        oxide("pmos", tmp_path)
    with pytest.raises(FlickerError, match="nokit"):
        oxide("nokit", MODELS)


def test_recovers_kf_and_ef(synthetic_table):
    tables = load(synthetic_table("a.csv", "pmos", 5e-6, 4e-6, scatter_db=1.0, seed=3),
                  synthetic_table("b.csv", "pmos", 40e-6, 1e-6, scatter_db=1.0, seed=4))
    model = fit(tables, oxide("pmos", MODELS).cox)
    assert model.kf == pytest.approx(1.5e-25, rel=0.10, abs=0)
    assert model.ef == pytest.approx(1.2, abs=0.05)
    assert model.geometries == 2


def test_recovers_exact_curves(synthetic_table):
    tables = load(synthetic_table("a.csv", "nmos", 10e-6, 0.5e-6, cox=4.604e-3),
                  synthetic_table("b.csv", "nmos", 2e-6, 8e-6, cox=4.604e-3))
    model = fit(tables, oxide("nmos", MODELS).cox)
    assert model.kf == pytest.approx(1.5e-25, rel=1e-3, abs=0)
    assert model.ef == pytest.approx(1.2, abs=1e-6)


def test_geometry_order(synthetic_table):
    first = synthetic_table("a.csv", "pmos", 5e-6, 4e-6, kf=1.0e-25, scatter_db=2.0, seed=5)
    second = synthetic_table("b.csv", "pmos", 20e-6, 2e-6, kf=2.5e-25, ef=1.1, scatter_db=2.0, seed=6)
    cox = oxide("pmos", MODELS).cox
    forward, backward = fit(load(first, second), cox), fit(load(second, first), cox)
    assert forward == backward
    assert 1.0e-25 < forward.kf < 2.5e-25


def test_one_geometry_refused(synthetic_table):
    table = synthetic_table("a.csv", "pmos", 5e-6, 4e-6)
    with pytest.raises(FlickerError, match="two or more geometries"):
        fit(load(table, table), 4.933e-3)


def test_mixed_devices_refused(synthetic_table):
    tables = load(synthetic_table("a.csv", "pmos", 5e-6, 4e-6), synthetic_table("b.csv", "nmos", 5e-6, 1e-6))
    with pytest.raises(FlickerError, match="one device type"):
        fit(tables, 4.933e-3)


def test_residual_by_regime(synthetic_table):
    tables = load(synthetic_table("a.csv", "pmos", 5e-6, 4e-6, strong_factor=3.0),
                  synthetic_table("b.csv", "pmos", 40e-6, 4e-6, strong_factor=3.0))
    cox = 4.933e-3
    sizing = fit(tables, cox, **SIZING)
    assert sizing.kf == pytest.approx(1.5e-25, rel=1e-3, abs=0)
    means = {(name, vds): stats[0][0] for name, vds, _, stats in residual_table(tables, [sizing])}
    assert set(means) == {(name, vds) for name in ("weak", "moderate", "strong") for vds in (0.05, 1.0)}
    assert means[("weak", 1.0)] == pytest.approx(0.0, abs=1e-6)
    assert means[("moderate", 0.05)] == pytest.approx(0.0, abs=1e-6)
    assert means[("strong", 1.0)] == pytest.approx(4.771, abs=1e-3)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="pmos_L3u.csv"):
        read_table(tmp_path / "pmos_L3u.csv")


GARBLED = {
    "empty": "",
    "header only": None,
    "short row": "pmos,27,5e-06",
    "text in a number": "pmos,27,five,4e-06,1,1.0,0.5,1e-9,2e-8,2e-10,20,100,1e6,1.3,0.1,1,1,1,1,1",
    "negative density": "pmos,27,5e-06,4e-06,1,1.0,0.5,1e-9,2e-8,2e-10,20,100,1e6,1.3,0.1,1,-1,1,1,1",
    "unknown device": "nokit,27,5e-06,4e-06,1,1.0,0.5,1e-9,2e-8,2e-10,20,100,1e6,1.3,0.1,1,1,1,1,1",
    "binary": b"\x89PNG\r\n\x1a\n\x00\x00\xff\xfe",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_table(tmp_path, case):
    path = tmp_path / "garbled.csv"
    content = GARBLED[case]
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is None:
        write_rows(path, [])
    elif content:
        path.write_text(",".join(HEADER) + "\n" + content + "\n")
    else:
        path.write_text("")
    with pytest.raises(TableError, match="garbled.csv"):
        read_table(path)


def test_missing_column(tmp_path):
    header = [name for name in HEADER if name != "gm_id"]
    rows = [row[:10] + row[11:] for row in synthetic_rows("pmos", 5e-6, 4e-6, 1.5e-25, 1.2, 4.933e-3)]
    with pytest.raises(TableError, match="garbled.csv: missing columns gm_id"):
        read_table(write_rows(tmp_path / "garbled.csv", rows, header))
