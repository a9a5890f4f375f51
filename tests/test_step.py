# ==============================================================================
# test_step.py   Known-answer tests of the step overshoot figures
# ==============================================================================

import math

import numpy as np
import pytest


from benches import waveform
from test_waveform import figures, run_post

NATURAL_HZ = 2e6
DELAY      = 50e-9
EDGES      = (2e-6, 12e-6)


# ------------------------------------------------------------------------------
# Synthetic signals
# ------------------------------------------------------------------------------

def uneven_time(stop, points=80000, seed=5):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


def second_order(time, start, initial, final, zeta):
    """Step response of a second-order system with damping zeta below 1."""
    omega = 2 * np.pi * NATURAL_HZ
    damped = omega * math.sqrt(1 - zeta ** 2)
    elapsed = np.maximum(time - start, 0)
    decay = np.exp(-zeta * omega * elapsed) * (
        np.cos(damped * elapsed) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * elapsed))
    return final + (initial - final) * decay


def peak_fraction(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def source_steps(time, low=0.2, high=0.7, rise=10e-9):
    up = np.clip((time - EDGES[0]) / rise, 0, 1)
    down = np.clip((time - EDGES[1]) / rise, 0, 1)
    return low + (high - low) * (up - down)


def ringing_pin(time, zetas, low=0.2, high=0.7):
    rise = second_order(time, EDGES[0] + DELAY, low, high, zetas[0])
    fall = second_order(time, EDGES[1] + DELAY, high, low, zetas[1])
    return np.where(time < EDGES[1] + DELAY, rise, fall)


# ------------------------------------------------------------------------------
# Overshoot
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("initial, final, zeta", [(0.2, 0.7, 0.5), (0.7, 0.2, 0.3)])
def test_second_order_peak(initial, final, zeta):
    time = uneven_time(10e-6)
    pin = second_order(time, 1e-6, initial, final, zeta)
    direction = 1 if final > initial else -1
    peak = waveform.overshoot(time, pin, 0.5e-6, 10e-6, final, direction)
    assert peak == pytest.approx(0.5 * peak_fraction(zeta), rel=1e-3)


@pytest.mark.parametrize("direction", [1, -1])
def test_exponential_has_no_overshoot(direction):
    time = uneven_time(10e-6)
    pin = 0.45 + direction * 0.25 * (1 - 2 * np.exp(-np.maximum(time - 1e-6, 0) / 100e-9))
    final = 0.45 + direction * 0.25
    assert waveform.overshoot(time, pin, 0.5e-6, 10e-6, final, direction) == 0.0


@pytest.mark.parametrize("direction", [1, -1])
def test_dip_that_never_crosses_is_zero(direction):
    # the pin first kicks against the edge, then creeps up to the final value
    time = uneven_time(10e-6)
    elapsed = np.maximum(time - 1e-6, 0) / 100e-9
    final = 0.45 + direction * 0.25
    pin = final - direction * (0.5 + elapsed) * np.exp(-elapsed)
    assert (pin.min() < 0.2) if direction > 0 else (pin.max() > 0.7)
    assert waveform.overshoot(time, pin, 0.5e-6, 10e-6, final, direction) == 0.0


def test_swapped_direction_fails():
    time = uneven_time(10e-6)
    pin = second_order(time, 1e-6, 0.2, 0.7, 0.5)
    with pytest.raises(waveform.WaveformError, match="starts past"):
        waveform.overshoot(time, pin, 0.5e-6, 10e-6, 0.7, -1)


@pytest.mark.parametrize("change, message", [
    ({"direction": 0}, "direction"),
    ({"final": float("nan")}, "final"),
    ({"end": 11e-6}, "outside"),
    ({"nan_at": 5e-6}, "NaN"),
])
def test_bad_overshoot_input_fails(change, message):
    time = uneven_time(10e-6)
    pin = second_order(time, 1e-6, 0.2, 0.7, 0.5)
    if "nan_at" in change:
        pin[np.searchsorted(time, change["nan_at"])] = np.nan
    arguments = {"start": 0.5e-6, "end": 10e-6, "final": 0.7, "direction": 1}
    arguments.update({key: value for key, value in change.items() if key in arguments})
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.overshoot(time, pin, **arguments)


@pytest.mark.parametrize("zetas", [(0.4, 0.6), (0.6, 0.4)])
def test_step_edges_keep_overshoots_apart(zetas):
    time = uneven_time(22e-6)
    results = waveform.step_edges(time, source_steps(time), ringing_pin(time, zetas), 1e-3, 0.5e-6, 1e-6)
    assert [result.direction for result in results] == [1, -1]
    for result, zeta in zip(results, zetas):
        assert result.overshoot == pytest.approx(0.5 * peak_fraction(zeta), rel=1e-3)


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def write_step_file(folder, zetas_20p, zetas_150p, drop=None):
    time = uneven_time(22e-6, points=60000)
    columns = {
        "time": time,
        "v(in20)": source_steps(time),
        "v(pad20)": ringing_pin(time, zetas_20p),
        "v(in150)": source_steps(time),
        "v(pad150)": ringing_pin(time, zetas_150p),
    }
    columns.pop(drop, None)
    names = list(columns)
    with open(folder / "step.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.10e")


def run_step_post(folder):
    return run_post("step_post.py", folder)


@pytest.mark.parametrize("zetas_20p, zetas_150p, worst", [
    ((0.7, 0.45), (0.3, 0.6), "overshoot_rise_150p_mv"),
    ((0.7, 0.3), (0.45, 0.6), "overshoot_fall_20p_mv"),
])
def test_step_post_overshoot_figures(tmp_path, zetas_20p, zetas_150p, worst):
    write_step_file(tmp_path, zetas_20p, zetas_150p)
    result = run_step_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    expected = {}
    for load, zetas in (("20p", zetas_20p), ("150p", zetas_150p)):
        for edge, zeta in zip(("rise", "fall"), zetas):
            expected[f"overshoot_{edge}_{load}_mv"] = 500 * peak_fraction(zeta)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=2e-3)
    assert values["overshoot_mv"] == values[worst]
    assert values["overshoot_pct"] == pytest.approx(values[worst] / 5, rel=2e-3)
    assert result.stdout.count("settle_us = ") == 1
    assert result.stdout.splitlines()[-1].startswith("settle_us = ")


def test_step_post_fails_without_a_pin(tmp_path):
    write_step_file(tmp_path, (0.7, 0.7), (0.5, 0.5), drop="v(pad150)")
    result = run_step_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "error: no column v(pad150)" in result.stderr
