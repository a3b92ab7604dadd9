# First integrator layout

import os
import re
from dataclasses import dataclass

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "met3pin": (70, 16), "met3label": (70, 5),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}

GRID = 0.005
TRACK_PITCH = 0.56
TRACK_WIDTH = 0.3
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.5
CHANNEL_MARGIN = 0.8
RING_WIDTH = 0.41
RING_GAP = 1.0
ROW_GAP = 2.0
UNIT_GAP = 0.6
LEAF_GAP = 10.0

RS_SEGMENT = 99.53
RS_SEGMENTS = 10
CAP_ROWS = 10
CAP_PAIRS = 11
TRIM_UNITS = (3, 6, 12, 24)
DUMMY_PLACES = ((0, 0), (0, 10), (9, 0), (9, 10))
CAP_TRACK_PITCH = 1.4


def snap(value):
    return round(value / GRID) * GRID


def zero_resistor_length(path):
    with open(path) as handle:
        match = re.search(r"^XRzp .* l=([0-9.]+)", handle.read(), re.MULTILINE)
    if match is None:
        raise SystemExit(f"layout: no zero resistor in {path}")
    return float(match.group(1))


def spice_parameters(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\.param (\w+) = ([0-9.]+)", line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size, height=None):
        height = size if height is None else height
        self.box(layer, x - size / 2, y - height / 2, x + size / 2, y + height / 2)

    def label(self, text, x, y):
        self.square("met3pin", x, y, TRUNK_WIDTH, 1.0)
        self.cell.shapes(self.index["met3pin"]).insert(db.DText(text, x, y))
        self.cell.shapes(self.index["met3label"]).insert(db.DText(text, x, y))

    # Via stacks
    def via1(self, x, y):
        self.square("via", x, y, 0.15)
        self.square("met1", x, y, 0.26, 0.35)
        self.square("met2", x, y, 0.26, 0.35)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.37)
        self.square("met3", x, y, 0.5)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, 0.5)
        self.square("met4", x, y, 0.5)

    def contact_column(self, layer, x1, y1, y2, pitch):
        count = max(1, int((y2 - y1 - 0.17) / pitch + 1e-6) + 1)
        start = snap((y1 + y2) / 2 - ((count - 1) * pitch + 0.17) / 2)
        for index in range(count):
            y = start + index * pitch
            self.box(layer, x1, y, x1 + 0.17, y + 0.17)
        return start, start + (count - 1) * pitch + 0.17

    def licon_column(self, x1, y1, y2, pitch=0.34):
        return self.contact_column("licon", x1, y1, y2, pitch)

    def mcon_column(self, x1, y1, y2, pitch=0.36):
        return self.contact_column("mcon", x1, y1, y2, pitch)


@dataclass
class Terminal:
    net: str
    x: float
    y: float
    up: bool


@dataclass
class Item:
    width: float
    height: float
    draw: object
    nets: list
    kind: str = ""
    vt: str = ""


# Devices
def mos(kind, vt, w, l, drain, gate, source):
    sd = 0.30

    def draw(canvas, x0):
        channel_right = x0 + sd + l
        canvas.box("diff", x0, 0, x0 + 2 * sd + l, w)
        canvas.box("poly", x0 + sd, -0.13, channel_right, w + 0.25)
        terminals = []
        for net, left in ((source, x0 + sd - 0.225), (drain, channel_right + 0.055)):
            bottom, top = canvas.licon_column(left, 0.06, w - 0.06)
            canvas.box("li", left, bottom - 0.08, left + 0.17, top + 0.08)
            mcon_bottom, mcon_top = canvas.mcon_column(left, bottom - 0.08, top + 0.08)
            canvas.box("met1", left - 0.03, mcon_bottom - 0.06, left + 0.2, mcon_top + 0.06)
            terminals.append(Terminal(net, left + 0.085, mcon_bottom - 0.06, False))

        # Contact the gate above the channel
        center = x0 + sd + l / 2
        pad = max(0.33, l)
        canvas.box("poly", center - pad / 2, w + 0.25, center + pad / 2, w + 0.58)
        canvas.square("licon", center, w + 0.415, 0.17)
        canvas.box("npc", center - 0.185, w + 0.23, center + 0.185, w + 0.60)
        canvas.box("li", center - 0.165, w + 0.33, center + 0.165, w + 0.50)
        canvas.square("mcon", center, w + 0.415, 0.17)
        canvas.box("met1", center - 0.165, w + 0.27, center + 0.165, w + 0.56)
        terminals.append(Terminal(gate, center, w + 0.56, True))
        return terminals

    return Item(2 * sd + l, w, draw, [(drain, False), (source, False), (gate, True)], kind, vt)


def resistor(length, bottom_net, top_net):
    head = 2.16

    def draw(canvas, x0):
        total = 2 * head + length
        canvas.box("poly", x0, 0, x0 + 0.35, total)
        canvas.box("polyres", x0, head, x0 + 0.35, head + length)
        terminals = []
        for net, y0, up in ((bottom_net, 0.08, False), (top_net, total - 2.08, True)):
            canvas.box("licon", x0 + 0.08, y0, x0 + 0.27, y0 + 2.0)
            canvas.box("li", x0, y0, x0 + 0.35, y0 + 2.0)
            mcon_bottom, mcon_top = canvas.mcon_column(x0 + 0.09, y0, y0 + 2.0)
            canvas.box("met1", x0, mcon_bottom - 0.06, x0 + 0.35, mcon_top + 0.06)
            end = mcon_top + 0.06 if up else mcon_bottom - 0.06
            terminals.append(Terminal(net, x0 + 0.175, end, up))
        return terminals

    return Item(0.35, 2 * head + length, draw, [(bottom_net, False), (top_net, True)], "res")


def mimcap(side, top_net, bottom_net):
    plate = side + 0.28

    def draw(canvas, x0):
        canvas.box("met3", x0, 0, x0 + plate, plate)
        canvas.box("capm", x0 + 0.14, 0.14, x0 + 0.14 + side, 0.14 + side)
        canvas.box("met4", x0 + 0.14, 0.14, x0 + 0.14 + side, 0.14 + side)

        # Fill the top plate with contacts
        pitch = 1.0 if side < 10 else 2.0
        count = int((side - 0.48) / pitch) + 1
        start = snap(x0 + 0.14 + side / 2 - (count - 1) * pitch / 2)
        start_y = snap(0.14 + side / 2 - (count - 1) * pitch / 2)
        for i in range(count):
            for j in range(count):
                canvas.square("via3", start + i * pitch, start_y + j * pitch, 0.2)

        # Take the bottom plate down through a tab
        center = snap(x0 + plate / 2)
        canvas.box("met3", center - 0.25, -1.0, center + 0.25, 0)
        canvas.via2(center, -0.75)
        canvas.via1(center, -0.75)

        # Take the top plate up clear of the bottom plate
        canvas.box("met4", center - 0.25, plate - 0.5, center + 0.25, plate + 1.9)
        canvas.via3(center, plate + 1.65)
        canvas.via2(center, plate + 1.65)
        canvas.via1(center, plate + 1.65)
        return [Terminal(bottom_net, center, -0.75, False), Terminal(top_net, center, plate + 1.65, True)]

    return Item(plate, plate, draw, [(bottom_net, False), (top_net, True)], "cap")


def tap(height, net):
    """A P+ substrate tap column inside a row, for rows too wide for the ring alone."""
    width = RING_WIDTH

    def draw(canvas, x0):
        canvas.box("tap", x0, 0, x0 + width, height)
        canvas.box("psdm", x0 - 0.125, -0.125, x0 + width + 0.125, height + 0.125)
        center = x0 + width / 2
        bottom, top = canvas.licon_column(snap(center - 0.085), 0.06, height - 0.06)
        canvas.box("li", x0, bottom - 0.08, x0 + width, top + 0.08)
        mcon_bottom, mcon_top = canvas.mcon_column(snap(center - 0.085), bottom - 0.08, top + 0.08)
        canvas.box("met1", x0, mcon_bottom - 0.06, x0 + width, mcon_top + 0.06)
        return [Terminal(net, snap(center), mcon_bottom - 0.06, False)]

    return Item(width, height, draw, [(net, False)], "tap")


def spacer(width):
    return Item(width, 0.0, lambda canvas, x0: [], [])


def chain(name, start, end, segments):
    """Nets of each segment of a series resistor, bottom then top."""
    nodes = [start] + [f"{name}{index}" for index in range(1, segments)] + [end]
    ends = []
    for index in range(segments):
        first, second = nodes[index], nodes[index + 1]
        ends.append((first, second) if index % 2 == 0 else (second, first))
    return ends


# Rows and channels
@dataclass
class Row:
    name: str
    items: list
    ring: str = ""
    supply: str = ""
    gap: float = UNIT_GAP
    pitch: float = TRACK_PITCH


class Leaf:
    def __init__(self, layout, name, ports, sequence):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)
        self.ports = ports
        self.sequence = sequence
        self.rows = []

    def add(self, row):
        self.rows.append(row)

    def order(self, net):
        return (0, self.sequence.index(net)) if net in self.sequence else (1, net)

    def build(self):
        # Give a trunk to every port and to each net in more than one channel
        channels = {}
        for row in self.rows:
            channels[(row.name, False)] = set()
            channels[(row.name, True)] = set()
            for item in row.items:
                for net, up in item.nets:
                    channels[(row.name, up)].add(net)
            if row.ring:
                channels[(row.name, False)].add(row.supply)
        places = {}
        for key, nets in channels.items():
            for net in nets:
                places.setdefault(net, set()).add(key)
        trunks = sorted(self.ports, key=self.order)
        trunks += sorted(net for net, keys in places.items() if len(keys) > 1 and net not in trunks)
        self.trunk_x = {net: snap(TRUNK_PITCH * index + TRUNK_WIDTH) for index, net in enumerate(trunks)}
        self.spans = {net: [] for net in trunks}
        origin = snap(TRUNK_PITCH * len(trunks) + 2.0)

        # Stack the rows upward
        y = 0.0
        for row in self.rows:
            print(f"layout: {self.cell.name} row {row.name}, {len(row.items)} devices")
            y = snap(self.build_row(row, origin, y, channels) + ROW_GAP)

        # Draw the trunks and label them
        for net, ys in self.spans.items():
            if not ys:
                continue
            x = self.trunk_x[net]
            low, high = min(ys) - 0.5, max(ys) + 0.5
            high = max(high, low + 2.0)
            self.canvas.box("met3", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
            self.canvas.label(net, x, low + 0.5)
        return self.cell

    def build_row(self, row, origin, y0, channels):
        down_nets = sorted(channels[(row.name, False)], key=self.order)
        up_nets = sorted(channels[(row.name, True)], key=self.order)
        ring = RING_WIDTH + RING_GAP if row.ring else 0.0
        base_y = snap(y0 + ring + len(down_nets) * row.pitch + CHANNEL_MARGIN + 1.0)
        base_x = snap(origin + ring + 1.0)

        # Place the devices
        self.device_top = base_y
        terminals = []
        extents = []
        x = base_x
        for item in row.items:
            terminals += self.draw_at(item, x, base_y)
            extents.append((x, x + item.width, item))
            x = snap(x + item.width + row.gap)
        right = x - row.gap
        top = max([self.device_top] + [t.y for t in terminals])

        # Lay the tracks
        down_y = {net: snap(base_y - 1.0 - row.pitch * (index + 0.5)) for index, net in enumerate(down_nets)}
        up_y = {net: snap(top + 1.0 + row.pitch * (index + 0.5)) for index, net in enumerate(up_nets)}
        ring_left = snap(base_x - ring)
        self.lay_tracks(terminals, down_y, False, ring_left if row.ring else None, row.supply)
        self.lay_tracks(terminals, up_y, True, None, row.supply)
        bottom = base_y - 1.0 - row.pitch * len(down_nets) - CHANNEL_MARGIN
        ceiling = top + 1.0 + row.pitch * len(up_nets) + CHANNEL_MARGIN

        self.implants(row, extents, base_y)

        # Surround the row with its guard ring
        if row.ring:
            ceiling += RING_GAP + RING_WIDTH
            self.guard_ring(row.ring, ring_left, bottom - RING_GAP - RING_WIDTH, right + RING_GAP + RING_WIDTH, ceiling)
            if row.ring == "n":
                ceiling += 0.2
        return ceiling

    def draw_at(self, item, x, y):
        # Draw the item in a scratch cell, then copy it into place
        scratch = self.layout.create_cell("scratch")
        canvas = Canvas(self.layout, scratch)
        terminals = item.draw(canvas, 0.0)
        self.device_top = max(self.device_top, y + scratch.dbbox().top)
        shift = db.DTrans(x, y)
        for layer in canvas.index.values():
            for shape in scratch.shapes(layer).each():
                self.cell.shapes(layer).insert(shape.dbox.transformed(shift))
        self.layout.delete_cell(scratch.cell_index())
        return [Terminal(t.net, snap(t.x + x), snap(t.y + y), t.up) for t in terminals]

    def lay_tracks(self, terminals, tracks, up, ring_left, supply):
        canvas = self.canvas
        for net, track in tracks.items():
            xs = []
            for terminal in terminals:
                if terminal.net == net and terminal.up == up:
                    canvas.box("met1", terminal.x - 0.115, terminal.y, terminal.x + 0.115, track)
                    canvas.via1(terminal.x, track)
                    xs.append(terminal.x)
            if ring_left is not None and net == supply:
                ring_x = snap(ring_left + RING_WIDTH / 2)
                canvas.via1(ring_x, track)
                xs.append(ring_x)
            if net in self.trunk_x:
                trunk = self.trunk_x[net]
                canvas.via2(trunk, track)
                xs += [trunk - 0.25, trunk + 0.25]
                self.spans[net].append(track)
            canvas.box("met2", min(xs) - 0.13, track - TRACK_WIDTH / 2, max(xs) + 0.13, track + TRACK_WIDTH / 2)

    def implants(self, row, extents, base_y):
        canvas = self.canvas
        groups = []
        for x1, x2, item in extents:
            if item.kind in ("nfet", "pfet"):
                key = (item.kind, item.vt)
                if groups and groups[-1][0] == key and x1 - groups[-1][2] < 1.0:
                    groups[-1][2] = x2
                    groups[-1][3] = max(groups[-1][3], item.height)
                else:
                    groups.append([key, x1, x2, item.height])
        for (kind, vt), x1, x2, height in groups:
            implant = "nsdm" if kind == "nfet" else "psdm"
            canvas.box(implant, x1 - 0.125, base_y - 0.125, x2 + 0.125, base_y + height + 0.125)
            if vt == "lvt":
                canvas.box("lvtn", x1 - 0.18, base_y - 0.18, x2 + 0.18, base_y + height + 0.18)
        resistors = [(x1, x2, item) for x1, x2, item in extents if item.kind == "res"]
        if resistors:
            x1 = min(r[0] for r in resistors)
            x2 = max(r[1] for r in resistors)
            height = max(r[2].height for r in resistors)
            for layer in ("rpm", "psdm", "npc"):
                canvas.box(layer, x1 - 0.2, base_y - 0.2, x2 + 0.2, base_y + height + 0.2)

    def guard_ring(self, kind, x1, y1, x2, y2):
        canvas = self.canvas
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        implant = "psdm" if kind == "p" else "nsdm"
        sides = [
            (x1, y1, x2, y1 + RING_WIDTH, True),
            (x1, y2 - RING_WIDTH, x2, y2, True),
            (x1, y1, x1 + RING_WIDTH, y2, False),
            (x2 - RING_WIDTH, y1, x2, y2, False),
        ]
        for sx1, sy1, sx2, sy2, horizontal in sides:
            canvas.box("tap", sx1, sy1, sx2, sy2)
            canvas.box("li", sx1, sy1, sx2, sy2)
            canvas.box("met1", sx1, sy1, sx2, sy2)
            canvas.box(implant, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)

            # Contact the ring every half micron, clear of its corners
            length = (sx2 - sx1) if horizontal else (sy2 - sy1)
            count = int((length - 1.6) / 0.5) + 1
            first = snap((length - (count - 1) * 0.5) / 2)
            for index in range(count):
                along = first + index * 0.5
                cx, cy = (sx1 + along, (sy1 + sy2) / 2) if horizontal else ((sx1 + sx2) / 2, sy1 + along)
                canvas.square("licon", snap(cx), snap(cy), 0.17)
                canvas.square("mcon", snap(cx), snap(cy), 0.17)
        if kind == "n":
            canvas.box("nwell", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


# Amplifier core
def ota1_core(layout, rz_length):
    ports = ["INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "EN_B", "VDD", "VSS", "CMSENSE", "CMGATE"]
    # Keep the two halves' signal tracks and trunks apart, with supplies between
    sequence = ["INP", "OUTP", "stage1p", "zerop", "VSS", "VCM", "IBIAS", "EN_B", "CMSENSE", "CMGATE",
                "VDD", "zeron", "stage1n", "OUTN", "INN"]
    leaf = Leaf(layout, "ota1_core", ports, sequence)

    def nfet(vt, w, l, d, g, s):
        return mos("nfet", vt, w, l, d, g, s)

    def pfet(vt, w, l, d, g, s):
        return mos("pfet", vt, w, l, d, g, s)

    # Input pair, common centroid between dummies, with the CMFB pair
    m1 = lambda: nfet("lvt", 32, 1.5, "stage1p", "INP", "tail")
    m2 = lambda: nfet("lvt", 32, 1.5, "stage1n", "INN", "tail")
    dummy = lambda: nfet("lvt", 32, 1.5, "VSS", "VSS", "VSS")
    leaf.add(Row("pair", [
        nfet("lvt", 4, 0.5, "cmfb", "CMGATE", "cmtail"),
        dummy(), m1(), m2(), m2(), m1(), dummy(),
        nfet("lvt", 4, 0.5, "cmref", "VCM", "cmtail"),
    ], ring="p", supply="VSS"))

    # Current mirrors, second-stage sinks interdigitated around the reference
    # Put a substrate tap on each side of the reference, because the middle of
    # so wide a row of 32 um fingers lies beyond the latch-up distance from the ring.
    m7 = lambda: nfet("std", 32, 2, "OUTP", "IBIAS", "VSS")
    m8 = lambda: nfet("std", 32, 2, "OUTN", "IBIAS", "VSS")
    tail = lambda: nfet("std", 20, 2, "tail", "IBIAS", "VSS")
    leaf.add(Row("mirror", [
        nfet("std", 1, 4, "stage1p", "IBIAS", "VSS"), nfet("std", 16, 2, "cmtail", "IBIAS", "VSS"), tail(),
        m7(), m8(), tap(32, "VSS"), nfet("std", 8, 2, "IBIAS", "IBIAS", "VSS"), tap(32, "VSS"), m8(), m7(),
        tail(), nfet("std", 1, 4, "stage1n", "IBIAS", "VSS"),
        nfet("std", 1, 0.15, "IBIAS", "EN_B", "VSS"), nfet("std", 0.42, 0.15, "enable", "EN_B", "VSS"),
    ], ring="p", supply="VSS"))

    # First-stage loads and the CMFB diodes
    m3 = lambda: pfet("std", 5, 1, "stage1p", "cmfb", "VDD")
    m4 = lambda: pfet("std", 5, 1, "stage1n", "cmfb", "VDD")
    leaf.add(Row("load", [
        pfet("std", 1, 0.15, "stage1p", "enable", "VDD"), pfet("std", 1, 0.15, "cmfb", "enable", "VDD"),
        pfet("std", 4, 1, "cmfb", "cmfb", "VDD"), m3(), m4(), m4(), m3(), pfet("std", 4, 1, "cmref", "cmref", "VDD"),
        pfet("std", 1, 0.15, "cmref", "enable", "VDD"), pfet("std", 1, 0.15, "stage1n", "enable", "VDD"),
        pfet("std", 0.84, 0.15, "enable", "EN_B", "VDD"),
    ], ring="n", supply="VDD"))

    # Second stage
    m5 = lambda: pfet("lvt", 60, 1.6, "OUTP", "stage1p", "VDD")
    m6 = lambda: pfet("lvt", 60, 1.6, "OUTN", "stage1n", "VDD")
    leaf.add(Row("output", [m5(), m6(), m6(), m5()], ring="n", supply="VDD"))

    # Zero resistors and the common-mode sensing resistors
    items = [resistor(rz_length, "stage1p", "zerop"), resistor(rz_length, "stage1n", "zeron")]
    for name, start in (("sensep", "OUTP"), ("sensen", "OUTN")):
        items += [resistor(RS_SEGMENT, bottom, top) for bottom, top in chain(name, start, "CMSENSE", RS_SEGMENTS)]
    leaf.add(Row("resistors", items, ring="p", supply="VSS", gap=0.85))

    # Miller and sensing capacitors
    leaf.add(Row("capacitors", [
        mimcap(32, "zerop", "OUTP"), mimcap(7, "OUTP", "CMSENSE"),
        mimcap(7, "OUTN", "CMSENSE"), mimcap(32, "zeron", "OUTN"),
    ], gap=1.2))
    return leaf.build()


# Integrator network
def int1_rc(layout, values):
    ports = ["VIP", "VIN", "DP", "DN", "OUTP", "OUTN", "SUMP", "SUMN", "T0", "T1", "T2", "T3", "RST", "VDD", "VSS"]
    # Keep the two sides' summing nodes and outputs apart, with the banks and supplies between
    sequence = ["VIP", "DP", "SUMN", "OUTP", "bankp0", "bankp1", "bankp2", "bankp3", "VSS", "T0", "T1",
                "RST", "reset_b", "T2", "T3", "VDD", "bankn3", "bankn2", "bankn1", "bankn0", "OUTN",
                "SUMP", "DN", "VIN"]
    leaf = Leaf(layout, "int1_rc", ports, sequence)

    # Rin and Rdac of both sides in one common-centroid array
    chains = {
        "A": iter(chain("rinp", "VIP", "SUMN", 4)),
        "B": iter(chain("rinn", "VIN", "SUMP", 4)),
        "C": iter(chain("rdacp", "DP", "SUMN", 4)),
        "D": iter(chain("rdacn", "DN", "SUMP", 4)),
    }
    lengths = {"A": values["rin_segment"], "B": values["rin_segment"],
               "C": values["rdac_segment"], "D": values["rdac_segment"]}
    items = [resistor(values["rin_segment"], "VSS", "VSS")]
    for letter in "ABCDDCBAABCDDCBA":
        bottom, top = next(chains[letter])
        items.append(resistor(lengths[letter], bottom, top))
    items.append(resistor(values["rin_segment"], "VSS", "VSS"))
    leaf.add(Row("resistors", items, ring="p", supply="VSS", gap=0.85))

    # Trim and reset switches
    def nfet(vt, w, d, g, s):
        return mos("nfet", vt, w, 0.15, d, g, s)

    leaf.add(Row("switches", [
        nfet("lvt", 24, "bankp3", "T3", "SUMN"), nfet("lvt", 12, "bankp2", "T2", "SUMN"), nfet("lvt", 6, "bankp1", "T1", "SUMN"),
        nfet("lvt", 3, "bankp0", "T0", "SUMN"), nfet("lvt", 4, "OUTP", "RST", "SUMN"),
        nfet("lvt", 4, "OUTN", "RST", "SUMP"), nfet("lvt", 3, "bankn0", "T0", "SUMP"),
        nfet("lvt", 6, "bankn1", "T1", "SUMP"), nfet("lvt", 12, "bankn2", "T2", "SUMP"),
        nfet("lvt", 24, "bankn3", "T3", "SUMP"),
        spacer(1.0), nfet("std", 0.42, "reset_b", "RST", "VSS"),
    ], ring="p", supply="VSS"))
    leaf.add(Row("reset", [
        mos("pfet", "lvt", 8, 0.35, "OUTP", "reset_b", "SUMN"), mos("pfet", "lvt", 8, 0.35, "OUTN", "reset_b", "SUMP"),
        spacer(1.0), mos("pfet", "std", 0.84, 0.15, "reset_b", "RST", "VDD"),
    ], ring="n", supply="VDD"))

    # Capacitor banks, P and N units in a checkerboard, trim banks nearest the centre
    # Tie the units at the four corners to VSS as dummies. The wiring adds
    # about four units' worth between each output and its summing node, so
    # the fixed part draws 61 units, not 65.
    rows, pairs, side = CAP_ROWS, CAP_PAIRS, values["unit_side"]
    places = sorted(((r - (rows - 1) / 2) ** 2 + (j - (pairs - 1) / 2) ** 2, r, j) for r in range(rows) for j in range(pairs))
    bank = {}
    index = 0
    for unit, count in enumerate(TRIM_UNITS):
        for _ in range(count):
            bank[places[index][1:]] = unit
            index += 1
    dummies = set(DUMMY_PLACES)
    if dummies & set(bank):
        raise SystemExit("layout: a dummy place holds a trim unit")
    for r in range(rows):
        items = []
        for j in range(pairs):
            unit = bank.get((r, j))
            p_bottom = "SUMN" if unit is None else f"bankp{unit}"
            n_bottom = "SUMP" if unit is None else f"bankn{unit}"
            if (r, j) in dummies:
                pair = [mimcap(side, "VSS", "VSS"), mimcap(side, "VSS", "VSS")]
            else:
                pair = [mimcap(side, "OUTP", p_bottom), mimcap(side, "OUTN", n_bottom)]
            items += pair if r % 2 == 0 else pair[::-1]
        leaf.add(Row(f"capacitors{r}", items, gap=1.2, pitch=CAP_TRACK_PITCH))
    return leaf.build()


def main():
    values = spice_parameters(os.path.join(ROOT, "cells", "int1.spice"))
    os.makedirs(OUT, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    core = ota1_core(layout, zero_resistor_length(os.path.join(ROOT, "cells", "ota1.spice")))
    network = int1_rc(layout, values)

    # Place the leaves side by side, the network mirrored so that both trunk fields face the gap
    top = layout.create_cell("int1")
    width = network.dbbox().width()
    top.insert(db.DCellInstArray(network.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(width, 0))))
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(db.DVector(width + LEAF_GAP, 0))))

    for cell in (core, network, top):
        path = os.path.join(OUT, f"{cell.name}.gds")
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(path, options)
        box = cell.dbbox()
        print(f"layout: wrote {path}, {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
