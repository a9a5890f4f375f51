# ==============================================================================
# test_wake.py   Known answers and bad data for the wake figures
# ==============================================================================

import math
import os
import shutil

import numpy as np
import pytest

from benches import wake_post, waveform
from test_waveform import CASES, figures, run_post, uneven_time, write_columns

MIDDLE = 0.9        # V, vdd/2
RISE   = 1.005e-6   # s, en at half of vdd
FALL   = 13.005e-6
STOP   = 18e-6
HOLD   = 20e-9      # s, pin held at its dip after the switch closes
SHIFT  = 7e-3       # V, in and pin above the level while the bypass switch is closed
OFFSET = 0.5e-3     # V, final pin above in
GATE   = 20e-9      # s, rise time of the switch's gate
WINDOW = (FALL - RISE) * 1e6


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def gaussian(time, centre, height, width=30e-9):
    return height * np.exp(-0.5 * ((time - centre) / width) ** 2)


def levels(name):
    level = wake_post.LEVELS[name[3:6]]
    bypassed = name.startswith("byp")
    start = level + SHIFT if bypassed else MIDDLE
    return level, start, level + OFFSET, start if bypassed else MIDDLE


def copy_columns(time, name, tau=100e-9, close=3e-6, core_tau=100e-9,
                 rise_dip=0.0, rise_bump=0.0, fall_dip=0.0, fall_bump=0.0, reach=1.0):
    """in, pin, core out and switch gate of one copy, times from en rising.

    The pin sits at its start until the switch closes, then decays to its
    final value with tau, or jumps to rise_dip below it, holds there for HOLD
    and decays back. After en falls it holds for 0.5 us, then ramps in 1 us
    over reach of the way to where the load or the bypass switch takes it.
    The bumps and dips are gaussians placed where the pin is flat, so each is
    its own excursion.
    """
    level, start, final, after = levels(name)
    joined = RISE + close
    buffered = (time >= joined) & (time < FALL)
    source = np.where(buffered | name.startswith("off"), level, level + SHIFT)

    amplitude = -rise_dip if rise_dip else start - final
    decay = final + amplitude * np.exp(-np.maximum(time - joined - HOLD, 0) / tau)
    pin = np.where(time < joined, start, decay)
    ramp = np.clip((time - FALL - 0.5e-6) / 1e-6, 0, 1)
    pin = np.where(time >= FALL, final + reach * (after - final) * ramp, pin)
    pin += gaussian(time, RISE + 0.5e-6, rise_bump) - gaussian(time, FALL + 0.25e-6, fall_dip)
    pin += gaussian(time, FALL + 3e-6, fall_bump)

    # out drops to zero as en rises and is kicked once the gate is 30% up
    isolated = source[np.searchsorted(time, RISE)]
    out = isolated * (1 - np.exp(-np.maximum(time - RISE, 0) / core_tau))
    out = np.where(time < RISE, isolated, out)
    kick = joined + 0.3 * GATE
    out = np.where(time >= kick, level + 0.3 * np.exp(-(time - kick) / 30e-9), out)

    gate = np.clip((time - joined) / GATE, 0, 1) - np.clip((time - FALL - 1e-9) / 5e-9, 0, 1)
    return {f"v(in_{name})": source, f"v(pad_{name})": pin,
            f"v(xd_{name}.out)": out, f"v(xd_{name}.xopen.osw_soft)": 2 * MIDDLE * gate}


def source_isolated(name):
    level = wake_post.LEVELS[name[3:6]]
    return level + SHIFT if name.startswith("byp") else level


def expected(name, tau=100e-9, close=3e-6, core_tau=100e-9,
             rise_dip=0.0, rise_bump=0.0, fall_dip=0.0, fall_bump=0.0):
    level, start, final, _ = levels(name)
    band = 1e-3 * level
    amplitude = rise_dip or start - final
    core = core_tau * math.log(source_isolated(name) / band)
    switch = close + GATE / 2
    return {"wake": (close + HOLD + tau * math.log(amplitude / band)) * 1e6,
            "core": core * 1e6,
            "switch": switch * 1e6,
            "margin": (switch - core) * 1e6,
            "rise": max(rise_dip, rise_bump) * 1e3,
            "fall": max(fall_dip, fall_bump) * 1e3}


def base_options():
    """Every copy with its own pin and core time constants."""
    return {name: {"tau": (80 + 20 * index) * 1e-9, "core_tau": (70 + 10 * index) * 1e-9}
            for index, name in enumerate(wake_post.COPIES)}


def wake_columns(options, points=15000):
    time = uneven_time(STOP, points=points)
    enable = 2 * MIDDLE * (np.clip((time - 1e-6) / 10e-9, 0, 1) - np.clip((time - 13e-6) / 10e-9, 0, 1))
    columns = {"time": time, "v(en)": enable, "v(mid)": np.full_like(time, MIDDLE)}
    for name in wake_post.COPIES:
        columns.update(copy_columns(time, name, **options[name]))
    return columns


def evaluate(options):
    return wake_post.evaluate(wake_columns(options))


# ------------------------------------------------------------------------------
# Bands and spans
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("direction", [1, -1])
def test_last_band_entry_of_exponential(direction):
    time = uneven_time(10e-6, points=20000)
    signal = 0.45 + direction * 0.3 * np.exp(-np.maximum(time - 1e-6, 0) / 200e-9)
    entries = waveform.band_entries(time, signal, 1e-6, 10e-6, 0.45, 0.3e-3)
    assert entries.size == 1
    assert entries[-1] == pytest.approx(1e-6 + 200e-9 * math.log(1000), rel=1e-3)


def test_band_entries_only_inside_the_window():
    time = uneven_time(10e-6, points=20000)
    signal = 0.45 + 1e-3 * np.sin(2 * np.pi * 1e6 * time)
    entries = waveform.band_entries(time, signal, 2e-6, 4e-6, 0.45, 0.5e-3)
    assert np.all((entries > 2e-6) & (entries <= 4e-6))
    assert entries.size == 4


@pytest.mark.parametrize("dip, bump, answer", [
    (30e-3, 0.0, 30e-3),
    (0.0, 12e-3, 12e-3),
    (8e-3, 20e-3, 20e-3),
    (20e-3, 8e-3, 20e-3),
    (0.0, 0.0, 0.0),
])
def test_excursion_beyond_the_span(dip, bump, answer):
    time = uneven_time(10e-6, points=20000)
    signal = 0.15 + 0.6 * np.clip((time - 2e-6) / 4e-6, 0, 1)
    signal += gaussian(time, 7e-6, bump) - gaussian(time, 1e-6, dip)
    found = waveform.excursion(time, signal, 0.5e-6, 9e-6, 0.15, 0.75)
    assert found == pytest.approx(answer, rel=1e-3, abs=1e-9)


def test_excursion_of_unordered_span_fails():
    time = uneven_time(10e-6)
    with pytest.raises(waveform.WaveformError, match="not ordered"):
        waveform.excursion(time, np.full_like(time, 0.45), 1e-6, 9e-6, 0.75, 0.15)


@pytest.mark.parametrize("values, name", [
    ({"a": 1.0, "b": -2.0}, "b"),
    ({"b": -2.0, "a": 1.0}, "b"),
])
def test_smallest_in_either_order(values, name):
    assert waveform.smallest(values) == (name, -2.0)


def test_smallest_rejects_nan():
    with pytest.raises(waveform.WaveformError, match="not finite"):
        waveform.smallest({"a": 1.0, "b": float("nan")})


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

PLANTED = {
    "off015_20":  {"rise_dip": 30e-3, "fall_dip": 4e-3},
    "off075_150": {"rise_bump": 12e-3, "fall_bump": 9e-3},
    "byp015_150": {"rise_dip": 6e-3, "fall_bump": 3e-3},
    "byp075_20":  {"rise_bump": 2e-3, "fall_dip": 5e-3},
}


def test_known_figures():
    options = base_options()
    for name, planted in PLANTED.items():
        options[name].update(planted)
    notes, values, total = evaluate(options)
    assert notes == []

    for name in wake_post.COPIES:
        want = expected(name, **options[name])
        assert values[f"wake_{name}_us"] == pytest.approx(want["wake"], rel=2e-3)
        assert values[f"core_settle_{name}_us"] == pytest.approx(want["core"], rel=2e-3)
        assert values[f"switch_close_{name}_us"] == pytest.approx(want["switch"], rel=1e-4)
        assert values[f"excursion_rise_{name}_mv"] == pytest.approx(want["rise"], rel=1e-3, abs=1e-6)
        assert values[f"excursion_fall_{name}_mv"] == pytest.approx(want["fall"], rel=1e-3, abs=1e-6)

    assert values["wake_excursion_mv"] == pytest.approx(30, rel=1e-3)
    assert values["sleep_excursion_mv"] == pytest.approx(9, rel=1e-3)
    assert values["handover_excursion_mv"] == pytest.approx(6, rel=1e-3)
    assert values["core_margin_us"] == pytest.approx(min(
        expected(name, **options[name])["margin"] for name in wake_post.COPIES), rel=2e-3)
    assert total == max(values[f"wake_{name}_us"] for name in wake_post.COPIES)


def test_times_start_at_en_rising():
    options = base_options()
    options["off075_20"].update(tau=0.5e-6, close=5e-6)
    _, values, total = evaluate(options)
    want = expected("off075_20", **options["off075_20"])
    assert values["switch_close_off075_20_us"] == pytest.approx(5.01, rel=1e-4)
    assert total == values["wake_off075_20_us"] == pytest.approx(want["wake"], rel=2e-3)


@pytest.mark.parametrize("first, second", [("off015_20", "byp075_150"), ("byp075_150", "off015_20")])
def test_slowest_wake_in_either_order(first, second):
    options = base_options()
    for name, decay in ((first, 2e-6), (second, 1.5e-6)):
        level, start, final, _ = levels(name)
        options[name]["tau"] = decay / math.log((start - final) / (1e-3 * level))
    _, values, total = evaluate(options)
    assert total == values[f"wake_{first}_us"]
    assert total == pytest.approx(expected(first, **options[first])["wake"], rel=2e-3)


@pytest.mark.parametrize("first, second", [("off015_150", "off075_20"), ("off075_20", "off015_150")])
def test_worst_off_excursions_in_either_order(first, second):
    options = base_options()
    options[first].update(rise_dip=25e-3, fall_bump=7e-3)
    options[second].update(rise_bump=15e-3, fall_dip=11e-3)
    _, values, _ = evaluate(options)
    assert values["wake_excursion_mv"] == pytest.approx(25, rel=1e-3)
    assert values["sleep_excursion_mv"] == pytest.approx(11, rel=1e-3)
    assert values["handover_excursion_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("beyond", [0.0, 10e-3])
def test_sleep_span_ends_at_half_vdd(beyond):
    # the 150 pF load leaves the pin 40% of the way to vdd/2 at the end of the run
    options = base_options()
    _, _, final, _ = levels("off015_150")
    options["off015_150"].update(reach=0.4, fall_bump=0.6 * (MIDDLE - final) + beyond - 5e-3)
    _, values, _ = evaluate(options)
    assert values["sleep_excursion_mv"] == pytest.approx(max(beyond - 5e-3, 0) * 1e3, abs=0.1)


@pytest.mark.parametrize("first, second", [("byp015_20", "byp075_150"), ("byp075_150", "byp015_20")])
@pytest.mark.parametrize("edges", [("rise_dip", "fall_bump"), ("fall_dip", "rise_bump")])
def test_worst_handover_in_either_order(first, second, edges):
    options = base_options()
    options[first][edges[0]] = 14e-3
    options[second][edges[1]] = 5e-3
    _, values, _ = evaluate(options)
    assert values["handover_excursion_mv"] == pytest.approx(14, rel=1e-3)
    assert values["wake_excursion_mv"] == pytest.approx(0, abs=1e-6)
    assert values["sleep_excursion_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [("off075_150", "byp015_20"), ("byp015_20", "off075_150")])
def test_smallest_margin_in_either_order(first, second):
    options = base_options()
    for name in wake_post.COPIES:
        options[name]["close"] = 5e-6
    options[first].update(core_tau=300e-9, close=4e-6)
    options[second].update(core_tau=250e-9, close=4e-6)
    _, values, _ = evaluate(options)
    want = expected(first, **options[first])["margin"]
    assert values["core_margin_us"] == pytest.approx(want, rel=2e-3)
    assert want < expected(second, **options[second])["margin"]


def test_last_entry_after_a_late_kick():
    options = base_options()
    columns = wake_columns(options)
    columns["v(pad_off075_20)"] += gaussian(columns["time"], RISE + 8e-6, 3e-3)
    _, values, total = wake_post.evaluate(columns)
    kick = 8 + 0.03 * math.sqrt(2 * math.log(3e-3 / 0.75e-3))
    assert values["wake_off075_20_us"] == pytest.approx(kick, rel=1e-4)
    assert total == values["wake_off075_20_us"]


def test_core_last_entry_after_a_kick():
    options = base_options()
    columns = wake_columns(options)
    columns["v(xd_byp075_20.out)"] += gaussian(columns["time"], RISE + 2e-6, 3e-3)
    _, values, _ = wake_post.evaluate(columns)
    kick = 2 + 0.03 * math.sqrt(2 * math.log(3e-3 / 0.75e-3))
    assert values["core_settle_byp075_20_us"] == pytest.approx(kick, rel=1e-4)
    assert values["core_margin_us"] == pytest.approx(3.01 - kick, rel=1e-3)


def test_switch_edge_within_one_step():
    # as at tt, the gate and out both jump between the same two samples
    options = base_options()
    columns = wake_columns(options)
    time = columns["time"]
    step = np.searchsorted(time, RISE + 3e-6)
    edge = np.arange(time.size) >= step
    opened = time >= FALL
    columns["v(xd_off015_150.xopen.osw_soft)"] = np.where(edge & ~opened, 2 * MIDDLE, 0.0)
    columns["v(xd_off015_150.out)"] = np.where(
        edge, 0.15 + 0.3 * np.exp(-(time - time[step]) / 30e-9), columns["v(xd_off015_150.out)"])
    notes, values, _ = wake_post.evaluate(columns)
    assert notes == []
    want = expected("off015_150", **options["off015_150"])
    assert values["core_settle_off015_150_us"] == pytest.approx(want["core"], rel=2e-3)
    close = (time[step - 1] + time[step]) / 2 - RISE
    assert values["switch_close_off015_150_us"] == pytest.approx(close * 1e6, rel=1e-6)


def test_gate_coupling_before_the_switch_conducts():
    # out follows the gate by 2% from the first millivolt, as at ss_hot
    options = base_options()
    columns = wake_columns(options)
    columns["v(xd_byp015_20.out)"] += 0.02 * columns["v(xd_byp015_20.xopen.osw_soft)"]
    notes, values, _ = wake_post.evaluate(columns)
    assert notes == []
    want = expected("byp015_20", **options["byp015_20"])
    assert values["core_settle_byp015_20_us"] == pytest.approx(want["core"], rel=2e-3)


# ------------------------------------------------------------------------------
# Late and unsettled
# ------------------------------------------------------------------------------

def test_unsettled_pin_is_the_whole_window():
    options = base_options()
    options["off015_150"]["tau"] = 1.5e-6
    notes, values, total = evaluate(options)
    assert notes == ["note: pin of off015_150 still outside its band as en falls, "
                     "reported as the whole window"]
    assert values["wake_off015_150_us"] == pytest.approx(WINDOW, rel=1e-6)
    assert total == values["wake_off015_150_us"]


@pytest.mark.parametrize("name", ["off075_20", "byp015_150"])
def test_core_still_moving_as_the_switch_closes(name):
    options = base_options()
    options[name].update(core_tau=600e-9, close=3e-6)
    notes, values, _ = evaluate(options)
    assert notes == [f"note: core out of {name} outside its band as the switch closes, "
                     f"reported as settling when en falls"]
    assert values[f"core_settle_{name}_us"] == pytest.approx(WINDOW, rel=1e-6)
    assert values["core_margin_us"] == pytest.approx(3.01 - WINDOW, rel=1e-4)


def test_ringing_core_is_caught():
    options = base_options()
    columns = wake_columns(options)
    time = columns["time"]
    gate = columns["v(xd_off015_20.xopen.osw_soft)"]
    ringing = (time > RISE + 1e-6) & (gate < MIDDLE * 0.2)
    columns["v(xd_off015_20.out)"] += np.where(
        ringing, 1e-3 * np.cos(2 * np.pi * 2e6 * (time - RISE - 3e-6)), 0)
    notes, values, _ = wake_post.evaluate(columns)
    assert notes[0].startswith("note: core out of off015_20 outside its band")
    assert values["core_margin_us"] < 0


# ------------------------------------------------------------------------------
# Wrong runs
# ------------------------------------------------------------------------------

def test_inverted_en_fails():
    columns = wake_columns(base_options())
    columns["v(en)"] = 2 * MIDDLE - columns["v(en)"]
    with pytest.raises(waveform.WaveformError, match="one high pulse"):
        wake_post.evaluate(columns)


def test_switch_closed_before_en_rises_fails():
    columns = wake_columns(base_options())
    name = "v(xd_byp075_20.xopen.osw_soft)"
    columns[name] = 2 * MIDDLE - columns[name]
    with pytest.raises(waveform.WaveformError, match="byp075_20 is not open"):
        wake_post.evaluate(columns)


def test_switch_that_never_closes_fails():
    columns = wake_columns(base_options())
    columns["v(xd_off075_150.xopen.osw_soft)"][:] = 0
    with pytest.raises(waveform.WaveformError, match="never crosses"):
        wake_post.evaluate(columns)


def test_dead_pin_fails():
    columns = wake_columns(base_options())
    columns["v(pad_off015_20)"][:] = MIDDLE
    with pytest.raises(waveform.WaveformError, match="pin of off015_20 ends"):
        wake_post.evaluate(columns)


def test_swapped_input_levels_fail():
    columns = wake_columns(base_options())
    columns["v(in_off015_20)"], columns["v(in_off075_20)"] = (
        columns["v(in_off075_20)"], columns["v(in_off015_20)"])
    with pytest.raises(waveform.WaveformError, match="in of off015_20"):
        wake_post.evaluate(columns)


def test_run_cut_short_fails():
    columns = wake_columns(base_options())
    keep = columns["time"] < 12e-6
    with pytest.raises(waveform.WaveformError, match="one high pulse"):
        wake_post.evaluate({name: values[keep] for name, values in columns.items()})


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def test_post_prints_every_figure(tmp_path):
    write_columns(tmp_path / "wake.dat", wake_columns(base_options(), points=6000))
    result = run_post("wake_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    names = ["wake_excursion_mv", "sleep_excursion_mv", "handover_excursion_mv", "core_margin_us"]
    for name in wake_post.COPIES:
        names += [f"wake_{name}_us", f"core_settle_{name}_us", f"switch_close_{name}_us"]
    assert set(names) <= set(values)
    assert result.stdout.splitlines()[-1].startswith("wake_us = ")


@pytest.mark.parametrize("damage", ["missing", "column", "nan", "wake_garbled.dat", "wake_truncated.dat"])
def test_post_fails_on_bad_data(tmp_path, damage):
    columns = wake_columns(base_options(), points=6000)
    if damage == "column":
        del columns["v(xd_byp015_20.xopen.osw_soft)"]
    if damage == "nan":
        columns["v(pad_off075_20)"][3000] = np.nan
    if damage != "missing":
        write_columns(tmp_path / "wake.dat", columns)
    if damage.endswith(".dat"):
        shutil.copy(os.path.join(CASES, damage), tmp_path / "wake.dat")
    result = run_post("wake_post.py", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
