# ==============================================================================
# test_closed_loop_post.py   Known answers for the closed-loop margin method
# ==============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from benches.closed_loop_post import LEVELS, loop_gain
from benches.loopgain import MeasurementError, margins
from test_loopgain import bisect, poles

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# second pole of the synthetic loop at each level, so that a mixed-up level shows
SECOND_POLE_HZ = {"0.15": 3e6, "0.45": 6e6, "0.75": 12e6}
DC_GAIN, FIRST_POLE_HZ = 1e4, 300.0


def grid():
    return np.logspace(-3, 9, 12 * 40 + 1)


def two_pole_answer(second):
    fc = bisect(lambda f: abs(poles(np.array([f]), DC_GAIN, [FIRST_POLE_HZ, second])[0]) - 1,
                1e3, 1e9)
    pm = 180 - np.degrees(np.arctan(fc / FIRST_POLE_HZ) + np.arctan(fc / second))
    return fc, pm


def sign_flip(frequency, zero_hz=1.0):
    """All-pass factor that is -1 at DC and 1 well above zero_hz."""
    s = 2j * np.pi * frequency
    return (s - 2 * np.pi * zero_hz) / (s + 2 * np.pi * zero_hz)


def write_dump(path, frequency, transfer):
    np.savetxt(path, np.column_stack((frequency, transfer.real, transfer.imag)), fmt="%.12e")


def write_levels(folder, flipped=False):
    frequency = grid()
    for level, second in SECOND_POLE_HZ.items():
        gain = poles(frequency, DC_GAIN, [FIRST_POLE_HZ, second])
        if flipped:
            gain = gain * sign_flip(frequency)
        write_dump(folder / f"closed_loop_{level}.dat", frequency, gain / (1 + gain))


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "benches.closed_loop_post"],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), cwd=ROOT,
                          capture_output=True, text=True)


def printed(stdout):
    """Per level, the figures printed under it."""
    levels, current = {}, None
    for line in stdout.splitlines():
        if line.startswith("note:"):
            continue
        name, value = (part.strip() for part in line.split("="))
        if name == "in_v":
            current = levels.setdefault(value, {})
        else:
            current[name] = float(value)
    return levels


# ------------------------------------------------------------------------------
# Known loops
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("flipped", [False, True])
def test_margin_and_crossover_of_a_two_pole_loop(tmp_path, flipped):
    # flipped: the DC end has the wrong sign, as the common-mode gain gives
    # the real follower, and the margin must not move
    write_levels(tmp_path, flipped)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr

    figures = printed(result.stdout)
    assert list(figures) == list(LEVELS)
    for level, second in SECOND_POLE_HZ.items():
        fc, pm = two_pole_answer(second)
        assert figures[level]["pm_deg"] == pytest.approx(pm, abs=0.1)
        assert figures[level]["gbw_mhz"] == pytest.approx(fc / 1e6, rel=5e-3)


def test_only_margin_and_crossover_are_figures(tmp_path):
    write_levels(tmp_path)
    names = {line.split("=")[0].strip() for line in run_post(tmp_path).stdout.splitlines()
             if not line.startswith("note:")}
    assert names == {"in_v", "pm_deg", "gbw_mhz"}


def test_loop_gain_of_a_follower():
    gain = np.array([1e4, 3.0, 1.0, 0.5 - 0.5j])
    assert np.allclose(loop_gain(gain / (1 + gain)), gain)


def test_positive_feedback_at_crossover_gives_a_negative_margin():
    frequency = grid()
    gain = -poles(frequency, DC_GAIN, [FIRST_POLE_HZ, 3e6])
    figures = margins(frequency, gain, phase_from_dc=False)
    assert figures["pm_deg"] < 0


def test_follower_of_known_gain_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    subprocess.run(["ngspice", "-b", os.path.join(CASES, "closed_loop_known.sp")], cwd=tmp_path,
                   check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)

    def gain(f, c2):
        s = 2j * np.pi * f
        return 1e-3 / (1 / 100e3 + s * 10e-12) * 0.2e-3 / (1 / 10e3 + s * c2)

    for level, c2 in zip(LEVELS, (0.25e-12, 0.5e-12, 1e-12)):
        fc = bisect(lambda f: abs(gain(f, c2)) - 1, 1e5, 1e9)
        pm = 180 + np.degrees(np.angle(gain(fc, c2)))
        assert figures[level]["pm_deg"] == pytest.approx(pm, abs=0.1)
        assert figures[level]["gbw_mhz"] == pytest.approx(fc / 1e6, rel=5e-3)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_a_missing_level_fails(tmp_path):
    write_levels(tmp_path)
    os.remove(tmp_path / "closed_loop_0.45.dat")
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "closed_loop_0.45.dat" in result.stderr


def test_a_garbled_level_fails(tmp_path):
    write_levels(tmp_path)
    shutil.copy(os.path.join(CASES, "closed_loop_garbled.dat"), tmp_path / "closed_loop_0.75.dat")
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "closed_loop_0.75.dat" in result.stderr


def test_a_probe_dump_in_place_of_h_fails(tmp_path):
    write_levels(tmp_path)
    rows = np.ones((20, 12))
    rows[:, 0] = np.logspace(0, 3, 20)
    np.savetxt(tmp_path / "closed_loop_0.15.dat", rows)
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "expected 3 columns" in result.stderr


def test_h_that_never_falls_fails(tmp_path):
    write_levels(tmp_path)
    frequency = grid()
    write_dump(tmp_path / "closed_loop_0.45.dat", frequency, np.full(frequency.size, 0.999 + 0j))
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "never falls through 0 dB" in result.stderr


def test_no_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "benches.closed_loop_post"], env=environment,
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr
