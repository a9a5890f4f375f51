# ==============================================================================
# startup_post.py   Pin and bias start-up times on a supply ramp
# ==============================================================================

import os
import re
import sys

from benches import waveform

NETLIST       = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "scopebuffer.spice")
PIN_FRACTION  = 1e-3      # of the final pin voltage
PIN_ERROR     = 2e-3      # V, final pin against its input
BIAS_BAND     = 0.3e-3    # V; 1% of the branch current for a diode at gm/Id up to 30 /V
BIAS_ERROR    = 0.01      # of the settled bias voltage
FINAL_SPAN    = 2e-6      # s, mean taken as the final value
STILL_SPAN    = 2e-6      # s, must move less than half the band
SUPPLY_START  = 0.9       # of the final vdd
LOADS         = ("20p", "150p")
BIAS_COLUMN   = re.compile(r"v\(xdut150\.xopen\.(\w+)\)")
SETTLED       = "v(xfixed.xopen.{})"


def bias_nets(path):
    """Bias currents (ib_*) that run from XBIAS to XCORE in scopebuffer_open.

    The mode lines run and stop join the two as well, and are logic levels,
    not bias nets.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise waveform.WaveformError(f"cannot read {path}: {error}") from None
    text = re.sub(r"\n\+", " ", text)

    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper() in ("XBIAS", "XCORE"):
            ports[fields[0].upper()] = set(fields[1:-1])
    if len(ports) != 2:
        raise waveform.WaveformError(f"{path} has no XBIAS and XCORE instances")
    nets = {net for net in ports["XBIAS"] & ports["XCORE"] if net.startswith("ib_")}
    if not nets:
        raise waveform.WaveformError(f"{path} has no net between XBIAS and XCORE")
    return nets


def final_value(time, signal):
    return waveform.window_mean(time, signal, time[-1] - FINAL_SPAN, time[-1])


def measure(path, nets):
    columns = waveform.read_columns(path)
    time = waveform.column(columns, "time")
    supply = waveform.column(columns, "v(vdd)")
    run_length = float(time[-1] - time[0])
    start = waveform.crossing_time(time, supply, SUPPLY_START * supply[-1], time[0], 1)
    notes = []

    def rise_time(label, signal, fraction=None, band=None):
        if band is None:
            settling = waveform.settle_relative(time, signal, time[0], time[-1], fraction,
                                                FINAL_SPAN, STILL_SPAN)
        else:
            settling = waveform.settle(time, signal, time[0], time[-1], band,
                                       FINAL_SPAN, STILL_SPAN)
        if not settling.settled:
            notes.append(f"note: {label} still moving at the end of the run, "
                         f"reported as the whole run")
            return run_length * 1e6
        return (settling.exit - start) * 1e6

    # pins, each against its own input
    times = {}
    pin_errors = []
    wrong_state = False
    for load in LOADS:
        copy = load[:-1]
        pin = waveform.column(columns, f"v(pad{copy})")
        source = waveform.column(columns, f"v(in{copy})")
        error = abs(final_value(time, pin) - final_value(time, source))
        pin_errors.append(error)
        if error > PIN_ERROR:
            notes.append(f"note: pin into {load}F ends {error * 1e3:.4g} mV from its input, "
                         f"reported as the whole run")
            times[f"time_{load}_us"] = run_length * 1e6
            wrong_state = True
        else:
            times[f"time_{load}_us"] = rise_time(f"pin into {load}F", pin, PIN_FRACTION)

    # bias nets, each against the fixed-supply copy
    written = {match.group(1) for name in columns if (match := BIAS_COLUMN.fullmatch(name))}
    missing = sorted(nets - written)
    if missing:
        raise waveform.WaveformError(f"bias nets not written by the deck: {' '.join(missing)}")
    bias = {}
    bias_errors = []
    for net in sorted(written):
        signal = columns[f"v(xdut150.xopen.{net})"]
        settled = final_value(time, waveform.column(columns, SETTLED.format(net)))
        error = abs(final_value(time, signal) - settled)
        bias_errors.append(error)

        # BIAS_BAND is the tighter of the two for any net above 30 mV, so for every net here.
        if error > min(BIAS_ERROR * abs(settled), BIAS_BAND):
            notes.append(f"note: bias net {net} ends {error * 1e3:.4g} mV from its settled value, "
                         f"start-up reported as the whole run")
            bias[f"bias_{net}_us"] = run_length * 1e6
            wrong_state = True
        else:
            bias[f"bias_{net}_us"] = rise_time(f"bias net {net}", signal, band=BIAS_BAND)

    _, worst = waveform.slowest(times)
    if wrong_state:
        worst = run_length * 1e6
    errors = {"pin_error_mv": max(pin_errors) * 1e3, "bias_error_mv": max(bias_errors) * 1e3}
    return notes, times, bias, errors, worst


def main():
    def run():
        nets = bias_nets(NETLIST)
        notes, times, bias, errors, worst = measure(os.path.join(waveform.run_folder(), "startup.dat"),
                                                    nets)
        return notes, {**times, **bias, **errors}, worst

    return waveform.report(run, "time_us")


if __name__ == "__main__":
    sys.exit(main())
