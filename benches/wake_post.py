# ==============================================================================
# wake_post.py   Wake, sleep and handover figures of the mode bench
# ==============================================================================

import os
import sys

import numpy as np

from benches import waveform

COPIES        = ("off015_20", "off015_150", "off075_20", "off075_150",
                 "byp015_20", "byp015_150", "byp075_20", "byp075_150")
LEVELS        = {"015": 0.15, "075": 0.75}    # V, in of each copy
BAND_FRACTION = 1e-3      # of in
START_SPAN    = 0.5e-6    # s, mean before en rises
FINAL_SPAN    = 1e-6      # s, mean before en falls
END_SPAN      = 0.5e-6    # s, mean at the end of the run
END_ERROR     = 5e-3      # V, in against its level and the final pin against in
CORE_SPAN     = 0.5e-6    # s, mean of the isolated core's out
GATE_START    = 0.1       # of vdd, soft switch still open below it
GATE_GUARD    = 10e-9     # s, before the gate passes GATE_START

# Windows and reference values
# en and the soft switch's gate are read where they cross v(mid), which is
# vdd/2. The rising edge is judged from en rising to en falling, the falling
# edge from en falling to the end of the run. The pin's start, final and end
# values are its means over the 0.5 us before en rises, the 1 us before en
# falls and the last 0.5 us of the run, and the band is 0.1% of in's mean over
# that same 1 us. Every time is printed from en rising.


def enable_edges(time, enable, threshold):
    """Rising and falling crossings of en, which must be one pulse."""
    high = enable > threshold
    changes = np.count_nonzero(high[1:] != high[:-1])
    if high[0] or high[-1] or changes != 2:
        raise waveform.WaveformError(f"en is not one high pulse across {threshold:.4g} V")
    rise = waveform.crossing_time(time, enable, threshold, time[0], 1)
    fall = waveform.crossing_time(time, enable, threshold, rise, -1)
    if fall - FINAL_SPAN <= rise or time[-1] - END_SPAN <= fall:
        raise waveform.WaveformError(f"en high from {rise * 1e6:.4g} us to {fall * 1e6:.4g} us "
                                     f"leaves no room for the final and end means")
    return rise, fall


def pin_settling(time, pin, rise, fall, final, band):
    """Last entry of the pin into its band, or None when it is outside as en falls."""
    if not waveform.inside_band(time, pin, fall, final, band):
        return None
    entries = waveform.band_entries(time, pin, rise, fall, final, band)
    return float(entries[-1]) if entries.size else rise


def isolated_end(time, gate, rise, threshold):
    """Last sample at least GATE_GUARD before the soft switch's gate rises past threshold."""
    departure = waveform.crossing_time(time, gate, threshold, rise, 1)
    return float(time[np.searchsorted(time, departure - GATE_GUARD, side="right") - 1])


def core_settling(time, out, rise, joined, band):
    """Last entry of out into its band before joined, or None when it is outside then.

    The band is centred on out's mean over the CORE_SPAN before joined, not on
    its value before en falls, because with byp high in moves by the load
    current through the source resistance when the bypass switch opens, and
    the isolated core follows in.
    """
    final = waveform.window_mean(time, out, max(rise, joined - CORE_SPAN), joined)
    if not waveform.inside_band(time, out, joined, final, band):
        return None
    entries = waveform.band_entries(time, out, rise, joined, final, band)
    return float(entries[-1]) if entries.size else rise


def evaluate(columns):
    time = waveform.column(columns, "time")
    end = float(time[-1])
    middle = waveform.window_mean(time, waveform.column(columns, "v(mid)"), end - END_SPAN, end)
    rise, fall = enable_edges(time, waveform.column(columns, "v(en)"), middle)

    notes = []
    wake = {}
    core_times = {}
    close_times = {}
    margins = {}
    rising = {}
    falling = {}

    for copy in COPIES:
        source = waveform.column(columns, f"v(in_{copy})")
        pin = waveform.column(columns, f"v(pad_{copy})")
        out = waveform.column(columns, f"v(xd_{copy}.out)")
        gate = waveform.column(columns, f"v(xd_{copy}.xopen.osw_soft)")

        # levels
        level = LEVELS[copy[3:6]]
        source_final = waveform.window_mean(time, source, fall - FINAL_SPAN, fall)
        if abs(source_final - level) > END_ERROR:
            raise waveform.WaveformError(f"in of {copy} is {source_final:.4g} V before en falls, "
                                         f"not {level} V")
        band = BAND_FRACTION * source_final
        start = waveform.window_mean(time, pin, rise - START_SPAN, rise)
        final = waveform.window_mean(time, pin, fall - FINAL_SPAN, fall)
        ending = waveform.window_mean(time, pin, end - END_SPAN, end)
        if abs(final - source_final) > END_ERROR:
            raise waveform.WaveformError(f"pin of {copy} ends {(final - source_final) * 1e3:.4g} mV "
                                         f"from in before en falls")

        # wake
        # The deck holds en high for 21 us, longer than the row's 20 us, so a
        # pin still moving as en falls fails the row at the whole window.
        settled = pin_settling(time, pin, rise, fall, final, band)
        if settled is None:
            notes.append(f"note: pin of {copy} still outside its band as en falls, "
                         f"reported as the whole window")
            settled = fall
        wake[f"wake_{copy}_us"] = (settled - rise) * 1e6

        # excursions
        other = middle if copy.startswith("off") else ending
        rising[copy] = waveform.excursion(time, pin, rise, fall, *sorted((start, final))) * 1e3
        falling[copy] = waveform.excursion(time, pin, fall, end, *sorted((final, other))) * 1e3

        # core against the soft switch, the first to join it to the pin
        # The gate couples into out through the switch as soon as it moves, and
        # at tt the gate and out jump within the same simulator step. The
        # isolated core is therefore judged up to the last sample GATE_GUARD
        # before the gate passes GATE_START of vdd, never interpolated across
        # the edge.
        departure = GATE_START * 2 * middle
        if np.interp(rise, time, gate) >= departure:
            raise waveform.WaveformError(f"soft switch of {copy} is not open as en rises")
        joined = isolated_end(time, gate, rise, departure)
        close = waveform.crossing_time(time, gate, middle, rise, 1)
        if joined <= rise or close >= fall - FINAL_SPAN:
            raise waveform.WaveformError(f"soft switch of {copy} closes {(close - rise) * 1e6:.4g} us "
                                         f"after en rises, outside the window")
        core = core_settling(time, out, rise, joined, band)
        if core is None:
            notes.append(f"note: core out of {copy} outside its band as the switch closes, "
                         f"reported as settling when en falls")
            core = fall
        core_times[f"core_settle_{copy}_us"] = (core - rise) * 1e6
        close_times[f"switch_close_{copy}_us"] = (close - rise) * 1e6
        margins[copy] = (close - core) * 1e6

    # worst of each
    offs = [copy for copy in COPIES if copy.startswith("off")]
    byps = [copy for copy in COPIES if copy.startswith("byp")]
    worst = {
        "wake_excursion_mv":     waveform.slowest({copy: rising[copy] for copy in offs})[1],
        "sleep_excursion_mv":    waveform.slowest({copy: falling[copy] for copy in offs})[1],
        "handover_excursion_mv": waveform.slowest({**{f"{copy} rising": rising[copy] for copy in byps},
                                                   **{f"{copy} falling": falling[copy] for copy in byps}})[1],
        "core_margin_us":        waveform.smallest(margins)[1],
    }
    excursions = {**{f"excursion_rise_{copy}_mv": rising[copy] for copy in COPIES},
                  **{f"excursion_fall_{copy}_mv": falling[copy] for copy in COPIES}}
    _, slowest = waveform.slowest(wake)
    return notes, {**wake, **core_times, **close_times, **excursions, **worst}, slowest


def measure(path):
    return evaluate(waveform.read_columns(path))


def main():
    return waveform.report(lambda: measure(os.path.join(waveform.run_folder(), "wake.dat")),
                           "wake_us")


if __name__ == "__main__":
    sys.exit(main())
