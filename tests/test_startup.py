# ==============================================================================
# test_startup.py   Start-up end state against input and settled bias
# ==============================================================================

import math
import os

import numpy as np
import pytest


from benches import startup_post, waveform
from test_waveform import CASES, figures, run_post, uneven_time, write_columns

NETS    = sorted(startup_post.bias_nets(startup_post.NETLIST))
RUN_US  = 60.0
INPUT   = 0.45
BIAS    = 0.7


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def startup_columns(time, pin_ends=(INPUT, INPUT), bias_ends=None, taus=(100e-9, 300e-9)):
    """Pins rise from the end of the 10 us ramp, bias nets from 0 with 1 us; fixed copy at BIAS."""
    bias_ends = bias_ends or {}
    columns = {"time": time, "v(vdd)": 1.8 * np.clip(time / 10e-6, 0, 1)}
    for copy, tau, end in zip(("20", "150"), taus, pin_ends):
        columns[f"v(in{copy})"] = np.full_like(time, INPUT)
        columns[f"v(pad{copy})"] = end * (1 - np.exp(-np.maximum(time - 10e-6, 0) / tau))
    for net in NETS:
        columns[f"v(xdut150.xopen.{net})"] = bias_ends.get(net, BIAS) * (1 - np.exp(-time / 1e-6))
        columns[f"v(xfixed.xopen.{net})"] = np.full_like(time, BIAS)
    return columns


def run_startup(folder, **options):
    write_columns(folder / "startup.dat", startup_columns(uneven_time(RUN_US * 1e-6), **options))
    return run_post("startup_post.py", folder)


def pin_time(tau):
    return 1.0 + tau * 1e6 * math.log(1000)


# ------------------------------------------------------------------------------
# Stored cases
# ------------------------------------------------------------------------------
# startup_stuck_pin.dat and startup_stuck_bias.dat are written by write_cases()
# below (PYTHONPATH=. python3 tests/test_startup.py) on a coarse even grid to keep
# them small.
# In the first the 20 pF pin settles within a microsecond to 0.9 V, where the
# load holds it with the core off. In the second the first bias net ends at
# 0.5 V against 0.7 V in the fixed copy while both pins are right.

STUCK_CASES = {
    "startup_stuck_pin.dat":  {"pin_ends": (0.9, INPUT)},
    "startup_stuck_bias.dat": {"bias_ends": {NETS[0]: 0.5}},
}


def write_cases(folder):
    time = np.linspace(0, RUN_US * 1e-6, 121)
    for name, options in STUCK_CASES.items():
        columns = startup_columns(time, **options)
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(" ".join(columns) + "\n")
            np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.6g")


def copy_case(name, folder):
    with open(os.path.join(CASES, name)) as source, open(folder / "startup.dat", "w") as target:
        target.write(source.read())


# ------------------------------------------------------------------------------
# End state inside its bands
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("taus, slower", [
    ((100e-9, 300e-9), "150p"),
    ((300e-9, 100e-9), "20p"),
])
def test_times_with_end_state_inside_bands(tmp_path, taus, slower):
    result = run_startup(tmp_path, taus=taus)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values[f"time_{slower}_us"] == pytest.approx(pin_time(300e-9), rel=0.02)
    assert values["time_us"] == values[f"time_{slower}_us"]
    assert values["pin_error_mv"] == pytest.approx(0, abs=1e-6)
    assert "note:" not in result.stdout


@pytest.mark.parametrize("pin_ends, bias_ends", [
    ((INPUT + 1.2e-3, INPUT - 1.5e-3), {NETS[0]: BIAS + 0.2e-3, NETS[-1]: BIAS - 0.15e-3}),
    ((INPUT - 1.5e-3, INPUT + 1.2e-3), {NETS[0]: BIAS - 0.15e-3, NETS[-1]: BIAS + 0.2e-3}),
])
def test_worst_end_errors_in_either_order(tmp_path, pin_ends, bias_ends):
    result = run_startup(tmp_path, pin_ends=pin_ends, bias_ends=bias_ends)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pin_error_mv"] == pytest.approx(1.5, rel=1e-3)
    assert values["bias_error_mv"] == pytest.approx(0.2, rel=1e-3)
    assert values["time_us"] == pytest.approx(pin_time(300e-9), rel=0.02)


# ------------------------------------------------------------------------------
# Wrong end state
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pin_ends, load, error_mv", [
    ((INPUT + 2.5e-3, INPUT), "20p", 2.5),
    ((INPUT, INPUT - 2.5e-3), "150p", 2.5),
    ((INPUT + 0.3, INPUT + 1e-3), "20p", 300),
    ((INPUT + 1e-3, INPUT + 0.3), "150p", 300),
])
def test_pin_off_its_input_is_whole_run(tmp_path, pin_ends, load, error_mv):
    result = run_startup(tmp_path, pin_ends=pin_ends)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert f"note: pin into {load}F ends" in result.stdout
    assert values[f"time_{load}_us"] == pytest.approx(RUN_US)
    assert values["time_us"] == pytest.approx(RUN_US)
    assert values["pin_error_mv"] == pytest.approx(error_mv, rel=1e-3)


@pytest.mark.parametrize("offset", [0.45e-3, -0.45e-3, -1e-3, -0.2])
def test_bias_off_settled_is_whole_run(tmp_path, offset):
    net = NETS[len(NETS) // 2]
    result = run_startup(tmp_path, bias_ends={net: BIAS + offset})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert f"note: bias net {net} ends" in result.stdout
    assert values[f"bias_{net}_us"] == pytest.approx(RUN_US)
    assert values["time_us"] == pytest.approx(RUN_US)
    assert values["time_150p_us"] < 5
    assert values["bias_error_mv"] == pytest.approx(abs(offset) * 1e3, rel=1e-3)


def test_stuck_pin_case(tmp_path):
    copy_case("startup_stuck_pin.dat", tmp_path)
    columns = waveform.read_columns(str(tmp_path / "startup.dat"))
    time, pin = columns["time"], columns["v(pad20)"]
    alone = waveform.settle_relative(time, pin, 0, time[-1], startup_post.PIN_FRACTION,
                                     startup_post.FINAL_SPAN, startup_post.STILL_SPAN)
    assert alone.settled and alone.exit < 12e-6

    result = run_post("startup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["time_20p_us"] == pytest.approx(RUN_US)
    assert values["time_us"] == pytest.approx(RUN_US)
    assert values["pin_error_mv"] == pytest.approx(450, rel=1e-3)


def test_stuck_bias_case(tmp_path):
    copy_case("startup_stuck_bias.dat", tmp_path)
    result = run_post("startup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert f"note: bias net {NETS[0]} ends 200 mV" in result.stdout
    assert values["time_us"] == pytest.approx(RUN_US)
    assert values["bias_error_mv"] == pytest.approx(200, rel=1e-3)


def test_cases_match_their_generator(tmp_path):
    write_cases(tmp_path)
    for name in STUCK_CASES:
        with open(os.path.join(CASES, name)) as stored, open(tmp_path / name) as fresh:
            assert stored.read() == fresh.read(), name


# ------------------------------------------------------------------------------
# Missing columns
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("column", ["v(in150)", f"v(xfixed.xopen.{NETS[-1]})"])
def test_missing_reference_column_fails(tmp_path, column):
    columns = startup_columns(uneven_time(RUN_US * 1e-6))
    del columns[column]
    write_columns(tmp_path / "startup.dat", columns)
    result = run_post("startup_post.py", tmp_path)
    assert result.returncode != 0
    assert f"no column {column}" in result.stderr
    assert "time_us" not in result.stdout


if __name__ == "__main__":
    write_cases(CASES)
