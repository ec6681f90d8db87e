"""Model bench: fits the Verilog-A model to block simulations at one corner, then compares it with the
whole reference from -40 to 85 C at the code that the model chooses."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from tools.bench import BenchError, ngspice  # noqa: E402

DECKS = ROOT / "bench" / "model"
CODES = (0, 8, 15)
AMP_TEMPS = (-40, -20, 0, 27, 50, 70, 85)
SYMMETRIC_HOLD = 0.52


class BenchFailure(BenchError):
    pass


# SETUP
def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchFailure(f"{name} is not set; run this bench through signoff or tools/bench.py")
    return value


def divider_ratio(netlist):
    """Ra/Rb from the count of equal rhigh units on each side of VB in the core's schematic."""
    text = Path(netlist).read_text()
    upper = len(re.findall(r"(?m)^XRA\w*\s", text))
    lower = len(re.findall(r"(?m)^XRB\w*\s", text))
    if not upper or not lower:
        raise BenchFailure(f"{netlist} holds no divider units XRA* and XRB*")
    return upper / lower


def top_netlist(folder):
    """The whole reference's top level, without the includes of its blocks, which signoff's netlist holds."""
    text = (ROOT / "circuit" / "vref.spice").read_text()
    text = re.sub(r"(?m)^\.include .*$", "", text)
    path = folder / "vref_top.spice"
    path.write_text(f".include {ROOT / 'circuit' / 'amp_sizes.spice'}\n" + text)
    return path


class Runner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.top = top_netlist(folder)

    def run(self, name, deck, lines=(), whole=False, osdi=None):
        body = (DECKS / deck).read_text().split("\n", 1)
        body = re.sub(r"(?im)^\.end\s*$", "", body[1])
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        includes = [f".include {self.header}", f".include {ROOT / 'circuit' / 'amp_sizes.spice'}"]
        if not osdi:
            includes.append(f".include {self.netlist}")
        if whole:
            includes.append(f".include {self.top}")
        text = "\n".join([f"* model bench {name}", *includes, body, *lines, f".param vdd={self.vdd}", ".end", ""])
        text = re.sub(r"(?m)^\.include (bench/\S+)$", lambda match: f".include {ROOT / match[1]}", text)
        (folder / "run.sp").write_text(text)
        return folder, ngspice(folder, name, osdi=osdi, timeout=1500)


def code_params(code, prefix):
    """One .param a trim bit, as the decks name them (b3 to b0 in the pins, t3 to t0 in the core deck)."""
    return [f".param {prefix}{bit}={(code >> bit) & 1}" for bit in range(4)]


def table(path, columns):
    """Columns of a wrdata file, whose vectors come as scale and value pairs."""
    if not path.is_file():
        raise BenchFailure(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchFailure(f"{path} is not a table of numbers: {error}") from error
    if data.shape[0] == 0 or data.shape[1] != 2 * columns:
        raise BenchFailure(f"{path} holds {data.shape[1]} columns, not {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


# BLOCK RUNS
def amplifier(runner):
    """Drain voltages and drain current difference of the pair copy where the amplifier puts VREF at 1.2 V."""
    folder, _ = runner.run("amp", "amp.sp")
    rows = []
    for temperature in AMP_TEMPS:
        difference, (out, outa, outb, current_a, current_b, enable, supply) = table(folder / f"amp_{temperature}", 7)
        point = fit.crossing(difference, out, 1.2)
        if point is None:
            raise BenchFailure(f"the amplifier's output does not cross 1.2 V at {temperature} C")
        at = lambda values: float(np.interp(point, difference, values))  # noqa: E731
        if at(enable) > 0.5 * at(supply):
            raise BenchFailure(f"the start-up kicks in the amplifier's block run at {temperature} C")
        rows.append((temperature, point, at(outa), at(outb), at(current_a) - at(current_b)))
    return np.array(rows)


def core(runner, name, code, hold_a, hold_b, target):
    """VREF at which the core's drain currents differ by target(T), at each temperature of the sweep."""
    bits = code_params(code, "t")
    holds = [f".param a{index}={value:.9g}" for index, value in enumerate(hold_a)]
    holds += [f".param b{index}={value:.9g}" for index, value in enumerate(hold_b)]
    folder, _ = runner.run(name, "core.sp", bits + holds)
    sweep, (_, current_a, current_b) = table(folder / "core.txt", 3)
    drops = np.flatnonzero(np.diff(sweep) < 0)
    points = int(drops[0]) + 1 if len(drops) else len(sweep)
    if points < 3 or len(sweep) % points:
        raise BenchFailure(f"{name}: the VREF sweep does not repeat in whole rows")
    temperatures = np.linspace(-40, 85, len(sweep) // points)
    balances = []
    for row, temperature in enumerate(temperatures):
        window = slice(row * points, (row + 1) * points)
        # The ammeters read current into the held node, so each is minus its drain current.
        difference = -(current_a[window] - current_b[window])
        balance = fit.crossing(sweep[window], difference, target(temperature))
        if balance is None:
            raise BenchFailure(f"{name}: no balance between 1.10 and 1.34 V at {temperature:.0f} C")
        balances.append(balance)
    return temperatures, np.array(balances)


def output(runner, code):
    bits = code_params(code, "b")
    result = {}
    for mode, name in ((1, "lp"), (0, "fast")):
        folder, log = runner.run(f"output_{name}", "output.sp", [f".param lp={mode}", *bits], whole=True)
        match = re.search(r"(?m)^operating (\S+) (\S+)$", log)
        if not match:
            raise BenchFailure(f"the output run printed no operating point in {name} mode")
        level, kick = float(match[1]), float(match[2])
        if abs(level - 1.2) > 0.024 or kick > 0:
            raise BenchFailure(f"the output run's operating point in {name} mode is not the running reference "
                               f"(VREF {level:.4f} V, ENABLE {kick:+.3f} V from half the supply)")
        frequency, (density,) = table(folder / "noise.txt", 1)
        impedance = np.loadtxt(folder / "impedance.txt", ndmin=2)
        if impedance.shape[0] < 3 or impedance.shape[1] not in (2, 3):
            raise BenchFailure(f"impedance.txt of {name} mode has {impedance.shape[1]} columns")
        noise = fit.fit_noise(frequency, density)
        rout, pole = fit.fit_output(impedance[:, 0], impedance[:, -1])
        band = frequency <= 10 * (1 + 1e-9)
        transistors = math.sqrt(np.trapezoid(density[band] ** 2, frequency[band]))
        result[name] = dict(noise, rout=rout, pole=pole, transistors=transistors)
    return result


def whole(runner, code):
    bits = code_params(code, "b")
    folder, _ = runner.run("whole", "whole.sp", bits, whole=True)
    curves = []
    for half in ("cold", "hot"):
        temperature, (level, enable, supply) = table(folder / f"whole_{half}.txt", 3)
        if np.any(enable > 0.5 * supply) or level.min() < 1.0 or level.max() > 1.4:
            raise BenchFailure(f"the whole reference leaves the running state in its {half} sweep at code {code}")
        curves.append((temperature, level))
    return join(curves)


def join(curves):
    (cold_t, cold_v), (hot_t, hot_v) = curves
    return np.concatenate([cold_t[::-1], hot_t[1:]]), np.concatenate([cold_v[::-1], hot_v[1:]])


def model_curves(runner, params, osdi):
    folder, _ = runner.run("model", "model.sp", [fit.model_card(params)], osdi=osdi)
    curves = {}
    for code in range(16):
        halves = []
        for half in ("cold", "hot"):
            temperature, (level,) = table(folder / f"model_{half}_{code}", 1)
            halves.append((temperature, level))
        curves[code] = join(halves)
    return curves


def compile_model(folder):
    osdi = folder / "vref.osdi"
    try:
        result = subprocess.run(["openvaf", str(ROOT / "model" / "vref.va"), "-o", str(osdi)], capture_output=True,
                                text=True, timeout=300)
    except FileNotFoundError as error:
        raise BenchFailure("openvaf is not on PATH") from error
    if result.returncode or not osdi.is_file():
        raise BenchFailure("openvaf did not compile model/vref.va: " + (result.stdout + result.stderr)[-400:])
    return osdi


# FIT AND COMPARISON
def bench(folder, header, netlist, vdd):
    runner = Runner(folder, header, netlist, vdd)
    osdi = compile_model(folder)

    _, log = runner.run("npn", "npn.sp")
    match = re.search(r"(?m)^vbe_v = (\S+)$", log)
    if not match:
        raise BenchFailure("the npn run printed no vbe_v")
    vbe0 = float(match[1])

    drains = amplifier(runner)
    temps = drains[:, 0]
    hold_a = np.polyfit(temps - 27, drains[:, 2], 2)[::-1]
    hold_b = np.polyfit(temps - 27, drains[:, 3], 2)[::-1]
    required = np.polyfit(temps - 27, drains[:, 4], 2)

    symmetric_t, symmetric = core(runner, "core_symmetric", 8, (SYMMETRIC_HOLD, 0, 0), (SYMMETRIC_HOLD, 0, 0),
                                  lambda temperature: 0.0)
    loaded = {}
    for code in CODES:
        loaded[code] = core(runner, f"core_{code}", code, hold_a, hold_b,
                            lambda temperature: float(np.polyval(required, temperature - 27)))
    offset, offset_tc = fit.fit_line(symmetric_t + fit.CELSIUS - fit.TNOM, loaded[8][1] - symmetric)

    temp_k = np.concatenate([loaded[code][0] + fit.CELSIUS for code in CODES])
    codes = np.concatenate([np.full(len(loaded[code][0]), code) for code in CODES])
    balances = np.concatenate([loaded[code][1] for code in CODES])
    params, core_residual = fit.fit_core(temp_k, codes, balances, vbe0, divider_ratio(ROOT / "circuit" / "vref_core.spice"),
                                         offset, offset_tc)

    # The code comes from the model's equations, so that the output runs at a code near 1.200 V.
    temperatures = np.concatenate([np.linspace(27, -40, 21)[::-1], np.linspace(27, 85, 21)[1:]])
    boxes = {code: fit.box_ppm(fit.vref(params, temperatures + fit.CELSIUS, code)) for code in range(16)}
    chosen = min(boxes, key=boxes.get)
    span = 15 * params["unit"] / (params["ratio"] + 7.5 * params["unit"]) * 100

    outputs = output(runner, chosen)
    for name in ("lp", "fast"):
        params.update({f"rout_{name}": outputs[name]["rout"], f"pole_{name}": outputs[name]["pole"],
                       f"white_{name}": outputs[name]["white"], f"flicker_{name}": outputs[name]["flicker"],
                       f"flicker_exp_{name}": outputs[name]["exponent"]})

    # The compiled model must give its equations at every code. Two codes can then tie in box
    # coefficient within the simulator's rounding, so the choice stays the equations'.
    curves = model_curves(runner, params, osdi)
    for code, (temperature, level) in curves.items():
        departure = np.abs(fit.vref(params, temperature + fit.CELSIUS, code) - level).max()
        if departure > 1e-6:
            raise BenchFailure(f"the compiled model departs from its own equations by {departure * 1e3:.3f} mV "
                               f"at code {code}")
    model_boxes = {code: fit.box_ppm(level) for code, (_, level) in curves.items()}
    model_t, model_v = curves[chosen]
    whole_t, whole_v = whole(runner, chosen)
    if len(model_t) != len(whole_t) or np.abs(model_t - whole_t).max() > 0.01:
        raise BenchFailure("the model's and the transistors' temperatures differ")

    error = np.abs(model_v - whole_v)
    record = {"params": params, "code": chosen, "temperature_c": model_t.tolist(), "model_v": model_v.tolist(),
              "transistors_v": whole_v.tolist(), "core_residual_v": core_residual,
              "noise": {name: {key: outputs[name][key] for key in ("white", "flicker", "exponent", "error", "transistors")}
                        for name in outputs}}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    figures = {
        "error_mv": error.max() * 1e3,
        "error_at_c": model_t[int(np.argmax(error))],
        "code": chosen,
        "tc_ppm": model_boxes[chosen],
        "transistors_tc_ppm": fit.box_ppm(whole_v),
        "span_pct": span,
        "core_fit_mv": core_residual * 1e3,
        "offset_mv": offset * 1e3,
        "vbe0_v": vbe0,
        "ratio": params["ratio"],
        "unit_pct": params["unit"] / params["ratio"] * 100,
        "xti": params["xti"],
        "vg0_v": params["vg0"],
    }
    for name in ("lp", "fast"):
        figures[f"noise_{name}_uv"] = fit.band_rms(params[f"white_{name}"], params[f"flicker_{name}"],
                                                   params[f"flicker_exp_{name}"]) * 1e6
        figures[f"transistor_noise_{name}_uv"] = outputs[name]["transistors"] * 1e6
        figures[f"rout_{name}_ohm"] = params[f"rout_{name}"]
        figures[f"pole_{name}_khz"] = params[f"pole_{name}"] / 1e3
    return figures


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        figures = bench(folder, setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), float(setting("SIGNOFF_VDD")))
    except (BenchError, fit.ModelError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
