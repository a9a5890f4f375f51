# ==============================================================================
# test_bias_start.py   Known answers and bad data for the bias-tree wake time
# ==============================================================================

import math

import numpy as np
import pytest

from benches import bias_start_post
from test_waveform import figures, run_post, uneven_time, write_columns

RISE   = 1.005e-6   # s, run source at half of vdd
SUPPLY = 1.8
STOP   = 6e-6
DELAY  = 20e-9      # s, from run rising until a branch starts to move
FINAL  = {"tail1": 5e-6, "tail2": 5e-6, "ref2": 5e-6, "pcas": 2.5e-6, "sink": 5e-6, "ncas": 2.5e-6,
          "gmt": 2.5e-6, "nt": 2.5e-6, "hold": 2.5e-6, "timer": 0.3e-6, "soft": 0.3e-6}


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def run_source(time):
    return SUPPLY * np.clip((time - 1e-6) / 10e-9, 0, 1)


def branch(time, final, tau):
    moving = time >= RISE + DELAY
    return np.where(moving, final * (1 - np.exp(-(time - RISE - DELAY) / tau)), 0.0)


def settle_us(tau):
    """Last exit from the 1% band of a first-order rise, from run rising."""
    return (DELAY + tau * math.log(1 / bias_start_post.BAND_FRACTION)) * 1e6


def write_run(folder, taus, skip=(), finals=None):
    time = uneven_time(STOP, points=30000)
    columns = {"time": time, "v(runsrc)": run_source(time)}
    for name, final in (finals or FINAL).items():
        if name not in skip:
            columns[f"i(vm_{name})"] = branch(time, final, taus.get(name, 30e-9))
    write_columns(folder / "bias_start.dat", columns)


def measured(folder):
    result = run_post("bias_start_post.py", folder)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_known_times_and_currents(tmp_path):
    taus = {"sink": 50e-9, "timer": 80e-9, "soft": 60e-9}
    write_run(tmp_path, taus)
    values = measured(tmp_path)
    for name in FINAL:
        assert values[f"start_{name}_us"] == pytest.approx(settle_us(taus.get(name, 30e-9)), rel=0.02), name
        assert values[f"current_{name}_ua"] == pytest.approx(FINAL[name] * 1e6, rel=1e-3), name
    assert values["start_us"] == values["start_timer_us"]


@pytest.mark.parametrize("first, second", [("ref2", "hold"), ("hold", "ref2")])
def test_slowest_branch_in_either_order(tmp_path, first, second):
    write_run(tmp_path, {first: 120e-9, second: 90e-9})
    values = measured(tmp_path)
    assert values["start_us"] == values[f"start_{first}_us"]
    assert values["start_us"] == pytest.approx(settle_us(120e-9), rel=0.02)


def test_branch_still_moving_is_the_whole_run(tmp_path):
    write_run(tmp_path, {"gmt": 3e-6})
    result = run_post("bias_start_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "branch gmt still moving" in result.stdout
    assert figures(result.stdout)["start_us"] == pytest.approx((STOP - RISE) * 1e6, rel=1e-3)


# ------------------------------------------------------------------------------
# Bad data
# ------------------------------------------------------------------------------

def test_missing_branch_fails(tmp_path):
    write_run(tmp_path, {}, skip=("ncas",))
    result = run_post("bias_start_post.py", tmp_path)
    assert result.returncode == 1
    assert "i(vm_ncas)" in result.stderr
    assert "start_us" not in result.stdout


@pytest.mark.parametrize("current", [0.0, -2.5e-6])
def test_dead_or_reversed_branch_fails(tmp_path, current):
    finals = dict(FINAL, nt=current)
    write_run(tmp_path, {}, finals=finals)
    result = run_post("bias_start_post.py", tmp_path)
    assert result.returncode == 1
    assert "branch nt ends" in result.stderr


def test_run_source_without_edge_fails(tmp_path):
    time = uneven_time(STOP, points=2000)
    columns = {"time": time, "v(runsrc)": np.full_like(time, SUPPLY)}
    for name, final in FINAL.items():
        columns[f"i(vm_{name})"] = np.full_like(time, final)
    write_columns(tmp_path / "bias_start.dat", columns)
    result = run_post("bias_start_post.py", tmp_path)
    assert result.returncode == 1
    assert "no edge" in result.stderr


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path, {})
    path = tmp_path / "bias_start.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "e-x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post("bias_start_post.py", tmp_path)
    assert result.returncode == 1
    assert "not numeric" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_post("bias_start_post.py", tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
