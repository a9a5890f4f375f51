# ==============================================================================
# core.py   Layout of the scopebuffer core in klayout.db
# ==============================================================================
# Every size is in nm on the 5 nm grid. Devices sit in rows of MOS segments,
# each row inside its own tap ring. Source and drain columns rise in met1 to
# met2 tracks above the row, gate bars drop in met1 to met2 tracks below it,
# and every track runs right to its net's met3 column in one channel. The MIM
# units of Cm1 and Cm2 share one met3 bottom plate, out, right of the channel.

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "met3_label": (70, 5), "met3_pin": (70, 16), "boundary": (235, 4),
}

# ------------------------------------------------------------------------------
# Rules used, with margin where a tighter value saves nothing
# ------------------------------------------------------------------------------
CUT          = 170    # licon and mcon
VIA1         = 150
VIA23        = 200
COLUMN       = 360    # source or drain column between gates
POLY_CAP     = 150    # gate past the diffusion
BAR_GAP      = 300    # diffusion to gate bar
BAR          = 330    # gate bar height, licon plus 80 each side
SEGMENT_GAP  = 600    # between diffusion segments of a row
RING_GAP     = 700    # diffusion or bar to the inside of the tap ring
RING         = 410    # tap ring width, licon plus 120 each side
IMPLANT      = 125
LVTN         = 180
NWELL        = 180
STRIP        = 290    # met1 over a column of mcons
TRACK        = 300    # met2 track width
TRACK_PITCH  = 800
TRACK_GAP    = 500    # ring to the first track
COLUMN_M3    = 400    # met3 channel column width
CHANNEL      = 1000   # channel column pitch
BOTTOM_GAP   = 1400   # channel to the MIM bottom plate, over the 1.2 um rule
ROW_GAP      = 600


def snap(value):
    return int(round(value / 5.0)) * 5


# ------------------------------------------------------------------------------
# Drawing context
# ------------------------------------------------------------------------------
class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        left, right = sorted((snap(left), snap(right)))
        bottom, top = sorted((snap(bottom), snap(top)))
        shape = db.Box(left, bottom, right, top)
        self.top.shapes(self.index[layer]).insert(shape)
        return shape

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y, width, height):
        self.box("met3_pin", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.top.shapes(self.index["met3_label"]).insert(db.Text(text, db.Trans(db.Vector(snap(x), snap(y)))))

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.index[layer]))


def cut_positions(start, end, size, pitch):
    """Centres of as many cuts as fit between start and end, centred."""
    count = max(1, int((end - start - size) // pitch) + 1)
    span = size + (count - 1) * pitch
    first = start + (end - start - span) / 2 + size / 2
    return [snap(first + index * pitch) for index in range(count)]


# ------------------------------------------------------------------------------
# MOS rows
# ------------------------------------------------------------------------------
@dataclass
class Finger:
    device: str
    gate: str


@dataclass
class Segment:
    """One diffusion strip: columns[0] finger[0] columns[1] ... columns[n]."""
    width: int
    length: int
    columns: list
    fingers: list


@dataclass
class Row:
    name: str
    kind: str                  # nmos, nmos_lvt, pmos or pmos_lvt
    segments: list
    supply: str                # ring net
    terminals: list = field(default_factory=list)    # (net, x, y, "up" or "down")
    gates: dict = field(default_factory=dict)        # device: gate boxes
    bottom: int = 0
    top: int = 0
    ring: db.Box = None
    tracks_above: dict = field(default_factory=dict)  # net: track y
    tracks_below: dict = field(default_factory=dict)


def unit(device, gate, count):
    return [Finger(device, gate)] * count


def bars_by_gate(fingers):
    """Join neighbouring fingers that share a device into one bar."""
    bars, start = [], 0
    for index in range(1, len(fingers) + 1):
        if index == len(fingers) or fingers[index].device != fingers[start].device:
            bars.append((start, index))
            start = index
    return bars


def row_width(row):
    drawn = sum(COLUMN * (len(segment.fingers) + 1) + segment.length * len(segment.fingers)
                for segment in row.segments)
    return drawn + SEGMENT_GAP * (len(row.segments) - 1)


def draw_row(canvas, row, y_top, right_edge):
    """Draw a row ending at right_edge with its diffusion tops at y_top."""
    x = right_edge - row_width(row)
    diff_boxes, bar_bottom = [], y_top
    for segment in row.segments:
        width, length = segment.width, segment.length
        count = len(segment.fingers)
        assert len(segment.columns) == count + 1, row.name
        end = x + COLUMN * (count + 1) + length * count
        diff_boxes.append(canvas.box("diff", x, y_top - width, end, y_top))

        # source and drain columns
        for index, net in enumerate(segment.columns):
            left = x + index * (COLUMN + length)
            centre = left + COLUMN / 2
            licons = cut_positions(y_top - width + 60, y_top - 60, CUT, 340)
            for y in licons:
                canvas.square("licon", centre, y, CUT)
            li_bottom, li_top = licons[0] - CUT / 2 - 80, licons[-1] + CUT / 2 + 80
            canvas.box("li", centre - CUT / 2, li_bottom, centre + CUT / 2, li_top)
            mcons = cut_positions(li_bottom, li_top, CUT, 360)
            for y in mcons:
                canvas.square("mcon", centre, y, CUT)
            row.terminals.append((net, centre, mcons[0] - CUT / 2 - 60, "up"))

        # gates and their bars
        bar_top = y_top - width - BAR_GAP
        bar_bottom = min(bar_bottom, bar_top - BAR)
        gate_left = [x + COLUMN + index * (COLUMN + length) for index in range(count)]
        for index, finger in enumerate(segment.fingers):
            left = gate_left[index]
            canvas.box("poly", left, bar_top, left + length, y_top + POLY_CAP)
            row.gates.setdefault(finger.device, []).append(
                db.Box(snap(left), snap(y_top - width), snap(left + length), snap(y_top)))
        middle = bar_top - BAR / 2
        canvas.box("npc", gate_left[0] - 100, middle - CUT / 2 - 100, gate_left[-1] + length + 100,
                   middle + CUT / 2 + 100)
        for first, last in bars_by_gate(segment.fingers):
            left, right = gate_left[first], gate_left[last - 1] + length
            canvas.box("poly", left, bar_top - BAR, right, bar_top)
            centre, middle = (left + right) / 2, bar_top - BAR / 2
            canvas.square("licon", centre, middle, CUT)
            canvas.square("li", centre, middle, BAR)
            canvas.square("mcon", centre, middle, CUT)
            row.terminals.append((segment.fingers[first].gate, centre, middle + CUT / 2 + 60, "down"))
        x = end + SEGMENT_GAP

    # implants and thresholds over the diffusion
    left = min(box.left for box in diff_boxes)
    right = max(box.right for box in diff_boxes)
    lowest = min(box.bottom for box in diff_boxes)
    implant = "nsdm" if row.kind.startswith("nmos") else "psdm"
    canvas.box(implant, left - IMPLANT, lowest - IMPLANT, right + IMPLANT, y_top + IMPLANT)
    if row.kind.endswith("_lvt"):
        canvas.box("lvtn", left - LVTN, lowest - LVTN, right + LVTN, y_top + LVTN)

    # tap ring
    inner = db.Box(snap(left - RING_GAP), snap(bar_bottom - RING_GAP), snap(right + RING_GAP),
                   snap(y_top + POLY_CAP + RING_GAP))
    row.ring = inner.enlarged(RING, RING)
    draw_ring(canvas, row, inner)
    return row


def draw_ring(canvas, row, inner):
    outer = inner.enlarged(RING, RING)
    tap_implant = "psdm" if row.kind.startswith("nmos") else "nsdm"
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        canvas.box("tap", side.left, side.bottom, side.right, side.top)
    frame = db.Region(outer.enlarged(IMPLANT, IMPLANT)) - db.Region(inner.enlarged(-IMPLANT, -IMPLANT))
    for polygon in frame.each():
        for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
            box = piece.bbox()
            canvas.box(tap_implant, box.left, box.bottom, box.right, box.top)

    # contacts along the middle of the ring
    middle = RING / 2
    lines = [
        ("h", outer.bottom + middle, outer.left + middle, outer.right - middle),
        ("h", outer.top - middle, outer.left + middle, outer.right - middle),
        ("v", outer.left + middle, outer.bottom + middle, outer.top - middle),
        ("v", outer.right - middle, outer.bottom + middle, outer.top - middle),
    ]
    for direction, position, start, end in lines:
        if direction == "h":
            canvas.box("li", start - CUT / 2, position - CUT / 2, end + CUT / 2, position + CUT / 2)
        else:
            canvas.box("li", position - CUT / 2, start - CUT / 2, position + CUT / 2, end + CUT / 2)
        for along in cut_positions(start + 300, end - 300, CUT, 510):
            point = (along, position) if direction == "h" else (position, along)
            canvas.square("licon", *point, CUT)

    # tie to the supply track at the right side
    x = outer.right - middle
    mcons = cut_positions(outer.bottom + 600, outer.top - 600, CUT, 720)
    for y in mcons:
        canvas.square("mcon", x, y, CUT)
    row.terminals.append((row.supply, x, mcons[0] - CUT / 2 - 60, "up"))


def place_tracks(row):
    """Met2 tracks: source and drain nets above the ring, gate nets below."""
    above, below = [], []
    for net, _, _, direction in row.terminals:
        group = above if direction == "up" else below
        if net not in group:
            group.append(net)
    row.tracks_above = {net: row.ring.top + TRACK_GAP + TRACK / 2 + index * TRACK_PITCH
                        for index, net in enumerate(above)}
    row.tracks_below = {net: row.ring.bottom - TRACK_GAP - TRACK / 2 - index * TRACK_PITCH
                        for index, net in enumerate(below)}
    row.top = row.ring.top + TRACK_GAP + len(above) * TRACK_PITCH
    row.bottom = row.ring.bottom - TRACK_GAP - len(below) * TRACK_PITCH


def wire_row(canvas, row, channel):
    """Met1 from each terminal to its track, and each track to its channel column."""
    spans = {}
    for net, x, y, direction in row.terminals:
        tracks = row.tracks_above if direction == "up" else row.tracks_below
        track = tracks[net]
        end = track + (VIA1 / 2 + 100) * (1 if direction == "up" else -1)
        canvas.box("met1", x - STRIP / 2, y, x + STRIP / 2, end)
        canvas.square("via1", x, track, VIA1)
        spans.setdefault((net, track), []).append(x)
    for (net, track), xs in spans.items():
        column = channel.column(net, track)
        canvas.box("met2", min(xs) - VIA1 / 2 - 100, track - TRACK / 2, column + VIA23 / 2 + 100,
                   track + TRACK / 2)
        canvas.square("via2", column, track, VIA23)


# ------------------------------------------------------------------------------
# Channel of met3 columns
# ------------------------------------------------------------------------------
class Channel:
    def __init__(self, order, left):
        self.x = {net: left + CHANNEL / 2 + index * CHANNEL for index, net in enumerate(order) if net}
        self.slots = len(order)
        self.reach = {}

    def column(self, net, y):
        low, high = self.reach.get(net, (y, y))
        self.reach[net] = (min(low, y), max(high, y))
        return self.x[net]

    def draw(self, canvas, ports):
        for net, (low, high) in self.reach.items():
            x = self.x[net]
            canvas.box("met3", x - COLUMN_M3 / 2, low - 400, x + COLUMN_M3 / 2, high + 400)
            if net in ports:
                canvas.label(net, x, (low + high) / 2, COLUMN_M3, COLUMN_M3)

    @property
    def right(self):
        return min(self.x.values()) - CHANNEL / 2 + self.slots * CHANNEL


# ------------------------------------------------------------------------------
# MIM units
# ------------------------------------------------------------------------------
def draw_mims(canvas, channel, left, bottom, units, columns):
    """MIM units on one met3 bottom plate, out; each met4 top plate reaches its net's column.

    The straps run in the gaps between unit rows: nt below its unit, n1 above,
    so no strap crosses a plate of the other net.
    """
    pitch, margin, gap = 27000, 2500, 2000
    rows = (len(units) + columns - 1) // columns
    plate = db.Box(snap(left), snap(bottom), snap(left + 2 * margin + columns * pitch - gap),
                   snap(bottom + 2 * margin + rows * pitch - gap))
    canvas.box("met3", plate.left, plate.bottom, plate.right, plate.top)
    straps = {}
    for index, (name, net, size) in enumerate(units):
        column, row = index % columns, index // columns
        x = plate.left + margin + column * pitch + (pitch - gap) / 2
        y = plate.bottom + margin + row * pitch + (pitch - gap) / 2
        half = size / 2
        canvas.box("capm", x - half, y - half, x + half, y + half)

        # top plate contacts on met4 fingers, not a full sheet
        # Magic counts met4 over the capm as met4 to met3 capacitance on top
        # of the MIM itself, about 0.1 fF/um2, so the fingers cover a sixth.
        fingers = cut_positions(x - half + 1000, x + half - 1000, VIA23, 2000)
        rungs = cut_positions(y - half + 1000, y + half - 1000, VIA23, 2000)
        for vx in fingers:
            canvas.box("met4", vx - 200, rungs[0] - 200, vx + 200, rungs[-1] + 200)
            for vy in rungs:
                canvas.square("via3", vx, vy, VIA23)
        canvas.box("met4", fingers[0] - 200, y - 1000, fingers[-1] + 200, y + 1000)
        strap_y = y + (pitch / 2 if net == "n1" else -pitch / 2)
        canvas.box("met4", x - 1000, y, x + 1000, strap_y)
        straps.setdefault((net, strap_y), []).append(x)
    for (net, strap_y), xs in straps.items():
        column = channel.column(net, strap_y)
        canvas.box("met4", column - 300, strap_y - 500, max(xs) + 1000, strap_y + 500)
        canvas.square("via3", column, strap_y, VIA23)
    return plate


# ------------------------------------------------------------------------------
# Centroids of matched pairs
# ------------------------------------------------------------------------------
def centroid(boxes):
    """Area-weighted centre of a set of boxes, in nm."""
    area = sum(box.area() for box in boxes)
    if area == 0:
        raise ValueError("no gate area")
    x = sum(box.area() * box.center().x for box in boxes) / area
    y = sum(box.area() * box.center().y for box in boxes) / area
    return x, y


def centroid_offset(first, second):
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    return ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5


def check_centroids(canvas, gates, pairs, tolerance=5):
    """Print each matched device's centroid; return the pairs whose centroids differ."""
    drawn = canvas.region("poly") & canvas.region("diff")
    failed = []
    for first, second in pairs:
        for device in (first, second):
            for box in gates[device]:
                if (db.Region(box) - drawn).area() != 0:
                    raise RuntimeError(f"gate of {device} at {box} is not drawn")
        (x1, y1), (x2, y2) = centroid(gates[first]), centroid(gates[second])
        offset = centroid_offset(gates[first], gates[second])
        verdict = "ok" if offset <= tolerance else "MISMATCH"
        print(f"centroid {first:6s} ({x1 / 1000:9.3f}, {y1 / 1000:9.3f}) um  "
              f"{second:6s} ({x2 / 1000:9.3f}, {y2 / 1000:9.3f}) um  "
              f"offset {offset / 1000:.3f} um  {verdict}")
        if offset > tolerance:
            failed.append((first, second))
    return failed


# ------------------------------------------------------------------------------
# Row patterns
# ------------------------------------------------------------------------------
def common_source(width, length, source, units, dummies=True):
    """One diffusion of multi-finger units that share their source columns.

    units holds (device, gate, drain, fingers) with an even finger count, so that
    each unit starts and ends on the source.
    """
    columns, fingers = [source], []
    if dummies:
        columns.append(source)
        fingers.append(Finger("dummy", source))
    for device, gate, drain, count in units:
        for index in range(count):
            fingers.append(Finger(device, gate))
            columns.append(drain if index % 2 == 0 else source)
    if dummies:
        fingers.append(Finger("dummy", source))
        columns.append(source)
    return [Segment(width, length, columns, fingers)]


def abba(width, length, source, first, second, gate):
    """Two single-finger units a side in ABBA, dummies at both ends.

    first and second are (device, drain). The outer units face the inner ones,
    so each device has one finger of each orientation.
    """
    (a, drain_a), (b, drain_b) = first, second
    return [
        Segment(width, length, [source, source, drain_a],
                [Finger("dummy", source), Finger(a, gate)]),
        Segment(width, length, [drain_b, source, drain_b],
                [Finger(b, gate), Finger(b, gate)]),
        Segment(width, length, [drain_a, source, source],
                [Finger(a, gate), Finger("dummy", source)]),
    ]


def single(device, width, length, source, gate, drain, fingers=1):
    """One device alone, source on the outer columns."""
    columns = [source] + [drain if index % 2 == 0 else source for index in range(fingers)]
    return [Segment(width, length, columns, unit(device, gate, fingers))]


# ------------------------------------------------------------------------------
# The core, top to bottom
# ------------------------------------------------------------------------------
def core_rows():
    pair = lambda order: common_source(
        15000, 1000, "stail",
        [("XMA", "in", "f2", 6) if device == "A" else ("XMB", "fb", "f1", 6) for device in order])
    return [
        # folding sinks, 7.2 um units keep the wide model bin of the 14.4 um device
        Row("sinks", "nmos",
            abba(7200, 10000, "vss", ("XMN1", "f1"), ("XMN2", "f2"), "ib_sink")
            + single("XMND", 4000, 10000, "vss", "ib_sink", "ib_sink"), "vss"),
        # NMOS cascodes and their diode
        Row("ncascodes", "nmos",
            single("XMC1", 10000, 500, "f1", "ib_ncas", "nd1")
            + single("XMC2", 10000, 500, "f2", "ib_ncas", "n1")
            + single("XMCD", 1000, 12000, "vss", "ib_ncas", "ib_ncas"), "vss"),
        # input pair, two rows of ABBA and BAAB, 15 um fingers
        Row("pair_upper", "pmos_lvt", pair("ABBA"), "vdd"),
        Row("pair_lower", "pmos_lvt", pair("BAAB"), "vdd"),
        # first-stage tail and its diode
        Row("tail1", "pmos_lvt",
            single("XMTD1", 10000, 1000, "vdd", "ib_tail1", "ib_tail1")
            + single("XMT1", 9000, 1000, "vdd", "ib_tail1", "stail", fingers=4), "vdd"),
        # PMOS mirror in ABBA with the cascode bias diode
        Row("mirror", "pmos_lvt",
            abba(2500, 4000, "vdd", ("XMM1", "pm1"), ("XMM2", "pm2"), "nd1")
            + single("XMPD", 1000, 6000, "vdd", "ib_pcas", "ib_pcas"), "vdd"),
        # PMOS cascodes
        Row("pcascodes", "pmos_lvt",
            single("XMPC1", 10000, 500, "pm1", "ib_pcas", "nd1")
            + single("XMPC2", 10000, 500, "pm2", "ib_pcas", "n1"), "vdd"),
        # gmf and its vref2 replica on one diffusion, 10 um fingers alike
        Row("feedforward", "pmos",
            common_source(10000, 350, "vdd", [("XMR", "ib_ref2", "ib_ref2", 2)])
            + common_source(15000, 350, "vdd", [("XMF", "n1", "out", 16)]), "vdd"),
        # second-stage tail, n2 source and the pair in ABBA
        Row("stage2", "pmos_lvt",
            single("XMTD2", 10000, 1000, "vdd", "ib_tail2", "ib_tail2")
            + single("XMT2", 10000, 1000, "vdd", "ib_tail2", "s2", fingers=8)
            + single("XMTS", 9000, 1000, "vdd", "ib_tail2", "n2", fingers=2)
            + common_source(5000, 500, "s2", [("XM21", "n1", "d21", 4), ("XM22", "ib_ref2", "n2", 4),
                                               ("XM22", "ib_ref2", "n2", 4), ("XM21", "n1", "d21", 4)]),
            "vdd"),
        # second-stage NMOS mirror in ABBA
        Row("mirror2", "nmos",
            abba(5000, 1000, "vss", ("XM24", "d21"), ("XM25", "n2"), "d21"), "vss"),
        # gm3 beside gmt, so that n2 stays short, and the sinks under nt
        Row("output", "nmos",
            single("XM3", 10000, 250, "vss", "n2", "out", fingers=2)
            + single("XM3R", 10000, 250, "vss", "hr", "hr")
            + single("XM26", 1500, 500, "nt", "ib_gmt", "n2")
            + single("XMGD", 1000, 16000, "vss", "ib_gmt", "ib_gmt")
            + single("XMSD", 2000, 2000, "vss", "ib_nt", "ib_nt")
            + single("XMSK", 2000, 2000, "vss", "ib_nt", "nt", fingers=4), "vss"),
        # gm3 hold follower and its replica
        Row("hold", "nmos_lvt",
            single("XMH", 2000, 500, "n2", "ib_hold", "vdd")
            + single("XMHD", 2000, 500, "hr", "ib_hold", "ib_hold"), "vss"),
    ]


# n2 sits alone at the channel's near edge, a blank slot from its neighbour,
# because the gain margin rests on the small capacitance there
CHANNEL_ORDER = ["n2", None, "d21", "s2", "ib_gmt", "ib_nt", "ib_ref2", "ib_tail2", "stail", "ib_tail1",
                 "in", "fb", "f1", "f2", "ib_sink", "ib_ncas", "nd1", "pm1", "pm2", "ib_pcas",
                 "vss", "vdd", "nt", "n1", "ib_hold", "hr"]
PORTS = ["in", "fb", "out", "vdd", "vss", "ib_tail1", "ib_tail2", "ib_ref2", "ib_pcas", "ib_sink",
         "ib_ncas", "ib_gmt", "ib_nt", "ib_hold"]
MATCHED = [("XMA", "XMB"), ("XMN1", "XMN2"), ("XMM1", "XMM2"), ("XM24", "XM25"), ("XM21", "XM22")]
CM1_UNITS, CM1_SIZE = 5, 23500
CM2_SIZE = 24500


def up_nets(row):
    nets = [net for segment in row.segments for net in segment.columns]
    return list(dict.fromkeys(nets + [row.supply]))


def build(name="core"):
    canvas = Canvas(name)
    rows, cursor, gates = core_rows(), 0, {}

    # rows, top down, flush right against the channel to keep the tracks short
    right_edge = max(row_width(row) for row in rows)
    for row in rows:
        above = len(up_nets(row)) * TRACK_PITCH + TRACK_GAP + RING + RING_GAP + POLY_CAP
        draw_row(canvas, row, cursor - above, right_edge)
        place_tracks(row)
        cursor = row.bottom - ROW_GAP
        for device, boxes in row.gates.items():
            gates.setdefault(device, []).extend(boxes)

    # one n-well over each run of PMOS rows
    run = []
    for row in rows + [None]:
        if row is not None and not row.kind.startswith("nmos"):
            run.append(row)
            continue
        if run:
            left = min(r.ring.left for r in run) - NWELL
            right = max(r.ring.right for r in run) + NWELL
            canvas.box("nwell", left, run[-1].ring.bottom - NWELL, right, run[0].ring.top + NWELL)
        run = []

    # channel and MIM plate
    channel = Channel(CHANNEL_ORDER, max(row.ring.right for row in rows) + 1000)
    plate_left = channel.right + BOTTOM_GAP
    channel.x["out"] = plate_left + 700
    units = [("XCM2", "nt", CM2_SIZE)]
    units += [(f"XCM1{chr(65 + index)}", "n1", CM1_SIZE) for index in range(CM1_UNITS)]
    plate = draw_mims(canvas, channel, plate_left, cursor + ROW_GAP, units, 1)
    for row in rows:
        wire_row(canvas, row, channel)
    channel.reach.pop("out", None)
    channel.draw(canvas, PORTS)
    canvas.label("out", plate.left + 700, plate.top - 2000, 400, 400)
    return canvas, gates


def main():
    parser = argparse.ArgumentParser(description="Draw the scopebuffer core")
    parser.add_argument("gds", help="output GDS file")
    arguments = parser.parse_args()

    canvas, gates = build()
    failed = check_centroids(canvas, gates, MATCHED)
    box = canvas.top.bbox()
    print(f"core {box.width() / 1000:.2f} um by {box.height() / 1000:.2f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um2")
    if failed:
        print("error: centroids differ for " + ", ".join(f"{a}/{b}" for a, b in failed), file=sys.stderr)
        return 1
    canvas.layout.write(arguments.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
