import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import fit

ROOT = Path(__file__).resolve().parent.parent

# bench/model.py shares its name with the model package, so it is loaded by path.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

KNOWN = {"vg0": 1.152, "vbe0": 0.574, "xti": 2.6, "ratio": 4.16, "unit": 0.0277, "divider": 2 / 13,
         "offset": 0.16e-3, "offset_tc": 1.5e-6}


def generated(params, codes=(0, 8, 15)):
    temps = np.arange(-40, 86, 5) + fit.CELSIUS
    temp_k = np.concatenate([temps for _ in codes])
    code = np.concatenate([np.full(len(temps), value) for value in codes])
    return temp_k, code, fit.vref(params, temp_k, code)


# CORE FIT
def test_core_fit_recovers_known_parameters():
    temp_k, code, balance = generated(KNOWN)
    params, residual = fit.fit_core(temp_k, code, balance, KNOWN["vbe0"], KNOWN["divider"], KNOWN["offset"],
                                    KNOWN["offset_tc"])
    assert residual < 1e-9
    for name in ("vg0", "xti", "ratio", "unit"):
        assert params[name] == pytest.approx(KNOWN[name], rel=1e-6), name


@pytest.mark.parametrize("name, factor", [("xti", 2.0), ("xti", -1.0), ("unit", 2.0), ("unit", -1.0),
                                          ("ratio", 2.0)])
def test_core_fit_follows_a_doubled_or_flipped_parameter(name, factor):
    changed = dict(KNOWN, **{name: KNOWN[name] * factor})
    temp_k, code, balance = generated(changed)
    params, _ = fit.fit_core(temp_k, code, balance, KNOWN["vbe0"], KNOWN["divider"], KNOWN["offset"],
                             KNOWN["offset_tc"])
    assert params[name] == pytest.approx(changed[name], rel=1e-6)
    assert params[name] != pytest.approx(KNOWN[name], rel=0.05)


def test_core_fit_takes_its_points_in_any_order():
    temp_k, code, balance = generated(KNOWN)
    order = np.random.default_rng(3).permutation(len(balance))
    forward, _ = fit.fit_core(temp_k, code, balance, KNOWN["vbe0"], KNOWN["divider"])
    shuffled, _ = fit.fit_core(temp_k[order], code[order], balance[order], KNOWN["vbe0"], KNOWN["divider"])
    for name in ("vg0", "xti", "ratio", "unit"):
        assert shuffled[name] == pytest.approx(forward[name], rel=1e-9)


@pytest.mark.parametrize("case", ["one code", "short", "nan", "kelvin"])
def test_core_fit_refuses_bad_input(case):
    temp_k, code, balance = generated(KNOWN)
    if case == "one code":
        code = np.full(len(code), 8)
    elif case == "short":
        balance = balance[:-1]
    elif case == "nan":
        balance = balance.copy()
        balance[3] = np.nan
    else:
        temp_k = temp_k - 400
    with pytest.raises(fit.ModelError):
        fit.fit_core(temp_k, code, balance, KNOWN["vbe0"], KNOWN["divider"])


# EQUATIONS AT A HAND-WORKED POINT
# At 27 C (300.15 K) the curvature term is zero and VBE1 is vbe0. VT = 1.380649e-23 * 300.15 /
# 1.602176634e-19 = 25.8649 mV, and at code 9 the PTAT term is 2 * (4 + 9 * 0.025) * 25.8649 mV * ln 8
# = 8.45 * 25.8649 mV * 2.07944 = 454.479 mV. VB = 0.6 + 0.454479 = 1.054479 V, and VREF =
# 1.054479 * 15/13 + 0.001 = 1.217707 V.
HAND = {"vg0": 1.17, "vbe0": 0.6, "xti": 3.0, "ratio": 4.0, "unit": 0.025, "divider": 2 / 13, "offset": 0.001,
        "offset_tc": 0.0}
HAND_VREF = 1.217707


def test_equations_give_the_hand_worked_value():
    assert float(fit.vref(HAND, 300.15, 9)) == pytest.approx(HAND_VREF, abs=2e-6)


def test_equations_move_with_code_and_temperature_in_the_right_sense():
    assert fit.vref(HAND, 300.15, 10) > fit.vref(HAND, 300.15, 9)
    hot_ptat = fit.ptat(HAND, 358.15, 9) - fit.ptat(HAND, 300.15, 9)
    assert hot_ptat == pytest.approx(2 * 4.225 * 58 * 1.380649e-23 / 1.602176634e-19 * math.log(8), rel=1e-9)


def compiled_model(tmp_path):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the model cannot be tested")
    osdi = tmp_path / "vref.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "vref.va"), "-o", str(osdi)], check=True, capture_output=True)
    return osdi


def test_compiled_model_gives_the_hand_worked_value(tmp_path):
    osdi = compiled_model(tmp_path)
    values = " ".join(f"{name}={value!r}" for name, value in HAND.items())
    deck = f"""* hand-worked point of the model
.model hand vref_model {values}
VDD VDD 0 3.3
VLP LP 0 3.3
V3 T3 0 3.3
V2 T2 0 0
V1 T1 0 0
V0 T0 0 3.3
NX VDD 0 VREF LP T3 T2 T1 T0 hand
.control
op
print v(vref)
.endc
.end
"""
    (tmp_path / "hand.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=120)
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("v(vref) =")]
    assert values, result.stdout + result.stderr
    assert values[0] == pytest.approx(HAND_VREF, abs=2e-6)


# NOISE AND OUTPUT FITS
def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(-1, 5, 121)
    density = np.sqrt(2e-14 + 3e-11 / frequency ** 1.1)
    result = fit.fit_noise(frequency, density)
    assert result["white"] == pytest.approx(2e-14, rel=0.02)
    assert result["flicker"] == pytest.approx(3e-11, rel=0.02)
    assert result["exponent"] == pytest.approx(1.1, abs=0.01)


def test_band_rms_of_pure_flicker():
    assert fit.band_rms(0.0, 1e-12, 1.0) == pytest.approx(math.sqrt(1e-12 * math.log(100)), rel=1e-12)
    assert fit.band_rms(1e-14, 0.0, 1.0) == pytest.approx(math.sqrt(1e-14 * 9.9), rel=1e-12)


def test_output_fit_reads_resistance_and_peak():
    # A second-order response with Q of 2 peaks at f0 * sqrt(1 - 1/(2 Q^2)).
    frequency = np.logspace(0, 8, 801)
    rout, natural, quality = 80.0, 2e5, 2.0
    ratio = 1j * frequency / natural
    impedance = rout * np.abs(1 / (1 + ratio / quality + ratio ** 2))
    found_rout, peak = fit.fit_output(frequency, impedance)
    assert found_rout == pytest.approx(rout, rel=1e-3)
    assert peak == pytest.approx(natural * math.sqrt(1 - 1 / (2 * quality ** 2)), rel=0.02)


def test_output_fit_refuses_a_curve_without_peak():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(fit.ModelError):
        fit.fit_output(frequency, 1 / frequency)


@pytest.mark.parametrize("sign", [1, -1])
def test_crossing_in_either_direction(sign):
    x = np.linspace(1.1, 1.3, 41)
    y = sign * (x - 1.2137) * (1 + 3 * (x - 1.2))
    assert fit.crossing(x, y) == pytest.approx(1.2137, abs=1e-9)
    assert fit.crossing(x, y + 5.0) is None


# INPUTS OF THE COMMAND BENCH
def test_bench_fails_on_a_missing_table(tmp_path):
    with pytest.raises(model_bench.BenchFailure, match="was not written"):
        model_bench.table(tmp_path / "absent.txt", 1)


def test_bench_fails_on_a_garbled_table(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.0 2.0\n1.5 nonsense\n")
    with pytest.raises(model_bench.BenchFailure, match="not a table of numbers"):
        model_bench.table(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("1.0 2.0 1.0\n")
    with pytest.raises(model_bench.BenchFailure, match="columns"):
        model_bench.table(short, 1)


def test_bench_without_signoff_settings_says_so(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "model.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_divider_ratio_counts_units(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("XRAA VREF RAA VSS rhigh w=0.5u l=83u\nXRAB RAA VB VSS rhigh w=0.5u l=83u\n"
                       + "".join(f"XRB{index} N{index} N{index + 1} VSS rhigh w=0.5u l=83u\n" for index in range(13)))
    assert model_bench.divider_ratio(netlist) == pytest.approx(2 / 13)
    netlist.write_text("XR1 A B VSS rppd w=1u l=10u\n")
    with pytest.raises(model_bench.BenchFailure):
        model_bench.divider_ratio(netlist)


# NOISE RECORD
sys.path.insert(0, str(ROOT / "tools"))
import noise_record  # noqa: E402


def test_shaped_white_noise_has_its_density():
    record = noise_record.shaped_noise(4e-14, 0.0, 1.0, 2000.0, 100.0, seed=5)
    # One-sided density times the band up to half the rate.
    assert np.std(record) == pytest.approx(math.sqrt(4e-14 * 50.0), rel=0.02)


def test_shaped_flicker_noise_has_its_band_power():
    record = noise_record.shaped_noise(0.0, 1e-12, 1.0, 4000.0, 100.0, seed=6)
    spectrum = np.abs(np.fft.rfft(record)) ** 2 * 2 / (100.0 * len(record))
    frequency = np.fft.rfftfreq(len(record), 1 / 100.0)
    band = (frequency >= 1.0) & (frequency <= 10.0)
    power = np.sum(spectrum[band]) * (frequency[1] - frequency[0])
    assert power == pytest.approx(1e-12 * math.log(10.0), rel=0.1)


def test_same_seed_same_record_and_another_seed_another():
    first = noise_record.shaped_noise(1e-14, 1e-12, 1.0, 50.0, 100.0, seed=1)
    assert np.array_equal(first, noise_record.shaped_noise(1e-14, 1e-12, 1.0, 50.0, 100.0, seed=1))
    assert not np.allclose(first, noise_record.shaped_noise(1e-14, 1e-12, 1.0, 50.0, 100.0, seed=2))


def test_peak_to_peak_takes_the_worst_window():
    rate = 100.0
    time = np.arange(0, 40, 1 / rate)
    values = np.where(time < 30, 1e-6, 3e-6) * np.sin(2 * math.pi * 1.0 * time)
    assert noise_record.peak_to_peak(values, rate) == pytest.approx(6e-6, rel=1e-3)
    assert noise_record.peak_to_peak(values[::-1].copy(), rate, settle_s=0.0) == pytest.approx(6e-6, rel=1e-3)
    with pytest.raises(noise_record.BenchError):
        noise_record.peak_to_peak(values[:1500], rate)


def test_record_refuses_a_missing_or_garbled_model_run(tmp_path):
    with pytest.raises(noise_record.BenchError, match="missing"):
        noise_record.model_params(tmp_path)
    (tmp_path / "model.json").write_text("{not json")
    with pytest.raises(noise_record.BenchError, match="not the model bench's record"):
        noise_record.model_params(tmp_path)


def test_model_card_names_every_parameter_and_refuses_a_missing_one():
    params = dict(KNOWN, rout_lp=77.0, rout_fast=17.0, pole_lp=2.5e5, pole_fast=1.4e6, white_lp=4e-13,
                  white_fast=4e-13, flicker_lp=2.8e-11, flicker_fast=2.2e-11, flicker_exp_lp=1.05,
                  flicker_exp_fast=1.04)
    card = fit.model_card(params)
    assert card.startswith(".model vref_fitted vref_model ")
    assert "ratio=4.16 " in card and "flicker_exp_fast=1.04" in card
    del params["unit"]
    with pytest.raises(fit.ModelError, match="unit"):
        fit.model_card(params)
