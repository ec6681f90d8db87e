"""Run one bench deck at one corner of the locked limits, outside signoff."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vref.limits.toml"
LEAVES = ("vref_core", "vref_amp", "vref_bias", "vref_startup")
# Drawn leaves, each simulated from its extraction as make extracted writes it
DRAWN = {cell: ROOT / "build" / "layout" / f"{cell}.extracted.spice" for cell in ("vref_core", "vref_amp", "vref_bias")}
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
MODES = {"lp": "1", "fast": "0"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILED = r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Transient op failed"
ERROR = re.compile(FAILED + "|Transient op started", re.M)
SETTLED_ERROR = re.compile(FAILED, re.M)


class BenchError(RuntimeError):
    pass


class Figures(dict):
    """The figures of one run by name, the last value where a deck prints a name more than once (once
    for each load, say); printed keeps every value in the order printed."""

    def __init__(self):
        super().__init__()
        self.printed = []

    def add(self, name, value):
        self[name] = value
        self.printed.append((name, value))


def corner(name):
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise BenchError(f"no corner {name!r} in {LIMITS.relative_to(ROOT)}")


def header(entry, temp=None, passives=None):
    process = entry["process"]
    if passives:
        entry = dict(entry, res=passives, cap=passives, hbt=passives)
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{entry.get('res', 'typ')}",
                "CAP": f"cap_{entry.get('cap', 'typ')}", "HBT": f"hbt_{entry.get('hbt', 'typ')}"}
    models = os.path.expandvars(MODELS)
    lines = [f".lib {models}/corner{kind}.lib {section}" for kind, section in sections.items()]
    lines.append(f".temp {entry['temp'] if temp is None else temp}")
    return lines


def spiceinit(folder, osdi=None):
    kit = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{kit}/{name}.osdi'" for name in OSDI]
    if osdi:
        lines.append(f"osdi '{osdi}'")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, label, deck="run.sp", osdi=None, timeout=1800):
    """Runs one deck in its own folder with one thread, writes its log beside it, and fails on any
    error that ngspice prints. Returns the log."""
    folder = Path(folder)
    spiceinit(folder, osdi)
    log_path = folder / (Path(deck).stem + ".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{label} did not finish in {timeout / 60:g} minutes") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)
    # A deck that sets optran settles its operating point by a transient on purpose and judges the state
    # that it reaches, so the note that the transient started is no error there.
    error = SETTLED_ERROR if re.search(r"(?m)^\s*optran\b", (folder / deck).read_text()) else ERROR
    if result.returncode or error.search(log):
        problems = [line for line in log.splitlines() if error.search(line)][:5]
        raise BenchError(f"{label} failed (see {log_path}): " + "; ".join(problems))
    return log


def leaf_paths(leaves):
    """Checks that each drawn leaf's netlist exists and returns them resolved, by cell."""
    resolved = {}
    for cell, path in (leaves or {}).items():
        path = Path(path).resolve()
        if cell not in LEAVES:
            raise BenchError(f"no leaf cell {cell}; the leaves are {', '.join(LEAVES)}")
        if not path.is_file():
            raise BenchError(f"no {cell} netlist {path}")
        resolved[cell] = path
    return resolved


def leaf_label(leaves):
    """The part of a run's folder name that tells which leaves are not schematics."""
    return "".join(f"-{cell.removeprefix('vref_')}" for cell in sorted(leaves or {}))


def with_leaves(folder, leaves):
    """Writes a copy of the whole reference that includes other netlists of its leaves, such as the
    extracted ones, and returns its path."""
    text = (ROOT / "circuit" / "vref.spice").read_text()
    for cell, path in leaf_paths(leaves).items():
        text, count = re.subn(rf"(?m)^\.include {cell}\.spice$", f".include {path}", text)
        if count != 1:
            raise BenchError(f"circuit/vref.spice does not include {cell}.spice once")
    text = re.sub(r"(?m)^\.include (?!/)(\S+)$", lambda match: f".include {ROOT / 'circuit' / match[1]}", text)
    path = folder / "vref.spice"
    path.write_text(text)
    return path


def command(bench, corner_name="tt", temp=None, vdd=None, folder=None, passives=None, leaves=None):
    """Runs a command bench, such as bench/model.py, with the settings that signoff gives it."""
    script = ROOT / "bench" / f"{bench}.py"
    label = "-".join(str(part) for part in (bench, corner_name, temp, vdd, passives) if part is not None)
    label += leaf_label(leaves)
    folder = Path(folder or ROOT / "build" / "bench" / label)
    folder.mkdir(parents=True, exist_ok=True)
    supply = corner(corner_name)["vdd"] if vdd is None else vdd
    (folder / "header.spice").write_text("\n".join([f"* {label}", *header(corner(corner_name), temp, passives),
                                                     f".param vdd={supply}"]) + "\n")
    drawn = leaf_paths(leaves)
    cells = [drawn.get(cell, ROOT / "circuit" / f"{cell}.spice") for cell in LEAVES]
    (folder / "cells.spice").write_text("".join(f".include {cell}\n" for cell in cells))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD=str(supply), SIGNOFF_CORNER=corner_name)
    result = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=3600)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"{bench} at {label} failed: {result.stderr.strip()[-500:]}")
    figures = Figures()
    for line in result.stdout.splitlines():
        if match := FIGURE.match(line):
            figures.add(match[1], float(match[2]))
    if not figures:
        raise BenchError(f"{bench} at {label} printed no figure")
    return figures


def run(bench, corner_name="tt", temp=None, vdd=None, mode=None, folder=None, deck=None, passives=None, leaves=None):
    if deck is None and (ROOT / "bench" / f"{bench}.py").is_file():
        if mode:
            raise BenchError(f"{bench} runs both modes itself")
        return command(bench, corner_name, temp, vdd, folder, passives, leaves)
    deck = Path(deck or ROOT / "bench" / f"{bench}.sp")
    if not deck.exists():
        raise BenchError(f"no bench deck {deck}")
    label = "-".join(str(part) for part in (bench, corner_name, temp, vdd, mode, passives) if part is not None)
    label += leaf_label(leaves)
    folder = Path(folder or ROOT / "build" / "bench" / label)
    folder.mkdir(parents=True, exist_ok=True)

    text = [f"* {bench} at {label}", *header(corner(corner_name), temp, passives)]
    if mode:
        text += [".control", f"set bench_modes = ( {MODES[mode]} )", ".endc"]
    # The last .param wins, so the corner's supply follows the deck's own default.
    body = re.sub(r"(?im)^\.end\s*$", "", deck.read_text().split("\n", 1)[1])
    if leaves:
        drawn = leaf_paths(leaves)
        body, whole = re.subn(r"(?m)^\.include circuit/vref\.spice$", lambda _: f".include {with_leaves(folder, drawn)}", body)
        alone = 0
        for cell, path in drawn.items():
            body, count = re.subn(rf"(?m)^\.include circuit/{cell}\.spice$", f".include {path}", body)
            alone += count
        if whole + alone == 0:
            raise BenchError(f"{deck.name} includes neither circuit/vref.spice nor a drawn leaf, so it cannot take "
                             "another netlist")
    supply = corner(corner_name)["vdd"] if vdd is None else vdd
    (folder / "run.sp").write_text("\n".join(text) + "\n" + body + f"\n.param vdd={supply}\n.end\n")

    log = ngspice(folder, f"{bench} at {label}")
    figures = Figures()
    for line in log.splitlines():
        if match := FIGURE.match(line):
            try:
                figures.add(match[1], float(match[2]))
            except ValueError:
                continue
    if not figures:
        raise BenchError(f"{bench} at {label} printed no figure")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--mode", choices=sorted(MODES))
    parser.add_argument("--passives", choices=("typ", "bcs", "wcs"), help="res, cap and hbt corner instead of the corner's own")
    parser.add_argument("--core", help="netlist of vref_core to simulate instead of the schematic, such as "
                        "build/layout/vref_core.extracted.spice")
    parser.add_argument("--leaf", action="append", default=[], metavar="CELL=NETLIST",
                        help="netlist of another leaf to simulate instead of its schematic, such as "
                        "vref_amp=build/layout/vref_amp.extracted.spice")
    parser.add_argument("--plain", action="store_true", help="print name = value, without the bench name")
    options = parser.parse_args(argv)
    leaves = dict(item.split("=", 1) for item in options.leaf if "=" in item)
    if len(leaves) != len(options.leaf):
        parser.error("--leaf takes CELL=NETLIST")
    if options.core:
        leaves["vref_core"] = options.core
    try:
        figures = run(options.bench, options.corner, options.temp, options.vdd, options.mode,
                      passives=options.passives, leaves=leaves)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.printed:
        print(f"{name} = {value:.6g}" if options.plain else f"{options.bench}.{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
