import cmath
import functools
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from tools import bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"

def needs_ngspice(test):
    """A bench measurement that cannot be tested is no pass, so a missing simulator fails the test."""
    @functools.wraps(test)
    def checked(*args, **kwargs):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH, so this bench measurement cannot be tested")
        return test(*args, **kwargs)
    return checked


def without_nodesets(text):
    return re.sub(r"(?m)^\.nodeset.*\n(\+.*\n)*", "", text)


def stand_in(tmp_path, name, dut, **params):
    """Runs a bench deck on a stand-in reference with a known answer. Its .nodeset guesses name nodes
    of the real blocks, so they are dropped."""
    pins = tmp_path / "pins.spice"
    pins.write_text(without_nodesets((ROOT / "bench" / "pins.spice").read_text()))
    text = without_nodesets((ROOT / "bench" / f"{name}.sp").read_text())
    text, count = re.subn(r"(?m)^\.include circuit/vref\.spice$", f".include {CASES / dut}", text)
    assert count == 1
    text = text.replace(".include bench/pins.spice", f".include {pins}").replace(".include bench/guess.spice\n", "")
    lines = "".join(f".param {key}={value}\n" for key, value in params.items())
    text = re.sub(r"(?m)^\.control$", lines + ".control", text, count=1)
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text)
    return bench.run(name, folder=tmp_path / "run", deck=deck)


@needs_ngspice
def test_startup_load_gives_every_load_and_the_largest_vce(tmp_path):
    figures = stand_in(tmp_path, "startup_load", "startup_load_dut.spice")
    printed = {}
    for name, value in figures.printed:
        printed.setdefault(name, []).append(value)
    loads = [0, 1e-12, 3e-12, 5e-12, 7e-12, 10e-12]
    for name, resistance in (("lp_us", 1e6), ("fast_us", 0.25e6)):
        expected = [10 + resistance * load * math.log(200) * 1e6 for load in loads]
        # The time is that of the last step outside the window, and steps reach 1 us.
        assert len(printed[name]) == len(loads)
        assert all(want - 1.5 < got < want + 0.5 for got, want in zip(printed[name], expected))
    assert printed["lp_overshoot_pct"] == pytest.approx([0] * 6, abs=0.05)
    # Six low-power runs, six fast-mode runs, then a 10 ms ramp in each mode, at the corner's 3.3 V
    assert printed["vce_v"] == pytest.approx([1.65] * 6 + [1.32] * 6 + [1.65, 1.32], abs=0.005)


@needs_ngspice
def test_startup_times_follow_each_mode(tmp_path):
    figures = stand_in(tmp_path, "startup", "startup_dut.spice")
    assert figures["lp_us"] == pytest.approx(10 + 20 * math.log(200), abs=1.5)
    assert figures["fast_us"] == pytest.approx(10 + 5 * math.log(200), abs=1.0)


@pytest.mark.parametrize("best", [3, 12, 0])
@needs_ngspice
def test_trim_finds_the_flat_code(tmp_path, best):
    figures = stand_in(tmp_path, "trim", "trim_dut.spice", copt=best)
    assert figures["code"] == best
    assert figures["tc_ppm"] == pytest.approx(1e-7 * 67**2 / 125 * 1e6, rel=0.02)
    assert figures["range_mv"] == pytest.approx(37.5, abs=0.05)
    assert figures["end_code"] == (1 if best in (0, 15) else 0)


@needs_ngspice
def test_trim_voids_a_run_whose_start_up_kicks_when_hot(tmp_path):
    with pytest.raises(bench.BenchError, match="leaves the running reference"):
        stand_in(tmp_path, "trim", "trim_dut.spice", copt=3, kick_above=70)


def core_stand_in(tmp_path, **params):
    """Runs the core bench on a stand-in core whose balance point is known."""
    text = (ROOT / "bench" / "core.sp").read_text()
    text, count = re.subn(r"(?m)^\.include circuit/vref_core\.spice$", f".include {CASES / 'core_dut.spice'}", text)
    assert count == 1
    lines = "".join(f".param {key}={value}\n" for key, value in params.items())
    text = re.sub(r"(?m)^\.control$", lines + ".control", text, count=1)
    deck = tmp_path / "core.sp"
    deck.write_text(text)
    return bench.run("core", folder=tmp_path / "run", deck=deck)


def stand_in_balance(code, copt, curv, temp):
    return 1.2 + 2.5e-3 * (code - 8) + 10e-6 * (code - copt) * (temp - 27) + curv * (temp - 27) ** 2


@pytest.mark.parametrize("best, curv", [(3, -1.2e-7), (12, 1.2e-7), (0, -1.2e-7), (15, 1.2e-7)])
@needs_ngspice
def test_core_finds_the_balance_and_the_flat_code(tmp_path, best, curv):
    figures = core_stand_in(tmp_path, copt=best, curv=curv)
    temps = [27 - 67 * step / 6 for step in range(7)] + [27 + 58 * step / 6 for step in range(1, 7)]
    balances = [stand_in_balance(best, best, curv, temp) for temp in temps]
    box = (max(balances) - min(balances)) / (sum(balances) / len(balances)) / 125 * 1e6
    assert figures["code"] == best
    assert figures["tc_ppm"] == pytest.approx(box, rel=0.01)
    assert figures["vref_v"] == pytest.approx(stand_in_balance(best, best, curv, 27), abs=20e-6)
    assert figures["mid_vref_v"] == pytest.approx(1.2, abs=20e-6)


@needs_ngspice
def test_core_without_a_balance_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="has no balance"):
        core_stand_in(tmp_path, shift=0.3)


@pytest.mark.parametrize("lp_step, late_step", [(10e-3, 5e-3), (4e-3, -8e-3)])
@needs_ngspice
def test_function_reports_the_larger_change(tmp_path, lp_step, late_step):
    figures = stand_in(tmp_path, "function", "function_dut.spice", dlp=lp_step, dlate=late_step)
    to_lp, to_fast = abs(lp_step), abs(late_step - lp_step)
    assert figures["step_lp_mv"] == pytest.approx(to_lp * 1e3, rel=0.03)
    assert figures["step_fast_mv"] == pytest.approx(to_fast * 1e3, rel=0.03)
    assert figures["step_mv"] == pytest.approx(max(to_lp, to_fast) * 1e3, rel=0.03)
    for change, step in (("lp", to_lp), ("fast", to_fast)):
        assert figures[f"settle_{change}_us"] == pytest.approx(2 * math.log(step / 1e-3), abs=0.3)
    worst = max(0, abs(lp_step), abs(late_step)) / 1.2 * 100
    assert figures["error_pct"] == pytest.approx(worst, rel=0.03)


@needs_ngspice
def test_loop_margin_of_a_known_two_pole_loop(tmp_path):
    figures = stand_in(tmp_path, "loop", "loop_dut.spice")
    gain, pole, load = 1e3, 1 / (2 * math.pi * 1e6 * 1.59155e-9), 79.5775e3 * (10e-12 + 15e-15)

    def loop(frequency):
        s = 2j * math.pi * frequency
        return gain / ((1 + s / (2 * math.pi * pole)) * (1 + s * load))

    low, high = 1e3, 1e7
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    margin = 180 + math.degrees(cmath.phase(loop(low)))
    assert figures["lp_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["fast_deg"] == pytest.approx(margin, abs=0.5)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no bench deck"):
        bench.run("nothing", folder=tmp_path, deck=tmp_path / "nothing.sp")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError, match="ngspice is not on PATH"):
        bench.run("dc", folder=tmp_path / "run")


def test_marked_test_fails_without_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        needs_ngspice(lambda: None)()


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no corner 'nokit'"):
        bench.run("dc", corner_name="nokit", folder=tmp_path)


@needs_ngspice
def test_a_deck_that_prints_nothing_fails(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("* quiet\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(bench.BenchError, match="printed no figure"):
        bench.run("quiet", folder=tmp_path / "run", deck=deck)


@needs_ngspice
def test_a_voided_run_fails(tmp_path):
    deck = tmp_path / "void.sp"
    deck.write_text('* void\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho "value = 1"\n'
                    'echo "Error: this run is void"\n.endc\n.end\n')
    with pytest.raises(bench.BenchError, match="this run is void"):
        bench.run("void", folder=tmp_path / "run", deck=deck)


def test_missing_leaf_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no vref_core netlist"):
        bench.run("dc", folder=tmp_path / "run", leaves={"vref_core": tmp_path / "vref_core.spice"})


def test_unknown_leaf_fails(tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(".subckt nokit_cell VDD VSS\n.ends nokit_cell\n")
    with pytest.raises(bench.BenchError, match="no leaf cell"):
        bench.with_leaves(tmp_path, {"nokit_cell": netlist})


def test_other_core_replaces_the_schematic(tmp_path):
    core = tmp_path / "extracted.spice"
    core.write_text(".subckt vref_core VDD VSS\n.ends vref_core\n")
    text = bench.with_leaves(tmp_path, {"vref_core": core}).read_text()
    assert f".include {core.resolve()}" in text
    assert ".include vref_core.spice" not in text
    assert f".include {bench.ROOT / 'circuit' / 'vref_amp.spice'}" in text


def test_each_drawn_leaf_replaces_its_schematic_alone(tmp_path):
    amp = tmp_path / "amp.spice"
    amp.write_text(".subckt vref_amp VDD VSS\n.ends vref_amp\n")
    bias = tmp_path / "bias.spice"
    bias.write_text(".subckt vref_bias VDD VSS\n.ends vref_bias\n")
    text = bench.with_leaves(tmp_path, {"vref_amp": amp, "vref_bias": bias}).read_text()
    assert f".include {amp.resolve()}" in text and f".include {bias.resolve()}" in text
    assert ".include vref_amp.spice" not in text and ".include vref_bias.spice" not in text
    assert f".include {bench.ROOT / 'circuit' / 'vref_core.spice'}" in text
    assert f".include {bench.ROOT / 'circuit' / 'vref_startup.spice'}" in text


def line_response(dip, tau, tau_out, rise, edge=1e-6, dt=2e-9, span=100e-6):
    """Deviation of the line stand-in from 1.2 V after one supply edge, from the exact response of
    each lag to an input that is linear over a time step. Returns the peak in mV and the last time
    outside 0.5% in us."""
    time = np.arange(0, span, dt)
    high = np.clip(time / edge, 0, 1)
    if not rise:
        high = 1 - high

    def lag(signal, constant):
        if constant == 0:
            return signal
        out = np.empty_like(signal)
        out[0] = signal[0]
        decay = math.exp(-dt / constant)
        slopes = np.diff(signal) / dt
        for i, slope in enumerate(slopes, start=1):
            out[i] = signal[i] - constant * slope + (out[i - 1] - signal[i - 1] + constant * slope) * decay
        return out

    difference = high - lag(high, tau)
    deviation = np.abs(lag(dip * difference * np.where(difference > 0, 0.5, 1.0), tau_out))
    outside = time[deviation > 0.005 * 1.2]
    return deviation.max() * 1e3, (outside.max() if len(outside) else 0) * 1e6


@pytest.mark.parametrize("low_power, fast", [((60e-3, 1e-6), (20e-3, 8e-6)), ((20e-3, 8e-6), (60e-3, 1e-6))])
@needs_ngspice
def test_line_reports_each_step_and_the_worst(tmp_path, low_power, fast):
    figures = stand_in(tmp_path, "line", "line_dut.spice", dlp=low_power[0], taulp=low_power[1],
                       dfast=fast[0], taufast=fast[1])
    dips, recoveries = [], []
    for mode, (dip, tau) in (("lp", low_power), ("fast", fast)):
        for load, tau_out in (("1f", 0), ("10p", 200e3 * 10e-12)):
            for edge in ("rise", "fall"):
                peak, recover = line_response(dip, tau, tau_out, edge == "rise")
                assert figures[f"{mode}_{load}_{edge}_dip_mv"] == pytest.approx(peak, rel=0.01)
                assert figures[f"{mode}_{load}_{edge}_recover_us"] == pytest.approx(recover, abs=0.15)
                dips.append(peak)
                recoveries.append(recover)
    assert figures["dip_mv"] == pytest.approx(max(dips), rel=0.01)
    assert figures["recover_us"] == pytest.approx(max(recoveries), abs=0.15)


@needs_ngspice
def test_line_step_that_never_returns_reports_its_window(tmp_path):
    figures = stand_in(tmp_path, "line", "line_dut.spice", shift=10e-3)
    for mode in ("lp", "fast"):
        for load in ("1f", "10p"):
            for edge in ("rise", "fall"):
                assert figures[f"{mode}_{load}_{edge}_recover_us"] == 100
    assert figures["recover_us"] == 100


@needs_ngspice
def test_line_voids_a_reference_that_is_not_settled(tmp_path):
    with pytest.raises(bench.BenchError, match="this run is void"):
        stand_in(tmp_path, "line", "line_dut.spice", offset=50e-3)


def test_deck_without_a_core_cannot_take_another(tmp_path):
    core = tmp_path / "extracted.spice"
    core.write_text(".subckt vref_core VDD VSS\n.ends vref_core\n")
    deck = tmp_path / "plain.sp"
    deck.write_text("* plain\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(bench.BenchError, match="neither"):
        bench.run("plain", folder=tmp_path / "run", deck=deck, leaves={"vref_core": core})


@needs_ngspice
def test_transient_operating_point_passes_only_where_the_deck_sets_optran(tmp_path):
    # Both decks skip the iteration and the stepping, so ngspice finds the operating point by a transient.
    settled = '* settled\nR1 a 0 1k\nV1 a 0 1\n.control\noptran 0 0 0 1n 10n 0\nop\necho "value = 1"\n.endc\n.end\n'
    unplanned = '* unplanned\nR1 a 0 1k\nV1 a 0 1\n.options noopiter gminsteps=0 srcsteps=0\n.control\nop\necho "value = 1"\n.endc\n.end\n'
    (tmp_path / "settled.sp").write_text(settled)
    (tmp_path / "unplanned.sp").write_text(unplanned)
    assert bench.run("settled", folder=tmp_path / "one", deck=tmp_path / "settled.sp") == {"value": 1.0}
    with pytest.raises(bench.BenchError, match="Transient op started"):
        bench.run("unplanned", folder=tmp_path / "two", deck=tmp_path / "unplanned.sp")
