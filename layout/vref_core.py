import argparse
import math
import os

import gdstk

from parts import (CONT, DROP_PITCH, METAL, ROOT, Channel, Drawing, Kit, Mos, Tap, draw_mos_row, draw_resistors,
                   interleave, oriented, read_netlist, resistor_chain, snap)

QUIET = ("C1", "C2", "VB")
PORTS = ["VDD", "VSS", "VREF", "VCAS", "TAIL", "OUTA", "OUTB", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "SENSE"]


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
    devices = read_netlist(netlist, "vref_core", PORTS, sizes)
    library = gdstk.Library("vref_core", unit=1e-6, precision=1e-9)
    kit = Kit(library, build_dir)
    top = gdstk.Cell("vref_core")
    library.add(top)
    drawing = Drawing(top)

    # FLOOR PLAN
    # The npn array and the resistor arrays share a row under the lower channel, and a bottom channel
    # takes the resistors' lower heads. The MOS row sits on top with a channel of its own.
    row_top = 0.0
    top_channel = Channel("top channel", row_top + 1.0, QUIET)
    bottom_channel = Channel("bottom channel", 0.0, QUIET)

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
    upper_channel = Channel("upper channel", top_channel.y_bottom + lower_height + 0.5, QUIET)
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
