import argparse
import itertools
import math
import os

import gdstk

from parts import (CONT, DROP_PITCH, METAL, NWELL, POLY, PSD, ROOT, TEXT, TGO, VIA_SIZE, Channel, Drawing, Kit, Mos,
                   microns, read_netlist, shapes, snap)

PORTS = ["VDD", "VSS", "KICK", "VREF", "OUTB", "SENSE"]
PROBED = ["RUN", "ENABLE", "KICKN", "LOWV", "REF", "REFA"]   # the benches read these nets by name

ACTIV = (1, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOP_VIA = (125, 0)
TOP_METAL = (126, 0)
BOUNDARY = (189, 0)

MAX_FINGER = 2e-6     # a wider device is drawn as fingers, so every row stays low
GAP = 0.7             # Activ to Activ inside a segment, which also clears pSD.b between pMOS
SEGMENT_GAP = 4.0     # pMOS well to nMOS segment
TIE_TOP = -1.2        # tie strip under every segment, below the drain and source pins
WELL_MARGIN = 1.3
CLEARANCE = 1.0
PIN_Y = -0.45


class LocalChannel(Channel):
    """A channel whose port tracks also run out to the cell's edge, with no drop there."""

    def __init__(self, name, y_bottom):
        super().__init__(name, y_bottom)
        self.edges = []

    def edge(self, net, x):
        self.edges.append((net, snap(x)))

    def assign(self):
        pins = self.pins
        self.pins = pins + [(net, x, None) for net, x in self.edges]
        super().assign()
        self.pins = pins


# DEVICES
class Device:
    """A kit MOS with its gate bar on top; drain and source strips become pins under it."""

    def __init__(self, kit, record, flip=False):
        self.name = record["name"]
        self.record = record
        model = record["model"]
        params = record["params"]
        drain, gate, source, bulk = record["nodes"][:4]
        width, length = params["w"], params["l"]
        fingers = int(params.get("ng", 0)) or finger_count(width)
        self.fingers = fingers
        if flip:
            drain, source = source, drain
        self.mos = Mos(kit, model, width, length, fingers, drain, gate, source)
        self.pmos = self.mos.pmos
        self.bulk = bulk
        self.gate = gate
        self.height = self.mos.finger
        activ = shapes(self.mos.device, ACTIV)
        self.x1 = min(box[0][0] for box in activ)
        self.x2 = max(box[1][0] for box in activ)
        self.pins = [(net, x, y, "strip") for net, x, y in self.mos.pins[:-1]]
        self.pins.append((self.mos.pins[-1][0], self.mos.pins[-1][1], self.mos.pins[-1][2], "gate"))
        self.top = self.height + 0.62

    def ends(self):
        strips = [pin for pin in self.pins if pin[3] == "strip"]
        return strips[0][0], strips[-1][0]

    def draw(self, drawing, x, y):
        mos = self.mos
        drawing.place(mos.device, x, y)
        finger = mos.finger
        gx1, gx2 = x + mos.gates[0][0][0], x + mos.gates[-1][1][0]
        drawing.rect(POLY, gx1, y + finger + 0.18, gx2, y + finger + 0.48)
        for (px1, _), (px2, _) in mos.gates:
            drawing.box(CONT, x + (px1 + px2) / 2, y + finger + 0.33, 0.16, 0.16)
        drawing.rect(METAL[1], gx1, y + finger + 0.2, gx2, y + finger + 0.46)
        for net, px, py, kind in self.pins:
            if kind == "strip":
                drawing.rect(METAL[1], x + px - 0.08, y + py, x + px + 0.08, y)
        return {layer: [(x + a, y + b, x + c, y + d) for (a, b), (c, d) in shapes(mos.device, layer)]
                for layer in (NWELL, TGO, PSD)}

    def bar(self, x, y):
        mos = self.mos
        return x + mos.gates[0][0][0], x + mos.gates[-1][1][0], y + mos.finger + 0.2, y + mos.finger + 0.46

    def stack(self, drawing, pin, x, y):
        drawing.stack(x + pin[1], y + pin[2], 1, 4)


class Capacitor:
    """A kit MIM raised over its two pins: a Metal5 tab of the bottom plate and a TopMetal1 lead
    from the top plate down to a Metal5 island, each on a Via4 to the Metal4 drop."""

    LIFT = 1.0

    def __init__(self, kit, record):
        self.name = record["name"]
        self.record = record
        top, bottom = record["nodes"][:2]
        params = record["params"]
        self.device = kit.pcell("cmim", w=microns(params["w"]), l=microns(params["l"]))
        plate = shapes(self.device, METAL5)[0]
        (self.x1, _), (self.x2, self.plate_top) = plate
        self.plate_bottom = plate[0][1]
        # The PCell insets its TopMetal1 by an amount that depends on the size, so the lead is cut
        # from that shape to leave no sliver.
        (_, self.top_plate_y1), (top_plate_x2, _) = shapes(self.device, TOP_METAL)[0]
        self.tab_x = self.x1 + 0.6
        self.lead_x = top_plate_x2 - 0.82
        self.pins = [(bottom, self.tab_x, PIN_Y, "via4"), (top, self.lead_x, PIN_Y, "topvia")]
        self.pmos = False
        self.bulk = "VSS"     # the substrate, so the capacitor sits in an nMOS segment
        self.gate = None
        self.height = 0.0
        self.top = self.LIFT + self.plate_top
        self.fingers = 1

    def ends(self):
        return None, None

    def draw(self, drawing, x, y):
        lift = y + self.LIFT
        drawing.place(self.device, x, lift)
        drawing.rect(METAL5, x + self.tab_x - 0.3, y + PIN_Y - 0.3, x + self.tab_x + 0.3, lift + self.plate_bottom)
        drawing.rect(TOP_METAL, x + self.lead_x - 0.82, y + PIN_Y - 0.65, x + self.lead_x + 0.82,
                     lift + self.top_plate_y1 + 1.0)
        drawing.box(TOP_VIA, x + self.lead_x, y + PIN_Y, 0.42, 0.42)
        drawing.box(METAL5, x + self.lead_x, y + PIN_Y, 0.62, 0.62)
        return {}

    def stack(self, drawing, pin, x, y):
        drawing.box(VIA4, x + pin[1], y + pin[2], VIA_SIZE, VIA_SIZE)


def finger_count(width):
    count = max(1, math.ceil(width / MAX_FINGER - 1e-9))
    while abs(width * 1e8 / count - round(width * 1e8 / count)) > 1e-6:
        count += 1
    return count


# GROUPS FROM THE NETLIST
def terminals(devices):
    """Every net with its (device, role) uses, bulk left out."""
    uses = {}
    for device in devices:
        if device["model"].startswith("sg13_hv_"):
            roles = zip(device["nodes"][:3], ("strip", "gate", "strip"))
        else:
            roles = zip(device["nodes"][:2], ("plate", "plate"))
        for net, role in roles:
            uses.setdefault(net, []).append((device["name"], role))
    return uses


def series_chains(devices, uses):
    """MOS joined drain to source through nets that nothing else touches, walked end to end."""
    mos = {device["name"]: device for device in devices if device["model"].startswith("sg13_hv_")}
    links = {}
    for net, used in uses.items():
        if net in PORTS or net in PROBED or len(used) != 2:
            continue
        (first, role_first), (second, role_second) = used
        if role_first == role_second == "strip" and first != second and first in mos and second in mos \
                and mos[first]["model"] == mos[second]["model"]:
            links.setdefault(first, []).append((second, net))
            links.setdefault(second, []).append((first, net))
    chains, seen = [], set()
    for device in devices:
        name = device["name"]
        if name not in links or name in seen or len(links[name]) != 1:
            continue
        chain, previous = [name], None
        while True:
            following = [other for other, _ in links[chain[-1]] if other != previous]
            if not following:
                break
            previous = chain[-1]
            chain.append(following[0])
        seen.update(chain)
        chains.append([mos[member] for member in chain])
    if any(name not in seen for name in links):
        raise SystemExit("error: a series chain closes on itself")
    return chains


def blocks(kit, devices):
    """Rows of items that must stay together: the sense copies with their dummies, each series
    chain, and every other device on its own."""
    uses = terminals(devices)
    chains = series_chains(devices, uses)
    chained = {device["name"] for chain in chains for device in chain}

    sense = [device for device in devices if device["model"].startswith("sg13_hv_")
             and device["nodes"][1] == "SENSE"]
    diodes = [device for device in sense if device["nodes"][0] == "SENSE"]
    copies = [device for device in sense if device not in diodes]
    if not diodes or not copies:
        raise SystemExit("error: the sense row needs a diode on SENSE and its copies")
    half = len(copies) // 2
    model = copies[0]
    bulk = model["nodes"][3]
    dummy = dict(model, name="dummy", nodes=[bulk, bulk, bulk, bulk])
    groups = [[dummy] + copies[:half] + diodes + copies[half:] + [dummy]]

    grouped = chained | {device["name"] for device in sense}
    groups += chains
    groups += [[device] for device in devices if device["name"] not in grouped]

    result = []
    for group in groups:
        items = orient(kit, group)
        kinds = {(item.pmos, item.bulk) for item in items}
        if len(kinds) != 1:
            raise SystemExit(f"error: {[item.name for item in items]} mix pMOS, nMOS or bulks in one row")
        result.append(items)
    return result


def orient(kit, group):
    """Items in order, each turned so that its left strip meets its neighbour's right strip."""
    items, right = [], None
    for index, record in enumerate(group):
        if not record["model"].startswith("sg13_hv_"):
            items.append(Capacitor(kit, record))
            right = None
            continue
        plain = Device(kit, record)
        if plain.fingers % 2 == 0:
            items.append(plain)
            right = plain.ends()[1]
            continue
        following = group[index + 1]["nodes"][:3:2] if index + 1 < len(group) else []
        left_plain, right_plain = plain.ends()
        if left_plain == right:
            flip = False
        elif right_plain == right:
            flip = True
        else:
            flip = left_plain in following and right_plain not in following
        item = Device(kit, record, flip=True) if flip else plain
        items.append(item)
        right = item.ends()[1]
    return items


# ROWS
class Segment:
    def __init__(self, pmos, bulk):
        self.pmos = pmos
        self.bulk = bulk
        self.blocks = []

    @property
    def items(self):
        return [item for block in self.blocks for item in block]

    def width(self):
        items = self.items
        return sum(item.x2 - item.x1 for item in items) + GAP * (len(items) - 1)


class Row:
    def __init__(self):
        self.segments = []

    def width(self):
        widths = [segment.width() for segment in self.segments]
        return sum(widths) + SEGMENT_GAP * max(len(widths) - 1, 0)


def block_width(block):
    return sum(item.x2 - item.x1 for item in block) + GAP * (len(block) - 1)


def pack(groups):
    """pMOS blocks first fit, widest first, into rows as wide as the widest block. The blocks of
    each substrate kind then go whole, as one segment right of the pMOS, into the emptiest row
    that takes them, or else one by one."""
    capacity = max(block_width(block) for block in groups)
    order = sorted(groups, key=lambda block: (-block_width(block), groups.index(block)))
    rows = []
    for block in order:
        if block[0].pmos:
            fit(rows, block, capacity)
    substrate = [block for block in groups if not block[0].pmos]
    for kind in sorted({(block[0].pmos, block[0].bulk) for block in substrate}, key=str):
        members = [block for block in substrate if (block[0].pmos, block[0].bulk) == kind]
        total = sum(block_width(block) for block in members) + GAP * (len(members) - 1)
        room = [row for row in rows if row.width() + SEGMENT_GAP + total <= capacity + 1e-6]
        if room:
            segment = Segment(*kind)
            segment.blocks = members
            min(room, key=Row.width).segments.append(segment)
        else:
            for block in sorted(members, key=lambda block: -block_width(block)):
                fit(rows, block, capacity)
    for row in rows:
        row.segments.sort(key=lambda segment: not segment.pmos)
        for segment in row.segments:
            segment.blocks.sort(key=groups.index)
    return rows


def fit(rows, block, capacity):
    kind = (block[0].pmos, block[0].bulk)
    for row in rows:
        segment = next((segment for segment in row.segments if (segment.pmos, segment.bulk) == kind), None)
        added = block_width(block) + (GAP if segment else SEGMENT_GAP)
        if row.width() + added <= capacity + 1e-6:
            break
    else:
        row = Row()
        rows.append(row)
        segment = None
    if segment is None:
        segment = Segment(*kind)
        row.segments.append(segment)
    segment.blocks.append(block)


def clusters(rows):
    """Pins joined on Metal1 inside a row: facing strips of one net and gate bars of one net."""
    parent = {}

    def find(key):
        while parent.setdefault(key, key) != key:
            key = parent[key]
        return key

    def join(first, second):
        parent[find(first)] = find(second)

    links = []
    for row in rows:
        for segment in row.segments:
            items = segment.items
            for item in items:
                for index, _ in enumerate(item.pins):
                    find((id(item), index))
            for left, right in zip(items, items[1:]):
                if isinstance(left, Device) and isinstance(right, Device):
                    strips_left = [index for index, pin in enumerate(left.pins) if pin[3] == "strip"]
                    strips_right = [index for index, pin in enumerate(right.pins) if pin[3] == "strip"]
                    a, b = strips_left[-1], strips_right[0]
                    if left.pins[a][0] == right.pins[b][0]:
                        join((id(left), a), (id(right), b))
                        links.append(("strip", left, a, right, b))
                    if left.gate == right.gate and abs(left.height - right.height) < 1e-9:
                        join((id(left), len(left.pins) - 1), (id(right), len(right.pins) - 1))
                        links.append(("gate", left, None, right, None))
    groups = {}
    for row in rows:
        for segment in row.segments:
            for item in segment.items:
                for index, pin in enumerate(item.pins):
                    groups.setdefault(find((id(item), index)), []).append((item, index))
    return list(groups.values()), links


def droppers(rows, placed=False):
    """The pins that go down to their channel: one a cluster, unless a net lies in one cluster
    and no bench or port needs it. Once the items have their x, a cluster drops from the pin
    nearest the net's other pins."""
    groups, links = clusters(rows)
    count = {}
    for group in groups:
        net = group[0][0].pins[group[0][1]][0]
        count[net] = count.get(net, 0) + 1
    chosen = set()
    for group in groups:
        item, index = group[0]
        net = item.pins[index][0]
        if count[net] == 1 and len(group) > 1 and net not in PORTS and net not in PROBED:
            continue
        pick = group[len(group) // 2]
        others = [member.x + member.pins[number][1] for other in groups if other is not group and placed
                  for member, number in other if member.pins[number][0] == net]
        if others:
            centre = sum(others) / len(others)
            pick = min(group, key=lambda member: abs(member[0].x + member[0].pins[member[1]][1] - centre))
        chosen.add((id(pick[0]), pick[1]))
    return chosen, links


def plan(rows):
    chosen, _ = droppers(rows)
    place(rows, chosen)
    chosen, links = droppers(rows, placed=True)
    place(rows, chosen)
    return chosen, links


def wiring(rows, chosen):
    """The summed x span of each net's drops over all rows."""
    where = {}
    for row in rows:
        for segment in row.segments:
            for item in segment.items:
                for index, pin in enumerate(item.pins):
                    if (id(item), index) in chosen:
                        where.setdefault(pin[0], []).append(item.x + pin[1])
    return sum(max(xs) - min(xs) for xs in where.values())


def turn(kit, rows):
    """Each block of several items runs the way that leaves the shorter nets."""
    best = wiring(rows, plan(rows)[0])
    for row in rows:
        for segment in row.segments:
            for number, block in enumerate(segment.blocks):
                if len(block) < 2:
                    continue
                segment.blocks[number] = orient(kit, [item.record for item in reversed(block)])
                length = wiring(rows, plan(rows)[0])
                if length < best - 1e-6:
                    best = length
                else:
                    segment.blocks[number] = block
    return plan(rows)


def place(rows, chosen):
    """x of every item; an item moves right until none of its drops comes near another."""
    for row in rows:
        x = 0.0
        drops = []
        for segment in row.segments:
            for item in segment.items:
                start = x - item.x1
                own = [pin[1] for index, pin in enumerate(item.pins) if (id(item), index) in chosen]
                while any(abs(start + offset - other) < DROP_PITCH + 0.01 for offset in own for other in drops):
                    start += 0.05
                item.x = snap(start)
                drops += [item.x + offset for offset in own]
                x = item.x + item.x2 + GAP
            segment.x1 = segment.items[0].x + segment.items[0].x1
            segment.x2 = segment.items[-1].x + segment.items[-1].x2
            x = segment.x2 + SEGMENT_GAP


def row_order(rows, chosen):
    """The stacking order that keeps nets shared between rows in nearby channels."""
    nets = []
    for row in rows:
        nets.append({item.pins[index][0] for segment in row.segments for item in segment.items
                     for index in range(len(item.pins)) if (id(item), index) in chosen})

    def spread(order):
        total = 0
        for net in set().union(*nets):
            where = [position for position, number in enumerate(order) if net in nets[number]]
            total += where[-1] - where[0]
        return total

    best = min(itertools.permutations(range(len(rows))), key=lambda order: (spread(order), order))
    return [rows[number] for number in best]


# WHOLE CELL
def build(netlist, build_dir, heights):
    devices = read_netlist(netlist, "vref_startup", PORTS)
    library = gdstk.Library("vref_startup", unit=1e-6, precision=1e-9)
    kit = Kit(library, build_dir)
    top = gdstk.Cell("vref_startup")
    library.add(top)
    drawing = Drawing(top)

    rows = pack(blocks(kit, devices))
    rows = row_order(rows, droppers(rows)[0])
    chosen, links = turn(kit, rows)
    for row in rows:
        row.height = max(item.height for segment in row.segments for item in segment.items)
        row.top = max(item.top if isinstance(item, Capacitor) else row.height + 0.62
                      for segment in row.segments for item in segment.items)
        row.well = any(segment.pmos for segment in row.segments)

    # FLOOR PLAN
    # Bottom to top: ring, then a channel under each row. The row's baseline sits so that its tie
    # strip clears the channel, and its well clears the row below by CLEARANCE.
    ring_width = 1.0
    channels, y = [], ring_width + 1.0
    previous_top = None
    for number, row in enumerate(rows):
        channel = LocalChannel(f"channel {number}", y)
        channels.append(channel)
        baseline = y + (heights[number] if heights else 1.0) - TIE_TOP + 1.0
        if previous_top is not None:
            baseline = max(baseline, previous_top + CLEARANCE + (-TIE_TOP + 1.0 + WELL_MARGIN if row.well else
                                                                -TIE_TOP + 1.0))
        row.y = snap(baseline)
        row.metal_top = row.y + max(row.height + 0.53, row.top)
        previous_top = row.y + row.top
        y = snap(row.metal_top + 0.3)
    ring_top = math.ceil(round((previous_top + CLEARANCE + 0.5) * 100, 6)) / 100

    # ROWS
    right = 0.0
    left = -WELL_MARGIN
    for row, channel in zip(rows, channels):
        covers = {}
        for segment in row.segments:
            covers[segment] = {}
            for item in segment.items:
                for layer, boxes in item.draw(drawing, item.x, row.y).items():
                    covers[segment].setdefault(layer, []).extend(boxes)
                for index, pin in enumerate(item.pins):
                    if (id(item), index) in chosen:
                        item.stack(drawing, pin, item.x, row.y)
                        channel.pin(pin[0], item.x + pin[1], row.y + pin[2])
        for segment in row.segments:
            draw_ties(drawing, kit, segment, row, channel, covers[segment])
            right = max(right, segment.x2 + (WELL_MARGIN if segment.pmos else 0.0))
        for kind, first, a, second, b in links:
            if not any(first in segment.items for segment in row.segments):
                continue
            if kind == "strip":
                x1, x2 = first.x + first.pins[a][1], second.x + second.pins[b][1]
                drawing.rect(METAL[1], x1 - 0.1, row.y + PIN_Y - 0.1, x2 + 0.1, row.y + PIN_Y + 0.1)
            else:
                _, x1, y1, _ = first.bar(first.x, row.y)
                x2, _, _, y2 = second.bar(second.x, row.y)
                drawing.rect(METAL[1], x1 - 0.01, y1, x2 + 0.01, y2)

    # The ring's drop comes first, so that the connectors join its channel to the others.
    ring_bottom = 0.0
    x = clear(channels[0], 2.0)
    drawing.stack(x, ring_bottom + 0.5, 1, 4)
    channels[0].pin("VSS", x, ring_bottom + 0.5)

    # CONNECTORS
    # A net in more than one channel joins on Metal4 between each pair of its channels in turn,
    # where it adds the least track and no drop of those channels or other connector across them runs.
    spans = []
    nets = sorted({pin[0] for channel in channels for pin in channel.pins})
    for net in nets:
        where = [number for number, channel in enumerate(channels) if any(pin[0] == net for pin in channel.pins)]
        for low, high in zip(where, where[1:]):
            taken = [pin[1] for channel in channels[low:high + 1] for pin in channel.pins]
            taken += [x for x, first, last in spans if first <= high and last >= low]
            ranges = [(min(xs), max(xs)) for xs in
                      ([pin[1] for pin in channels[number].pins if pin[0] == net] for number in (low, high))]
            x = connector_x(ranges, taken, right)
            channels[low].pin(net, x, channels[high].y_bottom)
            channels[high].pin(net, x, channels[low].y_bottom + (heights[low] if heights else 1.0))
            spans.append((x, low, high))
            right = max(right, x)

    # SUBSTRATE RING
    # ptap1 strips all round, their Metal1 joined at the corners, on VSS through the first channel.
    inner_left = snap(left - CLEARANCE - 1.0)
    inner_right = math.ceil(round((right + CLEARANCE + 1.0) * 100, 6)) / 100
    outer_left, outer_right = inner_left - ring_width, inner_right + ring_width
    for y_strip in (ring_bottom, ring_top):
        strip(drawing, kit, "ptap1", outer_left, outer_right, y_strip)
    vertical = round(ring_top - ring_bottom - ring_width, 2)
    for x_strip in (outer_left, inner_right):
        device = kit.pcell("ptap1", w=microns(ring_width * 1e-6), l=microns(vertical * 1e-6))
        drawing.place(device, x_strip, ring_bottom + ring_width)
        drawing.rect(METAL[1], x_strip + 0.08, ring_bottom + 0.5, x_strip + 0.92, ring_top + 0.5)

    # PORTS AND PROBED NETS
    edge = outer_left - 0.1
    for net in PORTS:
        channel = next((channel for channel in channels if any(pin[0] == net for pin in channel.pins)), None)
        if channel is None:
            raise SystemExit(f"error: port {net} reaches no track")
        channel.edge(net, edge + 0.15)
    for channel in channels:
        channel.assign()
        channel.draw(drawing)
    for net in PORTS:
        channel = next(channel for channel in channels if any(pin[0] == net for pin in channel.pins))
        drawing.label(3, net, edge + 0.1, channel.track_y(net))
    for net in PROBED:
        channel = next((channel for channel in channels if net in channel.tracks), None)
        if channel is None:
            raise SystemExit(f"error: {net} reaches no track, so the extraction would lose its name")
        low, _ = channel.spans[net]
        top.add(gdstk.Label(net, (snap(low), channel.track_y(net)), layer=TEXT[3][0], texttype=TEXT[3][1]))

    drawing.rect(BOUNDARY, edge, ring_bottom - 0.1, outer_right + 0.1, ring_top + ring_width + 0.1)
    return library, [channel.height for channel in channels]


def strip(drawing, kit, kind, x1, x2, y):
    """A horizontal tap strip one micron wide from x1 to x2, its lower edge at y."""
    length = math.floor(round((x2 - x1) * 100, 6)) / 100
    device = kit.pcell(kind, w="1u", l=microns(length * 1e-6))
    drawing.cell.add(gdstk.Reference(device, (snap(x1 + length), snap(y)), rotation=math.pi / 2))


def connector_x(ranges, taken, right):
    """The free x that lengthens the two tracks least, nearest the middle of their overlap or gap."""
    low = max(first for first, _ in ranges)
    high = min(last for _, last in ranges)
    middle = (low + high) / 2

    def added(x):
        return sum(max(first - x, 0.0, x - last) for first, last in ranges)

    candidates = [snap(0.5 + step * 0.05) for step in range(int((right - 0.5) / 0.05) + 1)]
    free = [x for x in candidates if all(abs(x - other) >= DROP_PITCH + 0.01 for other in taken)]
    return min(free, key=lambda x: (round(added(x), 4), abs(x - middle), x))


def clear(channel, x):
    while any(abs(x - pin[1]) < DROP_PITCH + 0.01 for pin in channel.pins):
        x = snap(x + 0.05)
    return x


def draw_ties(drawing, kit, segment, row, channel, covers):
    """The segment's tie strip under its devices, with its well, thick oxide and implant."""
    y_tie = row.y + TIE_TOP - 1.0
    strip(drawing, kit, "ntap1" if segment.pmos else "ptap1", segment.x1, segment.x2, y_tie)
    net = segment.bulk
    x = clear(channel, segment.x1 + 0.5)
    drawing.stack(x, y_tie + 0.5, 1, 4)
    channel.pin(net, x, y_tie + 0.5)

    if not any(isinstance(item, Device) for item in segment.items):
        return
    oxide = covers[TGO]
    drawing.rect(TGO, min([box[0] for box in oxide] + [segment.x1 - 0.5]), y_tie - 0.5,
                 max([box[2] for box in oxide] + [segment.x2 + 0.5]), max(box[3] for box in oxide))
    if segment.pmos:
        well = covers[NWELL]
        drawing.rect(NWELL, segment.x1 - WELL_MARGIN, y_tie - WELL_MARGIN, segment.x2 + WELL_MARGIN,
                     max(box[3] for box in well))
        implant = covers[PSD]
        drawing.rect(PSD, min(box[0] for box in implant), min(box[1] for box in implant),
                     max(box[2] for box in implant), max(box[3] for box in implant))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=os.path.join(ROOT, "circuit", "vref_startup.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout", "vref_startup.gds"))
    args = parser.parse_args()

    out = os.path.abspath(args.out)
    cache = os.path.join(os.path.dirname(out), os.path.splitext(os.path.basename(out))[0] + ".d")
    os.makedirs(cache, exist_ok=True)

    # The channels' heights are known once their tracks are, so the cell is drawn until they settle.
    heights = None
    for _ in range(4):
        library, found = build(args.netlist, cache, heights)
        if found == heights:
            break
        heights = found
    else:
        raise SystemExit(f"error: the channels did not settle at {heights} um")
    library.write_gds(out)


if __name__ == "__main__":
    main()
