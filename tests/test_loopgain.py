# ==============================================================================
# test_loopgain.py   Known answers for the loop-gain measurement
# ==============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

from benches.loopgain import MeasurementError, loop_gain, margins, read_probe

CASES = os.path.join(ROOT, "tests", "cases")


def poles(frequency, dc_gain, pole_hz):
    s = 2j * np.pi * frequency
    gain = dc_gain * np.ones_like(s)
    for pole in pole_hz:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def bisect(function, low, high):
    for _ in range(200):
        middle = np.sqrt(low * high)
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return np.sqrt(low * high)


def grid():
    return np.logspace(-3, 9, 12 * 40 + 1)


# ------------------------------------------------------------------------------
# Margins of loops with a closed-form answer
# ------------------------------------------------------------------------------

def test_two_pole_unity_frequency_and_phase_margin():
    dc_gain, first, second = 1e4, 100.0, 3e6
    fc = bisect(lambda f: abs(poles(np.array([f]), dc_gain, [first, second])[0]) - 1, 1e3, 1e9)
    expected_pm = 180 - np.degrees(np.arctan(fc / first) + np.arctan(fc / second))

    figures = margins(grid(), poles(grid(), dc_gain, [first, second]))

    assert figures["fc_hz"] == pytest.approx(fc, rel=5e-3)
    assert figures["pm_deg"] == pytest.approx(expected_pm, abs=0.3)
    assert figures["dc_gain_db"] == pytest.approx(80, abs=0.01)
    assert figures["gm_estimated"]


def test_three_pole_gain_margin():
    dc_gain, pole_hz = 1e4, [100.0, 10e6, 10e6]
    phase = lambda f: np.degrees(sum(np.arctan(f / p) for p in pole_hz)) - 180
    f180 = bisect(phase, 1e6, 1e9)
    expected_gm = -20 * np.log10(abs(poles(np.array([f180]), dc_gain, pole_hz)[0]))

    figures = margins(grid(), poles(grid(), dc_gain, pole_hz))

    assert not figures["gm_estimated"]
    assert figures["f180_hz"] == pytest.approx(f180, rel=5e-3)
    assert figures["gm_db"] == pytest.approx(expected_gm, abs=0.05)


def synthetic(phase_points, magnitude_points):
    frequency = grid()
    logf = np.log10(frequency)
    phase = np.interp(logf, *zip(*phase_points))
    magnitude_db = np.interp(logf, *zip(*magnitude_points))
    return frequency, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


def test_rising_crossing_counts():
    # The phase falls to -150 deg, then a right-half-plane pair lifts it
    # through +180 deg, where the gain is -12 dB.
    cross = 7.5 + 330 / 360
    frequency, gain = synthetic(
        [(-3, 0), (2, -90), (6.5, -150), (7.5, -150), (8.5, 210), (9, 210)],
        [(-3, 80), (2, 80), (6, 20), (cross, -12), (9, -30)])

    figures = margins(frequency, gain)

    assert figures["gm_db"] == pytest.approx(12, abs=0.1)
    assert figures["f180_hz"] == pytest.approx(10 ** cross, rel=0.02)


@pytest.mark.parametrize("first, second", [(15, 9), (9, 15)])
def test_smaller_of_two_gain_margins_wins(first, second):
    # falls through -180 deg at 10^6.75 Hz and rises back through it at 10^7.83 Hz
    down, up = 6.75, 7.5 + 20 / 30 * 0.5
    frequency, gain = synthetic(
        [(-3, 0), (2, -90), (6.5, -170), (7, -190), (7.5, -200), (8, -170), (9, -170)],
        [(-3, 80), (2, 80), (6, 5), (down, -first), (up, -second), (9, -40)])

    figures = margins(frequency, gain)

    assert figures["gm_db"] == pytest.approx(min(first, second), abs=0.3)


def test_positive_feedback_fails():
    frequency = grid()
    with pytest.raises(MeasurementError):
        margins(frequency, -poles(frequency, 1e4, [100.0, 3e6]))


def test_gain_that_never_falls_through_0_db_fails():
    frequency = grid()
    with pytest.raises(MeasurementError):
        margins(frequency, poles(frequency, 1e4, [1e12]))


# ------------------------------------------------------------------------------
# Tian probe on a circuit of known loop gain
# ------------------------------------------------------------------------------

def run_known_loop(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = os.path.join(CASES, "loop_tian_known.sp")
    subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return os.path.join(folder, "loop_known.dat")


def test_tian_probe_on_known_loop(tmp_path):
    frequency, probes = read_probe(run_known_loop(tmp_path))
    measured = loop_gain(*probes)

    s = 2j * np.pi * frequency
    z1 = 1 / (1 / 100e3 + s * 10e-12)
    z2 = 1 / (1 / 10e3 + s * (0.1e-12 + 0.4e-12))
    expected = 1e-3 * z1 * 0.2e-3 * z2

    assert np.max(np.abs(measured / expected - 1)) < 1e-3
    fc = bisect(lambda f: abs(1e-3 * (1 / (1 / 100e3 + 2j * np.pi * f * 10e-12)) * 0.2e-3
                              * (1 / (1 / 10e3 + 2j * np.pi * f * 0.5e-12)))
                - 1, 1e5, 1e9)
    expected_pm = 180 - np.degrees(np.arctan(2 * np.pi * fc * 1e-6)
                                   + np.arctan(2 * np.pi * fc * 5e-9))
    figures = margins(frequency, measured)
    assert figures["fc_hz"] == pytest.approx(fc, rel=5e-3)
    assert figures["pm_deg"] == pytest.approx(expected_pm, abs=0.3)



def run_loop_post(folder):
    return subprocess.run([sys.executable, "-m", "benches.loop_post"],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)

def test_loop_post_prints_three_levels(tmp_path):
    dump = run_known_loop(tmp_path)
    for level in ("0.15", "0.45", "0.75"):
        shutil.copy(dump, tmp_path / f"loop_{level}.dat")
    os.remove(dump)
    result = run_loop_post(tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert sum(line.startswith("pm_deg = ") for line in lines) == 3
    assert sum(line.startswith("gbw_mhz = ") for line in lines) == 3


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_dump_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_probe(tmp_path / "absent.dat")


def test_garbled_dump_fails():
    with pytest.raises(MeasurementError):
        read_probe(os.path.join(CASES, "loop_garbled.dat"))


def test_dump_with_nan_fails(tmp_path):
    rows = np.ones((20, 12))
    rows[:, 0] = np.logspace(0, 3, 20)
    rows[5, 4] = np.nan
    path = tmp_path / "nan.dat"
    np.savetxt(path, rows)
    with pytest.raises(MeasurementError):
        read_probe(path)


def test_loop_post_with_a_dump_missing_fails(tmp_path):
    dump = run_known_loop(tmp_path)
    for level in ("0.15", "0.45"):
        shutil.copy(dump, tmp_path / f"loop_{level}.dat")
    os.remove(dump)
    result = run_loop_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "error: expected three probe dumps" in result.stderr


def test_loop_post_with_a_garbled_dump_fails(tmp_path):
    # The garbled dump is read last, so the good levels before it must not print.
    dump = run_known_loop(tmp_path)
    for level in ("0.15", "0.45"):
        shutil.copy(dump, tmp_path / f"loop_{level}.dat")
    shutil.copy(os.path.join(CASES, "loop_garbled.dat"), tmp_path / "loop_0.75.dat")
    os.remove(dump)
    result = run_loop_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
    assert "loop_0.75.dat" in result.stderr
