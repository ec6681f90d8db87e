import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .fit import gate_area
from .kit import FlickerError, read_text, thermal_voltage
from .tables import SATURATION_VDS, frequency_columns

BUDGET_VRMS = 10e-6
BAND_HZ = (0.1, 10.0)
LENGTH = 4e-6
GRID = 0.5e-6
SLACK = 0.1
OP_KEYS = ("ic_a", "rc_ohm", "r1_ohm", "r2_ohm", "ra_ohm", "rb_ohm", "temp_c", "id_pair_a", "id_mirror_a")
MODES = ("lp",)


@dataclass(frozen=True)
class Sizes:
    gain: float
    budget: float          # Vrms at the amplifier input
    w_pair: float
    l_pair: float
    w_mirror: float
    l_mirror: float
    gm_id_pair: float
    gm_id_mirror: float
    fitted_vrms: float     # pair and mirror at VREF, fitted model
    table_vrms: float      # the same from the tables


def read_operating_point(path):
    values = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        try:
            values[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError):
            raise FlickerError(f"{path}:{line_number}: expected 'name = value', got {line!r}") from None
    missing = [key for key in OP_KEYS if key not in values]
    if missing:
        raise FlickerError(f"{path}: missing {', '.join(missing)}")
    for key in OP_KEYS:
        if key != "temp_c" and not (math.isfinite(values[key]) and values[key] > 0):
            raise FlickerError(f"{path}: {key} must be positive, got {values[key]:g}")
    return values


def noise_gain(op):
    """Gain from the pair's input to VREF: an error between the collectors
    unbalances the currents by v/(IC RC + VT), and that imbalance reaches the
    bases through the PTAT and VBE terms and then the divider."""
    vt = thermal_voltage(op["temp_c"])
    ln8 = math.log(8)
    core = (op["r2_ohm"] / op["r1_ohm"]) * vt * (ln8 + 2) + vt * (1 + 1 / ln8)
    return (1 + op["ra_ohm"] / op["rb_ohm"]) * core / (op["ic_a"] * op["rc_ohm"] + vt)


def band_integral(ef, low=BAND_HZ[0], high=BAND_HZ[1]):
    if abs(ef - 1) < 1e-9:
        return math.log(high / low)
    return (high ** (1 - ef) - low ** (1 - ef)) / (1 - ef)


# TABLE LOOK-UP

def saturated_rows(tables, length):
    rows = []
    for table in tables:
        keep = (table["vds_v"] >= SATURATION_VDS) & np.isclose(table["l_m"], length, rtol=1e-6)
        rows.append({name: value[keep] for name, value in table.items()})
    if not any(len(row["id_a"]) for row in rows):
        raise FlickerError(f"no saturated rows at L = {length * 1e6:g} um in the sizing tables")
    return rows


def look_up(tables, length, density, column):
    """Column of saturated rows at one length, interpolated against ln(ID/W) and averaged over widths."""
    values = []
    for table in saturated_rows(tables, length):
        for width in sorted(set(table["w_m"])):
            mask = table["w_m"] == width
            x = np.log(table["id_a"][mask] / width)
            y = column(table)[mask]
            order = np.argsort(x)
            if not x.min() <= math.log(density) <= x.max():
                raise FlickerError(f"current density {density:.3g} A/m is outside the tables")
            values.append(np.interp(math.log(density), x[order], y[order]))
    return float(np.mean(values))


def table_band_noise(tables, length, density, area):
    """Integrated density from the tables, power law between frequency points."""
    columns = frequency_columns(tables[0])
    frequencies = np.array([f for f, _ in columns])
    normalised = [look_up(tables, length, density, lambda t, n=name: t[n] * gate_area(t["w_m"], t["l_m"]))
                  for _, name in columns]
    density_area = np.array(normalised) / area
    low, high = BAND_HZ
    if frequencies[0] > low or frequencies[-1] < high:
        raise FlickerError("the tables do not span the noise band")
    total = 0.0
    for index in range(len(frequencies) - 1):
        f0, f1 = max(frequencies[index], low), min(frequencies[index + 1], high)
        if f1 <= f0:
            continue
        ratio = density_area[index + 1] / density_area[index]
        slope = -math.log(ratio) / math.log(frequencies[index + 1] / frequencies[index])
        scale = density_area[index] * frequencies[index] ** slope
        total += scale * band_integral(slope, f0, f1)
    return total


# SIZING

def size(op, pair_tables, mirror_tables, pair_fit, mirror_fit, length=LENGTH):
    """Area split between the pair and the mirror that meets the input budget
    with the least total gate area. The mirror is referred to the input by
    (gm_mirror/gm_pair)^2, with each gm/ID read at the device's own current
    density, so the split is iterated until the widths settle."""
    gain = noise_gain(op)
    budget = BUDGET_VRMS / gain
    id_pair, id_mirror = op["id_pair_a"], op["id_mirror_a"]
    k_pair = pair_fit.kf / pair_fit.cox * band_integral(pair_fit.ef)
    k_mirror = mirror_fit.kf / mirror_fit.cox * band_integral(mirror_fit.ef)

    def mirror_ratio(w_pair, w_mirror):
        gm_id_pair = look_up(pair_tables, length, id_pair / w_pair, lambda t: t["gm_id"])
        gm_id_mirror = look_up(mirror_tables, length, id_mirror / w_mirror, lambda t: t["gm_id"])
        return gm_id_mirror * id_mirror / (gm_id_pair * id_pair), gm_id_pair, gm_id_mirror

    w_pair = w_mirror = 100e-6
    for _ in range(100):
        ratio = mirror_ratio(w_pair, w_mirror)[0]
        root_sum = math.sqrt(k_pair) + ratio * math.sqrt(k_mirror)
        new_pair = 2 * math.sqrt(k_pair) * root_sum / budget**2 / length
        new_mirror = 2 * ratio * math.sqrt(k_mirror) * root_sum / budget**2 / length
        settled = abs(new_pair / w_pair - 1) < 1e-9 and abs(new_mirror / w_mirror - 1) < 1e-9
        w_pair, w_mirror = new_pair, new_mirror
        if settled:
            break
    else:
        raise FlickerError("the pair and mirror widths did not settle")

    # Round up so that the rounded sizes still meet the budget. A width less than a tenth of a step
    # above a grid point keeps that point, so that the committed sizes don't follow the last digits
    # of the operating point.
    w_pair = math.ceil(w_pair / GRID - SLACK) * GRID
    w_mirror = math.ceil(w_mirror / GRID - SLACK) * GRID
    area_pair, area_mirror = gate_area(w_pair, length), gate_area(w_mirror, length)
    ratio, gm_id_pair, gm_id_mirror = mirror_ratio(w_pair, w_mirror)

    fitted = 2 * k_pair / area_pair + 2 * ratio**2 * k_mirror / area_mirror
    tabled = (2 * table_band_noise(pair_tables, length, id_pair / w_pair, area_pair)
              + 2 * ratio**2 * table_band_noise(mirror_tables, length, id_mirror / w_mirror, area_mirror))
    return Sizes(gain, budget, w_pair, length, w_mirror, length, gm_id_pair, gm_id_mirror,
                 gain * math.sqrt(fitted), gain * math.sqrt(tabled))


def metres(value):
    return f"{round(value / GRID) * GRID * 1e6:.1f}e-6"


def sizes_text(sizes, mode):
    lines = [f"* Generated by make size MODE={mode} (python3 -m flicker size); do not edit."]
    for name in ("w_pair", "l_pair", "w_mirror", "l_mirror"):
        lines.append(f".param {name} = {metres(getattr(sizes, name))}")
    return "\n".join(lines) + "\n"


def check_mode(mode):
    if mode not in MODES:
        raise FlickerError(f"mode {mode!r}: the sizes are set in low-power mode (lp), "
                           "whose currents the operating point gives")


def write_sizes(path, sizes, mode):
    check_mode(mode)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sizes_text(sizes, mode))
    return path
