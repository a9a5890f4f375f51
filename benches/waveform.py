# ==============================================================================
# waveform.py   Settling, slew, overshoot and excursion measurements on transients
# ==============================================================================

import math
import os
import sys
from dataclasses import dataclass

import numpy as np


class WaveformError(Exception):
    pass


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def report_lines(measure, errors=(WaveformError,)):
    """Run a post script's measure() and print the lines it returns.

    On one of errors nothing but the error is printed, on stderr, and the exit
    status is 1.
    """
    try:
        lines = measure()
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


def report(measure, total_name):
    """The same for a measure() that returns (notes, figures, total)."""
    def lines():
        notes, figures, total = measure()
        return [*notes,
                *(f"{name} = {value:.4g}" for name, value in figures.items()),
                f"{total_name} = {total:.4g}"]

    return report_lines(lines)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return folder


def read_columns(path, min_rows=100, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the analysis scale (time, or v-sweep for a .dc sweep)
    and must rise.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    if not lines:
        raise WaveformError(f"{path} is empty")

    names = lines[0]
    if names[0] != scale or len(set(names)) != len(names):
        raise WaveformError(f"{path} has no usable header: {' '.join(names)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path} line {number} is not numeric") from None
    if len(rows) < min_rows:
        raise WaveformError(f"{path} holds {len(rows)} rows, fewer than {min_rows}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds NaN or infinite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path} has {scale} that does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(columns, name):
    """A column by its schematic probe, v(xdut.xblock.net), or by the flat extraction's v(xdut.xblock_net)."""
    if name in columns:
        return columns[name]
    flat = flat_probe(name)
    if flat in columns:
        return columns[flat]
    raise WaveformError(f"no column {name}")


def flat_probe(name):
    """v(xdut.xblock.net) as it reads once the cell under xdut is extracted flat."""
    if not (name.startswith("v(") and name.endswith(")")):
        return name
    parts = name[2:-1].split(".")
    if len(parts) < 3:
        return name
    return f"v({parts[0]}.{'_'.join(parts[1:])})"


# ------------------------------------------------------------------------------
# Basic measures
# ------------------------------------------------------------------------------

def _span(time, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"span {start:.4g} s to {end:.4g} s lies outside the record")


def window_mean(time, signal, start, end):
    """Time-weighted mean, since the simulator's steps are not uniform."""
    _span(time, start, end)
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, signal)
    area = np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2
    return area / (end - start)


def peak_to_peak(time, signal, start, end):
    _span(time, start, end)
    inside = (time > start) & (time < end)
    values = np.concatenate((signal[inside], np.interp([start, end], time, signal)))
    return float(values.max() - values.min())


def overshoot(time, signal, start, end, final, direction):
    """Largest excursion past final in the direction of the edge, in V.

    A signal that stays short of final gives zero, however far it dips the
    other way first, because that shortfall counts against the settling time.
    """
    if direction not in (1, -1):
        raise WaveformError(f"edge direction must be +1 or -1, not {direction}")
    if not math.isfinite(final):
        raise WaveformError("final value is not finite")
    _span(time, start, end)
    inside = (time > start) & (time < end)
    values = np.concatenate((signal[inside], np.interp([start, end], time, signal)))
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"signal holds NaN or infinite values between {start:.4g} s and {end:.4g} s")
    if (values[-2] - final) * direction >= 0:
        raise WaveformError(f"signal starts past its final value {final:.6g} V at {start:.4g} s")
    return max(float(np.max((values - final) * direction)), 0.0)


def crossing_time(time, signal, level, start, direction):
    """First time after start at which signal passes level going up (+1) or down (-1)."""
    offset = (signal - level) * direction
    after = np.nonzero((time[1:] > start) & (offset[:-1] < 0) & (offset[1:] >= 0))[0]
    if after.size == 0:
        raise WaveformError(f"signal never crosses {level:.6g} V after {start:.4g} s")
    index = after[0]
    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


# ------------------------------------------------------------------------------
# Edges of a two-level source
# ------------------------------------------------------------------------------

@dataclass
class Edge:
    start: float
    direction: int
    low: float
    high: float


def find_edges(time, signal, departure=0.01):
    """Edges of a step source, each starting where it leaves its level by departure times the step."""
    low, high = float(signal.min()), float(signal.max())
    step = high - low
    if step <= 1e-6:
        raise WaveformError("source has no edge")

    middle = (low + high) / 2
    above = signal >= middle
    changes = np.nonzero(above[1:] != above[:-1])[0]
    edges = []
    for index in changes:
        direction = 1 if above[index + 1] else -1
        level = low if direction > 0 else high
        threshold = level + direction * departure * step
        quiet = np.nonzero((signal[: index + 1] - threshold) * direction < 0)[0]
        if quiet.size == 0:
            raise WaveformError("source edge has no level before it")
        before = quiet[-1]
        span = signal[before + 1] - signal[before]
        fraction = (threshold - signal[before]) / span
        start = time[before] + fraction * (time[before + 1] - time[before])
        edges.append(Edge(float(start), direction, low, high))
    return edges


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@dataclass
class Settling:
    start: float
    end: float
    final: float
    exit: float
    settled: bool

    @property
    def time(self):
        """Settling time from start, or the whole window when the signal still moves."""
        if self.settled:
            return self.exit - self.start
        return self.end - self.start


def settle(time, signal, start, end, band, final_span, still_span):
    """Last exit from +/-band around the final value, which is the mean over final_span."""
    if band <= 0:
        raise WaveformError("settling band must be positive")
    final = window_mean(time, signal, end - final_span, end)
    settled = peak_to_peak(time, signal, end - still_span, end) <= band / 2

    inside = (time >= start) & (time <= end)
    error = np.abs(signal - final) - band
    outside = np.nonzero(inside & (error > 0))[0]
    if outside.size == 0:
        raise WaveformError(f"signal never leaves the {band * 1e3:.3g} mV band after {start:.4g} s")

    last = outside[-1]
    if last + 1 >= time.size:
        exit_time = float(time[last])
    else:
        fraction = error[last] / (error[last] - error[last + 1])
        exit_time = float(time[last] + fraction * (time[last + 1] - time[last]))
    return Settling(start, end, float(final), exit_time, settled)


def settle_relative(time, signal, start, end, fraction, final_span, still_span):
    """The same, with the band a fraction of the final value."""
    final = window_mean(time, signal, end - final_span, end)
    return settle(time, signal, start, end, fraction * abs(final), final_span, still_span)


def _extreme(values, pick):
    if not values:
        raise WaveformError("nothing to compare")
    for name, value in values.items():
        if not math.isfinite(value):
            raise WaveformError(f"{name} is not finite")
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


def smallest(values):
    """Name and value of the smallest entry."""
    return _extreme(values, min)


def slowest(times):
    """Name and value of the largest entry."""
    return _extreme(times, max)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

@dataclass
class StepEdge:
    direction: int
    initial: float
    settling: Settling
    slew: float
    overshoot: float


def slew_rate(time, signal, start, initial, final, low=0.2, high=0.8):
    """Mean slope between the low and high fractions of the edge, as a magnitude in V/s."""
    swing = final - initial
    direction = 1 if swing > 0 else -1
    first = crossing_time(time, signal, initial + low * swing, start, direction)
    second = crossing_time(time, signal, initial + high * swing, first, direction)
    return abs((high - low) * swing) / (second - first)


def step_edges(time, source, pin, band_fraction, final_span, still_span):
    """Settling, slew and overshoot of the pin at every edge of the source."""
    edges = find_edges(time, source)
    results = []
    for number, edge in enumerate(edges):
        end = edges[number + 1].start if number + 1 < len(edges) else float(time[-1])
        band = band_fraction * (edge.high - edge.low)
        initial = window_mean(time, pin, edge.start - final_span, edge.start)
        settling = settle(time, pin, edge.start, end, band, final_span, still_span)
        if (settling.final - initial) * edge.direction <= 0:
            raise WaveformError(f"pin moves against the source edge at {edge.start:.4g} s")
        slew = slew_rate(time, pin, edge.start, initial, settling.final)
        peak = overshoot(time, pin, edge.start, end, settling.final, edge.direction)
        results.append(StepEdge(edge.direction, initial, settling, slew, peak))
    return results


# ------------------------------------------------------------------------------
# Bands and spans
# ------------------------------------------------------------------------------

def inside_band(time, signal, at, centre, band):
    return abs(float(np.interp(at, time, signal)) - centre) <= band


def band_entries(time, signal, start, end, centre, band):
    """Times after start and up to end at which signal comes into centre +/- band."""
    if band <= 0:
        raise WaveformError("band must be positive")
    _span(time, start, end)
    error = np.abs(signal - centre) - band
    index = np.nonzero((error[:-1] > 0) & (error[1:] <= 0))[0]
    fraction = error[index] / (error[index] - error[index + 1])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times[(times > start) & (times <= end)]


def excursion(time, signal, start, end, low, high):
    """Furthest that signal goes below low or above high between start and end, in V.

    Zero when it stays inside.
    """
    if not (math.isfinite(low) and math.isfinite(high)) or low > high:
        raise WaveformError(f"span {low:.6g} V to {high:.6g} V is not ordered")
    _span(time, start, end)
    inside = (time > start) & (time < end)
    values = np.concatenate((signal[inside], np.interp([start, end], time, signal)))
    return max(float(values.max()) - high, low - float(values.min()), 0.0)
