import json
from pathlib import Path

import pytest

from tools import datasheet
from tools.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases" / "datasheet"
TYPICAL = {"name": "tt", "vdd": 3.3, "temp": 27}


def reversed_copy(tmp_path, name):
    header, *rows = (CASES / name).read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join([header, *reversed(rows)]) + "\n")
    return path


def summaries(path):
    return {row: datasheet.summarize(entries, TYPICAL) for row, entries in datasheet.read_values(path).items()}


# TABLE READER
@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_least_typical_greatest(tmp_path, order):
    path = CASES / "values.csv" if order == "as written" else reversed_copy(tmp_path, "values.csv")
    rows = summaries(path)

    gain = rows["gain"]
    assert (gain.least.value, gain.least.where) == (3.0, "slow")
    assert (gain.greatest.value, gain.greatest.where) == (9.0, "fast")
    assert gain.typical == 5.0 and not gain.typical_is_mean

    # typical is the tt corner at its own supply, not the first tt value
    level = rows["level"]
    assert level.typical == 1.2
    assert (level.least.value, level.greatest.value) == (1.18, 1.23)

    # samples alone have no corner value, so typical is their mean and a negative value is least
    offset = rows["offset"]
    assert (offset.least.value, offset.least.where) == (-1.0, "tt sample 2")
    assert (offset.greatest.value, offset.greatest.where) == (5.0, "tt sample 3")
    assert offset.typical == pytest.approx(2.0) and offset.typical_is_mean


def test_place_reads_supply_and_samples():
    assert datasheet.place("slow temp=27 vdd=2.7") == ("slow", None, {"temp": 27.0, "vdd": 2.7})
    assert datasheet.place("tt sample 24") == ("tt", 24, {})
    assert datasheet.shown_place("slow temp=27 vdd=2.7") == "slow, 27 C, 2.7 V"
    assert datasheet.place("slow only_case=2 sample 7") == ("slow", 7, {"only_case": 2.0})
    assert datasheet.shown_place("slow only_case=2 sample 7") == "slow sample 7, only_case 2"


@pytest.mark.parametrize("where", ["tt sample", "tt sample x", "tt sample 3 sample 4", "slow vdd=high", "slow 2.7"])
def test_place_that_cannot_be_read_fails(where):
    with pytest.raises(datasheet.DatasheetError, match="cannot read the place"):
        datasheet.place(where)


# MISSING OR GARBLED TABLES
def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no sign-off table"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value,unit\ngain,tt,5.0,dB\n", "header"),
    ("row,where,value,unit,netlist\n", "holds no row"),
    ("row,where,value,unit,netlist\ngain,tt,,dB,schematic\n", "garbled"),
    ("row,where,value,unit,netlist\ngain,tt,5.0,dB\n", "garbled"),
    ("row,where,value,unit,netlist\ngain,tt,five,dB,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\ngain,tt,nan,dB,schematic\n", "is nan"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path)


def test_no_typical_value_fails():
    entries = [datasheet.Value("slow", 1.0, "V", "schematic"), datasheet.Value("fast", 2.0, "V", "schematic")]
    with pytest.raises(DatasheetError, match="no value at the typical corner"):
        datasheet.summarize(entries, TYPICAL)


# TRIM LOG
def test_trim_log_gives_every_code():
    codes, figures = datasheet.read_trim(CASES / "trim_tt.log")
    assert sorted(codes) == list(range(16))
    assert codes[5] == (pytest.approx(1.195), pytest.approx(25.0))
    assert codes[7][1] == min(box for _, box in codes.values())
    assert figures["code"] == 7 and figures["tc_ppm"] == 5


def test_missing_trim_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no trim log"):
        datasheet.read_trim(tmp_path / "run.log")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("code 9: vref27 1.20700 V, box 25.0000 ppm/C\n", ""), "lacks the trim lines of codes 9"),
    (lambda text: text.replace("vref27 1.20700", "vref27 1.2o7"), "garbled trim line"),
    (lambda text: text.replace("box 25.0000 ppm/C", "box nan ppm/C", 1), "impossible"),
    (lambda text: text.replace("code 9:", "code 8:"), "twice"),
    (lambda text: text.replace("tc_ppm = 5\n", ""), "prints no tc_ppm"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("code ")), "lacks"),
])
def test_garbled_trim_log_fails(tmp_path, edit, message):
    text = (CASES / "trim_tt.log").read_text()
    changed = edit(text)
    assert changed != text
    path = tmp_path / "run.log"
    path.write_text(changed)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_trim(path)


# AREA ESTIMATE
def test_area_of_hand_worked_netlist():
    area = datasheet.device_area((CASES / "tiny.spice").read_text())["tiny"]
    assert area["mos"] == pytest.approx(2 + 8)
    assert area["mim"] == pytest.approx(50)
    assert area["resistor"] == pytest.approx(40 + 10)
    assert area["npn"] == pytest.approx(47.637)
    assert sum(area.values()) == pytest.approx(157.637)


def test_area_takes_parameters_from_outside():
    text = ".subckt one A VSS\nXM A A VSS VSS sg13_hv_nmos w=w_pair l='l_pair/4'\n.ends one\n"
    area = datasheet.device_area(text, {"w_pair": 60e-6, "l_pair": 4e-6})["one"]
    assert area["mos"] == pytest.approx(60)


@pytest.mark.parametrize("line, message", [
    ("XD A VSS dantenna w=1u l=1u", "whose area is unknown"),
    ("XM A A VSS VSS sg13_hv_nmos w=1u", "no w or l"),
    ("XM A A VSS VSS sg13_hv_nmos w=1u l=lx", "unknown parameter"),
    ("M1 A A VSS VSS nmos w=1u l=1u", "not a kit subcircuit"),
])
def test_unknown_device_fails(line, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.device_area(f".subckt one A VSS\n{line}\n.ends one\n")


# MODEL NOISE RECORD
RECORD = {"length_s": 100.0, "band_hz": [0.1, 10], "source": "model", "corner": "tt", "code": 7,
          "model_run": "build/signoff/vref/spec/model/tt",
          "modes": {"lp": {"seed": 1, "pp_uv": 60.1, "rms_uv": 10.2}, "fast": {"seed": 2, "pp_uv": 50.0, "rms_uv": 8.5}}}


def test_noise_record_reads_both_modes(tmp_path):
    path = tmp_path / "noise_record.json"
    path.write_text(json.dumps(RECORD))
    record = datasheet.read_noise_record(path)
    assert record["modes"] == {"lp": (60.1, 10.2, 1), "fast": (50.0, 8.5, 2)}
    assert record["source"] == "model"


def test_missing_noise_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no noise record"):
        datasheet.read_noise_record(tmp_path / "noise_record.json")


@pytest.mark.parametrize("text", [
    "{",
    json.dumps({key: value for key, value in RECORD.items() if key != "modes"}),
    json.dumps(dict(RECORD, modes={"lp": RECORD["modes"]["lp"]})),
    json.dumps(dict(RECORD, modes={"lp": {"seed": 1, "pp_uv": 0, "rms_uv": 10.2}, "fast": RECORD["modes"]["fast"]})),
    json.dumps(dict(RECORD, modes={"lp": {"pp_uv": 60.1, "rms_uv": 10.2}, "fast": RECORD["modes"]["fast"]})),
])
def test_garbled_noise_record_fails(tmp_path, text):
    path = tmp_path / "noise_record.json"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_noise_record(path)


# MODEL PARAMETERS
def model_record(folder, corner, **changes):
    params = {"vg0": 1.007, "vbe0": 0.5736, "xti": 1.35, "ratio": 4.16, "unit": 0.0276, "divider": 2 / 13,
              "offset": 1.6e-4, "offset_tc": 0.0, "rout_lp": 77.0, "rout_fast": 17.0, "pole_lp": 2.5e5,
              "pole_fast": 1.4e6, "white_lp": 4e-13, "white_fast": 4e-13, "flicker_lp": 2.8e-11,
              "flicker_fast": 2.2e-11, "flicker_exp_lp": 1.05, "flicker_exp_fast": 1.04}
    params.update(changes)
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / "model.json").write_text(json.dumps({"params": params, "code": 7}))


def test_model_runs_are_read_for_each_corner(tmp_path):
    for corner in ("tt", "slow"):
        model_record(tmp_path, corner)
    runs = datasheet.read_model_runs(["tt", "slow"], tmp_path)
    assert runs["slow"]["code"] == 7
    assert datasheet.model_value(runs["tt"]["params"], "white_lp", "nV/rtHz") == pytest.approx(632.456, rel=1e-5)
    assert datasheet.model_value(runs["tt"]["params"], "offset", "mV") == pytest.approx(0.16)


def test_missing_or_garbled_model_run_fails(tmp_path):
    model_record(tmp_path, "tt")
    with pytest.raises(DatasheetError, match="no model record"):
        datasheet.read_model_runs(["tt", "fast"], tmp_path)
    model_record(tmp_path, "fast", ratio="four")
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.read_model_runs(["tt", "fast"], tmp_path)


# OPENING
def test_opening_names_each_drawn_block_as_drawn(monkeypatch):
    monkeypatch.setattr(datasheet, "DRAWN", ("vref_core", "vref_amp", "vref_bias"))
    monkeypatch.setattr(datasheet, "UNDRAWN", ("vref_startup",))
    opening = datasheet.introduction()[0]
    assert "The core, amplifier and bias are drawn and the start-up is not drawn yet." in opening
    assert "undrawn" not in opening


def test_opening_with_every_block_drawn(monkeypatch):
    monkeypatch.setattr(datasheet, "DRAWN", ("vref_core", "vref_amp", "vref_bias", "vref_startup"))
    monkeypatch.setattr(datasheet, "UNDRAWN", ())
    assert "The core, amplifier, bias and start-up are drawn." in datasheet.introduction()[0]


# SEVERAL VALUES AT ONE PLACE
def test_worst_value_at_each_place(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(
        f"rise,{where},{value},us,schematic\n" for where, value in
        [("tt", 20), ("tt", 28), ("tt", 25), ("slow", 31), ("slow", 30)]))
    entries = datasheet.read_values(path)["rise"]
    assert len(entries) == 5
    worst = datasheet.worst_at_each_place(entries, {"name": "rise", "max": 40})
    assert {entry.where: entry.value for entry in worst} == {"tt": 28, "slow": 31}
    least = datasheet.worst_at_each_place(entries, {"name": "rise", "min": 10})
    assert {entry.where: entry.value for entry in least} == {"tt": 20, "slow": 30}


def test_worst_value_needs_a_limit():
    with pytest.raises(DatasheetError, match="no limit"):
        datasheet.worst_at_each_place([], {"name": "rise"})
