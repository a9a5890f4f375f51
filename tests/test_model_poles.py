# ==============================================================================
# test_model_poles.py   Known answers for the loop's pole and zero table
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import ModelError, netlist, nodal, parameters, poles

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Two stages with a feed-forward transconductor
# ------------------------------------------------------------------------------

# fb -> gm1 -> n1 (R1, C1) -> gm2 -> out (R2, C2), and gmf from fb straight to out:
# T(s) = R2 (gm1 R1 gm2 + gmf (1 + s R1 C1)) / ((1 + s R1 C1)(1 + s R2 C2))
GM1, R1, C1 = 100e-6, 100e6, 100e-12
GM2, R2, C2 = 1e-3, 10e3, 1e-12
GMF = 20e-6
OMEGA = 1e7     # rad/s, near the crossover


def feed_forward(gmf=GMF, c2=C2):
    circuit = nodal.Nodal({"fb", "n1", "out", "vss"})
    circuit.transconductance("vss", "n1", "fb", "vss", GM1)
    circuit.conductance("n1", "vss", 1 / R1)
    circuit.capacitance("n1", "vss", C1)
    circuit.transconductance("out", "vss", "n1", "vss", GM2)
    circuit.transconductance("out", "vss", "fb", "vss", gmf)
    circuit.conductance("out", "vss", 1 / R2)
    circuit.capacitance("out", "vss", c2)
    return circuit


def zero_of(gmf):
    return -(1 + GM1 * GM2 * R1 / gmf) / (R1 * C1)


def test_poles_and_zero_in_closed_form():
    loop = poles.broken_loop(feed_forward())
    found_poles, found_zeros = poles.poles(loop), poles.zeros(loop)

    assert [root.value for root in found_poles] == pytest.approx([-1 / (R1 * C1), -1 / (R2 * C2)], rel=1e-9)
    assert [root.value for root in found_zeros] == pytest.approx([zero_of(GMF)], rel=1e-9)
    assert poles.dc_gain(loop) == pytest.approx(R2 * (GM1 * R1 * GM2 + GMF), rel=1e-12)


def test_each_root_is_named_by_its_net():
    # The stages are one-way, so each pole lives on its own node alone, and
    # the zero, where the two paths to out cancel, on n1 alone.
    loop = poles.broken_loop(feed_forward())
    first, second = poles.poles(loop)
    zero, = poles.zeros(loop)

    assert (first.net, second.net, zero.net) == ("n1", "out", "n1")
    for root in (first, second, zero):
        assert root.shares[0][1] == pytest.approx(1.0, abs=1e-9)


def test_degrees_taken_at_a_given_frequency():
    found = poles.table(feed_forward(), OMEGA / (2 * math.pi))
    degrees = {(row.kind, row.roots[0].net): row.lag(OMEGA) for row in found.listed}

    assert degrees == pytest.approx({("pole", "n1"): math.degrees(math.atan(OMEGA * R1 * C1)),
                                     ("pole", "out"): math.degrees(math.atan(OMEGA * R2 * C2)),
                                     ("zero", "n1"): -math.degrees(math.atan(OMEGA / -zero_of(GMF)))},
                                    abs=1e-9)
    assert (found.cancelled, found.dropped) == ([], [])


def test_right_half_plane_zero_takes_phase():
    # gmf reversed turns the zero to +|z|, which lags like a pole
    found = poles.table(feed_forward(gmf=-GMF), OMEGA / (2 * math.pi))
    zero, = [row for row in found.listed if row.kind == "zero"]

    assert zero.right_half
    assert zero.roots[0].value == pytest.approx(zero_of(-GMF), rel=1e-9)
    assert zero.lag(OMEGA) == pytest.approx(math.degrees(math.atan(OMEGA / zero_of(-GMF))), abs=1e-9)


def test_doublet_is_cancelled():
    # gmf of 10.2 uS puts the zero 2% below the output pole
    gmf = 10.2e-6
    assert abs(zero_of(gmf) * R2 * C2 + 1) == pytest.approx(0.0196, abs=1e-4)
    found = poles.table(feed_forward(gmf=gmf), OMEGA / (2 * math.pi))

    assert [(row.kind, row.roots[0].net) for row in found.listed] == [("pole", "n1")]
    doublet, = found.cancelled
    expected = math.degrees(math.atan(OMEGA * R2 * C2) - math.atan(OMEGA / -zero_of(gmf)))
    assert doublet.lag(OMEGA) == pytest.approx(expected, abs=1e-9)


def root(kind, megahertz, net):
    return poles.Root(kind, complex(megahertz) * 2e6 * math.pi, [(net, 1.0)])


def test_doublet_keeps_to_its_net():
    # the bias pole is 0.3% from the n2 zero but cancels its own zero, 4.8% away
    bias_pole, n2_zero, bias_zero = root("pole", -72.05, "bias"), root("zero", -71.84, "n2"), \
        root("zero", -75.49, "bias")
    doublet, = poles.cancel([bias_pole], [n2_zero, bias_zero])
    assert doublet.roots == [bias_pole, bias_zero]


def test_two_real_poles_cancel_a_zero_pair():
    # (s + 17.35)(s + 18.44) against (s + 17.65)^2 + 0.60^2, in MHz: 1.4% and 2.5% apart
    first, second = root("pole", -17.35, "feed"), root("pole", -18.44, "cascode")
    upper, lower = root("zero", -17.65 + 0.60j, "cascode"), root("zero", -17.65 - 0.60j, "cascode")
    doublet, = poles.cancel([first, second], [upper, lower])
    assert sorted(map(id, doublet.roots)) == sorted(map(id, (first, second, upper, lower)))
    assert poles.cancel([first, second], [upper, lower], tolerance=0.02) == []


def test_far_pole_is_dropped():
    # C2 of 1 fF puts the output pole at 1e11 rad/s, where it takes 0.006 deg
    found = poles.table(feed_forward(c2=1e-15), OMEGA / (2 * math.pi))

    assert [(row.kind, row.roots[0].net) for row in found.dropped] == [("pole", "out")]
    assert found.lag(found.dropped) == pytest.approx(math.degrees(math.atan(OMEGA * R2 * 1e-15)), abs=1e-12)
    assert ("pole", "n1") in [(row.kind, row.roots[0].net) for row in found.listed]


# ------------------------------------------------------------------------------
# Self-check against the nodal loop
# ------------------------------------------------------------------------------

def loop_phase(circuit, omega):
    _, gain = nodal.tian_probe(circuit, np.array([omega / (2 * math.pi)]))
    return math.degrees(np.angle(gain[0]))


def test_roots_account_for_the_loop_phase():
    circuit = feed_forward()
    found = poles.table(circuit, OMEGA / (2 * math.pi))
    error = poles.check(found.roots(), OMEGA, found.gain, loop_phase(circuit, OMEGA))
    assert error == pytest.approx(0.0, abs=1e-9)


def test_self_check_fails_without_a_pole():
    circuit = feed_forward()
    found = poles.table(circuit, OMEGA / (2 * math.pi))
    short = [root for root in found.roots() if not (root.kind == "pole" and root.net == "out")]
    assert len(short) == len(found.roots()) - 1
    with pytest.raises(ModelError, match="missing"):
        poles.check(short, OMEGA, found.gain, loop_phase(circuit, OMEGA))


# ------------------------------------------------------------------------------
# Conjugate pair
# ------------------------------------------------------------------------------

# a and out form a gyrator: (G + sC)^2 + GMG^2 = 0 gives s = (-G +- j GMG) / C
G, C, GMG = 1e-5, 1e-12, 1e-4


def gyrator():
    circuit = nodal.Nodal({"fb", "a", "out", "vss"})
    circuit.transconductance("a", "vss", "fb", "vss", 1e-4)
    circuit.transconductance("vss", "out", "a", "vss", GMG)
    circuit.transconductance("a", "vss", "out", "vss", GMG)
    for net in ("a", "out"):
        circuit.conductance(net, "vss", G)
        circuit.capacitance(net, "vss", C)
    return circuit


def test_conjugate_pair_is_one_row():
    omega = 5e7
    found = poles.table(gyrator(), omega / (2 * math.pi))
    pair, = found.listed
    natural = math.hypot(G, GMG) / C

    assert sorted(root.value.imag for root in pair.roots) == pytest.approx([-GMG / C, GMG / C], rel=1e-9)
    assert pair.frequency == pytest.approx(natural / (2 * math.pi), rel=1e-9)
    assert pair.quality == pytest.approx(natural * C / (2 * G), rel=1e-9)
    expected = math.degrees(math.atan2(2 * G * omega * C, G ** 2 + GMG ** 2 - (omega * C) ** 2))
    assert pair.lag(omega) == pytest.approx(expected, abs=1e-9)
    # the two nodes are alike, so each holds half of the pair
    assert sorted(share for _, share in pair.roots[0].shares) == pytest.approx([0.5, 0.5], abs=1e-9)


# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------

def test_hierarchical_names():
    text = (CASES / "poles_named.spice").read_text()
    blocks = {"amp": netlist.flatten(text, "amp"), "bias": netlist.flatten(text, "bias")}
    names = poles.hierarchical(blocks, {"amp": "xamp", "bias": "xbias"})
    assert names == {"n1": "xamp.n1", "mid": "xamp.x1.mid", "feed": "xbias.x3.feed"}


def test_inner_net_in_two_blocks_fails():
    text = (CASES / "poles_named.spice").read_text()
    blocks = {"amp": netlist.flatten(text, "amp"), "bias": netlist.flatten(text, "bias_clash")}
    with pytest.raises(ModelError, match="mid"):
        poles.hierarchical(blocks, {"amp": "xamp", "bias": "xbias"})


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\w+ = [-+]?\d+(\.\d+)?(e[-+]\d+)?$")


def test_report_lines():
    stage = parameters.Stages(
        gm1=100e-6, gm2=200e-6, gmt=100e-6, gm3=1e-3, gmf=700e-6, gm_mirror=50e-6,
        r1=10e6, r2=70e3, rt=7.5e3, r3=15e3, c1=900e-15, c2=120e-15, ct=70e-15, c_out=700e-15,
        c_mirror=200e-15, cm1=10e-12, cm2=1e-12, rs=80.0, c_pad=50e-15)
    blocks = {"core": netlist.Netlist(names={"n1": "n1"})}
    lines = poles.report(blocks, feed_forward(), stage, 150e-12, {"core": "xcore"}, "tt (1.8 V, 27 C)")

    assert all(line.startswith("note: ") or FIGURE.match(line) for line in lines)
    figures = dict(line.split(" = ") for line in lines if not line.startswith("note: "))
    assert float(figures["pz_pole_n1_hz"]) == pytest.approx(1 / (2 * math.pi * R1 * C1), rel=1e-3)
    assert float(figures["pz_zero_n1_deg"]) < 0
    assert abs(float(figures["pz_phase_error_deg"])) < 1e-3
    assert float(figures["tcfc_pole_mhz"]) == pytest.approx(200e6 / 3 / (2 * math.pi * 1e6), rel=1e-3)
    assert any("xcore.n1" in line for line in lines if line.startswith("note: pole"))
