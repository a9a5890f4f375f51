# ==============================================================================
# test_waveform.py   Known-answer tests of the transient measurements
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

from benches import startup_post, waveform

BAND = 0.5e-3
STEP = 0.5


# ------------------------------------------------------------------------------
# Synthetic signals
# ------------------------------------------------------------------------------

def uneven_time(stop, points=20000, seed=3):
    """Strictly increasing time with random steps, as the simulator gives."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


def source_steps(time, edges, low=0.2, high=0.7, rise=10e-9):
    """Two-level source with linear edges, starting low."""
    signal = np.full_like(time, low)
    level = low
    for start in edges:
        target = high if level == low else low
        ramp = np.clip((time - start) / rise, 0, 1)
        signal = np.where(time >= start, level + (target - level) * ramp, signal)
        level = target
    return signal


def settle_response(time, edges, taus, delay=50e-9, low=0.2, high=0.7):
    """Single-pole pin with a delay, each edge with its own time constant."""
    pin = np.full_like(time, low)
    level = low
    for start, tau in zip(edges, taus):
        target = high if level == low else low
        moving = time >= start + delay
        pin = np.where(moving, target + (level - target) * np.exp(-(time - start - delay) / tau), pin)
        level = target
    return pin


def exponential_settle(tau, delay):
    return delay + tau * math.log(STEP / BAND)


# ------------------------------------------------------------------------------
# Basic measures
# ------------------------------------------------------------------------------

def test_window_mean_weights_time():
    time = np.array([0.0, 0.1, 0.2, 1.0])
    signal = time.copy()
    assert waveform.window_mean(time, signal, 0.0, 1.0) == pytest.approx(0.5)


def test_crossing_time_direction():
    time = np.linspace(0, 4, 401)
    signal = np.sin(np.pi * time / 2)
    assert waveform.crossing_time(time, signal, 0.5, 0.0, 1) == pytest.approx(1 / 3, abs=1e-3)
    assert waveform.crossing_time(time, signal, 0.5, 0.0, -1) == pytest.approx(5 / 3, abs=1e-3)


def test_find_edges_start_and_direction():
    time = uneven_time(22e-6)
    edges = waveform.find_edges(time, source_steps(time, [2e-6, 12e-6]))
    assert [edge.direction for edge in edges] == [1, -1]
    assert edges[0].start == pytest.approx(2e-6, abs=2e-9)
    assert edges[1].start == pytest.approx(12e-6, abs=2e-9)


def test_find_edges_flat_source_fails():
    time = uneven_time(1e-6)
    with pytest.raises(waveform.WaveformError, match="no edge"):
        waveform.find_edges(time, np.full_like(time, 0.45))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [50e-9, 200e-9])
def test_exponential_settle(tau):
    time = uneven_time(10e-6, points=50000)
    pin = settle_response(time, [1e-6], [tau], delay=30e-9)
    result = waveform.settle(time, pin, 1e-6, 10e-6, BAND, 0.5e-6, 1e-6)
    assert result.settled
    assert result.final == pytest.approx(0.7, abs=1e-6)
    assert result.time == pytest.approx(exponential_settle(tau, 30e-9), rel=0.02)


def test_falling_exponential_settle():
    time = uneven_time(10e-6, points=50000)
    pin = 0.7 - (settle_response(time, [1e-6], [100e-9], delay=0) - 0.2)
    result = waveform.settle(time, pin, 1e-6, 10e-6, BAND, 0.5e-6, 1e-6)
    assert result.final == pytest.approx(0.2, abs=1e-6)
    assert result.time == pytest.approx(exponential_settle(100e-9, 0), rel=0.02)


def test_ringing_is_not_settled():
    time = uneven_time(10e-6, points=50000)
    pin = 0.7 + 5e-3 * np.sin(2 * np.pi * 2e6 * time) * (time > 1e-6)
    pin = np.where(time < 1e-6, 0.2, pin)
    result = waveform.settle(time, pin, 1e-6, 10e-6, BAND, 0.5e-6, 1e-6)
    assert not result.settled
    assert result.time == pytest.approx(9e-6)


def test_signal_inside_band_fails():
    time = uneven_time(10e-6)
    pin = 0.7 + 0.1e-3 * np.sin(time * 1e6)
    with pytest.raises(waveform.WaveformError, match="never leaves"):
        waveform.settle(time, pin, 1e-6, 10e-6, BAND, 0.5e-6, 1e-6)


def test_relative_band():
    time = uneven_time(10e-6, points=50000)
    pin = 0.45 * (1 - np.exp(-time / 100e-9))
    result = waveform.settle_relative(time, pin, 0.0, 10e-6, 1e-3, 2e-6, 2e-6)
    assert result.time == pytest.approx(100e-9 * math.log(1000), rel=0.02)


@pytest.mark.parametrize("times, name", [
    ({"rise": 1.0, "fall": 2.5}, "fall"),
    ({"fall": 2.5, "rise": 1.0}, "fall"),
    ({"rise": 2.5, "fall": 1.0}, "rise"),
    ({"fall": 1.0, "rise": 2.5}, "rise"),
])
def test_slowest_in_either_order(times, name):
    assert waveform.slowest(times) == (name, 2.5)


def test_slowest_rejects_nan():
    with pytest.raises(waveform.WaveformError):
        waveform.slowest({"rise": 1.0, "fall": float("nan")})


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("taus", [(60e-9, 150e-9), (150e-9, 60e-9)])
def test_step_edges_keep_rise_and_fall_apart(taus):
    time = uneven_time(22e-6, points=80000)
    edges = [2e-6, 12e-6]
    source = source_steps(time, edges)
    pin = settle_response(time, edges, taus)
    results = waveform.step_edges(time, source, pin, 1e-3, 0.5e-6, 1e-6)
    assert [result.direction for result in results] == [1, -1]
    for result, tau in zip(results, taus):
        assert result.settling.time == pytest.approx(exponential_settle(tau, 50e-9), rel=0.02)


def test_slew_of_linear_ramp():
    time = uneven_time(22e-6, points=80000)
    edges = [2e-6, 12e-6]
    source = source_steps(time, edges)
    rise = np.clip((time - 2.05e-6) / 0.5e-6, 0, 1)
    fall = np.clip((time - 12.05e-6) / 0.25e-6, 0, 1)
    pin = 0.2 + 0.5 * rise - 0.5 * fall
    results = waveform.step_edges(time, source, pin, 1e-3, 0.5e-6, 1e-6)
    assert results[0].slew == pytest.approx(1.0e6, rel=0.01)
    assert results[1].slew == pytest.approx(2.0e6, rel=0.01)


def test_pin_against_source_fails():
    time = uneven_time(22e-6, points=20000)
    edges = [2e-6, 12e-6]
    source = source_steps(time, edges)
    pin = 0.9 - settle_response(time, edges, (100e-9, 100e-9))
    with pytest.raises(waveform.WaveformError, match="against"):
        waveform.step_edges(time, source, pin, 1e-3, 0.5e-6, 1e-6)


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(waveform.WaveformError, match="cannot read"):
        waveform.read_columns(str(tmp_path / "absent.dat"))


@pytest.mark.parametrize("name, options, message", [
    ("step_empty.dat", {}, "empty"),
    ("step_garbled.dat", {"min_rows": 1}, "not numeric"),
    ("step_nan.dat", {"min_rows": 1}, "NaN"),
    ("step_short.dat", {}, "fewer than"),
    ("step_truncated.dat", {"min_rows": 1}, "fields"),
    ("startup_noheader.dat", {"min_rows": 1}, "header"),
])
def test_bad_files(name, options, message):
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read_columns(os.path.join(CASES, name), **options)


def write_columns(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.8e")


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", f"benches.{script.removesuffix('.py')}"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in values
            values[name] = float(value)
    return values


# ------------------------------------------------------------------------------
# Post scripts
# ------------------------------------------------------------------------------

def step_file(folder, taus_20p, taus_150p):
    time = uneven_time(22e-6, points=60000)
    edges = [2e-6, 12e-6]
    source = source_steps(time, edges)
    write_columns(folder / "step.dat", {
        "time": time,
        "v(in20)": source,
        "v(pad20)": settle_response(time, edges, taus_20p),
        "v(in150)": source,
        "v(pad150)": settle_response(time, edges, taus_150p),
    })


def test_step_post_reports_slowest_edge(tmp_path):
    step_file(tmp_path, (60e-9, 80e-9), (100e-9, 200e-9))
    result = run_post("step_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_rise_20p_us"] == pytest.approx(exponential_settle(60e-9, 50e-9) * 1e6, rel=0.02)
    assert values["settle_fall_150p_us"] == pytest.approx(exponential_settle(200e-9, 50e-9) * 1e6, rel=0.02)
    assert values["settle_us"] == values["settle_fall_150p_us"]
    assert result.stdout.count("settle_us = ") == 1


def test_step_post_fails_unsettled_edge(tmp_path):
    step_file(tmp_path, (60e-9, 3e-6), (100e-9, 200e-9))
    result = run_post("step_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert "note: fall edge into 20pF still moving" in result.stdout
    assert values["settle_fall_20p_us"] == pytest.approx(10.0, rel=1e-3)
    assert values["settle_us"] == values["settle_fall_20p_us"]


@pytest.mark.parametrize("case", ["step_garbled.dat", "step_empty.dat", None])
def test_step_post_exits_on_bad_data(tmp_path, case):
    if case:
        with open(os.path.join(CASES, case)) as source, open(tmp_path / "step.dat", "w") as target:
            target.write(source.read())
    result = run_post("step_post.py", tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_step_post_exits_on_dead_pin(tmp_path):
    time = uneven_time(22e-6, points=20000)
    source = source_steps(time, [2e-6, 12e-6])
    write_columns(tmp_path / "step.dat", {
        "time": time,
        "v(in20)": source,
        "v(pad20)": np.full_like(time, 0.45),
        "v(in150)": source,
        "v(pad150)": np.full_like(time, 0.45),
    })
    result = run_post("step_post.py", tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def startup_file(folder, taus, nets, skip=()):
    time = uneven_time(60e-6, points=60000)
    columns = {"time": time, "v(vdd)": 1.8 * np.clip(time / 10e-6, 0, 1)}
    for load, tau in zip(("20", "150"), taus):
        columns[f"v(in{load})"] = np.full_like(time, 0.45)
        columns[f"v(pad{load})"] = 0.45 * (1 - np.exp(-np.maximum(time - 10e-6, 0) / tau))
    for net in sorted(set(nets) - set(skip)):
        columns[f"v(xdut150.xopen.{net})"] = 0.7 * (1 - np.exp(-time / 1e-6))
        columns[f"v(xfixed.xopen.{net})"] = np.full_like(time, 0.7)
    write_columns(folder / "startup.dat", columns)


def test_startup_post_times(tmp_path):
    nets = startup_post.bias_nets(startup_post.NETLIST)
    startup_file(tmp_path, (100e-9, 300e-9), nets)
    result = run_post("startup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = 1.0 + 0.3 * math.log(1000)
    assert values["time_150p_us"] == pytest.approx(expected, rel=0.02)
    assert values["time_us"] == values["time_150p_us"]
    for net in nets:
        assert values[f"bias_{net}_us"] == pytest.approx(math.log(0.7 / 0.3e-3) - 9, rel=0.02)


def test_startup_post_needs_every_bias_net(tmp_path):
    nets = startup_post.bias_nets(startup_post.NETLIST)
    startup_file(tmp_path, (100e-9, 300e-9), nets, skip=[sorted(nets)[0]])
    result = run_post("startup_post.py", tmp_path)
    assert result.returncode != 0
    assert "time_us" not in result.stdout


def test_column_takes_the_flat_extraction_name():
    columns = {"v(xd.xopen_osw_soft)": np.array([1.0]), "v(xd.out)": np.array([2.0])}
    assert waveform.column(columns, "v(xd.xopen.osw_soft)")[0] == 1.0
    assert waveform.column(columns, "v(xd.out)")[0] == 2.0


def test_column_prefers_the_schematic_name():
    columns = {"v(xd.xopen.osw_soft)": np.array([1.0]), "v(xd.xopen_osw_soft)": np.array([3.0])}
    assert waveform.column(columns, "v(xd.xopen.osw_soft)")[0] == 1.0


def test_column_missing_under_both_names_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.column({"v(xd.xopen_osw)": np.array([1.0])}, "v(xd.xopen.osw_soft)")
