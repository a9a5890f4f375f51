# ==============================================================================
# test_scopebuffer_layout.py   Ports, leaf edges and top wiring of the macro
# ==============================================================================

import os
import re

import klayout.db as db
import pytest

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES  = ["core", "bias_tree", "mode_ctrl", "pad_network"]
PIN     = {70: (70, 16), 69: (69, 16), 71: (71, 16)}

# supply pins for the short-circuit current, by the technology LEF's densities
SHORT_MA = 15.0
DENSITY  = {"met4": 6.8, "met5": 10.17}
SIDE     = 10.0       # um from an edge, along that side


def schematic_ports():
    with open(os.path.join(ROOT, "spice", "scopebuffer.spice")) as handle:
        found = re.findall(r"(?m)^\.subckt scopebuffer (.+)$", handle.read())
    assert len(found) == 1
    return found[0].split()


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


# ------------------------------------------------------------------------------
# Checks, also run on damaged copies below
# ------------------------------------------------------------------------------

def ports_off_boundary(layout, top):
    """Ports of the schematic with no labelled pin box on the cell's boundary."""
    box = top.bbox()
    on_edge = {}
    for label_layer, pin_layer in PIN.items():
        text_index = layout.find_layer(label_layer, 5)
        pin_index = layout.find_layer(*pin_layer)
        if text_index is None or pin_index is None:
            continue
        pins = [shape.box for shape in top.shapes(pin_index).each()]
        for text in top.shapes(text_index).each():
            point = text.text_trans.disp
            for pin in pins:
                inside = pin.contains(db.Point(point.x, point.y))
                touches = pin.left == box.left or pin.right == box.right or pin.bottom == box.bottom \
                    or pin.top == box.top
                if inside and touches:
                    on_edge[text.text_string] = True
    return [port for port in schematic_ports() if port not in on_edge]


def own_shapes_in_leaves(layout, top):
    """Leaves whose box a shape of the top cell itself reaches into."""
    met = []
    for instance in top.each_inst():
        inner = db.Region(instance.bbox().enlarged(-5, -5))
        for index in layout.layer_indexes():
            # the boundary and the met5 fill block are no wires
            if layout.get_info(index).layer in (235, 117):
                continue
            if not (db.Region(top.shapes(index)) & inner).is_empty():
                met.append(layout.cell(instance.cell_index).name)
    return sorted(set(met))


def lef_shapes(text, pin=None):
    """(layer, left, bottom, right, top) in um of a PIN's shapes, or of the OBS where pin is None."""
    if pin is None:
        body = re.search(r"(?ms)^  OBS\n(.*?)^  END$", text).group(1)
    else:
        body = re.search(rf"(?ms)^  PIN {pin}\n(.*?)^  END {pin}$", text).group(1)
    shapes, layer = [], None
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            shapes.append((layer, *map(float, words[1:5])))
    return shapes


def supply_sides(text, pin):
    """Sides along which the pin has met4 or met5 shapes, each wide enough for the short, over half the side."""
    width, height = map(float, re.search(r"(?m)^  SIZE (\S+) BY (\S+) ;$", text).groups())
    runs = {"left": 0.0, "right": 0.0, "bottom": 0.0, "top": 0.0}
    for layer, left, bottom, right, top in lef_shapes(text, pin):
        if layer not in DENSITY or min(right - left, top - bottom) < SHORT_MA / DENSITY[layer]:
            continue
        if top - bottom > right - left:
            side = "left" if right <= SIDE else "right" if left >= width - SIDE else None
        else:
            side = "bottom" if top <= SIDE else "top" if bottom >= height - SIDE else None
        if side:
            runs[side] += max(top - bottom, right - left)
    half = {"left": height / 2, "right": height / 2, "bottom": width / 2, "top": width / 2}
    return sorted(side for side in half if runs[side] >= half[side])


def ports_off_edge(layout, top, side, skip=()):
    """Labelled met3 ports of a leaf whose metal does not reach its top or bottom edge."""
    box = top.bbox()
    y = box.bottom if side == "bottom" else box.top
    band = db.Region(db.Box(box.left, y - 5, box.right, y + 5))
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(70, 20))).merged()
    missing = []
    for text in top.shapes(layout.find_layer(70, 5)).each():
        if text.text_string in skip:
            continue
        point = db.Point(text.text_trans.disp.x, text.text_trans.disp.y)
        pieces = [polygon for polygon in metal.each() if polygon.inside(point)]
        if not any(not (db.Region(polygon) & band).is_empty() for polygon in pieces):
            missing.append(text.text_string)
    return missing


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

def test_every_port_is_labelled_on_the_boundary(folder):
    layout, top = read(folder / "scopebuffer.gds")
    assert ports_off_boundary(layout, top) == []


def test_a_label_moved_inside_is_found(folder):
    layout, top = read(folder / "scopebuffer.gds")
    for index in layout.layer_indexes():
        for text in list(top.shapes(index).each()):
            if text.is_text() and text.text_string == "en":
                text.text = db.Text("en", db.Trans(db.Vector(text.text_trans.disp.x - 20000, text.text_trans.disp.y)))
    assert ports_off_boundary(layout, top) == ["en"]


def test_no_top_wire_enters_a_leaf(folder):
    layout, top = read(folder / "scopebuffer.gds")
    assert sorted(layout.cell(instance.cell_index).name for instance in top.each_inst()) == sorted(LEAVES)
    assert own_shapes_in_leaves(layout, top) == []


def test_a_wire_over_the_core_is_found(folder):
    layout, top = read(folder / "scopebuffer.gds")
    core = [instance.bbox() for instance in top.each_inst() if layout.cell(instance.cell_index).name == "core"][0]
    top.shapes(layout.find_layer(71, 20)).insert(db.Box(core.left - 1000, core.center().y, core.right + 1000,
                                                        core.center().y + 400))
    assert own_shapes_in_leaves(layout, top) == ["core"]


def test_out_is_labelled_under_the_core(folder):
    layout, top = read(folder / "scopebuffer.gds")
    core = [instance.bbox() for instance in top.each_inst() if layout.cell(instance.cell_index).name == "core"][0]
    labels = [text for text in top.shapes(layout.find_layer(70, 5)).each() if text.text_string == "out"]
    assert len(labels) == 1
    y = labels[0].text_trans.disp.y
    assert core.bottom - 2000 < y < core.bottom


# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------

def test_core_ports_reach_its_bottom_edge(folder):
    layout, top = read(folder / "core.gds")
    assert ports_off_edge(layout, top, "bottom") == []


@pytest.mark.parametrize("leaf", ["bias_tree", "mode_ctrl"])
def test_leaf_ports_reach_its_top_edge(folder, leaf):
    layout, top = read(folder / f"{leaf}.gds")
    assert ports_off_edge(layout, top, "top") == []


def test_pad_network_ports_reach_its_top_edge(folder):
    layout, top = read(folder / "pad_network.gds")
    # pad leaves on the right edge, x is no port
    assert ports_off_edge(layout, top, "top", skip=("pad", "x")) == []


# ------------------------------------------------------------------------------
# LEF abstract
# ------------------------------------------------------------------------------

def test_committed_lef_spans_the_built_macro(folder):
    """SIZE and ORIGIN of lef/scopebuffer.lef against the box of the GDS built from the scripts."""
    layout, top = read(folder / "scopebuffer.gds")
    box = top.bbox()
    with open(os.path.join(ROOT, "lef", "scopebuffer.lef")) as handle:
        text = handle.read()
    size = re.search(r"(?m)^  SIZE (\S+) BY (\S+) ;$", text)
    origin = re.search(r"(?m)^  ORIGIN (\S+) (\S+) ;$", text)
    assert size and origin
    assert round(float(size.group(1)) * 1000) == box.width()
    assert round(float(size.group(2)) * 1000) == box.height()
    assert (round(-float(origin.group(1)) * 1000), round(-float(origin.group(2)) * 1000)) == (box.left, box.bottom)


def committed_lef():
    with open(os.path.join(ROOT, "lef", "scopebuffer.lef")) as handle:
        return handle.read()


@pytest.mark.parametrize("pin", ["vdd", "vss"])
def test_supply_pins_reach_a_grid_on_two_sides(pin):
    assert len(supply_sides(committed_lef(), pin)) >= 2


def test_narrow_supply_strips_are_found():
    text = committed_lef()
    width = float(re.search(r"(?m)^  SIZE (\S+) BY", text).group(1))
    for _, left, bottom, right, top in lef_shapes(text, "vss"):
        if left >= width - SIDE:
            text = text.replace(f"RECT {left:.3f} {bottom:.3f} {right:.3f} {top:.3f} ;",
                                f"RECT {left:.3f} {bottom:.3f} {left + 2.0:.3f} {top:.3f} ;")
    assert supply_sides(text, "vss") == ["left"]


def test_met5_is_obstructed_over_the_core_alone(folder):
    layout, top = read(folder / "scopebuffer.gds")
    core = [instance.bbox() for instance in top.each_inst() if layout.cell(instance.cell_index).name == "core"][0]
    met5 = [shape[1:] for shape in lef_shapes(committed_lef()) if shape[0] == "met5"]
    assert met5 == [(core.left / 1000, core.bottom / 1000, core.right / 1000, core.top / 1000)]
    drawn = layout.find_layer(72, 20)
    assert drawn is None or db.Region(top.begin_shapes_rec(drawn)).is_empty()
