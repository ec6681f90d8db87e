import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

CASES = Path(__file__).parent / "cases" / "flicker"
MODELS = CASES / "models"
OPERATING_POINT = CASES / "op_tt.txt"
THERMAL_VOLTAGE = 0.025865
FREQUENCIES = (0.1, 1.0, 10.0, 100.0, 1000.0)
HEADER = ["dev", "temp_c", "w_m", "l_m", "ng", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "gm_id", "gain",
          "ft_hz", "n", "ic"] + [f"sv_{f:g}hz" for f in FREQUENCIES]


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice on the kit (about a second each)")


def synthetic_rows(device, width, length, kf, ef, cox, scatter_db=0.0, seed=1, strong_factor=1.0):
    """EKV-shaped sweep whose flicker density is KF/(Cox W L f^EF), with a
    seeded log-normal scatter and an optional step in strong inversion."""
    random = np.random.default_rng(seed)
    slope = 1.3
    specific = 0.1e-6 * width / length
    rows = []
    for ic in np.logspace(-3, 3, 31):
        gm_id = 2 / (slope * THERMAL_VOLTAGE * (1 + math.sqrt(1 + 4 * ic)))
        vgs = 0.7 + 2 * slope * THERMAL_VOLTAGE * math.log(math.exp(math.sqrt(ic)) - 1)
        for vds, share in ((0.05, 0.5), (1.0, 1.0)):
            current = ic * specific * share
            gm = gm_id * current
            factor = strong_factor if ic >= 10 else 1.0
            row = [device, 27, width, length, 1, vds, round(vgs, 6), current, gm, gm / 100, gm_id, 100,
                   gm / (2 * math.pi * cox * width * length), slope, ic]
            for frequency in FREQUENCIES:
                noise = 10 ** (scatter_db * random.standard_normal() / 10)
                row.append(factor * noise * kf / (cox * width * length * frequency ** ef))
            rows.append(row)
    return rows


def write_rows(path, rows, header=HEADER):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)
    return path


@pytest.fixture
def synthetic_table(tmp_path):
    def make(name, device, width, length, kf=1.5e-25, ef=1.2, cox=4.933e-3, **options):
        return write_rows(tmp_path / name, synthetic_rows(device, width, length, kf, ef, cox, **options))
    return make
