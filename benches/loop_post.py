# ==============================================================================
# loop_post.py   Stability figures from the loop bench's probe dumps
# ==============================================================================

import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from loopgain import MeasurementError, loop_gain, margins, read_probe


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = sorted(glob.glob(os.path.join(folder, "loop_*.dat")))
    if len(paths) != 3:
        print(f"error: expected three probe dumps in {folder}, found {len(paths)}")
        return 1
    try:
        for path in paths:
            level = os.path.basename(path)[len("loop_"):-len(".dat")]
            frequency, probes = read_probe(path)
            figures = margins(frequency, loop_gain(*probes))
            print(f"in_v = {level}")
            print(f"pm_deg = {figures['pm_deg']:.2f}")
            if figures["gm_estimated"]:
                print(f"note: no 180 deg phase crossing below {frequency[-1]:.3g} Hz at "
                      f"in = {level} V; gm_db is the margin at that frequency")
            print(f"gm_db = {figures['gm_db']:.2f}")
            print(f"gbw_mhz = {figures['fc_hz'] / 1e6:.4f}")
            print(f"dc_gain_db = {figures['dc_gain_db']:.2f}")
            print(f"f180_mhz = {figures['f180_hz'] / 1e6:.4g}")
    except MeasurementError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
