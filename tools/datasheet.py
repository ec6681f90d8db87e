"""Write doc/datasheet.md from the last sign-off run's tables, the trim log, the drawn core and the
model's noise record."""

import argparse
import ast
import csv
import datetime
import json
import math
import operator
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "build" / "signoff"
CONFIGS = ("vref", "vref_core")
TRIM_LOG = SIGNOFF / "vref" / "spec" / "trim" / "tt" / "run.log"
NOISE_RECORD = ROOT / "build" / "model" / "noise_record.json"
CORE_GDS = ROOT / "build" / "layout" / "vref_core.gds"
OUT = ROOT / "doc" / "datasheet.md"
HEADER = ["row", "where", "value", "unit", "netlist"]
DRAWN = ("vref_core", "vref_amp", "vref_bias")
UNDRAWN = ("vref_startup",)
AREA_AIM_MM2 = 0.05

# Gate, plate and resistor body areas leave out spacing, wells, guard rings and routing. The drawn
# core takes 2.35 times its own device area, so the undrawn blocks are estimated at 2.5 times theirs.
PLACEMENT_FACTOR = 2.5
NPN_CELL_UM2 = 6.7 * 7.11   # the kit's npn13G2 cell at Nx=1

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
IGNORED = ("cparasitic",)   # wire load estimates

PINS = [
    ("VDD", "supply", "2.7 to 3.6 V"),
    ("VSS", "supply", "ground and substrate"),
    ("VREF", "output", "1.200 V, up to 10 pF, no DC load"),
    ("LP", "input", "1 selects low-power mode, 0 fast mode; VDD-level CMOS, must be driven"),
    ("TRIM[3:0]", "input", "PTAT trim code, 0 to 15, 8 is mid code; a higher code raises VREF and its slope; "
                           "VDD-level CMOS, must be driven"),
]

# Short names of the sign-off rows; a row missing here is printed with its own description.
LABELS = {
    "tc_trimmed": "Box coefficient after trim, -40 to 85 C",
    "tc_mismatch": "Box coefficient after trim, 30 mismatch samples at typical",
    "vref_untrimmed": "VREF before trim, code 8, 27 C, 2.7 to 3.6 V",
    "noise_lp": "Noise 0.1 to 10 Hz, low-power, 10 pF (.noise)",
    "noise_fast_stretch": "Noise 0.1 to 10 Hz, fast, 10 pF (.noise)",
    "iq_lp": "Supply current, low-power, 3.3 V, 27 C",
    "iq_fast": "Supply current, fast, 3.3 V, 27 C",
    "psrr_lp": "Supply rejection at 100 Hz, low-power",
    "psrr_fast": "Supply rejection at 100 Hz, fast",
    "startup_lp": "Start-up to 0.5% from a 10 us ramp, low-power, 10 pF",
    "startup_fast": "Start-up to 0.5% from a 10 us ramp, fast, 10 pF",
    "startup_load_lp": "Start-up to 0.5% from a 10 us ramp, low-power, worst over none to 10 pF, with the "
                       "supply crossings",
    "startup_load_fast": "Start-up to 0.5% from a 10 us ramp, fast, worst over none to 10 pF, with the supply "
                         "crossings",
    "npn_vce": "Largest collector-emitter voltage of the core's npn13G2 over those start-ups and 10 ms ramps",
    "pm_lp": "Phase margin with 10 pF, low-power",
    "pm_fast": "Phase margin with 10 pF, fast",
    "function_tt": "Settled error from 1.200 V at code 8, through fast, low-power, fast",
    "model": "Model against transistors, -40 to 85 C, chosen code",
    "model_trim_span": "Trim span over the 16 codes, in % of the PTAT term at code 8",
    "startup_offset_pos": "Start-up with 50 nA into OUTA (4.8 to 10.5 mV at the input), low-power",
    "startup_offset_neg": "Start-up with 50 nA out of OUTA (4.8 to 10.5 mV at the input), low-power",
    "startup_fast_mismatch": "Start-up to 0.5% from a 10 us ramp, fast, 10 pF, 20 mismatch samples at slow",
    "startup_overshoot_lp": "Start-up overshoot in % of 1.200 V, low-power, worst over none to 10 pF",
    "startup_overshoot_fast": "Start-up overshoot in % of 1.200 V, fast, worst over none to 10 pF",
    "mode_step_mismatch": "VREF deviation on a mode change, 10 mismatch samples at slow and fast",
    "line_dip_mismatch": "VREF deviation on that supply step, 10 mismatch samples at slow and fast",
    "startup_slow_ramp": "Settling after the end of a 10 ms ramp, low-power",
    "startup_dip": "Settling after a 50 us dip to 0.5 V, low-power",
    "line_dip": "VREF deviation on a 2.7 to 3.6 V supply step and back, 1 us edges",
    "line_recover": "Recovery to 0.5% after that supply step",
    "mode_step": "VREF deviation on a mode change",
    "core_tc": "Core alone, box coefficient of the pair's balance after trim",
    "layout_rules": "LU.b and wide-metal spacing violations",
}

PLOTS = [
    ("vref_temperature", "VREF against temperature at five codes"),
    ("noise_density", "Output noise density in both modes"),
    ("psrr", "Supply rejection against frequency in both modes"),
    ("startup", "Start-up from a 10 us supply ramp in both modes"),
    ("mode_step", "Mode change, fast to low-power and back to fast"),
    ("line_step", "Supply step from 2.7 to 3.6 V and back in both modes"),
]


class DatasheetError(RuntimeError):
    pass


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# SIGN-OFF TABLES
@dataclass(frozen=True)
class Value:
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """Reads a sign-off values.csv into {row: [Value, ...]} in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no sign-off table {relative(path)}; run signoff on its configuration first")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{relative(path)} does not start with the header {','.join(HEADER)}")
    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(HEADER) or not all(field.strip() for field in line):
            raise DatasheetError(f"{relative(path)} line {number} is garbled: {','.join(line)!r}")
        row, where, text, unit, netlist = (field.strip() for field in line)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{relative(path)} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{relative(path)} line {number}: {row} at {where} is {text}")
        # A bench that prints a figure once for each case of one run (each load on VREF, say) gives a
        # row several values at one place; worst_at_each_place keeps the one that the row judges worst.
        rows.setdefault(row, []).append(Value(where, value, unit, netlist))
    if not rows:
        raise DatasheetError(f"{relative(path)} holds no row")
    return rows


def worst_at_each_place(entries, spec):
    """One value a place: where a run gave several, the farthest past the row's limit, or the nearest
    to it (the greatest under a maximum, the least over a minimum)."""
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        raise DatasheetError(f"row {spec['name']} has no limit")

    def badness(entry):
        return max(entry.value - high if high is not None else -math.inf,
                   low - entry.value if low is not None else -math.inf)

    worst = {}
    for entry in entries:
        if entry.where not in worst or badness(entry) > badness(worst[entry.where]):
            worst[entry.where] = entry
    return list(worst.values())


def place(where):
    """Splits a sign-off place such as 'slow temp=27 vdd=2.7', 'tt sample 4' or
    'slow only_case=2 sample 1'."""
    words = where.split()
    if not words:
        raise DatasheetError("a sign-off value has no place")
    sample = None
    settings = {}
    rest = words[1:]
    while rest:
        word, rest = rest[0], rest[1:]
        if word == "sample":
            if sample is not None or not rest or not rest[0].isdigit():
                raise DatasheetError(f"cannot read the place {where!r}")
            sample, rest = int(rest[0]), rest[1:]
            continue
        key, equals, text = word.partition("=")
        if not equals:
            raise DatasheetError(f"cannot read the place {where!r}")
        try:
            settings[key] = float(text)
        except ValueError:
            raise DatasheetError(f"cannot read the place {where!r}") from None
    return words[0], sample, settings


def shown_place(where):
    corner, sample, settings = place(where)
    parts = [corner if sample is None else f"{corner} sample {sample}"]
    units = {"vdd": "V", "temp": "C"}
    parts += [f"{value:g} {units[key]}" if key in units else f"{key} {value:g}" for key, value in settings.items()]
    return ", ".join(parts)


@dataclass(frozen=True)
class Summary:
    least: Value
    typical: float
    typical_is_mean: bool
    greatest: Value
    count: int


def summarize(entries, typical_corner):
    """Least, typical and greatest of one figure. Typical is the typical corner at its own supply
    and temperature, or the mean where only mismatch samples were run."""
    if not entries:
        raise DatasheetError("a figure has no value")
    least = min(entries, key=lambda entry: entry.value)
    greatest = max(entries, key=lambda entry: entry.value)
    typical = []
    for entry in entries:
        corner, sample, settings = place(entry.where)
        if corner == typical_corner["name"] and sample is None and \
                all(math.isclose(value, typical_corner.get(key, value)) for key, value in settings.items()):
            typical.append(entry.value)
    if len(typical) > 1:
        raise DatasheetError(f"{len(typical)} values claim the typical corner")
    if typical:
        return Summary(least, typical[0], False, greatest, len(entries))
    if all(place(entry.where)[1] is not None for entry in entries):
        return Summary(least, sum(entry.value for entry in entries) / len(entries), True, greatest, len(entries))
    raise DatasheetError(f"no value at the typical corner among {', '.join(entry.where for entry in entries)}")


# CONFIGURATIONS
def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"no {relative(path)}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{relative(path)} is garbled: {error}") from None


def configuration(name):
    """The configuration's own rows, and the specification's rows and corners from its limits file."""
    own = read_toml(ROOT / "signoff" / f"{name}.toml")
    limits = read_toml(ROOT / own["include"]) if "include" in own else {}
    rows = [dict(spec, specification=True) for spec in limits.get("spec", [])]
    rows += [dict(spec, specification=False) for spec in own.get("spec", [])]
    return own, limits, rows


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        raise DatasheetError(f"row {spec['name']} has no limit")
    if spec.get("stretch"):
        text = f"stretch {text}"
    return text if spec["specification"] else f"own: {text}"


def read_report(path):
    if not path.is_file():
        raise DatasheetError(f"no sign-off report {relative(path)}; run signoff on its configuration first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{relative(path)} is garbled: {error}") from None
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{relative(path)} holds no {key}")
    return report


def run_name(config, report, path):
    # The report holds no finish time, so the time it was written stands in.
    written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return (f"`signoff run signoff/{config}.toml` (signoff {report.get('version', 'of unknown version')}, "
            f"configuration {report['name']}, verdict {report['verdict']}, report written "
            f"{written:%Y-%m-%d %H:%M} UTC)")


def drawn_cells(config_text):
    return [cell["name"] for cell in config_text.get("cell", []) if cell.get("extracted")]


def listed(names):
    names = [name.removeprefix("vref_") for name in names]
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def source(config_text, netlist):
    if netlist == "layout":
        return "core alone, extracted"
    drawn = drawn_cells(config_text)
    if netlist == "schematic":
        return f"transistors, {listed(drawn)} extracted" if drawn else "transistors, schematic"
    if netlist == "model":
        return "model"
    raise DatasheetError(f"unknown netlist {netlist!r} in a sign-off table")


def drawn_text(config_text):
    drawn = drawn_cells(config_text)
    schematic = [name for name in config_text.get("library", {}).get("cells", []) if name not in drawn]
    if not drawn:
        return ("In the first, every block is simulated as a schematic, so its rows say \"transistors, "
                "schematic\". The second simulates the extracted core alone.")
    text = f"In the first, {listed(drawn)} are simulated from their extracted layouts"
    if schematic:
        text += f" and {listed(schematic)} as its schematic with estimated wire loads"
    return (text + f", so its rows say \"transistors, {listed(drawn)} extracted\". The second simulates the "
            "extracted core alone.")


def number(value, unit):
    if unit == "V":
        return f"{value:.4f}"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def characteristics(config, values, own, limits, skipped=()):
    """One table row for each figure: rows that judge the same values (a stretch row, a typical-only
    row) are merged, while mismatch samples stay in their own row."""
    corners = {entry["name"]: entry for entry in limits.get("corner", [])}
    if "tt" not in corners:
        raise DatasheetError(f"signoff/{config} has no tt corner")
    groups, missing = {}, []
    for spec in configuration(config)[2]:
        if spec["name"] in skipped:
            continue
        if spec["name"] not in values:
            missing.append(spec)
            continue
        key = (spec["figure"], "samples" in spec)
        groups.setdefault(key, []).append(spec)
    lines = []
    for specs in groups.values():
        merged = {}
        for spec in specs:
            for entry in worst_at_each_place(values[spec["name"]], spec):
                known = merged.setdefault(entry.where, entry)
                if not math.isclose(known.value, entry.value, rel_tol=1e-9):
                    raise DatasheetError(f"rows {', '.join(s['name'] for s in specs)} disagree at {entry.where}")
        entries = list(merged.values())
        units = {entry.unit for entry in entries}
        if len(units) != 1:
            raise DatasheetError(f"row {specs[0]['name']} has units {', '.join(sorted(units))}")
        unit = units.pop()
        summary = summarize(entries, corners["tt"])
        typical = number(summary.typical, unit)
        if summary.typical_is_mean:
            typical = f"{typical} (mean of {summary.count})"
        limit = "; ".join(dict.fromkeys(limit_text(spec) for spec in specs))
        label = LABELS.get(specs[0]["name"], specs[0].get("about", specs[0]["name"]))
        origin = "; ".join(sorted({source(own, entry.netlist) for entry in entries}))
        if specs[0]["figure"].startswith("model."):
            # The model bench's figures are the model's, fitted to and compared with the transistors.
            origin = "model, fitted to the extracted core"
        lines.append(f"| {label} | {number(summary.least.value, unit)} ({shown_place(summary.least.where)}) "
                     f"| {typical} | {number(summary.greatest.value, unit)} ({shown_place(summary.greatest.where)}) "
                     f"| {unit} | {limit} | {origin} |")
    return lines, missing


# TRIM
TRIM_LINE = re.compile(r"^code (\d+): vref27 (\S+) V, box (\S+) ppm/C\s*$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def log_figures(path):
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := FIGURE.match(line):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                continue
    return figures


def read_trim(path):
    """Returns {code: (VREF at 27 C, box coefficient)} for all 16 codes and the log's own figures."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no trim log {relative(path)}; run the trim bench at tt first")
    codes = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith("code ") or " = " in line:
            continue
        match = TRIM_LINE.match(line)
        if not match:
            raise DatasheetError(f"{relative(path)} holds a garbled trim line: {line!r}")
        code = int(match[1])
        try:
            vref, box = float(match[2]), float(match[3])
        except ValueError:
            raise DatasheetError(f"{relative(path)} holds a garbled trim line: {line!r}") from None
        if not (math.isfinite(vref) and math.isfinite(box)) or vref <= 0 or box < 0:
            raise DatasheetError(f"{relative(path)} gives code {code} an impossible VREF or coefficient: {line!r}")
        if code in codes:
            raise DatasheetError(f"{relative(path)} gives code {code} twice")
        codes[code] = (vref, box)
    if sorted(codes) != list(range(16)):
        absent = sorted(set(range(16)) - set(codes))
        raise DatasheetError(f"{relative(path)} lacks the trim lines of codes {', '.join(map(str, absent))}; "
                             "it was written by a trim bench without them")
    figures = log_figures(path)
    for name in ("tc_ppm", "code", "range_mv"):
        if name not in figures:
            raise DatasheetError(f"{relative(path)} prints no {name}")
    return codes, figures


def chosen_codes(folder, samples):
    """The chosen code and trim range of each corner's and sample's trim log."""
    chosen = {}
    for log in sorted(folder.glob("*/run.log")):
        figures = log_figures(log)
        if "code" not in figures:
            raise DatasheetError(f"{relative(log)} prints no chosen code")
        chosen[log.parent.name] = figures
    sampled = [name for name in chosen if "_sample_" in name]
    if len(sampled) != samples:
        raise DatasheetError(f"{relative(folder)} holds {len(sampled)} mismatch samples' trim logs, "
                             f"and the sign-off table {samples}")
    return chosen


# AREA
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def spice_value(text, params):
    text = text.strip().strip("'{}\"")
    if match := NUMBER.match(text):
        return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise DatasheetError(f"unknown parameter {node.id} in {text!r}")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.operand))
        raise DatasheetError(f"cannot evaluate {text!r}")

    try:
        return evaluate(ast.parse(text, mode="eval"))
    except SyntaxError:
        raise DatasheetError(f"cannot evaluate {text!r}") from None


def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def spice_params(text, params=None):
    params = dict(params or {})
    for line in spice_lines(text):
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", line[6:]):
                params[key.lower()] = spice_value(value, params)
    return params


def device_area(text, params=None):
    """Device area of each subcircuit in um2, by kind: MOS gates W*L, MIM plates W*L, resistor
    bodies W*L for each of their b+1 legs, and the npn13G2 cell."""
    params = spice_params(text, params)
    blocks, current = {}, None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = blocks.setdefault(words[1], {"mos": 0.0, "mim": 0.0, "resistor": 0.0, "npn": 0.0})
            continue
        if keyword.startswith(".ends"):
            current = None
            continue
        if keyword.startswith(".") or current is None:
            continue
        if not keyword.startswith("x"):
            raise DatasheetError(f"{words[0]} is not a kit subcircuit instance, so its area is unknown")
        positional = [word for word in words[1:] if "=" not in word]
        settings = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", line))
        settings = {key.lower(): spice_value(value, params) for key, value in settings.items()}
        model = positional[-1]
        count = settings.get("m", 1.0)
        width, length = settings.get("w"), settings.get("l")
        if model in IGNORED or model in blocks:
            continue
        if model == "npn13G2":
            current["npn"] += NPN_CELL_UM2 * settings.get("nx", 1.0) * count
            continue
        kinds = {**{name: "mos" for name in MOS}, **{name: "resistor" for name in RESISTORS}, "cap_cmim": "mim"}
        if model not in kinds:
            raise DatasheetError(f"{words[0]} is a {model}, whose area is unknown")
        if width is None or length is None:
            raise DatasheetError(f"{words[0]} gives no w or l")
        legs = settings.get("b", 0.0) + 1 if kinds[model] == "resistor" else 1.0
        current[kinds[model]] += width * length * legs * count * 1e12
    return blocks


def circuit_area():
    params = spice_params((ROOT / "circuit" / "amp_sizes.spice").read_text())
    areas = {}
    for name in UNDRAWN + DRAWN:
        path = ROOT / "circuit" / f"{name}.spice"
        if not path.is_file():
            raise DatasheetError(f"no {relative(path)}")
        blocks = device_area(path.read_text(), params)
        if name not in blocks:
            raise DatasheetError(f"{relative(path)} defines no subcircuit {name}")
        areas[name] = blocks[name]
    return areas


def gds_box(path):
    import gdstk

    if not Path(path).is_file():
        raise DatasheetError(f"no drawn core {relative(path)}; run make layout first")
    library = gdstk.read_gds(str(path), unit=1e-6)
    tops = library.top_level()
    if len(tops) != 1:
        raise DatasheetError(f"{relative(path)} has {len(tops)} top cells")
    box = tops[0].bounding_box()
    if box is None:
        raise DatasheetError(f"{relative(path)} is empty")
    (x0, y0), (x1, y1) = box
    return tops[0].name, x1 - x0, y1 - y0


# MODEL NOISE RECORD
def read_noise_record(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no noise record {relative(path)}; run make noise-record first")
    try:
        record = json.loads(path.read_text())
        modes = {}
        for mode in ("lp", "fast"):
            entry = record["modes"][mode]
            modes[mode] = (float(entry["pp_uv"]), float(entry["rms_uv"]), int(entry["seed"]))
        length, band = float(record["length_s"]), [float(edge) for edge in record["band_hz"]]
        origin, corner, code = str(record["source"]), str(record["corner"]), int(record["code"])
        fitted = str(record["model_run"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{relative(path)} is garbled: {error!r}") from None
    if len(band) != 2 or not all(value > 0 and math.isfinite(value) for pair in modes.values() for value in pair[:2]):
        raise DatasheetError(f"{relative(path)} holds an impossible band or noise figure")
    return {"modes": modes, "length_s": length, "band_hz": band, "source": origin, "corner": corner, "code": code,
            "model_run": fitted}


# MODEL PARAMETERS
MODEL_PARAMS = (("vg0", "V", "bandgap at 0 K of VBE1's line", "{:.4f}"),
                ("vbe0", "V", "VBE1 at 27 C (Q1's 16 units at 0.5 uA)", "{:.4f}"),
                ("xti", "", "curvature of VBE1", "{:.3f}"),
                ("ratio", "", "R2/R1 at code 0", "{:.4f}"),
                ("unit", "", "one trim unit of R2, over R1", "{:.5f}"),
                ("divider", "", "Ra/Rb", "{:.5f}"),
                ("offset", "mV", "offset at VREF from the amplifier, at 27 C", "{:.3f}"),
                ("rout_lp", "Ohm", "output resistance, low-power", "{:.1f}"),
                ("rout_fast", "Ohm", "output resistance, fast", "{:.1f}"),
                ("pole_lp", "kHz", "output pole, low-power", "{:.0f}"),
                ("pole_fast", "kHz", "output pole, fast", "{:.0f}"),
                ("white_lp", "nV/rtHz", "white noise, low-power", "{:.0f}"),
                ("white_fast", "nV/rtHz", "white noise, fast", "{:.0f}"),
                ("flicker_lp", "uV/rtHz", "flicker noise at 1 Hz, low-power", "{:.2f}"),
                ("flicker_fast", "uV/rtHz", "flicker noise at 1 Hz, fast", "{:.2f}"),
                ("flicker_exp_lp", "", "flicker exponent, low-power", "{:.3f}"),
                ("flicker_exp_fast", "", "flicker exponent, fast", "{:.3f}"))
MODEL_SCALE = {"mV": 1e3, "kHz": 1e-3}


def model_value(params, name, unit):
    value = float(params[name])
    if unit in ("nV/rtHz", "uV/rtHz"):
        return math.sqrt(value) * (1e9 if unit == "nV/rtHz" else 1e6)
    return value * MODEL_SCALE.get(unit, 1.0)


def read_model_runs(corners, folder=SIGNOFF / "vref" / "spec" / "model"):
    runs = {}
    for corner in corners:
        path = Path(folder) / corner / "model.json"
        if not path.is_file():
            raise DatasheetError(f"no model record {relative(path)}; the sign-off run's model bench did not finish")
        try:
            record = json.loads(path.read_text())
            params = record["params"]
            for name, unit, _, _ in MODEL_PARAMS:
                if not math.isfinite(model_value(params, name, unit)):
                    raise ValueError(f"{name} is not finite")
            runs[corner] = {"params": params, "code": int(record["code"])}
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{relative(path)} is garbled: {error!r}") from None
    return runs


# DOCUMENT
def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


BLOCK_NAMES = {"vref_core": "core", "vref_amp": "amplifier", "vref_bias": "bias", "vref_startup": "start-up"}


def layout_state():
    drawn = listed([BLOCK_NAMES[name] for name in DRAWN])
    text = f"The {drawn} are drawn" if len(DRAWN) > 1 else f"The {drawn} is drawn"
    if UNDRAWN:
        verb = "is" if len(UNDRAWN) == 1 else "are"
        text += f" and the {listed([BLOCK_NAMES[name] for name in UNDRAWN])} {verb} not drawn yet"
    return text + "."


def introduction():
    return ["geode-vref is a 1.200 V microwatt Brokaw bandgap voltage reference, hard IP for the always-on "
            "domain of a power-management chip on IHP SG13G2, with a core of npn13G2 at a 1:8 ratio. "
            + layout_state() + " It drives 10 pF with no DC load from 2.7 to 3.6 V over "
            "-40 to 85 C, has a low-power mode for sleep and a fast mode for when the regulators switch, and "
            "four trim pins set its PTAT term in 16 steps.", "",
            "The IP holds no logic. LP and TRIM[3:0] are static VDD-level CMOS inputs that the chip's own level "
            "shifters drive, and the inverters behind the trim switches are part of the core, so no logic bench, "
            "flow or logic fault applies.", ""]


def figures_source(reports, own):
    text = ["## Source of the figures", "",
            f"The tables come from {run_name('vref', reports['vref'], SIGNOFF / 'vref' / 'report.json')} and "
            f"{run_name('vref_core', reports['vref_core'], SIGNOFF / 'vref_core' / 'report.json')}. "
            + drawn_text(own), ""]
    pending = [item for check in reports["vref"]["checks"].values() for item in check.get("items", [])
               if item.get("status") == "fail" and item.get("pending")]
    if pending:
        text += ["The verdict is open because these items stand on the pending list:", ""]
        text += [f"- {item['name']}: {item['pending']}" for item in pending] + [""]
    return text


def conditions(corners, samples):
    text = ["## Operating conditions", "",
            "The reference runs from 2.7 to 3.6 V over -40 to 85 C and drives 10 pF with no DC load. Every "
            f"row is judged at the corners below, and the mismatch row over {samples} fixed-seed samples at "
            "the typical corner.", ""]
    text += table(["corner", "process", "VDD (V)", "temperature (C)", "rppd, rhigh", "cap_cmim", "npn13G2"],
                  [(entry["name"], entry["process"], f"{entry['vdd']:g}", f"{entry['temp']:g}",
                    entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")) for entry in corners])
    return text + [""]


def electrical(values, configs):
    lines, missing = characteristics("vref", values["vref"], *configs["vref"][:2])
    core_lines, core_missing = characteristics("vref_core", values["vref_core"], *configs["vref_core"][:2],
                                               skipped=("layout_rules",))
    text = ["## Electrical characteristics", "",
            "Least and greatest are over the corners (and supplies where a row sets them), and for the "
            "mismatch row over its samples alone. Typical is the tt corner at 3.3 V and 27 C. A limit marked "
            "own is the project's, not the specification's.", ""]
    text += table(["parameter", "least", "typical", "greatest", "unit", "limit", "source"], [])
    text += lines + core_lines + [""]
    for spec in missing + core_missing:
        text += [f"The row {spec['name']} ({limit_text(spec)} {spec.get('unit', '')}) is not measured in this run."]
    return text + ([""] if missing or core_missing else [])


def trim(trim_log, values, corners):
    codes, figures = read_trim(trim_log)
    typical = [entry for entry in values["vref"].get("tc_trimmed", []) if entry.where == "tt"]
    if not typical:
        raise DatasheetError("the sign-off table holds no tc_trimmed at tt")
    if not math.isclose(figures["tc_ppm"], typical[0].value, rel_tol=1e-4):
        raise DatasheetError(f"{relative(trim_log)} gives {figures['tc_ppm']} ppm/C and the sign-off table "
                             f"{typical[0].value} ppm/C at tt, so the log is of another circuit")
    best = int(figures["code"])
    chosen = chosen_codes(SIGNOFF / "vref" / "spec" / "trim", len(values["vref"].get("tc_mismatch", [])))

    text = ["## Trim", "",
            "Codes change only R2, so each step moves the PTAT term. The trim bench sweeps all 16 codes from "
            "-40 to 85 C and takes the code of least box coefficient. The table is at typical (tt, 3.3 V), "
            f"from `{relative(trim_log)}`, whose chosen code and coefficient equal the sign-off table's.", ""]
    text += table(["code", "VREF at 27 C (V)", "box coefficient (ppm/C)"],
                  [(f"**{code}** (chosen)" if code == best else code, f"{vref:.5f}", f"{box:.2f}")
                   for code, (vref, box) in sorted(codes.items())])
    summary = f"The codes span {figures['range_mv']:.1f} mV at 27 C. " + ", ".join(
        f"{entry['name']} chooses code {int(chosen[entry['name']]['code'])}"
        for entry in corners if entry["name"] in chosen) + "."
    sampled = [figures for name, figures in chosen.items() if "_sample_" in name]
    if sampled:
        sample_codes = sorted(int(figures["code"]) for figures in sampled)
        ends = sum(1 for figures in sampled if figures.get("end_code"))
        summary += (f" The {len(sampled)} mismatch samples choose codes {sample_codes[0]} to {sample_codes[-1]}, "
                    f"{ends or 'none'} of them at an end code.")
    return text + ["", summary, ""]


def area(reports, values):
    cell, width, height = gds_box(CORE_GDS)
    areas = circuit_area()
    core_um2 = width * height
    core_devices = sum(areas["vref_core"].values())
    signoff_area = reports["vref_core"].get("figures", {}).get("vref_core.area_um2")
    checks = reports["vref_core"]["checks"]
    drc = "; ".join(item["text"] for item in checks.get("drc", {}).get("items", [])) or "not run"
    lvs = "; ".join(item["text"] for item in checks.get("lvs", {}).get("items", [])) or "not run"
    rules = values["vref_core"].get("layout_rules")
    if not rules:
        raise DatasheetError("the core's sign-off table holds no layout_rules")

    drawn_rows, total = [], 0.0
    for name in DRAWN:
        _, leaf_width, leaf_height = gds_box(ROOT / "build" / "layout" / f"{name}.gds")
        leaf_um2 = leaf_width * leaf_height
        devices = sum(areas[name].values())
        total += leaf_um2
        drawn_rows.append((name, f"{leaf_width:.2f} by {leaf_height:.2f}", f"{leaf_um2:,.0f}", f"{devices:,.0f}",
                           f"{leaf_um2 / devices:.2f}"))
    rows = []
    for name in UNDRAWN:
        kinds = areas[name]
        devices = sum(kinds.values())
        total += devices * PLACEMENT_FACTOR
        rows.append((name, f"{kinds['mos']:,.0f}", f"{kinds['mim']:,.0f}", f"{kinds['resistor']:,.0f}",
                     f"{kinds['npn']:,.0f}", f"{devices:,.0f}", f"{devices * PLACEMENT_FACTOR:,.0f} (estimate)"))

    text = ["## Area", "",
            f"The drawn core ({cell}, `{relative(CORE_GDS)}`) measures {width:.2f} by {height:.2f} um, "
            f"{core_um2:,.0f} um2 in its bounding box"
            + (f" (signoff reports {signoff_area:,.0f} um2)" if signoff_area else "")
            + f". Its own devices take {core_devices:,.0f} um2, so it is {core_um2 / core_devices:.2f} times "
            f"its device area. In the core's run the kit's DRC deck reports {drc}, LVS reports {lvs}, and our "
            f"own LU.b and wide-metal spacing check finds {rules[0].value:g} violations. Each drawn leaf's "
            "bounding box, from its GDS in `build/layout/`:", ""]
    text += table(["block", "bounding box (um)", "area (um2)", "devices (um2)", "ratio"], drawn_rows)
    text += ["", "The start-up is not drawn. Its area is an estimate from the devices in its netlist (MOS gate "
             "W*L, cap_cmim W*L, resistor W*L over every leg, and the npn13G2 cell) times a placement factor of "
             f"{PLACEMENT_FACTOR:g}, a little over the drawn core's own ratio, for spacing, wells, guard rings and "
             "routing. Wire load capacitors are left out.", ""]
    text += table(["block", "MOS (um2)", "MIM (um2)", "resistors (um2)", "npn (um2)", "devices (um2)",
                   f"x {PLACEMENT_FACTOR:g} (um2)"], rows)
    verdict = "under" if total / 1e6 < AREA_AIM_MM2 else "over"
    text += ["", f"With the drawn leaves the total is about {total / 1e6:.4f} mm2, {verdict} the architecture's aim "
             f"of {AREA_AIM_MM2} mm2 (geode-vref architecture, Budgets). The blocks are placed beside the core, "
             "and the top-level routing between them is not counted.", ""]
    return text


def model(noise_record, values, corners):
    noise = read_noise_record(noise_record)
    names = [corner["name"] for corner in corners]
    runs = read_model_runs(names)
    errors = {entry.where: entry.value for entry in values.get("model", [])}
    text = ["## Model", "",
            "`model/vref.va` is a Verilog-A model for simulations of the chip around the IP, compiled by OpenVAF "
            "(`make model` writes `build/model/vref.osdi`). Its pins are those of the IP. It gives VREF against "
            "temperature, trim code and mode as", "",
            "    VBE1 = vg0 - (vg0 - vbe0) T/Tnom - xti VT ln(T/Tnom)",
            "    VREF = (VBE1 + 2 (ratio + unit code) VT ln 8) (1 + divider) + offset + offset_tc (T - Tnom)", "",
            "with Tnom of 300.15 K, behind one pole and an output resistance in each mode, and with white and "
            "flicker noise in each mode. The model bench (`bench/model.py`) fits it at each corner to runs of the "
            "blocks: Q1's VBE alone, the amplifier with a copy of the input pair, and the extracted core alone at "
            "codes 0, 8 and 15 with its pair drains where the amplifier holds them, then the whole reference's "
            "output noise and output impedance. It then compares the model with the whole reference from -40 to "
            "85 C at the code of least box coefficient. The parameters below are those of the sign-off run named "
            "above (model, fitted to the extracted core).", ""]
    head = ["parameter", "unit", "meaning"] + names
    rows = []
    for name, unit, meaning, style in MODEL_PARAMS:
        rows.append([name, unit, meaning] + [style.format(model_value(runs[corner]["params"], name, unit))
                                               for corner in names])
    rows.append(["code", "", "code that the model chooses"] + [str(runs[corner]["code"]) for corner in names])
    rows.append(["error", "mV", "largest difference from the transistors, -40 to 85 C"]
                + [f"{errors[corner]:.3f}" if corner in errors else "not measured" for corner in names])
    text += table(head, rows) + [""]
    low, high = noise["band_hz"]
    text += [f"Records too long for CI come from the model. `make noise-record` takes the model fitted at "
             f"{noise['corner']} to the extracted core (`{noise['model_run']}`, code {noise['code']}), feeds it a "
             f"seeded record of {noise['length_s']:g} s whose density is the fitted white and flicker noise, and "
             "reads VREF through a first-order high-pass at "
             f"{low:g} Hz and a fourth-order low-pass at {high:g} Hz. Peak to peak is the largest over 10 s "
             "windows after 10 s of settling. These are model figures, from one record each.", ""]
    text += table(["mode", "peak to peak (uV)", "rms (uV)", "seed", "length (s)", "source"],
                  [(name, f"{noise['modes'][mode][0]:.1f}", f"{noise['modes'][mode][1]:.1f}",
                    str(noise["modes"][mode][2]), f"{noise['length_s']:g}", noise["source"])
                   for mode, name in (("lp", "low-power"), ("fast", "fast"))])
    return text + [""]


def notes():
    return ["## Notes", "",
            "- With 16 npn13G2 units on each site, Q2's units run at about 3.9 nA, so its VBE is about 0.64, 0.52 "
            "and 0.41 V at -40, 27 and 85 C (geode-vref architecture, Operating point at typical). That is "
            "below the npn13G2 card's stated validity of 0.65 to 0.96 V, but inside its measured Gummel range "
            "of 0.3 to 1.04 V.",
            "- Noise figures come from .noise. ngspice devices are silent in transient, so the transient curves "
            "below carry no noise.",
            "- Supply current is taken from a transient after start-up, never from an operating point.", ""]


def curves():
    images = [name for name, _ in PLOTS] + ["vref_core_layout"]
    for name in images:
        if not (ROOT / "doc" / "img" / f"{name}.png").is_file():
            raise DatasheetError(f"no doc/img/{name}.png; run make plots and make layout-png first")
    text = ["## Curves", "",
            "`make plots` (`tools/plots.py`) draws these from ngspice runs of the decks in `bench/plot/` on the "
            "whole reference with the extracted core at the typical corner (tt, 27 C, 3.3 V unless the curve "
            "sweeps it), at code 8 unless the curve sweeps the code. `make layout-png` draws the core.", ""]
    text += [f"![{caption}](img/{name}.png)" for name, caption in PLOTS]
    return text + ["![Drawn core, vref_core](img/vref_core_layout.png)", ""]


def write(trim_log=TRIM_LOG, noise_record=NOISE_RECORD, out=OUT):
    reports, values, configs = {}, {}, {}
    for config in CONFIGS:
        reports[config] = read_report(SIGNOFF / config / "report.json")
        values[config] = read_values(SIGNOFF / config / "spec" / "values.csv")
        configs[config] = configuration(config)
    own, limits, _ = configs["vref"]
    corners = limits.get("corner", [])

    # Every part is read before the file is opened, so a failure leaves the last datasheet whole.
    text = ["# geode-vref datasheet", "",
            "Generated by `make datasheet` (`tools/datasheet.py`) from the last sign-off run's tables. "
            "Edits by hand are lost on the next run.", ""]
    text += introduction()
    text += figures_source(reports, own)
    text += ["## Pins", ""] + table(["pin", "direction", "description"], PINS) + [""]
    text += conditions(corners, len(values["vref"].get("tc_mismatch", [])))
    text += electrical(values, configs)
    text += trim(trim_log, values, corners)
    text += area(reports, values)
    text += model(noise_record, values["vref"], corners)
    text += notes()
    text += curves()

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim-log", type=Path, default=TRIM_LOG, help="trim bench log at tt with one line a code")
    parser.add_argument("--noise-record", type=Path, default=NOISE_RECORD)
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)
    try:
        path = write(options.trim_log, options.noise_record, options.out)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {relative(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
