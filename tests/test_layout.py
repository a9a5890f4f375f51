# ==============================================================================
# test_layout.py   Centroid check of the core layout script
# ==============================================================================

import os
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import core  # noqa: E402

PITCH = 1360
WIDTH = 1000


def gate(index, height=15000):
    return db.Box(index * PITCH, 0, index * PITCH + WIDTH, height)


# ------------------------------------------------------------------------------
# Centroid arithmetic
# ------------------------------------------------------------------------------

def test_abba_centroids_coincide():
    first = [gate(0), gate(3)]
    second = [gate(1), gate(2)]
    assert core.centroid_offset(first, second) == pytest.approx(0)
    assert core.centroid_offset(second, first) == pytest.approx(0)


def test_abab_centroids_one_pitch_apart():
    first = [gate(0), gate(2)]
    second = [gate(1), gate(3)]
    assert core.centroid_offset(first, second) == pytest.approx(PITCH)
    assert core.centroid_offset(second, first) == pytest.approx(PITCH)


def test_centroid_weights_area():
    boxes = [db.Box(0, 0, 1000, 1000), db.Box(3000, 0, 5000, 1000)]
    x, y = core.centroid(boxes)
    assert x == pytest.approx((500 * 1 + 4000 * 2) / 3)
    assert y == pytest.approx(500)


def test_centroid_of_nothing_fails():
    with pytest.raises(ValueError):
        core.centroid([])


# ------------------------------------------------------------------------------
# Drawn rows
# ------------------------------------------------------------------------------

def drawn_pair(order):
    canvas = core.Canvas("pair")
    units = [("XMA", "in", "f2", 2) if device == "A" else ("XMB", "fb", "f1", 2) for device in order]
    row = core.Row("pair", "pmos_lvt", core.common_source(5000, 1000, "stail", units), "vdd")
    core.draw_row(canvas, row, 0, core.row_width(row))
    return canvas, row.gates


def test_drawn_abba_row_passes():
    canvas, gates = drawn_pair("ABBA")
    assert core.check_centroids(canvas, gates, [("XMA", "XMB")]) == []


def test_drawn_abab_row_fails():
    canvas, gates = drawn_pair("ABAB")
    assert core.check_centroids(canvas, gates, [("XMA", "XMB")]) == [("XMA", "XMB")]
    assert core.centroid_offset(gates["XMA"], gates["XMB"]) == pytest.approx(2 * (core.COLUMN + 1000))


def test_gate_that_is_not_drawn_fails():
    canvas, gates = drawn_pair("ABBA")
    gates["XMA"].append(db.Box(-90000, -90000, -89000, -89000))
    with pytest.raises(RuntimeError):
        core.check_centroids(canvas, gates, [("XMA", "XMB")])


def test_core_pairs_share_centroids():
    canvas, gates = core.build()
    assert core.check_centroids(canvas, gates, core.MATCHED) == []
