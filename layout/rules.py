"""Measure latch-up tie distance (LU.b) and wide-metal spacing on a drawn SG13G2 cell."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
TRANS = (26, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# RULES
TIE_DISTANCE = 20.0
PRECISION = 1e-4


@dataclass(frozen=True)
class Spacing:
    rule: str
    width: float       # the line must be wider than this
    run: float         # over a parallel run longer than this
    space: float       # least space beside it


SPACINGS = {
    "Metal1": (Spacing("M1 wide", 0.3, 1.0, 0.22), Spacing("M1 wide 10", 10.0, 10.0, 0.6)),
    **{name: (Spacing(f"M{index} wide", 0.39, 1.0, 0.24), Spacing(f"M{index} wide 10", 10.0, 10.0, 0.6))
       for index, name in ((2, "Metal2"), (3, "Metal3"), (4, "Metal4"), (5, "Metal5"))},
    "TopMetal2": (Spacing("TM2 wide", 5.0, 50.0, 5.0),),
}


class RuleError(RuntimeError):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    x: float
    y: float
    text: str

    def __str__(self):
        return f"{self.rule} at ({self.x:.3f}, {self.y:.3f}): {self.text}"


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS file {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise RuleError(f"{path} is not a readable GDS file: {error}") from error
    tops = library.top_level()
    if cell_name:
        cells = [cell for cell in library.cells if cell.name == cell_name]
        if not cells:
            raise RuleError(f"{path} has no cell {cell_name!r}")
        return cells[0]
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
    return tops[0]


def layer(cell, key):
    return gdstk.boolean(cell.get_polygons(layer=key[0], datatype=key[1]), [], "or", precision=PRECISION)


def combine(first, second, operation):
    return gdstk.boolean(first, second, operation, precision=PRECISION)


# LU.B
def tie_violations(cell):
    activ, nwell = layer(cell, ACTIV), layer(cell, NWELL)
    # N+ is active under nSD, or active that neither pSD nor an nSD block covers.
    implanted = combine(layer(cell, PSD), layer(cell, NSD_BLOCK), "or")
    n_active = combine(combine(activ, layer(cell, NSD), "and"), combine(activ, implanted, "not"), "or")
    n_outside = combine(n_active, nwell, "not")
    if not n_outside:
        return []

    # Ties: contacted P+ active outside NWell, leaving out the npn devices' own base.
    p_outside = combine(combine(activ, n_active, "not"), combine(nwell, layer(cell, TRANS), "or"), "not")
    centres = [contact.points.mean(axis=0) for contact in cell.get_polygons(layer=CONT[0], datatype=CONT[1])]
    ties = [tie for tie in p_outside if centres and any(gdstk.inside(centres, [tie]))]
    reach = gdstk.offset(ties, TIE_DISTANCE, join="round", tolerance=1e-3, precision=PRECISION) if ties else []
    return [Violation("LU.b", *polygon.bounding_box()[0],
                      f"N+ area of {polygon.area():.3f} um2 lies over {TIE_DISTANCE:g} um from a substrate tie")
            for polygon in combine(n_outside, reach, "not") if polygon.area() > PRECISION]


# WIDE-METAL SPACING
def edges(polygons, name):
    """Axis-aligned edges of each polygon with the outward normal: rows of
    polygon, axis (0 for a vertical edge), position, low, high, normal sign."""
    rows = []
    for index, polygon in enumerate(polygons):
        points = polygon.points
        sign = 1.0 if _signed_area(points) > 0 else -1.0
        for start, end in zip(points, np.roll(points, -1, axis=0)):
            dx, dy = end - start
            if abs(dx) > PRECISION and abs(dy) > PRECISION:
                raise RuleError(f"{name} has an edge at ({start[0]:.3f}, {start[1]:.3f}) that is neither "
                                "horizontal nor vertical, which this measurement cannot judge")
            if abs(dy) > PRECISION:
                # Counter-clockwise outlines have the outside on the right of each edge.
                rows.append((index, 0, start[0], min(start[1], end[1]), max(start[1], end[1]), sign * np.sign(dy)))
            elif abs(dx) > PRECISION:
                rows.append((index, 1, start[1], min(start[0], end[0]), max(start[0], end[0]), -sign * np.sign(dx)))
    return np.array(rows, dtype=float).reshape(-1, 6)


def _signed_area(points):
    x, y = points[:, 0], points[:, 1]
    return 0.5 * float(np.dot(x, np.roll(y, -1)) - np.dot(np.roll(x, -1), y))


def spacing_violations(cell):
    found = []
    for name, rules in SPACINGS.items():
        shapes = layer(cell, METALS[name])
        if len(shapes) < 2:
            continue
        every = edges(shapes, name)
        for rule in rules:
            for index, shape in enumerate(shapes):
                # The part of a shape wider than the rule's width survives an opening by half of it.
                wide = gdstk.offset(shape, -rule.width / 2, join="miter", precision=PRECISION)
                wide = gdstk.offset(wide, rule.width / 2, join="miter", precision=PRECISION) if wide else []
                wide = combine(wide, [shape], "and")
                if not wide:
                    continue
                others = every[every[:, 0] != index]
                for edge in edges(wide, name):
                    found.extend(_facing(edge, others, rule, name))
    return found


def _facing(edge, others, rule, name):
    _, axis, position, low, high, normal = edge
    facing = others[(others[:, 1] == axis) & (others[:, 5] == -normal)]
    gap = (facing[:, 2] - position) * normal
    run = np.minimum(facing[:, 4], high) - np.maximum(facing[:, 3], low)
    hits = facing[(gap > PRECISION) & (gap < rule.space - PRECISION) & (run > rule.run + PRECISION)]
    found = []
    for other, distance, length in zip(hits, (hits[:, 2] - position) * normal,
                                       np.minimum(hits[:, 4], high) - np.maximum(hits[:, 3], low)):
        along = max(other[3], low)
        x, y = (position, along) if axis == 0 else (along, position)
        found.append(Violation(rule.rule, x, y, f"{name} space {distance:.3f} um beside a line wider than "
                               f"{rule.width:g} um over {length:.3f} um (at least {rule.space:g} um)"))
    return found


# NETLIST
def ports(netlist, name):
    """Ports of subcircuit name in a SPICE netlist, with continuation lines joined."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RuleError(f"no netlist {netlist}")
    text = netlist.read_text(errors="replace").replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise RuleError(f"{netlist} holds no subcircuit {name}, so the GDS is not the layout of that netlist")


def same_circuit(cell, netlist):
    """The GDS must be the layout of the netlist: every port of its subcircuit is labelled in the top cell."""
    labelled = {label.text.upper() for label in cell.labels}
    missing = [port for port in ports(netlist, cell.name) if port.upper() not in labelled]
    if missing:
        raise RuleError(f"ports {' '.join(missing)} of {cell.name} in {netlist} have no label in the GDS")


def check(path, cell_name=None, netlist=None):
    cell = load(path, cell_name)
    if not cell.get_polygons():
        raise RuleError(f"cell {cell.name} in {path} holds no shapes")
    if netlist:
        same_circuit(cell, netlist)
    return tie_violations(cell) + spacing_violations(cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure, by default the only top cell")
    parser.add_argument("--netlist", help="netlist whose subcircuit of the same name the GDS must lay out")
    options = parser.parse_args(argv)
    try:
        violations = check(options.gds, options.cell, options.netlist)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for violation in violations:
        print(violation)
    print(f"violations = {len(violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
