# ==============================================================================
# conftest.py   Fixtures shared by the layout tests
# ==============================================================================

import os
import subprocess
import sys

import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRAWN = ["core", "bias_tree", "mode_ctrl", "pad_network", "scopebuffer"]


@pytest.fixture(scope="session")
def folder(tmp_path_factory):
    """A folder with the GDS of every drawn block and of the macro, built once a session by their scripts."""
    path = tmp_path_factory.mktemp("gds")
    for cell in DRAWN:
        subprocess.run([sys.executable, os.path.join(ROOT, "layout", f"{cell}.py"), str(path / f"{cell}.gds")],
                       check=True, capture_output=True, text=True)
    return path
