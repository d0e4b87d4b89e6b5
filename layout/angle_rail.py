# angle-rail macro: the kit's PCells in rows, wired from the net and track tables below

import json
import os
import sys

import pya

OUTPUT = os.environ.get("ANGLE_RAIL_GDS", "build/layout/angle_rail.gds")
OUTLINES = OUTPUT.replace(".gds", ".regions.json")

GRID = 0.005
PITCH = 0.48         # Metal2 track pitch
TRACK = 0.26         # Metal2 track width
WIRE = 0.3           # Metal1 stub and Metal3 column width
GAP = 1.0            # default space between row elements
OUTLINE = 0.62       # NWell and ThickGateOx beyond the devices
SEGMENT_PITCH = 1.4  # rppd segments side by side

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal2.label": (10, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("angle_rail")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def fail(message):
    # klayout -r exits 0 on SystemExit, so say it and leave with 1
    sys.stderr.write(f"angle_rail.py: {message}\n")
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def dbox(x0, y0, x1, y1):
    return pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(dbox(x0, y0, x1, y1))


def via(name, x, y, size=0.19):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, upper, lower="Metal1"):
    """Via stack with 0.4 um landing pads on the metals between."""
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last):
        via(VIAS[index], x, y)
        if first < index:
            rect(METALS[index], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pcell(name, params, x, y, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        fail(f"PCell {name} not found: is KLAYOUT_PATH set to the kit's klayout folder?")
    trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def shapes_of(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(boxes, key=lambda box: box.left)


def um(value):
    return f"{value:g}u"


# Row elements

class Mos:
    """One PCell. stripes[i] is the net of source/drain stripe i (None: not wired), gates the
    net of every finger or a list with one net a finger. tie joins the gate bar to a stripe."""

    oxide = True

    def __init__(self, name, kind, w, l, stripes, gates, well=None, tie=None):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.stripes = stripes
        fingers = len(stripes) - 1
        self.gates = [gates] * fingers if isinstance(gates, str) else list(gates)
        if len(self.gates) != fingers:
            fail(f"{name}: {fingers} fingers but {len(self.gates)} gate nets")
        self.well = well if kind == "p" else None
        self.tie = tie
        self.length = fingers * (l + 0.38) + 0.3
        self.height = w

    def m1_span(self):
        return 0.0, self.w + 0.56

    def outline(self):
        margin = OUTLINE if self.kind == "p" else 0.0
        return -0.18 - margin, self.w + 0.61 + margin

    def nets(self):
        tied = {self.gates[0]} if self.tie is not None else set()
        return list(self.stripes), [net for net in self.gates if net not in tied]

    def draw(self, row, x):
        fingers = len(self.stripes) - 1
        device = "pmosHV" if self.kind == "p" else "nmosHV"
        cell = pcell(device, {"w": um(self.w * fingers), "l": um(self.l), "ng": fingers},
                     x, row.y, row.flip)
        stripes = shapes_of(cell, "Metal1")
        gates = [box for box in shapes_of(cell, "GatPoly") if box.height() > self.w]
        if len(stripes) != fingers + 1 or len(gates) != fingers:
            fail(f"{self.name}: the PCell drew {len(stripes)} stripes and {len(gates)} gates")
        self.anchors = {}
        for index, (box, net) in enumerate(zip(stripes, self.stripes)):
            self.anchors[f"s{index}"] = x + box.center().x
            if net is not None:
                row.stub(net, x + box.center().x, 0.2, -1)
            elif box.height() * box.width() < 0.09:
                row.box("Metal1", x + box.left, self.w - 0.6, x + box.right, self.w)

        # one gate bar for each run of fingers on the same net
        w = self.w
        start = 0
        while start < fingers:
            end = start
            while end + 1 < fingers and self.gates[end + 1] == self.gates[start]:
                end += 1
            x0, x1 = x + gates[start].left, x + gates[end].right
            row.box("GatPoly", x0, w + 0.15, x1, w + 0.61)
            count = max(1, int((x1 - x0 - 0.5) / 0.4) + 1)
            first = (x0 + x1) / 2 - (count - 1) * 0.2
            for index in range(count):
                cx = first + index * 0.4
                row.box("Cont", cx - 0.08, w + 0.30, cx + 0.08, w + 0.46)
            self.anchors[f"g{start}"] = (x0 + x1) / 2
            if self.tie is None:
                row.box("Metal1", x0, w + 0.22, x1, w + 0.56)
                row.stub(self.gates[start], (x0 + x1) / 2, w + 0.3, +1)
            else:
                sx = self.anchors[f"s{self.tie}"]
                row.box("Metal1", min(x0, sx - 0.15), w + 0.22, max(x1, sx + 0.15), w + 0.56)
                row.box("Metal1", sx - 0.15, w - 0.3, sx + 0.15, w + 0.56)
            start = end + 1


class Tap:
    """ptap1 or ntap1 tied to net through its Metal1."""

    oxide = True

    def __init__(self, kind, net, length=1.0, height=1.0):
        self.kind, self.net = kind, net
        self.name = f"{kind}tap"
        self.length, self.height = length, height
        self.well = net if kind == "n" else None

    def m1_span(self):
        return 0.18, self.height - 0.18

    def outline(self):
        margin = OUTLINE if self.kind == "n" else 0.03
        return -margin, self.height + margin

    def nets(self):
        return [self.net], []

    def draw(self, row, x):
        name = "ntap1" if self.kind == "n" else "ptap1"
        y = row.y - self.height if row.flip else row.y
        pcell(name, {"w": um(self.length), "l": um(self.height)}, x, y)
        row.stub(self.net, x + min(self.length / 2, 1.0), self.height / 2, -1)


class Resistor:
    """rppd as equal straight segments in series; both ends on the stripe side."""

    oxide = False

    def __init__(self, name, ends, total, segments):
        if segments % 2:
            fail(f"{name}: an even number of segments keeps both ends on one side")
        self.name, self.ends, self.segments = name, ends, segments
        self.segment = total / segments
        self.length = (segments - 1) * SEGMENT_PITCH + 0.9
        self.height = self.segment
        self.well = None

    def m1_span(self):
        return -0.43, self.segment + 0.43

    def outline(self):
        return -0.61, self.segment + 0.61

    def nets(self):
        return list(self.ends), []

    def draw(self, row, x):
        lefts = [x + 0.2 + index * SEGMENT_PITCH for index in range(self.segments)]
        for left in lefts:
            pcell("rppd", {"w": "0.5u", "l": um(self.segment), "b": "0"}, left, row.y, row.flip)
        for index in range(self.segments - 1):
            if index % 2 == 0:
                y0, y1 = self.segment + 0.13, self.segment + 0.43
            else:
                y0, y1 = -0.43, -0.13
            row.box("Metal1", lefts[index] + 0.02, y0, lefts[index + 1] + 0.48, y1)
        row.stub(self.ends[0], lefts[0] + 0.25, -0.2, -1)
        row.stub(self.ends[1], lefts[-1] + 0.25, -0.2, -1)


class Capacitor:
    """One cap_cmim, its plate on TopMetal1 and its bottom plate on Metal5."""

    oxide = False

    def __init__(self, name, plate, bottom, size):
        self.name, self.plate, self.bottom, self.size = name, plate, bottom, size
        self.length = size + 3.0
        self.height = size + 3.8
        self.well = None

    def m1_span(self):
        return 0.85, 1.15

    def outline(self):
        return 0.2, self.height

    def nets(self):
        return [self.plate, self.bottom], []

    def draw(self, row, x):
        if row.flip:
            fail("the capacitors are drawn in an upright row only")
        left = x + 0.6
        pcell("cmim", {"w": um(self.size), "l": um(self.size)}, left, row.y + 3.2)

        xc = left + self.size / 2
        row.box("TopMetal1", xc - 1.0, 0.2, xc + 1.0, 4.5)
        row.box("TopVia1", xc - 0.21, 0.79, xc + 0.21, 1.21)
        row.box("Metal5", xc - 0.6, 0.3, xc + 0.6, 1.7)
        stack(xc, row.y + 1.0, "Metal5")
        row.stub(self.plate, xc, 1.15, -1)

        # bottom plate tab beside the plate
        xm = left + self.size + 1.2
        row.box("Metal5", left + self.size + 0.3, 0.5, xm + 0.6, 3.2 + self.size + 0.6)
        stack(xm, row.y + 1.0, "Metal5")
        row.stub(self.bottom, xm, 1.15, -1)


class Capacitors(Capacitor):
    """Two cap_cmim side by side, plates on TopMetal1, the shared bottom plate on Metal5."""

    def __init__(self, names, plates, bottom, size=28.8, space=3.0):
        self.name = names
        self.plates, self.bottom, self.size, self.space = plates, bottom, size, space
        self.length = 2 * size + space + 1.2
        self.height = size + 3.8
        self.well = None

    def nets(self):
        return list(self.plates) + [self.bottom], []

    def draw(self, row, x):
        if row.flip:
            fail("the capacitors are drawn in an upright row only")
        lefts = [x + 0.6, x + 0.6 + self.size + self.space]
        for left in lefts:
            pcell("cmim", {"w": um(self.size), "l": um(self.size)}, left, row.y + 3.2)
        row.box("Metal5", lefts[0] + self.size + 0.6, 2.6, lefts[1] - 0.6, 3.2 + self.size + 0.6)

        # plate straps leave below the bottom plate and step down to Metal1
        for left, net in zip(lefts, self.plates):
            xc = left + self.size / 2
            row.box("TopMetal1", xc - 1.0, 0.2, xc + 1.0, 4.5)
            row.box("TopVia1", xc - 0.21, 0.79, xc + 0.21, 1.21)
            row.box("Metal5", xc - 0.6, 0.3, xc + 0.6, 1.7)
            stack(xc, row.y + 1.0, "Metal5")
            row.stub(net, xc, 1.15, -1)

        # bottom plate tab between the two
        xm = (lefts[0] + self.size + lefts[1]) / 2
        row.box("Metal5", xm - 0.5, 0.5, xm + 0.5, 2.7)
        stack(xm, row.y + 1.0, "Metal5")
        row.stub(self.bottom, xm, 1.15, -1)


class Gap:
    def __init__(self, length):
        self.length = length


# Rows, channels and regions
#
# A MOS row has its gates on top and its source/drain stripes below (a flipped row the other
# way round). Every stripe drops a Metal1 stub to its net's Metal2 track in the channel on its
# diffusion side, and every gate bar one to the channel on its gate side. We give a channel
# separate tracks for the row below it (lower) and the row above it (upper), so that stubs from
# the two rows never cross; at most one net (shared) is reached from both sides. One Metal3
# column joins the tracks of a net within a region, and Metal4 bridges join the regions.

class Channel:
    def __init__(self, lower=(), upper=(), shared=None):
        self.lower, self.upper, self.shared = list(lower), list(upper), shared
        self.used = {}

    def place(self, y0):
        self.y0 = y0
        self.track_y = {}
        y = y0 + 0.45
        for side, nets in (("lower", self.lower), ("shared", [self.shared] if self.shared else []),
                           ("upper", self.upper)):
            for net in nets:
                self.track_y[(side, net)] = y
                y += PITCH
        self.top = y - PITCH + 0.45 if self.track_y else y0

    def land(self, side, net, x):
        key = ("shared", net) if net == self.shared else (side, net)
        if key not in self.track_y:
            fail(f"channel at y={self.y0:.2f}: no {side} track for net {net}")
        for other in self.used.get(key, []):
            if 0.01 < abs(other - x) < 0.45:
                fail(f"net {net}: two stubs {abs(other - x):.2f} um apart on one track at x={x:.2f}")
        self.used.setdefault(key, []).append(x)
        return self.track_y[key]


class Row:
    def __init__(self, name, elements, flip=False):
        self.name, self.elements, self.flip = name, elements, flip

    def parts(self):
        return [element for element in self.elements if not isinstance(element, Gap)]

    def spans(self):
        """Metal1 and outline extents in global direction, relative to the row's y."""
        m1 = [element.m1_span() for element in self.parts()]
        out = [element.outline() for element in self.parts()]
        m1_low, m1_high = min(low for low, _ in m1), max(high for _, high in m1)
        out_low, out_high = min(low for low, _ in out), max(high for _, high in out)
        if self.flip:
            return -m1_high, -m1_low, -out_high, -out_low
        return m1_low, m1_high, out_low, out_high

    def has_well(self):
        return any(element.well for element in self.parts())

    def box(self, name, x0, y0, x1, y1):
        sign = -1 if self.flip else 1
        rect(name, x0, self.y + sign * y0, x1, self.y + sign * y1)

    def stub(self, net, x, y_local, direction):
        """Metal1 from a terminal to its track; direction -1 is the stripe side."""
        sign = -1 if self.flip else 1
        downward = direction * sign < 0
        channel, side = (self.below, "upper") if downward else (self.above, "lower")
        if channel is None:
            fail(f"row {self.name}: no channel for net {net}")
        y_track = channel.land(side, net, x)
        y_start = self.y + sign * y_local
        end = y_track - WIRE / 2 if downward else y_track + WIRE / 2
        rect("Metal1", x - WIRE / 2, y_start, x + WIRE / 2, end)
        via("Via1", x, y_track)


class Region:
    def __init__(self, name, x0, x1, stack_):
        self.name, self.x0, self.x1, self.stack = name, x0, x1, stack_

    def rows(self):
        return [item for item in self.stack if isinstance(item, Row)]

    def build(self, y0):
        """Place channels and rows bottom-up, then draw the rows."""
        y = y0
        below, previous = None, None
        for item in self.stack:
            if isinstance(item, Channel):
                item.place(y)
                below = item
                y = item.top
                continue
            m1_low, m1_high, out_low, out_high = item.spans()
            row_y = y + 0.3 - m1_low
            if previous is not None:
                space = 1.9 if previous.has_well() or item.has_well() else 0.6
                row_y = max(row_y, previous.y + previous.spans()[3] + space - out_low)
            item.y = snap(row_y)
            item.below = below
            previous = item
            y = item.y + m1_high + 0.3
        self.top = y
        for index, item in enumerate(self.stack):
            if isinstance(item, Row):
                item.above = self.stack[index + 1] if index + 1 < len(self.stack) else None
                self.draw_row(item)

    def anchor(self, text):
        """x of a named terminal, such as 'M8C M8D.s0' (stripe 0) or 'M17.g0' (gate bar 0)."""
        name, terminal = text.rsplit(".", 1)
        for row in self.rows():
            for element in row.parts():
                if element.name == name:
                    return element.anchors[terminal]
        fail(f"{self.name}: no element {name} to anchor a column")

    def draw_row(self, row):
        x = self.x0
        placed = []
        for element in row.elements:
            if isinstance(element, Gap):
                x += element.length - (GAP if placed else 0.0)
                continue
            if placed and placed[-1][0].well != element.well:
                space = x - (placed[-1][1] + placed[-1][0].length)
                need = 3.2 if placed[-1][0].well and element.well else 1.3
                if space < need - 1e-6:
                    fail(f"row {row.name}: {space:.2f} um between wells at {element.name}, {need} needed")
            element.draw(row, x)
            element.x = x
            placed.append((element, x))
            x += element.length + GAP
        if x - GAP > self.x1 + 1e-6:
            fail(f"row {row.name} ends at {x - GAP:.2f}, beyond {self.x1}")

        sign = -1 if row.flip else 1

        def area(members, x_margin, y_margin):
            x0 = min(xe for _, xe in members) - x_margin
            x1 = max(xe + e.length for e, xe in members) + x_margin
            low = min(e.outline()[0] for e, _ in members) - y_margin
            high = max(e.outline()[1] for e, _ in members) + y_margin
            return dbox(x0, row.y + sign * low, x1, row.y + sign * high)

        # NWell over every run of elements on one well net
        run = []
        for element, xe in placed + [(None, None)]:
            well = element.well if element is not None else None
            if run and well != run[-1][0].well:
                top.shapes(layer["NWell"]).insert(area(run, OUTLINE, 0.0))
                run = []
            if well:
                run.append((element, xe))

        for element, xe in placed:
            if element.oxide:
                OXIDE.insert(area([(element, xe)], OUTLINE, OUTLINE).to_itype(layout.dbu))
            else:
                KEEPOUT.insert(area([(element, xe)], 0.4, 0.4).to_itype(layout.dbu))


OXIDE, KEEPOUT = pya.Region(), pya.Region()


def draw_oxide():
    # one thick-oxide area over all MOS, closing the gaps between rows and regions
    close = int(1.0 / layout.dbu)
    oxide = OXIDE.merged().sized(close).sized(-close) - KEEPOUT
    top.shapes(layer["ThickGateOx"]).insert(oxide)


def nmos(name, w, l, stripes, gates, tie=None):
    return Mos(name, "n", w, l, stripes, gates, tie=tie)


def pmos(name, w, l, stripes, gates, well="vdd", tie=None):
    return Mos(name, "p", w, l, stripes, gates, well, tie)


def ndummy(w, l):
    return nmos("dummy", w, l, ["vss", "vss"], "vss", tie=0)


def pdummy(w, l, well="vdd"):
    # in the tp well a vdd dummy would forward-bias its drain, so it sits at the well's level
    return pmos("dummy", w, l, [well, well], well, well, tie=0)


def ptap(length=1.0, height=1.0):
    return Tap("p", "vss", length, height)


def ntap(net="vdd", length=1.0, height=1.0):
    return Tap("n", net, length, height)


def alternate(first, second, fingers):
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]
# Net table: the buffer

BUFFER = [
    Channel(upper=["vss", "out", "pd1", "pd2", "fb", "gn", "vref_lo", "rl2"]),
    Row("output and summing-mirror NMOS", [
        ptap(),
        nmos("M26", 1.5, 0.5, alternate("vss", "out", 28), "gn"),
        ptap(),
        ndummy(7, 1),
        nmos("M15 M16", 7, 6, ["pd1", "vss", "pd2", "vss", "pd1"], "fb"),
        ndummy(7, 1),
        ptap(),
        nmos("M17", 5, 1, ["fb", "pd1"], "bn_casc"),
        nmos("M18", 5, 1, ["gn", "pd2"], "bn_casc"),
        ptap(),
        nmos("MRL1 MRL2", 5, 8, ["vref_lo", "rl2", "vref_lo"], "vref_lo"),
        ptap(),
    ]),
    Channel(lower=["gn", "fb", "bn_casc", "vref_lo"], upper=["vss", "nd2", "m3x", "nd1", "m4x", "tn", "ibias", "bp_tail", "vref_hi", "bp_casc", "rl1"]),
    Row("input pair, tails and ibias mirrors", [
        ptap(),
        ndummy(5, 8),
        nmos("M3A", 5, 8, ["nd2", "m3x"], "inp"),
        nmos("M4A", 5, 8, ["nd1", "m4x"], "inm"),
        ptap(),
        nmos("M4B", 5, 8, ["m4x", "tn"], "inm"),
        nmos("M3B", 5, 8, ["tn", "m3x"], "inp"),
        ndummy(5, 8),
        ptap(),
        nmos("MTN", 8, 4, ["tn", "vss"], "bn"),
        nmos("MB1", 8, 4, ["ibias", "vss"], "ibias"),
        nmos("MB2", 8, 4, ["bp_tail", "vss"], "bn"),
        nmos("MB9", 7.3, 4, ["vref_hi", "vss"], "b9"),
        ptap(),
        nmos("MB4", 4, 4, ["bp_casc", "vss"], "bn"),
        nmos("MRLT", 10, 4, ["rl1", "vss"], "bn"),
        ptap(),
    ]),
    Channel(lower=["inp", "inm", "bn", "ibias", "b9"], upper=["vss", "swl", "tn", "swh", "bn_casc"]),
    Row("current-switch NMOS", [
        ptap(),
        ndummy(5, 8),
        nmos("M8A M8B", 5, 8, alternate("swl", "tn", 2), "vref_lo"),
        ptap(),
        nmos("M8C M8D", 5, 8, alternate("swl", "tn", 2), "vref_lo"),
        ndummy(5, 8),
        ptap(),
        ndummy(4, 4),
        nmos("M7A-C M6", 4, 4, ["tn", "vss", "tn", "vss", "swh"], "swh"),
        ndummy(4, 4),
        ptap(),
        nmos("MB7", 1, 8, ["bn_casc", "vss"], "bn_casc"),
        ptap(),
    ]),
    Channel(lower=["swh", "bn_casc"], upper=["vss", "rl2", "vcp", "vfp", "sf3", "vfn", "fa", "fb", "su", "x19", "gn", "gp", "vcc", "vcn", "s23", "rl1", "rh1", "rh2"], shared="vref_lo"),
    Row("floating source, class-AB stacks, start-up, references", [
        ptap(),
        nmos("MRL3 MRL4", 5, 8, ["vref_lo", "rl2", "vref_lo"], "vref_lo"),
        ptap(),
        nmos("MS1", 6, 4, ["vcp", "vss"], "bn"),
        nmos("MS3", 6, 4, ["vfp", "vss"], "bn"),
        nmos("MF3", 5.25, 6, ["sf3", "vss"], "sf3"),
        nmos("MF4", 2, 1, ["vfn", "sf3"], "vfn"),
        ptap(),
        nmos("M28", 2, 1, ["fa", "fb"], "vfn"),
        nmos("MSU1", 1, 1, ["fa", "fb"], "su"),
        nmos("MSU2", 2, 6, ["su", "vss"], "fb"),
        ptap(),
        nmos("M19", 2, 1, ["x19", "gn"], "vcn"),
        nmos("M19C", 2, 1, ["gp", "x19"], "vcc"),
        nmos("M24C", 2, 1, ["vcc", "vcn"], "vcc"),
        nmos("M24", 2, 1, ["vcn", "s23"], "vcn"),
        nmos("M23", 1.5, 0.5, alternate("s23", "vss", 4), "s23"),
        ptap(),
        Resistor("RL", ("rl2", "rl1"), 96, 8),
        Resistor("RH", ("rh1", "rh2"), 96, 8),
    ]),
    Channel(lower=["vref_lo", "sf3", "vfn", "su", "fb", "vcn", "vcc", "s23"], upper=["vss", "pd", "pdb", "pdbt", "bn_casc", "ibias", "rdet", "rdyb", "rdy", "gn", "vcn", "vcc", "b9", "vdd", "bp_tail", "bp_casc", "gp", "vcp", "vref_hi", "tp"], shared="bn"),
    Row("power-down logic, ready detector and clamps", [
        ptap(),
        nmos("MAPD", 1, 1, ["pd", "vss"], "vss", tie=1),
        nmos("MPI1N MPI2N", 1, 1, ["pdb", "vss", "pdbt"], "pd"),
        nmos("MPBN MPNC", 1, 1, ["bn", "vss", "bn_casc"], "pd"),
        nmos("MPASS", 1, 1, ["bn", "ibias"], "pdb"),
        ptap(),
        nmos("MRDN", 1, 4, ["vss", "rdet"], "bn"),
        nmos("MRDC", 1, 1, ["rdet", "vss"], "pd"),
        nmos("MRDIN MRD2N", 1, 1, ["rdyb", "vss", "rdy"], ["rdet", "rdyb"]),
        ptap(),
        nmos("MPGN MPCN", 1, 1, ["gn", "vss", "vcn"], "rdyb"),
        nmos("MPCC", 1, 1, ["vcc", "vss"], "rdyb"),
        ptap(),
        nmos("MB9D", 2, 4, ["b9", "vss"], "b9"),
        ptap(),
        Gap(1.3),
        ntap(),
        pmos("MPI1P MPI2P", 1, 1, ["pdb", "vdd", "pdbt"], "pd"),
        pmos("MPBP MPBC", 1, 1, ["bp_tail", "vdd", "bp_casc"], "pdb"),
        pmos("MRDIP MRD2P", 1, 1, ["rdyb", "vdd", "rdy"], ["rdet", "rdyb"]),
        pmos("MPGP MPCP", 1, 1, ["gp", "vdd", "vcp"], "rdy"),
        pmos("MCRH", 1, 1, ["vref_hi", "tp"], "rdy"),
        ntap(),
    ]),
    Channel(lower=["pd", "pdb", "bn", "rdyb", "b9", "rdy"], upper=["vdd", "tp", "swl", "bp_tail", "vref_lo", "bn_casc", "bp_casc"], shared="rdet"),
    Row("bias PMOS and switch mirror", [
        ntap(),
        pmos("MTP", 8, 4, alternate("tp", "vdd", 4), "bp_tail"),
        pmos("M10A-C M9", 8, 4, ["tp", "vdd", "tp", "vdd", "swl"], "swl"),
        ntap(),
        pmos("MB3", 8, 4, alternate("bp_tail", "vdd", 4), "bp_tail"),
        pmos("MB8", 8, 4, alternate("vref_lo", "vdd", 4), "bp_tail"),
        ntap(),
        pmos("MB6", 8, 4, alternate("bn_casc", "vdd", 2), "bp_tail"),
        pmos("MB5", 1, 3.3, ["bp_casc", "vdd"], "bp_casc"),
        pmos("MRDP", 8, 4, ["rdet", "vdd"], "bp_tail"),
        ntap(),
    ]),
    Channel(lower=["bp_tail", "swl", "bp_casc"], upper=["vdd", "rh1", "vcc", "vfn", "b9", "rh2", "vref_hi"]),
    Row("stack sources and the vref_hi replica", [
        ntap(),
        pmos("MRHT", 8, 4, alternate("rh1", "vdd", 5), "bp_tail"),
        ntap(),
        pmos("MS2", 8, 4, alternate("vcc", "vdd", 3), "bp_tail"),
        pmos("MS4", 8, 4, alternate("vfn", "vdd", 3), "bp_tail"),
        pmos("MB9P", 8, 4, ["b9", "vdd"], "bp_tail"),
        ntap(),
        Gap(3.3),
        ntap("rh2"),
        pmos("MRH1-4", 8, 6.5, alternate("vref_hi", "rh2", 4), "vref_hi", well="rh2"),
        ntap("rh2"),
    ]),
    Channel(lower=["bp_tail", "vref_hi"], upper=["tp", "pd2", "pd1", "swh"]),
    Row("PMOS input pair and M5 in the tp well", [
        ntap("tp"),
        pdummy(4, 2, "tp"),
        pmos("M1 M2", 4, 6.5, ["pd2", "tp", "pd1", "tp", "pd2"], ["inp", "inm", "inm", "inp"], well="tp"),
        pdummy(4, 2, "tp"),
        ntap("tp"),
        pdummy(8, 2, "tp"),
        pmos("M5A-D", 8, 6.5, alternate("swh", "tp", 4), "vref_hi", well="tp"),
        pdummy(8, 2, "tp"),
        ntap("tp"),
    ]),
    Channel(lower=["inp", "inm", "vref_hi"], upper=["vdd", "nd1", "nd2", "fa", "gp", "fb", "gn", "s21", "vcp", "sf1", "vfp", "su", "out"]),
    Row("summing PMOS and output PMOS", [
        ntap(),
        pdummy(9, 1),
        pmos("M11 M12", 9, 3, ["nd1", "vdd", "nd2", "vdd", "nd1"], "fa"),
        pdummy(9, 1),
        pmos("M13", 10, 1, ["fa", "nd1"], "bp_casc"),
        pmos("M14", 10, 1, ["gp", "nd2"], "bp_casc"),
        ntap(),
        pmos("M27", 4, 1, ["fb", "fa"], "vfp"),
        pmos("M20", 4, 1, ["gn", "gp"], "vcp"),
        pmos("M21", 4, 0.5, alternate("s21", "vdd", 4), "s21"),
        pmos("M22", 4, 1, ["vcp", "s21"], "vcp"),
        pmos("MF1", 6.75, 3, ["sf1", "vdd"], "sf1"),
        pmos("MF2", 4, 1, ["vfp", "sf1"], "vfp"),
        ntap(),
        pmos("MSU3A MSU3B", 0.3, 10, ["su", None, "vdd"], "bp_tail"),
        ntap(),
        pmos("M25", 4, 0.5, alternate("vdd", "out", 28), "gp"),
        ntap(),
    ]),
    Channel(lower=["fa", "bp_casc", "vfp", "vcp", "s21", "sf1", "bp_tail"], upper=["gn", "vss", "out"], shared="gp"),
    Row("Miller capacitors", [Gap(20.0), Capacitor("CG", "gn", "vss", 10.8), Gap(10.4),
                              Capacitors("CM1 CM2", ("gp", "gn"), "out")]),
]

# Net table: the trim DAC
#
# The unit array is common-centroid about its middle: each code is one stack of two 2/10
# NMOS in series. 0 to 4 are the binary groups (group k holds 2**k units), d the unit diodes,
# x the schematic's dummies and - a shorted dummy. The array has a row of dummies above and
# below and a short dummy at each row end. Rows go in pairs, the second flipped so that both
# face one gate channel, and a substrate-tie row runs between pairs. The array's channels
# follow from its rows.

ARRAY = [
    "x 4 x",
    "4 4 4",
    "4 4 4",
    "3 3 4",
    "3 2 3",
    "1 d 2",
    "d - d",
    "d 0 d",
    "d - d",
    "d - d",
    "2 d 1",
    "3 2 3",
    "4 3 3",
    "4 4 4",
    "4 4 4",
    "x 4 x",
]
DAC_WIDTH = 72.5


def unit_stack(code, counts):
    index = counts.setdefault(code, 0)
    counts[code] += 1
    if code in "01234":
        return nmos(f"MU{code}_{index}", 2, 10, [f"group{code}", None, "vss"], "unit_gate")
    if code == "d":
        return nmos(f"MD{index + 1}", 2, 10, ["unit_gate", None, "vss"], "unit_gate")
    if code == "x":
        return nmos(f"MX{index}", 2, 10, ["vdd", None, "vss"], "vss", tie=2)
    if code == "-":
        return nmos("dummy", 2, 10, ["vss", "vss", "vss"], "vss", tie=0)
    fail(f"unknown array code {code}")


def facing(row, upward):
    """Nets that row sends up (upward) or down."""
    stripe_up = row.flip
    nets = []
    for element in row.parts():
        stripe, gate = element.nets()
        for net in (stripe if stripe_up == upward else gate):
            if net is not None and net not in nets:
                nets.append(net)
    return nets


def channel_between(below, above):
    lower = facing(below, True) if below else []
    upper = facing(above, False) if above else []
    common = [net for net in lower if net in upper]
    shared = "vss" if "vss" in common else (common[0] if common else None)
    return Channel([n for n in lower if n != shared], [n for n in upper if n != shared], shared)


def array_stack():
    counts = {}
    items = [Row("substrate ties", [ptap(DAC_WIDTH)], flip=True)]
    for index, line in enumerate(["- - -"] + ARRAY + ["- - -"]):
        stacks = [unit_stack(code, counts) for code in line.split()]
        row = Row(f"array row {index}", [ndummy(2, 2)] + stacks + [ndummy(2, 2)], flip=index % 2 == 1)
        items.append(row)
        if row.flip:
            items.append(Row("substrate ties", [ptap(DAC_WIDTH)]))
    result = []
    for index, row in enumerate(items):
        below = items[index - 1] if index else None
        result += [channel_between(below, row), row]
    return result + [channel_between(items[-1], None)]


DAC = array_stack()[:-1] + [
    Channel(upper=["vss", "drain_hi", "tail", "drain_lo"]),
    Row("input-pair replica", [
        ptap(),
        nmos("MRH1-2 MRL1-2", 2.5, 16, ["drain_hi", None, "tail", None, "drain_lo"],
             ["gate_hi", "gate_hi", "gate_lo", "gate_lo"]),
        ptap(),
    ]),
    Channel(lower=["gate_lo"], upper=["vss", "bias_p", "gate_lo", "stack", "tail", "trim0_bar", "trim1_bar", "trim2_bar", "trim3_bar", "trim4_bar", "trim5_bar", "kick_n", "vdd"], shared="gate_hi"),
    Row("gate chain, inverters and replica drive", [
        ptap(),
        nmos("MBN", 1, 4, ["bias_p", "vss"], "bn"),
        nmos("MS1 MS2", 2, 4, ["gate_lo", "stack", "vss"], ["gate_lo", "stack"]),
        nmos("MRT", 2, 4, ["tail", "vss"], "bn"),
        nmos("MI0N MI1N", 1, 1, ["trim0_bar", "vss", "trim1_bar"], ["trim0", "trim1"]),
        nmos("MI2N MI3N", 1, 1, ["trim2_bar", "vss", "trim3_bar"], ["trim2", "trim3"]),
        nmos("MI4N MI5N", 1, 1, ["trim4_bar", "vss", "trim5_bar"], ["trim4", "trim5"]),
        nmos("MKIN", 0.5, 2, ["kick_n", "vss"], "sense"),
        ptap(),
        Gap(1.3),
        ntap(),
        pmos("MKIP", 1, 0.5, ["kick_n", "vdd"], "sense"),
        Gap(1.3),
        ptap(),
        Resistor("R1 R2", ("gate_hi", "gate_lo"), 192, 16),
    ]),
    # Sense stays on this one shared track, reached by the kick inverter's gates from below and
    # the sense drains from above, because it moves on a few nA and its wiring delays the kick.
    Channel(lower=["bn", "gate_lo", "stack", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5"], upper=["vdd", "vss", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "unit_gate"], shared="sense"),
    Row("antenna devices, clamps and kick sense", [
        ptap(),
        nmos("MA0 MA1", 1, 1, ["trim0", "vss", "trim1"], "vss", tie=1),
        nmos("MA2 MA3", 1, 1, ["trim2", "vss", "trim3"], "vss", tie=1),
        nmos("MA4 MA5", 1, 1, ["trim4", "vss", "trim5"], "vss", tie=1),
        ptap(),
        nmos("MPUG", 1, 1, ["unit_gate", "vss"], "pd"),
        nmos("MKSB MKSA", 8, 10, ["vss", None, "sense"], "unit_gate"),
        ptap(),
        Gap(1.3),
        ntap(),
        pmos("MPSE", 1, 1, ["sense", "vdd"], "pdbt"),
        pmos("MKC2 MKC1", 8, 10, ["sense", None, "vdd"], "drain_hi"),
        ntap(),
    ]),
    Channel(lower=["pdbt", "unit_gate", "pd", "drain_hi"], upper=["vdd", "trim0_bar", "trim1_bar", "trim2_bar", "trim3_bar", "trim4_bar", "trim5_bar", "sign_bus", "group0", "group1", "group2", "group3", "group4", "nd1", "nd2"]),
    Row("switches and PMOS inverters", [
        ntap(),
        pmos("MI0P MI1P", 1, 1, ["trim0_bar", "vdd", "trim1_bar"], ["trim0", "trim1"]),
        pmos("MI2P MI3P", 1, 1, ["trim2_bar", "vdd", "trim3_bar"], ["trim2", "trim3"]),
        pmos("MI4P MI5P", 1, 1, ["trim4_bar", "vdd", "trim5_bar"], ["trim4", "trim5"]),
        ntap(),
        pmos("MW0B MW0P", 1, 1, ["sign_bus", "group0", "vdd"], ["trim0_bar", "trim0"]),
        pmos("MW1B MW1P", 1, 1, ["sign_bus", "group1", "vdd"], ["trim1_bar", "trim1"]),
        pmos("MW2B MW2P", 1, 1, ["sign_bus", "group2", "vdd"], ["trim2_bar", "trim2"]),
        pmos("MW3B MW3P", 1, 1, ["sign_bus", "group3", "vdd"], ["trim3_bar", "trim3"]),
        pmos("MW4B MW4P", 1, 1, ["sign_bus", "group4", "vdd"], ["trim4_bar", "trim4"]),
        pmos("MSA MSB", 1, 1, ["nd1", "sign_bus", "nd2"], ["trim5_bar", "trim5"]),
        ntap(),
    ]),
    Channel(lower=["trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "trim0_bar", "trim1_bar", "trim2_bar", "trim3_bar", "trim4_bar", "trim5_bar"], upper=["vdd", "drain_lo", "drain_hi"]),
    Row("pair load", [
        ntap(),
        pmos("MLL", 4, 20, ["drain_lo", "vdd"], "drain_lo"),
        ntap(),
        pmos("MLH", 4, 20, ["vdd", "drain_hi"], "drain_lo"),
        ntap(),
    ]),
    Channel(lower=["drain_lo"], upper=["vdd", "unit_gate", "kick_src"]),
    Row("master copies and kick source", [
        ntap(),
        pmos("MC1-3", 2, 10, alternate("unit_gate", "vdd", 3), "drain_hi"),
        ntap(),
        pmos("MC4-5", 2, 10, alternate("unit_gate", "vdd", 2), "drain_hi"),
        ntap(),
        pmos("MKS", 2, 4, ["kick_src", "vdd"], "bias_p"),
        pmos("MKW", 1, 2, ["unit_gate", "kick_src"], "kick_n"),
        ntap(),
    ]),
    Channel(lower=["bias_p", "kick_n"], upper=["vdd", "bias_p", "gate_hi"], shared="drain_hi"),
    Row("master and gate-chain bias", [
        ntap(),
        pmos("MM1-3", 2, 10, alternate("drain_hi", "vdd", 3), "drain_hi"),
        ntap(),
        pmos("MM4-5", 2, 10, alternate("drain_hi", "vdd", 2), "drain_hi"),
        ntap(),
        pmos("MBP", 2, 4, ["bias_p", "vdd"], "bias_p"),
        pmos("MG", 2, 4, ["gate_hi", "vdd"], "bias_p"),
        ntap(),
    ]),
    Channel(lower=["drain_hi"], upper=["vdd", "unit_gate"], shared="bias_p"),
    Row("master copies and gate-chain clamp", [
        ntap(),
        pmos("MC6-8", 2, 10, alternate("unit_gate", "vdd", 3), "drain_hi"),
        ntap(),
        pmos("MC9-10", 2, 10, alternate("unit_gate", "vdd", 2), "drain_hi"),
        ntap(),
        pmos("MPBI", 1, 1, ["vdd", "bias_p"], "pdbt"),
        ntap(),
    ]),
    Channel(lower=["drain_hi", "pdbt"]),
]

REGIONS = [Region("dac", 0.0, 73.0, DAC), Region("buffer", 74.0, 180.0, BUFFER)]


# Wiring

def needed_tracks(region):
    """The nets each channel must carry, in order of first use, from its two rows."""
    needed = {}
    for index, item in enumerate(region.stack):
        if isinstance(item, Channel):
            below = region.stack[index - 1] if index else None
            above = region.stack[index + 1] if index + 1 < len(region.stack) else None
            needed[index] = channel_between(below, above)
    return needed


def check_tracks(region):
    problems = []
    for index, want in needed_tracks(region).items():
        have = region.stack[index]
        have_lower = sorted(have.lower + ([have.shared] if have.shared else []))
        have_upper = sorted(have.upper + ([have.shared] if have.shared else []))
        want_lower = sorted(want.lower + ([want.shared] if want.shared else []))
        want_upper = sorted(want.upper + ([want.shared] if want.shared else []))
        if have_lower != want_lower or have_upper != want_upper:
            problems.append(f"  {region.name} channel {index}: lower={want.lower}, "
                            f"upper={want.upper}, shared={want.shared!r}")
    if problems:
        fail("track tables differ from the rows:\n" + "\n".join(problems))


def wire(region):
    """Draw the used tracks, with one Metal3 column for each net on several tracks."""
    slots = {}
    for item in region.stack:
        if isinstance(item, Channel):
            for key, xs in item.used.items():
                slots.setdefault(key[1], []).append((item.track_y[key], xs))
    region.columns = {}
    for net, found in slots.items():
        x_column = None
        if len(found) > 1 or (region.name, net) in COLUMNS or net in BRIDGED:
            x_column = min(found)[1][0]
            place = COLUMNS.get((region.name, net))
            if isinstance(place, str):
                x_column = region.anchor(place)
            elif place is not None:
                x_column = region.x0 + place
            ys = [y for y, _ in found]
            region.columns[net] = [x_column, min(ys), max(ys)]
        for y, xs in found:
            span = xs + ([x_column] if x_column is not None else [])
            x0, x1 = min(span) - WIRE / 2, max(span) + WIRE / 2
            if x1 - x0 < 1.0:
                x0, x1 = (x0 + x1) / 2 - 0.5, (x0 + x1) / 2 + 0.5
            rect("Metal2", x0, y - TRACK / 2, x1, y + TRACK / 2)
            if x_column is not None:
                via("Via2", x_column, y)


def bridge(net, y):
    """Metal4 at y between the regions' columns of net."""
    ends = [region.columns[net] for region in REGIONS if net in region.columns]
    if len(ends) < 2:
        fail(f"bridge {net}: columns in fewer than two regions")
    for column in ends:
        column[1], column[2] = min(column[1], y), max(column[2], y)
        via("Via3", column[0], y)
    xs = [column[0] for column in ends]
    rect("Metal4", min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2)


def draw_columns(region):
    spans = sorted(((x, y0, y1, net) for net, (x, y0, y1) in region.columns.items()))
    clashes = []
    for index, (x, y0, y1, net) in enumerate(spans):
        for xo, yo0, yo1, other in spans[index + 1:]:
            if xo - x >= WIRE + 0.25:
                break
            if yo0 < y1 + 0.6 and y0 < yo1 + 0.6:
                clashes.append(f"  {net} and {other} at x={x:.2f}")
        rect("Metal3", x - WIRE / 2, y0 - WIRE / 2, x + WIRE / 2, y1 + WIRE / 2)
    if clashes:
        fail(f"{region.name}: Metal3 columns collide:\n" + "\n".join(clashes))


def label(net, text, region_name):
    for region in REGIONS:
        if region.name != region_name:
            continue
        for item in region.stack:
            if isinstance(item, Channel):
                for key, xs in item.used.items():
                    if key[1] == net:
                        top.shapes(layer["Metal2.label"]).insert(
                            pya.DText(text, min(xs), item.track_y[key]))
                        return
    fail(f"label {text}: net {net} has no track in {region_name}")


# Metal3 columns that may not sit on the net's first terminal: a terminal or an x in the region
COLUMNS = {
    ("dac", "group0"): 44.0,
    ("dac", "group1"): 45.0,
    ("dac", "group2"): 46.0,
    ("dac", "group3"): 47.0,
    ("dac", "group4"): 48.0,
    ("dac", "unit_gate"): 50.0,
    ("dac", "vss"): 53.0,
    ("dac", "vdd"): 54.0,
    ("dac", "bias_p"): "MBP.s0",
    ("dac", "kick_n"): "MKIN.s0",
    ("dac", "pdbt"): 62.0,
    ("dac", "trim5_bar"): "MI4P MI5P.s2",
    ("buffer", "swl"): "M8C M8D.s0",
    ("buffer", "vref_lo"): "MRL1 MRL2.s2",
    ("buffer", "ibias"): "MB1.g0",
    ("buffer", "pd2"): "M1 M2.s0",
    ("buffer", "vcn"): "M24.s0",
    ("buffer", "bn_casc"): "M17.g0",
    ("buffer", "bn"): 57.0,
    ("buffer", "vdd"): 38.0,
    ("buffer", "rdet"): 18.0,
    ("buffer", "rdyb"): 18.6,
    ("buffer", "rdy"): 19.2,
    ("buffer", "tp"): "MTP.s2",
}

# Metal4 bridges between the DAC and the buffer
BRIDGES = [("vss", 60.0), ("vdd", 61.0), ("bn", 62.0), ("nd1", 63.0), ("nd2", 64.0), ("pd", 65.0),
           ("pdbt", 66.0)]
BRIDGED = {net for net, _ in BRIDGES}

# names in the picture of the macro
AREAS = {row.name: "trim DAC unit array" for row in Region("dac", 0, 0, DAC).rows()
         if row.name.startswith(("array row", "substrate ties"))}
AREAS["Miller capacitors"] = "CM1, CM2 and CG"

LABELS = [(port, port, "buffer") for port in ("vdd", "vss", "inp", "inm", "out", "ibias", "pd")]
LABELS += [(f"trim{bit}", f"trim{bit}", "dac") for bit in range(6)]
LABELS += [(net, f"xsumming_{net}", "buffer") for net in ("fa", "fb", "sf1", "sf3", "su")]
LABELS += [(net, f"xinput_{net}", "buffer") for net in ("swl", "swh", "tn")]
LABELS += [(net, net, "buffer") for net in ("tp", "vref_hi", "vref_lo")]
LABELS += [("unit_gate", "xtrim_unit_gate", "dac"), ("bp_tail", "bp_tail", "buffer")]


def write_outlines():
    """Row outlines by area name, for the picture of the macro."""
    areas = {}
    for region in REGIONS:
        for row in region.rows():
            name = AREAS.get(row.name, row.name)
            low, high = row.spans()[2:]
            parts = row.parts()
            box = [parts[0].x, row.y + low, parts[-1].x + parts[-1].length, row.y + high]
            if name in areas:
                old = areas[name]
                box = [min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3])]
            areas[name] = box
    with open(OUTLINES, "w") as handle:
        json.dump(areas, handle, indent=1)


def main():
    for region in REGIONS:
        check_tracks(region)
    for region in REGIONS:
        region.build(0.0)
        wire(region)
    draw_oxide()
    for net, y in BRIDGES:
        bridge(net, y)
    for region in REGIONS:
        draw_columns(region)
    for net, text, region_name in LABELS:
        label(net, text, region_name)

    top.flatten(-1, True)
    layout.cleanup()

    # the PCells' own texts ("well", "sub!", device names) would name nets in the extraction
    for index in layout.layer_indexes():
        if index != layer["Metal2.label"]:
            shapes = top.shapes(index)
            for text in list(shapes.each(pya.Shapes.STexts)):
                shapes.erase(text)
    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    layout.write(OUTPUT)
    write_outlines()
    box = top.dbbox()
    print(f"angle_rail: {box.width():.1f} x {box.height():.1f} um, written to {OUTPUT}")


main()
