# ==============================================================================
# test_pad_network.py   Rs head count and pin-path check of the pad network
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from layout import pad_network
from model import ModelError
from model.simulate import head_contacts

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "pad_network.py")
HEADS  = Path(ROOT) / "spice" / "rs_heads.spice"


def printed_count(text):
    found = re.findall(r"(?m)^rs_head_contacts = (\d+)$", text)
    if len(found) != 1:
        raise ValueError("the layout script printed no single head count")
    return int(found[0])


# ------------------------------------------------------------------------------
# Drawn count against the benches' count
# ------------------------------------------------------------------------------

def test_printed_count_equals_count_file(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "pad_network.gds")],
                            capture_output=True, text=True, check=True)
    assert printed_count(result.stdout) == head_contacts(HEADS)
    assert (tmp_path / "pad_network.gds").exists()


def test_both_heads_drawn_alike():
    _, drawing = pad_network.build()
    counts = {head[1] for head in drawing["heads"]}
    assert len(counts) == 1


def test_one_contact_row_halves_the_count(monkeypatch):
    _, drawing = pad_network.build()
    two_rows = drawing["heads"][0][1]
    monkeypatch.setattr(pad_network, "HEAD_ROWS", 1)
    _, drawing = pad_network.build()
    assert 2 * drawing["heads"][0][1] == two_rows


# ------------------------------------------------------------------------------
# Reading the count
# ------------------------------------------------------------------------------

def test_count_file_read(tmp_path):
    deck = tmp_path / "heads.spice"
    deck.write_text("* heads\n.param rs_head_contacts = 37\n")
    assert head_contacts(deck) == 37


@pytest.mark.parametrize("text", ["* heads\n", ".param rs_head_contacts = 4\n.param rs_head_contacts = 5\n",
                                  ".param rs_head_contacts = many\n"])
def test_count_file_garbled_fails(tmp_path, text):
    deck = tmp_path / "heads.spice"
    deck.write_text(text)
    with pytest.raises(ModelError):
        head_contacts(deck)


def test_no_printed_count_fails():
    with pytest.raises(ValueError):
        printed_count("pad_network 1 um by 1 um\n")


# ------------------------------------------------------------------------------
# Current density on the pin path
# ------------------------------------------------------------------------------

def test_narrow_bus_fails_the_check(monkeypatch, tmp_path):
    monkeypatch.setattr(pad_network, "BUS", 2000)
    monkeypatch.setattr(sys, "argv", ["pad_network.py", str(tmp_path / "narrow.gds")])
    assert pad_network.main() == 1
    assert not (tmp_path / "narrow.gds").exists()


def test_drawn_bus_passes_the_check():
    _, drawing = pad_network.build()
    lines = pad_network.pin_path(drawing)
    assert all(carried <= capacity for _, _, carried, capacity in lines)
    assert any(carried == pytest.approx(pad_network.SHORT_MA) for _, _, carried, _ in lines)
