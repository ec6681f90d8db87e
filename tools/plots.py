"""Draw the datasheet's curves from ngspice runs of the schematic at the typical corner."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bench import ROOT, BenchError, run

OUT = ROOT / "doc" / "img"


def columns(path):
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise BenchError(f"{path} holds no data")
    return data


def vref_temperature(folder):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for code in (0, 4, 8, 12, 15):
        cold, hot = columns(folder / f"vref_cold_{code}"), columns(folder / f"vref_hot_{code}")
        temperature = np.concatenate([cold[::-1, 0], hot[1:, 0]])
        vref = np.concatenate([cold[::-1, 1], hot[1:, 1]])
        axes.plot(temperature, vref * 1e3, label=f"code {code}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF at typical process, 3.3 V (schematic)", fontsize=9)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "vref_temperature.png")


def startup(folder):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for mode, name in ((1, "low-power"), (0, "fast")):
        data = columns(folder / f"startup_{mode}")
        axes.plot(data[:, 0] * 1e6, data[:, 1], label=f"VREF, {name}")
    axes.plot(data[:, 0] * 1e6, data[:, 3], "k:", label="VDD")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("Start-up from a 10 us ramp, typical (schematic)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "startup.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        for name, draw in (("vref_temp", vref_temperature), ("startup", startup)):
            folder = ROOT / "build" / "plot" / name
            run(f"plot-{name}", folder=folder, deck=ROOT / "bench" / "plot" / f"{name}.sp")
            draw(folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
