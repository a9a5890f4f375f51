# ==============================================================================
# nodal.py   Small-signal nodal solve of the follower's loop
# ==============================================================================
# Y(s) v = i, with Y = G + sC built from each device at its operating point:
# the drain current gm vgs + gmbs vbs + gds vds, the charge matrix
# C_ij = dQ_i/dV_j of the four terminals, and the junctions capbd and capbs.
# Only the supplies, the input source and the mode lines are AC ground; the
# bias tree's diodes and mirrors are in the solve like every other device.
# The mode lines are logic levels held at a rail by mode_ctrl's drivers, so
# mode_ctrl itself stays out of the solve.

import numpy as np
import scipy.linalg

from benches.loopgain import loop_gain

from . import ModelError
from .netlist import MIM_MODEL

AC_GROUND = {"vdd", "vss", "mid", "src", "run", "stop", "osw_soft", "osw", "oswb", "bsw"}
SOURCE_RESISTANCE = 1e3     # the benches drive in through 1 kOhm
TERMINALS = ("g", "d", "s", "b")
FREQUENCY = np.logspace(-3, 9, 481)   # the loop bench's grid, dec 40 from 1 mHz to 1 GHz


class Nodal:
    def __init__(self, nets):
        self.nodes = sorted(set(nets) - AC_GROUND)
        self.index = {net: number for number, net in enumerate(self.nodes)}
        size = len(self.nodes)
        self.conductances = np.zeros((size, size))
        self.capacitances = np.zeros((size, size))

    def _add(self, matrix, row, column, value):
        if row in self.index and column in self.index:
            matrix[self.index[row], self.index[column]] += value

    def conductance(self, first, second, value):
        for a, b, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            self._add(self.conductances, a, b, sign * value)

    def capacitance(self, first, second, value):
        for a, b, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            self._add(self.capacitances, a, b, sign * value)

    def transconductance(self, leaves, enters, plus, minus, value):
        """A current value (v_plus - v_minus) that leaves node leaves and enters node enters."""
        for node, sign in ((leaves, 1), (enters, -1)):
            self._add(self.conductances, node, plus, sign * value)
            self._add(self.conductances, node, minus, -sign * value)

    def mos(self, device, point):
        """Drain current into the drain, out of the source, and the charge matrix.

        ngspice gives gm, gds, gmbs and the charge matrix of a device that runs
        with drain and source swapped, as a layout extractor may name them, in
        the swapped frame, and capbd and capbs in the netlist's. Its vds is
        signed by the device type, so it is negative for such a device of
        either type, and the intrinsic part is stamped with the two swapped.
        """
        drain, source = device.drain, device.source
        if point["vds"] < 0:
            drain, source = source, drain
        nets = dict(zip(TERMINALS, (device.gate, drain, source, device.bulk)))
        self.transconductance(nets["d"], nets["s"], nets["g"], nets["s"], point["gm"])
        self.transconductance(nets["d"], nets["s"], nets["b"], nets["s"], point["gmbs"])
        self.conductance(nets["d"], nets["s"], point["gds"])
        for row in TERMINALS:
            for column in TERMINALS:
                self._add(self.capacitances, nets[row], nets[column], point[f"c{row}{column}"])
        self.capacitance(device.bulk, device.drain, point["capbd"])
        self.capacitance(device.bulk, device.source, point["capbs"])

    def admittance(self, frequency):
        return self.conductances + 2j * np.pi * frequency * self.capacitances

    def impedance(self, net, frequency=0.0, grounded=()):
        """Driving-point impedance at net with the nets in grounded held at AC ground.

        fb has no DC path but through the loop, so it belongs in grounded.
        """
        keep = [self.index[node] for node in self.nodes if node not in grounded]
        matrix = self.admittance(frequency)[np.ix_(keep, keep)]
        current = np.zeros(len(keep), dtype=complex)
        position = keep.index(self.index[net])
        current[position] = 1
        try:
            return scipy.linalg.solve(matrix, current)[position]
        except (np.linalg.LinAlgError, ValueError) as error:
            raise ModelError(f"the impedance at {net} has no solution: {error}") from None


def follower(blocks, point, cload, rload):
    """The whole loop: every block at its operating point, with the source and pin loads.

    The bias tree's input ibias is fed by an ideal current source, so it has
    no element to ground beyond its own devices.
    """
    circuit = Nodal(set().union(*(block.nets() for block in blocks.values())) | {"in", "pad"})
    for name, block in blocks.items():
        for device in block.devices:
            circuit.mos(device, point.devices[name, device.path])
        for first, second, value in block.wiring:
            circuit.capacitance(first, second, value)
        for part in block.parts:
            value = point.parts[name, part.path]
            if part.model == MIM_MODEL:
                circuit.capacitance(part.first, part.second, value)
            else:
                circuit.conductance(part.first, part.second, 1 / value)
    circuit.conductance("in", "src", 1 / SOURCE_RESISTANCE)
    circuit.capacitance("pad", "vss", cload)
    circuit.conductance("pad", "mid", 1 / rload)
    for net in ("fb", "out", "pad", "in"):
        if net not in circuit.index:
            raise ModelError(f"the follower has no signal net {net}")
    return circuit


def tian_probe(circuit, frequency=FREQUENCY):
    """Loop gain at fb, with the voltage and current injections of the loop bench.

    A probe source between fb (plus) and out carries the branch current i; the
    voltage run sets v_fb - v_out = 1, the current run shorts the probe and
    pushes 1 A into fb. loopgain.loop_gain then gives Tian's return ratio.
    """
    size = len(circuit.nodes)
    fb, out = circuit.index["fb"], circuit.index["out"]
    gains = []
    for f in frequency:
        matrix = np.zeros((size + 1, size + 1), dtype=complex)
        matrix[:size, :size] = circuit.admittance(f)
        matrix[fb, size] += 1
        matrix[out, size] -= 1
        matrix[size, fb] += 1
        matrix[size, out] -= 1
        right = np.zeros((size + 1, 2), dtype=complex)
        right[size, 0] = 1      # voltage injection
        right[fb, 1] = 1        # current injection
        try:
            solution = scipy.linalg.solve(matrix, right)
        except (np.linalg.LinAlgError, ValueError) as error:
            raise ModelError(f"the nodal matrix is singular at {f:.3g} Hz: {error}") from None
        voltage_run, current_run = solution[:, 0], solution[:, 1]
        gains.append(loop_gain(voltage_run[size], voltage_run[fb], current_run[fb], current_run[size]))
    return frequency, np.array(gains)
