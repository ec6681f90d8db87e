import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
EPS0 = 8.8541878128e-12
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
DEVICES = ("pmos", "nmos")


class FlickerError(Exception):
    pass


@dataclass(frozen=True)
class Oxide:
    cox: float     # F/m^2
    tox: float     # m
    epsrox: float
    source: str


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def model_dir(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise FlickerError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def check_device(device):
    if device not in DEVICES:
        raise FlickerError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlickerError(f"cannot read {path}: {error.strerror}") from None


def corner_params(lib_path, section):
    text = read_text(lib_path)
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\b", text, re.I | re.M | re.S)
    if not match:
        raise FlickerError(f"{lib_path}: no section {section}")
    params = re.findall(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", match.group(1), re.I | re.M)
    return {name.lower(): float(value) for name, value in params}


def oxide(device, models=None, corner="mos_tt"):
    """Cox of an sg13_hv device from toxo and epsroxo of its PSP card."""
    check_device(device)
    models = Path(models) if models else model_dir()
    parm = models / "sg13g2_moshv_parm.lib"
    model = f"sg13g2_hv_{device}_psp"
    text = read_text(parm)
    card = re.search(rf"^\.model\s+{model}\s(.*?)(?=^\.model|\Z)", text, re.I | re.M | re.S)
    if not card:
        raise FlickerError(f"{parm}: no model {model}")
    toxo = re.search(r"\btoxo\s*=\s*'?\s*([-+0-9.eE]+)\s*(?:\*\s*(\w+))?", card.group(1), re.I)
    epsroxo = re.search(r"\bepsroxo\s*=\s*([-+0-9.eE]+)", card.group(1), re.I)
    if not toxo or not epsroxo:
        raise FlickerError(f"{parm}: model {model} has no toxo or epsroxo")

    tox = float(toxo.group(1))
    source = f"toxo {tox:.5g} m, epsroxo {epsroxo.group(1)} of {model} in {parm.name}"
    if toxo.group(2):
        lib = models / "cornerMOShv.lib"
        scales = corner_params(lib, corner)
        scale = scales.get(toxo.group(2).lower())
        if scale is None:
            raise FlickerError(f"{lib}: section {corner} sets no {toxo.group(2)}")
        tox *= scale
        source += f", times {toxo.group(2)} = {scale:g} in {lib.name} {corner}"

    epsrox = float(epsroxo.group(1))
    return Oxide(cox=EPS0 * epsrox / tox, tox=tox, epsrox=epsrox, source=source)


def run_ngspice(deck, log):
    """Runs one deck in batch mode from the repository root, where .spiceinit loads the OSDI models."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise FlickerError("ngspice is not on PATH")
    result = subprocess.run([executable, "-b", str(deck)], cwd=ROOT, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlickerError(f"ngspice failed on {deck} with exit code {result.returncode}, see {log}")
    return result.stdout


def read_raw(path):
    """Names and values (points by variables) of a real ASCII raw file."""
    text = read_text(path)
    header, separator, body = text.partition("Values:")
    variables = re.search(r"^No\. Variables:\s*(\d+)", header, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", header, re.M)
    if not separator or not variables or not points:
        raise FlickerError(f"{path}: not an ASCII raw file")
    count, length = int(variables.group(1)), int(points.group(1))
    names = re.findall(r"^[ \t]+\d+[ \t]+(\S+)", header.partition("\nVariables:")[2], re.M)
    tokens = body.split()
    if len(names) != count or len(tokens) != length * (count + 1):
        raise FlickerError(f"{path}: truncated raw file")
    values = np.array(tokens, dtype=float).reshape(length, count + 1)[:, 1:]
    return names, values
