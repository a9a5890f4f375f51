# ==============================================================================
# plots.py   Datasheet plots from the benches at tt
# ==============================================================================
# Runs the step, loop, noise and psrr benches through signoff sim at tt and
# writes the PNG files under doc/plots. The plots are generated; rerun after a
# change.

import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import ScalarFormatter  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
from benches import step_post, waveform  # noqa: E402
from benches.loopgain import loop_gain, margins, read_probe  # noqa: E402

OUT  = os.path.join(ROOT, "doc", "plots")
SPEC = os.path.join(ROOT, "build", "signoff", "scopebuffer.sim.{bench}", "spec", "{bench}")
DPI  = 90


def simulate(bench):
    result = subprocess.run(["signoff", "sim", "signoff/scopebuffer.toml", bench, "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"plots: {bench} bench failed\n{result.stdout}{result.stderr}")


def run_file(bench, run, name):
    return os.path.join(SPEC.format(bench=bench), run, name)


def read_spectrum(path, name):
    """Frequency and one real vector from a wrdata file with its header."""
    with open(path) as handle:
        header = handle.readline().split()
    if header != ["frequency", name]:
        sys.exit(f"plots: {path} has the header {' '.join(header)}, not frequency {name}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        sys.exit(f"plots: {path} holds no usable spectrum")
    return data[:, 0], data[:, 1]


def at_grid(frequency, values, target):
    """The value at a frequency that lies on the sweep's grid."""
    index = np.nonzero(np.isclose(frequency, target, rtol=1e-6))[0]
    if index.size != 1:
        sys.exit(f"plots: {target:g} Hz is not a point of the sweep")
    return values[index[0]]


def log_grid(axis):
    axis.grid(True, which="major", alpha=0.3)
    axis.grid(True, which="minor", alpha=0.1)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name), dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def step_plot():
    path = run_file("step", "tt", "step.dat")
    columns = waveform.read_columns(path)
    _, _, _, overshoots, _ = step_post.measure(path)
    time = columns["time"] * 1e6

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, start, edge, title in zip(axes, (1.5, 11.5), ("rise", "fall"),
                                        ("Rising edge", "Falling edge")):
        window = (time > start) & (time < start + 3)
        axis.plot(time[window], columns["v(in150)"][window], color="0.6", label="source")
        for load in ("20", "150"):
            peak = overshoots[f"overshoot_{edge}_{load}p_mv"]
            axis.plot(time[window], columns[f"v(pad{load})"][window],
                      label=f"pin, {load} pF, overshoot {peak:.1f} mV")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="center right", fontsize=7)
    axes[0].set_ylabel("voltage (V)")
    figure.suptitle("Step response at tt, extracted core, 0.2 V to 0.7 V and back", fontsize=9)
    save(figure, "step_tt.png")


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_plot():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for load in ("150p", "20p"):
        frequency, probes = read_probe(run_file("loop", f"tt_cload_{load}", "loop_0.45.dat"))
        gain = loop_gain(*probes)
        figures = margins(frequency, gain)
        label = (f"{load}F: PM {figures['pm_deg']:.1f} deg, GM {figures['gm_db']:.1f} dB, "
                 f"UGF {figures['fc_hz'] / 1e6:.2f} MHz")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-60, 140)
    magnitude.legend(fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-270, 0)
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.set_title("Loop gain at tt, in = 0.45 V, extracted core", fontsize=9)
    save(figure, "loop_tt.png")


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_plot():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for run, temperature in (("tt", "27 C"), ("tt_temp_85", "85 C")):
        frequency, noise = read_spectrum(run_file("noise", run, "noise_0.45.dat"),
                                         "inoise_spectrum")
        noise = noise * 1e9
        low = at_grid(frequency, noise, 1e3)
        high = at_grid(frequency, noise, 1e5)
        line, = axis.loglog(frequency, noise,
                            label=f"{temperature}: {low:.0f} nV/rtHz at 1 kHz, "
                                  f"{high:.1f} nV/rtHz at 100 kHz")
        axis.plot([1e3, 1e5], [low, high], "o", color=line.get_color(), markersize=4)
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(ScalarFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    log_grid(axis)
    axis.legend(fontsize=7)
    axis.set_title("Input-referred noise at tt, in = 0.45 V, 150 pF, extracted core", fontsize=9)
    save(figure, "noise_tt.png")


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def psrr_plot():
    frequency, rejection = read_spectrum(run_file("psrr", "tt", "psrr.dat"), "psrr_db")
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.semilogx(frequency, rejection)
    for target, text in ((1e3, "1 kHz"), (1e5, "100 kHz"), (1e6, "1 MHz")):
        value = at_grid(frequency, rejection, target)
        axis.plot(target, value, "o", color="C0", markersize=4)
        axis.annotate(f"{value:.1f} dB at {text}", (target, value), xytext=(6, 4),
                      textcoords="offset points", fontsize=7)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    log_grid(axis)
    axis.set_title("Supply rejection at tt, in = 0.45 V, 150 pF, extracted core", fontsize=9)
    save(figure, "psrr_tt.png")


def main():
    os.makedirs(OUT, exist_ok=True)
    for bench in ("step", "loop", "noise", "psrr"):
        simulate(bench)
    step_plot()
    loop_plot()
    noise_plot()
    psrr_plot()


if __name__ == "__main__":
    main()
