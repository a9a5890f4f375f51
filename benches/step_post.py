# ==============================================================================
# step_post.py   Settling, slew and overshoot of the step bench
# ==============================================================================

import os
import sys

from benches import waveform

BAND_FRACTION = 1e-3      # of the source step
FINAL_SPAN    = 0.5e-6    # s, mean taken as the final value
STILL_SPAN    = 1e-6      # s, must move less than half the band
LOADS         = ("20p", "150p")
EDGE_NAMES    = {1: "rise", -1: "fall"}


def measure(path):
    columns = waveform.read_columns(path)
    time = waveform.column(columns, "time")
    figures = {}
    notes = []
    slews = {}
    overshoots = {}
    swings = {}

    for load in LOADS:
        source = waveform.column(columns, f"v(in{load[:-1]})")
        pin = waveform.column(columns, f"v(pad{load[:-1]})")
        edges = waveform.step_edges(time, source, pin, BAND_FRACTION, FINAL_SPAN, STILL_SPAN)
        if [edge.direction for edge in edges] != [1, -1]:
            raise waveform.WaveformError(f"expected one rising and one falling edge into {load}F")

        for edge in edges:
            name = EDGE_NAMES[edge.direction]
            if not edge.settling.settled:
                notes.append(f"note: {name} edge into {load}F still moving at "
                             f"{edge.settling.end * 1e6:.3g} us, reported as the whole window")
            figures[f"settle_{name}_{load}_us"] = edge.settling.time * 1e6
            if load == "150p":
                slews[f"slew_{name}_v_per_us"] = edge.slew * 1e-6
            overshoots[f"overshoot_{name}_{load}_mv"] = edge.overshoot * 1e3
            swings[f"overshoot_{name}_{load}_mv"] = abs(edge.settling.final - edge.initial)

    # worst overshoot, also as a percentage of its own edge's swing
    peak_name, peak = waveform.slowest(overshoots)
    overshoots["overshoot_mv"] = peak
    overshoots["overshoot_pct"] = peak * 1e-3 / swings[peak_name] * 100

    _, worst = waveform.slowest(figures)
    return notes, figures, slews, overshoots, worst


def main():
    def run():
        notes, figures, slews, overshoots, worst = measure(
            os.path.join(waveform.run_folder(), "step.dat"))
        return notes, {**figures, **slews, **overshoots}, worst

    return waveform.report(run, "settle_us")


if __name__ == "__main__":
    sys.exit(main())
