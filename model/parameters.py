# ==============================================================================
# parameters.py   Named small-signal parameters of the TCFC stages
# ==============================================================================
# Each figure is a sum over the drawn fingers of one device group at the
# operating point, or a driving-point impedance or node capacitance of the
# nodal circuit, so it carries the extracted wiring where the core is drawn.

from dataclasses import dataclass

from . import ModelError, tcfc
from .netlist import MIM_MODEL


@dataclass
class Stages:
    gm1: float      # input pair, fb side
    gm2: float      # second-stage pair, n1 side
    gmt: float      # common-gate feedback device, gm + gmbs
    gm3: float
    gmf: float
    gm_mirror: float
    r1: float       # output resistance at n1, n2, nt and out
    r2: float
    rt: float
    r3: float
    c1: float       # node capacitance less Cm1 and Cm2
    c2: float
    ct: float
    c_out: float
    c_mirror: float
    cm1: float
    cm2: float
    rs: float       # Rs with both contact heads and the closed output switch
    c_pad: float    # pin capacitance of the clamps and wiring, less the load
    rs_heads: float = 0.0

    @property
    def kt(self):
        return tcfc.kt(self.gm2, self.gmt)

    def table(self):
        return {
            "gm1_us": self.gm1 * 1e6, "gm2_us": self.gm2 * 1e6, "gmt_us": self.gmt * 1e6,
            "gm3_us": self.gm3 * 1e6, "gmf_us": self.gmf * 1e6, "kt": self.kt,
            "r1_mohm": self.r1 * 1e-6, "r2_mohm": self.r2 * 1e-6, "rt_kohm": self.rt * 1e-3,
            "r3_kohm": self.r3 * 1e-3, "c1_ff": self.c1 * 1e15, "c2_ff": self.c2 * 1e15,
            "ct_ff": self.ct * 1e15, "c_out_ff": self.c_out * 1e15, "cm1_pf": self.cm1 * 1e12,
            "cm2_pf": self.cm2 * 1e12, "mirror_pole_mhz": self.gm_mirror / self.c_mirror / 6.2832e6,
            "rs_ohm": self.rs, "rs_heads_ohm": self.rs_heads, "c_pad_pf": self.c_pad * 1e12,
        }


def _transconductance(blocks, point, gate, ends, body=False):
    """Sum of gm (and gmbs) over the core's devices on gate with both ends in ends."""
    total, count = 0.0, 0
    for device in blocks["core"].devices:
        if device.gate == gate and {device.drain, device.source} == set(ends) and not device.dummy:
            values = point.devices["core", device.path]
            total += values["gm"] + (values["gmbs"] if body else 0.0)
            count += 1
    if count == 0:
        raise ModelError(f"no device on gate {gate} between {' and '.join(ends)}")
    return total


def _capacitor(blocks, point, first, second):
    values = [point.parts["core", part.path] for part in blocks["core"].parts
              if part.model == MIM_MODEL and (part.first, part.second) == (first, second)]
    if not values:
        raise ModelError(f"no MIM from {first} to {second}")
    return sum(values)


def stages(blocks, point, circuit, cload):
    """The stage parameters at one operating point, from the devices and the nodal circuit."""
    def total_capacitance(net):
        return circuit.capacitances[circuit.index[net], circuit.index[net]]

    cm1 = _capacitor(blocks, point, "n1", "out")
    cm2 = _capacitor(blocks, point, "nt", "out")
    resistors = [point.parts["pad_network", part.path] for part in blocks["pad_network"].parts
                 if {part.first, part.second} == {"x", "pad"}]
    if len(resistors) != 1:
        raise ModelError(f"expected one resistor from x to pad, found {len(resistors)}")
    switch = sum(point.devices["pad_network", device.path]["gds"] for device in blocks["pad_network"].devices
                 if {device.drain, device.source} == {"out", "x"})
    if switch <= 0:
        raise ModelError("the output switch from out to x is missing or open")
    return Stages(
        gm1=_transconductance(blocks, point, "fb", ("stail", "f1")),
        gm2=_transconductance(blocks, point, "n1", ("s2", "d21")),
        gmt=_transconductance(blocks, point, "ib_gmt", ("n2", "nt"), body=True),
        gm3=_transconductance(blocks, point, "n2", ("out", "vss")),
        gmf=_transconductance(blocks, point, "n1", ("out", "vdd")),
        gm_mirror=_transconductance(blocks, point, "nd1", ("pm1", "vdd")),
        r1=abs(circuit.impedance("n1", grounded=("fb", "out"))),
        r2=abs(circuit.impedance("n2", grounded=("fb", "n1", "out"))),
        rt=abs(circuit.impedance("nt", grounded=("fb", "n2", "out"))),
        r3=abs(circuit.impedance("out", grounded=("n1", "n2", "fb"))),
        c1=total_capacitance("n1") - cm1,
        c2=total_capacitance("n2"),
        ct=total_capacitance("nt") - cm2,
        c_out=total_capacitance("out") - cm1 - cm2,
        c_mirror=total_capacitance("nd1"),
        cm1=cm1,
        cm2=cm2,
        rs=resistors[0] + point.heads + 1 / switch,
        c_pad=total_capacitance("pad") - cload,
        rs_heads=point.heads,
    )


def paper_estimate(stage):
    """Phase margin by the paper's equation 33, in degrees."""
    return tcfc.phase_margin(stage.gm1, stage.cm1, stage.gm2, stage.gmt, stage.cm2)
