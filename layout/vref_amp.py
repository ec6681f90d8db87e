import argparse
import math
import os
import re

import gdstk

from parts import (DROP_PITCH, METAL, NWELL, PSD, ROOT, TRACK_PITCH, Channel, Drawing, Kit, Mos, Tap, draw_mos_row,
                   draw_resistors, microns, pack_tracks, read_netlist, resistor_chain, shapes, snap)

PORTS = ["VDD", "VSS", "LP", "TAIL", "OUTA", "OUTB", "VREF", "IBT", "IBO"]
INNER = ["LPB", "LPD", "SN", "CZ", "DA", "DB"]
SUPPLIES = ("VDD", "VSS")

# LAYERS
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
BOUNDARY = (189, 0)

# PLACEMENT
LANE_PITCH = 0.5
QUIET_LANE = 3.0      # lane of the guarded and quiet nets, a shield lane on each side
SIDE_PITCH = 1.0      # lanes of the other nets at the right edge
TIE_SPAN = 26.0       # um of devices between two substrate or well ties
WELL_GAP = 5.0        # between wells of different nets: NW.b1 and the derived nBuLay's NBL.c
MODE_FINGER = 4.0
RING = 1.0


def natural(device):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", device["name"].upper())]


def split(count, parts):
    return [count // parts + (1 if index < count % parts else 0) for index in range(parts)]


def fingers(width, finger):
    count = max(1, math.ceil(width * 1e6 / finger - 1e-6))
    while abs(width * 1e8 / count - round(width * 1e8 / count)) > 1e-6:
        count += 1
    return count


# GROUPS FROM THE NETLIST
def read_groups(devices):
    mos = [device for device in devices if device["model"].startswith("sg13_hv_")]
    used = []

    def take(chosen):
        used.extend(chosen)
        return sorted(chosen, key=natural)

    def switches(nets):
        return take([device for device in mos if device not in used
                     and (device["nodes"][0] in nets or device["nodes"][2] in nets)])

    # Current sources: the units share a gate with their diode; fast units have a switched source.
    def source(drain):
        units = [device for device in mos if device["model"] == "sg13_hv_pmos" and device["nodes"][0] == drain]
        gates = {device["nodes"][1] for device in units}
        if len(gates) != 1:
            raise SystemExit(f"error: the pMOS units on {drain} have gates {sorted(gates)}, not one")
        gate = gates.pop()
        diode = take([device for device in mos if device["nodes"][0] == device["nodes"][1] == gate])
        on = take([device for device in units if device["nodes"][2] == device["nodes"][3]])
        fast = take([device for device in units if device not in on])
        return {"gate": gate, "diode": diode, "on": on, "fast": fast,
                "switches": switches({d["nodes"][2] for d in fast})}

    tail = source("TAIL")
    load = source("VREF")

    # Mirror: each unit's source has its own rhigh strips, which end on VSS for the always-on units
    mirror = [device for device in mos if device["model"] == "sg13_hv_nmos" and device["nodes"][1] == "OUTA"]
    rhigh = [device for device in devices if device["model"] == "rhigh"]
    degeneration = {}
    for unit in mirror:
        net = unit["nodes"][2]
        degeneration[net] = [device for device in rhigh if net in device["nodes"][:2]]
        if not degeneration[net]:
            raise SystemExit(f"error: {unit['name']} has no rhigh strip on its source {net}")
    strips = {device["name"]: device for group in degeneration.values() for device in group}
    used.extend(strips.values())
    far = {node for device in strips.values() for node in device["nodes"][:2] if node not in degeneration}
    always = {net for net, group in degeneration.items() if all("VSS" in d["nodes"][:2] for d in group)}
    sides = {}
    for side, drain in (("a", "OUTA"), ("b", "OUTB")):
        units = [device for device in mirror if device["nodes"][0] == drain]
        on = take([device for device in units if device["nodes"][2] in always])
        fast = take([device for device in units if device not in on])

        def strips_of(chosen):
            return sorted({d["name"]: d for unit in chosen for d in degeneration[unit["nodes"][2]]}.values(),
                          key=natural)
        sides[side] = {"on": on, "fast": fast, "strips_on": strips_of(on), "strips_fast": strips_of(fast)}
    mirror_switches = switches(far - {"VSS"})

    second = [device for device in mos if device["model"] == "sg13_hv_nmos" and device["nodes"][1] == "OUTB"]
    second_on = take([device for device in second if device["nodes"][2] == device["nodes"][3]])
    second_fast = take([device for device in second if device not in second_on])
    stage = {"on": second_on, "fast": second_fast, "switches": switches({d["nodes"][2] for d in second_fast})}

    # Compensation: the Miller caps on VREF and the rppd chain from their other plate to OUTB
    caps = [device for device in devices if device["model"] == "cap_cmim"]
    miller = take([device for device in caps if "VREF" in device["nodes"][:2]])
    plates = {node for device in miller for node in device["nodes"][:2]} - {"VREF"}
    if len(plates) != 1:
        raise SystemExit(f"error: the Miller caps join VREF to {sorted(plates)}, not to one node")
    plate = plates.pop()
    chain = resistor_chain(devices, "rppd", plate, "OUTB")
    used.extend(chain)
    mode_caps = take([device for device in caps if device not in used])
    resistors = take([device for device in devices if device["model"] in ("rppd", "rhigh") and device not in used])

    mode = [device for device in mos if device not in used]
    used.extend(mode)
    missing = [device["name"] for device in devices if device not in used]
    if missing:
        raise SystemExit(f"error: no place in the layout for {' '.join(missing)}")
    return {"tail": tail, "load": load, "mirror": sides, "mirror_switches": mirror_switches, "stage": stage,
            "plate": plate, "chain": chain, "miller": miller, "mode_caps": mode_caps, "resistors": resistors,
            "mode": mode}


# ITEMS
class Spacer:
    def __init__(self, width):
        self.pins, self.pmos = [], False
        self.x1, self.y1, self.x2, self.y2 = 0.0, 0.0, width, 0.0

    def draw(self, drawing, x, y, channel):
        return {}


class Tie(Tap):
    """A substrate tie as tall as its row, with its pin at the foot."""

    def __init__(self, kit, height):
        self.device = kit.pcell("ptap1", w="1u", l=microns(height * 1e-6))
        self.pins = [("VSS", 0.5, 0.5)]
        self.pmos = False
        (self.x1, self.y1), (self.x2, self.y2) = self.device.bounding_box()


class Mim:
    """A cap_cmim with both plates brought down to Metal4 pins under its lower edge."""

    def __init__(self, kit, device):
        width, length = device["params"]["w"], device["params"]["l"]
        self.device = kit.pcell("cmim", w=microns(width), l=microns(length))
        self.width = width * 1e6
        self.plus, self.minus = device["nodes"][:2]
        (self.x1, _), (self.x2, self.y2) = self.device.bounding_box()
        self.y1 = -2.6

    def draw(self, drawing, x, y, channel):
        drawing.place(self.device, x, y)

        # Bottom plate: a Metal5 tab with a Via4
        drawing.rect(METAL5, x + 0.5, y - 2.4, x + 1.5, y - 0.5)
        drawing.box(VIA4, x + 1.0, y - 1.9, 0.19, 0.19)
        drawing.box(METAL[4], x + 1.0, y - 1.9, 0.4, 0.4)
        channel.pin(self.minus, x + 1.0, y - 1.9)

        # Top plate: TopMetal1 down past the bottom plate to a Metal5 island
        left = x + self.width - 3.4
        drawing.rect(TOPMETAL1, left, y - 2.6, left + 2.4, y + 1.5)
        drawing.rect(METAL5, left, y - 2.6, left + 2.4, y - 1.2)
        drawing.box(TOPVIA1, left + 1.6, y - 1.9, 0.42, 0.42)
        drawing.box(VIA4, left + 0.5, y - 1.9, 0.19, 0.19)
        drawing.box(METAL[4], left + 0.5, y - 1.9, 0.4, 0.4)
        channel.pin(self.plus, left + 0.5, y - 1.9)
        return {}


class Band(Channel):
    """Metal3 tracks fed by Metal4 drops, as parts.Channel, with more kinds of net. A guarded net runs
    at the foot of the band between two tracks of its shield net, gap tracks away. Quiet nets run at
    the top with a track of the screen net, or an empty track, on each side. A net may also join a lane
    or reach the cell's edge where nothing drops."""

    def __init__(self, name, y_bottom, quiet=(), guarded=None, gap=0, screen=None):
        super().__init__(name, y_bottom, quiet)
        self.guarded = dict(guarded or {})
        shields = set(self.guarded.values())
        if len(shields) > 1:
            raise SystemExit(f"error: {name} shields its nets with {sorted(shields)}, not one net")
        self.shield = shields.pop() if shields else None
        self.gap = gap
        self.screen = screen
        self.joins = []
        self.reach = []

    def nets(self):
        """The nets with a track of their own, which takes no shield."""
        return {pin[0] for pin in self.pins} - {self.shield}

    def screened(self):
        """Whether screen tracks flank the quiet nets: only where other nets share the band."""
        nets = self.nets()
        return bool(self.screen and nets & set(self.quiet)
                    and nets - set(self.quiet) - set(self.guarded) - {self.screen})

    def rank(self, net):
        """Order of the net's track: guarded at the foot, then the others, quiet at the top."""
        if net in self.guarded:
            return (0, list(self.guarded).index(net))
        if net in self.quiet:
            return (2, self.quiet.index(net))
        return (1, 0)

    def assign(self):
        spans = {}
        for net, x in [(pin[0], pin[1]) for pin in self.pins] + self.joins + [(net, snap(x)) for net, x in self.reach]:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        self.tracks, self.lines = {}, []

        def around(nets, extra):
            points = [spans[net] for net in nets + [extra] if net in spans]
            return min(low for low, _ in points), max(high for _, high in points)

        # Guarded nets and their shields at the foot
        guarded = [net for net in self.guarded if net in spans]
        step = 2 * (self.gap + 1)
        if guarded:
            for index in range(0, step * len(guarded) + 1, step):
                self.lines.append((self.shield, index, *around(guarded, self.shield)))
            for number, net in enumerate(guarded):
                self.tracks[net] = step * number + self.gap + 1
                self.lines.append((net, self.tracks[net], *spans[net]))
        base = step * len(guarded) + 1 if guarded else 0

        # Other nets packed on the tracks above
        pinned = {pin[0] for pin in self.pins} | {net for net, _ in self.reach}
        others = [net for net in spans if net not in self.quiet and net not in self.guarded and net != self.shield
                  and (net != self.screen or net in pinned)]
        packed, packed_count = pack_tracks({net: spans[net] for net in others})
        for net in sorted(others, key=lambda net: spans[net][0]):
            self.tracks[net] = base + packed[net]
            self.lines.append((net, base + packed[net], *spans[net]))

        # Quiet nets at the top, each between two screen or empty tracks
        quiet = [net for net in self.quiet if net in spans]
        top = base + packed_count
        for number, net in enumerate(quiet):
            self.tracks[net] = top + 1 + 2 * number
            self.lines.append((net, self.tracks[net], *spans[net]))
        screened = self.screened()
        if screened:
            for number in range(len(quiet) + 1):
                self.lines.append((self.screen, top + 2 * number, *around(quiet, self.screen)))
        self.count = top + 2 * len(quiet) + (1 if screened else 0)
        self.height = (self.count + 1) * TRACK_PITCH
        self.spans = spans

    def line_y(self, index):
        return snap(self.y_bottom + (index + 1) * TRACK_PITCH)

    def line_ys(self, net, x=None):
        """The y of every line of the net, or of those that reach x."""
        return [self.line_y(index) for other, index, low, high in self.lines
                if other == net and (x is None or low - 0.2 < x < high + 0.2)]

    def shield_ys(self):
        return self.line_ys(self.shield)

    def draw(self, drawing):
        columns = sorted([(pin[0], pin[1]) for pin in self.pins] + self.joins, key=lambda pin: pin[1])
        for first, second in zip(columns, columns[1:]):
            if second[1] - first[1] < DROP_PITCH - 1e-6 and first != second:
                raise SystemExit(f"error: {self.name} drops of {first[0]} and {second[0]} at x {first[1]} "
                                 f"and {second[1]} are too close")
        for net, index, low, high in self.lines:
            middle, half = (low + high) / 2, max((high - low) / 2 + 0.15, 0.4)
            drawing.hline(3, middle - half, middle + half, self.line_y(index))

        # A drop ends on the line of its net farthest from its pin, with a via on each of its lines.
        for net, x, y in self.pins + [(net, x, None) for net, x in self.joins]:
            ends = self.line_ys(net, x)
            for end in ends:
                drawing.via(3, x, end)
            if y is None:
                continue
            far = max(ends) if y < min(ends) else min(ends)
            drawing.vline(4, x, min(y, far) - 0.15, max(y, far) + 0.15)
            for other, index, low, high in self.lines:
                track = self.line_y(index)
                if net not in self.guarded and net != self.shield and other in self.guarded \
                        and min(y, far) < track < max(y, far) and low - 0.3 < x < high + 0.3:
                    raise SystemExit(f"error: in {self.name} the drop of {net} at x {x} crosses guarded {other}")


class Split:
    """A row's pins on the given nets go to the band above the row and the others to the band below;
    a pin of the upper band's shield net above the row's foot, a tie or a dummy gate, goes to both."""

    def __init__(self, lower, upper, nets, foot):
        self.lower, self.upper, self.nets, self.foot = lower, upper, set(nets), foot

    @property
    def pins(self):
        return self.lower.pins + self.upper.pins

    def pin(self, net, x, y):
        if net in self.nets:
            self.upper.pin(net, x, y)
            return
        self.lower.pin(net, x, y)
        if net == self.upper.shield and y > self.foot:
            self.upper.pin(net, x, y)


# ARRAYS
def make(kit, device, finger):
    drain, gate, source = device["nodes"][:3]
    width = device["params"]["w"]
    return Mos(kit, device["model"], width, device["params"]["l"], fingers(width, finger), drain, gate, source)


def dummy(kit, device, finger, net):
    width = device["params"]["w"]
    return Mos(kit, device["model"], width, device["params"]["l"], fingers(width, finger), net, net, net)


def with_ties(items, tie, span=TIE_SPAN):
    """Ties at both ends and wherever the items' width passes the next share of the span."""
    widths = [item.x2 - item.x1 for item in items]
    count = max(1, math.ceil(sum(widths) / span))
    share = sum(widths) / count
    result, run, cuts = [tie()], 0.0, 1
    for item, width in zip(items, widths):
        if run + width / 2 > cuts * share and cuts < count:
            result.append(tie())
            cuts += 1
        result.append(item)
        run += width
    return result + [tie()]


def centroid(first, second):
    """Halves that alternate the two sides from the outside in, the right one mirrored."""
    def alternate(a, b):
        order = []
        for index in range(max(len(a), len(b))):
            order += a[index:index + 1] + b[index:index + 1]
        return order
    left = alternate(first[:len(first) // 2], second[:len(second) // 2])
    right = alternate(first[len(first) // 2:], second[len(second) // 2:])[::-1]
    return left, right


def source_rows(kit, group, rows, bulk):
    """Rows of one pMOS current source: the fast units on both sides of the always-on units, the
    diode amid the first row's, a dummy at each end and the switches after the first row."""
    units = group["on"] + group["fast"]
    finger = max(device["params"]["w"] for device in units) * 1e6
    on_sizes = split(len(group["on"]) + len(group["diode"]), rows)
    fast_sizes = split(len(group["fast"]), rows)
    on, fast = list(group["on"]), list(group["fast"])
    end = (group["fast"] or group["on"])[0]

    def tap():
        return Tap(kit, "ntap1", bulk)

    result = []
    for row in range(rows):
        middle = on[:on_sizes[row] - (len(group["diode"]) if row == 0 else 0)]
        on = on[len(middle):]
        if row == 0:
            middle = middle[:len(middle) // 2] + group["diode"] + middle[len(middle) // 2:]
        side = fast[:fast_sizes[row]]
        fast = fast[len(side):]
        devices = side[:len(side) // 2] + middle + side[len(side) // 2:]
        items = [dummy(kit, end, finger, bulk)] + [make(kit, device, finger) for device in devices]
        items += [dummy(kit, end, finger, bulk)]
        groups = [(with_ties(items, tap), 0.2, True)]
        if row == 0 and group["switches"]:
            groups.append(([tap()] + [make(kit, device, finger) for device in group["switches"]] + [tap()], 0.2, True))
        result.append(groups)
    return result


def stage_row(kit, groups):
    """The mirror and the second stage in one nMOS row, each unit of two fingers."""
    sides = groups["mirror"]
    finger = sides["a"]["on"][0]["params"]["w"] * 1e6 / 2

    def tie():
        return Tie(kit, finger)

    stage = groups["stage"]
    fast = stage["fast"]
    devices = fast[:len(fast) // 2] + stage["on"] + fast[len(fast) // 2:]
    end = (fast or stage["on"])[0]
    items = [dummy(kit, end, finger, "VSS")] + [make(kit, device, finger) for device in devices]
    items += [dummy(kit, end, finger, "VSS")]
    row = [(with_ties(items, tie), 0.5, False)]
    row.append(([tie()] + [make(kit, device, finger) for device in stage["switches"]] + [tie()], 0.5, False))

    left, right = centroid(sides["a"]["fast"], sides["b"]["fast"])
    devices = left + sides["a"]["on"] + sides["b"]["on"] + right
    end = sides["a"]["on"][0]
    items = [dummy(kit, end, finger, "VSS")] + [make(kit, device, finger) for device in devices]
    items += [dummy(kit, end, finger, "VSS")]
    row.append((with_ties(items, tie), 0.5, False))
    row.append(([tie()] + [make(kit, device, finger) for device in groups["mirror_switches"]] + [tie()], 0.5, False))
    return row


def mode_row(kit, devices, first=()):
    """Every other MOS by kind, each pMOS bulk in a well of its own, those gated by the nets first at
    the left end of their well."""
    row = []
    pmos = sorted((device for device in devices if device["model"] == "sg13_hv_pmos"),
                  key=lambda device: device["nodes"][1] not in first)
    for bulk in sorted({device["nodes"][3] for device in pmos}, key=lambda net: net != "VDD"):
        items = [make(kit, device, MODE_FINGER) for device in pmos if device["nodes"][3] == bulk]
        items = with_ties(items, lambda: Tap(kit, "ntap1", bulk))
        row.append((items + [Spacer(WELL_GAP - 4.0)], 0.5, True))
    nmos = [device for device in devices if device["model"] == "sg13_hv_nmos"]
    if any(device["nodes"][3] != "VSS" for device in nmos):
        raise SystemExit("error: an nMOS bulk other than VSS needs an isolated well, which this layout lacks")
    if nmos:
        items = [make(kit, device, MODE_FINGER) for device in nmos]
        row.append((with_ties(items, lambda: Tap(kit, "ptap1", "VSS")), 0.5, False))
    return row


def draw_row(drawing, groups, x, y, channel):
    """Draws one MOS row and returns its top, wells included."""
    draw_mos_row(drawing, groups, x, y, channel)
    return y + max(item.y2 + (1.3 if well else 0.0) for items, _, well in groups for item in items)


# PASSIVES
def strip(device, bottom, top):
    return (device["model"], device["params"]["w"] * 1e6, device["params"]["l"] * 1e6, bottom, top)


def draw_strips(drawing, kit, strips, x, y, channels):
    """A resistor array with its lower heads' box at y and a substrate tie on each side."""
    model, width, length = strips[0][:3]
    device = kit.pcell(model, w=microns(width * 1e-6), l=microns(length * 1e-6), b="0")
    (left, bottom), _ = device.bounding_box()
    head = max(shapes(device, METAL[1]), key=lambda box: box[1][1])[1][1]
    lower = channels[1]
    tie = Tie(kit, length)
    tie.draw(drawing, x, y - bottom, lower)
    x += tie.x2 + 1.0 - left
    right, _ = draw_resistors(drawing, kit, strips, x, y - bottom + head, width + 0.6, channels)
    tie.draw(drawing, right + 1.0, y - bottom, lower)
    return right + 1.0 + tie.x2


def along(chain, start):
    """(device, bottom net, top net) along a chain from node start, which is on the bottom, alternating."""
    result, node, bottom = [], start, True
    for device in chain:
        a, b = device["nodes"][:2]
        far = b if a == node else a
        result.append((device, node, far) if bottom else (device, far, node))
        node, bottom = far, not bottom
    return result


def draw_passives(drawing, kit, groups, x, y, channels, lanes):
    """The passive band from x, with room for lanes after the resistors; returns the right end, the
    top and the lanes' x."""
    lower = channels[1]
    sides = groups["mirror"]

    # Nulling resistor from OUTB at the left, both its ends on the lower channel with the Miller caps
    units = along(groups["chain"][::-1], "OUTB")
    if units[-1][1] != groups["plate"]:
        raise SystemExit("error: the nulling resistor needs an even number of strips to end on the lower channel")
    x = draw_strips(drawing, kit, [strip(device, bottom, top) for device, bottom, top in units], x, y, channels) + 3.0

    # Miller caps
    top = y
    for device in groups["miller"]:
        cap = Mim(kit, device)
        cap.draw(drawing, x - cap.x1, y - cap.y1, lower)
        top = max(top, y - cap.y1 + cap.y2)
        x += cap.x2 - cap.x1 + 2.0
    x += 1.0

    # Degeneration strips in the mirror's order, the unit's source on the upper head
    def far(device, near):
        a, b = device["nodes"][:2]
        return b if a in near else a
    sources = {unit["nodes"][2] for side in sides.values() for unit in side["on"] + side["fast"]}
    left, right = centroid(sides["a"]["strips_fast"], sides["b"]["strips_fast"])
    order = left + sides["a"]["strips_on"] + sides["b"]["strips_on"] + right
    strips = [strip(device, far(device, sources), next(n for n in device["nodes"][:2] if n in sources))
              for device in order]
    end = strip(order[0], "VSS", "VSS")
    x = draw_strips(drawing, kit, [end] + strips + [end], x, y, channels) + 3.0

    # Any other resistor by model and size
    kinds = {}
    for device in groups["resistors"]:
        kinds.setdefault(strip(device, "", "")[:3], []).append(strip(device, *device["nodes"][:2]))
    for units in kinds.values():
        x = draw_strips(drawing, kit, units, x, y, channels) + 3.0

    # Lanes, then the mode caps
    lane_x = [snap(x - 1.0 + index * LANE_PITCH) for index in range(lanes)]
    x += lanes * LANE_PITCH + 1.0
    for device in groups["mode_caps"]:
        cap = Mim(kit, device)
        cap.draw(drawing, x - cap.x1, y - cap.y1, lower)
        top = max(top, y - cap.y1 + cap.y2)
        x += cap.x2 - cap.x1 + 2.0
    return x, top, lane_x


# WHOLE CELL
def build(netlist, sizes, cache, plan):
    devices = read_netlist(netlist, "vref_amp", PORTS, sizes)
    groups = read_groups(devices)
    library = gdstk.Library("vref_amp", unit=1e-6, precision=1e-9)
    kit = Kit(library, cache)
    top = gdstk.Cell("vref_amp")
    library.add(top)
    drawing = Drawing(top)
    heights = plan.get("heights", {})
    middle = plan.get("middle", [])
    bands = []

    def band(name, y, **kinds):
        made = Band(name, y, **kinds)
        bands.append(made)
        return made, snap(y + heights.get(name, 10.0))

    # NET CLASSES
    # The bias gates run between VDD shields. The mirror's gate and output, the Miller plate, the tail
    # and the output are quiet: a VSS screen track beside them, or an empty one in a band of their own.
    bias = {groups[name]["gate"]: "VDD" for name in ("tail", "load")}
    tail_gate, load_gate = groups["tail"]["gate"], groups["load"]["gate"]
    mirror_gate = groups["mirror"]["a"]["on"][0]["nodes"][1]
    mirror = ["OUTB", mirror_gate]
    quiet = mirror + [groups["plate"], "TAIL", "VREF"]
    mode_nets = {node for device in groups["mode"] for node in device["nodes"]}
    mode_up = [net for net in bias if net in mode_nets] + [net for net in PORTS if net in mode_nets
                                                            and net not in SUPPLIES and net not in bias]

    # FLOOR PLAN
    # From the bottom: the passives between two bands, then the stage row (mirror and second stage),
    # the tail row, the mode row and the load rows. Each row sends its source, drain and switch pins to
    # the band below it and the bias gate or the mirror's nets to a band of their own above it.
    x0 = snap(QUIET_LANE + LANE_PITCH + 1.0 + len(plan.get("apart", [])) * SIDE_PITCH)
    lower, y = band("passive lower", 3.0, quiet=quiet, screen="VSS")
    upper = Band("passive upper", 0.0, quiet=quiet, screen="VSS")
    bands.append(upper)
    _, band_top, middle_x = draw_passives(drawing, kit, groups, x0, y + 1.0, (upper, lower), len(middle))
    upper.y_bottom = snap(band_top + 1.0)
    y = snap(upper.y_bottom + heights.get(upper.name, 10.0))

    # MOS ROWS
    load_rows = max(1, math.ceil(len(groups["load"]["on"] + groups["load"]["fast"])
                                 / max(1, len(groups["tail"]["on"] + groups["tail"]["fast"]))))
    rows = [("stage", stage_row(kit, groups), {}, mirror)]
    rows += [("tail", row, {"guarded": {tail_gate: "VDD"}}, [tail_gate])
             for row in source_rows(kit, groups["tail"], 1, "VDD")]
    rows.append(("mode", mode_row(kit, groups["mode"], bias),
                 {"guarded": {net: "VDD" for net in bias if net in mode_up}}, mode_up))
    # The load gate's shields sit a track away, since its wire capacitance to VDD slows the fast-mode
    # start-up, where the tail gate's speeds it up.
    rows += [(f"load {index}", row, {"guarded": {load_gate: "VDD"}, "gap": 1}, [load_gate])
             for index, row in enumerate(source_rows(kit, groups["load"], load_rows, "VDD"))]
    wells = {}
    for name, row, kinds, up in rows:
        below, y = band(f"{name} lower", y + 1.0, quiet=quiet, screen="VSS")
        above = Band(f"{name} upper", 0.0, quiet=quiet, screen="VSS", **kinds)
        foot = y + 1.5
        drawn = len(top.polygons)
        y = draw_row(drawing, row, x0, foot, Split(below, above, up, foot))
        wells[above.name] = [polygon.bounding_box() for polygon in top.polygons[drawn:]
                             if (polygon.layer, polygon.datatype) == NWELL]
        above.y_bottom = snap(y + 0.5)
        bands.append(above)
        y = snap(above.y_bottom + heights.get(above.name, 10.0))
    _, (content_right, _) = top.bounding_box()

    # LANES
    # A net in more than one band climbs on Metal4. The guarded and quiet nets share a lane at the left
    # edge, one above the other, each guarded one with a lane of its shield on either side; a quiet net
    # whose span meets another's gets a lane of its own to the right of that. A net of the passives and
    # the stage row alone climbs beside the degeneration strips, and any other net at the right edge.
    where = {}
    for made in bands:
        for net in made.nets():
            where.setdefault(net, []).append(made)
    climbing = {net: found for net, found in where.items() if len(found) > 1}
    segments, apart = {}, []
    for net in [*bias, *quiet]:
        if net not in climbing:
            continue
        first, last = bands.index(climbing[net][0]), bands.index(climbing[net][-1])
        if any(low <= last and first <= high for low, high in segments.values()):
            if net in bias:
                raise SystemExit(f"error: the lane of {net} meets another")
            apart.append(net)
        else:
            segments[net] = (first, last)
    passive = {lower.name, upper.name, "stage lower"}
    local = sorted(net for net, found in climbing.items() if net not in segments and net not in apart
                   and net not in SUPPLIES and {made.name for made in found} <= passive)
    side = [net for net in SUPPLIES if net in climbing]
    side += sorted(net for net in climbing if net not in segments and net not in apart and net not in local
                   and net not in side)
    lanes = {net: QUIET_LANE for net in segments}
    lanes.update((net, snap(QUIET_LANE + LANE_PITCH + (index + 1) * SIDE_PITCH)) for index, net in enumerate(apart))
    lanes.update(zip(local, middle_x))
    lanes.update((net, snap(content_right + 2.0 + index * SIDE_PITCH)) for index, net in enumerate(side))
    reached = {net: list(climbing[net]) for net in lanes}
    for made in bands:
        if made.screened() and made not in climbing.get(made.screen, []):
            if made.screen not in lanes:
                raise SystemExit(f"error: the screen net {made.screen} has no lane")
            reached[made.screen].append(made)
    for net, x in lanes.items():
        for made in reached[net]:
            made.joins.append((net, x))
    for net in segments:
        if net in bias:
            for made in climbing[net]:
                made.joins += [(bias[net], QUIET_LANE - LANE_PITCH), (bias[net], QUIET_LANE + LANE_PITCH)]

    # PORTS ON THE LEFT EDGE
    # A port's track runs in a band where it crosses no other net's lane at the left edge, and a
    # signal port's in a band with no guarded or quiet net where it can. A shield net's port is the
    # shield of a guarded port, which already runs to the edge.
    def crosses(net, index):
        made = bands[index]
        for other, (first, last) in segments.items():
            if other == net or not first <= index <= last:
                continue
            if first < index < last or (index == first and made.rank(net) > made.rank(other)) \
                    or (index == last and made.rank(net) < made.rank(other)):
                return True
        return False

    edge = {}
    for net in sorted(PORTS, key=lambda net: net in SUPPLIES):
        shielded = [made for made in bands if made.shield == net and any(other in made.guarded
                                                                          for other, _ in made.reach)]
        if shielded:
            edge[net] = shielded[0]
            continue
        found = [made for made in bands if net in made.nets()]
        if not found:
            raise SystemExit(f"error: port {net} reaches no band")
        clear = [made for made in found if not crosses(net, bands.index(made))]
        plain = [made for made in clear if not made.nets() & ({*made.quiet} | {*made.guarded})]
        owner = (found if net in segments else plain or clear or found)[0]
        owner.reach.append((net, 0.15))
        edge[net] = owner
    for made in bands:
        made.assign()
        made.draw(drawing)

    # Wells under the guarded tracks
    # The row's well grows under the tracks of its bias gate, so that their capacitance returns to
    # VDD rather than to the substrate. Only the wells under the gate's span grow, which keeps other
    # nets' wells their distance away.
    for made in bands:
        if not made.guarded or made.shield != "VDD":
            continue
        low = min(made.spans[net][0] for net in made.guarded if net in made.spans)
        high = max(made.spans[net][1] for net in made.guarded if net in made.spans)
        under = [box for box in wells[made.name] if box[0][0] < high and box[1][0] > low]
        if under:
            left = min(box[0][0] for box in under)
            drawing.rect(NWELL, min(left, QUIET_LANE - 2 * LANE_PITCH) if low < left else left,
                         max(box[1][1] for box in under) - 0.1,
                         max(box[1][0] for box in under), max(made.shield_ys()) + 0.25)

    # Lane lines
    for net, x in lanes.items():
        ys = [y for made in reached[net] for y in made.line_ys(net, x)]
        drawing.vline(4, x, min(ys) - 0.15, max(ys) + 0.15)
        if net in segments and net in bias:
            ys = [y for made in climbing[net] for y in made.shield_ys()]
            for offset in (-LANE_PITCH, LANE_PITCH):
                drawing.vline(4, QUIET_LANE + offset, min(ys) - 0.15, max(ys) + 0.15)
    for net, owner in edge.items():
        drawing.label(3, net, 0.1, min(owner.shield_ys()) if owner.shield == net else owner.track_y(net))
    for net in INNER:
        owner = next((made for made in bands if net in made.tracks), None)
        if owner is None:
            raise SystemExit(f"error: net {net} reaches no band")
        drawing.label(3, net, owner.spans[net][0], owner.track_y(net))

    # SUBSTRATE RING
    # Four ptap strips with a gap at each corner, so no two contact arrays meet, and Metal1 across it.
    _, (content_right, content_top) = top.bounding_box()
    ring_right = snap(content_right + 2.0)
    ring_top = snap(content_top + 2.0)
    low = 0.5
    horizontal = kit.pcell("ptap1", w=microns((ring_right - low - RING - 0.6) * 1e-6), l=microns(RING * 1e-6))
    vertical = kit.pcell("ptap1", w=microns(RING * 1e-6), l=microns((ring_top - low + RING) * 1e-6))
    drawing.place(vertical, low, low)
    drawing.place(vertical, ring_right, low)
    drawing.place(horizontal, low + RING + 0.3, low)
    drawing.place(horizontal, low + RING + 0.3, ring_top)
    for x in (low + RING - 0.3, ring_right - 0.8):
        for y in (low, ring_top):
            drawing.rect(METAL[1], x, y + 0.2, x + 1.1, y + RING - 0.2)
            drawing.rect(PSD, x, y - 0.03, x + 1.1, y + RING + 0.03)
    vss = edge["VSS"]
    drawing.stack(low + RING / 2, vss.track_y("VSS"), 1, 3)
    drawing.rect(BOUNDARY, 0.0, 0.0, ring_right + RING + 0.5, ring_top + RING + 0.5)

    plan = {"heights": {made.name: made.height for made in bands}, "middle": local, "apart": apart}
    return library, top, plan


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=os.path.join(ROOT, "circuit", "vref_amp.spice"))
    parser.add_argument("--sizes", default=os.path.join(ROOT, "circuit", "amp_sizes.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout", "vref_amp.gds"))
    args = parser.parse_args()

    out = os.path.abspath(args.out)
    cache = os.path.splitext(out)[0] + ".d"
    os.makedirs(cache, exist_ok=True)

    # Band heights and the lanes beside the strips are known once the tracks are, so the cell is drawn
    # until they stop changing.
    plan = {}
    for _ in range(6):
        library, top, check = build(args.netlist, args.sizes, cache, plan)
        if check == plan:
            break
        plan = check
    else:
        raise SystemExit("error: the channels did not settle")
    cells = gdstk.Library("vref_amp", unit=1e-6, precision=1e-9)
    cells.add(top, *top.dependencies(True))
    cells.write_gds(out)


if __name__ == "__main__":
    main()
