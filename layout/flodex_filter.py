#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flodex_filter.py  Draws the flodex_filter core with gdstk
# ------------------------------------------------------------------------------

import argparse
import datetime
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
FILTER_NETLIST = ROOT / "spice" / "flodex_filter.spice"
OTA_NETLIST = ROOT / "spice" / "flodex_ota.spice"
PCELL_DIR = ROOT / "build" / "layout" / "pcells"
OUTPUT = ROOT / "build" / "gds" / "flodex_filter.gds"

# ==============================================================================
# Layers and rules
# ==============================================================================

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# PCell layers kept: markers, texts, heat and pin layers are left out, and
# Substrate (40/0), which Magic reads as a substrate cut.
KEPT_LAYERS = {(1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (14, 0), (28, 0), (31, 0),
               (36, 0), (44, 0), (67, 0), (111, 0), (126, 0), (128, 0), (129, 0)}

GRID = 0.42             # stub pitch: down stubs on even multiples, up stubs on odd
TRACK = 0.50            # channel track pitch
TRACK_WIDTH = 0.20
RISER = 0.50            # Metal4 riser pitch
EDGE = 0.40             # channel margin above and below its tracks
ROW_PAD = 0.84          # free footprint at each end of a row
TAP_STEP = 12.0         # largest distance between substrate or well ties in a row

UNIT = 5.85             # capacitor unit, cap_cmim w = l
UNIT_GAP = 1.2          # Metal5 plate to plate


def snap(value, step=0.005):
    return round(round(value / step) * step, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y, size=0.19):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ==============================================================================
# Netlists
# ==============================================================================

@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float = 0.0
    l: float = 0.0
    ng: int = 1


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subckt(path, name):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            if not words[0][0] in "xX":
                raise ValueError(f"{path.name}: unexpected line in {name}: {line}")
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            devices.append((words[0], nodes[:-1], nodes[-1], params))
    if ports is None:
        raise ValueError(f"{path.name}: no subcircuit {name}")
    return ports, devices


def read_devices():
    """The filter's devices with the OTA flattened in, wire loads left out."""
    filter_ports, filter_devices = read_subckt(FILTER_NETLIST, "flodex_filter")
    ota_ports, ota_devices = read_subckt(OTA_NETLIST, "flodex_ota")
    devices = []

    def add(name, nodes, model, params):
        if model == "cparasitic":
            return
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"):
            raise ValueError(f"{name}: no drawing for model {model}")
        device = Device(name, model, nodes)
        if "w" in params:
            device.w = value(params["w"]) * 1e6
        if "l" in params:
            device.l = value(params["l"]) * 1e6
        device.ng = int(params.get("ng", 1))
        if "m" in params and params["m"] != "1":
            raise ValueError(f"{name}: m= is not drawn, repeat the instance")
        devices.append(device)

    for name, nodes, model, params in filter_devices:
        if model == "flodex_ota":
            mapping = dict(zip(ota_ports, nodes))
            for sub_name, sub_nodes, sub_model, sub_params in ota_devices:
                nets = [mapping.get(n, "ota_" + n) for n in sub_nodes]
                add("ota." + sub_name, nets, sub_model, sub_params)
        else:
            add(name, nodes, model, params)
    return filter_ports, devices


# ==============================================================================
# PCells
# ==============================================================================

def pcell_key(kind, **params):
    text = "_".join(f"{k}{v}" for k, v in params.items())
    return f"{kind}_{text}".replace(".", "p")


class PCells:
    """Each PCell is written once by KLayout into build/ and read back here."""

    def __init__(self, library):
        self.library = library
        self.cells = {}
        PCELL_DIR.mkdir(parents=True, exist_ok=True)

    def get(self, kind, **params):
        key = pcell_key(kind, **params)
        if key in self.cells:
            return self.cells[key]
        path = PCELL_DIR / f"{key}.gds"
        if not path.exists():
            python = os.environ.get("PYTHON_EXE", "python3")
            args = [python, str(ROOT / "layout" / "pcell.py"), str(path), kind]
            args += [f"{k}={v}" for k, v in params.items()]
            subprocess.run(args, check=True)
        source = gdstk.read_gds(str(path)).top_level()[0]
        cell = gdstk.Cell(key)
        for polygon in source.polygons:
            if (polygon.layer, polygon.datatype) in KEPT_LAYERS:
                cell.add(polygon.copy())
        self.library.add(cell)
        self.cells[key] = cell
        return cell


def um(value_um):
    return f"{value_um:.3f}".rstrip("0").rstrip(".") + "u"


# ==============================================================================
# Row items
# ==============================================================================

@dataclass
class Pin:
    net: str
    x: float            # stub position, local
    y: float            # via on the pin, local
    side: int           # +1 up, -1 down (before a row is flipped)
    layer: str = "m2"   # "m2" stub from Metal1, "m4" stub from Metal5


@dataclass
class Item:
    name: str
    cell: gdstk.Cell
    width: float        # footprint, a multiple of 2 GRID
    bottom: float       # lowest drawn y, local
    top: float          # highest drawn y, local
    pins: list
    well: str = ""      # NWell net for PMOS and ntaps
    active: tuple = ()  # (y0, y1) of the active area, local
    keepout: bool = False
    x: float = 0.0      # placed left edge


def points(width, parity):
    """Interior stub positions of a footprint: parity 0 even, 1 odd."""
    count = int(round(width / (2 * GRID)))
    if parity == 0:
        return [2 * GRID * k for k in range(1, count)]
    return [2 * GRID * k + GRID for k in range(count)]


def nearest(candidates, target, taken):
    free = [c for c in candidates if all(abs(c - t) > 0.01 for t in taken)]
    if not free:
        raise ValueError("no free stub position")
    return min(free, key=lambda c: abs(c - target))


def footprint(active_width, minimum):
    width = max(minimum, active_width + 0.84)
    return snap(math.ceil(width / (2 * GRID) - 1e-6) * 2 * GRID)


def mos_item(pcells, device, gate_up, nets=None, name=None, w=None, ng=None):
    """A MOS with its sources joined below, its drains above and its gate on a
    poly bar below the sources (gate_up False) or above the drains."""
    d_net, g_net, s_net, b_net = nets or device.nets
    w = w or device.w
    ng = ng or device.ng
    kind = "nmos" if device.model == "sg13_lv_nmos" else "pmos"
    finger = w / ng
    pitch = snap(device.l + 0.38)
    active = snap(0.3 + ng * pitch)
    pcell = pcells.get(kind, w=um(w), l=um(device.l), ng=ng)
    width = footprint(active, 1.68 if gate_up else 2.52)
    ax = snap((width - active) / 2, 0.01)
    cell = gdstk.Cell(name or device.name)
    cell.add(gdstk.Reference(pcell, (ax, 0)))

    stripes = [snap(ax + 0.07 + i * pitch) for i in range(ng + 1)]
    fingers = [snap(ax + 0.34 + j * pitch) for j in range(ng)]
    sources, drains = stripes[0::2], stripes[1::2]
    s_centre = (sources[0] + sources[-1] + 0.16) / 2
    d_centre = (drains[0] + drains[-1] + 0.16) / 2
    g_centre = (fingers[0] + fingers[-1] + device.l) / 2

    even, odd = points(width, 0), points(width, 1)
    if gate_up:
        x_s = nearest(even, s_centre, [])
        x_d = nearest(odd, d_centre, [])
        x_g = nearest(odd, g_centre, [x_d])
    else:
        x_s = nearest(even, s_centre, [])
        x_g = nearest(even, g_centre, [x_s])
        x_d = nearest(odd, d_centre, [])

    # sources down to their bar, drains up to theirs
    for x in sources:
        rect(cell, METAL1, x, -0.48, x + 0.16, 0.0)
    for x in drains:
        rect(cell, METAL1, x, finger, x + 0.16, finger + 0.48)
    rect(cell, METAL1, min(sources[0], x_s - 0.15), -0.48,
         max(sources[-1] + 0.16, x_s + 0.15), -0.18)
    rect(cell, METAL1, min(drains[0], x_d - 0.15), finger + 0.18,
         max(drains[-1] + 0.16, x_d + 0.15), finger + 0.48)
    via(cell, VIA1, x_s, -0.33)
    via(cell, VIA1, x_d, finger + 0.33)

    # gate bar
    if gate_up:
        y0, y1 = finger + 0.66, finger + 0.96
        for x in fingers:
            rect(cell, GATPOLY, x, finger + 0.1, x + device.l, y1)
    else:
        y0, y1 = -0.96, -0.66
        for x in fingers:
            rect(cell, GATPOLY, x, y0, x + device.l, -0.1)
    rect(cell, GATPOLY, min(fingers[0], x_g - 0.15), y0,
         max(fingers[-1] + device.l, x_g + 0.15), y1)
    via(cell, CONT, x_g, (y0 + y1) / 2, 0.16)
    rect(cell, METAL1, x_g - 0.16, y0, x_g + 0.16, y1)
    via(cell, VIA1, x_g, (y0 + y1) / 2)

    pins = [Pin(s_net, x_s, -0.33, -1), Pin(d_net, x_d, finger + 0.33, +1),
            Pin(g_net, x_g, (y0 + y1) / 2, +1 if gate_up else -1)]
    well = b_net if kind == "pmos" else ""
    if kind == "nmos" and b_net != "vss":
        raise ValueError(f"{device.name}: NMOS bulk {b_net}, only vss is drawn")
    bottom = -0.96 if not gate_up else -0.48
    top = finger + (0.96 if gate_up else 0.48)
    return Item(name or device.name, cell, width, bottom, top, pins, well, (0.0, finger))


def tap_item(name, net, kind, height=0.62):
    """Substrate tie (kind nmos) or NWell tie (kind pmos), its stub down."""
    width = 2 * 2 * GRID
    cell = gdstk.Cell(name)
    x = 2 * GRID
    x0 = x - 0.31
    rect(cell, ACTIV, x0, 0.0, x0 + 0.62, height)
    if kind == "nmos":
        rect(cell, PSD, x0 - 0.18, -0.18, x0 + 0.8, height + 0.18)
    via(cell, CONT, x, height / 2, 0.16)
    rect(cell, METAL1, x - 0.16, -0.48, x + 0.16, height - 0.06)
    via(cell, VIA1, x, -0.33)
    return Item(name, cell, width, -0.48, height + 0.48, [Pin(net, x, -0.33, -1)],
                net if kind == "pmos" else "", (0.0, height))


def resistor_item(pcells, device):
    """An rppd laid along the row: first node on the left, its stub up, the
    second on the right, its stub down."""
    plus, minus, bulk = device.nets
    if bulk != "vss":
        raise ValueError(f"{device.name}: rppd bulk {bulk}, only vss is drawn")
    pcell = pcells.get("rppd", w=um(device.w), l=um(device.l), b=0)
    length = device.l + 0.86
    width = footprint(length + 2 * GRID, 2.52)
    x0 = snap((width - length) / 2 + 0.43 + device.l, 0.01)
    cell = gdstk.Cell(device.name)
    # rotated by 90 degrees: the body runs from x0 - l to x0, pads outside
    cell.add(gdstk.Reference(pcell, (x0, 0.0), rotation=math.pi / 2))
    yc = device.w / 2
    left = (x0 - device.l - 0.43, x0 - device.l - 0.13)
    right = (x0 + 0.13, x0 + 0.43)
    x_plus = max(c for c in points(width, 1) if c <= left[1] - 0.05)
    x_minus = min(c for c in points(width, 0) if c >= right[0] + 0.05)
    rect(cell, METAL1, min(x_plus - 0.15, left[0]), yc - 0.15, max(x_plus + 0.15, left[1]), yc + 0.15)
    rect(cell, METAL1, min(x_minus - 0.15, right[0]), yc - 0.15, max(x_minus + 0.15, right[1]), yc + 0.15)
    via(cell, VIA1, x_plus, yc)
    via(cell, VIA1, x_minus, yc)
    pins = [Pin(plus, x_plus, yc, +1), Pin(minus, x_minus, yc, -1)]
    return Item(device.name, cell, width, -0.4, device.w + 0.4, pins)


def mim_item(pcells, device):
    """A single cap_cmim: both plates leave downwards on Metal4 stubs."""
    plus, minus = device.nets
    pcell = pcells.get("cmim", w=um(device.w), l=um(device.l))
    width = footprint(device.w + 2.4, 2.52)
    x0 = snap((width - device.w) / 2, 0.01)
    y0 = 3.2
    cell = gdstk.Cell(device.name)
    cell.add(gdstk.Reference(pcell, (x0, y0)))
    x_top = nearest(points(width, 0), x0 + device.w / 2, [])
    # On a small plate the nearest stub position would put the bottom strap
    # onto the top plate's Metal5 landing, so it stays three stub steps away.
    clear = [x for x in points(width, 1) if abs(x - x_top) > 2 * GRID]
    x_bottom = nearest(clear, x0 + 0.3, [])
    # top plate: TopMetal1 tab past the plate, TopVia1 onto a Metal5 landing
    rect(cell, TOPMETAL1, x_top - 0.82, 0.0, x_top + 0.82, y0 + 1.5)
    rect(cell, METAL5, x_top - 0.5, 0.0, x_top + 0.5, 1.9)
    via(cell, TOPVIA1, x_top, 1.3, 0.42)
    via(cell, VIA4, x_top, 0.3)
    rect(cell, METAL4, x_top - 0.1, -0.2, x_top + 0.1, 0.45)
    # bottom plate
    rect(cell, METAL5, x_bottom - 0.3, 0.0, x_bottom + 0.3, y0)
    via(cell, VIA4, x_bottom, 0.3)
    rect(cell, METAL4, x_bottom - 0.1, -0.2, x_bottom + 0.1, 0.45)
    pins = [Pin(plus, x_top, 0.3, -1, "m4"), Pin(minus, x_bottom, 0.3, -1, "m4")]
    item = Item(device.name, cell, width, 0.0, y0 + device.l + 0.6, pins)
    item.keepout = True
    return item


# ==============================================================================
# Rows and channels
# ==============================================================================

class Row:
    """Items side by side, active areas on one baseline. A flipped row is
    mirrored about its baseline, so its drains point down."""

    def __init__(self, name, items, flip=False, tie=None):
        self.name = name
        self.items = list(items)
        self.flip = flip
        self.tie = tie          # (net, kind) of the ties, or None
        self.x0 = 0.0
        self.y = 0.0

    def build(self, x0):
        """Places the items from x0, with a tie at both ends and wherever the
        run since the last one would pass TAP_STEP."""
        # A flipped row sends its even stubs up, so it starts half a pitch over
        # to keep every up stub on an odd position.
        self.x0 = x0
        start = math.ceil((x0 + ROW_PAD) / (2 * GRID) - 1e-6) * 2 * GRID
        if self.flip:
            start += GRID
        placed, x, since = [], snap(start), 0.0
        count = 0

        def tie():
            nonlocal x, since, count
            net, kind = self.tie
            item = tap_item(f"{self.name}_tie{count}", net, kind)
            count += 1
            item.x = x
            placed.append(item)
            x += item.width
            since = 0.0

        if self.tie:
            tie()
        for item in self.items:
            if self.tie and since + item.width > TAP_STEP:
                tie()
            item.x = x
            placed.append(item)
            x += item.width
            since += item.width
        if self.tie:
            tie()
        self.items = placed
        self.x1 = x + ROW_PAD
        wells = {i.well for i in placed if i.well}
        if len(wells) > 1:
            raise ValueError(f"row {self.name}: NWell nets {sorted(wells)}")
        self.well = wells.pop() if wells else ""
        self.low = min(i.bottom for i in placed)
        self.high = max(i.top for i in placed)

    @property
    def height(self):
        return self.high - self.low

    def extent(self):
        """(bottom, top) of the drawn row once its baseline is set."""
        if self.flip:
            return self.y - self.high, self.y - self.low
        return self.y + self.low, self.y + self.high

    def set_bottom(self, y_bottom):
        self.y = y_bottom + (self.high if self.flip else -self.low)

    def pins(self):
        sign = -1 if self.flip else 1
        for item in self.items:
            for pin in item.pins:
                yield item, pin, item.x + pin.x, sign * pin.side

    def pin_y(self, pin):
        return self.y + (-pin.y if self.flip else pin.y)

    def draw(self, top):
        for item in self.items:
            top.add(gdstk.Reference(item.cell, (snap(item.x), snap(self.y)),
                                    x_reflection=self.flip))
        if self.well:
            spans = [self.y + s for i in self.items if i.well for s in i.active]
            if self.flip:
                spans = [2 * self.y - s for s in spans]
            rect(top, NWELL, self.x0 + 0.3, min(spans) - 0.62, self.x1 - 0.3, max(spans) + 0.62)


class Channel:
    """Horizontal Metal3 tracks, one line per net."""

    def __init__(self, name, x0=None, x1=None):
        self.name = name
        self.x0, self.x1 = x0, x1
        self.points = {}        # net -> [x]
        self.lines = []
        self.y0 = 0.0

    def add(self, net, x):
        self.points.setdefault(net, []).append(x)

    def order(self, rank, apart):
        """Lines by rank, with a free line beside every net in apart and
        between ranks."""
        lines = []
        for net in sorted(self.points, key=lambda n: (rank(n), n)):
            if lines and (net in apart or lines[-1] in apart or rank(net) != rank(lines[-1])):
                lines.append(None)
            lines.append(net)
        self.lines = lines

    @property
    def height(self):
        return 2 * EDGE + len(self.lines) * TRACK

    def line_y(self, net):
        return snap(self.y0 + EDGE + (self.lines.index(net) + 0.5) * TRACK)

    def spans(self):
        for net in self.lines:
            if net is None:
                continue
            xs = self.points[net]
            yield net, min(xs) - 0.3, max(xs) + 0.3, self.line_y(net)


# ==============================================================================
# Assembly
# ==============================================================================

class Floorplan:
    """Stacks of rows and channels, bottom to top. A row's up pins land in
    the channel above it in its stack and its down pins in the one below.
    Nets in several channels are joined by Metal4 risers."""

    def __init__(self, rank, apart=()):
        self.rank = rank
        self.apart = set(apart)
        self.stacks = []
        self.channels = []
        self.rows = []
        self.keepouts = []      # (x0, y0, x1, y1) with no riser
        self.m4 = []            # (x, y0, y1, net) of Metal4 already drawn
        self.stubs = []
        self.risers = []        # (net, x, [channels])

    def stack(self, elements, x0, x1):
        for element in elements:
            if isinstance(element, Row):
                if element not in self.rows:
                    if not hasattr(element, "x1"):
                        element.build(x0)
                    self.rows.append(element)
            elif element not in self.channels:
                element.x0 = x0 if element.x0 is None else element.x0
                element.x1 = x1 if element.x1 is None else element.x1
                self.channels.append(element)
        self.stacks.append(elements)

    def register(self):
        for elements in self.stacks:
            for index, element in enumerate(elements):
                if not isinstance(element, Row):
                    continue
                for item, pin, x, side in element.pins():
                    index_to = index + (1 if side > 0 else -1)
                    if not 0 <= index_to < len(elements) or isinstance(elements[index_to], Row):
                        raise ValueError(f"{item.name} pin {pin.net}: no channel on that side")
                    channel = elements[index_to]
                    channel.add(pin.net, x)
                    self.stubs.append(Stub(pin.layer, pin.net, x, element, pin, channel))
        for channel in self.channels:
            channel.order(self.rank, self.apart)

    def place(self, anchor, y0):
        """Stacks the channels and rows, anchor's bottom at y0."""
        placed = {id(anchor)}
        anchor.y0 = y0
        changed = True
        while changed:
            changed = False
            for elements in self.stacks:
                for index, element in enumerate(elements):
                    if id(element) not in placed:
                        continue
                    for step in (1, -1):
                        j = index + step
                        if not 0 <= j < len(elements) or id(elements[j]) in placed:
                            continue
                        if step > 0:
                            set_bottom(elements[j], bounds(element)[1])
                        else:
                            set_bottom(elements[j], bounds(element)[0] - elements[j].height)
                        placed.add(id(elements[j]))
                        changed = True
        missing = [e for s in self.stacks for e in s if id(e) not in placed]
        if missing:
            raise ValueError("unplaced stack elements")
        for row in self.rows:
            bottom, top = row.extent()
            for item in row.items:
                if item.keepout:
                    self.keepouts.append((item.x, bottom, item.x + item.width, top))

    def free(self, net, x, y0, y1, channels):
        for channel in channels:
            if not channel.x0 + 0.5 <= x <= channel.x1 - 0.5:
                return False
        for xo, a, b, other in self.m4:
            space = 2.0 if net in self.apart or other in self.apart else RISER
            if abs(x - xo) < space and a < y1 + 0.3 and b > y0 - 0.3:
                return False
        for kx0, ky0, kx1, ky1 in self.keepouts:
            if kx0 - 0.5 < x < kx1 + 0.5 and ky0 < y1 and ky1 > y0:
                return False
        return True

    def route(self, first=()):
        for stub in self.stubs:
            if stub.layer == "m4":
                y, y_line = stub.y(), stub.channel.line_y(stub.net)
                self.m4.append((stub.x, min(y, y_line), max(y, y_line), stub.net))
        nets = {}
        for channel in self.channels:
            for net in channel.lines:
                if net is not None:
                    nets.setdefault(net, []).append(channel)
        order = [n for n in first if n in nets] + sorted(n for n in nets if n not in first)
        for net in order:
            channels = nets[net]
            if len(channels) < 2:
                continue
            ys = [c.line_y(net) for c in channels]
            y0, y1 = min(ys) - 0.2, max(ys) + 0.2
            xs = sorted(x for c in channels for x in c.points[net])
            stubs = [s.x for s in self.stubs if s.net == net]
            target = xs[len(xs) // 2]
            candidates = sorted((snap(RISER / 2 + RISER * k) for k in range(
                int(min(c.x0 for c in channels) / RISER), int(max(c.x1 for c in channels) / RISER) + 1)),
                key=lambda x: abs(x - target))
            for x in candidates:
                if any(abs(x - s) < 0.4 for s in stubs):
                    continue
                if self.free(net, x, y0, y1, channels):
                    break
            else:
                raise ValueError(f"no riser position for {net}")
            self.m4.append((x, y0, y1, net))
            self.risers.append((net, x, channels))
            for channel in channels:
                channel.add(net, x)

    def draw(self, top):
        for row in self.rows:
            row.draw(top)
        for channel in self.channels:
            for net, x0, x1, y in channel.spans():
                if x1 - x0 < 0.8:
                    x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
                rect(top, METAL3, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
        for stub in self.stubs:
            layer, net, x, y, channel = stub.layer, stub.net, stub.x, stub.y(), stub.channel
            y_line = channel.line_y(net)
            low, high = sorted((y, y_line))
            low, high = low - 0.145, high + 0.145
            if high - low < 0.75:
                if y_line < y:
                    low = high - 0.75
                else:
                    high = low + 0.75
            if layer == "m2":
                rect(top, METAL2, x - 0.1, low, x + 0.1, high)
                via(top, VIA2, x, y_line)
            else:
                rect(top, METAL4, x - 0.1, low, x + 0.1, high)
                via(top, VIA3, x, y_line)
        for net, x, channels in self.risers:
            ys = [c.line_y(net) for c in channels]
            rect(top, METAL4, x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)
            for y in ys:
                via(top, VIA3, x, y)

    def label(self, top, net, port):
        """A label at the middle of the net's longest track."""
        best = None
        for channel in self.channels:
            for name, x0, x1, y in channel.spans():
                if name == net and (best is None or x1 - x0 > best[1] - best[0]):
                    best = (x0, x1, y)
        if best is None:
            raise ValueError(f"no track to label {net}")
        x = snap((best[0] + best[1]) / 2)
        y = best[2]
        if port:
            top.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=30, datatype=2))
            top.add(gdstk.Label(net, (x, y), layer=30, texttype=2))
        else:
            top.add(gdstk.Label(net, (x, y), layer=30, texttype=25))


@dataclass
class Stub:
    layer: str
    net: str
    x: float
    row: Row
    pin: Pin
    channel: Channel

    def y(self):
        return self.row.pin_y(self.pin)


def bounds(element):
    if isinstance(element, Row):
        return element.extent()
    return element.y0, element.y0 + element.height


def set_bottom(element, y):
    if isinstance(element, Row):
        element.set_bottom(y)
    else:
        element.y0 = y


# ==============================================================================
# Capacitor array
# ==============================================================================

PITCH = snap(UNIT + 1.2 + UNIT_GAP)


def runs(grid, nets):
    """Vertical runs of units on one pair of nets: (nets, column, first row,
    last row)."""
    found = []
    for c in range(len(grid[0])):
        r = 0
        while r < len(grid):
            end = r
            while end + 1 < len(grid) and nets[grid[end + 1][c]] == nets[grid[r][c]]:
                end += 1
            found.append((nets[grid[r][c]], c, r, end))
            r = end + 1
    return found


def links(grid, nets, found, dummy):
    """Horizontal joins: every dummy run to its dummy neighbours, and a run
    that does not reach the band to one neighbour on the same nets that
    does, directly or through others. Returns the joins and the runs that
    leave through the band."""
    last = len(grid) - 1
    rooted = {run for run in found if run[0] != dummy and run[3] == last}
    joins = []

    def beside(a, b):
        rows = range(max(a[2], b[2]), min(a[3], b[3]) + 1)
        return a[0] == b[0] and abs(a[1] - b[1]) == 1 and len(rows) > 0, rows

    for a in found:
        for b in found:
            ok, rows = beside(a, b)
            if ok and a[0] == dummy and a[1] < b[1]:
                joins.append((a, b, rows[0]))
    todo = [run for run in found if run[0] != dummy and run not in rooted]
    while todo:
        progress = False
        for a in list(todo):
            for b in sorted(rooted):
                ok, rows = beside(a, b)
                if ok:
                    joins.append((a, b, rows[len(rows) // 2]))
                    rooted = rooted | {a}
                    todo.remove(a)
                    progress = True
                    break
        if not progress:
            a = todo[0]
            raise ValueError(f"units on {a[0][0]}/{a[0][1]} in column {a[1]} reach no exit")
    return joins, [run for run in found if run[3] == last and run[0] != dummy]


def array_half(pcells, name, rows, nets):
    """Half of the capacitor array: rows top to bottom, the last one facing
    the band, with a ring of dummies on the other three sides. A vertical run
    of units on one pair of nets shares one Metal5 plate and one TopMetal1
    strap, and leaves through its unit in the last row; a run that cannot is
    joined sideways to one that does."""
    width = len(rows[0])
    grid = ["." * (width + 2)] + ["." + line + "." for line in rows]
    count_r, count_c = len(grid), len(grid[0])
    unit = pcells.get("cmim", w=um(UNIT), l=um(UNIT))
    cell = gdstk.Cell(name)
    dummy = nets["."]

    def origin(r, c):
        return c * PITCH, (count_r - 1 - r) * PITCH

    for r in range(count_r):
        for c in range(count_c):
            x, y = origin(r, c)
            cell.add(gdstk.Reference(unit, (x, y)))
    centre = UNIT / 2
    found = runs(grid, nets)
    joins, exits = links(grid, nets, found, dummy)

    # plates and straps down each run
    for run_nets, c, first, last in found:
        for r in range(first, last):
            x, y = origin(r, c)
            rect(cell, METAL5, x + UNIT - 0.4, y - 0.6 - UNIT_GAP, x + UNIT + 0.6, y - 0.6)
            rect(cell, TOPMETAL1, x + centre - 0.82, y - PITCH + UNIT - 0.515,
                 x + centre + 0.82, y + 0.515)

    # sideways joins
    for a, b, r in joins:
        rows_joined = range(max(a[2], b[2]), min(a[3], b[3]) + 1) if a[0] == dummy else [r]
        for row in rows_joined:
            x, y = origin(row, min(a[1], b[1]))
            rect(cell, METAL5, x + UNIT + 0.6, y - 0.6, x + UNIT + 0.6 + UNIT_GAP, y + 0.4)
        x, y = origin(r, min(a[1], b[1]))
        rect(cell, TOPMETAL1, x + UNIT - 0.515, y + centre - 0.82, x + PITCH + 0.515, y + centre + 0.82)

    # exits: the dummies leave once, on the column nearest the middle
    dummy_exit = [run for run in found if run[0] == dummy and run[3] == count_r - 1]
    dummy_exit = min(dummy_exit, key=lambda run: abs(run[1] - count_c // 2))
    pins = []
    for (top_net, bottom_net), c, first, last in exits + [dummy_exit]:
        x, y = origin(count_r - 1, c)
        x_top, x_bottom = snap(x + centre), snap(x + UNIT + 0.6 - 0.4)
        rect(cell, TOPMETAL1, x_top - 0.82, -3.0, x_top + 0.82, 1.0)
        rect(cell, METAL5, x_top - 0.5, -3.0, x_top + 0.5, -1.2)
        via(cell, TOPVIA1, x_top, -1.9, 0.42)
        via(cell, VIA4, x_top, -2.7)
        rect(cell, METAL5, x_bottom - 0.3, -3.0, x_bottom + 0.3, -0.6)
        via(cell, VIA4, x_bottom, -2.7)
        for x_pin, net in ((x_top, top_net), (x_bottom, bottom_net)):
            rect(cell, METAL4, x_pin - 0.1, -2.85, x_pin + 0.1, -2.4)
            pins.append(Pin(net, x_pin, -2.7, -1, "m4"))
    size_x = count_c * PITCH - UNIT_GAP
    item = Item(name, cell, footprint(size_x, 0), -3.0, count_r * PITCH, pins)
    item.keepout = True
    return item


# ==============================================================================
# Floorplan
# ==============================================================================
# Capacitor map, one letter a unit, 9 rows of 11. The upper four rows leave
# downwards into the band and the lower five upwards. Every group is an upper
# run in column c and a lower run in column 10 - c, so every centroid lies on
# the array's middle row and within half a pitch of its middle column (CF,
# with a dummy at each outer end, within 0.71). The two runs of a group are
# joined across the band, so the top-side plates, whose wiring lowers s, take
# the inner columns and CF the outer ones. Column 5 is dummies.

CAPACITORS = {
    "P": ("XC1P", "c12sp", "c12tp"), "Q": ("XC2P", "c12sp", "c12tp"),
    "p": ("XC1N", "c12sn", "c12tn"), "q": ("XC2N", "c12sn", "c12tn"),
    "A": ("XC3AP", "c3asp", "c3atp"), "a": ("XC3AN", "c3asn", "c3atn"),
    "B": ("XC3BP", "c3bsp", "c3btp"), "b": ("XC3BN", "c3bsn", "c3btn"),
    "F": ("XCFP", "sump", "outp"), "f": ("XCFN", "sumn", "outn"),
    ".": ("", "vss", "vss"),
}

MAP = [
    ".BAPQ.qpab.",
    "FBAPQ.qpabf",
    "FBAPQ.qpabf",
    "FBAPQ.qpabf",
    # band
    "fbapq.QPABF",
    "fbapq.QPABF",
    "fbapq.QPABF",
    "fbapq.QPABF",
    ".bapq.QPAB.",
]
UPPER_ROWS = 4

# Rows: (name, kind, flipped, gate up, devices). A name ending in "~" is drawn
# with drain and source exchanged. name/a and name/b are the halves of a
# common-centroid quad, drawn in two rows with the halves crossed.

BAND = ("B1", "nmos", False, False, [
    "XMBTP", "XMBZT", "XMBIT", "XMBSP", "XMBZS",
    "XMATP", "XMAZT", "XMAIT", "XMASP", "XMAZS",
    "XMRTP", "XMZTP", "XMITP", "XMRSP", "XMZSP",
    "XMISP", "XMBJS", "XMAJS", "XMAIS", "XMBIS", "XMISN",
    "XMZSN", "XMRSN", "XMITN", "XMZTN", "XMRTN",
    "XMANS", "XMASN", "XMAJT", "XMANT", "XMATN",
    "XMBNS", "XMBSN", "XMBJT", "XMBNT", "XMBTN"])

# The input pair is a quad across R2 and R3, and the load pair driven by the
# common-mode loop (XMLP, XMLN) one across R5 and R6. A device with an odd
# finger count cannot be halved: its /b entry is dropped and it is drawn
# whole in the /a row, beside its partner.
UPPER = [
    ("R1", "nmos", False, False, [
        "ota.XMNP", "ota.XMNN", "ota.XMSP", "ota.XMSN", "ota.XMB", "ota.XMBP",
        "ota.XMCS", "ota.XMCD", "ota.XMQ"]),
    ("R2", "pmos", True, False, ["ota.XMIP/a", "ota.XMIN/a"]),
    ("R3", "pmos", False, False, ["ota.XMIN/b", "ota.XMIP/b"]),
    ("R4", "nmos", True, True, [
        "ota.XMCP~", "ota.XMCN~", "ota.XMBPC~", "ota.XMQC~"]),
    ("R5", "pmos", True, True, [
        "ota.XMLP/a", "ota.XMLN/a", "ota.XMOP", "ota.XMON", "ota.XMT", "ota.XMFP",
        "ota.XMFN", "ota.XMBD", "ota.XMQD", "ota.XMCG", "ota.XMCB"]),
    ("R6", "pmos", False, True, ["ota.XMLN/b", "ota.XMLP/b"]),
    ("R7", "res", False, False, ["ota.XRZP", "ota.XRZN", "ota.XR1"]),
    ("R8", "cap", False, False, [
        "ota.XCCP", "ota.XCCN", "ota.XCAP", "ota.XCAN", "ota.XCBP", "ota.XCBN"]),
]

# The kicked gates (fb_on, read_late, a_late, b_late) go below ground and
# must touch no NMOS diffusion, so they are drawn on the sources of the K2
# PMOS, which face the kick capacitors (K3, flipped to turn its plate stubs
# up) across one channel. K1 and K2 face each other across the channel of
# the kick logic, so its nets are drawn once.
LOWER = [
    ("L1", "nmos", False, False, [
        "XMFRP", "XMFRN", "XMFBP~", "XMFBN~",
        "ota.XMA1", "ota.XMA2", "ota.XMA3", "ota.XMA4", "ota.XMA5", "ota.XMA6",
        "ota.XMB1", "ota.XMB2", "ota.XMB3", "ota.XMB4", "ota.XMB5", "ota.XMB6"]),
    ("L2", "res", False, False, ["XRDP", "XRDN"]),
    ("K1", "nmos", True, True, [
        "XMNFA", "XMNFB~", "XMNRA", "XMNRB~", "XMNAA", "XMNAB~", "XMNBA", "XMNBB~",
        "XMI6N", "XMK1N", "XMI7N", "XMK2N", "XMK4N~", "XMK5N", "XMI8N", "XMK3N"]),
    ("K2", "pmos", False, True, [
        "XMUFA", "XMUFB~", "XMWF", "XMURA", "XMURB~", "XMWR",
        "XMUAA", "XMUAB~", "XMWA", "XMUBA", "XMUBB~", "XMWB",
        "XMPFA", "XMPFB", "XMPRA", "XMPRB", "XMPAA", "XMPAB", "XMPBA", "XMPBB",
        "XMI6P", "XMK1P", "XMI7P", "XMK2P", "XMK4P", "XMK5P", "XMI8P", "XMK3P"]),
    ("K3", "cap", True, False, ["XCKF", "XCKR", "XCKA", "XCKB"]),
    ("L3", "nmos", False, True, [
        "XMD1N", "XMD2N", "XMD3N", "XMD4N", "XMD5N", "XMD6N", "XMD7N",
        "XMG1N", "XMG2N", "XMH1N", "XMH2N", "XMG3N", "XMG4N", "XMH3N", "XMH4N",
        "XMG5N", "XMG6N", "XMH5N", "XMH6N", "XMG7N", "XMG8N", "XMH7N", "XMH8N",
        "XMI1N", "XMI2N", "XMI3N", "XMI4N", "XMI5N",
        "ota.XMI1N", "ota.XMI2N", "ota.XMN1A", "ota.XMN1B", "ota.XMN2A", "ota.XMN2B",
        "ota.XMI3N", "ota.XMI4N", "ota.XMI5N", "ota.XMI6N"]),
    ("L4", "pmos", True, True, [
        "XMD1P", "XMD2P", "XMD3P", "XMD4P", "XMD5P", "XMD6P", "XMD7P",
        "XMG1P", "XMG2P", "XMH1P", "XMH2P", "XMG3P", "XMG4P", "XMH3P", "XMH4P",
        "XMG5P", "XMG6P", "XMH5P", "XMH6P", "XMG7P", "XMG8P", "XMH7P", "XMH8P",
        "XMI1P", "XMI2P", "XMI3P", "XMI4P", "XMI5P",
        "ota.XMI1P", "ota.XMI2P", "ota.XMP1A", "ota.XMP1B", "ota.XMP2A", "ota.XMP2B",
        "ota.XMI3P", "ota.XMI4P", "ota.XMI5P", "ota.XMI6P"]),
]

# Track order in a channel: summing-side nets, supplies, moving nets, the
# logic, then the kicked gates, with a free line between groups, so a
# top-plate track never runs beside a summing node and a kicked gate lies
# farthest from them.
SUMMING = {"sump", "sumn", "c12sp", "c12sn", "c3asp", "c3asn", "c3bsp", "c3bsn"}
MOVING = {"topp", "topn", "c12tp", "c12tn", "c3atp", "c3atn", "c3btp", "c3btn",
          "outp", "outn", "drivep", "driven"}
QUIET = {"vss", "vcm", "vdd"}
KICKED = {"fb_on", "read_late", "a_late", "b_late"}


def rank(net):
    if net in SUMMING:
        return 0
    if net in QUIET:
        return 1
    if net in MOVING:
        return 2
    if net in KICKED:
        return 4
    return 3


# Nets with a free line on both sides and their risers 2 um from any other.
# A kicked gate floats after its kick, and a long neighbour (another kicked
# gate along the band included) would take a share of it.
APART = {"sump", "sumn", "outp", "outn", "topp", "topn",
         "c12tp", "c12tn", "c3atp", "c3atn", "c3btp", "c3btn",
         "c3asp", "c3asn", "c3bsp", "c3bsn"} | KICKED

# nets whose risers are placed first, nearest their tracks
FIRST = ["sump", "sumn", "outp", "outn", "topp", "topn",
         "c12sp", "c12sn", "c3asp", "c3asn", "c3bsp", "c3bsn",
         "c12tp", "c12tn", "c3atp", "c3atn", "c3btp", "c3btn",
         "fb_on", "read_late", "a_late", "b_late"]


def make_item(pcells, devices, entry, gate_up):
    swap = entry.endswith("~")
    name = entry.rstrip("~")
    half = None
    if name[-2:] in ("/a", "/b"):
        name, half = name[:-2], name[-1]
    device = devices.get(name)
    if device is None:
        print(f"flodex_filter.py: {name} is not in the netlists, left out")
        return None
    if device.model == "rppd":
        return resistor_item(pcells, device)
    if device.model == "cap_cmim":
        return mim_item(pcells, device)
    nets = list(device.nets)
    if swap:
        nets[0], nets[2] = nets[2], nets[0]
    if half is None:
        return mos_item(pcells, device, gate_up, nets)
    if device.ng % 2:
        if half == "b":
            print(f"flodex_filter.py: {name} has {device.ng} fingers, drawn whole, not as a quad")
            return None
        return mos_item(pcells, device, gate_up, nets)
    return mos_item(pcells, device, gate_up, nets, name=f"{name}_{half}",
                    w=device.w / 2, ng=device.ng // 2)


def build_rows(pcells, devices, spec, used, placed):
    rows = []
    for name, kind, flip, gate_up, entries in spec:
        items = []
        for entry in entries:
            item = make_item(pcells, devices, entry, gate_up)
            key = entry.rstrip("~")
            if key in placed:
                raise ValueError(f"{key} is placed twice")
            placed.add(key)
            used.add(key.split("/")[0])
            if item is not None:
                items.append(item)
        if not items:
            continue
        tie = None
        if kind == "nmos":
            tie = ("vss", "nmos")
        elif kind == "pmos":
            wells = {i.well for i in items if i.well}
            tie = (wells.pop(), "pmos")
        rows.append(Row(name, items, flip, tie))
    return rows


def check_quads(rows):
    """Both devices of a quad must have the same centroid."""
    halves = {}
    for row in rows:
        for item in row.items:
            if item.name[-2:] in ("_a", "_b"):
                halves.setdefault(item.name[:-2], []).append(
                    (row.name, item.x + item.width / 2, row.flip))
    quads = {}
    for name, parts in halves.items():
        if len(parts) == 2:
            key = tuple(sorted(p[0] for p in parts))
            quads.setdefault(key, []).append((name, sum(p[1] for p in parts) / 2))
    for key, devices in quads.items():
        centres = {round(x, 2) for name, x in devices}
        if len(devices) != 2 or len(centres) != 1:
            raise ValueError(f"quad in rows {key} is not common-centroid: {devices}")


def build(output):
    ports, device_list = read_devices()
    devices = {d.name: d for d in device_list}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    pcells = PCells(library)
    used, placed = set(), set()

    # capacitor array against the schematic
    counts = {}
    for line in MAP:
        for letter in line:
            counts[letter] = counts.get(letter, 0) + 1
    for letter, (name, top_net, bottom_net) in CAPACITORS.items():
        if not name:
            continue
        device = devices[name]
        if device.nets != [top_net, bottom_net]:
            raise ValueError(f"{name}: nets {device.nets} against the map's {top_net} {bottom_net}")
        units = device.w * device.l / UNIT ** 2
        if abs(units - counts.get(letter, 0)) > 0.02 * units:
            print(f"flodex_filter.py: {name} is {units:.2f} units, the map has {counts.get(letter, 0)}")
        used.add(name)
    nets = {letter: (top, bottom) for letter, (name, top, bottom) in CAPACITORS.items()}
    upper = Row("upper", [array_half(pcells, "array_upper", MAP[:UPPER_ROWS], nets)])
    lower = Row("lower", [array_half(pcells, "array_lower", MAP[UPPER_ROWS:][::-1], nets)],
                flip=True)

    band = build_rows(pcells, devices, [BAND], used, placed)[0]
    upper_rows = build_rows(pcells, devices, UPPER, used, placed)
    lower_rows = build_rows(pcells, devices, LOWER, used, placed)
    check_quads(upper_rows + lower_rows)

    # A MOS that the rows do not name, added to a netlist since, goes to a
    # row of its kind at the bottom, so the layout still matches.
    spare = [d for d in device_list if d.name not in used]
    extra = []
    for kind, model, flip in (("nmos", "sg13_lv_nmos", False), ("pmos", "sg13_lv_pmos", True)):
        names = [d.name for d in spare if d.model == model]
        if names:
            print(f"flodex_filter.py: not in the rows, drawn in a spare row: {' '.join(names)}")
            extra += build_rows(pcells, devices, [(f"S{kind}", kind, flip, True, names)],
                                used, placed)
    spare = [d for d in device_list if d.name not in used]
    if spare:
        raise ValueError("no row for " + " ".join(d.name for d in spare))
    lower_rows += extra

    floorplan = Floorplan(rank, APART)
    channel_u = Channel("U")
    channel_m = Channel("M")
    for row in (upper, lower, band):
        row.build(0.0)
    x_right = upper.x1 + 2.0
    for row in upper_rows + lower_rows:
        row.build(x_right)
    width = max(r.x1 for r in upper_rows + lower_rows + [band])
    x_end = snap(width + 1.0)
    floorplan.stack([channel_m, band, channel_u, upper], 0.0, x_end)
    floorplan.stack([lower, channel_m], 0.0, x_end)
    stack = [channel_u]
    for index, row in enumerate(upper_rows):
        stack += [row, Channel(f"U{index + 1}")]
    floorplan.stack(stack, x_right, x_end)
    stack = [channel_m]
    for index, row in enumerate(lower_rows):
        stack += [row, Channel(f"M{index + 1}")]
    floorplan.stack(stack[::-1], x_right, x_end)

    floorplan.register()
    floorplan.place(channel_m, 0.0)
    floorplan.route(FIRST)

    top = gdstk.Cell("flodex_filter")
    floorplan.draw(top)
    for net in ports:
        floorplan.label(top, net, True)
    for net in ("sump", "sumn", "outp", "outn"):
        floorplan.label(top, net, False)
    library.add(top)
    names = {c.name for c in library.cells}
    for cell in top.dependencies(True):
        if cell.name not in names:
            library.add(cell)
            names.add(cell.name)
    output.parent.mkdir(parents=True, exist_ok=True)
    # The epoch as the file date keeps the file the same from run to run.
    library.write_gds(str(output), timestamp=datetime.datetime(1970, 1, 1))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"flodex_filter.py: {output.relative_to(ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return floorplan


def main():
    parser = argparse.ArgumentParser(description="Draws the filter core from its netlists.")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args()
    build(args.out.resolve())


if __name__ == "__main__":
    main()
