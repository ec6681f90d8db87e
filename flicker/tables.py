import csv
import math
import re
from pathlib import Path

import numpy as np

from .kit import FlickerError, check_device, model_dir, read_raw, run_ngspice, thermal_voltage

TEMP_C = 27.0
WIDTHS = (5e-6, 40e-6)
FINGER_MAX = 10e-6
VDS = (0.05, 1.0)
VGS = tuple(round(0.2 + 0.025 * step, 3) for step in range(73))
FREQUENCIES = (0.1, 1.0, 10.0, 100.0, 1000.0)
OP_VARS = ("ids", "gm", "gds", "fug", "sfl")
SATURATION_VDS = 0.2
COLUMNS = ("dev", "temp_c", "w_m", "l_m", "ng", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s",
           "gm_id", "gain", "ft_hz", "n", "ic") + tuple(f"sv_{f:g}hz" for f in FREQUENCIES)
SUFFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9}


class TableError(FlickerError):
    pass


def parse_length(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([mun]?)", text.strip().lower())
    if not match:
        raise FlickerError(f"cannot read length {text!r} (for example 4u)")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def length_tag(length):
    return f"{length * 1e6:g}u"


def table_path(directory, device, length):
    return Path(directory) / f"{device}_L{length_tag(length)}.csv"


def bias_points():
    return [(width, math.ceil(width / FINGER_MAX - 1e-9), vds, vgs)
            for width in WIDTHS for vds in VDS for vgs in VGS]


# DECK

def write_deck(device, length, points, deck, raw, models):
    """One instance per bias point, each on its own ideal sources so that a
    single operating point and a single .noise run cover the whole sweep. The
    drain currents are summed into 1 ohm, so every device's flicker
    contribution at out is its own drain current density in A^2/Hz."""
    sign = 1 if device == "nmos" else -1

    # Sparse, because KLU breaks .noise. vin only gives .noise the input it
    # insists on; the input-referred spectrum is not used.
    lines = [f"* sg13_hv_{device} flicker tables, L = {length_tag(length)}",
             f".lib {models}/cornerMOShv.lib mos_tt",
             f".temp {TEMP_C:g}",
             ".options sparse",
             "vin in 0 dc 0 ac 1",
             "rin in 0 1",
             "rsum out 0 1"]
    for index, (width, fingers, vds, vgs) in enumerate(points, 1):
        lines += [f"vd{index} d{index} 0 {sign * vds:g}",
                  f"vg{index} g{index} 0 {sign * vgs:g}",
                  f"x{index} d{index} g{index} 0 0 sg13_hv_{device} w={width:g} l={length:g} ng={fingers}",
                  f"f{index} 0 out vd{index} 1"]

    lines += [".control", "set filetype=ascii", "op"]
    for index in range(1, len(points) + 1):
        lines.append("print " + " ".join(f"@n.x{index}.nsg13_hv_{device}[{name}]" for name in OP_VARS))
    lines += [f"noise v(out) vin dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g} 1",
              "setplot noise1", f"write {raw}", ".endc", ".end"]
    Path(deck).write_text("\n".join(lines) + "\n")


# RESULTS

def read_operating_points(stdout, device, count, log):
    pattern = rf"^@n\.x(\d+)\.nsg13_hv_{device}\[(\w+)\]\s*=\s*(\S+)"
    values = {}
    for index, name, value in re.findall(pattern, stdout, re.M):
        values[(int(index), name)] = float(value)
    missing = [(index, name) for index in range(1, count + 1) for name in OP_VARS
               if (index, name) not in values]
    if missing:
        raise FlickerError(f"operating point incomplete ({len(missing)} values missing), see {log}")
    return values


def read_flicker(raw, device, count):
    names, values = read_raw(raw)
    frequency = values[:, names.index("frequency")] if "frequency" in names else None
    if frequency is None or not np.allclose(frequency, FREQUENCIES, rtol=1e-6):
        raise FlickerError(f"{raw}: unexpected frequency points")

    # Contributions are amplitude densities, and PSP names its channel and
    # edge flicker sources alike, so every match is squared and summed.
    density = np.zeros((count, len(FREQUENCIES)))
    found = np.zeros(count, dtype=bool)
    pattern = re.compile(rf"onoise_n\.x(\d+)\.nsg13_hv_{device}_flicker$")
    for column, name in enumerate(names):
        match = pattern.match(name)
        if match:
            index = int(match.group(1)) - 1
            density[index] += values[:, column] ** 2
            found[index] = True
    if not found.all():
        raise FlickerError(f"{raw}: no flicker contribution for {np.count_nonzero(~found)} devices")
    return density


def build_rows(device, length, points, op, current_noise):
    rows = []
    vt = thermal_voltage(TEMP_C)
    for index, (width, fingers, vds, vgs) in enumerate(points, 1):
        drain_current, gm = abs(op[(index, "ids")]), op[(index, "gm")]
        gds, ft = op[(index, "gds")], op[(index, "fug")]
        if not (drain_current > 0 and gm > 0 and gds > 0):
            raise FlickerError(f"x{index} ({width:g}/{length:g} at {vgs:g} V) has no usable operating point")
        check = current_noise[index - 1][FREQUENCIES.index(1.0)] / op[(index, "sfl")]
        if abs(check - 1) > 0.01:
            raise FlickerError(f"x{index}: 1 Hz flicker from .noise disagrees with sfl by {check:.3f}")
        rows.append({"dev": device, "temp_c": TEMP_C, "w_m": width, "l_m": length, "ng": fingers,
                     "vds_v": vds, "vgs_v": vgs, "id_a": drain_current, "gm_s": gm, "gds_s": gds,
                     "gm_id": gm / drain_current, "gain": gm / gds, "ft_hz": ft,
                     **{f"sv_{f:g}hz": s / gm**2 for f, s in zip(FREQUENCIES, current_noise[index - 1])}})

    # Slope factor from the weak-inversion plateau of gm/ID in saturation.
    # The 50 mV rows take the inversion coefficient of the saturated row at
    # the same gate voltage, because their own gm/ID falls with VDS as well.
    for width in WIDTHS:
        saturated = {row["vgs_v"]: row for row in rows if row["w_m"] == width and row["vds_v"] >= SATURATION_VDS}
        slope = 1 / (vt * max(row["gm_id"] for row in saturated.values()))
        for row in saturated.values():
            ratio = row["gm_id"] * slope * vt
            row["ic"] = max(((2 / ratio - 1) ** 2 - 1) / 4, 0.0)
        for row in rows:
            if row["w_m"] == width:
                row["n"] = slope
                row["ic"] = saturated[row["vgs_v"]]["ic"]
    return rows


def write_table(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[name] if isinstance(row[name], (str, int)) else f"{row[name]:.6e}"
                             for name in COLUMNS])


def make_table(device, length, directory, models=None):
    check_device(device)
    points = bias_points()
    path = table_path(directory, device, length)
    path.unlink(missing_ok=True)
    models = Path(models).resolve() if models else model_dir()
    work = path.parent / "work" / path.stem
    work.mkdir(parents=True, exist_ok=True)
    deck, raw, log = work / "sweep.cir", work / "noise.raw", work / "ngspice.log"
    raw.unlink(missing_ok=True)

    write_deck(device, length, points, deck, raw.resolve(), models)
    stdout = run_ngspice(deck.resolve(), log)
    op = read_operating_points(stdout, device, len(points), log)
    if not raw.exists():
        raise FlickerError(f".noise wrote no {raw}, see {log}")
    rows = build_rows(device, length, points, op, read_flicker(raw, device, len(points)))
    write_table(path, rows)
    return path


# READING

def read_table(path):
    """Columns of a table as arrays (dev as strings), checked for shape and values."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table (make tables writes it)")
    try:
        with path.open(newline="") as handle:
            records = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TableError(f"{path}: unreadable table ({error})") from None

    if not records or not records[0]:
        raise TableError(f"{path}: empty table")
    header = [name.strip() for name in records[0]]
    required = set(COLUMNS[:15]) | {"sv_1hz"}
    missing = sorted(required - set(header))
    if missing:
        raise TableError(f"{path}: missing columns {', '.join(missing)}")
    body = [record for record in records[1:] if record]
    if not body:
        raise TableError(f"{path}: no rows")

    columns = {name: [] for name in header}
    for line, record in enumerate(body, 2):
        if len(record) != len(header):
            raise TableError(f"{path}:{line}: {len(record)} fields, expected {len(header)}")
        for name, field in zip(header, record):
            columns[name].append(field.strip())

    table = {"dev": np.array(columns.pop("dev"))}
    if not set(table["dev"]) <= {"pmos", "nmos"}:
        raise TableError(f"{path}: unknown device in column dev")
    for name, fields in columns.items():
        try:
            values = np.array(fields, dtype=float)
        except ValueError:
            raise TableError(f"{path}: column {name} is not numeric") from None
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: column {name} holds a non-finite value")
        table[name] = values
    for name in ("w_m", "l_m", "gm_id", "id_a") + tuple(n for n in header if n.startswith("sv_")):
        if np.any(table[name] <= 0):
            raise TableError(f"{path}: column {name} must be positive")
    return table


def frequency_columns(table):
    columns = [(float(name[3:-2]), name) for name in table if re.fullmatch(r"sv_[0-9.e+-]+hz", name)]
    return sorted(columns)
