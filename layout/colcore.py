import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
KLAYOUT_PYTHON = os.path.join(KIT, "libs.tech/klayout/python")
sys.path += [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = os.path.join(ROOT, "build/layout/colcore.gds")

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)

VIA = 0.19
PAD = (0.30, 0.32)           # Metal1 landing for Via1, meets the 0.09 um2 minimum area
TRACK_PITCH = 0.5
DEVICE_GAP = 1.4             # active to active, leaves 0.5 um between Metal2 stubs
TAP_GAP = 1.0


# DEVICE SIZES FROM THE SCHEMATIC
def read_sizes():
    sizes = {}
    for block in ["cell8t", "precharge", "sense", "store"]:
        with open(os.path.join(ROOT, "spice", block + ".sp")) as deck:
            for line in deck:
                fields = line.split(";")[0].split()
                if not fields or not fields[0].lower().startswith("x"):
                    continue
                if not any(f.startswith("sg13_lv_") for f in fields):
                    continue
                params = dict(re.findall(r"(\w+)=([\d.]+)u", " ".join(fields)))
                sizes[block + "." + fields[0]] = (float(params["w"]), float(params["l"]))
    return sizes


SIZES = read_sizes()

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("colcore")
target = [top]                # a scratch cell while a row is measured


def rect(layer, x0, y0, x1, y1):
    target[0].shapes(layout.layer(*layer)).insert(pya.DBox(x0, y0, x1, y1))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square(VIA1, x, y, VIA)


def via2(x, y):
    square(VIA2, x, y, VIA)


def via3(x, y):
    square(VIA3, x, y, VIA)


def pad(x, y):
    rect(METAL1, x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)


def layer_box(cell, layer):
    return pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).bbox().to_dtype(layout.dbu)


# PLACED ITEMS
# Every item returns its pins as (net, x, y): a Via1 on Metal1 at (x, y), from where a Metal2
# stub rises to the net's track in the channel above the row.

def mos(kind, name, left, gate, right, x, y):
    w, l = SIZES[name]
    pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": 1})
    target[0].insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
    active = layer_box(pcell, ACTIV)
    poly = layer_box(pcell, GATPOLY)
    strips = sorted(pya.Region(pcell.begin_shapes_rec(layout.layer(*METAL1))).merged().each(),
                    key=lambda p: p.bbox().left)
    left_strip = strips[0].bbox().to_dtype(layout.dbu)
    right_strip = strips[-1].bbox().to_dtype(layout.dbu)

    # source and drain pads beside the active, jogged in on Metal1
    xl = x + active.left - 0.40
    xr = x + active.right + 0.40
    yp = y + 0.15
    rect(METAL1, xl - PAD[0] / 2, yp - PAD[1] / 2, x + left_strip.right, yp + PAD[1] / 2)
    rect(METAL1, x + right_strip.left, yp - PAD[1] / 2, xr + PAD[0] / 2, yp + PAD[1] / 2)

    # gate contact above the active
    xg = x + poly.center().x
    yg = y + active.top + 0.48
    half = max(0.15, l / 2)
    rect(GATPOLY, x + poly.left, y + poly.top - 0.01, x + poly.right, yg)
    rect(GATPOLY, xg - half, yg - 0.15, xg + half, yg + 0.15)
    square(CONT, xg, yg, 0.16)
    pad(xg, yg)

    return [(left, xl, yp), (gate, xg, yg), (right, xr, yp)], x + active.right, y + active.top


def place(kind, name, x0, y0, poly_left=None):
    """One device of the kit's PCell at (x0, y0), or with its gate's left edge at poly_left: its gate and its
    left and right Metal1 strips, in place."""
    w, l = SIZES[name]
    pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": 1})
    if poly_left is not None:
        # under 0.3 um the PCell widens its contact ends and moves the gate
        x0 = poly_left - layer_box(pcell, GATPOLY).left
    target[0].insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x0, y0)))
    strips = sorted(pya.Region(pcell.begin_shapes_rec(layout.layer(*METAL1))).merged().each(),
                    key=lambda p: p.bbox().left)
    moved = lambda box: box.moved(x0, y0)
    return (moved(layer_box(pcell, GATPOLY)), moved(strips[0].bbox().to_dtype(layout.dbu)),
            moved(strips[-1].bbox().to_dtype(layout.dbu)))


def tap(kind, net, x, y):
    if kind == "ptap":
        pcell = layout.create_cell("ptap1", "SG13_dev", {})
        target[0].insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
    else:
        # n+ tie drawn by hand, because the kit's ntap1 adds a buried layer
        rect(ACTIV, x, y, x + 0.78, y + 0.78)
        for cx in (0.22, 0.56):
            for cy in (0.22, 0.56):
                square(CONT, x + cx, y + cy, 0.16)
        rect(METAL1, x + 0.14, y + 0.09, x + 0.64, y + 0.69)
    return [(net, x + 0.39, y + 0.39)], x + 0.78, y + 0.78


class Row:
    """One row of devices with its routing channel of Metal3 tracks above.

    The channel may pass over the devices named in beneath, so a tall device does not lengthen
    the stubs of its neighbours.
    """

    def __init__(self, name, y, x, items, anchor=None, beneath=()):
        self.name = name
        self.pins = []
        self.jogged = set()
        self.nwell = []
        right = x
        height = 0.0
        clear = 0.0
        gap = 0.0
        run = None
        for item in items:
            kind = item[0]
            x = right + gap
            if kind in ("ptap", "ntap"):
                pins, right, item_top = tap(kind, item[1], x, y)
                gap = TAP_GAP
            else:
                pins, right, item_top = mos(*item, x, y)
                gap = DEVICE_GAP
            if kind in ("pmos", "ntap"):
                if run is None:
                    run = [x, right, item_top]
                    self.nwell.append(run)
                run[1], run[2] = right, max(run[2], item_top)
            else:
                run = None
            if anchor is not None and item[1] == anchor[0]:
                self.anchor = [p for p in pins if p[0] == anchor[1]][-1]
            self.pins += pins
            height = max(height, item_top - y + 0.64)
            if item[1] not in beneath:
                clear = max(clear, item_top - y + 0.64)
        for x0, x1, y1 in self.nwell:
            rect(NWELL, x0 - 0.31, y - 0.31, x1 + 0.31, y1 + 0.31)
        self.channel = y + clear + 0.6
        self.ceiling = y + height
        self.nets = list(dict.fromkeys(p[0] for p in self.pins))

    def route(self, tracks=None, skip=()):
        """Draws a stub from every pin to its net's track, except for the nets in skip.

        Without a list of tracks, every net of the row gets one, in the order of its first pin.
        """
        tracks = self.nets if tracks is None else tracks
        self.tracks = {}
        self.spans = {}
        for index, net in enumerate(tracks):
            yt = self.channel + index * TRACK_PITCH
            xs = []
            for pin_net, x, y in self.pins:
                if pin_net != net:
                    continue
                if (x, y) not in self.jogged:
                    via1(x, y)
                rect(METAL2, x - 0.1, min(y, yt) - 0.15, x + 0.1, max(y, yt) + 0.15)
                via2(x, yt)
                xs.append(x)
            self.tracks[net] = yt
            self.spans[net] = [min(xs), max(xs)]
        stubs = sorted((x, min(y, self.tracks.get(net, y)), max(y, self.tracks.get(net, y)), net)
                       for net, x, y in self.pins if net not in skip)
        for a, b in zip(stubs, stubs[1:]):
            if b[0] - a[0] < 0.42 and a[1] < b[2] + 0.5 and b[1] < a[2] + 0.5 and a[0] != b[0]:
                raise SystemExit(f"row {self.name}: stubs of {a[3]} and {b[3]} collide at x = {a[0]:.2f}")
        missing = {p[0] for p in self.pins} - set(tracks) - set(skip)
        if missing:
            raise SystemExit(f"row {self.name}: no track for {sorted(missing)}")
        self.top = max(self.channel + len(tracks) * TRACK_PITCH, self.ceiling + 0.6)

    def finish(self):
        for net, yt in self.tracks.items():
            x0, x1 = self.spans[net]
            grow = max(0.15, math.ceil((0.8 - (x1 - x0)) / 0.01) * 0.005)    # 0.144 um2 minimum area
            rect(METAL3, x0 - grow, yt - 0.1, x1 + grow, yt + 0.1)


class Latch(Row):
    """The sample latch M and its rail drivers as inverter columns, which keeps sd and sn short.

    Gates are contacted in the gap between the nMOS and the pMOS, where sd, sn and CLKB cross on
    Metal2, each at its own height.
    """

    PITCH = 1.6

    def __init__(self, name, y, x, columns):
        self.name = name
        self.pins = []
        self.down = []                # pins that drop to the input row's channel
        self.jogged = set()
        wn = max(SIZES[c[1] if isinstance(c[1], str) else c[1][1]][0] for c in columns)
        wp = max(SIZES[c[0]][0] for c in columns)
        levels = {}
        for net in dict.fromkeys(c[2] for c in columns):
            levels[net] = y + wn + 0.45 + 0.55 * len(levels)
        yp = max(levels.values()) + 0.45
        vdd_rail = yp + wp + 0.45
        vss_rail = y - 1.2
        buses = {net: [] for net in levels}
        drains = {c[3] for c in columns}

        def device(kind, name, x0, y0, poly_left=None):
            return (*place(kind, name, x0, y0, poly_left), SIZES[name][0])

        def gate_pad(poly, level):
            xc = poly.left - 0.19
            rect(GATPOLY, poly.left - 0.34, level - 0.15, poly.right, level + 0.15)
            square(CONT, xc, level, 0.16)
            pad(xc, level)
            return xc

        for index, (p_name, n_name, gate, drain, n_source) in enumerate(columns):
            cx = x + index * self.PITCH
            joined = isinstance(n_name, str)
            p_poly, p_source_strip, p_drain_strip, p_w = device("pmos", p_name, cx, yp)
            n_poly, n_source_strip, n_drain_strip, n_w = device("nmos", n_name if joined else n_name[1], cx, y,
                                                                p_poly.left if joined else None)
            xd = (p_drain_strip.left + p_drain_strip.right) / 2

            # gates
            if joined:
                rect(GATPOLY, n_poly.left, n_poly.top - 0.01, n_poly.right, p_poly.bottom + 0.01)
            else:
                # dummy nMOS: gate, source and drain all on VSS under one Metal1 piece
                gc = n_poly.center().x
                rect(GATPOLY, n_poly.left, y - 0.50, n_poly.right, n_poly.bottom + 0.01)
                rect(GATPOLY, gc - 0.15, y - 0.50, gc + 0.15, y - 0.20)
                square(CONT, gc, y - 0.35, 0.16)
                rect(METAL1, n_source_strip.left, vss_rail, n_drain_strip.right, y + 0.02)
                rect(GATPOLY, p_poly.left, levels[gate], p_poly.right, p_poly.bottom + 0.01)
            xc = gate_pad(p_poly, levels[gate])
            buses[gate].append(xc)

            # drains
            if joined:
                rect(METAL1, xd - 0.15, y + n_w - 0.05, xd + 0.15, yp + 0.05)
            else:
                rect(METAL1, xd - 0.15, levels[drain] - 0.2, xd + 0.15, yp + 0.05)
            if drain in levels:
                buses[drain].append(xd)
            else:
                pad(xd, yp + p_w - 0.16)
                self.pins.append((drain, xd, yp + p_w - 0.16))

            # sources
            rect(METAL1, p_source_strip.left, yp + p_w - 0.02, p_source_strip.right, vdd_rail)
            if n_source == "VSS":
                rect(METAL1, n_source_strip.left, vss_rail, n_source_strip.right, y + 0.02)
            elif n_source:
                xs = (n_source_strip.left + n_source_strip.right) / 2
                rect(METAL1, n_source_strip.left, y - 0.35, n_source_strip.right, y + 0.02)
                pad(xs, y - 0.35)
                self.down.append((n_source, xs, y - 0.35))
        right = x + (len(columns) - 1) * self.PITCH + 0.81

        # buses across the gap
        for net, xs in buses.items():
            level = levels[net]
            for xb in xs:
                via1(xb, level)
            end = max(xs)
            if net not in drains:
                end = right + 0.6
                self.down.append((net, end, level))
                self.jogged.add((end, level))
            rect(METAL2, min(xs) - 0.15, level - 0.1, end + 0.15, level + 0.1)

        # rails, n-tie and well
        rect(METAL1, x - 2.2, vdd_rail, right + 1.2, vdd_rail + 0.4)
        rect(METAL1, x - 1.4, vss_rail - 0.4, right + 0.2, vss_rail)
        tap("ntap", "VDD", x - 2.0, yp)
        rect(METAL1, x - 1.86, yp + 0.6, x - 1.36, vdd_rail + 0.1)
        rect(NWELL, x - 2.31, yp - 0.31, right + 0.31, max(yp + wp, yp + 0.78) + 0.31)
        self.pins.append(("VDD", right + 0.9, vdd_rail + 0.2))
        self.down.append(("VSS", x - 1.1, vss_rail - 0.2))

        self.ceiling = vdd_rail + 0.4
        self.channel = self.ceiling + 0.6


class Tracks:
    """Metal3 tracks of a block at the heights of its Metal2 buses, for the jumpers."""

    def __init__(self, name, top, reach):
        self.name = name
        self.top = top
        self.reach = reach            # x range of the jumpers a track may run to, clear of a neighbour
        self.pins = []
        self.tracks = {}
        self.spans = {}

    def add(self, net, x, y):
        via2(x, y)
        self.pins.append((net, x, y))
        self.tracks[net] = y
        self.spans[net] = [x, x]

    finish = Row.finish


PITCH = 1.7                   # keeps 0.31 um between the pSD of the 0.25 um loads


class Block:
    """Devices in columns: a pMOS tier under the VDD rail and nMOS tiers down to the VSS rail.

    Every device takes its gate and strips into the gap above or below it (dirs gives left strip,
    gate and right strip, u or d), where each net runs on Metal2 at its own slot. Nets that never
    meet in x share a slot. A strip line goes on to the first gap that holds its net, so it can
    pass an empty place in a tier. A strip marked s joins the facing strip of the next column on
    Metal1, for the inner node of a stacked pair.
    """

    SLOT = 0.55
    MARGIN = 0.6

    def __init__(self, name, x, y, columns, gaps, external, reach=(-math.inf, math.inf), pitch=PITCH):
        self.name = name
        self.pitch = pitch
        self.metal1 = []
        self.buses = {}
        tiers = len(columns[0])
        heights = [max([self.height(column[t]) for column in columns if column[t]] + [0.3])
                   for t in range(tiers)]
        slot_of = {}

        # heights, bottom up
        self.vss_rail = y
        cursor = y + 0.4
        bottoms = [0.0] * tiers
        for t in reversed(range(tiers)):
            slots = gaps[t]
            gap_top = cursor + 2 * self.MARGIN + self.SLOT * max(len(slots) - 1, 0)
            for k, nets in enumerate(slots):
                for net in nets:
                    slot_of[(t, net)] = gap_top - self.MARGIN - k * self.SLOT
            bottoms[t] = gap_top
            cursor = gap_top + heights[t]
        self.vdd_rail = cursor + 0.45
        self.top = self.vdd_rail + 0.4
        self.right = x + len(columns) * self.pitch

        def find(net, tier, up):
            """The gap level a line from this tier reaches, or a rail."""
            gap = tier - 1 if up else tier
            while 0 <= gap < tiers:
                if (gap, net) in slot_of:
                    return gap, slot_of[(gap, net)]
                gap += -1 if up else 1
            rail = "VDD" if up else "VSS"
            if net != rail:
                raise SystemExit(f"block {name}: no slot for {net} {'above' if up else 'below'} tier {tier}")
            return None, self.vdd_rail if up else self.vss_rail + 0.4

        def line(net, xs, edge, tier, up):
            gap, level = find(net, tier, up)
            if gap is None:
                box = (xs - 0.15, edge - 0.05, xs + 0.15, level + 0.05) if up else \
                      (xs - 0.15, level - 0.05, xs + 0.15, edge + 0.05)
            else:
                box = (xs - 0.15, edge - 0.05, xs + 0.15, level + 0.16) if up else \
                      (xs - 0.15, level - 0.16, xs + 0.15, edge + 0.05)
                self.via(gap, net, xs, level)
            self.draw(net, *box)

        beside = {}                   # right strips that join the next column's left strip on Metal1
        for index, column in enumerate(columns):
            x_poly = x + index * self.pitch + 0.34
            for t, entry in enumerate(column):
                if entry is None:
                    continue
                kind = "pmos" if t == 0 else "nmos"
                yb = bottoms[t]
                if entry[0] in ("ntap", "ptap"):
                    tap(entry[0], "VDD" if t == 0 else "VSS", x_poly - 0.34, yb)
                    self.metal1.append(((x_poly - 0.34, yb, x_poly + 0.44, yb + 0.78), "VDD" if t == 0 else "VSS"))
                    for way in entry[1]:
                        line("VDD" if t == 0 else "VSS", x_poly + 0.05, yb + 0.39, t, way == "u")
                    continue
                if entry[0] == "dummy":
                    self.dummy(kind, entry[1], x_poly, yb, entry[2] == "u", find, t)
                    continue
                device, left, gate, right, dirs = entry
                poly, left_strip, right_strip = self.device(kind, device, x_poly, yb)
                for strip, net in ((left_strip, left), (right_strip, right)):
                    self.metal1.append(((strip.left, strip.bottom, strip.right, strip.top), net))
                for net, strip, way in ((left, left_strip, dirs[0]), (right, right_strip, dirs[2])):
                    if way == "s":
                        continue
                    up = way == "u"
                    line(net, (strip.left + strip.right) / 2, strip.top if up else strip.bottom, t, up)
                if dirs[0] == "s":
                    net, strip = beside.pop((t, index - 1))
                    if net != left:
                        raise SystemExit(f"block {name}: {device} meets {net} beside it")
                    self.draw(net, strip.left, max(strip.bottom, left_strip.bottom), left_strip.right,
                              min(strip.top, left_strip.top))
                if dirs[2] == "s":
                    beside[(t, index)] = (right, right_strip)

                # gate pad beside the strip that leaves the other way
                up = dirs[1] == "u"
                on_right = dirs[0] == dirs[1]
                if on_right and dirs[2] == dirs[1]:
                    raise SystemExit(f"block {name}: {device} has no room for its gate")
                gap, level = find(gate, t, up)
                if gap is None:
                    level = level - 0.4 if up else level + 0.4
                xc = poly.right + 0.19 if on_right else poly.left - 0.19
                if up:
                    rect(GATPOLY, poly.left, poly.top - 0.01, poly.right, level + 0.15)
                else:
                    rect(GATPOLY, poly.left, level - 0.15, poly.right, poly.bottom + 0.01)
                rect(GATPOLY, min(xc - 0.15, poly.left), level - 0.15, max(xc + 0.15, poly.right), level + 0.15)
                square(CONT, xc, level, 0.16)
                if gap is None and up:
                    self.draw(gate, xc - 0.15, level - 0.16, xc + 0.15, self.vdd_rail + 0.05)
                elif gap is None:
                    self.draw(gate, xc - 0.15, self.vss_rail + 0.35, xc + 0.15, level + 0.16)
                else:
                    self.draw(gate, xc - 0.15, level - 0.16, xc + 0.15, level + 0.16)
                    self.via(gap, gate, xc, level)

        # buses
        for (gap, net), xs in self.buses.items():
            level = slot_of[(gap, net)]
            x0, x1 = min(xs) - 0.15, max(xs) + 0.15
            if x1 - x0 < 0.8:
                x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
            rect(METAL2, x0, level - 0.1, x1, level + 0.1)

        # rails and well
        left, right = x - 0.2, self.right
        self.draw("VSS", left, self.vss_rail, right, self.vss_rail + 0.4)
        self.draw("VDD", left, self.vdd_rail, right, self.vdd_rail + 0.4)
        rect(NWELL, x - 0.31, bottoms[0] - 0.31, self.right - self.pitch + 1.2, bottoms[0] + heights[0] + 0.31)
        self.check()

        # tracks for the jumpers
        self.rows = []
        rails = Tracks(name + ".rails", self.top, reach)
        for net, yr in (("VSS", self.vss_rail + 0.2), ("VDD", self.vdd_rail + 0.2)):
            xr = x + 0.4
            via1(xr, yr)
            rect(METAL2, xr - 0.4, yr - 0.1, xr + 0.4, yr + 0.1)
            rails.add(net, xr, yr)
        self.rows.append(rails)
        for gap in range(tiers):
            tracks = Tracks(f"{name}.gap{gap}", self.top, reach)
            for (g, net), xs in self.buses.items():
                if g == gap and net in external:
                    xs = sorted(xs)
                    tracks.add(net, xs[len(xs) // 2], slot_of[(g, net)])
                    tracks.pins += [(net, xb, slot_of[(g, net)]) for xb in xs]
            if tracks.tracks:
                self.rows.append(tracks)

    @staticmethod
    def height(entry):
        if entry[0] in ("ntap", "ptap"):
            return 0.78
        w = SIZES[entry[1] if entry[0] == "dummy" else entry[0]][0]
        return max(w, 0.3)

    def via(self, gap, net, x, level):
        """Via1 onto the bus, unless a device beside it in the column has put one there already."""
        xs = self.buses.setdefault((gap, net), [])
        if all(abs(x - other) > 0.45 for other in xs):
            via1(x, level)
            xs.append(x)

    def draw(self, net, x0, y0, x1, y1):
        rect(METAL1, x0, y0, x1, y1)
        self.metal1.append(((x0, y0, x1, y1), net))

    def device(self, kind, name, x_poly, y):
        return place(kind, name, 0.0, y, x_poly)

    def dummy(self, kind, like, x_poly, y, up, find, tier):
        """Gate, source and drain on the rail under one Metal1 piece."""
        rail = "VDD" if kind == "pmos" else "VSS"
        poly, left_strip, right_strip = self.device(kind, like, x_poly, y)
        gc = poly.center().x
        if up:
            edge = max(poly.top, left_strip.top)
            rect(GATPOLY, poly.left, poly.top - 0.01, poly.right, edge + 0.50)
            rect(GATPOLY, gc - 0.15, edge + 0.20, gc + 0.15, edge + 0.50)
            square(CONT, gc, edge + 0.35, 0.16)
        else:
            edge = min(poly.bottom, left_strip.bottom)
            rect(GATPOLY, poly.left, edge - 0.50, poly.right, poly.bottom + 0.01)
            rect(GATPOLY, gc - 0.15, edge - 0.50, gc + 0.15, edge - 0.20)
            square(CONT, gc, edge - 0.35, 0.16)
        gap, level = find(rail, tier, up)
        if up:
            box = (left_strip.left, left_strip.top - 0.05, right_strip.right,
                   level + (0.16 if gap is not None else 0.05))
        else:
            box = (left_strip.left, level - (0.16 if gap is not None else 0.05), right_strip.right,
                   left_strip.bottom + 0.05)
        self.draw(rail, *box)
        if gap is not None:
            self.via(gap, rail, (left_strip.left + right_strip.right) / 2, level)

    def check(self):
        """Metal1 of different nets closer than the 0.18 um spacing."""
        shapes = self.metal1
        for i, (a, net_a) in enumerate(shapes):
            for b, net_b in shapes[i + 1:]:
                if net_a == net_b:
                    continue
                if a[0] < b[2] + 0.18 and b[0] < a[2] + 0.18 and a[1] < b[3] + 0.18 and b[1] < a[3] + 0.18:
                    raise SystemExit(f"block {self.name}: Metal1 of {net_a} and {net_b} meet near "
                                     f"({max(a[0], b[0]):.2f}, {max(a[1], b[1]):.2f})")


# BITCELL ROWS
def bitcell(prefix, wwl, rwl):
    return [
        ("ptap", "VSS"),
        ("nmos", "cell8t.xwa_q", "WBL", wwl, prefix + "q"),
        ("nmos", "cell8t.xpd_q", prefix + "q", prefix + "qb", "VSS"),
        ("nmos", "cell8t.xrd", "VSS", prefix + "qb", prefix + "rs"),
        ("nmos", "cell8t.xra", prefix + "rs", rwl, "RBL"),
        ("nmos", "cell8t.xpd_qb", "VSS", prefix + "q", prefix + "qb"),
        ("nmos", "cell8t.xwa_qb", prefix + "qb", wwl, "WBLB"),
        ("ntap", "VDD"),
        ("pmos", "cell8t.xpu_q", "VDD", prefix + "qb", prefix + "q"),
        ("pmos", "cell8t.xpu_qb", prefix + "qb", prefix + "q", "VDD"),
    ]


def bitcell_tracks(prefix, wwl, rwl):
    return ["VSS", "WBL", wwl, prefix + "q", prefix + "qb", prefix + "rs", rwl, "WBLB", "VDD"]


# The soc inverter sits between the sense devices and SO takes the lowest track, because every
# femtofarad on SO slows the read. soc carries the long route to the captures and the look-back stage.
PERIPHERY = [
    ("ptap", "VSS"),
    ("nmos", "sense.xhold", "VSS", "hold", "foot"),
    ("nmos", "sense.xdown", "foot", "RBL", "SO"),
    ("nmos", "store.xsocn", "VSS", "SO", "soc"),
    ("ntap", "VDD"),
    ("pmos", "store.xsocp", "soc", "SO", "VDD"),
    ("pmos", "sense.xup", "VDD", "RBL", "SO"),
    ("pmos", "precharge.xkeep", "VDD", "SO", "RBL"),
    ("pmos", "precharge.xpch", "VDD", "pcb", "RBL"),
]
PERIPHERY_TRACKS = ["SO", "VSS", "foot", "hold", "pcb", "soc", "VDD", "RBL"]




# STORE
# Matched devices are drawn in one orientation, each side between the same neighbours: a dummy
# takes the place of the other side at either end. netgen drops the shorted dummies.
def dummy(kind, like):
    rail = "VSS" if kind == "nmos" else "VDD"
    return (kind, like, rail, rail, rail)


def matched(side_a, side_b):
    kind = side_a[0][0]
    return [dummy(kind, side_a[-1][1])] + side_a + side_b + [dummy(kind, side_b[0][1])]


def stage(names, gate, inner, out, vdd="VDD", vss="VSS"):
    """Stacked pair of pMOS and of nMOS, names in the order upper and lower, for a slow edge."""
    p_upper, p_lower, n_upper, n_lower = ["store." + n for n in names]
    return ([("pmos", p_lower, vdd, gate, inner + "s"), ("pmos", p_upper, inner + "s", gate, out)],
            [("nmos", n_upper, inner + "t", gate, out), ("nmos", n_lower, vss, gate, inner + "t")])


def inverter(p_name, n_name, gate, out):
    return [("pmos", "store." + p_name, "VDD", gate, out)], [("nmos", "store." + n_name, "VSS", gate, out)]


def store_input():
    lb_p, lb_n = stage(["xlb2p", "xlb1p", "xlb1n", "xlb2n"], "soc", "lb1", "lb1")
    lb3_p, lb3_n = inverter("xlb3p", "xlb3n", "lb1", "sob")
    sob_p, sob_n = inverter("xsobp", "xsobn", "sob", "sod")
    pair = matched([("nmos", "store.xind", "st", "sod", "xd")], [("nmos", "store.xinn", "st", "sob", "xn")])
    return (
        # the stacked stage and the inverter it drives sit together, because lb1 is weakly driven
        [("ntap", "VDD")] + lb_p + lb3_p + [("ptap", "VSS")] + lb_n + lb3_n
        + [("ntap", "VDD")] + sob_p
        + [("pmos", "store.xrxd", "VDD", "CLKB", "xd"), ("pmos", "store.xrxn", "VDD", "CLKB", "xn")]
        + [("ptap", "VSS")] + sob_n + pair + [("ptap", "VSS")]
        + [("nmos", "store.xtail", "stc", "CLKB", "st"), ("nmos", "store.xcut", "VSS", "VDD", "stc"),
           ("nmos", "store.xkpd", "st", "CLKB", "xd"), ("nmos", "store.xkpn", "st", "CLKB", "xn")]
    )


# Columns of pMOS, nMOS, gate, drain and nMOS source. Both cross-coupled pairs sit between the
# reset pMOS and a dummy nMOS of the pair's size, so each device sees the same neighbours.
LATCH = [
    ("store.xmdp", "store.xmdn", "sd", "md", "VSS"),
    ("store.xrsd", ("dummy", "store.xxnd"), "CLKB", "sd", None),
    ("store.xxpd", "store.xxnd", "sn", "sd", "xd"),
    ("store.xxpn", "store.xxnn", "sd", "sn", "xn"),
    ("store.xrsn", ("dummy", "store.xxnn"), "CLKB", "sn", None),
    ("store.xmnp", "store.xmnn", "sn", "mn", "VSS"),
]
LATCH_TRACKS = ["VDD", "md", "mn"]


def delay_columns():
    """Stacked pairs for the record delay: the outer devices share a column, the inner ones the next."""
    columns = NTAP_SHORT[:]
    for k, gate in ((1, "CLKB"), (2, "d1"), (3, "d2")):
        out = f"d{k}"
        name = lambda suffix: "store.x" + out + suffix
        columns += [((name("p"), "VDD", gate, out + "s", "uds"), (name("m"), "VSS", gate, out + "t", "dus")),
                    ((name("q"), out + "s", gate, out, "sdd"), (name("n"), out + "t", gate, out, "suu"))]
    columns += [(("store.xd4p", "VDD", "d3", "fclk", "udd"), ("store.xd4n", "VSS", "d3", "fclk", "duu")),
                (None, ("ptap", "d"))]
    return columns


DELAY_SLOTS = [[["CLKB"], ["fclk"], ["d1", "d3"], ["d2"]], []]


def gate_columns():
    """Precharge gate and the HOLD gate with its pcbb inverter and slow hs stage."""
    return NTAP_SHORT + [
        (("store.xpga", "VDD", "CLKB", "pcb", "udd"), ("store.xpgd", "VSS", "CLKB", "pgt", "dus")),
        (("store.xpgb", "VDD", "md", "pcb", "udd"), ("store.xpgc", "pgt", "md", "pcb", "suu")),
        (None, ("store.xhnf", "VSS", "CLKB", "hne", "dus")),
        (None, ("store.xhne", "hne", "md", "hold", "suu")),
        (("store.xhna", "VDD", "pcbb", "holdn", "uds"), ("store.xhnc", "VSS", "pcbb", "hold", "duu")),
        (("store.xhnb", "holdn", "hs", "hold", "sdd"), ("store.xhnd", "VSS", "hs", "hold", "duu")),
        (("store.xhip", "VDD", "pcb", "pcbb", "udd"), ("store.xhin", "VSS", "pcb", "pcbb", "duu")),
        (("store.xhsp", "VDD", "pcb", "hss", "uds"), ("store.xhsm", "VSS", "pcb", "hst", "dus")),
        (("store.xhsq", "hss", "pcb", "hs", "sdd"), ("store.xhsn", "hst", "pcb", "hs", "suu")),
        (None, ("ptap", "d")),
    ]


GATE_SLOTS = [[["pcb"], ["CLKB"], ["md"], ["hold"], ["pcbb"], ["hs"]], []]


def sense_columns(p, clock, outputs, side_a, side_b, hold=None):
    """Columns of pMOS, upper nMOS and lower nMOS for F, ERR or DOUT, with its NAND hold latch.

    A side lists its input devices as (name, gate), or a stacked pair as (upper name, upper gate,
    lower name, lower gate, inner node), which takes two columns joined on Metal1.
    """
    a, b, xa, xb, tail = p + "a", p + "b", p + "xa", p + "xb", p + "t"
    (out_a, inv_a), (out_b, inv_b) = outputs
    pmos = lambda name, gate, drain: ("store.x" + name, "VDD", gate, drain, "udd")
    nmos = lambda name, source, gate, drain: ("store.x" + name, source, gate, drain, "duu")

    def side(entries, drain):
        devices = []
        for entry in entries:
            if len(entry) == 2:
                devices.append(("store.x" + entry[0], drain, entry[1], tail, "udd"))
            else:
                upper, upper_gate, lower, lower_gate, inner = entry
                devices += [("store.x" + upper, drain, upper_gate, inner, "uds"),
                            ("store.x" + lower, inner, lower_gate, tail, "sdd")]
        return devices

    inputs_a, inputs_b = side(side_a, xa), side(side_b, xb)
    # side a ends under the cross-coupled device of a, and a short side a leaves room for the tail
    pairs = [("dummy", inputs_a[-1][0], "d")] + inputs_a + inputs_b + [("dummy", inputs_b[0][0], "d")]
    tail_device = ("store.x" + p + "t", "VSS", clock, tail, "udd")
    if len(inputs_a) < 3:
        lower = [None] * (2 - len(inputs_a)) + [tail_device] + pairs
    else:
        lower = pairs + [tail_device]
    upper = [
        (pmos(p + "rxa", clock, xa), None),
        (pmos(inv_a + "p", a, out_a), nmos(inv_a + "n", "VSS", a, out_a)),
        (pmos(p + "ra", clock, a), ("dummy", f"store.x{p}na", "d")),
        (pmos(p + "la", out_a, a), nmos(p + "na", xa, b, a)),
        (pmos(p + "lb", out_b, b), nmos(p + "nb", xb, a, b)),
        (pmos(p + "rb", clock, b), ("dummy", f"store.x{p}nb", "d")),
        (pmos(inv_b + "p", b, out_b), nmos(inv_b + "n", "VSS", b, out_b)),
        (pmos(p + "rxb", clock, xb), None),
    ]
    # The tap's line to the VSS slot would meet the drain of rxb, which runs down past the empty
    # upper nMOS place, so a tap that lands under rxb moves one column on.
    if len(lower) == len(upper) - 1:
        lower.append(None)
    lower.append(("ptap", "ud"))
    first = []
    if hold:
        out, out_n = hold
        q, r = p + "q", p + "b"
        # the sense node drives the bottom nMOS of each NAND, so its load does not depend on the latch state
        first = [(pmos(q + "1", a, out), ("store.x" + q + "4", "VSS", a, q + "n", "dud")),
                 (pmos(q + "2", out_n, out), nmos(q + "3", q + "n", out_n, out))]
        upper += [(pmos(r + "2", out, out_n), nmos(r + "3", r + "n", out, out_n)),
                  (pmos(r + "1", b, out_n), ("store.x" + r + "4", "VSS", b, r + "n", "dud"))]
    upper = first + upper
    upper += [(None, None)] * max(0, len(first) + len(lower) - len(upper))
    lower = [None] * len(first) + lower
    lower += [None] * (len(upper) - len(lower))
    return [column + (below,) for column, below in zip(upper, lower)]


NTAP = [(("ntap", "u"), None, None)]
NTAP_SHORT = [(("ntap", "u"), None)]


def tall_inverter(p_name, n_name, gate, out):
    """Inverter column for loads in the lower tier: the nMOS sits in the lower tier and the pMOS drain
    and gate run down past the empty upper nMOS place to the gap below."""
    # Where the input has no slot above the lower tier, the pMOS gate runs on over the nMOS gate, so
    # both devices must have the same length.
    return (("store.x" + p_name, "VDD", gate, out, "udd"), None, ("store.x" + n_name, "VSS", gate, out, "udd"))


# F's complement sits at the ERR capture's end nearest its stacked pair. sop and the keep clock sit
# between the captures, as each drives both.
CAPTURES = (NTAP
            + [tall_inverter("fbp", "fbn", "f", "fbar")]
            + sense_columns("e", "CLK", (("es", "es"), ("er", "er")),
                            [("eis", "sop", "eib", "fbar", "esx"), ("eka", "kclk")],
                            [("eic", "soc"), ("eif", "f"), ("ekb", "kclk")], ("ERR", "errb"))
            + NTAP
            + [tall_inverter("kc1p", "kc1n", "CLK", "kcb"), tall_inverter("kc2p", "kc2n", "kcb", "kclk"),
               tall_inverter("sopp", "sopn", "soc", "sop")]
            + sense_columns("d", "CLK", (("ds", "ds"), ("dr", "dr")),
                            [("dia", "soc"), ("dka", "kclk")],
                            [("dib", "sop"), ("dkb", "kclk")], ("DOUT", "doutb"))
            + NTAP)
RECORD = (NTAP
          + sense_columns("f", "fclk", (("f", "fi"), ("fbn", "fj")),
                          [("fia", "md"), ("fda", "VSS"), ("fka", "fkclk")],
                          [("fib", "mn"), ("fio", "VDD"), ("fkb", "fkclk")])
          + [tall_inverter("fk1p", "fk1n", "fclk", "fkb"), tall_inverter("fk2p", "fk2n", "fkb", "fkclk")]
          + NTAP)

# Slots top down in the gaps under the pMOS, the upper and the lower nMOS. The loads' gates cross
# the other side's gate in one column, so es sits above eb and er above ea. Nets with Metal3 tracks
# keep a slot to themselves, because their tracks run on to the jumpers.
CAPTURE_SLOTS = [
    [["ERR", "DOUT"], ["errb", "doutb"], ["CLK"], ["es", "er", "ds", "dr"], ["ea", "da"], ["eb", "db"]],
    [["eqn", "ebn", "dqn", "dbn"], ["VSS"], ["exa", "exb", "dxa", "dxb"]],
    [["et", "dt"], ["soc"], ["f"], ["sop"], ["fbar", "kcb"], ["CLK"], ["kclk"]],
]
RECORD_SLOTS = [
    [["fclk"], ["f"], ["fbn"], ["fa"], ["fb"]],
    [["VSS"], ["fxa", "fxb"]],
    [["ft", "fkb"], ["md"], ["mn"], ["VDD"], ["fkclk"], ["fclk"]],
]
PORTS = ["RBL", "RWL0", "RWL1", "WWL0", "WWL1", "WBL", "WBLB", "CLK", "CLKB", "SO", "DOUT", "ERR", "VDD", "VSS"]


def anchor_x(items, device):
    """Where the RBL pin of a device lands when its row starts at x = 0."""
    scratch = layout.create_cell("scratch")
    target[0] = scratch
    row = Row("scratch", 0.0, 0.0, items, anchor=(device, "RBL"))
    layout.delete_cell(scratch.cell_index())
    target[0] = top
    return row.anchor[1]


# PLACEMENT, BOTTOM UP
def ordered(row, first):
    return list(first) + [net for net in row.nets if net not in first]


rows = []
captures = Block("captures", 0.5, 0.0, CAPTURES, CAPTURE_SLOTS, {"soc", "ERR", "DOUT", "CLK", "f"})
rows += captures.rows
y = captures.top + 1.0

input_row = Row("input", y, 0.5, store_input())
latch_x = [x for net, x, _ in input_row.pins if net == "sod"][-1] - 2.0
latch = Latch("latch", input_row.channel + len(input_row.nets) * TRACK_PITCH + 1.8, latch_x, LATCH)
input_row.route(ordered(input_row, ["sod", "xd", "VSS", "xn", "sob"]))
latch.route(LATCH_TRACKS)
rows += [input_row, latch]

# F sits beside M, under the record delay that clocks it.
record = Block("record", 0.5, input_row.top + 1.0, RECORD, RECORD_SLOTS, {"fclk", "f", "md", "mn", "VDD"},
               reach=(-math.inf, latch_x - 2.7))
if record.right > latch_x - 2.5:
    raise SystemExit("record block runs into the latch")
rows += record.rows

# The latch's xd, xn, CLKB and VSS drop on Metal4 straight onto the tracks of the input row,
# because Metal2 there would cross the input row's stubs.
metal4 = []
pads = []
for net, x, y in latch.down:
    yt = input_row.tracks[net]
    if (x, y) not in latch.jogged:
        via1(x, y)
    rect(METAL2, x - 0.1, y - 0.375, x + 0.1, y + 0.375)
    via2(x, y)
    rect(METAL3, x - 0.1, y - 0.375, x + 0.1, y + 0.375)
    pads.append((net, x - 0.1, y - 0.375, x + 0.1, y + 0.375))
    via3(x, y)
    rect(METAL4, x - 0.1, yt - 0.15, x + 0.1, y + 0.15)
    via3(x, yt)
    metal4.append((x, yt - 0.15, y + 0.15, 0.0))
    span = input_row.spans[net]
    input_row.spans[net] = [min(span[0], x), max(span[1], x)]

# The record delay sits over F, and the gates beside it over M. The 0.5 um devices of the hs stage
# need the wider pitch for their pSD. Their CLKB tracks meet on a jumper in the space between them.
delay_x = 0.5 + len(delay_columns()) * PITCH + 1.6
gates = Block("gates", delay_x, max(latch.top, record.top) + 1.0, gate_columns(), GATE_SLOTS,
              {"CLKB", "md", "pcb", "hold"}, reach=(delay_x - 1.3, math.inf), pitch=2.0)
delay = Block("delay", 0.5, record.top + 1.0, delay_columns(), DELAY_SLOTS, {"CLKB", "fclk"},
              reach=(-math.inf, delay_x - 0.3))
rows += delay.rows + gates.rows
y = max(delay.top, gates.top) + 1.0

# RBL runs as one straight Metal2 line at X_RBL from the upper cell's read access device down to
# the precharge drain; the periphery and cell rows are shifted to put those pins on it.
cell_anchor = anchor_x(bitcell("", "WWL0", "RWL0"), "cell8t.xra")
periphery_anchor = anchor_x(PERIPHERY, "precharge.xpch")
X_RBL = max(cell_anchor, periphery_anchor) + 0.5

periphery = Row("periphery", y + 0.2, X_RBL - periphery_anchor, PERIPHERY, beneath=("precharge.xpch",))
periphery.route(PERIPHERY_TRACKS)

cell0 = Row("cell0", periphery.top + 1.2, X_RBL - cell_anchor, bitcell("c0_", "WWL0", "RWL0"))
cell0.route(bitcell_tracks("c0_", "WWL0", "RWL0"), skip=("RBL",))

cell1 = Row("cell1", cell0.top + 1.2, X_RBL - cell_anchor, bitcell("c1_", "WWL1", "RWL1"))
cell1.route(bitcell_tracks("c1_", "WWL1", "RWL1"), skip=("RBL",))

rows += [periphery, cell0, cell1]

rbl_bottom = periphery.tracks["RBL"] - 0.15
rbl_top = max(y for net, x, y in cell1.pins if net == "RBL") + 0.15
rect(METAL2, X_RBL - 0.1, rbl_bottom, X_RBL + 0.1, rbl_top)
for row in (cell0, cell1):
    for net, x, y in row.pins:
        if net == "RBL":
            via1(x, y)

# JUMPERS AND TRACKS
# Nets shared by rows, and every port, run on vertical Metal4 lines that pass over the rows and drop
# a Via3 onto the net's track in each row. Each line takes the free slot nearest its net's pins;
# the rails get one at either end. A block's tracks run only to the lines within its reach.
# soc runs the height of the core, and a clock line in the next slot would couple onto the captures'
# input while they decide, so soc keeps an empty slot on either side.
SLOT = 0.6
QUIET = {"soc"}
rows_of = {}
for row in rows:
    for net in row.tracks:
        rows_of.setdefault(net, []).append(row)
width = max(max(x for _, x, _ in row.pins) for row in rows)
slots = [SLOT * k for k in range(1, int(width / SLOT) + 2)]


def free(x, y0, y1, clear):
    return all(abs(x - u) > max(clear, other) - 0.01 or y1 + 0.3 < v0 or v1 + 0.3 < y0
               for u, v0, v1, other in metal4)


ends = {}
for net in sorted(rows_of, key=lambda n: (n not in ("VDD", "VSS"), -len(rows_of[n]), n)):
    if net == "RBL" or (len(rows_of[net]) == 1 and net not in PORTS):
        continue
    ys = [row.tracks[net] for row in rows_of[net]]
    y0, y1 = min(ys) - 0.25, max(ys) + 0.25
    y1 = max(y1, y0 + 2.0)
    xs = sorted(x for row in rows_of[net] for pin, x, _ in row.pins if pin == net)
    rails = net in ("VDD", "VSS")
    clear = 2 * SLOT if net in QUIET else SLOT
    reach = lambda row, x: row.reach[0] <= x <= row.reach[1] if isinstance(row, Tracks) else True
    for centre in (xs[0], xs[-1]) if rails else (xs[len(xs) // 2],):
        x = min((s for s in slots
                 if free(s, y0, y1, clear) and (rails or all(reach(row, s) for row in rows_of[net]))),
                key=lambda s: abs(s - centre))
        for row in rows_of[net]:
            if not reach(row, x):
                continue
            row.spans[net] = [min(row.spans[net][0], x), max(row.spans[net][1], x)]
            via3(x, row.tracks[net])
        rect(METAL4, x - 0.1, y0, x + 0.1, y1)
        metal4.append((x, y0, y1, clear))
        ends[net] = (x, y0, y1)
# Metal3 tracks clear of each other and of the latch's drops
tracks = [(net, row.tracks[net], *row.spans[net]) for row in rows for net in row.tracks]
for i, (net_a, y_a, a0, a1) in enumerate(tracks):
    for net_b, y_b, b0, b1 in tracks[i + 1:]:
        if net_a != net_b and abs(y_a - y_b) < 0.45 and a0 < b1 + 0.8 and b0 < a1 + 0.8:
            raise SystemExit(f"Metal3 tracks of {net_a} and {net_b} meet at y = {y_a:.2f}")
for net_a, y_a, a0, a1 in tracks:
    for net_b, x0, y0, x1, y1 in pads:
        if net_a != net_b and y0 - 0.35 < y_a < y1 + 0.35 and a0 - 0.5 < x1 and x0 < a1 + 0.5:
            raise SystemExit(f"Metal3 track of {net_a} runs over the drop of {net_b} at x = {x0:.2f}")
for row in rows:
    row.finish()

# PORT LABELS
for net in PORTS:
    if net == "RBL":
        x, (y0, y1), pin, text = X_RBL, (rbl_bottom, rbl_top), METAL2_PIN, METAL2_TEXT
    else:
        (x, y0, y1), pin, text = ends[net], METAL4_PIN, METAL4_TEXT
    rect(pin, x - 0.1, y0, x + 0.1, y1)
    top.shapes(layout.layer(*text)).insert(pya.DText(net, pya.DTrans(x, (y0 + y1) / 2)))

# OUTPUT
# PCell variants left over from measuring rows are dropped.
for cell in [c for c in layout.top_cells() if c.name != "colcore"]:
    layout.delete_cell_rec(cell.cell_index())
layout.cleanup()
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = pya.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(OUTPUT, options)
box = top.dbbox()
print(f"colcore {box.width():.2f} x {box.height():.2f} um, RBL at x = {X_RBL:.2f} um")
