# ==============================================================================
# loopgain.py   Loop gain and stability margins from a Tian probe
# ==============================================================================

import math

import numpy as np


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Probe data
# ------------------------------------------------------------------------------

def read_probe(path, vectors=4):
    """Read a wrdata dump of complex AC vectors.

    Columns are frequency, re, im for each vector.  The loop bench writes
    i(vprbv), v(fbv), v(fbi) and i(vprbi), in that order; the closed-loop
    bench writes H alone.
    """
    width = 3 * vectors
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != width:
        raise MeasurementError(f"{path}: expected {width} columns and 10 rows or more, "
                               f"found {data.shape[1]} by {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: data holds nan or inf")
    frequency = data[:, 0]
    columns = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise")
    return frequency, columns


def loop_gain(i_vprobe, v_vprobe, v_iprobe, i_iprobe):
    """Tian's return ratio from the voltage- and current-injection runs.

    The voltage probe's plus side faces the receiver and the current probe
    pushes into it, so a negative-feedback loop comes out positive at DC.
    """
    tian = 2 * (i_vprobe * v_iprobe - v_vprobe * i_iprobe) + v_vprobe + i_iprobe
    return -1 / (1 - 1 / tian)


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def _log_interp(x, x0, x1, y0, y1):
    if x1 == x0:
        return y0
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def margins(frequency, gain, phase_from_dc=True):
    """Unity-gain frequency, phase margin, gain margin and DC gain.

    The phase is unwrapped from DC.  Every crossing of an odd multiple of
    180 deg above the unity-gain frequency counts, rising or falling, because
    an inner loop with right-half-plane poles lifts the phase through +180
    instead of pulling it through -180.  The smallest margin wins.

    Where the low end of the gain is not the loop's own (the closed-loop
    method, whose DC end the input pair's common-mode gain sets, often with
    the wrong sign), phase_from_dc=False refers the phase at the unity-gain
    frequency instead, into -360 to 0 deg, and leaves the DC phase unchecked.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if phase_from_dc and abs(phase[0]) > 45:
        raise MeasurementError(f"loop gain at {frequency[0]:.3g} Hz has a phase of "
                               f"{phase[0]:.0f} deg: the loop is not negative feedback there")

    result = {"dc_gain_db": float(magnitude_db[0])}
    below = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if magnitude_db[0] <= 0 or below.size == 0:
        raise MeasurementError("loop gain never falls through 0 dB")
    k = below[0]
    logf = np.log10(frequency)
    log_fc = _log_interp(0, magnitude_db[k], magnitude_db[k + 1], logf[k], logf[k + 1])
    phase_c = _log_interp(log_fc, logf[k], logf[k + 1], phase[k], phase[k + 1])
    if not phase_from_dc:
        turns = math.ceil(phase_c / 360)
        phase -= 360 * turns
        phase_c -= 360 * turns
    result["fc_hz"] = 10 ** log_fc
    result["pm_deg"] = 180 + phase_c

    crossings = []
    for j in range(k, len(frequency) - 1):
        low, high = sorted((phase[j], phase[j + 1]))
        first = math.ceil((low - 180) / 360)
        last = math.floor((high - 180) / 360)
        for n in range(first, last + 1):
            target = 180 + 360 * n
            if phase[j + 1] == phase[j]:
                continue
            log_x = _log_interp(target, phase[j], phase[j + 1], logf[j], logf[j + 1])
            if log_x < log_fc:
                continue
            db = _log_interp(log_x, logf[j], logf[j + 1], magnitude_db[j], magnitude_db[j + 1])
            crossings.append((10 ** log_x, -db))
    if crossings:
        f180, gm = min(crossings, key=lambda item: item[1])
        result["f180_hz"] = f180
        result["gm_db"] = gm
        result["gm_estimated"] = False
    else:
        result["f180_hz"] = float("nan")
        result["gm_db"] = float(-magnitude_db[-1])
        result["gm_estimated"] = True
    return result
