import math

import numpy as np
import pytest

from conftest import MODELS
from flicker.kit import FlickerError, oxide, read_raw
from flicker.tables import make_table, parse_length, read_table


def test_parse_length():
    assert parse_length("4u") == pytest.approx(4e-6)
    assert parse_length("0.5u") == pytest.approx(0.5e-6)
    assert parse_length("450n") == pytest.approx(0.45e-6)
    with pytest.raises(FlickerError, match="4x"):
        parse_length("4x")


def fake_ngspice(directory, script):
    directory.mkdir()
    tool = directory / "ngspice"
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    return str(directory)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FlickerError, match="ngspice is not on PATH"):
        make_table("pmos", 4e-6, tmp_path / "tables", MODELS)
    assert not list((tmp_path / "tables").glob("*.csv"))


@pytest.mark.parametrize("script, message", [
    ("echo 'ERROR: fatal error in ngspice'\nexit 1\n", "exit code 1"),
    ("exit 0\n", "operating point incomplete"),
])
def test_failed_simulation(tmp_path, monkeypatch, script, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", script))
    (tmp_path / "tables").mkdir()
    (tmp_path / "tables" / "pmos_L4u.csv").write_text("stale\n")
    with pytest.raises(FlickerError, match=message):
        make_table("pmos", 4e-6, tmp_path / "tables", MODELS)
    assert not list((tmp_path / "tables").glob("*.csv"))


def test_truncated_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                    "\t1\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1.0\n\t2.0\n 1\t10.0\n")
    with pytest.raises(FlickerError, match="noise.raw: truncated"):
        read_raw(path)


@pytest.mark.ngspice
@pytest.mark.parametrize("device, ef", [("nmos", 1.0), ("pmos", 1.152)])
def test_kit_sweep(tmp_path, device, ef):
    table = read_table(make_table(device, 4e-6, tmp_path))
    saturated = table["vds_v"] == 1.0
    assert set(table["w_m"]) == {5e-6, 40e-6}
    assert np.all(table["ic"] >= 0)

    slope = np.log(table["sv_1000hz"] / table["sv_0.1hz"]) / math.log(1e4)
    assert np.allclose(-slope, ef, atol=1e-3)

    # gm from the model against a finite difference of the sweep, moderate inversion
    for width in (5e-6, 40e-6):
        rows = saturated & (table["w_m"] == width)
        current, vgs, gm = table["id_a"][rows], table["vgs_v"][rows], table["gm_s"][rows]
        middle = np.argmin(abs(table["ic"][rows] - 1))
        difference = (current[middle + 1] - current[middle - 1]) / (vgs[middle + 1] - vgs[middle - 1])
        assert difference == pytest.approx(gm[middle], rel=0.05)

    # weak inversion flicker scales with the inverse of the area
    weak = saturated & (table["ic"] < 0.1)
    normalised = table["sv_1hz"][weak] * table["w_m"][weak] * table["l_m"][weak] * oxide(device).cox
    assert normalised.max() / normalised.min() < 1.2
    assert 1.5e-24 < np.median(normalised) < 3e-24
