"""0.1 to 10 Hz noise records of the model in both modes, for the datasheet's peak-to-peak figures."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import signal

from bench import DRAWN, ROOT, BenchError, ngspice, run

sys.path.insert(0, str(ROOT))
from model import fit  # noqa: E402

OUT = ROOT / "build" / "model"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "vref" / "spec" / "model" / "tt"
SEED = 1
LENGTH_S = 300.0
RATE_HZ = 100.0
WINDOW_S = 10.0
SETTLE_S = 10.0
BAND_HZ = (0.1, 10.0)
MODES = {"lp": 1, "fast": 0}


def shaped_noise(white, flicker, exponent, length_s, rate_hz, seed):
    """Gaussian noise whose one-sided density is white + flicker/f^exp (V^2/Hz), made by shaping the
    spectrum of seeded white noise. The DC bin is left at zero."""
    count = int(round(length_s * rate_hz))
    generator = np.random.default_rng(seed)
    spectrum = np.fft.rfft(generator.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / rate_hz)
    density = np.zeros_like(frequency)
    density[1:] = white + flicker / frequency[1:] ** exponent
    # Unit white noise has a one-sided density of 2/rate, so each bin is scaled to the target's.
    spectrum *= np.sqrt(density * rate_hz / 2)
    return np.fft.irfft(spectrum, count)


def band_limited(values, rate_hz, band=BAND_HZ):
    """The usual 0.1 to 10 Hz measurement: a first-order high-pass and a fourth-order low-pass."""
    high = signal.butter(1, band[0], "highpass", fs=rate_hz, output="sos")
    low = signal.butter(4, band[1], "lowpass", fs=rate_hz, output="sos")
    return signal.sosfilt(low, signal.sosfilt(high, values))


def peak_to_peak(values, rate_hz, window_s=WINDOW_S, settle_s=SETTLE_S):
    """Largest peak-to-peak over whole windows after the filters have settled."""
    values = np.asarray(values, dtype=float)
    start, width = int(round(settle_s * rate_hz)), int(round(window_s * rate_hz))
    windows = (len(values) - start) // width
    if windows < 1:
        raise BenchError(f"a record of {len(values) / rate_hz:g} s holds no whole {window_s:g} s window "
                         f"after {settle_s:g} s of settling")
    return max(float(np.ptp(values[start + index * width:start + (index + 1) * width])) for index in range(windows))


def model_params(folder):
    path = folder / "model.json"
    if not path.is_file():
        raise BenchError(f"{path} is missing, so the model bench did not finish")
    try:
        params = json.loads(path.read_text())["params"]
    except (json.JSONDecodeError, KeyError) as error:
        raise BenchError(f"{path} is not the model bench's record: {error}") from error
    return params


def transient(folder, osdi, params, mode, record, rate_hz):
    """Runs the compiled model with the record in series with its output, through the 10 pF load."""
    times = np.arange(len(record)) / rate_hz
    points = "\n".join(f"+ {time:.6g} {value:.6e}" for time, value in zip(times, record))
    deck = f"""* geode-vref noise record of the model, {mode}
{fit.model_card(params)}
VDD VDD 0 3.3
VLP LP 0 {3.3 * MODES[mode]}
V3 T3 0 3.3
V2 T2 0 0
V1 T1 0 0
V0 T0 0 0
NMODEL VDD 0 INNER LP T3 T2 T1 T0 vref_fitted
VNOISE INNER VREF pwl(
{points} )
CLOAD VREF 0 10p
.control
tran {1 / rate_hz:.6g} {times[-1]:.6g} 0 {1 / rate_hz:.6g}
linearize
wrdata record.txt v(vref)
.endc
.end
"""
    run_folder = folder / f"record_{mode}"
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "record.sp").write_text(deck)
    ngspice(run_folder, f"the model's transient in {mode} mode", deck="record.sp", osdi=osdi)
    data = run_folder / "record.txt"
    if not data.is_file():
        raise BenchError(f"the model's transient in {mode} mode wrote no record (see {run_folder / 'record.log'})")
    table = np.loadtxt(data, ndmin=2)
    return np.interp(times, table[:, 0], table[:, 1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--length", type=float, default=LENGTH_S, help="record length in seconds")
    parser.add_argument("--core", default=str(ROOT / "build" / "layout" / "vref_core.extracted.spice"))
    parser.add_argument("--model-run", type=Path, default=SIGNOFF_RUN,
                        help="folder of a model bench run at tt; when it holds no model.json, the bench is run afresh")
    options = parser.parse_args(argv)
    try:
        # The last sign-off run's fit is used where there is one, so that the datasheet's parameters and
        # its records come from the same run.
        folder = options.model_run.resolve()
        if not (folder / "model.json").is_file():
            folder = OUT / "tt"
            run("model", "tt", folder=folder, leaves=dict(DRAWN, vref_core=options.core))
        params = model_params(folder)
        code = int(json.loads((folder / "model.json").read_text())["code"])
        osdi = folder / "vref.osdi"
        if not osdi.is_file():
            raise BenchError(f"{osdi} is missing, so the model bench did not finish")
        result = {"length_s": options.length, "rate_hz": RATE_HZ, "window_s": WINDOW_S,
                  "band_hz": list(BAND_HZ), "source": "model", "corner": "tt", "code": code,
                  "model_run": str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder),
                  "modes": {}}
        for offset, mode in enumerate(MODES):
            record = shaped_noise(params[f"white_{mode}"], params[f"flicker_{mode}"], params[f"flicker_exp_{mode}"],
                                  options.length, RATE_HZ, options.seed + offset)
            output = transient(OUT, osdi, params, mode, record, RATE_HZ)
            filtered = band_limited(output - output.mean(), RATE_HZ)
            settled = filtered[int(SETTLE_S * RATE_HZ):]
            expected = fit.band_rms(params[f"white_{mode}"], params[f"flicker_{mode}"], params[f"flicker_exp_{mode}"])
            result["modes"][mode] = {"seed": options.seed + offset, "pp_uv": peak_to_peak(filtered, RATE_HZ) * 1e6,
                                     "rms_uv": float(np.std(settled)) * 1e6, "spectrum_rms_uv": expected * 1e6}
    except (BenchError, fit.ModelError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "noise_record.json").write_text(json.dumps(result, indent=1) + "\n")
    for mode, values in result["modes"].items():
        print(f"{mode}: {values['pp_uv']:.1f} uV peak-to-peak, {values['rms_uv']:.2f} uVrms over "
              f"{options.length:g} s (seed {values['seed']}, model at tt)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
