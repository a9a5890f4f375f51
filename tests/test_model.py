# ==============================================================================
# test_model.py   Known answers for the TCFC model
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

from benches.loopgain import MeasurementError, margins
from model import ModelError, bench, netlist, nodal, parameters, simulate, tcfc
from model.netlist import Mos

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


# ------------------------------------------------------------------------------
# Nodal solve: two-pole loop through Tian's probe
# ------------------------------------------------------------------------------

# stage 1 drives n1 (R1, C1), stage 2 drives out (R2, C2), out closes to fb (Cfb)
GM1, R1, C1 = 100e-6, 10e6, 10e-12
GM2, R2, C2 = 1e-3, 10e3, 0.5e-12
CFB = 0.1e-12


def two_stage_loop(inverting_first=False):
    circuit = nodal.Nodal({"fb", "n1", "out", "vss"})
    if inverting_first:
        circuit.transconductance("n1", "vss", "fb", "vss", GM1)
    else:
        circuit.transconductance("vss", "n1", "fb", "vss", GM1)
    circuit.conductance("n1", "vss", 1 / R1)
    circuit.capacitance("n1", "vss", C1)
    circuit.transconductance("out", "vss", "n1", "vss", GM2)
    circuit.conductance("out", "vss", 1 / R2)
    circuit.capacitance("out", "vss", C2)
    circuit.capacitance("fb", "vss", CFB)
    return circuit


def test_two_pole_loop_matches_closed_form():
    dc_gain = GM1 * R1 * GM2 * R2
    first, second = 1 / (R1 * C1), 1 / (R2 * (C2 + CFB))
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc_gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected_pm = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))

    frequency, gain = nodal.tian_probe(two_stage_loop())
    s = 2j * np.pi * frequency
    expected = dc_gain / ((1 + s / first) * (1 + s / second))
    figures = margins(frequency, gain)

    assert np.max(np.abs(gain / expected - 1)) < 1e-9
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(dc_gain), abs=0.01)
    assert figures["fc_hz"] == pytest.approx(unity / (2 * math.pi), rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(expected_pm, abs=0.05)


def test_positive_feedback_loop_fails():
    with pytest.raises(MeasurementError):
        margins(*nodal.tian_probe(two_stage_loop(inverting_first=True)))


# ------------------------------------------------------------------------------
# Nodal solve: MOS stamps
# ------------------------------------------------------------------------------

# nets sort to b, d, g, s
B, D, G, S = range(4)
GM, GMBS, GDS = 1e-3, 2e-4, 3e-5
CAPBD, CAPBS = 7e-15, 11e-15
CHARGE = np.arange(1, 17).reshape(4, 4) * 1e-15     # rows and columns g, d, s, b


def operating_point(vds):
    point = {quantity: 0.0 for quantity in simulate.QUANTITIES}
    point.update(vds=vds, gm=GM, gmbs=GMBS, gds=GDS, capbd=CAPBD, capbs=CAPBS)
    for row, first in enumerate("gdsb"):
        for column, second in enumerate("gdsb"):
            point[f"c{first}{second}"] = CHARGE[row, column]
    return point


def junctions():
    matrix = np.zeros((4, 4))
    for net, value in ((D, CAPBD), (S, CAPBS)):
        matrix[[B, net], [B, net]] += value
        matrix[B, net] -= value
        matrix[net, B] -= value
    return matrix


@pytest.mark.parametrize("model", [NFET, PFET])
def test_mos_forward(model):
    circuit = nodal.Nodal({"d", "g", "s", "b"})
    circuit.mos(Mos("xm1", model, "d", "g", "s", "b", 1e-6, 1e-6), operating_point(0.4))

    conductances = np.zeros((4, 4))
    conductances[D] = [GMBS, GDS, GM, -(GM + GMBS + GDS)]
    conductances[S] = -conductances[D]
    capacitances = junctions()
    terminals = [G, D, S, B]
    capacitances[np.ix_(terminals, terminals)] += CHARGE

    assert circuit.nodes == ["b", "d", "g", "s"]
    assert np.allclose(circuit.conductances, conductances, rtol=0, atol=1e-12)
    assert np.allclose(circuit.capacitances, capacitances, rtol=0, atol=1e-21)


@pytest.mark.parametrize("model", [NFET, PFET])
def test_mos_with_drain_and_source_swapped(model):
    circuit = nodal.Nodal({"d", "g", "s", "b"})
    circuit.mos(Mos("xm1", model, "d", "g", "s", "b", 1e-6, 1e-6), operating_point(-0.4))

    # intrinsic part runs from s to d, junctions stay where the netlist puts them
    conductances = np.zeros((4, 4))
    conductances[S] = [GMBS, -(GM + GMBS + GDS), GM, GDS]
    conductances[D] = -conductances[S]
    capacitances = junctions()
    terminals = [G, S, D, B]
    capacitances[np.ix_(terminals, terminals)] += CHARGE

    assert np.allclose(circuit.conductances, conductances, rtol=0, atol=1e-12)
    assert np.allclose(circuit.capacitances, capacitances, rtol=0, atol=1e-21)


# ------------------------------------------------------------------------------
# Nodal solve: driving-point impedance
# ------------------------------------------------------------------------------

def divider():
    circuit = nodal.Nodal({"vdd", "a", "b", "vss"})
    circuit.conductance("vdd", "a", 1 / 30e3)
    circuit.conductance("a", "vss", 1 / 60e3)
    circuit.conductance("a", "b", 1 / 5e3)
    circuit.conductance("b", "vss", 1 / 15e3)
    return circuit


def test_impedance_of_a_divider():
    circuit = divider()
    down = 5e3 + 15e3
    assert circuit.impedance("a") == pytest.approx(1 / (1 / 30e3 + 1 / 60e3 + 1 / down), rel=1e-12)
    assert circuit.impedance("a", grounded=("b",)) == pytest.approx(4e3, rel=1e-12)
    assert circuit.impedance("b", grounded=("a",)) == pytest.approx(3.75e3, rel=1e-12)


def test_impedance_with_a_capacitor():
    circuit = divider()
    circuit.capacitance("b", "vss", 1e-12)
    frequency = 1 / (2 * np.pi * 3.75e3 * 1e-12)
    assert circuit.impedance("b", frequency, grounded=("a",)) == pytest.approx(3.75e3 / (1 + 1j), rel=1e-12)


def test_impedance_of_a_floating_net_fails():
    floating = nodal.Nodal({"a", "c", "vss"})
    floating.conductance("a", "vss", 1e-3)
    floating.capacitance("c", "a", 1e-12)
    with pytest.raises(ModelError):
        floating.impedance("c")


# ------------------------------------------------------------------------------
# Paper's equations
# ------------------------------------------------------------------------------

# gm1 = 100 uS, Cm1 = 10 pF, gm2 = 200 uS, gmt = 100 uS, Cm2 = 1 pF, so kt = 2
PAPER = dict(gm1=100e-6, cm1=10e-12, gm2=200e-6, gmt=100e-6, cm2=1e-12)


def test_frequency_factors():
    assert tcfc.kt(200e-6, 100e-6) == pytest.approx(2.0)
    assert tcfc.omega0(100e-6, 10e-12) == pytest.approx(1e7)
    assert tcfc.omega1(200e-6, 100e-6, 1e-12) == pytest.approx(200e6 / 3)
    assert tcfc.omega2(200e-6, 100e-6, 1e-12, 100e-15, 1e-3, 150e-12) == pytest.approx(2e8)
    assert tcfc.omega3(200e-6, 100e-6, 1e-12) == pytest.approx(1e8)
    assert tcfc.omega4(200e-6, 100e-6, 1e-12) == pytest.approx(1e8)
    assert tcfc.omega5(200e-6, 100e-6, 1e-12, 100e-15, 1e-3, 100e-6, 10e-12) == pytest.approx(-2e9)


def test_pole_zero_and_phase_margin():
    assert tcfc.nondominant_pole(200e-6, 100e-6, 1e-12) == pytest.approx(200e6 / 3)
    assert tcfc.lhp_zero(200e-6, 100e-6, 1e-12) == pytest.approx(1e8)
    # 90 - atan(0.15) + atan(0.1)
    assert tcfc.phase_margin(**PAPER) == pytest.approx(87.17976, abs=1e-4)


def test_routh_condition_on_both_sides():
    # (Cm2/C2)(gm3/CL) = 10 x 1 mS/150 pF = 6.7e7 rad/s against 2 pi GBW = 1e7 rad/s
    assert tcfc.stable(100e-6, 10e-12, 1e-12, 100e-15, 1e-3, 150e-12)
    # ten times the load brings the limit to 6.7e6 rad/s
    assert not tcfc.stable(100e-6, 10e-12, 1e-12, 100e-15, 1e-3, 1.5e-9)


@pytest.mark.parametrize("gmt", [20e-6, 100e-6, 400e-6, 5e-3])
def test_zero_above_pole_by_the_paper_ratio(gmt):
    kt = 200e-6 / gmt
    zero, pole = tcfc.lhp_zero(200e-6, gmt, 1e-12), tcfc.nondominant_pole(200e-6, gmt, 1e-12)
    assert zero / pole == pytest.approx((1 + kt) / kt, rel=1e-12)
    assert tcfc.omega3(200e-6, gmt, 1e-12) > tcfc.omega1(200e-6, gmt, 1e-12)


def test_paper_estimate_of_stages():
    stage = parameters.Stages(
        gm1=100e-6, gm2=200e-6, gmt=100e-6, gm3=1e-3, gmf=700e-6, gm_mirror=50e-6,
        r1=10e6, r2=70e3, rt=7.5e3, r3=15e3, c1=900e-15, c2=120e-15, ct=70e-15, c_out=700e-15,
        c_mirror=200e-15, cm1=10e-12, cm2=1e-12, rs=80.0, c_pad=50e-15)
    assert stage.kt == pytest.approx(2.0)
    assert parameters.paper_estimate(stage) == tcfc.phase_margin(**PAPER)
    assert parameters.paper_estimate(stage) == pytest.approx(87.17976, abs=1e-4)


# ------------------------------------------------------------------------------
# Netlist flattening
# ------------------------------------------------------------------------------

HIERARCHICAL = """\
* two levels below amp
.subckt amp inp inn out vdd vss gain=1
x1 inp inn out tail vdd vss stage
xmt tail tail vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends amp

.subckt stage a b o tail vdd vss
xm1 d1 a tail vss sky130_fd_pr__nfet_01v8
+ w=1.5u l=0.5u $ input pair
xm2 o b tail vss sky130_fd_pr__nfet_01v8 w=1.5u l=0.5u
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xm4 o d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
x2 o vss load
.ends stage

.subckt load p n
xc1 p mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1 mid n sky130_fd_pr__res_generic_po w=0.35 l=10
cw1 p n 3.5f
.ends load
"""

EXTRACTED = """\
* amp, extracted by Magic
.subckt amp in fb out vdd vss ib
X0 x1_stail fb x1_f1 vdd sky130_fd_pr__pfet_01v8_lvt ad=2.7 pd=15.36 as=2.7 ps=15.36 w=15 l=1
X1 n1 out sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X2 x1_f1 ib vss vss sky130_fd_pr__nfet_01v8 ad=2.592 pd=15.12 as=1.296 ps=7.56 w=7.2 l=10
X3 out n1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X4 x2_d21 x2_d21 x2_d21 vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0 ps=0 w=5 l=1
Cw0 fb x1_f1 1.94916e-14
Cw1 n1 x2_d21 2.5f
.ends
"""


def test_hierarchical_netlist():
    block = netlist.flatten(HIERARCHICAL, "amp")
    devices = {device.path: device for device in block.devices}
    parts = {part.path: part for part in block.parts}

    assert block.ports == ["inp", "inn", "out", "vdd", "vss"]
    assert sorted(devices) == ["x1.xm1", "x1.xm2", "x1.xm3", "x1.xm4", "xmt"]
    first = devices["x1.xm1"]
    assert (first.drain, first.gate, first.source, first.bulk) == ("d1", "inp", "tail", "vss")
    assert (first.w, first.l) == pytest.approx((1.5e-6, 0.5e-6))
    assert (devices["x1.xm2"].drain, devices["x1.xm2"].gate) == ("out", "inn")
    assert first.vector("xdut.xopen.xamp", "gm") == "@m.xdut.xopen.xamp.x1.xm1.msky130_fd_pr__nfet_01v8[gm]"

    assert sorted(parts) == ["x1.x2.xc1", "x1.x2.xr1"]
    assert (parts["x1.x2.xc1"].first, parts["x1.x2.xc1"].second) == ("out", "mid")
    assert (parts["x1.x2.xr1"].first, parts["x1.x2.xr1"].second) == ("mid", "vss")
    assert parts["x1.x2.xc1"].vectors("xdut") == {"capacitance": "@c.xdut.x1.x2.xc1.c1[capacitance]"}
    assert parts["x1.x2.xr1"].vectors("xdut")["tc2"] == \
        "@r.xdut.x1.x2.xr1.rsky130_fd_pr__res_generic_po[tc2]"

    assert block.wiring == [("out", "vss", pytest.approx(3.5e-15))]
    assert block.nets() == {"inp", "inn", "out", "vdd", "vss", "tail", "d1", "mid"}


def test_extracted_netlist():
    block = netlist.flatten(EXTRACTED, "amp")
    devices = {device.path: device for device in block.devices}

    assert sorted(devices) == ["x0", "x2", "x3", "x4"]
    assert (devices["x0"].drain, devices["x0"].gate, devices["x0"].source) == ("stail", "fb", "f1")
    assert devices["x0"].model == "sky130_fd_pr__pfet_01v8_lvt"
    assert devices["x4"].dummy and not devices["x0"].dummy
    assert devices["x2"].vector("xdut.xopen.xcore", "vds") == \
        "@m.xdut.xopen.xcore.x2.msky130_fd_pr__nfet_01v8[vds]"
    assert [(part.path, part.first, part.second) for part in block.parts] == [("x1", "n1", "out")]
    assert block.wiring == [("fb", "f1", pytest.approx(1.94916e-14)), ("n1", "d21", pytest.approx(2.5e-15))]


@pytest.mark.parametrize("name, local", [("x1_f1", "f1"), ("x1.x2.mid", "mid"), ("x2_d21", "d21"),
                                         ("n1", "n1"), ("out", "out")])
def test_local_net(name, local):
    assert netlist.local_net(name) == local


def test_unknown_kit_model_fails():
    text = EXTRACTED.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
    with pytest.raises(ModelError):
        netlist.flatten(text, "amp")


def test_missing_subcircuit_fails():
    text = HIERARCHICAL.replace("x2 o vss load", "x2 o vss absent_load")
    with pytest.raises(ModelError):
        netlist.flatten(text, "amp")


def test_netlist_without_top_cell_fails():
    with pytest.raises(ModelError):
        netlist.flatten(HIERARCHICAL, "core")


def test_element_the_model_does_not_read_fails():
    text = EXTRACTED.replace("Cw1 n1 x2_d21 2.5f", "R1 n1 x2_d21 1k")
    with pytest.raises(ModelError):
        netlist.flatten(text, "amp")


@pytest.mark.parametrize("text, value", [("1.5u", 1.5e-6), ("2meg", 2e6), ("2MEG", 2e6), ("3p", 3e-12),
                                         ("3pF", 3e-12), ("10", 10.0), ("-4.7k", -4.7e3),
                                         ("1e-3", 1e-3), ("2.5e3n", 2.5e-6)])
def test_number(text, value):
    assert netlist.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2.3p", "p3", "", "1,5u"])
def test_garbled_number_fails(text):
    with pytest.raises(ModelError):
        netlist.number(text)


# ------------------------------------------------------------------------------
# Command bench without ngspice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(("0.15", "20p"), ("0.75", "150p")), (("0.75", "150p"), ("0.15", "20p"))])
def test_worst_error_wins_in_either_order(order):
    values = {order[0]: (0.4, 65.0, 64.6), order[1]: (1.7, 70.0, 71.7)}
    assert bench.worst(values) == (order[1], (1.7, 70.0, 71.7))
    values = {order[0]: (1.7, 70.0, 71.7), order[1]: (0.4, 65.0, 64.6)}
    assert bench.worst(values) == (order[0], (1.7, 70.0, 71.7))


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        bench.worst({})


@pytest.mark.parametrize("first", [float("nan"), 0.4])
def test_worst_with_a_nan_error_fails(first):
    second = 0.4 if math.isnan(first) else float("nan")
    with pytest.raises(ModelError):
        bench.worst({("0.15", "20p"): (first, 65.0, 64.6), ("0.45", "150p"): (second, 70.0, 71.7)})


def signoff_files(tmp_path, monkeypatch):
    header, netlist_path = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist_path.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return header, netlist_path


def test_environment(tmp_path, monkeypatch):
    header, netlist_path = signoff_files(tmp_path, monkeypatch)
    assert simulate.environment() == (header, netlist_path, tmp_path)


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_environment_without_a_variable_fails(tmp_path, monkeypatch, name):
    signoff_files(tmp_path, monkeypatch)
    monkeypatch.delenv(name)
    with pytest.raises(ModelError, match=name):
        simulate.environment()
    monkeypatch.setenv(name, "")
    with pytest.raises(ModelError, match=name):
        simulate.environment()


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_environment_naming_no_file_fails(tmp_path, monkeypatch, name):
    signoff_files(tmp_path, monkeypatch)
    monkeypatch.setenv(name, str(tmp_path / "absent.spice"))
    with pytest.raises(ModelError, match=name):
        simulate.environment()
    monkeypatch.setenv(name, str(tmp_path))
    with pytest.raises(ModelError, match=name):
        simulate.environment()


def test_part_value():
    assert simulate.part_value({"capacitance": 1.265e-12}) == 1.265e-12
    # 58 K above nominal: 1 + 1e-3 x 58 + 1e-6 x 58^2 = 1.061364
    resistor = {"resistance": 80.0, "tc": 1e-3, "tc2": 1e-6, "temp": 85.0}
    assert simulate.part_value(resistor) == pytest.approx(84.90912, rel=1e-9)
    assert simulate.part_value(dict(resistor, temp=27.0)) == pytest.approx(80.0, rel=1e-12)


def test_bench_without_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error: SIGNOFF_HEADER is not set")


def test_two_nets_read_alike_fail():
    text = """
.subckt stage a b
XM1 a b mid vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends stage
.subckt top a b c
X1 a b stage
X2 b c stage
.ends top
"""
    with pytest.raises(ModelError):
        netlist.flatten(text, "top")
