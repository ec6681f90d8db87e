import argparse
import math
import os
import re

import gdstk

from parts import (METAL, PSD, ROOT, Channel, Drawing, Kit, Mos, Tap, draw_mos_row, draw_resistors, microns, oriented,
                   read_netlist, resistor_chain, shapes, snap)

PORTS = ["VDD", "VSS", "LP", "TAIL", "OUTA", "OUTB", "VREF", "IBT", "IBO"]
INNER = ["LPB", "LPD", "SN", "CZ", "DA", "DB"]

# LAYERS
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
BOUNDARY = (189, 0)

# PLACEMENT
RISER_PITCH = 0.5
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
        return {"diode": diode, "on": on, "fast": fast, "switches": switches({d["nodes"][2] for d in fast})}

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
    chain = resistor_chain(devices, "rppd", plates.pop(), "OUTB")
    used.extend(chain)
    mode_caps = take([device for device in caps if device not in used])
    resistors = take([device for device in devices if device["model"] in ("rppd", "rhigh") and device not in used])

    mode = [device for device in mos if device not in used]
    used.extend(mode)
    missing = [device["name"] for device in devices if device not in used]
    if missing:
        raise SystemExit(f"error: no place in the layout for {' '.join(missing)}")
    return {"tail": tail, "load": load, "mirror": sides, "mirror_switches": mirror_switches, "stage": stage,
            "chain": chain, "miller": miller, "mode_caps": mode_caps, "resistors": resistors, "mode": mode}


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


class EdgeChannel(Channel):
    """A channel whose tracks may also reach points where nothing drops, such as the cell's edge."""

    def __init__(self, name, y_bottom):
        super().__init__(name, y_bottom)
        self.reach = []

    def assign(self):
        pins = self.pins
        self.pins = pins + [(net, snap(x), None) for net, x in self.reach]
        super().assign()
        self.pins = pins

    def nets(self):
        return {pin[0] for pin in self.pins}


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


def mode_row(kit, devices):
    """Every other MOS by kind, each pMOS bulk in a well of its own."""
    row = []
    pmos = [device for device in devices if device["model"] == "sg13_hv_pmos"]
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


def draw_passives(drawing, kit, groups, x, y, channels):
    lower = channels[1]
    sides = groups["mirror"]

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

    # Nulling resistor, then any other resistor by model and size
    units = [strip(device, bottom, top) for device, bottom, top in oriented(groups["chain"])]
    x = draw_strips(drawing, kit, units, x, y, channels) + 3.0
    kinds = {}
    for device in groups["resistors"]:
        kinds.setdefault(strip(device, "", "")[:3], []).append(strip(device, *device["nodes"][:2]))
    for units in kinds.values():
        x = draw_strips(drawing, kit, units, x, y, channels) + 3.0

    # Caps side by side
    top = y
    for device in groups["miller"] + groups["mode_caps"]:
        cap = Mim(kit, device)
        cap.draw(drawing, x - cap.x1, y - cap.y1, lower)
        top = max(top, y - cap.y1 + cap.y2)
        x += cap.x2 - cap.x1 + 2.0
    return x, top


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
    risers = plan.get("risers", [])
    channels = []

    def channel(name, y):
        made = EdgeChannel(name, y)
        channels.append(made)
        return made, snap(y + heights.get(name, 10.0))

    # FLOOR PLAN
    # From the bottom: the passives between two channels, the nMOS row with the mirror and the second
    # stage, the tail row, the load rows and the mode row, each row over a channel of its own.
    riser_x = 3.0
    x0 = snap(riser_x + len(risers) * RISER_PITCH + 1.0)
    lower, y = channel("passive lower", 3.0)

    # PASSIVES
    upper = EdgeChannel("passive upper", 0.0)
    channels.append(upper)
    _, band_top = draw_passives(drawing, kit, groups, x0, y + 1.0, (upper, lower))
    upper.y_bottom = snap(band_top + 1.0)
    y = snap(upper.y_bottom + heights.get(upper.name, 10.0))

    # MOS ROWS
    load_rows = max(1, math.ceil(len(groups["load"]["on"] + groups["load"]["fast"])
                                 / max(1, len(groups["tail"]["on"] + groups["tail"]["fast"]))))
    rows = [("stage", stage_row(kit, groups))]
    rows += [("tail", row) for row in source_rows(kit, groups["tail"], 1, "VDD")]
    rows += [(f"load {index}", row) for index, row in enumerate(source_rows(kit, groups["load"], load_rows, "VDD"))]
    rows.append(("mode", mode_row(kit, groups["mode"])))
    y += 1.0
    for name, row in rows:
        row_channel, y = channel(name, y)
        y = draw_row(drawing, row, x0, y + 1.5, row_channel)
        y += 1.0

    # RISERS
    # Every net in more than one channel climbs on Metal4 in a column at the left edge.
    found = sorted({net for net in set().union(*(c.nets() for c in channels))
                    if sum(net in c.nets() for c in channels) > 1})
    for index, net in enumerate(risers):
        x = riser_x + index * RISER_PITCH
        for made in channels:
            if net in made.nets():
                made.pin(net, x, made.y_bottom)

    # PORTS ON THE LEFT EDGE
    edge = {}
    for net in PORTS:
        owner = next((made for made in channels if net in made.nets()), None)
        if owner is None:
            raise SystemExit(f"error: port {net} reaches no channel")
        owner.reach.append((net, 0.15))
        edge[net] = owner
    for made in channels:
        made.assign()
        made.draw(drawing)
    for index, net in enumerate(risers):
        x = riser_x + index * RISER_PITCH
        tracks = [made.track_y(net) for made in channels if net in made.tracks]
        drawing.vline(4, x, min(tracks) - 0.15, max(tracks) + 0.15)
    for net, owner in edge.items():
        drawing.label(3, net, 0.1, owner.track_y(net))
    for net in INNER:
        owner = next((made for made in channels if net in made.tracks), None)
        if owner is None:
            raise SystemExit(f"error: net {net} reaches no channel")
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

    plan = {"heights": {made.name: made.height for made in channels}, "risers": found}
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

    # Channel heights and the riser column are known once the tracks are, so the cell is drawn until
    # they stop changing.
    plan = {}
    for _ in range(4):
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
