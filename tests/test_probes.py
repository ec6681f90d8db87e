import pytest

from tools import probes
from tools.bench import DRAWN

DRAWN_DEVICES = {"vref_amp": {"x1", "x2"}, "vref_core": {"x7"}}


def test_probe_into_a_drawn_leaf_without_the_device_is_found():
    text = "let i = @n.xdut.xamp.xmnb.nsg13_hv_nmos[ids]\nalter @n.xdut.xcore.x7.nr1[r] = 1\n"
    assert probes.missing(text, DRAWN_DEVICES) == [("@n.xdut.xamp.xmnb.nsg13_hv_nmos", "vref_amp")]


def test_probe_into_an_undrawn_leaf_or_a_bench_source_is_left_alone():
    text = "let i = @n.xdut.xstart.xkickb.nsg13_hv_pmos[ids]\nalter @vsup[acmag] = 0\n"
    assert probes.missing(text, DRAWN_DEVICES) == []


def test_probe_through_another_rig_is_found():
    text = "let i = @n.xvoltage.xamp.xmna.nsg13_hv_nmos[ids]\nlet j = @n.xcurrent.xamp.x2.nsg13_hv_nmos[ids]\n"
    assert probes.missing(text, DRAWN_DEVICES) == [("@n.xvoltage.xamp.xmna.nsg13_hv_nmos", "vref_amp")]


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(probes.ProbeError, match="no extracted netlist"):
        probes.devices(tmp_path / "vref_amp.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt vref_amp a b\n.ends\n")
    with pytest.raises(probes.ProbeError, match="holds no device"):
        probes.devices(empty)


def test_no_bench_probes_a_device_that_an_extraction_lacks():
    drawn = {cell: probes.devices(path) for cell, path in DRAWN.items()}
    found = [(deck.name, probe) for deck in probes.decks() for probe, _ in probes.missing(deck.read_text(), drawn)]
    assert found == []
