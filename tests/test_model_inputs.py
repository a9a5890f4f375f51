# ==============================================================================
# test_model_inputs.py   Bad inputs of the model bench, one clear error each
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from model import ModelError, bench, netlist, offset, simulate

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    """Good inputs as signoff hands them over: the circuit's own netlist and a stand-in header."""
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.spice"))))
    folder = tmp_path / "run"
    folder.mkdir()
    settings = {"SIGNOFF_HEADER": CASES / "model_header_stub.spice", "SIGNOFF_NETLIST": cells,
                "SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))
    return tmp_path


def bench_error(capsys):
    """The one line that the bench writes on stderr, after checking that it failed cleanly."""
    status = bench.main()
    out, err = capsys.readouterr()
    assert status == 1
    assert out == ""
    assert err.startswith("error: ") and err.count("\n") == 1
    return err


def test_good_inputs_pass_the_checks(inputs):
    header, cells, folder = simulate.environment()
    simulate.check_inputs(header, cells)
    assert str(simulate.corner()) == "tt (1.8 V, 27 C)"


def test_stub_header_defines_every_kit_device_the_model_reads():
    defined = {statement.split()[1] for statement in offset.active(CASES / "model_header_stub.spice")
               if statement.startswith(".subckt")}
    assert defined == set(netlist.MOS_MODELS) | set(netlist.INNER)


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def unwritable(tmp_path):
    folder = tmp_path / "locked"
    folder.mkdir()
    folder.chmod(0o500)
    if os.access(folder, os.W_OK):
        # root ignores the mode bits, and nobody can make a file in sysfs
        return Path("/sys")
    return folder


@pytest.mark.parametrize("case, message", [("unset", "SIGNOFF_DIR is not set"),
                                           ("missing", "does not exist"),
                                           ("file", "which is not a folder"),
                                           ("unwritable", "cannot be written")])
def test_bad_run_folder(inputs, monkeypatch, capsys, case, message):
    if case == "unset":
        monkeypatch.delenv("SIGNOFF_DIR")
    else:
        folder = {"missing": lambda: inputs / "absent",
                  "file": lambda: inputs / "cells.spice",
                  "unwritable": lambda: unwritable(inputs)}[case]()
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert message in bench_error(capsys)


def test_run_folder_naming_a_file_gives_no_traceback(inputs):
    environment = dict(os.environ, SIGNOFF_DIR=str(inputs / "cells.spice"))
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: SIGNOFF_DIR names")
    assert "Traceback" not in result.stderr


# ------------------------------------------------------------------------------
# Header and netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
@pytest.mark.parametrize("case, message", [("unset", "is not set"),
                                           ("missing", "does not exist"),
                                           ("folder", "which is not a file"),
                                           ("no statement", "which is empty"),
                                           ("no bytes", "which is empty")])
def test_bad_input_file(inputs, monkeypatch, capsys, name, case, message):
    if case == "unset":
        monkeypatch.delenv(name)
    else:
        (inputs / "nothing.spice").write_text("")
        path = {"missing": inputs / "absent.spice", "folder": inputs,
                "no statement": CASES / "model_empty.spice", "no bytes": inputs / "nothing.spice"}[case]
        monkeypatch.setenv(name, str(path))
    error = bench_error(capsys)
    assert name in error and message in error


def test_netlist_without_a_block(inputs, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_netlist_no_core.spice"))
    assert "has no subcircuit core" in bench_error(capsys)


def test_header_without_kit_devices(inputs, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "model_header_nokit.spice"))
    error = bench_error(capsys)
    assert "SIGNOFF_HEADER" in error and "define no sky130_fd_pr__cap_mim_m3_1" in error


def test_header_including_a_missing_file(inputs, monkeypatch, capsys):
    header = inputs / "header.spice"
    header.write_text(f".include {inputs / 'absent' / 'models.spice'}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert "cannot read the model file" in bench_error(capsys)


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_CORNER", None, "SIGNOFF_CORNER is not set"),
    ("SIGNOFF_CORNER", "ff hot", "SIGNOFF_CORNER is not a corner name"),
    ("SIGNOFF_TEMP", None, "SIGNOFF_TEMP is not set"),
    ("SIGNOFF_TEMP", "hot", "SIGNOFF_TEMP is not a number"),
    ("SIGNOFF_TEMP", "nan", "SIGNOFF_TEMP is not a finite number"),
    ("SIGNOFF_VDD", None, "SIGNOFF_VDD is not set"),
    ("SIGNOFF_VDD", "1.8V", "SIGNOFF_VDD is not a number"),
])
def test_bad_corner(inputs, monkeypatch, capsys, name, value, message):
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    assert message in bench_error(capsys)


# ------------------------------------------------------------------------------
# Simulator
# ------------------------------------------------------------------------------

def test_ngspice_not_on_path(inputs, monkeypatch, capsys):
    empty = inputs / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert "ngspice is not on PATH" in bench_error(capsys)


def test_ngspice_failing(inputs, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(CASES / "ngspice_fails") + os.pathsep + os.environ["PATH"])
    error = bench_error(capsys)
    assert "ngspice failed on" in error and "runs no deck" in error


def test_operating_point_without_a_device(inputs, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(CASES / "ngspice_partial_op") + os.pathsep + os.environ["PATH"])
    error = bench_error(capsys)
    assert "the operating point at in = 0.15 V lacks the values of @m.xdut.xopen." in error


def test_missing_value_names_its_device(inputs, monkeypatch):
    monkeypatch.setenv("PATH", str(CASES / "ngspice_partial_op") + os.pathsep + os.environ["PATH"])
    header, cells, folder = simulate.environment()
    with pytest.raises(ModelError, match=r"lacks the values of @m\.\S+, which the model needs"):
        simulate.operating_point(header, cells, folder, "0.45")


# ------------------------------------------------------------------------------
# Contact count of Rs's heads
# ------------------------------------------------------------------------------

def test_head_contacts_are_read():
    assert simulate.head_contacts(CASES / "rs_heads_twelve.spice") == 12


@pytest.mark.parametrize("name", ["rs_heads_twice.spice", "rs_heads_zero.spice", "model_empty.spice"])
def test_head_contacts_that_are_not_one_count_fail(name):
    with pytest.raises(ModelError, match="rs_head_contacts"):
        simulate.head_contacts(CASES / name)


def test_head_contacts_from_a_missing_file_fail(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        simulate.head_contacts(tmp_path / "absent.spice")
