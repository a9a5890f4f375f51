# ==============================================================================
# bias_start_post.py   Settling of every bias branch after run rises
# ==============================================================================

import os
import sys

from benches import waveform

BRANCHES      = ("tail1", "tail2", "ref2", "pcas", "sink", "ncas", "gmt", "nt", "hold", "timer", "soft")
BAND_FRACTION = 0.01      # of the branch's final current
FINAL_SPAN    = 1e-6      # s, mean taken as the final value
STILL_SPAN    = 1e-6      # s, must move less than half the band
LEAST_CURRENT = 10e-9     # A, a branch below it at the end is dead
RUN_COLUMN    = "v(runsrc)"


def run_rise(time, source):
    """Time at which the run source passes half its swing going up."""
    edges = waveform.find_edges(time, source)
    if len(edges) != 1 or edges[0].direction != 1:
        raise waveform.WaveformError("run source is not one rising edge")
    middle = (edges[0].low + edges[0].high) / 2
    return waveform.crossing_time(time, source, middle, time[0], 1)


def measure(columns):
    time = waveform.column(columns, "time")
    rise = run_rise(time, waveform.column(columns, RUN_COLUMN))
    end = float(time[-1])
    if end - rise <= FINAL_SPAN:
        raise waveform.WaveformError(f"run rises at {rise * 1e6:.4g} us, too late for the final mean")

    notes, times, currents = [], {}, {}
    for branch in BRANCHES:
        current = waveform.column(columns, f"i(vm_{branch})")
        final = waveform.window_mean(time, current, end - FINAL_SPAN, end)
        if final < LEAST_CURRENT:
            raise waveform.WaveformError(f"branch {branch} ends at {final * 1e9:.4g} nA")
        settling = waveform.settle_relative(time, current, rise, end, BAND_FRACTION, FINAL_SPAN, STILL_SPAN)
        if settling.settled:
            times[f"start_{branch}_us"] = (settling.exit - rise) * 1e6
        else:
            notes.append(f"note: branch {branch} still moving at the end of the run, "
                         f"reported as the whole run")
            times[f"start_{branch}_us"] = settling.time * 1e6
        currents[f"current_{branch}_ua"] = final * 1e6

    _, slowest = waveform.slowest(times)
    return notes, {**currents, **times}, slowest


def main():
    def run():
        path = os.path.join(waveform.run_folder(), "bias_start.dat")
        return measure(waveform.read_columns(path))

    return waveform.report(run, "start_us")


if __name__ == "__main__":
    sys.exit(main())
