# ==============================================================================
# test_transfer.py   Known answers and bad data for the transfer figures
# ==============================================================================

import os
import shutil

import numpy as np
import pytest

from benches import transfer_post, waveform
from test_waveform import CASES, figures, run_post, write_columns

HALF_SPAN = 0.3


# ------------------------------------------------------------------------------
# Synthetic sweeps
# ------------------------------------------------------------------------------

def sweep(offset, gain_error, bow, points=31):
    """Pin with a known offset at 0.45 V, slope error and parabolic bow about 0.45 V."""
    source = np.linspace(0.15, 0.75, points)
    centred = source - 0.45
    pin = source + offset + gain_error * centred + bow * centred ** 2
    return source, pin


def expected(offset, gain_error, bow, points=31):
    """Least-squares answers in closed form for a bow on an even grid.

    The line takes up the bow's mean, h^2 (n + 1) / (3 (n - 1)), and the
    largest distance left is at the ends, where the bow is h^2.
    """
    mean_square = HALF_SPAN ** 2 * (points + 1) / (3 * (points - 1))
    return offset + bow * mean_square, gain_error, abs(bow) * (HALF_SPAN ** 2 - mean_square)


def write_sweep(folder, source, pin):
    write_columns(folder / "transfer.dat", {"v-sweep": source, "v(in)": source, "v(pad)": pin})


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, gain_error, bow", [
    (1.2e-3, -800e-6, 1e-3),
    (-0.7e-3, 400e-6, -1e-3),
    (0.4e-3, -950e-6, 0.0),
])
def test_fit_known_answer(offset, gain_error, bow):
    found = transfer_post.fit_error(*sweep(offset, gain_error, bow))
    want = expected(offset, gain_error, bow)
    assert found[0] == pytest.approx(want[0], rel=1e-9, abs=1e-12)
    assert found[1] == pytest.approx(want[1], rel=1e-9, abs=1e-12)
    assert found[2] == pytest.approx(want[2], rel=1e-6, abs=1e-12)


def test_offset_is_read_at_middle_of_range():
    source, pin = sweep(0.0, -1000e-6, 0.0)
    offset, slope, deviation = transfer_post.fit_error(source, pin)
    assert offset == pytest.approx(0.0, abs=1e-12)
    assert slope == pytest.approx(-1000e-6, rel=1e-9)
    assert deviation == pytest.approx(0.0, abs=1e-12)


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, gain_error, bow", [
    (1.2e-3, -800e-6, 1e-3),
    (-0.7e-3, 400e-6, -1e-3),
])
def test_post_prints_figures_in_their_units(tmp_path, offset, gain_error, bow):
    write_sweep(tmp_path, *sweep(offset, gain_error, bow))
    result = run_post("transfer_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    want = expected(offset, gain_error, bow)
    assert set(values) == {"offset_mv", "gain_error_ppm", "inl_uv"}
    assert values["offset_mv"] == pytest.approx(want[0] * 1e3, abs=1e-4)
    assert values["gain_error_ppm"] == pytest.approx(want[1] * 1e6, abs=0.01)
    assert values["inl_uv"] == pytest.approx(want[2] * 1e6, abs=0.002)


def test_post_fits_only_the_input_range(tmp_path):
    source = np.linspace(0.05, 0.85, 81)
    pin = source + 1e-3 * (source > 0.76)
    write_sweep(tmp_path, source, pin)
    result = run_post("transfer_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["offset_mv"] == pytest.approx(0.0, abs=1e-4)
    assert values["inl_uv"] == pytest.approx(0.0, abs=0.002)


# ------------------------------------------------------------------------------
# Bad data
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    (None, "cannot read"),
    ("transfer_empty.dat", "is empty"),
    ("transfer_garbled.dat", "line 14 is not numeric"),
    ("transfer_truncated.dat", "line 22 has 2 fields"),
    ("transfer_nan.dat", "NaN"),
    ("transfer_partial.dat", "short of 0.15 V to 0.75 V"),
])
def test_post_fails_on_bad_data(tmp_path, case, message):
    if case:
        shutil.copy(os.path.join(CASES, case), tmp_path / "transfer.dat")
    result = run_post("transfer_post.py", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
    assert message in result.stderr


def test_post_fails_on_too_few_points(tmp_path):
    write_sweep(tmp_path, *sweep(0.4e-3, -800e-6, 0.0, points=7))
    result = run_post("transfer_post.py", tmp_path)
    assert result.returncode == 1
    assert "fewer than 20" in result.stderr


def test_post_fails_on_a_falling_input(tmp_path):
    source, pin = sweep(0.4e-3, -800e-6, 0.0)
    columns = {"v-sweep": source, "v(in)": np.flip(source), "v(pad)": np.flip(pin)}
    write_columns(tmp_path / "transfer.dat", columns)
    result = run_post("transfer_post.py", tmp_path)
    assert result.returncode == 1
    assert "v(in) does not rise" in result.stderr


def test_post_fails_on_a_transient_file(tmp_path):
    source, pin = sweep(0.4e-3, -800e-6, 0.0)
    write_columns(tmp_path / "transfer.dat", {"time": source, "v(in)": source, "v(pad)": pin})
    result = run_post("transfer_post.py", tmp_path)
    assert result.returncode == 1
    assert "no usable header" in result.stderr


def test_post_fails_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert transfer_post.main() == 1
    with pytest.raises(waveform.WaveformError, match="SIGNOFF_DIR"):
        waveform.run_folder()
