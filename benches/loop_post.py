# ==============================================================================
# loop_post.py   Stability figures from the loop bench's probe dumps
# ==============================================================================

import glob
import os
import sys

from benches import waveform
from benches.loopgain import MeasurementError, loop_gain, margins, read_probe


def measure(folder):
    paths = sorted(glob.glob(os.path.join(folder, "loop_*.dat")))
    if len(paths) != 3:
        raise MeasurementError(f"expected three probe dumps in {folder}, found {len(paths)}")

    lines = []
    for path in paths:
        level = os.path.basename(path)[len("loop_"):-len(".dat")]
        frequency, probes = read_probe(path)
        figures = margins(frequency, loop_gain(*probes))
        lines.append(f"in_v = {level}")
        lines.append(f"pm_deg = {figures['pm_deg']:.2f}")
        if figures["gm_estimated"]:
            lines.append(f"note: no 180 deg phase crossing below {frequency[-1]:.3g} Hz at "
                         f"in = {level} V; gm_db is the margin at that frequency")
        lines.append(f"gm_db = {figures['gm_db']:.2f}")
        lines.append(f"gbw_mhz = {figures['fc_hz'] / 1e6:.4f}")
        lines.append(f"dc_gain_db = {figures['dc_gain_db']:.2f}")
        lines.append(f"f180_mhz = {figures['f180_hz'] / 1e6:.4g}")
    return lines


def main():
    return waveform.report_lines(lambda: measure(waveform.run_folder()),
                                 errors=(waveform.WaveformError, MeasurementError))


if __name__ == "__main__":
    sys.exit(main())
