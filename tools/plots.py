"""Draw the datasheet's curves from ngspice runs of the whole reference with the extracted leaves at the
typical corner."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bench import DRAWN, ROOT, BenchError, corner, run

OUT = ROOT / "doc" / "img"
MODES = ((1, "low-power"), (0, "fast"))
LARGEST_PNG = 60_000


def columns(path):
    if not path.is_file():
        raise BenchError(f"the plot deck wrote no {path.name}")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise BenchError(f"{path} holds no data")
    return data


def running(vref, what):
    """A curve whose reference never settles near 1.200 V is a void run, not a datasheet curve."""
    if not 1.176 <= vref[-1] <= 1.224:
        raise BenchError(f"{what} ends at {vref[-1]:.4f} V, outside 1.200 V +-2%, so the run is void")


def typical(text):
    entry = corner("tt")
    return f"{text}\n{entry['name']}, {entry['vdd']} V, {entry['temp']} C, extracted leaves"


def axes_for(title):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.set_title(title, fontsize=8)
    axes.grid(alpha=0.3)
    axes.tick_params(labelsize=7)
    return figure, axes


def save(figure, name):
    figure.tight_layout()
    path = OUT / f"{name}.png"
    figure.savefig(path)
    plt.close(figure)
    if path.stat().st_size > LARGEST_PNG:
        raise BenchError(f"{path.name} takes {path.stat().st_size} bytes, over {LARGEST_PNG}")


def vref_temperature(folder):
    entry = corner("tt")
    figure, axes = axes_for(f"VREF against temperature by trim code\n{entry['name']}, {entry['vdd']} V, extracted leaves")
    for code in (0, 4, 8, 12, 15):
        cold, hot = columns(folder / f"vref_cold_{code}"), columns(folder / f"vref_hot_{code}")
        temperature = np.concatenate([cold[::-1, 0], hot[1:, 0]])
        vref = np.concatenate([cold[::-1, 1], hot[1:, 1]])
        if not np.all((vref > 1.1) & (vref < 1.3)):
            raise BenchError(f"code {code} leaves 1.1 to 1.3 V in the temperature sweep, so the run is void")
        axes.plot(temperature, vref * 1e3, label=f"code {code}")
    axes.set_xlabel("temperature (C)", fontsize=8)
    axes.set_ylabel("VREF (mV)", fontsize=8)
    axes.legend(fontsize=7, ncol=3)
    return figure


def noise_density(folder):
    figure, axes = axes_for(typical("Output noise density, 10 pF"))
    for mode, name in MODES:
        data = columns(folder / f"noise_{mode}")
        axes.loglog(data[:, 0], data[:, 1] * 1e9, label=name)
    axes.axvspan(0.1, 10, color="0.9", label="0.1 to 10 Hz")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("noise (nV/rtHz)", fontsize=8)
    axes.legend(fontsize=7)
    return figure


def psrr(folder):
    figure, axes = axes_for(typical("Supply rejection, 10 pF"))
    for mode, name in MODES:
        data = columns(folder / f"psrr_{mode}")
        axes.semilogx(data[:, 0], data[:, 1], label=name)
    axes.axvline(100, color="0.5", linestyle=":")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("rejection (dB)", fontsize=8)
    axes.legend(fontsize=7)
    return figure


def startup(folder):
    figure, axes = axes_for(typical("Start-up from a 10 us supply ramp, 10 pF"))
    for mode, name in MODES:
        data = columns(folder / f"startup_{mode}")
        running(data[:, 1], f"start-up in {name} mode")
        axes.plot(data[:, 0] * 1e6, data[:, 1], label=f"VREF, {name}")
    axes.plot(data[:, 0] * 1e6, data[:, 3], "k:", label="VDD")
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("V", fontsize=8)
    axes.legend(fontsize=7)
    return figure


def mode_step(folder):
    figure, axes = axes_for(typical("Mode change, fast to low-power at 150 us, fast at 650 us"))
    data = columns(folder / "mode_step")
    running(data[:, 1], "the mode change")
    shown = data[:, 0] > 100e-6
    axes.plot(data[shown, 0] * 1e6, data[shown, 1] * 1e3)
    for change in (150, 650):
        axes.axvline(change, color="0.5", linestyle=":")
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("VREF (mV)", fontsize=8)
    return figure


def line_step(folder):
    entry = corner("tt")
    figure, axes = axes_for(f"Supply step 2.7 to 3.6 V and back, 1 us edges, 10 pF\n"
                            f"{entry['name']}, {entry['temp']} C, extracted leaves")
    supply = axes.twinx()
    for mode, name in MODES:
        data = columns(folder / f"line_{mode}")
        running(data[:, 1], f"the supply step in {name} mode")
        shown = data[:, 0] > 250e-6
        axes.plot(data[shown, 0] * 1e6, data[shown, 1] * 1e3, label=f"VREF, {name}")
    supply.plot(data[shown, 0] * 1e6, data[shown, 3], "k:", label="VDD")
    supply.set_ylim(1.5, 4.0)
    supply.set_ylabel("VDD (V)", fontsize=8)
    supply.tick_params(labelsize=7)
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("VREF (mV)", fontsize=8)
    axes.legend(fontsize=7, loc="lower left")
    return figure


# image name: (deck in bench/plot, drawing)
PLOTS = {
    "vref_temperature": ("vref_temp", vref_temperature),
    "noise_density": ("noise_density", noise_density),
    "psrr": ("psrr", psrr),
    "startup": ("startup", startup),
    "mode_step": ("mode_step", mode_step),
    "line_step": ("line_step", line_step),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", help=f"images to draw, of {', '.join(PLOTS)}; all by default")
    options = parser.parse_args(argv)
    unknown = sorted(set(options.plots) - set(PLOTS))
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        for name in options.plots or PLOTS:
            deck, draw = PLOTS[name]
            folder = ROOT / "build" / "plot" / deck
            run(f"plot-{deck}", folder=folder, deck=ROOT / "bench" / "plot" / f"{deck}.sp", leaves=DRAWN)
            save(draw(folder), name)
            print(f"wrote {(OUT / name).relative_to(ROOT)}.png")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
