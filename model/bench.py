# ==============================================================================
# bench.py   Command bench of the model: its phase margin against the transistors
# ==============================================================================
# Runs at one corner under signoff: simulates the follower's operating point
# and the transistor loop through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, builds
# the nodal model, and prints pm_error_deg, the worse of 20 pF and 150 pF over
# the three input levels, with both margins beside it. Then the poles and
# zeros of the loop at its crossover, the noise and offset terms, the error
# budget and the supply current of each block.

import math
import sys

from benches.loopgain import MeasurementError, loop_gain, margins, read_probe

from . import ModelError, budget, nodal, parameters, poles, simulate, supply

LOADS = {"20p": 20e-12, "150p": 150e-12}
RLOAD = 100e3
BIAS_CURRENT = 10e-6    # into ibias, as in every bench
INSTANCES = {name: path.rsplit(".", 1)[-1] for name, path in simulate.BLOCKS.items()}


def worst(errors):
    """The entry with the largest error; errors maps a key to (error, model, transistors)."""
    if not errors:
        raise ModelError("no phase margin was compared")
    for key, (error, model, measured) in errors.items():
        if not math.isfinite(error):
            raise ModelError(f"the phase margins at {key} are not finite: model {model}, transistors {measured}")
    key = max(errors, key=lambda item: errors[item][0])
    return key, errors[key]


def compare(header, netlist_path, folder, corner):
    """Model and transistor margins at every level and load, with the stage parameters."""
    lines, errors, found = [], {}, {}
    transistors = {load: simulate.transistor_loop(header, netlist_path, folder / f"loop_{load}", load)
                   for load in LOADS}
    for level in simulate.LEVELS:
        blocks, point = simulate.operating_point(header, netlist_path, folder, level)
        lines.append(f"in_v = {level}")
        for load, cload in LOADS.items():
            circuit = nodal.follower(blocks, point, cload, RLOAD)
            model = margins(*nodal.tian_probe(circuit))
            frequency, probes = read_probe(transistors[load][level])
            measured = margins(frequency, loop_gain(*probes))
            stage = parameters.stages(blocks, point, circuit, cload)
            error = abs(model["pm_deg"] - measured["pm_deg"])
            errors[level, load] = (error, model["pm_deg"], measured["pm_deg"])
            lines += [f"cload = {load}",
                      f"pm_model_deg = {model['pm_deg']:.2f}",
                      f"pm_spice_deg = {measured['pm_deg']:.2f}",
                      f"pm_eq33_deg = {parameters.paper_estimate(stage):.2f}",
                      f"gm_model_db = {model['gm_db']:.2f}",
                      f"gbw_model_mhz = {model['fc_hz'] / 1e6:.4f}",
                      f"dc_gain_model_db = {model['dc_gain_db']:.2f}"]
            if load == "150p":
                lines += [f"{name} = {value:.4g}" for name, value in stage.table().items()]
                found[level] = (blocks, point, circuit, stage)
    (level, load), (error, model, measured) = worst(errors)
    lines.append(f"note: worst agreement at in = {level} V into {load}F: model {model:.2f} deg, "
                 f"transistors {measured:.2f} deg")
    lines.append(f"pm_error_deg = {error:.3f}")

    # --------------------------------------------------------------------------
    # Poles and zeros at mid-range into 150 pF
    # --------------------------------------------------------------------------
    if poles.LEVEL not in found:
        raise ModelError(f"the pole table's level {poles.LEVEL} V is not one of the model's levels")
    blocks, _, circuit, stage = found[poles.LEVEL]
    lines += poles.report(blocks, circuit, stage, LOADS["150p"], INSTANCES, corner)

    # --------------------------------------------------------------------------
    # Noise, offset and error budget
    # --------------------------------------------------------------------------
    lines += budget.report(header, netlist_path, folder / "budget", found, LOADS["150p"], RLOAD)

    # --------------------------------------------------------------------------
    # Supply current by block at mid-range
    # --------------------------------------------------------------------------
    blocks, point = found["0.45"][:2]
    currents = supply.block_currents(blocks, point, BIAS_CURRENT)
    lines += [f"iq_{name}_ua = {current * 1e6:.2f}" for name, current in currents.items()]
    lines.append(f"iq_model_ua = {sum(currents.values()) * 1e6:.2f}")
    return lines


def main():
    try:
        header, netlist_path, folder = simulate.environment()
        corner = simulate.corner()
        simulate.check_inputs(header, netlist_path)
        simulate.simulator()
        lines = compare(header, netlist_path, folder, corner)
    except (ModelError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: {error.filename or 'the model'}: {error.strerror}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
