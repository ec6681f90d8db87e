import hashlib
import os
import re
import subprocess
import tempfile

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


def read_params(sizes_path):
    params = {}
    for line in open(sizes_path):
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line)
        if match:
            params[match.group(1)] = parse_value(match.group(2), params)
    return params


def read_netlist(path, subckt, expected_ports, sizes_path=None):
    """The devices of one subcircuit, with every value read; its ports must be those that the layout draws."""
    params = read_params(sizes_path) if sizes_path else {}
    devices, ports = [], None
    inside = False
    for raw in open(path):
        line = raw.split(";")[0].strip()
        if line.lower().startswith(f".subckt {subckt.lower()} "):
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
            "params": {key: parse_value(value.strip("'"), params) if not value.startswith("'")
                       else evaluate(value.strip("'"), params) for key, value in values.items()},
        })
    if ports != list(expected_ports):
        raise SystemExit(f"error: {subckt} ports are {ports}, the layout draws {list(expected_ports)}")
    return devices


def evaluate(expression, params):
    """A quoted SPICE expression of parameters and numbers, such as 'l_mirror/4'."""
    text = re.sub(r"[A-Za-z_]\w*", lambda match: repr(params[match[0]]) if match[0] in params else match[0], expression)
    if not re.fullmatch(r"[-+*/(). 0-9eE]+", text):
        raise ValueError(f"cannot read expression {expression}")
    return float(eval(text))


def microns(value):
    return f"{round(value * 1e6, 4):g}u"


# KIT DEVICES
class Kit:
    def __init__(self, library, build):
        self.library = library
        self.build = build
        self.cells = {}
        self._npn = None

    @property
    def npn(self):
        """The kit's npn13G2 cell, added to the library only when a layout places it."""
        if self._npn is None:
            kit = gdstk.read_gds(KIT_GDS)
            self._npn = {cell.name: cell for cell in kit.cells}["npn13G2"]
            for cell in [self._npn] + self._npn.dependencies(True):
                self.library.add(cell)
        return self._npn

    def pcell(self, pcell, **params):
        key = pcell + "".join(f"_{name}{value}" for name, value in sorted(params.items()))
        name = pcell + "_" + hashlib.sha1(key.encode()).hexdigest()[:8]
        if name in self.cells:
            return self.cells[name]
        path = os.path.join(self.build, name + ".gds")
        if not os.path.exists(path):
            # The kit's PCell library writes each module's preprocessed copy to a fixed name in the
            # temporary folder and removes it after, so two builds at once (the planted faults' copies)
            # broke each other's; each call gets a folder of its own.
            with tempfile.TemporaryDirectory(prefix="pcell-") as private:
                env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH, TMPDIR=private)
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


def pack_tracks(spans):
    """First-fit tracks for nets by span (low, high), in order of their low ends: a net takes the
    lowest track whose last span ends a track pitch before it starts. Returns the track of each
    net and the number of tracks."""
    tracks, ends = {}, []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + TRACK_PITCH < low:
                ends[index] = high
                break
        else:
            index = len(ends)
            ends.append(high)
        tracks[net] = index
    return tracks, len(ends)


# CHANNELS
class Channel:
    """Horizontal Metal3 tracks, one net to a track segment, fed by Metal4 drops. Each quiet net
    gets a track of its own with an empty track on each side."""

    def __init__(self, name, y_bottom, quiet=()):
        self.name = name
        self.y_bottom = y_bottom
        self.quiet = tuple(quiet)
        self.pins = []        # (net, x, y_pin)
        self.tracks = {}

    def pin(self, net, x, y):
        self.pins.append((net, snap(x), snap(y)))

    def assign(self):
        spans = {}
        for net, x, _ in self.pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        packed, count = pack_tracks({net: span for net, span in spans.items() if net not in self.quiet})
        self.tracks.update(packed)
        quiet = sorted(net for net in spans if net in self.quiet)
        for number, net in enumerate(quiet):
            self.tracks[net] = count + 1 + 2 * number
        self.count = count + 2 * len(quiet)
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
