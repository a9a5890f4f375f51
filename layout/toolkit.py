# ==============================================================================
# toolkit.py   Drawing machinery shared by the layout scripts
# ==============================================================================
# Every size is in nm on the 5 nm grid. Devices sit in rows of MOS segments,
# each row inside its own tap ring, and rows of one well stand side by side in
# tiers. Source and drain columns rise in met1 to met2 tracks above their tier,
# gate bars drop to met2 tracks below it, and every track runs right to its
# net's met3 column in one channel. The short nets that a block passes as near
# take no track and are wired on met4 instead.

import math
import os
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
ROW_GAP      = 600    # between tiers
RING_SPACE   = 700    # between rings in a tier, over the implant spacing
FINGER       = 10000  # widest finger where the schematic gives no nf
MIM_GAP      = 2000   # between MIM units, room for the met4 straps
MIM_MARGIN   = 2500   # bottom plate past the outer units
VIA1_PITCH   = 320    # via1 arrays, 0.17 um spacing
VIA23_PITCH  = 400    # via2 arrays, 0.2 um spacing
MCON_PITCH   = 360

# ------------------------------------------------------------------------------
# Pin path, drawn for the short-circuit limit
# ------------------------------------------------------------------------------
# DC densities of the kit's standard-cell technology LEF, 90 C junction, in mA
# per um of width or per cut. li1 and licon have none, so li1 runs stay short
# under an mcon at every licon row.
SHORT_MA     = 15.0
DENSITY      = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8}
PER_CUT      = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48}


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
# Sizes from the schematic
# ------------------------------------------------------------------------------
@dataclass
class Part:
    """Equal units of one schematic device, sizes in nm."""
    name: str
    width: int
    length: int
    units: int
    fingers: int = 0           # nf of one unit, 0 where the schematic gives none


def deck_lines(path):
    """Lines of a deck and of the decks that it includes, continuations joined."""
    lines = []
    with open(path) as deck:
        for text in deck:
            text = text.strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                lines[-1] += " " + text[1:]
            elif text.lower().startswith(".include"):
                lines += deck_lines(os.path.join(os.path.dirname(path), text.split()[1].strip("\"'")))
            else:
                lines.append(text)
    return lines


class Schematic:
    """Kit devices of the subcircuit top by flat name, such as X1.XMA1, with their w, l and nf."""

    def __init__(self, path, top):
        cells, body = {}, None
        for line in deck_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                body = cells.setdefault(words[1].lower(), [])
            elif keyword == ".ends":
                body = None
            elif body is not None:
                if not keyword.startswith("x"):
                    raise ValueError(f"{path}: no drawing for '{line}'")
                body.append(words)
        self.devices = {}
        self.flatten(cells, top, "")

    def flatten(self, cells, cell, prefix):
        for words in cells[cell]:
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if nodes[-1].lower() in cells:
                self.flatten(cells, nodes[-1].lower(), prefix + words[0] + ".")
            else:
                self.devices[prefix + words[0]] = values

    def __getitem__(self, name):
        """The device called name or, where there is none, its units (name and one more letter or digit)."""
        names = [name] if name in self.devices else [
            key for key in self.devices if key[:-1] == name and key[-1].isalnum()]
        if not names:
            raise KeyError(f"{name} is not in the schematic")
        sizes = {(self.devices[key]["w"], self.devices[key]["l"], self.devices[key].get("nf", "0"))
                 for key in names}
        if len(sizes) > 1:
            raise ValueError(f"units of {name} differ in size")
        width, length, fingers = sizes.pop()
        return Part(name, snap(float(width) * 1000), snap(float(length) * 1000), len(names), int(fingers))


def split(part, share=1, finger=FINGER, even=False):
    """Finger count and width of one share of a unit: its nf, or fingers up to finger wide."""
    width = part.width / share
    count = max(1, part.fingers // share) if part.fingers else math.ceil(width / finger)
    count += count % 2 if even else 0
    return count, snap(width / count)


# ------------------------------------------------------------------------------
# MOS rows
# ------------------------------------------------------------------------------
@dataclass
class Finger:
    device: str
    gate: str


@dataclass
class Segment:
    """One diffusion strip: columns[0] finger[0] columns[1] ... columns[n].

    widths and strips give a column's diffusion and met1 widths where they
    differ from COLUMN and STRIP, and currents the mA that it carries in a
    short, for the columns of the pin path.
    """
    width: int
    length: int
    columns: list
    fingers: list
    widths: list = None
    strips: list = None
    currents: list = None

    def column_width(self, index):
        return self.widths[index] if self.widths else COLUMN

    def strip(self, index):
        return self.strips[index] if self.strips else STRIP

    def current(self, index):
        return self.currents[index] if self.currents else 0.0

    def column_left(self, x, index):
        return x + sum(self.column_width(other) for other in range(index)) + index * self.length

    def drawn_width(self):
        return self.column_left(0, len(self.columns)) - self.length


@dataclass
class Row:
    name: str
    kind: str                  # nmos, nmos_lvt, pmos or pmos_lvt
    segments: list
    supply: str                # ring net
    terminals: list = field(default_factory=list)    # (net, x, y of the mcon, "up" or "down")
    gates: dict = field(default_factory=dict)        # device: gate boxes
    ring: db.Box = None
    straps: dict = field(default_factory=dict)       # (net, x): (met1 width, mA, mcons) of a pin-path column

    def carried(self):
        """mA that each net of the pin path carries to its track, summed over the row's columns."""
        found = {}
        for segment in self.segments:
            for index, net in enumerate(segment.columns):
                found[net] = found.get(net, 0.0) + segment.current(index)
        return {net: current for net, current in found.items() if current}

    @property
    def nmos(self):
        return self.kind.startswith("nmos")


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
    drawn = sum(segment.drawn_width() for segment in row.segments)
    return drawn + SEGMENT_GAP * (len(row.segments) - 1)


def ring_width(row):
    return row_width(row) + 2 * (RING_GAP + RING)


def up_nets(row):
    return [net for segment in row.segments for net in segment.columns] + [row.supply]


def down_nets(row):
    return [finger.gate for segment in row.segments for finger in segment.fingers]


def draw_row(canvas, row, y_top, right_edge, near=()):
    """Draw a row ending at right_edge with its diffusion tops at y_top."""
    x = right_edge - row_width(row)
    diff_boxes, bar_bottom = [], y_top
    for segment in row.segments:
        width, length = segment.width, segment.length
        count = len(segment.fingers)
        assert len(segment.columns) == count + 1, row.name
        end = x + segment.drawn_width()
        diff_boxes.append(canvas.box("diff", x, y_top - width, end, y_top))

        # source and drain columns
        for index, net in enumerate(segment.columns):
            left = segment.column_left(x, index)
            column = segment.column_width(index)
            centre = left + column / 2
            across = cut_positions(left + 100, left + column - 100, CUT, 340) if column > COLUMN else [centre]
            licons = cut_positions(y_top - width + 60, y_top - 60, CUT, 340)
            for cx in across:
                for y in licons:
                    canvas.square("licon", cx, y, CUT)
            li_bottom, li_top = licons[0] - CUT / 2 - 80, licons[-1] + CUT / 2 + 80
            canvas.box("li", across[0] - CUT / 2, li_bottom, across[-1] + CUT / 2, li_top)
            mcons = cut_positions(li_bottom, li_top, CUT, MCON_PITCH)

            # one mcon under the via stack of a short net, so that no met1 runs
            # beside the neighbouring columns; its currents are small
            if net in near:
                mcons = mcons[-1:]
            mcon_across = cut_positions(across[0] - CUT / 2, across[-1] + CUT / 2, CUT, MCON_PITCH)
            for cx in mcon_across:
                for y in mcons:
                    canvas.square("mcon", cx, y, CUT)
            strip = segment.strip(index)
            canvas.box("met1", centre - strip / 2, mcons[0] - CUT / 2 - 60, centre + strip / 2,
                       mcons[-1] + CUT / 2 + 60)
            row.terminals.append((net, centre, mcons[-1], "up"))
            if segment.current(index):
                row.straps[net, snap(centre)] = (strip, segment.current(index), len(mcon_across) * len(mcons))

        # gates and their bars
        bar_top = y_top - width - BAR_GAP
        bar_bottom = min(bar_bottom, bar_top - BAR)
        gate_left = [segment.column_left(x, index) + segment.column_width(index) for index in range(count)]
        for index, finger in enumerate(segment.fingers):
            left = gate_left[index]
            canvas.box("poly", left, bar_top, left + length, y_top + POLY_CAP)
            row.gates.setdefault(finger.device, []).append(
                db.Box(snap(left), snap(y_top - width), snap(left + length), snap(y_top)))
        middle = bar_top - BAR / 2
        contacts = []
        for first, last in bars_by_gate(segment.fingers):
            left, right = gate_left[first], gate_left[last - 1] + length
            # a bar over one short gate is widened to enclose its licon by 80 nm
            spread = max(0, (BAR - (right - left)) / 2)
            canvas.box("poly", left - spread, bar_top - BAR, right + spread, bar_top)
            centre = (left + right) / 2
            contacts.append(canvas.square("licon", centre, middle, CUT))
            canvas.square("li", centre, middle, BAR)
            canvas.square("mcon", centre, middle, CUT)
            row.terminals.append((segment.fingers[first].gate, centre, middle, "down"))

        # one npc strip over every bar, 100 nm past the outer gates and contacts
        # (licon.15): a contact over one gate shorter than the cut reaches past it
        canvas.box("npc", min(gate_left[0], contacts[0].left) - 100, middle - CUT / 2 - 100,
                   max(gate_left[-1] + length, contacts[-1].right) + 100, middle + CUT / 2 + 100)
        x = end + SEGMENT_GAP

    # implants and thresholds over the diffusion
    left = min(box.left for box in diff_boxes)
    right = max(box.right for box in diff_boxes)
    lowest = min(box.bottom for box in diff_boxes)
    implant = "nsdm" if row.nmos else "psdm"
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
    tap_implant = "psdm" if row.nmos else "nsdm"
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
    canvas.box("met1", x - STRIP / 2, mcons[0] - CUT / 2 - 60, x + STRIP / 2, mcons[-1] + CUT / 2 + 60)
    row.terminals.append((row.supply, x, mcons[-1], "up"))


# ------------------------------------------------------------------------------
# Tiers of rows with their met2 tracks
# ------------------------------------------------------------------------------
@dataclass
class Tier:
    rows: list
    above: dict                # net: track y
    below: dict
    bottom: int
    widths: dict = field(default_factory=dict)       # net: track width of a pin-path net
    carried: dict = field(default_factory=dict)      # net: mA that the tier's pin-path columns carry


def needed(current, layer):
    """Width in nm of a wire on layer that carries current in mA, on the 10 nm grid."""
    return int(math.ceil(current / DENSITY[layer] * 100)) * 10


def group_tiers(rows, capacity, near=()):
    """Consecutive rows of one well side by side while they fit in capacity."""
    groups = []
    for row in rows:
        last = groups[-1] if groups else []
        same_well = all(other.nmos == row.nmos for other in last)
        width = sum(ring_width(other) + RING_SPACE for other in last) + ring_width(row)
        if last and same_well and width <= capacity:
            last.append(row)
        else:
            groups.append([row])

    # rows on the short nets go nearest the channel
    return [sorted(group, key=lambda row: not set(near) & set(up_nets(row) + down_nets(row)))
            for group in groups]


def band(rows, nets_of, near):
    """Nets with a track in the band, the short nets left out."""
    return [net for net in dict.fromkeys(net for row in rows for net in nets_of(row)) if net not in near]


def stack(nets, start, sign, widths):
    """Centre of each track from start outward, and the band's far edge."""
    centres, edge = {}, start
    for net in nets:
        width = widths.get(net, TRACK)
        centres[net] = edge + sign * (TRACK_GAP + width / 2)
        edge += sign * (TRACK_GAP + width)
    return centres, edge + sign * TRACK_GAP


def draw_tier(canvas, rows, top, right, near=()):
    """Rows from right leftward, diffusion tops level, tracks above and below the rings."""
    above, below = band(rows, up_nets, near), band(rows, down_nets, near)
    carried = {}
    for row in rows:
        for net, current in row.carried().items():
            carried[net] = carried.get(net, 0.0) + current
    widths = {net: max(TRACK, needed(current, "met2")) for net, current in carried.items()}
    _, far = stack(above, 0, 1, widths)
    ring_top = top - far
    edge = right
    for row in rows:
        draw_row(canvas, row, ring_top - RING - RING_GAP - POLY_CAP, edge - RING - RING_GAP, near)
        edge = row.ring.left - RING_SPACE
    ring_bottom = min(row.ring.bottom for row in rows)
    tracks_above, _ = stack(above, ring_top, 1, widths)
    tracks_below, bottom = stack(below, ring_bottom, -1, {})
    return Tier(rows, tracks_above, tracks_below, bottom, widths, carried)


def via_array(canvas, layer, size, pitch, box, margin):
    """Cuts of one size filling a box less margin; their count."""
    xs = cut_positions(box.left + margin, box.right - margin, size, pitch)
    ys = cut_positions(box.bottom + margin, box.top - margin, size, pitch)
    for x in xs:
        for y in ys:
            canvas.square(layer, x, y, size)
    return len(xs) * len(ys)


def wire_tier(canvas, tier, channel, ledger=None):
    """Met1 from each terminal to its track, and each track to its channel column.

    The channel's near nets take no track. A via stack on each of their mcons meets a
    met4 line at the mcon's height, which runs to the net's met4 column, well
    above the met1 and met2 of the other nets. A column of the pin path takes
    its own strip width up to a wide track and a via1 array across it, and the
    track a via2 array into its column; ledger collects what each carries.
    """
    straps = {key: value for row in tier.rows for key, value in row.straps.items()}
    spans, lines = {}, {}
    for net, x, y, direction in (terminal for row in tier.rows for terminal in row.terminals):
        if net in channel.near:
            canvas.square("met1", x, y, 340)
            canvas.square("via1", x, y, VIA1)
            canvas.square("met2", x, y, 400)
            canvas.square("via2", x, y, VIA23)
            canvas.square("met3", x, y, 500)
            canvas.square("via3", x, y, VIA23)
            lines.setdefault((net, y), []).append(x)
            continue
        track = (tier.above if direction == "up" else tier.below)[net]
        sign = 1 if direction == "up" else -1
        if direction == "up" and (net, snap(x)) in straps:
            strip, current, mcons = straps[net, snap(x)]
            half = tier.widths.get(net, TRACK) / 2
            canvas.box("met1", x - strip / 2, y - CUT / 2 - 60, x + strip / 2, track + half)
            cuts = via_array(canvas, "via1", VIA1, VIA1_PITCH,
                             db.Box(snap(x - strip / 2), snap(track - half), snap(x + strip / 2), snap(track + half)),
                             100)
            if ledger is not None:
                ledger.append((net, "met1 strip", strip, current))
                ledger.append((net, "mcon", mcons, current))
                ledger.append((net, "via1", cuts, current))
            spans.setdefault((net, track, direction), []).extend([x - strip / 2 + VIA1 / 2 + 100, x + strip / 2])
        else:
            canvas.box("met1", x - STRIP / 2, y - sign * (CUT / 2 + 60), x + STRIP / 2,
                       track + sign * (VIA1 / 2 + 100))
            canvas.square("via1", x, track, VIA1)
            spans.setdefault((net, track, direction), []).append(x)
    for (net, track, direction), xs in spans.items():
        column = channel.column(net, track)
        width = tier.widths.get(net, TRACK) if direction == "up" else TRACK
        reach = channel.width(net) / 2
        if width > TRACK or reach > COLUMN_M3 / 2:
            channel.column(net, track - width / 2 + 400)
            channel.column(net, track + width / 2 - 400)
            canvas.box("met2", min(xs) - VIA1 / 2 - 100, track - width / 2, column + reach, track + width / 2)
            cuts = via_array(canvas, "via2", VIA23, VIA23_PITCH,
                             db.Box(snap(column - reach), snap(track - width / 2), snap(column + reach),
                                    snap(track + width / 2)), 100)
            if ledger is not None and net in tier.carried and direction == "up":
                ledger.append((net, "met2 track", width, tier.carried[net]))
                ledger.append((net, "via2", cuts, tier.carried[net]))
        else:
            canvas.box("met2", min(xs) - VIA1 / 2 - 100, track - TRACK / 2, column + VIA23 / 2 + 100,
                       track + TRACK / 2)
            canvas.square("via2", column, track, VIA23)
    for (net, y), xs in lines.items():
        column = channel.column(net, y)
        canvas.box("met4", min(xs) - COLUMN_M3 / 2, y - COLUMN_M3 / 2, column, y + COLUMN_M3 / 2)


# ------------------------------------------------------------------------------
# Channel of met3 columns
# ------------------------------------------------------------------------------
class Channel:
    """Met3 columns, one a net, each as wide as its current needs and at least COLUMN_M3.

    The near nets' columns are met4, as their lines are.
    """

    def __init__(self, order, left, widths=None, near=()):
        self.widths = widths or {}
        self.near = list(near)
        self.x, cursor = {}, left
        for net in order:
            pitch = max(CHANNEL, self.width(net) + CHANNEL - COLUMN_M3)
            if net:
                self.x[net] = cursor + pitch / 2
            cursor += pitch
        self.right = cursor
        self.reach = {}

    def width(self, net):
        return self.widths.get(net, COLUMN_M3)

    def column(self, net, y):
        low, high = self.reach.get(net, (y, y))
        self.reach[net] = (min(low, y), max(high, y))
        return self.x[net]

    def draw(self, canvas, ports):
        for net, (low, high) in self.reach.items():
            x, half = self.x[net], self.width(net) / 2
            layer = "met4" if net in self.near else "met3"
            canvas.box(layer, x - half, low - 400, x + half, high + 400)
            if net in ports:
                canvas.label(net, x, (low + high) / 2, COLUMN_M3, COLUMN_M3)

    def run_to(self, canvas, ports, edge):
        """Port columns carried on to the cell's edge at y = edge, where the level above meets them."""
        for net in ports:
            low, high = self.reach[net]
            x, half = self.x[net], self.width(net) / 2
            layer = "met4" if net in self.near else "met3"
            canvas.box(layer, x - half, edge, x + half, low - 400 if edge < low else high + 400)


# ------------------------------------------------------------------------------
# MIM units
# ------------------------------------------------------------------------------
def mim_plate(units, columns):
    """Unit pitch and the bottom plate's width and height for units in columns."""
    pitch = max(max(width, length) for _, _, width, length in units) + MIM_GAP
    rows = -(-len(units) // columns)
    return pitch, 2 * MIM_MARGIN + columns * pitch - MIM_GAP, 2 * MIM_MARGIN + rows * pitch - MIM_GAP


def draw_mims(canvas, channel, left, top, units, columns):
    """MIM units on one met3 bottom plate, out; each met4 top plate reaches its net's column.

    Units fill the rows from the top. The straps run in the gaps between unit
    rows, above the units of the first net and below all others, so no strap
    crosses a plate of another net.
    """
    pitch, plate_width, plate_height = mim_plate(units, columns)
    first = units[0][1]
    if sum(net == first for _, net, _, _ in units) > columns:
        raise ValueError(f"the {first} units need more than the top row")
    plate = db.Box(snap(left), snap(top - plate_height), snap(left + plate_width), snap(top))
    canvas.box("met3", plate.left, plate.bottom, plate.right, plate.top)
    straps = {}
    for index, (name, net, width, length) in enumerate(units):
        column, row = index % columns, index // columns
        x = plate.left + MIM_MARGIN + column * pitch + (pitch - MIM_GAP) / 2
        y = plate.top - MIM_MARGIN - row * pitch - (pitch - MIM_GAP) / 2
        canvas.box("capm", x - width / 2, y - length / 2, x + width / 2, y + length / 2)

        # top plate contacts on met4 fingers, not a full sheet
        # Magic counts met4 over the capm as met4 to met3 capacitance on top
        # of the MIM itself, about 0.1 fF/um2, so the fingers cover a sixth.
        fingers = cut_positions(x - width / 2 + 1000, x + width / 2 - 1000, VIA23, 2000)
        rungs = cut_positions(y - length / 2 + 1000, y + length / 2 - 1000, VIA23, 2000)
        for vx in fingers:
            canvas.box("met4", vx - 200, rungs[0] - 200, vx + 200, rungs[-1] + 200)
            for vy in rungs:
                canvas.square("via3", vx, vy, VIA23)
        canvas.box("met4", fingers[0] - 200, y - 1000, fingers[-1] + 200, y + 1000)
        strap_y = y + (pitch / 2 if net == first else -pitch / 2)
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
def common_source(source, units, share=1, finger=FINGER, dummies=True):
    """One diffusion of multi-finger units that share their source columns.

    units holds (part, gate, drain); each stands for 1/share of a unit of its
    part, in an even number of fingers so that it starts and ends on the source.
    """
    columns, fingers, sizes = [source], [], set()
    if dummies:
        columns.append(source)
        fingers.append(Finger("dummy", source))
    for part, gate, drain in units:
        count, width = split(part, share, finger, even=True)
        sizes.add((width, part.length))
        for index in range(count):
            fingers.append(Finger(part.name, gate))
            columns.append(drain if index % 2 == 0 else source)
    if dummies:
        fingers.append(Finger("dummy", source))
        columns.append(source)
    if len(sizes) != 1:
        names = ", ".join(part.name for part, _, _ in units)
        raise ValueError(f"fingers of one diffusion differ in size: {names}")
    width, length = sizes.pop()
    return [Segment(width, length, columns, fingers)]


def abba(source, gate, first, second):
    """Two devices of one finger a unit in ABBA, dummies at both ends.

    first and second are (part, drain), each part split into two fingers. The
    outer fingers face the inner ones, so each device has one finger of each
    orientation.
    """
    (a, drain_a), (b, drain_b) = first, second
    width, length = snap(a.width * a.units / 2), a.length
    if (width, length) != (snap(b.width * b.units / 2), b.length):
        raise ValueError(f"{a.name} and {b.name} differ in size")
    return [
        Segment(width, length, [source, source, drain_a],
                [Finger("dummy", source), Finger(a.name, gate)]),
        Segment(width, length, [drain_b, source, drain_b],
                [Finger(b.name, gate), Finger(b.name, gate)]),
        Segment(width, length, [drain_a, source, source],
                [Finger(a.name, gate), Finger("dummy", source)]),
    ]


def single(part, source, gate, drain, finger=FINGER):
    """Every unit of one device on one diffusion, source on the outer columns."""
    count, width = split(part, finger=finger)
    count *= part.units
    columns = [source] + [drain if index % 2 == 0 else source for index in range(count)]
    return [Segment(width, part.length, columns, unit(part.name, gate, count))]


def switch_pair(source, gate, first, second):
    """Two single-finger switches of one size on one diffusion, their source column shared."""
    (a, drain_a), (b, drain_b) = first, second
    if (a.width, a.length) != (b.width, b.length) or a.units != 1 or b.units != 1:
        raise ValueError(f"{a.name} and {b.name} are not two single switches of one size")
    return [Segment(a.width, a.length, [drain_a, source, drain_b],
                    [Finger(a.name, gate), Finger(b.name, gate)])]


def pin_path(segments, device, total=SHORT_MA):
    """Mark the columns of device's fingers with the short-circuit current that they carry.

    Each finger carries total over the device's finger count from its source
    column to its drain column. A column takes a met1 strip for its current,
    and a wider diffusion where that strip would crowd its neighbours.
    """
    fingers = sum(finger.device == device for segment in segments for finger in segment.fingers)
    if not fingers:
        raise ValueError(f"{device} has no finger here")
    for segment in segments:
        currents = list(segment.currents or [0.0] * len(segment.columns))
        for index, finger in enumerate(segment.fingers):
            if finger.device == device:
                currents[index] += total / fingers
                currents[index + 1] += total / fingers
        if not any(currents):
            continue
        strips = [max(STRIP, needed(current, "met1")) if current else STRIP for current in currents]
        crowded = [strip > COLUMN + segment.length - 140 for strip in strips]
        segment.currents, segment.strips = currents, strips
        segment.widths = [strip + 100 if wide else COLUMN for strip, wide in zip(strips, crowded)]
    return segments


# ------------------------------------------------------------------------------
# Pin path check
# ------------------------------------------------------------------------------
def capacity(layer, size):
    """mA that a wire of size nm or size cuts on layer carries by the kit's DC densities."""
    return size / 1000 * DENSITY[layer] if layer in DENSITY else size * PER_CUT[layer]


def check_pin_path(ledger):
    """Print the narrowest wire and fewest cuts of each kind on the pin path; return those under their current."""
    failed, worst = [], {}
    for net, kind, size, current in ledger:
        carries = capacity(kind.split()[0], size)
        if carries < current - 1e-9:
            failed.append(f"{net} {kind}")
        if kind not in worst or carries / current < worst[kind][2] / worst[kind][3]:
            worst[kind] = (net, size, carries, current)
    for kind, (net, size, carries, current) in sorted(worst.items()):
        amount = f"{size / 1000:.2f} um" if kind.split()[0] in DENSITY else f"{size} cuts"
        print(f"pin path {kind:12s} {net:4s} {amount:>9s}  carries {carries:6.2f} mA  against {current:6.2f} mA")
    return failed
