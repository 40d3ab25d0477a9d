#!/usr/bin/env python3
# ==============================================================================
# layout.py                   Drawn ladder and bit drivers
# ==============================================================================
import argparse
import pathlib

import gdstk

# ------------------------------------------------------------------------------
# Sizes (cells/husmo_ladder.spice, cells/husmo_drivers.spice)
# ------------------------------------------------------------------------------
UNIT_W        = 15.0
UNIT_L        = 3.0
INVERTER_L    = 0.13
DRIVER_L      = 0.5

# bit: PMOS pull-up width and fingers, pass width and length, pull-down width
# and length, buffer PMOS, NMOS
BITS = {
    7: (30.0, 5, 2.0, 0.5, 1.0, 0.5, 2.0, 1.0),
    6: (7.5,  1, 1.0, 0.5, 0.5, 0.5, 1.0, 0.5),
    5: (3.0,  1, 0.4, 0.5, 0.4, 1.0, 1.0, 0.5),
    4: (0.8,  1, 0.3, 1.5, 0.3, 3.0, 1.0, 0.5),
    3: (0.8,  1, 0.3, 1.5, 0.3, 3.0, 1.0, 0.5),
    2: (0.8,  1, 0.3, 1.5, 0.3, 3.0, 1.0, 0.5),
    1: (0.8,  1, 0.3, 1.5, 0.3, 3.0, 1.0, 0.5),
    0: (0.8,  1, 0.3, 1.5, 0.3, 3.0, 1.0, 0.5),
}

# ------------------------------------------------------------------------------
# Kit layers (libs.tech/klayout/tech/sg13g2.lyp) and rules
# ------------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0),   "poly": (5, 0),   "cont": (6, 0),   "psd": (14, 0),
    "nwell": (31, 0),  "m1": (8, 0),     "v1": (19, 0),    "m2": (10, 0),
    "v2": (29, 0),     "m3": (30, 0),    "v3": (49, 0),    "m4": (50, 0),
    "v4": (66, 0),     "m5": (67, 0),    "tv1": (125, 0),  "tm1": (126, 0),
    "tv2": (133, 0),   "tm2": (134, 0),
}
LABEL_TYPE = 25
GRID       = 0.005

CONT       = 0.16    # Cnt.a
CONT_PITCH = 0.36    # Cnt.b 0.18
VIA        = 0.19    # V1.a, V2.a
TOPVIA1    = 0.42    # TV1.a, TV1.b
TOPVIA2    = 0.9     # TV2.a
SD_EDGE    = 0.34    # Cnt.c 0.07 + Cnt.a + Cnt.f 0.11
SD_INNER   = 0.38    # Cnt.f + Cnt.a + Cnt.f
RISER      = 0.26    # M1 over a contact column or a via
WIDE_RISER = 0.98    # M1 from a unit's drain or source to its track
VIA_STEP   = 0.41    # V1.b, V2.b 0.22
SHEET      = {"m4": 0.103, "m5": 0.103, "tm1": 0.021, "tm2": 0.011}   # Ohm/sq, Magic's worst

# ladder array
PITCH      = 4.6     # unit to unit
COLUMNS    = 22
ROWS       = 8
SPINE      = 10.0    # width of the SUM and DUMP spines


# M2 tracks and M3 trunks: width, pitch, vias per landing
class Wiring:
    def __init__(self, track, pitch, vias):
        self.track, self.pitch, self.vias = track, pitch, vias
        self.offsets = [VIA_STEP * (k - (vias - 1) / 2) for k in range(vias)]
        self.overhang = max(self.offsets) + VIA / 2 + 0.105
        self.space = 0.3 if track > 0.39 else 0.25


BUS_PAD = 0.9     # M3 and M4 pads of the SUM and DUMP stacks
NARROW = Wiring(0.3, 0.6, 1)
WIDE   = Wiring(0.8, 1.2, 2)


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), layer=number, datatype=kind))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYERS[layer][0], texttype=LABEL_TYPE))

    def contacts_along(self, x, y0, y1):
        count = int((y1 - y0 - CONT) / CONT_PITCH + 1e-9) + 1
        start = (y0 + y1) / 2 - (count - 1) * CONT_PITCH / 2
        for k in range(count):
            self.square("cont", x, start + k * CONT_PITCH, CONT)

    def contacts_across(self, y, x0, x1):
        count = int((x1 - x0 - CONT) / CONT_PITCH + 1e-9) + 1
        start = (x0 + x1) / 2 - (count - 1) * CONT_PITCH / 2
        for k in range(count):
            self.square("cont", start + k * CONT_PITCH, y, CONT)

    def via_array(self, layer, size, space, x0, y0, x1, y1):
        pitch = size + space
        nx, ny = int((x1 - x0 - size) / pitch) + 1, int((y1 - y0 - size) / pitch) + 1
        sx, sy = (x0 + x1) / 2 - (nx - 1) * pitch / 2, (y0 + y1) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                self.square(layer, sx + i * pitch, sy + j * pitch, size)


# ------------------------------------------------------------------------------
# MOS device
# ------------------------------------------------------------------------------
def mos_width(l, fingers):
    return 2 * SD_EDGE + fingers * l + (fingers - 1) * SD_INNER


def draw_mos(drawing, x, y, w, l, fingers, pmos):
    """Gates run up into a poly bar whose contact sits left of the active area.
    Returns the gate pin and the source/drain columns, drain first."""
    width = mos_width(l, fingers)
    pitch = l + SD_INNER
    drawing.box("activ", x, y, x + width, y + w)
    columns = [x + 0.15] + [x + SD_EDGE + k * pitch - 0.19 for k in range(1, fingers + 1)]
    for column in columns:
        drawing.contacts_along(column, y + 0.07, y + w - 0.07)
    for k in range(fingers):
        left = x + SD_EDGE + k * pitch
        drawing.box("poly", left, y - 0.18, left + l, y + w + 0.61)
    drawing.box("poly", x - 0.57, y + w + 0.25, x + SD_EDGE + (fingers - 1) * pitch + l, y + w + 0.61)
    drawing.square("cont", x - 0.42, y + w + 0.43, CONT)
    drawing.box("m1", x - 0.55, y + w + 0.30, x - 0.29, y + w + 0.56)
    if pmos:
        drawing.box("psd", x - 0.3, y - 0.3, x + width + 0.3, y + w + 0.3)
    return (x - 0.42, y + w + 0.30), columns


# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------
class Device:
    def __init__(self, name, x, w, l, fingers, drain, gate, source, dummy=False):
        self.name, self.x, self.w, self.l, self.fingers = name, x, w, l, fingers
        self.drain, self.gate, self.source, self.dummy = drain, gate, source, dummy


class Row:
    def __init__(self, pmos, tie, devices, tie_pin=None):
        self.pmos, self.tie, self.devices, self.tie_pin = pmos, tie, devices, tie_pin
        self.height = max([device.w for device in devices] + [1.0])


def left_edge(intervals, gap):
    """Tracks by the left-edge rule: {net: track index}."""
    ends, tracks = [], {}
    for net, (low, high) in sorted(intervals.items(), key=lambda item: item[1]):
        for k, end in enumerate(ends):
            if low - end >= gap:
                ends[k], tracks[net] = high, k
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks


def build(drawing, rows, x_left, x_right, buses=(), ring=None, top_tie=False, wiring=NARROW, gate_nets=()):
    """Draw rows of devices with their channels; returns what the caller needs for buses and labels."""
    # Gate nets carry no current, so they keep narrow lines: their capacitance sets the drive edges.
    line = lambda net: NARROW if net in gate_nets else wiring

    # pins: (net, x, device y offset or None) per row; None means a via onto ring metal
    pins = []
    for row in rows:
        found = []
        for device in row.devices:
            if device.dummy:
                continue
            found.append((device.gate, device.x - 0.42, ("gate", device)))
            columns = [device.x + 0.15] + [device.x + SD_EDGE + k * (device.l + SD_INNER) - 0.19
                                           for k in range(1, device.fingers + 1)]
            for k, column in enumerate(columns):
                net = device.drain if k % 2 == 0 else device.source
                if wiring.vias > 1 and device.fingers == 1:
                    # the riser widens into the unit, away from the gate riser and the next unit
                    inward = 1 if k == 0 else -1
                    found.append((net, column + inward * (WIDE_RISER - RISER) / 2, ("wide", device, column)))
                else:
                    found.append((net, column, ("strip", device, column)))
        if row.tie_pin is not None:
            found.append((row.tie, row.tie_pin, ("tie", None)))
        pins.append(found)

    # trunks for nets in more than one channel
    channels = {}
    for r, found in enumerate(pins):
        for net, x, _ in found:
            if net not in buses:
                channels.setdefault(net, set()).add(r)
    if ring is not None:
        for r, found in enumerate(pins):
            if any(net == ring[0] for net, _, _ in found):
                found.append((ring[0], ring[1], ("ring", None)))
    keepout = [x for found in pins for net, x, _ in found if net in buses]
    step = wiring.track + wiring.space
    candidates = [x_left + step * k for k in range(int((x_right - x_left) / step) + 1)]
    clear = BUS_PAD / 2 + 0.24 + wiring.track / 2
    candidates = [x for x in candidates if all(abs(x - k) >= clear for k in keepout)]
    taken = {x: [] for x in candidates}
    trunks = {}
    multi = [net for net, used in channels.items() if len(used) > 1 and not (ring and net == ring[0])]
    for net in sorted(multi, key=lambda n: -(max(channels[n]) - min(channels[n]))):
        low, high = min(channels[net]), max(channels[net])
        xs = [x for found in pins for n, x, _ in found if n == net]
        ideal = sum(xs) / len(xs)
        for x in sorted(candidates, key=lambda c: abs(c - ideal)):
            if all(high < a or low > b for a, b in taken[x]):
                taken[x].append((low, high))
                trunks[net] = x
                break
        else:
            raise SystemExit(f"layout: no trunk left for {net}")

    # tracks per channel
    tracks, spans = [], []
    for r, found in enumerate(pins):
        intervals = {}
        for net, x, _ in found:
            if net in buses:
                continue
            low, high = intervals.get(net, (x, x))
            intervals[net] = (min(low, x), max(high, x))
        for net, x in trunks.items():
            if r in channels[net]:
                low, high = intervals[net]
                intervals[net] = (min(low, x), max(high, x))
        for net, (low, high) in intervals.items():
            if high - low < 0.3:
                intervals[net] = ((low + high) / 2 - 0.15, (low + high) / 2 + 0.15)
        tracks.append(left_edge(intervals, 2 * wiring.overhang + wiring.space + 0.1))
        spans.append(intervals)

    # vertical plan
    plan, base = [], 0.0
    for r, row in enumerate(rows):
        y0 = base + 1.0
        top = y0 + row.height + 0.61
        has_sum = any(net == buses[0] for net, _, _ in pins[r]) if buses else False
        has_dump = any(net == buses[1] for net, _, _ in pins[r]) if buses else False
        channel = top + 0.4
        first = channel + (1.05 if has_sum else 0.15) + wiring.track / 2
        count = max(tracks[r].values(), default=-1) + 1
        last = first + wiring.pitch * (count - 1) + wiring.track / 2
        dump_band = last + 0.6 if has_dump else None
        ceiling = dump_band + 0.6 if has_dump else last if count else channel
        plan.append({"base": base, "y0": y0, "channel": channel, "first": first, "sum": channel if has_sum else None,
                     "dump": dump_band, "ceiling": ceiling})
        base = ceiling + 0.5
    plan.append({"base": base})

    # ties and devices
    for r, row in enumerate(rows + [rows[-1]] * top_tie):
        b = plan[r]["base"]
        drawing.box("activ", x_left, b, x_right, b + 0.5)
        drawing.contacts_across(b + 0.25, x_left + 0.07, x_right - 0.07)
        drawing.box("m1", x_left, b + 0.1, x_right, b + 0.4)
        if row.pmos:
            drawing.box("nwell", x_left - 0.31, b - 0.31, x_right + 0.31, plan[r]["y0"] + row.height + 0.31)
        else:
            drawing.box("psd", x_left - 0.1, b - 0.1, x_right + 0.1, b + 0.6)
    for r, row in enumerate(rows):
        y0 = plan[r]["y0"]
        for device in row.devices:
            (gx, gy), columns = draw_mos(drawing, device.x, y0, device.w, device.l, device.fingers, row.pmos)
            if device.dummy:
                for column in columns:
                    drawing.box("m1", column - RISER / 2, plan[r]["base"] + 0.1, column + RISER / 2, y0 + device.w)
                drawing.box("m1", gx - 0.13, gy, columns[0] + RISER / 2, gy + 0.26)
                drawing.box("m1", columns[0] - RISER / 2, y0 + device.w - 0.1, columns[0] + RISER / 2, gy + 0.26)

    # risers, tracks and trunks
    track_y = {}
    for r, found in enumerate(pins):
        p = plan[r]
        for net, k in tracks[r].items():
            y = p["first"] + wiring.pitch * k
            track_y[(r, net)] = y
            low, high = spans[r][net]
            width, overhang = line(net).track, line(net).overhang
            drawing.box("m2", low - overhang, y - width / 2, high + overhang, y + width / 2)
        for net, x, (kind, device, *column) in found:
            offsets = [(0.0, offset) for offset in line(net).offsets]
            if kind == "wide":
                offsets = [(dx, dy) for dx in wiring.offsets for dy in wiring.offsets]
            if net in buses:
                y = p["sum"] + 0.3 if net == buses[0] else p["dump"] + 0.3
                offsets = [(dx, 0.0) for dx, _ in offsets] if kind == "wide" else [(0.0, 0.0)]
                offsets = sorted(set(offsets))
            else:
                y = track_y[(r, net)]
            top = y + max(dy for _, dy in offsets) + VIA / 2 + 0.05
            if kind == "gate":
                drawing.box("m1", x - RISER / 2, p["y0"] + device.w + 0.30, x + RISER / 2, top)
            elif kind == "strip":
                drawing.box("m1", x - RISER / 2, p["y0"] + 0.02, x + RISER / 2, top)
            elif kind == "wide":
                drawing.box("m1", column[0] - RISER / 2, p["y0"] + 0.02, column[0] + RISER / 2, p["y0"] + device.w)
                drawing.box("m1", x - WIDE_RISER / 2, p["y0"] + device.w - 0.2, x + WIDE_RISER / 2, top)
            elif kind == "tie":
                drawing.box("m1", x - RISER / 2, p["base"] + 0.1, x + RISER / 2, top)
            for dx, dy in offsets:
                drawing.square("v1", x + dx, y + dy, VIA)
    for net, x in trunks.items():
        ys = [track_y[(r, net)] for r in sorted(channels[net])]
        width = line(net).track
        drawing.box("m3", x - width / 2, min(ys) - VIA / 2 - 0.05, x + width / 2, max(ys) + VIA / 2 + 0.05)
        for y in ys:
            for offset in line(net).offsets:
                drawing.square("v2", x + offset, y, VIA)
    return {"pins": pins, "plan": plan, "tracks": track_y, "trunks": trunks, "spans": spans}


def label_nets(drawing, routed, ports):
    """A label on a trunk where the net has one, else on its first track."""
    for net in ports:
        if net in routed["trunks"]:
            x = routed["trunks"][net]
            y = min(y for (r, n), y in routed["tracks"].items() if n == net)
            drawing.label("m3", net, x, y)
            continue
        for (r, n), y in sorted(routed["tracks"].items(), key=lambda item: item[0][0]):
            if n == net:
                low, high = routed["spans"][r][net]
                drawing.label("m2", net, (low + high) / 2, y)
                break
        else:
            raise SystemExit(f"layout: port {net} has no metal")


# ------------------------------------------------------------------------------
# Ladder netlist (cells/husmo_ladder.spice, flattened to units)
# ------------------------------------------------------------------------------
def ladder_units():
    units = []

    def unit(path, drain, gate, source):
        units.append((path, drain, gate, source))

    def quad(path, drain, gate, source):
        middle = path + ".mid"
        unit(path + ".xa1", drain, gate, middle)
        unit(path + ".xa2", drain, gate, middle)
        unit(path + ".xb1", middle, gate, source)
        unit(path + ".xb2", middle, gate, source)

    def tail(p, node, gs, gd, ts, td):
        quad(p + ".xl3", p + ".m3", "VG", node)
        quad(p + ".xs3s", "SUM", gs[0], p + ".m3")
        quad(p + ".xs3d", "DUMP", gd[0], p + ".m3")
        quad(p + ".xr3", p + ".n4", "VG", node)
        for k, stage in enumerate(range(4, 9), start=1):
            middle, node_in = f"{p}.m{stage}", f"{p}.n{stage}"
            unit(f"{p}.xl{stage}", middle, "VG", node_in)
            unit(f"{p}.xs{stage}s", "SUM", gs[k], middle)
            unit(f"{p}.xs{stage}d", "DUMP", gd[k], middle)
            if stage < 8:
                unit(f"{p}.xr{stage}", f"{p}.n{stage + 1}", "VG", node_in)
        unit(p + ".xlt", p + ".mt", "VG", p + ".n8")
        unit(p + ".xsts", "SUM", ts, p + ".mt")
        unit(p + ".xstd", "DUMP", td, p + ".mt")

    def upper(p, node, ds, dd, gs, gd, ts, td):
        quad(p + ".xdr2", p + ".d3", "VG", node)
        tail(p + ".xdt", p + ".d3", [ds] * 6, [dd] * 6, ds, dd)
        quad(p + ".xr2", p + ".n3", "VG", node)
        tail(p + ".xt", p + ".n3", gs, gd, ts, td)

    quad("xdr1", "d2", "VG", "IREF")
    upper("xdu", "d2", "GS7", "GD7", ["GS7"] * 6, ["GD7"] * 6, "GS7", "GD7")
    quad("xr1", "n2", "VG", "IREF")
    upper("xup", "n2", "GS6", "GD6", [f"GS{b}" for b in range(5, -1, -1)], [f"GD{b}" for b in range(5, -1, -1)],
          "VSS", "VG")
    return units


LADDER_PORTS = ["IREF", "SUM", "DUMP", "VG"] + [f"GS{b}" for b in range(7, -1, -1)] + \
               [f"GD{b}" for b in range(7, -1, -1)] + ["VSS"]
TAIL_ORDER = [name.format(stage) for stage in range(4, 8) for name in ("xl{}", "xs{}s", "xs{}d", "xr{}")] + \
             ["xl8", "xs8s", "xs8d", "xlt", "xsts", "xstd"]
COMPOSITES = ["xr1", "xdr1", "xup.xr2", "xup.xdr2", "xdu.xr2", "xdu.xdr2"]
TAILS = {"xup.xt": (0, False), "xup.xdt": (1, False), "xdu.xdt": (6, True), "xdu.xt": (7, True)}


def ladder_slots():
    """(row, column) of every unit. Stages 1 to 3 are point-symmetric about the array's centre, the tails mirror
    each other row by row."""
    slots = {}
    middle = COLUMNS // 2
    for k, group in enumerate(COMPOSITES):
        left, right = middle - 1 - k, middle + k
        slots.update({f"{group}.xa1": (3, left), f"{group}.xb2": (3, right),
                      f"{group}.xb1": (4, left), f"{group}.xa2": (4, right)})
    pairs = [((2, 2 * i), (2, 2 * i + 1)) for i in range(COLUMNS // 2)]
    side = middle - 6
    pairs += [((3, 0), (3, 1)), ((3, 2), (3, 3)), ((3, side - 1), (3, COLUMNS - side)),
              ((3, COLUMNS - 4), (3, COLUMNS - 3)), ((3, COLUMNS - 2), (3, COLUMNS - 1))]
    pairs.sort(key=lambda pair: abs((pair[0][1] + pair[1][1]) / 2 - (COLUMNS - 1) / 2) + 6 * abs(pair[0][0] - 3.5))
    quads = [f"{t}.{q}" for q in ("xr3", "xl3", "xs3s", "xs3d") for t in ("xup.xt", "xdu.xt", "xup.xdt", "xdu.xdt")]
    for name, (first, second) in zip(quads, pairs):
        reflect = lambda slot: (ROWS - 1 - slot[0], COLUMNS - 1 - slot[1])
        slots.update({f"{name}.xa1": first, f"{name}.xb1": second,
                      f"{name}.xa2": reflect(first), f"{name}.xb2": reflect(second)})
    for tail, (row, reverse) in TAILS.items():
        for k, name in enumerate(TAIL_ORDER):
            slots[f"{tail}.{name}"] = (row, COLUMNS - 1 - k if reverse else k)
    return slots


def draw_ladder(name="husmo_ladder"):
    drawing = Drawing(name)
    units, slots = ladder_units(), ladder_slots()
    assert len(units) == len(slots) == ROWS * COLUMNS, (len(units), len(slots))
    assert len(set(slots.values())) == len(slots)

    # unit grid with a ring of edge dummies
    x_origin = 2.0
    column_x = lambda c: x_origin + (c + 1) * PITCH
    grid = [[None] * COLUMNS for _ in range(ROWS)]
    for path, drain, gate, source in units:
        r, c = slots[path]
        grid[r][c] = Device(path, column_x(c), UNIT_W, UNIT_L, 1, drain, gate, source)
    dummy = lambda c: Device("dummy", column_x(c), UNIT_W, UNIT_L, 1, "VSS", "VSS", "VSS", dummy=True)
    rows = [Row(False, "VSS", [dummy(c) for c in range(-1, COLUMNS + 1)])]
    rows += [Row(False, "VSS", [dummy(-1)] + grid[r] + [dummy(COLUMNS)]) for r in range(ROWS)]
    rows += [Row(False, "VSS", [dummy(c) for c in range(-1, COLUMNS + 1)])]

    x_left, x_right = x_origin - 1.2, column_x(COLUMNS) + mos_width(UNIT_L, 1) + 0.9
    routed = build(drawing, rows, x_left + 1.0, x_right - 1.0, buses=("SUM", "DUMP"), ring=("VSS", x_left - 0.1),
                   top_tie=True, wiring=WIDE, gate_nets={"VG", "VSS"} | {f"G{side}{b}" for side in "SD" for b in range(8)})

    # ring of substrate ties on both sides
    plan = routed["plan"]
    top = plan[-1]["base"] + 0.5
    for x0 in (x_left - 0.5, x_right):
        drawing.box("activ", x0, 0, x0 + 0.8, top)
        drawing.box("psd", x0 - 0.1, -0.1, x0 + 0.9, top + 0.1)
        drawing.contacts_along(x0 + 0.4, 0.07, top - 0.07)
        drawing.box("m1", x0 + 0.25, 0, x0 + 0.55, top)
    drawing.box("activ", x_left - 0.5, 0, x_right + 0.8, 0.5)
    drawing.box("activ", x_left - 0.5, plan[-1]["base"], x_right + 0.8, top)
    for r in range(len(plan)):
        drawing.box("m1", x_left - 0.25, plan[r]["base"] + 0.1, x_right + 0.55, plan[r]["base"] + 0.4)
        drawing.box("activ", x_left - 0.5, plan[r]["base"], x_right + 0.8, plan[r]["base"] + 0.5)
        drawing.box("psd", x_left - 0.6, plan[r]["base"] - 0.1, x_right + 0.9, plan[r]["base"] + 0.6)

    # SUM and DUMP: per-row bands and straps, spines at the centroid
    centre = (column_x(0) + column_x(COLUMNS - 1) + mos_width(UNIT_L, 1)) / 2
    sum_spine = (centre - 1.0 - SPINE, centre - 1.0)
    dump_spine = (centre + 1.0, centre + 1.0 + SPINE)
    sum_rows, dump_rows, worst = [], [], {"SUM": 0.0, "DUMP": 0.0}
    for r, found in enumerate(routed["pins"]):
        p = plan[r]
        for bus in ("SUM", "DUMP"):
            xs = [x for net, x, _ in found if net == bus]
            if not xs:
                continue
            spine = sum_spine if bus == "SUM" else dump_spine
            low, high = min(xs + [spine[0]]) - 0.4, max(xs + [spine[1]]) + 0.4
            band = p["sum"] if bus == "SUM" else p["dump"]
            drawing.box("m2", low, band, high, band + 0.6)
            # via pairs up to the strap, since every switch leg carries its stack in series
            for x in xs:
                for dx in WIDE.offsets:
                    drawing.square("v2", x + dx, band + 0.3, VIA)
                    drawing.square("v3", x + dx, band + 0.3, VIA)
                drawing.box("m3", x - BUS_PAD / 2, band + 0.05, x + BUS_PAD / 2, band + 0.55)
                if bus == "DUMP":
                    drawing.box("m4", x - BUS_PAD / 2, band + 0.05, x + BUS_PAD / 2, band + 0.55)
                    for dx in WIDE.offsets:
                        drawing.square("v4", x + dx, band + 0.3, VIA)
            if bus == "SUM":
                strap = (p["y0"] - 0.5, band + 0.6)
                drawing.box("m4", low, strap[0], high, strap[1])
                pad = (strap[0] + 0.2, strap[0] + 4.8)
                drawing.via_array("v4", VIA, 0.41, spine[0] + 0.5, pad[0] + 0.1, spine[1] - 0.5, pad[1] - 0.1)
                drawing.box("m5", spine[0] + 0.3, pad[0], spine[1] - 0.3, pad[1])
                drawing.via_array("tv1", TOPVIA1, 0.5, spine[0] + 0.5, pad[0] + 0.2, spine[1] - 0.5, pad[1] - 0.2)
                sum_rows.append((pad[0] + pad[1]) / 2)
            else:
                strap = (max(band - 8.0, p["y0"] + 7.0), band + 0.6)
                drawing.box("m5", low, strap[0], high, strap[1])
                pad = (strap[0] + 0.3, strap[1] - 0.3)
                drawing.via_array("tv1", TOPVIA1, 0.5, spine[0] + 0.5, pad[0] + 0.2, spine[1] - 0.5, pad[1] - 0.2)
                drawing.box("tm1", spine[0], pad[0] - 0.3, spine[1], pad[1] + 0.3)
                drawing.via_array("tv2", TOPVIA2, 1.1, spine[0] + 0.6, pad[0] + 0.3, spine[1] - 0.6, pad[1] - 0.3)
                dump_rows.append((pad[0] + pad[1]) / 2)
            reach = max(abs(x - (spine[0] + spine[1]) / 2) for x in xs) - SPINE / 2
            sheet = SHEET["m4"] if bus == "SUM" else SHEET["m5"]
            worst[bus] = max(worst[bus], sheet * max(reach, 0) / (strap[1] - strap[0]))
    middle = (plan[0]["base"] + plan[-1]["base"]) / 2
    drawing.box("tm1", *sum_spine[:1], min(sum_rows) - 3.0, sum_spine[1], max(sum_rows) + 3.0)
    drawing.box("tm2", dump_spine[0], min(dump_rows) - 4.0, dump_spine[1], max(dump_rows) + 4.0)
    worst["SUM"] += SHEET["tm1"] * max(abs(y - middle) for y in sum_rows) / SPINE
    worst["DUMP"] += SHEET["tm2"] * max(abs(y - middle) for y in dump_rows) / SPINE
    drawing.label("tm1", "SUM", (sum_spine[0] + sum_spine[1]) / 2, middle)
    drawing.label("tm2", "DUMP", (dump_spine[0] + dump_spine[1]) / 2, middle)
    drawing.label("m1", "VSS", x_left - 0.1, 0.25)
    label_nets(drawing, routed, [port for port in LADDER_PORTS if port not in ("SUM", "DUMP", "VSS")])
    return drawing, worst


# ------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------
def draw_drivers(name="husmo_drivers"):
    drawing = Drawing(name)
    rows = [[], [], []]
    x = 2.0
    for bit in range(7, -1, -1):
        wup, nup, wps, lps, wdn, ldn, wbp, wbn = BITS[bit]
        net = lambda node: f"b{bit}.{node}"
        B, GS, GD = f"B{bit}", f"GS{bit}", f"GD{bit}"
        parts = [
            [("xi1n", wbn, INVERTER_L, 1, net("bn"), B, "VSS"),
             ("xi2n", wbn, INVERTER_L, 1, net("bb"), net("bn"), "VSS"),
             ("xgsa", wps, lps, 1, GS, net("bb"), "VG"),
             ("xgsn", wdn, ldn, 1, GS, net("bn"), "VSS"),
             ("xgdn", wdn, ldn, 1, GD, net("bb"), "VSS"),
             ("xgda", wps, lps, 1, GD, net("bn"), "VG")],
            [("xi1p", wbp, INVERTER_L, 1, net("bn"), B, "VDD"),
             ("xi2p", wbp, INVERTER_L, 1, net("bb"), net("bn"), "VDD")],
            [("xgsp", wup / nup, DRIVER_L, nup, GS, net("bn"), "VG"),
             ("xgdp", wup / nup, DRIVER_L, nup, GD, net("bb"), "VG")],
        ]
        widths = []
        for r, devices in enumerate(parts):
            cursor = x
            for device, w, l, fingers, drain, gate, source in devices:
                rows[r].append(Device(f"x{bit}.{device}", cursor, w, l, fingers, drain, gate, source))
                cursor += mos_width(l, fingers) + 1.2
            widths.append(cursor - x)
        x += max(widths) + 0.6
    x_left, x_right = 0.4, x + 0.4
    tie_pin = 0.85
    routed = build(drawing, [Row(False, "VSS", rows[0], tie_pin), Row(True, "VDD", rows[1], tie_pin),
                             Row(True, "VG", rows[2], tie_pin)], x_left, x_right)
    ports = [f"B{b}" for b in range(7, -1, -1)] + [f"GS{b}" for b in range(7, -1, -1)] + \
            [f"GD{b}" for b in range(7, -1, -1)] + ["VG", "VDD", "VSS"]
    label_nets(drawing, routed, ports)
    return drawing


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def write(drawing, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    path = folder / f"{drawing.cell.name}.gds"
    library.write_gds(path)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"{path}: {x1 - x0:.1f} um x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def main():
    parser = argparse.ArgumentParser(description="Draw husmo_ladder and husmo_drivers")
    parser.add_argument("folder", nargs="?", default="build/gds")
    folder = pathlib.Path(parser.parse_args().folder)
    folder.mkdir(parents=True, exist_ok=True)
    ladder, worst = draw_ladder()
    write(ladder, folder)
    for bus, ohm in worst.items():
        print(f"{bus} bus, tap to farthest leg: {ohm:.2f} Ohm (sheet estimate)")
        if ohm > 1.0:
            raise SystemExit(f"layout: {bus} bus above 1 Ohm")
    write(draw_drivers(), folder)


if __name__ == "__main__":
    main()
