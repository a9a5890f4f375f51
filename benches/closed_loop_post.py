# ==============================================================================
# closed_loop_post.py   Phase margin from the closed follower's transfer
# ==============================================================================

import os
import sys

import numpy as np

from benches import waveform
from benches.loopgain import MeasurementError, margins, read_probe

LEVELS = ("0.15", "0.45", "0.75")


def loop_gain(transfer):
    """Loop gain of a unity-gain follower from its closed-loop transfer H."""
    transfer = np.asarray(transfer, dtype=complex)
    if np.any(transfer == 1):
        raise MeasurementError("H is exactly 1, so the loop gain is unbounded there")
    return transfer / (1 - transfer)


def measure(folder):
    dumps = {level: os.path.join(folder, f"closed_loop_{level}.dat") for level in LEVELS}
    missing = [path for path in dumps.values() if not os.path.isfile(path)]
    if missing:
        raise MeasurementError(f"no dump {', '.join(missing)}")

    lines = []
    for level, path in dumps.items():
        frequency, (transfer,) = read_probe(path, vectors=1)
        try:
            figures = margins(frequency, loop_gain(transfer), phase_from_dc=False)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None

        # The input pair's common-mode gain sets L at low frequency, so the
        # DC end is shown as a note and never as a figure.
        lines.append(f"in_v = {level}")
        lines.append(f"pm_deg = {figures['pm_deg']:.2f}")
        lines.append(f"gbw_mhz = {figures['fc_hz'] / 1e6:.4f}")
        lines.append(f"note: |L| at {frequency[0]:.3g} Hz reads {figures['dc_gain_db']:.1f} dB "
                     f"at in = {level} V, set by the input pair's common-mode gain")
    return lines


def main():
    return waveform.report_lines(lambda: measure(waveform.run_folder()),
                                 errors=(waveform.WaveformError, MeasurementError))


if __name__ == "__main__":
    sys.exit(main())
