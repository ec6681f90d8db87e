import argparse
import hashlib
import math
import os
import re
import subprocess

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT_GDS = os.path.join(PDK, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
KLAYOUT_PATH = os.path.join(PDK, "libs.tech", "klayout")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# LAYERS
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
TGO = (44, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}

# RULES USED FOR PLACEMENT
VIA_SIZE = 0.19
WIRE = 0.2            # minimum Metal2 to Metal4 width, used for every strap and track
TRACK_PITCH = 0.5
DROP_PITCH = 0.42
GRID = 0.005

QUIET = ("C1", "C2", "VB")
PORTS = ["VDD", "VSS", "VREF", "VCAS", "TAIL", "OUTA", "OUTB", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "SENSE"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# NETLIST
def parse_value(text, params):
    text = text.strip()
    if text in params:
        return params[text]
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text)
    if not match:
        raise ValueError(f"cannot read value {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read_netlist(core_path, sizes_path):
    params = {}
    for line in open(sizes_path):
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line)
        if match:
            params[match.group(1)] = parse_value(match.group(2), params)

    devices, ports = [], None
    inside = False
    for raw in open(core_path):
        line = raw.split(";")[0].strip()
        if line.lower().startswith(".subckt vref_core"):
            ports = line.split()[2:]
            inside = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
        if not inside or not line or line.startswith("*"):
            continue
        words = line.split()
        fields = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        devices.append({
            "name": words[0],
            "model": fields[-1],
            "nodes": fields[:-1],
            "params": {key: parse_value(value, params) for key, value in values.items()},
        })
    if ports != PORTS:
        raise SystemExit(f"error: vref_core ports are {ports}, the layout draws {PORTS}")
    return devices


def microns(value):
    return f"{round(value * 1e6, 4):g}u"


# KIT DEVICES
class Kit:
    def __init__(self, library, build):
        self.library = library
        self.build = build
        self.cells = {}
        kit = gdstk.read_gds(KIT_GDS)
        npn = {cell.name: cell for cell in kit.cells}["npn13G2"]
        for cell in [npn] + npn.dependencies(True):
            library.add(cell)
        self.npn = npn

    def pcell(self, pcell, **params):
        key = pcell + "".join(f"_{name}{value}" for name, value in sorted(params.items()))
        name = pcell + "_" + hashlib.sha1(key.encode()).hexdigest()[:8]
        if name in self.cells:
            return self.cells[name]
        path = os.path.join(self.build, name + ".gds")
        if not os.path.exists(path):
            env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
            command = [PYTHON_EXE, os.path.join(ROOT, "layout", "devices.py"), path, pcell]
            command += [f"{name}={value}" for name, value in params.items()]
            subprocess.run(command, check=True, env=env)
        cell = gdstk.read_gds(path).top_level()[0]
        cell.name = name
        self.library.add(cell)
        self.cells[name] = cell
        return cell


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


# DRAWING
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))),
                                      (snap(max(x1, x2)), snap(max(y1, y2))),
                                      layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, level, x, y):
        self.box(VIA[level], x, y, VIA_SIZE, VIA_SIZE)

    def stack(self, x, y, bottom, top):
        """Vias from metal bottom to metal top, with landing pads on the metals between."""
        if bottom == 1:
            self.box(METAL[1], x, y, 0.3, 0.3)
        for level in range(bottom, top):
            self.via(level, x, y)
            if level + 1 < top:
                self.box(METAL[level + 1], x, y, 0.4, 0.4)

    def hline(self, level, x1, x2, y, width=WIRE):
        self.rect(METAL[level], x1, y - width / 2, x2, y + width / 2)

    def vline(self, level, x, y1, y2, width=WIRE):
        self.rect(METAL[level], x - width / 2, y1, x + width / 2, y2)

    def label(self, level, net, x, y):
        self.box(PIN[level], x, y, WIRE, WIRE)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=TEXT[level][0], texttype=TEXT[level][1]))

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y))))


# CHANNELS
class Channel:
    """Horizontal Metal3 tracks, one net to a track segment, fed by Metal4 drops."""

    def __init__(self, name, y_bottom):
        self.name = name
        self.y_bottom = y_bottom
        self.pins = []        # (net, x, y_pin)
        self.tracks = {}

    def pin(self, net, x, y):
        self.pins.append((net, snap(x), snap(y)))

    def assign(self):
        spans = {}
        for net, x, _ in self.pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        ends = []
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
            if net in QUIET:
                continue
            for index, end in enumerate(ends):
                if end + TRACK_PITCH < low:
                    ends[index] = high
                    break
            else:
                index = len(ends)
                ends.append(high)
            self.tracks[net] = index
        # The collectors and the base each get a track of their own with an empty track on each side.
        quiet = sorted(net for net in spans if net in QUIET)
        for number, net in enumerate(quiet):
            self.tracks[net] = len(ends) + 1 + 2 * number
        self.count = len(ends) + 2 * len(quiet)
        self.height = (self.count + 1) * TRACK_PITCH
        self.spans = spans

    def track_y(self, net):
        return snap(self.y_bottom + (self.tracks[net] + 1) * TRACK_PITCH)

    def draw(self, drawing):
        columns = sorted(self.pins, key=lambda pin: pin[1])
        for first, second in zip(columns, columns[1:]):
            if second[1] - first[1] < DROP_PITCH - 1e-6 and (first[0], first[1]) != (second[0], second[1]):
                raise SystemExit(f"error: {self.name} drops of {first[0]} and {second[0]} at x {first[1]} "
                                 f"and {second[1]} are too close")
        for net, (low, high) in self.spans.items():
            middle, half = (low + high) / 2, max((high - low) / 2 + 0.15, 0.4)
            drawing.hline(3, middle - half, middle + half, self.track_y(net))
        for net, x, y in self.pins:
            track = self.track_y(net)
            drawing.vline(4, x, min(y, track) - 0.15, max(y, track) + 0.15)
            drawing.via(3, x, track)


# NPN ARRAY
def draw_array(drawing, kit, devices, origin, top_channel):
    npn = [device for device in devices if device["model"] == "npn13G2"]
    q1 = [device for device in npn if device["name"].upper().startswith("XQ1")]
    q2 = [device for device in npn if device["name"].upper().startswith("XQ2")]
    sense = [device for device in npn if device not in q1 and device not in q2]
    side = math.isqrt(len(q1))
    if side * side != len(q1) or len(q2) != 8 * len(q1) or len(sense) != 1:
        raise SystemExit(f"error: the array needs a square Q1, eight times as many Q2 and one sense unit, "
                         f"found {len(q1)}, {len(q2)} and {len(sense)}")
    nets_q1 = q1[0]["nodes"][:3]
    nets_q2 = q2[0]["nodes"][:3]
    nets_sense = sense[0]["nodes"][:3]
    for device in q1 + q2:
        expected = nets_q1 if device in q1 else nets_q2
        if device["nodes"][:3] != expected:
            raise SystemExit(f"error: {device['name']} is not wired as the rest of its transistor")

    pitch_x, pitch_y = 6.7, 7.11
    count = 3 * side + 2
    x0, y0 = origin
    centre_x = [x0 + 3.35 + column * pitch_x for column in range(count)]
    centre_y = [y0 + 3.33 + row * pitch_y for row in range(count)]

    # Q1 on the centre site, Q2 on the eight outer sites, sense unit in the ring beside Q1
    role = {}
    for row in range(count):
        for column in range(count):
            if row in (0, count - 1) or column in (0, count - 1):
                role[column, row] = "dummy"
            else:
                site = ((column - 1) // side, (row - 1) // side)
                role[column, row] = "q1" if site == (1, 1) else "q2"
    sense_row = 1 + side + side // 2 - 1
    role[0, sense_row] = "sense"
    nets = {"q1": nets_q1, "q2": nets_q2, "sense": nets_sense}

    for column in range(count):
        for row in range(count):
            drawing.place(kit.npn, centre_x[column], centre_y[row])

    # SUBSTRATE RING TIES
    # Every unit's ring is contacted and the rings are joined into one Metal1 mesh on VSS.
    for column in range(count):
        for row in range(count):
            x, y = centre_x[column], centre_y[row]
            for ring_y in (y - 2.88, y + 3.33):
                offset = -2.75
                while offset <= 2.75 + 1e-6:
                    drawing.box(CONT, x + offset, ring_y, 0.16, 0.16)
                    offset += 0.5
    top = centre_y[-1] + 3.58
    bottom = centre_y[0] - 3.13
    left = centre_x[0] - 3.15
    right = centre_x[-1] + 3.15
    for row in range(count):
        y = centre_y[row]
        drawing.rect(METAL[1], left, y - 3.13, right, y - 2.63)
        drawing.rect(METAL[1], left, y + 3.08, right, y + 3.58)
        if row + 1 < count:
            drawing.rect(METAL[1], left, y + 3.08, right, centre_y[row + 1] - 2.63)
    for column in range(count):
        x = centre_x[column]
        drawing.rect(METAL[1], x - 3.15, bottom, x - 2.65, top)
        drawing.rect(METAL[1], x + 2.65, bottom, x + 3.15, top)
        if column + 1 < count:
            drawing.rect(METAL[1], x + 2.65, bottom, centre_x[column + 1] - 2.65, top)

    # DUMMIES
    # Collector, base and emitter go straight to the ring, so LVS drops them as shorted devices.
    for (column, row), kind in role.items():
        if kind != "dummy":
            continue
        x, y = centre_x[column], centre_y[row]
        drawing.rect(METAL[1], x + 0.9, y + 1.02, x + 2.7, y + 1.26)
        drawing.rect(METAL[1], x + 0.85, y - 1.25, x + 2.7, y - 1.01)
        drawing.rect(METAL[1], x + 0.3, y - 0.15, x + 2.7, y + 0.15)

    # COLLECTOR AND BASE PADS UP TO METAL3
    for (column, row), kind in role.items():
        if kind == "dummy":
            continue
        x, y = centre_x[column], centre_y[row]
        for pad_y, island in ((y + 1.14, (y + 0.995, y + 1.295)), (y - 1.13, (y - 1.3, y - 1.0))):
            drawing.via(1, x, pad_y)
            drawing.rect(METAL[2], x - 0.25, island[0], x + 0.25, island[1])
            drawing.via(2, x, pad_y)

    # ROW STRAPS
    # Collector rows on Metal3 at minimum width, emitter rows on Metal2 through the emitter pads.
    def segments(row, index):
        runs = []
        for column in range(count):
            kind = role[column, row]
            if kind == "dummy":
                continue
            net = nets[kind][index]
            if runs and runs[-1][0] == net and runs[-1][2] == column - 1:
                runs[-1][2] = column
            else:
                runs.append([net, column, column])
        return runs

    for row in range(count):
        y = centre_y[row]
        for net, first, last in segments(row, 0):
            if role[first, row] != "sense":
                drawing.hline(3, centre_x[first] - 2.0, centre_x[last] + 2.0, y + 1.14)
        for net, first, last in segments(row, 1):
            drawing.hline(3, centre_x[first] - 2.0, centre_x[last] + 2.0, y - 1.13)
        for net, first, last in segments(row, 2):
            if role[first, row] != "sense":
                drawing.hline(2, centre_x[first] - 0.925, centre_x[last] + 0.925, y)

    # COLUMN STRAPS ON METAL4
    # Each net rises on Metal4 in a column of its own site and leaves the array at the top. The
    # collector, base and emitter columns stand 1.8 um apart to keep C2 and VB apart.
    middle = side // 2
    straps = []   # (net, x, rows, the row strap it lands on)
    outer_rows = [row for row in range(1, count - 1)]
    centre_rows = [row for row in range(1 + side, 1 + 2 * side)]
    for column in (1 + middle, 1 + 2 * side + middle):
        straps.append((nets_q2[0], centre_x[column] + 1.8, outer_rows, "c"))
        straps.append((nets_q2[1], centre_x[column], outer_rows, "b"))
        straps.append((nets_q2[2], centre_x[column] - 1.8, outer_rows, "e"))
    column = 1 + side + middle
    straps.append((nets_q1[0], centre_x[column] + 1.8, centre_rows, "c"))
    straps.append((nets_q1[2], centre_x[column] - 1.8, centre_rows, "e"))
    straps.append((nets_sense[0], centre_x[0] + 0.6, [sense_row], "c"))
    straps.append((nets_sense[2], centre_x[0] - 0.6, [sense_row], "e"))

    for net, x, rows, kind in straps:
        for row in rows:
            y = centre_y[row]
            if kind == "c":
                if role[0, row] == "sense" and x < centre_x[1]:
                    drawing.rect(METAL[3], centre_x[0] - 0.25, y + 1.04, x + 0.25, y + 1.24)
                drawing.via(3, x, y + 1.14)
            elif kind == "b":
                drawing.via(3, x, y - 1.13)
            else:
                drawing.via(2, x, y)
                drawing.rect(METAL[3], x - 0.25, y - 0.15, x + 0.25, y + 0.15)
                drawing.via(3, x, y)
        low = centre_y[min(rows)] - 1.4
        drawing.vline(4, x, low, top)
        top_channel.pin(net, x, top)

    # Array mesh to the VSS track
    x = centre_x[count // 2] + 3.35
    drawing.stack(x, top - 0.25, 1, 4)
    top_channel.pin("VSS", x, top - 0.25)
    return right - left, top - bottom


# RESISTOR ARRAYS
def resistor_chain(devices, model, start, stop, skip=()):
    """The resistors of one model in series from node start to node stop, in order."""
    units = [device for device in devices if device["model"] == model and device not in skip]

    def walk(node, chain):
        if node == stop:
            return chain
        for device in units:
            if device in chain or node not in device["nodes"][:2]:
                continue
            a, b = device["nodes"][:2]
            found = walk(b if a == node else a, chain + [device])
            if found:
                return found
        return None

    chain = walk(start, [])
    if not chain:
        raise SystemExit(f"error: no {model} chain runs from {start} to {stop}")
    return chain


def interleave(first, second):
    """Spread the first group evenly among the second, on one common centroid."""
    total = len(first) + len(second)
    slots = {int(round((k + 0.5) * total / len(first) - 0.5)) for k in range(len(first))}
    order, one, two = [], iter(first), iter(second)
    for position in range(total):
        order.append(next(one) if position in slots else next(two))
    return order


def oriented(chain):
    """(device, bottom net, top net) along a chain, starting on top, alternating."""
    result, node, on_top = [], None, True
    for device in chain:
        a, b = device["nodes"][:2]
        if node is None:
            node = a
        far = b if a == node else a
        result.append((device, far, node) if on_top else (device, node, far))
        node, on_top = far, not on_top
    return result


def draw_resistors(drawing, kit, strips, x0, top, pitch, channels):
    """Strips top-aligned at top; each head rises or falls on Metal4 into its channel."""
    top_channel, bottom_channel = channels
    x = x0
    extents = {}
    for model, width, length, bottom_net, top_net in strips:
        device = kit.pcell(model, w=microns(width * 1e-6), l=microns(length * 1e-6), b="0")
        heads = shapes(device, METAL[1])
        low = min(heads, key=lambda head: head[0][1])
        high = max(heads, key=lambda head: head[1][1])
        origin_y = top - high[1][1]
        drawing.place(device, x, origin_y)
        for layer in (PSD, SALBLOCK, EXTBLOCK, NSD):
            boxes = shapes(device, layer)
            if boxes:
                extents.setdefault(layer, []).append((
                    x + min(b[0][0] for b in boxes), origin_y + min(b[0][1] for b in boxes),
                    x + max(b[1][0] for b in boxes), origin_y + max(b[1][1] for b in boxes)))
        centre = x + (low[0][0] + low[1][0]) / 2
        y_low = origin_y + (low[0][1] + low[1][1]) / 2
        y_high = origin_y + (high[0][1] + high[1][1]) / 2
        drawing.stack(centre, y_low, 1, 4)
        drawing.stack(centre, y_high, 1, 4)
        bottom_channel.pin(bottom_net, centre, y_low)
        top_channel.pin(top_net, centre, y_high)
        x += pitch
    # Implant and block layers bridge each pair of neighbours where both run, so the narrow gaps
    # leave no notch; a short strip's lower head stays out of its long neighbour's SalBlock.
    for layer, boxes in extents.items():
        for box in boxes:
            drawing.rect(layer, *box)
        for left, right in zip(boxes, boxes[1:]):
            low, high = max(left[1], right[1]), min(left[3], right[3])
            if high > low:
                drawing.rect(layer, left[2] - 0.01, low, right[0] + 0.01, high)
    return x - pitch + width + 0.2, [box[1] for box in extents[EXTBLOCK]]


# MOS ROW
class Mos:
    """A kit MOS with its gate bar on top; its strips and gate become pins at their own x."""

    def __init__(self, kit, model, width, length, fingers, drain, gate, source):
        pcell = "pmosHV" if "pmos" in model else "nmosHV"
        self.pmos = pcell == "pmosHV"
        finger = round(width * 1e6 / fingers, 4)
        if finger < 0.3 or abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise SystemExit(f"error: a finger of {finger} um is under 0.3 um or off the 10 nm grid")
        self.device = kit.pcell(pcell, w=microns(width), l=microns(length), ng=str(fingers))
        self.finger = finger
        strips = sorted(box for box in shapes(self.device, METAL[1]) if abs(box[1][1] - box[0][1] - finger) < 0.01)
        self.gates = sorted(shapes(self.device, POLY))
        self.pins = []
        for index, ((x1, _), (x2, _)) in enumerate(strips):
            self.pins.append((source if index % 2 == 0 else drain, (x1 + x2) / 2, -0.45))
        self.pins.append((gate, (self.gates[0][0][0] + self.gates[0][1][0]) / 2, finger + 0.33))
        (self.x1, self.y1), (self.x2, self.y2) = self.device.bounding_box()

    def draw(self, drawing, x, y, channel):
        drawing.place(self.device, x, y)
        finger = self.finger
        gx1, gx2 = x + self.gates[0][0][0], x + self.gates[-1][1][0]
        drawing.rect(POLY, gx1, y + finger + 0.18, gx2, y + finger + 0.48)
        for (px1, _), (px2, _) in self.gates:
            drawing.box(CONT, x + (px1 + px2) / 2, y + finger + 0.33, 0.16, 0.16)
        drawing.rect(METAL[1], gx1, y + finger + 0.2, gx2, y + finger + 0.46)
        for net, px, py in self.pins:
            if py < 0:
                drawing.rect(METAL[1], x + px - 0.08, y + py, x + px + 0.08, y)
            drawing.stack(x + px, y + py, 1, 4)
            channel.pin(net, x + px, y + py)
        return {layer: [(x + a, y + b, x + c, y + d) for (a, b), (c, d) in shapes(self.device, layer)]
                for layer in (NWELL, TGO)}


class Tap:
    def __init__(self, kit, kind, net):
        self.device = kit.pcell(kind, w="1u", l="1u")
        self.pins = [(net, 0.5, 0.5)]
        self.pmos = False
        (self.x1, self.y1), (self.x2, self.y2) = self.device.bounding_box()

    def draw(self, drawing, x, y, channel):
        drawing.place(self.device, x, y)
        net, px, py = self.pins[0]
        drawing.stack(x + px, y + py, 1, 4)
        channel.pin(net, x + px, y + py)
        return {NWELL: [(x + a, y + b, x + c, y + d) for (a, b), (c, d) in shapes(self.device, NWELL)]}


def clear_x(item, x, channel):
    """The first x from here at which no pin of item comes near a drop already in the channel."""
    taken = [(net, px) for net, px, _ in channel.pins]
    while True:
        clash = [px for net, offset, _ in item.pins for other, px in taken
                 if abs(px - (x + offset)) < DROP_PITCH + 0.01]
        if not clash:
            return snap(x)
        x += 0.05


def draw_mos_row(drawing, groups, x, y, channel):
    for items, gap, well in groups:
        covers = {}
        for item in items:
            x = clear_x(item, x - item.x1, channel) + item.x1
            for layer, boxes in item.draw(drawing, x - item.x1, y, channel).items():
                covers.setdefault(layer, []).extend(boxes)
            x += item.x2 - item.x1 + gap
        # The well reaches 1.3 um past its taps, so the buried layer that the deck derives from it
        # swallows the taps' own nBuLay and leaves no sliver.
        for layer, boxes in covers.items():
            if not boxes or (layer == NWELL and not well):
                continue
            margin = 1.3 if layer == NWELL else 0.0
            drawing.rect(layer, min(b[0] for b in boxes) - margin, min(b[1] for b in boxes) - margin,
                         max(b[2] for b in boxes) + margin, max(b[3] for b in boxes) + margin)
        x += 4.0
    return x


def mos_groups(kit, devices):
    mos = [device for device in devices if device["model"].startswith("sg13_hv_")]

    def make(device, fingers=None, width=None):
        drain, gate, source = device["nodes"][:3]
        params = device["params"]
        return Mos(kit, device["model"], width or params["w"], params["l"],
                   fingers or int(params.get("ng", 1)), drain, gate, source)

    # Input pair as ABBA with a dummy at each end; each half is one parallel unit of the netlist's device.
    pair = [device for device in mos if device["model"] == "sg13_hv_pmos" and device["nodes"][3] == "TAIL"]
    if len(pair) != 2:
        raise SystemExit("error: the input pair is not two pMOS with TAIL bulk")
    a, b = pair
    half = a["params"]["w"] / 2
    fingers = next(count for count in range(2, 9) if abs(half * 1e8 / count - round(half * 1e8 / count)) < 1e-6)
    tail = a["nodes"][2]

    def dummy():
        return Mos(kit, "sg13_hv_pmos", half, a["params"]["l"], fingers, tail, tail, tail)

    # A tie at each end, in the centre and between A and B on each side keeps every P+ area within
    # LU.a's 20 um of a tie when a half needs three fingers, and the row symmetric about its centre.
    pair_row = [Tap(kit, "ntap1", tail), dummy(), make(a, fingers, half), Tap(kit, "ntap1", tail),
                make(b, fingers, half), Tap(kit, "ntap1", tail), make(b, fingers, half),
                Tap(kit, "ntap1", tail), make(a, fingers, half), dummy(), Tap(kit, "ntap1", tail)]

    cascodes = [device for device in mos if device["nodes"][1] == "VCAS"]
    cascode_row = [Tap(kit, "ptap1", "VSS")] + [make(device) for device in cascodes] + [Tap(kit, "ptap1", "VSS")]

    switches = sorted((device for device in mos if device["model"] == "sg13_hv_nmos"
                       and device not in cascodes), key=lambda device: device["name"])
    trim_row = [Tap(kit, "ptap1", "VSS")] + [make(device) for device in switches] + [Tap(kit, "ptap1", "VSS")]

    pull_ups = sorted((device for device in mos if device["model"] == "sg13_hv_pmos" and device not in pair),
                      key=lambda device: device["name"])
    bulk = pull_ups[0]["nodes"][3]
    pull_up_row = [Tap(kit, "ntap1", bulk)] + [make(device) for device in pull_ups] + [Tap(kit, "ntap1", bulk)]
    return [(pair_row, 1.0, True), (cascode_row, 1.0, False), (trim_row, 1.0, False), (pull_up_row, 1.0, True)]


# WHOLE CELL
def build(netlist, sizes, build_dir, heights):
    devices = read_netlist(netlist, sizes)
    library = gdstk.Library("vref_core", unit=1e-6, precision=1e-9)
    kit = Kit(library, build_dir)
    top = gdstk.Cell("vref_core")
    library.add(top)
    drawing = Drawing(top)

    # FLOOR PLAN
    # The npn array and the resistor arrays share a row under the lower channel, and a bottom channel
    # takes the resistors' lower heads. The MOS row sits on top with a channel of its own.
    row_top = 0.0
    top_channel = Channel("top channel", row_top + 1.0)
    bottom_channel = Channel("bottom channel", 0.0)

    # PTAT RESISTORS AND TRIM
    r1 = resistor_chain(devices, "rppd", "E2", "E")
    r2_and_trim = resistor_chain(devices, "rppd", "E", "VSS", skip=r1)
    split = next(index for index, device in enumerate(r2_and_trim) if index and device["nodes"][0] == "T0")
    r2, trim = r2_and_trim[:split], r2_and_trim[split:]
    long_length = r1[0]["params"]["l"]
    units_r1, units_r2 = oriented(r1), oriented(r2)
    r2_long = [unit for unit in units_r2 if abs(unit[0]["params"]["l"] - long_length) < 1e-12]
    r2_other = [unit for unit in units_r2 if unit not in r2_long]

    def strip(unit):
        device, bottom, top_net = unit
        return (device["model"], device["params"]["w"] * 1e6, device["params"]["l"] * 1e6, bottom, top_net)

    def dummy(model, width, length):
        return (model, width * 1e6, length * 1e6, "VSS", "VSS")

    rppd_width = r1[0]["params"]["w"]
    rppd = [dummy("rppd", rppd_width, long_length)]
    rppd += [strip(unit) for unit in interleave(units_r1, r2_long)]
    rppd += [dummy("rppd", rppd_width, long_length)]
    # Each trim section between switch taps starts on top, so most taps meet the MOS row without a riser.
    taps = {node for device in devices if device["model"].startswith("sg13_hv_") for node in device["nodes"]}
    sections, section = [], []
    for device in trim:
        section.append(device)
        if device["nodes"][1] in taps:
            sections.append(section)
            section = []
    rppd += [strip(unit) for unit in r2_other + [unit for part in sections for unit in oriented(part)]]
    rppd += [dummy("rppd", rppd_width, trim[-1]["params"]["l"])]

    # COLLECTOR RESISTORS, ABBA
    rc1_chain = resistor_chain(devices, "rhigh", "S", "C1")
    rc1 = oriented(rc1_chain)
    rc2 = oriented(resistor_chain(devices, "rhigh", "S", "C2", skip=rc1_chain))
    rc_order = []
    for index, (one, two) in enumerate(zip(rc1, rc2)):
        rc_order += [one, two] if index % 2 == 0 else [two, one]
    rc_width, rc_length = rc1[0][0]["params"]["w"], rc1[0][0]["params"]["l"]
    rc = [dummy("rhigh", rc_width, rc_length)] + [strip(unit) for unit in rc_order]
    rc += [dummy("rhigh", rc_width, rc_length)]

    # DIVIDER
    ra = oriented(resistor_chain(devices, "rhigh", "VREF", "VB"))
    rb = oriented(resistor_chain(devices, "rhigh", "VB", "VSS", skip=[unit[0] for unit in ra]))
    divider_width, divider_length = ra[0][0]["params"]["w"], ra[0][0]["params"]["l"]
    divider = [dummy("rhigh", divider_width, divider_length)]
    divider += [strip(unit) for unit in interleave(ra, rb)]
    divider += [dummy("rhigh", divider_width, divider_length)]

    # NPN ARRAY
    side = math.isqrt(len([d for d in devices if d["name"].upper().startswith("XQ1")]))
    count = 3 * side + 2
    array_height = 3.33 + (count - 1) * 7.11 + 3.58
    array_width, _ = draw_array(drawing, kit, devices, (0.0, row_top - 0.5 - array_height), top_channel)

    # RESISTOR ARRAYS
    # The collector resistors sit under the short trim strips, half a pitch aside, so that the
    # drops of both arrays pass each other on Metal4.
    channels = (top_channel, bottom_channel)
    rppd_pitch = rppd_width * 1e6 + 0.6
    x0 = array_width + 2.5
    rppd_right, bottoms = draw_resistors(drawing, kit, rppd, x0, row_top, rppd_pitch, channels)
    first_trim = len(rppd) - len(trim) - 1
    rc_top = min(bottoms[first_trim:]) - 1.5
    rc_right, _ = draw_resistors(drawing, kit, rc, x0 + (first_trim + 0.5) * rppd_pitch, rc_top,
                                 rc_width * 1e6 + 0.6, channels)
    right, _ = draw_resistors(drawing, kit, divider, max(rppd_right, rc_right) + 2.5, row_top,
                              divider_width * 1e6 + 0.6, channels)
    right += 2.0

    # MOS ROW
    # The MOS row has a channel of its own, so its drops never meet the dense resistor heads.
    lower_height, upper_height = heights
    upper_channel = Channel("upper channel", top_channel.y_bottom + lower_height + 0.5)
    row_y = upper_channel.y_bottom + upper_height + 1.5
    draw_mos_row(drawing, mos_groups(kit, devices), 0.5, row_y, upper_channel)

    # RISERS
    # A net with heads in both resistor channels climbs on Metal4 beside the last array.
    lowest = min(pin[2] for pin in bottom_channel.pins)
    both = sorted({pin[0] for pin in bottom_channel.pins} & {pin[0] for pin in top_channel.pins + upper_channel.pins})
    for index, net in enumerate(both):
        bottom_channel.pin(net, right + index * 1.0, top_channel.y_bottom)
    bottom_channel.assign()
    bottom_channel.y_bottom = snap(lowest - 1.0 - bottom_channel.height)
    for index, net in enumerate(both):
        top_channel.pin(net, right + index * 1.0, bottom_channel.y_bottom + bottom_channel.height)
    bottom_channel.draw(drawing)

    # CONNECTORS
    # Nets in both channels join on Metal4 at the first x that no drop of either channel uses.
    shared = sorted({pin[0] for pin in top_channel.pins} & {pin[0] for pin in upper_channel.pins})
    taken = sorted(pin[1] for pin in top_channel.pins + upper_channel.pins)
    x = 1.0
    for net in shared:
        while any(abs(x - other) < DROP_PITCH + 0.01 for other in taken):
            x += 0.05
        x = snap(x)
        top_channel.pin(net, x, upper_channel.y_bottom)
        upper_channel.pin(net, x, top_channel.y_bottom + lower_height)
        taken.append(x)
        x += DROP_PITCH + 0.01
    top_channel.assign()
    upper_channel.assign()
    top_channel.draw(drawing)
    upper_channel.draw(drawing)

    # PORTS
    for net in PORTS:
        channel = upper_channel if net in upper_channel.tracks else top_channel
        if net not in channel.tracks:
            raise SystemExit(f"error: port {net} reaches no track")
        low, _ = channel.spans[net]
        drawing.label(3, net, low, channel.track_y(net))
    return library, (top_channel.height, upper_channel.height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=os.path.join(ROOT, "circuit", "vref_core.spice"))
    parser.add_argument("--sizes", default=os.path.join(ROOT, "circuit", "amp_sizes.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout", "vref_core.gds"))
    args = parser.parse_args()

    build_dir = os.path.dirname(os.path.abspath(args.out))
    os.makedirs(build_dir, exist_ok=True)

    # The channels' heights are known once their tracks are, so the cell is drawn twice.
    _, heights = build(args.netlist, args.sizes, build_dir, (40.0, 40.0))
    library, check = build(args.netlist, args.sizes, build_dir, heights)
    if check != heights:
        raise SystemExit(f"error: the channels changed from {heights} to {check} um")
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
