# ==============================================================================
# plots.py   Datasheet plots from the step and loop benches at tt
# ==============================================================================
# Runs both benches through signoff sim at tt on the schematic and writes the
# PNG files under doc/plots. The plots are generated; rerun after a change.

import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import waveform  # noqa: E402
from loopgain import loop_gain, margins, read_probe  # noqa: E402

OUT = os.path.join(ROOT, "doc", "plots")
SPEC = os.path.join(ROOT, "build", "signoff", "scopebuffer.sim.{bench}", "spec", "{bench}")


def simulate(bench):
    result = subprocess.run(["signoff", "sim", "signoff/scopebuffer.toml", bench, "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"plots: {bench} bench failed\n{result.stdout}{result.stderr}")


def step_plot():
    columns = waveform.read_columns(os.path.join(SPEC.format(bench="step"), "tt", "step.dat"))
    time = columns["time"] * 1e6
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, start in zip(axes, (1.5, 11.5)):
        window = (time > start) & (time < start + 3)
        axis.plot(time[window], columns["v(in150)"][window], color="0.6", label="source")
        axis.plot(time[window], columns["v(pad20)"][window], label="pin, 20 pF")
        axis.plot(time[window], columns["v(pad150)"][window], label="pin, 150 pF")
        axis.set_xlabel("time (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(loc="lower right", fontsize=8)
    figure.suptitle("Step response at tt, schematic (signoff sim step --corner tt)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "step_tt.png"), dpi=90)


def loop_plot():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for load in ("20p", "150p"):
        path = os.path.join(SPEC.format(bench="loop"), f"tt_cload_{load}", "loop_0.45.dat")
        frequency, probes = read_probe(path)
        gain = loop_gain(*probes)
        figures = margins(frequency, gain)
        label = f"{load}F: PM {figures['pm_deg']:.1f} deg, GM {figures['gm_db']:.1f} dB"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-60, 140)
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-270, 0)
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.set_title("Loop gain at tt, in = 0.45 V, schematic (signoff sim loop --corner tt)",
                        fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "loop_tt.png"), dpi=90)


def main():
    os.makedirs(OUT, exist_ok=True)
    simulate("step")
    simulate("loop")
    step_plot()
    loop_plot()


if __name__ == "__main__":
    main()
