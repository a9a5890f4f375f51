# ==============================================================================
# supply.py   Supply current of each block at the operating point
# ==============================================================================
# Every current from vdd flows through a PMOS whose source is on vdd, or in at
# the ibias pin, so the supply current is split by where those PMOS drain.

from . import ModelError

# drain nets of the core's PMOS on vdd, by stage
STAGE_OF_DRAIN = {
    "stail": "first_stage", "ib_tail1": "first_stage", "pm1": "first_stage", "pm2": "first_stage",
    "ib_pcas": "first_stage",
    "s2": "second_stage", "ib_tail2": "second_stage", "n2": "second_stage", "ib_ref2": "second_stage",
    "out": "output_stage", "n1": "first_stage", "nd1": "first_stage",
}


def block_currents(blocks, point, bias_current):
    """Current drawn from vdd by each block, in A, with the ibias input counted in the bias tree."""
    currents = {"bias_tree": bias_current, "first_stage": 0.0, "second_stage": 0.0, "output_stage": 0.0}
    for name, block in blocks.items():
        for device in block.devices:
            if "pfet" not in device.model or device.dummy or "vdd" not in (device.drain, device.source):
                continue
            other = device.source if device.drain == "vdd" else device.drain
            current = abs(point.devices[name, device.path]["id"])
            if name == "bias_tree":
                currents["bias_tree"] += current
            elif name == "pad_network":
                continue
            elif other in STAGE_OF_DRAIN:
                currents[STAGE_OF_DRAIN[other]] += current
            else:
                raise ModelError(f"a PMOS on vdd drains into {other}, which belongs to no stage")
    return currents
