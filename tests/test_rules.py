import gdstk
import pytest

from layout import rules

METAL1, METAL2, METAL5, TOPMETAL2 = (8, 0), (10, 0), (67, 0), (134, 0)


def write(tmp_path, shapes, name="case", labels=()):
    """Writes one top cell of (layer, x0, y0, x1, y1) rectangles and port labels on Metal1."""
    library = gdstk.Library()
    cell = library.new_cell(name)
    for text in labels:
        cell.add(gdstk.Label(text, (0, 0), layer=8, texttype=25))
    for (number, datatype), *corners in shapes:
        cell.add(gdstk.rectangle(corners[:2], corners[2:], layer=number, datatype=datatype))
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def measured(tmp_path, shapes):
    return [violation.rule for violation in rules.check(write(tmp_path, shapes))]


# LU.B
def nmos_and_tie(distance):
    """An N+ area outside any well, its far edge the given distance from a contacted P+ tie."""
    tie = [(rules.ACTIV, 0, 0, 1, 1), (rules.PSD, -0.2, -0.2, 1.2, 1.2), (rules.CONT, 0.4, 0.4, 0.6, 0.6)]
    return tie + [(rules.ACTIV, 1 + distance - 2, 0, 1 + distance, 1)]


@pytest.mark.parametrize("distance, count", [(19.9, 0), (20.1, 1)])
def test_tie_distance_bound(tmp_path, distance, count):
    assert measured(tmp_path, nmos_and_tie(distance)).count("LU.b") == count


def test_n_active_inside_nwell_needs_no_substrate_tie(tmp_path):
    shapes = nmos_and_tie(40) + [(rules.NWELL, 35, -5, 50, 6)]
    assert "LU.b" not in measured(tmp_path, shapes)


def test_uncontacted_p_active_is_no_tie(tmp_path):
    shapes = [shape for shape in nmos_and_tie(5) if shape[0] != rules.CONT]
    assert measured(tmp_path, shapes).count("LU.b") == 1


def test_npn_base_is_no_tie(tmp_path):
    shapes = nmos_and_tie(30) + [(rules.ACTIV, 40, 0, 42, 2), (rules.PSD, 39, -1, 43, 3), (rules.CONT, 40.9, 0.9, 41.1, 1.1),
                                 (rules.TRANS, 39.5, -0.5, 42.5, 2.5)]
    assert measured(tmp_path, shapes).count("LU.b") == 1


def test_nsd_marks_n_active_under_psd(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 2, 1), (rules.PSD, -1, -1, 3, 2), (rules.NSD, -0.5, -0.5, 2.5, 1.5)]
    assert measured(tmp_path, shapes).count("LU.b") == 1


# WIDE-METAL SPACING
@pytest.mark.parametrize("space, count", [(0.21, 1), (0.23, 0)])
def test_metal1_space_beside_a_wide_line(tmp_path, space, count):
    shapes = [(METAL1, 0, 0, 5, 0.31), (METAL1, 0, 0.31 + space, 5, 0.31 + space + 0.16)]
    assert measured(tmp_path, shapes).count("M1 wide") == count


@pytest.mark.parametrize("wide_first", [True, False])
def test_unequal_lines_in_both_orders(tmp_path, wide_first):
    wide, narrow = (METAL2, 0, 0, 5, 0.4), (METAL2, 0, 0.62, 5, 0.82)
    shapes = [wide, narrow] if wide_first else [narrow, wide]
    violations = rules.check(write(tmp_path, shapes))
    assert [violation.rule for violation in violations] == ["M2 wide"]
    assert "0.220 um" in violations[0].text


@pytest.mark.parametrize("width, count", [(0.29, 0), (0.31, 1)])
def test_metal1_width_bound(tmp_path, width, count):
    shapes = [(METAL1, 0, 0, 5, width), (METAL1, 0, width + 0.2, 5, width + 0.4)]
    assert measured(tmp_path, shapes).count("M1 wide") == count


@pytest.mark.parametrize("width, count", [(0.38, 0), (0.40, 1)])
def test_metal5_width_bound(tmp_path, width, count):
    shapes = [(METAL5, 0, 0, 5, width), (METAL5, 0, width + 0.23, 5, width + 0.43)]
    assert measured(tmp_path, shapes).count("M5 wide") == count


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.1, 1)])
def test_parallel_run_bound(tmp_path, run, count):
    shapes = [(METAL1, 0, 0, 5, 0.5), (METAL1, 5 - run, 0.7, 8, 0.9)]
    assert measured(tmp_path, shapes).count("M1 wide") == count


@pytest.mark.parametrize("side, count", [(9.9, 0), (10.1, 1)])
def test_wide_and_long_lines_need_more_space(tmp_path, side, count):
    shapes = [(METAL2, 0, 0, side, side), (METAL2, 0, side + 0.5, side, side + 1.0)]
    assert measured(tmp_path, shapes).count("M2 wide 10") == count


@pytest.mark.parametrize("space, count", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide_line(tmp_path, space, count):
    shapes = [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 6 + space, 60, 8 + space)]
    assert measured(tmp_path, shapes).count("TM2 wide") == count


def test_vertical_lines_are_measured_too(tmp_path):
    shapes = [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.7, 0, 0.9, 5)]
    assert measured(tmp_path, shapes) == ["M1 wide"]


def test_clean_layout_prints_zero(tmp_path, capsys):
    path = write(tmp_path, nmos_and_tie(10) + [(METAL1, 0, 0, 5, 0.5), (METAL1, 0, 1, 5, 1.5)])
    assert rules.main([str(path)]) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == "violations = 0"


def test_violations_are_counted(tmp_path, capsys):
    path = write(tmp_path, nmos_and_tie(25) + [(METAL1, 0, 0, 5, 0.5), (METAL1, 0, 0.6, 5, 0.8)])
    assert rules.main([str(path)]) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == "violations = 2"


# THE NETLIST OF THE SAME CIRCUIT
def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_gds_of_the_netlist_is_measured(tmp_path, capsys):
    path = write(tmp_path, [(METAL1, 0, 0, 5, 0.5)], labels=("VDD", "OUT"))
    cells = netlist(tmp_path, "* extracted\n.subckt case VDD\n+ OUT\nX1 OUT VDD VDD rppd l=1u w=1u\n.ends case\n")
    assert rules.main([str(path), "--netlist", str(cells)]) == 0
    assert capsys.readouterr().out.strip() == "violations = 0"


def test_unlabelled_port_fails(tmp_path):
    path = write(tmp_path, [(METAL1, 0, 0, 5, 0.5)], labels=("VDD",))
    cells = netlist(tmp_path, ".subckt case VDD OUT\n.ends case\n")
    with pytest.raises(rules.RuleError, match="ports OUT of case"):
        rules.check(path, netlist=cells)


def test_netlist_of_another_cell_fails(tmp_path):
    path = write(tmp_path, [(METAL1, 0, 0, 5, 0.5)], labels=("VDD",))
    cells = netlist(tmp_path, ".subckt other VDD\n.ends other\n")
    with pytest.raises(rules.RuleError, match="no subcircuit case"):
        rules.check(path, netlist=cells)


def test_missing_netlist_fails(tmp_path):
    path = write(tmp_path, [(METAL1, 0, 0, 5, 0.5)])
    with pytest.raises(rules.RuleError, match="no netlist"):
        rules.check(path, netlist=tmp_path / "none.spice")


# INPUTS THAT MUST FAIL
def test_missing_gds_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 1
    assert "no GDS file" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    assert rules.main([str(path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_empty_cell_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="holds no shapes"):
        rules.check(write(tmp_path, []))


def test_slanted_metal_fails(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("slanted")
    cell.add(gdstk.Polygon([(0, 0), (5, 0), (6, 1), (0, 1)], layer=8))
    cell.add(gdstk.rectangle((0, 2), (5, 3), layer=8))
    path = tmp_path / "slanted.gds"
    library.write_gds(str(path))
    with pytest.raises(rules.RuleError, match="neither horizontal nor vertical"):
        rules.check(path)
