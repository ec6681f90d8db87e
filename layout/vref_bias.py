import argparse
import math
import os
from collections import Counter
from types import SimpleNamespace

import gdstk

from parts import (CONT, DROP_PITCH, METAL, NWELL, ROOT, TEXT, TRACK_PITCH, Channel, Drawing, Kit, Mos, clear_x,
                   draw_mos_row, microns, read_netlist, shapes, snap)

PORTS = ["VDD", "VSS", "LP", "IBT", "IBO", "VCAS", "KICK"]
SHIELDED = ["IBO", "IBT"]                  # bottom to top, each between two VDD tracks
GROUNDED = ["NB"]                          # each between two VSS tracks
MIRROR_GATE = "PG"                         # never in the channel: see mirror_bar, drain_track and trunk
PROBED = ["PG", "NB", "NR", "VX", "VY"]    # the benches read these nets by name
SUPPLY = "VDD"
GROUND = "VSS"

VIA4 = (66, 0)
METAL5 = (67, 0)
TOP_VIA = (125, 0)
TOP_METAL = (126, 0)
BOUNDARY = (189, 0)

RING = 1.0            # substrate ring and tie width
TIE_GAP = 0.4         # between tie pieces, so that no two contacts come closer than Cnt.b
WELL_MARGIN = 1.3
TOP_MARGIN = 2.0      # more well over the top row of caps, whose gate bars lie along its edge
CLEARANCE = 1.0       # Activ of a tie to any other device
SLOT = 0.38           # half width of a PG drain's slot in the VDD plane under the nMOS row


# CHANNEL
class ShieldedChannel(Channel):
    """One track a net in a fixed order. Each shielded net runs between two VDD tracks and each
    grounded one between two VSS tracks, which Metal4 ladders join at both ends, so that its wiring
    capacitance returns to the rail that it follows."""

    def __init__(self, name, y_bottom, nets, edge):
        super().__init__(name, y_bottom)
        self.edge = edge
        self.guards = {}
        plain = sorted(net for net in nets if net not in SHIELDED + [SUPPLY, GROUND, MIRROR_GATE])
        order = [GROUND]                   # a shield is (rail,)
        for net in plain:
            if net in GROUNDED:
                order += [net, (GROUND,)] if order[-1] == (GROUND,) else [(GROUND,), net, (GROUND,)]
            else:
                order.append(net)
        for net in SHIELDED:
            order += [(SUPPLY,), net]
        order.append(SUPPLY)
        self.tracks = {net: index for index, net in enumerate(order) if isinstance(net, str)}
        self.shields = {rail: [index for index, net in enumerate(order) if net == (rail,)]
                        for rail in (SUPPLY, GROUND)}
        self.count = len(order)
        self.height = (self.count + 1) * TRACK_PITCH

    def index_y(self, index):
        return snap(self.y_bottom + (index + 1) * TRACK_PITCH)

    def guard(self, x, y, top):
        """A VDD line from y up to top that takes no track, but keeps later drops away like a pin. It
        stops short of any drop already too near."""
        for pin in self.pins:
            net, px, py = pin
            if abs(px - x) < DROP_PITCH - 1e-6:
                low = py if pin in self.guards else min(py, self.track_y(net))
                if low - 0.15 < top + 0.4:
                    top = min(top, low - 0.4)
        self.pin(SUPPLY, x, y)
        self.guards[self.pins[-1]] = snap(top)

    def free_x(self, x, direction=1):
        """The first x from here, to the right or to the left, that no drop comes near."""
        while any(abs(x - pin[1]) < DROP_PITCH + 0.01 for pin in self.pins):
            x += 0.05 * direction
        return snap(x)

    def assign(self):
        spans = {}
        for net, x, _ in self.pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))

        # Ports run out to the left edge, LP only there
        for net in PORTS:
            low, high = spans.get(net, (self.edge + 0.65, self.edge + 0.65))
            spans[net] = (self.edge + 0.15, high)

        # Shields from the edge to a ladder past the last drop that they guard
        self.ladders = {}
        for rail, guarded in ((SUPPLY, SHIELDED), (GROUND, GROUNDED)):
            if not self.shields[rail]:
                continue
            right = max(spans[net][1] for net in guarded if net in spans) + 0.6
            while any(abs(right - pin[1]) < DROP_PITCH + 0.01 for pin in self.pins):
                right += 0.05
            self.ladders[rail] = (snap(self.edge + 0.6), snap(right))
            low, high = spans[rail]
            spans[rail] = (low, max(high, right))
        self.spans = spans

    def draw(self, drawing):
        pins = self.pins
        self.pins = [pin for pin in pins if pin not in self.guards]
        super().draw(drawing)
        self.pins = pins
        for (_, x, y), top in self.guards.items():
            drawing.vline(4, x, y - 0.15, top)
        for rail, (left, right) in self.ladders.items():
            rows = [self.index_y(index) for index in self.shields[rail]] + [self.track_y(rail)]
            for y in rows:
                if y != self.track_y(rail):
                    drawing.hline(3, self.edge, right + 0.15, y)
            for x in (left, right):
                drawing.vline(4, x, min(rows) - 0.15, max(rows) + 0.15)
                for y in rows:
                    drawing.via(3, x, y)


# SUBSTRATE TIES
def tie(drawing, kit, x1, y1, x2, y2):
    """A ptap of the kit over the box; returns the box of its Metal1."""
    device = kit.pcell("ptap1", w=microns((x2 - x1) * 1e-6), l=microns((y2 - y1) * 1e-6))
    drawing.place(device, x1, y1)
    boxes = shapes(device, METAL[1])
    return (x1 + min(b[0][0] for b in boxes), y1 + min(b[0][1] for b in boxes),
            x1 + max(b[1][0] for b in boxes), y1 + max(b[1][1] for b in boxes))


def bridge(drawing, first, second):
    """Metal1 across the gap between two Metal1 boxes that face each other."""
    low_x, high_x = max(first[0], second[0]), min(first[2], second[2])
    if high_x - low_x > 0.16:
        lower, upper = sorted((first, second), key=lambda box: box[1])
        drawing.rect(METAL[1], low_x, lower[3] - 0.05, high_x, upper[1] + 0.05)
        return
    low_y, high_y = max(first[1], second[1]), min(first[3], second[3])
    if high_y - low_y <= 0.16:
        raise SystemExit(f"error: Metal1 boxes {first} and {second} do not face each other")
    left, right = sorted((first, second), key=lambda box: box[0])
    drawing.rect(METAL[1], left[2] - 0.05, low_y, right[0] + 0.05, high_y)


# MOS ROWS
class Unit(Mos):
    """A kit MOS that notes where it was drawn. Its pins on PG stay out of the channel and are wired
    apart from it."""

    def __init__(self, kit, model, width, length, fingers, drain, gate, source):
        super().__init__(kit, model, width, length, fingers, drain, gate, source)
        self.args = (kit, model, width, length, fingers, drain, gate, source)
        self.local = [pin for pin in self.pins if pin[0] == MIRROR_GATE]
        self.pins = [pin for pin in self.pins if pin[0] != MIRROR_GATE]
        self.moved = {}

    def flipped(self):
        kit, model, width, length, fingers, drain, gate, source = self.args
        return Unit(kit, model, width, length, fingers, source, gate, drain)

    def aside(self, nets, pitch):
        """Moves the drops of these nets' strips outwards into the middle of the gap to the next unit
        of a row at this pitch, off the unit's own gate."""
        strips = sorted(px for _, px, py in self.pins + self.local if py < 0)
        reach = (pitch - (strips[-1] - strips[0])) / 2
        middle = (self.gates[0][0][0] + self.gates[-1][1][0]) / 2
        for index, (net, px, py) in enumerate(self.pins):
            if net in nets and py < 0:
                pin = (net, snap(px + (reach if px > middle else -reach)), py)
                self.pins[index] = pin
                self.moved[pin] = px

    def draw(self, drawing, x, y, channel):
        self.origin = (x, y)
        self.pins = [pin for pin in self.pins if pin not in self.moved]
        covers = super().draw(drawing, x, y, channel)
        for (net, px, py), strip in self.moved.items():
            drawing.rect(METAL[1], x + strip - 0.08, y + py - 0.08, x + strip + 0.08, y)
            drawing.rect(METAL[1], x + min(strip, px) - 0.08, y + py - 0.08, x + max(strip, px) + 0.08, y + py + 0.08)
            drawing.stack(x + px, y + py, 1, 4)
            channel.pin(net, x + px, y + py)
        self.pins += list(self.moved)
        return covers


def units(kit, device):
    """Each finger of a device as a unit of its own, which LVS merges back in parallel."""
    drain, gate, source = device["nodes"][:3]
    params = device["params"]
    count = int(params.get("ng", 1))
    return [Unit(kit, device["model"], params["w"] / count, params["l"], 1, drain, gate, source)
            for _ in range(count)]


def unit_size(device):
    params = device["params"]
    return round(params["w"] / int(params.get("ng", 1)) * 1e9), round(params["l"] * 1e9)


def matched_row(kit, devices):
    """Units of the commonest finger in one row: single devices in the middle in netlist order, the
    units of every larger device split over both sides (the smaller nearer the middle), and a dummy
    with every terminal on the bulk at each end. Devices of another finger follow as they are."""
    size, _ = Counter(unit_size(device) for device in devices).most_common(1)[0]
    matched = [device for device in devices if unit_size(device) == size]
    others = [device for device in devices if device not in matched]
    singles = [device for device in matched if int(device["params"].get("ng", 1)) == 1]
    larger = sorted((device for device in matched if device not in singles), key=lambda d: int(d["params"]["ng"]))
    left, right = [], []
    for device in larger:
        items = units(kit, device)
        left += items[:len(items) // 2]
        right += items[len(items) // 2:]
    first = matched[0]
    bulk = first["nodes"][3]
    params = first["params"]
    width = params["w"] / int(params.get("ng", 1))

    def dummy():
        return Unit(kit, first["model"], width, params["l"], 1, bulk, bulk, bulk)

    middle = [item for device in singles for item in units(kit, device)]
    row = [dummy()] + left[::-1] + middle + right + [dummy()]

    # Every second unit of a run of one device turned, so that its drains face each other and not
    # the sources beside them
    for index in range(1, len(row)):
        if row[index].args == row[index - 1].args:
            row[index] = row[index].flipped()
    rest = [Unit(kit, device["model"], device["params"]["w"], device["params"]["l"],
                int(device["params"].get("ng", 1)), *device["nodes"][:3]) for device in others]
    return row, rest


def draw_row(drawing, groups, x, y, channel):
    """draw_mos_row, returning the box of the devices' own wells or, for nMOS, their thick oxide."""
    count = len(drawing.cell.polygons)
    draw_mos_row(drawing, groups, x, y, channel)
    boxes = [polygon.bounding_box() for polygon in drawing.cell.polygons[count:]
             if (polygon.layer, polygon.datatype) in (NWELL, (44, 0))]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


class HoldCap(Unit):
    """A pMOS gate capacitor on the supply: its drain and source strips run down on Metal1 to the well
    tie under its row. Its gate bar runs over every finger, so the gate may leave it anywhere along it.
    A cap on PG reaches the mirror's gate bar on Metal2 (see link) and any other drops its gate to the
    channel, each where it comes least near the other's nets."""

    def __init__(self, kit, device, bar, shared):
        params = device["params"]
        super().__init__(kit, device["model"], params["w"], params["l"], int(params.get("ng", 1)),
                         *device["nodes"][:3])
        self.strips = [px for _, px, py in self.pins if py < 0]
        self.gate = [pin for pin in self.pins if pin[2] >= 0]
        self.pins = []                # so that the row never moves it; draw picks the gate's drop
        self.bar = bar
        self.shared = shared          # x spans of PG's wiring and gates, and of the other caps' gates

    def draw(self, drawing, x, y, channel):
        gates = [(x + a[0], x + b[0]) for a, b in self.gates]
        low, high = gates[0][0] + 0.2, gates[-1][1] - 0.2
        others = [(pin[1], pin[1]) for pin in channel.pins if pin[0] != SUPPLY]
        if self.local:
            left, right, _ = self.bar
            low, high = max(low, left + 0.3), min(high, right - 0.3)
            self.link_x = along(low, high, [pin[1] for pin in channel.pins], 0.6,
                                lambda c: min(distance(c, self.shared["other"] + others), 3.0))
            if self.link_x is None:
                raise SystemExit(f"error: no room for the link of a hold cap on {MIRROR_GATE}")
            self.shared["gate"] += gates + [(self.link_x, self.link_x)]
        elif self.gate:
            net, px, py = self.gate[0]
            best = along(low, high, [pin[1] for pin in channel.pins], DROP_PITCH + 0.01,
                         lambda c: (min(distance(c, self.shared["gate"]), 2.0), min(distance(c, others), 2.0),
                                    -abs(c - x - px)))
            if best is None:
                raise SystemExit(f"error: no room for the drop of the hold cap on {net}")
            self.pins = [(net, best - x, py)]
            self.shared["other"] += gates
        return super().draw(drawing, x, y, channel)

    def link(self, drawing):
        _, y = self.origin
        _, _, bar_y = self.bar
        top = y + self.finger + 0.33
        drawing.stack(self.link_x, top, 1, 2)
        drawing.stack(self.link_x, bar_y, 1, 2)
        drawing.vline(2, self.link_x, bar_y - 0.15, top + 0.15, 0.3)

    def strap(self, drawing, tie_top):
        x, y = self.origin
        for px in self.strips:
            drawing.rect(METAL[1], x + px - 0.08, tie_top - 0.1, x + px + 0.08, y + 0.05)


def distance(x, spans):
    return min([max(low - x, x - high, 0.0) for low, high in spans] + [100.0])


def along(low, high, taken, clearance, score):
    """The x from low to high, clear of every x taken, with the highest score."""
    best, x = None, low
    while x <= high:
        if all(abs(x - other) > clearance for other in taken):
            if best is None or score(x) > best[0]:
                best = (score(x), snap(x))
        x += 0.05
    return None if best is None else best[1]


def shelves(caps, width):
    """Hold caps in netlist order on rows no wider than a tenth over width, or than the widest cap. Those
    on PG come first, on the row next to the mirror, so that their links to its gate bar stay short."""
    width = max([1.1 * width] + [cap.x2 - cap.x1 for cap in caps])
    rows, used = [[]], 0.0
    for cap in sorted(caps, key=lambda cap: not cap.local):
        size = cap.x2 - cap.x1
        if rows[-1] and used + size > width:
            rows.append([])
            used = 0.0
        rows[-1].append(cap)
        used += size + 1.0
    return [row for row in rows if row]


# PG WIRING
# PG is the pMOS gate node of a beta multiplier in weak inversion, so a few mV of error against VDD
# through a step is a large current error. It therefore never enters the channel: the mirror's gates
# share one Metal1 bar, the PG drains of the nMOS row drop to a track of their own under the row
# between two VDD tracks, and one Metal4 trunk with a VDD line on each side joins the two.
def mirror_bar(drawing, row):
    """The mirror's gate bars on PG joined on Metal1, with a drain on PG (the diode) run up into it;
    returns the bar's left and right ends and its centre line."""
    gated = [item for item in row if any(py > 0 for _, _, py in item.local)]
    if not gated:
        raise SystemExit(f"error: no unit of the mirror row has its gate on {MIRROR_GATE}")
    left = min(item.origin[0] + item.gates[0][0][0] for item in gated)
    right = max(item.origin[0] + item.gates[-1][1][0] for item in gated)
    for item in row:
        if item not in gated and left < item.origin[0] + item.x2 and item.origin[0] + item.x1 < right:
            raise SystemExit(f"error: a unit with another gate lies inside the {MIRROR_GATE} bar")
    top = {round(item.origin[1] + item.finger, 4) for item in gated}
    if len(top) != 1:
        raise SystemExit(f"error: the units on {MIRROR_GATE} differ in finger")
    top = top.pop()
    drawing.rect(METAL[1], left, top + 0.2, right, top + 0.46)
    for item in gated:
        x, y = item.origin
        for _, px, py in item.local:
            if py < 0:
                drawing.rect(METAL[1], x + px - 0.08, y + item.finger - 0.1, x + px + 0.08, top + 0.3)
    return left, right, snap(top + 0.33)


def drain_track(drawing, items, y):
    """The nMOS row's PG drains down on Metal1 to one Metal2 track at y; returns their x."""
    xs = []
    for item in items:
        x0, y0 = item.origin
        for _, px, py in item.local:
            if py > 0:
                raise SystemExit(f"error: the layout takes no nMOS gate on {MIRROR_GATE}")
            drawing.rect(METAL[1], x0 + px - 0.08, y, x0 + px + 0.08, y0)
            drawing.stack(x0 + px, y, 1, 2)
            xs.append(snap(x0 + px))
    return xs


def trunk_x(channel, left, right, drains):
    """The x over the bar whose trunk lies farthest from the other nets' drops, with room for a VDD
    line on each side that keeps clear of the PG drains' slots in the VDD plane."""
    best, x = None, left + 0.5
    while x <= right - 0.5:
        flanks = (x - DROP_PITCH, x + DROP_PITCH)
        if (all(abs(flank - px) > DROP_PITCH + 0.01 for flank in flanks for _, px, _ in channel.pins)
                and all(abs(flank - drain) > SLOT + 0.4 for flank in flanks for drain in drains)):
            distance = min([abs(x - px) for net, px, _ in channel.pins if net != SUPPLY] + [100.0])
            if best is None or distance > best[0]:
                best = (distance, snap(x))
        x += 0.05
    if best is None:
        raise SystemExit(f"error: no room for the {MIRROR_GATE} trunk over the mirror")
    return best[1]


# RESISTORS
def draw_resistors(drawing, kit, devices, x, bottom, channel):
    """Each rhigh with the PCell's own bends, side by side on one bottom line; a resistor with both
    heads on one side is turned so that they face the channel below. Every head drops on Metal4."""
    placed = {}
    for device in devices:
        params = device["params"]
        spacing = {"ps": microns(params["ps"])} if "ps" in params else {}
        cell = kit.pcell("rhigh", w=microns(params["w"]), l=microns(params["l"]), b=str(int(params.get("b", 0))),
                         **spacing)
        (x1, y1), (x2, y2) = cell.bounding_box()
        heads = sorted(shapes(cell, METAL[1]), key=lambda box: box[0][0] ** 2 + box[0][1] ** 2)
        if all(box[0][1] > (y1 + y2) / 2 for box in heads):
            origin = (x + x2, bottom + y2)
            drawing.cell.add(gdstk.Reference(cell, (snap(origin[0]), snap(origin[1])), rotation=math.pi))
            points = [(origin[0] - (a[0] + b[0]) / 2, origin[1] - (a[1] + b[1]) / 2) for a, b in heads]
        else:
            origin = (x - x1, bottom - y1)
            drawing.place(cell, *origin)
            points = [(origin[0] + (a[0] + b[0]) / 2, origin[1] + (a[1] + b[1]) / 2) for a, b in heads]
        # The head nearest the PCell's origin is its PLUS, the netlist's first node.
        for net, (px, py) in zip(device["nodes"][:2], points):
            drawing.stack(px, py, 1, 4)
            channel.pin(net, px, py)
        placed[device["name"]] = SimpleNamespace(box=(x, bottom, x + x2 - x1, bottom + y2 - y1),
                                                 heads=dict(zip(device["nodes"][:2], points)))
        x += x2 - x1 + 1.5
    return placed


def draw_mim(drawing, kit, device, resistor):
    """The MIM over the resistor between its own two nets: the bottom plate takes a via from the drop
    of the head it covers, the top plate reaches the other head's drop through TopMetal1."""
    params = device["params"]
    cell = kit.pcell("cmim", w=microns(params["w"]), l=microns(params["l"]))
    (mx1, my1), (mx2, my2) = cell.bounding_box()
    top_net, bottom_net = device["nodes"][:2]
    x1, y1, x2, y2 = resistor.box
    bottom_head = resistor.heads[bottom_net]
    top_head = resistor.heads[top_net]
    # The plate lies flush with the end of the resistor that holds the bottom plate's head.
    origin_x = (x1 + x2) / 2 - (mx1 + mx2) / 2
    if bottom_head[1] > (y1 + y2) / 2:
        origin_y = bottom_head[1] + 0.5 - my2
    else:
        origin_y = bottom_head[1] - 0.5 - my1
    drawing.place(cell, origin_x, origin_y)
    plate = (origin_x + mx1, origin_y + my1, origin_x + mx2, origin_y + my2)
    if not (plate[0] + 0.3 < bottom_head[0] < plate[2] - 0.3):
        raise SystemExit(f"error: the MIM {device['name']} does not cover the head of {bottom_net}")
    drawing.box(VIA4, *bottom_head, 0.19, 0.19)

    # Top plate to the far head
    hx, hy = top_head
    if plate[1] - 1.0 < hy < plate[3] + 1.0:
        raise SystemExit(f"error: the head of {top_net} lies under the MIM {device['name']}")
    drawing.box(VIA4, hx, hy, 0.19, 0.19)
    drawing.box(METAL5, hx, hy, 0.7, 0.7)
    drawing.box(TOP_VIA, hx, hy, 0.42, 0.42)
    drawing.box(TOP_METAL, hx, hy, 1.64, 1.64)
    # The PCell's inset of its TopMetal1 from the plate changes with the cap's size.
    (tx1, ty1), (tx2, ty2) = shapes(cell, TOP_METAL)[0]
    inner = (origin_x + tx1, origin_y + ty1, origin_x + tx2, origin_y + ty2)
    column = [hx - 0.82, hx + 0.82]
    column[1] = max(column[1], inner[0] + 1.64)
    column[0] = min(column[0], inner[2] - 1.64)
    if hy > plate[3]:
        drawing.rect(TOP_METAL, column[0], inner[3] - 1.64, column[1], hy)
    else:
        drawing.rect(TOP_METAL, column[0], hy, column[1], inner[1] + 1.64)


# NPN
def draw_npn(drawing, kit, device, x, y, channel):
    """A kit npn13G2 with its substrate ring contacted, its emitter on the ring and collector and base
    up on Metal4; returns the box of the ring's Metal1."""
    collector, base, emitter = device["nodes"][:3]
    if emitter != GROUND:
        raise SystemExit(f"error: {device['name']} has its emitter on {emitter}, the layout ties it to the ring")
    drawing.place(kit.npn, x, y)
    for ring_y in (y - 2.88, y + 3.33):
        offset = -2.75
        while offset <= 2.75 + 1e-6:
            drawing.box(CONT, x + offset, ring_y, 0.16, 0.16)
            offset += 0.5
    drawing.rect(METAL[1], x - 3.15, y - 3.13, x + 3.15, y - 2.63)
    drawing.rect(METAL[1], x - 3.15, y + 3.08, x + 3.15, y + 3.58)
    drawing.rect(METAL[1], x - 3.15, y - 3.13, x - 2.65, y + 3.58)
    drawing.rect(METAL[1], x + 2.65, y - 3.13, x + 3.15, y + 3.58)
    drawing.rect(METAL[1], x + 0.3, y - 0.15, x + 2.7, y + 0.15)

    # Base island 0.215 um from the emitter pad, which the cell mirrors
    if collector != base:
        raise SystemExit(f"error: {device['name']} is not a diode, the layout joins its collector and base")
    for pad_y, island in ((y + 1.14, (y + 0.995, y + 1.295)), (y - 1.13, (y - 1.3, y - 1.0))):
        drawing.via(1, x, pad_y)
        drawing.rect(METAL[2], x - 0.25, island[0], x + 0.25, island[1])
        drawing.via(2, x, pad_y)
    drawing.rect(METAL[3], x - 0.15, y - 1.28, x + 0.15, y + 1.29)
    drawing.via(3, x, y + 1.14)
    channel.pin(collector, x, y + 1.14)
    return (x - 3.15, y - 3.13, x + 3.15, y + 3.58)


# WHOLE CELL
def build(netlist, build_dir):
    devices = read_netlist(netlist, "vref_bias", PORTS)
    library = gdstk.Library("vref_bias", unit=1e-6, precision=1e-9)
    kit = Kit(library, build_dir)
    top = gdstk.Cell("vref_bias")
    library.add(top)
    drawing = Drawing(top)

    known = ("sg13_hv_pmos", "sg13_hv_nmos", "rhigh", "npn13G2", "cap_cmim")
    strange = [device["name"] for device in devices if device["model"] not in known]
    if strange:
        raise SystemExit(f"error: the layout draws no {', '.join(strange)}")
    pmos = [device for device in devices if device["model"] == "sg13_hv_pmos"]
    hold = [device for device in pmos if device["nodes"][0] == device["nodes"][2]]
    mirror = [device for device in pmos if device not in hold]
    nmos = [device for device in devices if device["model"] == "sg13_hv_nmos"]
    resistors = [device for device in devices if device["model"] == "rhigh"]
    npns = [device for device in devices if device["model"] == "npn13G2"]
    mims = [device for device in devices if device["model"] == "cap_cmim"]

    nets = {node for device in devices for node in device["nodes"]} | set(PORTS)
    edge = 0.0
    channel = ShieldedChannel("channel", 0.0, nets, edge)
    x1 = edge + 0.3                        # substrate ring
    inner = x1 + RING + TIE_GAP

    # FLOOR PLAN
    # One channel. Above it the pMOS mirror row with the hold caps on rows over it in one well, the
    # resistors and the npn; below it the nMOS row and under that the PG track. The caps' gates drop
    # between the mirror's drops.
    upper_row, upper_rest = matched_row(kit, mirror)
    lower_row, lower_rest = matched_row(kit, nmos)
    pitch = max(item.x2 - item.x1 for item in upper_row + lower_row) + 1.0
    upper_gap = pitch - (upper_row[0].x2 - upper_row[0].x1)
    lower_gap = pitch - (lower_row[0].x2 - lower_row[0].x1)

    # PMOS MIRROR ROW
    upper_y = channel.height + 1.5
    groups = [(upper_row, upper_gap, True)]
    if upper_rest:
        groups.append((upper_rest, 1.0, True))
    well = draw_row(drawing, groups, inner + 2.5, upper_y, channel)
    strip_y = upper_y + max(item.finger for item in upper_row + upper_rest) + 1.2
    bar = mirror_bar(drawing, upper_row + upper_rest)

    # NMOS ROW
    # Drawn before the caps, so that their drops make way for the matched row. A substrate tie strip
    # runs under the channel, over the nMOS gates. The sinks' drains rise between the units, away
    # from their gates on NB.
    # Sinks of another finger (the eighths on KICK and the rest of each sink) follow the row at its
    # gap, and their drains rise the same way.
    for item in lower_row:
        item.aside(SHIELDED, pitch)
    for item in lower_rest:
        if any(net in SHIELDED for net, _, py in item.pins if py < 0):
            item.aside(SHIELDED, item.x2 - item.x1 + lower_gap)
    finger = max(item.finger for item in lower_row + lower_rest)
    lower_y = -(finger + 2.4)
    groups = [(lower_row, lower_gap, False)]
    if lower_rest:
        groups.append((lower_rest, lower_gap, False))
    oxide = draw_row(drawing, groups, inner + 2.5, lower_y, channel)
    stripe_y = lower_y + finger + 0.9

    # PG TRACK AND TRUNK
    # The PG drains run down on Metal1 to a Metal2 track between two VDD tracks, over a VDD Metal1
    # plane that also flanks each drain's run down. The trunk and its VDD lines rise from the track to
    # the bar, and the VDD lines on to the well tie over the mirror. Drawn before the caps, so that
    # their drops keep clear.
    drain_y = snap(lower_y - 2.65)
    shield_y = (snap(drain_y + 0.65), snap(drain_y - 0.7))
    plane = (snap(drain_y - 1.2), snap(lower_y - 0.85))
    feed_y = snap(drain_y - 0.95)          # where VDD lines take the plane and the lower track
    drains = drain_track(drawing, lower_row + lower_rest, drain_y)
    trunk = trunk_x(channel, bar[0], bar[1], drains)
    pg_low, pg_high = min(drains + [trunk]), max(drains + [trunk])
    drawing.hline(2, pg_low - 0.15, pg_high + 0.15, drain_y)
    for y in shield_y:
        drawing.hline(2, pg_low - 1.5, pg_high + 1.5, y)
    # Between the two groups of PG drains the plane stays low, well clear of the other units' gates.
    edges = [pg_low - 1.5] + [x + sign * SLOT for x in drains for sign in (-1, 1)] + [pg_high + 1.5]
    drawing.rect(METAL[1], edges[0], plane[0], edges[-1], drain_y - 0.37)
    for left, right in zip(edges[::2], edges[1::2]):
        high = right - left < 2 * pitch
        drawing.rect(METAL[1], left, plane[0], right, plane[1] if high else drain_y + 0.35)
        if high and right - left > 1.0:
            drawing.stack((left + right) / 2, shield_y[0], 1, 2)
    for x in drains:
        for sign in (-1, 1):
            drawing.rect(METAL[1], x + sign * SLOT, plane[0], x + sign * (SLOT + 0.16), lower_y - 0.05)
    for x in (trunk - DROP_PITCH, trunk + DROP_PITCH):
        drawing.stack(x, strip_y + 0.5, 1, 4)
        channel.pin(SUPPLY, x, strip_y + 0.5)
        drawing.stack(x, feed_y, 1, 4)
        drawing.vline(4, x, feed_y - 0.15, channel.track_y(SUPPLY))
    drawing.vline(4, trunk, drain_y - 0.15, bar[2] + 0.15)
    drawing.stack(trunk, drain_y, 2, 4)
    drawing.stack(trunk, bar[2], 1, 4)
    ring_top = plane[0] - 0.4              # only metal above it, so no device clearance

    # The sinks' drains rise between VDD lines from the plane, up to just under their tracks.
    guards = []
    for item in lower_row + lower_rest:
        x0, y0 = item.origin
        for net, px, _ in item.moved:
            for x in (x0 + px - DROP_PITCH, x0 + px + DROP_PITCH):
                drawing.stack(x, feed_y, 1, 4)
                channel.guard(x, feed_y, channel.track_y(net) - 0.3)
                guards.append(x)
    # The plane's lower band runs on under the sinks that follow the row, so that their VDD lines
    # stand on it too.
    if max(guards) + 0.5 > edges[-1]:
        drawing.rect(METAL[1], edges[-1] - 0.1, plane[0], max(guards) + 0.5, drain_y - 0.37)
    if min(guards) - 0.5 < edges[0]:
        drawing.rect(METAL[1], min(guards) - 0.5, plane[0], edges[0] + 0.1, drain_y - 0.37)
    shared = {"other": [], "gate": [(trunk, trunk)] + [
        (item.origin[0] + item.gates[0][0][0], item.origin[0] + item.gates[-1][1][0])
        for item in upper_row + upper_rest if any(py > 0 for _, _, py in item.local)]}
    caps = [HoldCap(kit, device, bar, shared) for device in hold]

    # HOLD CAPS
    # Rows of caps over the mirror in its well, each on a well tie strip that also ties the row under it.
    # Rows past the first stand flush right, so that their drops can pass beside a cap on PG.
    below = well
    mirror_right = max(item.origin[0] + item.x2 for item in upper_row + upper_rest)
    for index, row in enumerate(shelves(caps, well[2] - well[0] - 2 * WELL_MARGIN)):
        row_y = strip_y + 1.0 + 1.0
        start = inner + 2.5
        if index:
            start = max(start, mirror_right - sum(cap.x2 - cap.x1 for cap in row) - len(row) + 1.0)
        box = draw_row(drawing, [(row, 1.0, True)], start, row_y, channel)
        well_tie(drawing, kit, channel, min(below[0], box[0]) + WELL_MARGIN + 0.62,
                 max(below[2], box[2]) - WELL_MARGIN - 0.62, strip_y)
        for cap in row:
            cap.strap(drawing, strip_y + 1.0)
            if cap.local:
                cap.link(drawing)
        well = (min(well[0], box[0]), well[1], max(well[2], box[2]), box[3])
        below = box
        strip_y = row_y + max(cap.finger for cap in row) + 1.2
    if not caps:
        well_tie(drawing, kit, channel, well[0] + WELL_MARGIN + 0.62, well[2] - WELL_MARGIN - 0.62, strip_y)
        well = (well[0], well[1], well[2], strip_y + 1.0 + WELL_MARGIN)
    # The well also reaches down under the VDD tracks and the shielded ones at the top of the channel.
    well = (well[0], min(well[1], channel.index_y(channel.shields[SUPPLY][0]) - 0.25), well[2], well[3] + TOP_MARGIN)
    drawing.rect(NWELL, *well)
    upper_top = well[3] + CLEARANCE

    # RESISTORS
    # Moved as one block until no head's drop comes near another drop, with each MIM over the resistor
    # between its own two nets.
    resistor_bottom = channel.height + 1.0
    probe = Channel("probe", 0.0)
    draw_resistors(Drawing(gdstk.Cell("probe")), kit, resistors, 0.0, resistor_bottom, probe)
    first_x = well[2] + CLEARANCE + RING + CLEARANCE + 0.2
    resistor_x = clear_x(SimpleNamespace(pins=probe.pins), first_x, channel)
    placed = draw_resistors(drawing, kit, resistors, resistor_x, resistor_bottom, channel)
    resistor_x1 = min(item.box[0] for item in placed.values()) - 0.2
    resistor_x2 = max(item.box[2] for item in placed.values()) + 0.2
    upper_top = max(upper_top, max(item.box[3] for item in placed.values()) + CLEARANCE)
    for device in mims:
        holder = [item for item in placed.values() if set(item.heads) == set(device["nodes"][:2])]
        if not holder:
            raise SystemExit(f"error: no resistor runs between the nets of {device['name']} to hold it")
        draw_mim(drawing, kit, device, holder[0])

    # NPN
    x = resistor_x2 + CLEARANCE + RING + CLEARANCE + 3.15
    npn_boxes = []
    for device in npns:
        x = channel.free_x(x)
        npn_boxes.append(draw_npn(drawing, kit, device, x, resistor_bottom + 3.33, channel))
        x += 6.7 + CLEARANCE

    # SUBSTRATE RING
    # The drains that rise beside the last sink take their VDD lines past its oxide.
    drops = max(pin[1] for pin in channel.pins) + 0.5
    right_edge = max([well[2], oxide[2], drops, resistor_x2 + CLEARANCE + RING] +
                     [box[2] for box in npn_boxes]) + CLEARANCE
    x2 = right_edge + TIE_GAP + RING
    y1 = ring_top - RING
    y2 = upper_top + TIE_GAP + RING
    bottom = tie(drawing, kit, x1, y1, x2, y1 + RING)
    upper = tie(drawing, kit, x1, y2 - RING, x2, y2)
    left = tie(drawing, kit, x1, y1 + RING + TIE_GAP, x1 + RING, y2 - RING - TIE_GAP)
    right = tie(drawing, kit, x2 - RING, y1 + RING + TIE_GAP, x2, y2 - RING - TIE_GAP)
    for side in (left, right):
        bridge(drawing, bottom, side)
        bridge(drawing, upper, side)
    stripe = tie(drawing, kit, inner, stripe_y, x2 - RING - TIE_GAP, stripe_y + RING)
    bridge(drawing, left, stripe)
    bridge(drawing, stripe, right)
    for x, direction in ((inner + 0.5, 1), (x2 - RING - TIE_GAP - 0.5, -1)):
        x = channel.free_x(x, direction)
        drawing.stack(x, stripe_y + 0.5, 1, 4)
        channel.pin(GROUND, x, stripe_y + 0.5)

    # Ties beside the resistors, and the npn rings in a line from the right one
    for tie_x in (resistor_x1 - CLEARANCE - RING, resistor_x2 + CLEARANCE):
        column = tie(drawing, kit, tie_x, resistor_bottom, tie_x + RING, y2 - RING - TIE_GAP)
        bridge(drawing, column, upper)
    for box in npn_boxes:
        bridge(drawing, column, box)
        column = box

    # ROUTING
    channel.assign()
    channel.draw(drawing)

    # LABELS
    for net in PORTS:
        drawing.label(3, net, edge + 0.1, channel.track_y(net))
    for net in PROBED:
        if net == MIRROR_GATE:
            place, level = (pg_low, drain_y), 2
        else:
            place, level = (channel.spans[net][0], channel.track_y(net)), 3
        top.add(gdstk.Label(net, (snap(place[0]), snap(place[1])), layer=TEXT[level][0], texttype=TEXT[level][1]))
    drawing.rect(BOUNDARY, edge, y1 - 0.3, x2 + 0.3, y2 + 0.3)
    return library


def well_tie(drawing, kit, channel, x1, x2, y):
    """An ntap strip at y a little past the devices from x1 to x2, so that every strap from a cap lands
    wholly on its Metal1, with a drop to VDD near each end."""
    x1, x2 = x1 - 0.5, x2 + 0.5
    device = kit.pcell("ntap1", w=microns((x2 - x1) * 1e-6), l="1u")
    drawing.place(device, x1, y)
    for x, direction in ((x1 + 0.5, 1), (x2 - 0.5, -1)):
        x = channel.free_x(x, direction)
        drawing.stack(x, y + 0.5, 1, 4)
        channel.pin(SUPPLY, x, y + 0.5)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=os.path.join(ROOT, "circuit", "vref_bias.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout", "vref_bias.gds"))
    args = parser.parse_args()

    # PCells of this cell only, so that other cells' builds never write the same files
    build_dir = os.path.splitext(os.path.abspath(args.out))[0] + ".d"
    os.makedirs(build_dir, exist_ok=True)
    library = build(args.netlist, build_dir)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
