# ==============================================================================
# transfer_post.py   Offset, gain error and nonlinearity of the DC transfer
# ==============================================================================

import os
import sys

import numpy as np

from benches import waveform

LOW        = 0.15    # V, input range
HIGH       = 0.75    # V
MIDDLE     = 0.45    # V, where the offset is read
REACH      = 1e-3    # V, how close the sweep must come to each end
MIN_POINTS = 20


def fit_error(source, pin):
    """Least-squares line through pin minus in against in, taken about MIDDLE.

    Returns the line's value at MIDDLE, its slope (the gain error, since the
    slope of pin against in is one plus it) and the largest distance of a
    point from the line, all in volts or volts per volt.
    """
    error = pin - source
    basis = np.column_stack((np.ones_like(source), source - MIDDLE))
    (offset, slope), *_ = np.linalg.lstsq(basis, error, rcond=None)
    residual = error - (offset + slope * (source - MIDDLE))
    return float(offset), float(slope), float(np.max(np.abs(residual)))


def measure(path):
    columns = waveform.read_columns(path, min_rows=MIN_POINTS, scale="v-sweep")
    source = waveform.column(columns, "v(in)")
    pin = waveform.column(columns, "v(pad)")

    if np.any(np.diff(source) <= 0):
        raise waveform.WaveformError(f"{path}: v(in) does not rise through the sweep")
    if source[0] > LOW + REACH or source[-1] < HIGH - REACH:
        raise waveform.WaveformError(f"{path}: in runs from {source[0]:.4g} V to {source[-1]:.4g} V, "
                                     f"short of {LOW} V to {HIGH} V")
    inside = (source >= LOW - REACH) & (source <= HIGH + REACH)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise waveform.WaveformError(f"{path}: fewer than {MIN_POINTS} points between {LOW} V and {HIGH} V")

    offset, slope, deviation = fit_error(source[inside], pin[inside])
    return [f"offset_mv = {offset * 1e3:.4f}",
            f"gain_error_ppm = {slope * 1e6:.2f}",
            f"inl_uv = {deviation * 1e6:.3f}"]


def main():
    return waveform.report_lines(
        lambda: measure(os.path.join(waveform.run_folder(), "transfer.dat")))


if __name__ == "__main__":
    sys.exit(main())
