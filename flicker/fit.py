import math
from dataclasses import dataclass

import numpy as np
from scipy import stats

from .kit import FlickerError
from .tables import SATURATION_VDS, frequency_columns

REGIMES = (("weak", 0.0, 0.1), ("moderate", 0.1, 10.0), ("strong", 10.0, math.inf))
SIZING = {"saturated": True, "regimes": ("weak", "moderate")}


@dataclass(frozen=True)
class Fit:
    device: str
    kf: float      # V^2 F
    ef: float
    cox: float     # F/m^2
    points: int
    geometries: int

    def density(self, area, frequency):
        return self.kf / (self.cox * area * frequency ** self.ef)


def gate_area(width, length):
    return width * length


def regime_names(ic):
    names = np.empty(len(ic), dtype=object)
    for name, low, high in REGIMES:
        names[(ic >= low) & (ic < high)] = name
    return names


def samples(tables):
    """One sample per table row and frequency, sorted so that the order of the tables never matters."""
    columns = {name: [] for name in ("w", "l", "vds", "vgs", "ic", "frequency", "sv")}
    devices = set()
    for table in tables:
        devices |= set(table["dev"])
        for frequency, name in frequency_columns(table):
            for key, column in (("w", "w_m"), ("l", "l_m"), ("vds", "vds_v"), ("vgs", "vgs_v"), ("ic", "ic")):
                columns[key].append(table[column])
            columns["frequency"].append(np.full(len(table[name]), frequency))
            columns["sv"].append(table[name])
    if len(devices) != 1:
        raise FlickerError(f"a fit takes one device type, got {', '.join(sorted(devices)) or 'none'}")

    data = {key: np.concatenate(value) for key, value in columns.items()}
    order = np.lexsort([data[key] for key in ("frequency", "vgs", "vds", "l", "w")])
    data = {key: value[order] for key, value in data.items()}
    data["device"] = devices.pop()
    data["regime"] = regime_names(data["ic"])
    data["saturated"] = data["vds"] >= SATURATION_VDS
    return data


def selection(data, saturated=False, regimes=None):
    keep = np.ones(len(data["sv"]), dtype=bool)
    if saturated:
        keep &= data["saturated"]
    if regimes:
        keep &= np.isin(data["regime"], regimes)
    return keep


def fit(tables, cox, saturated=False, regimes=None):
    """Least squares of ln(Sv Cox W L) = ln KF - EF ln f over the selected samples."""
    data = samples(tables)
    keep = selection(data, saturated, regimes)
    geometries = len(set(zip(data["w"][keep], data["l"][keep])))
    if geometries < 2:
        raise FlickerError(f"the {data['device']} fit needs two or more geometries, got {geometries}")
    if len(set(data["frequency"][keep])) < 2:
        raise FlickerError(f"the {data['device']} fit needs two or more frequencies")

    area = gate_area(data["w"][keep], data["l"][keep])
    slope, intercept = stats.linregress(np.log(data["frequency"][keep]), np.log(data["sv"][keep] * cox * area))[:2]
    return Fit(data["device"], kf=math.exp(intercept), ef=-slope, cox=cox,
               points=int(np.count_nonzero(keep)), geometries=geometries)


def residual_db(data, model):
    return 10 * np.log10(data["sv"] / model.density(gate_area(data["w"], data["l"]), data["frequency"]))


def residual_table(tables, fits):
    """Mean, rms and worst residual in dB of each fit, by regime and drain voltage."""
    data = samples(tables)
    residuals = [residual_db(data, model) for model in fits]
    rows = []
    for vds in sorted(set(data["vds"])):
        for name, _, _ in REGIMES:
            keep = (data["regime"] == name) & (data["vds"] == vds)
            if not keep.any():
                continue
            stats = []
            for residual in residuals:
                values = residual[keep]
                stats.append((values.mean(), math.sqrt(np.mean(values**2)), values[np.argmax(abs(values))]))
            rows.append((name, vds, int(np.count_nonzero(keep)), stats))
    return rows


def geometry_table(tables, model, saturated=False, regimes=None):
    data = samples(tables)
    keep = selection(data, saturated, regimes)
    residual = residual_db(data, model)
    rows = []
    for width, length in sorted(set(zip(data["w"][keep], data["l"][keep]))):
        mask = keep & (data["w"] == width) & (data["l"] == length)
        rows.append((width, length, residual[mask].mean()))
    return rows
