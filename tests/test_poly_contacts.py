# ==============================================================================
# test_poly_contacts.py   npc around every poly contact of the drawn blocks
# ==============================================================================
# The kit's rule licon.15 asks npc (95/20) to enclose every licon on poly by
# 0.1 um. The sign-off run's DRC does not report it, so this check stands in:
# every poly contact of every block lies inside npc, and the kit's KLayout
# deck's own form of the rule (npc enclosing licon and poly, Euclidean, 0.1 um)
# finds no edge pair.

import klayout.db as db
import pytest

from layout import toolkit

CELLS     = ["core", "bias_tree", "mode_ctrl", "pad_network", "scopebuffer"]
ENCLOSURE = 100      # nm, licon.15
LAYER     = {"poly": (66, 20), "licon": (66, 44), "npc": (95, 20)}


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYER[name])))


def short_contacts(layout, top):
    """Poly contacts outside npc, and the edge pairs where npc encloses one by less than 0.1 um."""
    contacts = region(layout, top, "licon") & region(layout, top, "poly")
    npc = region(layout, top, "npc")
    bare = contacts.not_inside(npc)
    pairs = npc.enclosing_check(contacts, ENCLOSURE)
    return bare.count(), pairs.count()


def drawn(shapes):
    """A layout of boxes in nm, as {layer: [(left, bottom, right, top), ...]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, boxes in shapes.items():
        for box in boxes:
            top.shapes(layout.layer(*LAYER[name])).insert(db.Box(*box))
    return layout, top


# ------------------------------------------------------------------------------
# The check on known shapes
# ------------------------------------------------------------------------------

POLY    = (-200, -200, 370, 370)
CONTACT = (0, 0, 170, 170)


def test_contact_enclosed_by_the_rule_passes():
    layout, top = drawn({"poly": [POLY], "licon": [CONTACT], "npc": [(-100, -100, 270, 270)]})
    assert short_contacts(layout, top) == (0, 0)


def test_contact_enclosed_by_90_nm_on_two_sides_fails():
    layout, top = drawn({"poly": [POLY], "licon": [CONTACT], "npc": [(-90, -100, 260, 270)]})
    assert short_contacts(layout, top) == (0, 2)


def test_contact_without_npc_fails():
    layout, top = drawn({"poly": [POLY], "licon": [CONTACT]})
    assert short_contacts(layout, top) == (1, 0)


def test_contact_on_diffusion_is_not_counted():
    layout, top = drawn({"licon": [CONTACT]})
    assert short_contacts(layout, top) == (0, 0)


# ------------------------------------------------------------------------------
# A drawn row whose single gate is shorter than the contact
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("length", [150, 170, 250, 1000])
def test_row_of_single_gates_encloses_its_contacts(length):
    canvas = toolkit.Canvas("row")
    parts = [toolkit.Part("XMA", 1000, length, 1), toolkit.Part("XMB", 1000, length, 1)]
    fingers = [toolkit.Finger(part.name, gate) for part, gate in zip(parts, ["a", "b"])]
    segment = toolkit.Segment(1000, length, ["s", "d", "s"], fingers)
    row = toolkit.Row("row", "nmos", [segment], "vss")
    toolkit.draw_row(canvas, row, 0, toolkit.row_width(row))
    assert short_contacts(canvas.layout, canvas.top) == (0, 0)


# ------------------------------------------------------------------------------
# Every drawn block
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_every_poly_contact_is_enclosed_by_npc(folder, cell):
    layout = db.Layout()
    layout.read(str(folder / f"{cell}.gds"))
    top = layout.top_cell()
    contacts = region(layout, top, "licon") & region(layout, top, "poly")
    assert contacts.count() > 0
    assert short_contacts(layout, top) == (0, 0)
