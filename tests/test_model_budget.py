# ==============================================================================
# test_model_budget.py   Known answers for the model's noise, offset and budget
# ==============================================================================

import math

import control
import numpy as np
import pytest
from scipy.integrate import quad


from model import ModelError, budget, noise, nodal, offset, simulate
from model.netlist import MOS_MODELS, RESISTOR_MODEL, Mos, Netlist, Part

NFET, PFET, LVT = MOS_MODELS[:3]
GRID = 10 * 10 ** (np.arange(121) / 20)      # dec 20 from 10 Hz to 10 MHz
SWEEP_FC = 1e6
PIN_GAIN = 0.5


# ------------------------------------------------------------------------------
# Synthetic follower
# ------------------------------------------------------------------------------

def mos(path, model, drain, gate, source, w=1.0, l=1.0):
    return Mos(path, model, drain, gate, source, "vss" if model == NFET else "vdd", w, l)


def follower():
    """One finger a side everywhere but the input pair, which has four."""
    core = [mos(f"xa{k}", LVT, "f2", "in", "stail", w=2, l=2) for k in range(4)]
    core += [mos(f"xb{k}", LVT, "stail", "fb", "f1", w=2, l=2) for k in range(4)]
    core += [
        mos("xsa", NFET, "f1", "ib_sink", "vss"), mos("xsb", NFET, "vss", "ib_sink", "f2"),
        mos("xma", LVT, "pm1", "nd1", "vdd", w=4), mos("xmb", LVT, "pm2", "nd1", "vdd", w=4),
        mos("xca", NFET, "nd1", "ib_ncas", "f1"), mos("xcb", NFET, "n1", "ib_ncas", "f2"),
        mos("xpa", LVT, "nd1", "ib_pcas", "pm1", w=4), mos("xpb", LVT, "n1", "ib_pcas", "pm2", w=4),
        mos("x21", LVT, "d21", "n1", "s2", w=4), mos("x22", LVT, "n2", "ib_ref2", "s2", w=4),
        mos("x24", NFET, "d21", "d21", "vss"), mos("x25", NFET, "n2", "d21", "vss"),
        mos("xt", LVT, "stail", "ib_tail1", "vdd"), mos("xtd", LVT, "ib_tail1", "ib_tail1", "vdd"),
        mos("x3", NFET, "out", "n2", "vss"), mos("xf", PFET, "out", "n1", "vdd"),
        mos("xdummy", LVT, "stail", "stail", "stail"),
    ]
    bias = [mos("xmr", NFET, "ibias", "ibias", "vss")]
    pad = [mos("xmcn", NFET, "pad", "vss", "vss")]
    return {"core": Netlist(devices=core),
            "bias_tree": Netlist(devices=bias),
            "pad_network": Netlist(devices=pad, parts=[Part("xrs", RESISTOR_MODEL, "out", "pad")])}


SIDE_VALUES = {  # path: gm, gds
    "xsa": (30e-6, 1e-6), "xsb": (40e-6, 1e-6), "xma": (20e-6, 0.5e-6), "xmb": (20e-6, 0.5e-6),
    "xca": (80e-6, 1e-7), "xcb": (80e-6, 1e-7), "xpa": (60e-6, 1e-7), "xpb": (60e-6, 1e-7),
    "x21": (200e-6, 2e-6), "x22": (200e-6, 2e-6), "x24": (100e-6, 1e-6), "x25": (100e-6, 1e-6),
}


def operating_point(blocks):
    devices = {}
    for name, block in blocks.items():
        for device in block.devices:
            gm, gds = SIDE_VALUES.get(device.path, (25e-6, 0.25e-6))
            devices[name, device.path] = {"gm": gm, "gds": gds, "id": -5e-6}
    return simulate.OperatingPoint(0.45, devices, {})


KIT = {f"sw_mm_vth0_{NFET}": 2e-3, f"sw_mm_vth0_{LVT}": 4e-3, f"sw_mm_vth0_{PFET}": 3e-3,
       "mismatch_factor": 1.0}


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def test_offset_sum_of_two_terms():
    assert offset.OffsetTerms({}, {"a": 3e-3, "b": 4e-3}).total == pytest.approx(5e-3)


def test_offset_terms_known_answers():
    # every finger's own sigma is 2 mV; r1 = 100 kOhm makes gm1 r1 = 10
    blocks = follower()
    found = offset.terms(blocks, operating_point(blocks), KIT, 1e5)
    root2 = math.sqrt(2)
    expected = {
        "input_pair":    (root2 * 1e-3, root2 * 1e-3),       # four fingers a side halve the 2 mV
        "folding_sinks": (root2 * 2e-3, 2e-3 * math.hypot(0.3, 0.4)),
        "pmos_mirror":   (root2 * 2e-3, root2 * 2e-3 * 0.2),
        "nmos_cascodes": (root2 * 2e-3, root2 * 2e-3 * 2e-6 / 100e-6),
        "pmos_cascodes": (root2 * 2e-3, root2 * 2e-3 * 0.5e-6 / 100e-6),
        "second_pair":   (root2 * 2e-3, root2 * 2e-3 / 10),
        "second_mirror": (root2 * 2e-3, root2 * 2e-3 * 0.5 / 10),
    }
    for group, (threshold, referred) in expected.items():
        assert found.threshold[group] == pytest.approx(threshold, rel=1e-9), group
        assert found.referred[group] == pytest.approx(referred, rel=1e-9), group
    total = math.sqrt(sum(referred ** 2 for _, referred in expected.values()))
    assert found.total == pytest.approx(total, rel=1e-9)


def test_offset_scales_with_mismatch_factor():
    blocks = follower()
    point = operating_point(blocks)
    single = offset.terms(blocks, point, KIT, 1e5).total
    double = offset.terms(blocks, point, {**KIT, "mismatch_factor": 2.0}, 1e5).total
    assert double == pytest.approx(2 * single)


def test_offset_missing_mismatch_parameter_fails():
    blocks = follower()
    kit = {name: value for name, value in KIT.items() if not name.endswith(LVT)}
    with pytest.raises(ModelError, match=LVT):
        offset.terms(blocks, operating_point(blocks), kit, 1e5)


def test_offset_missing_pair_fails():
    blocks = follower()
    blocks["core"].devices = [device for device in blocks["core"].devices if device.gate != "ib_sink"]
    with pytest.raises(ModelError, match="ib_sink"):
        offset.terms(blocks, operating_point(blocks), KIT, 1e5)


def write_kit(folder, extra=""):
    (folder / "globals.spice").write_text(
        "* globals\n.param\n+ sw_mm_vth0_a = 3.0e-03 ;  first model\n* note between lines\n"
        "+ sw_mm_vth0_b = 4m\n.subckt dev d g s\n.param sw_mm_vth0_a = 9\n.ends dev\n")
    (folder / "sections.spice").write_text(
        ".lib typical\n.param sw_mm_vth0_c = 5e-3\n.endl typical\n"
        ".lib other\n.param sw_mm_vth0_c = 7e-3\n.endl other\n")
    header = folder / "header.spice"
    header.write_text(f"* header\n.param mismatch_factor=1.5\n.include {folder / 'globals.spice'}\n"
                      f".lib \"sections.spice\" typical\n{extra}")
    return header


def test_kit_parameters_read_through_includes(tmp_path):
    values = offset.kit_parameters(write_kit(tmp_path), ["sw_mm_vth0_a", "sw_mm_vth0_b", "sw_mm_vth0_c",
                                                         "mismatch_factor"])
    assert values == {"sw_mm_vth0_a": pytest.approx(3e-3), "sw_mm_vth0_b": pytest.approx(4e-3),
                      "sw_mm_vth0_c": pytest.approx(5e-3), "mismatch_factor": pytest.approx(1.5)}


@pytest.mark.parametrize("extra, names, reason", [
    ("", ["sw_mm_vth0_d"], "no parameter"),
    (".param sw_mm_vth0_a = 3.5e-3\n", ["sw_mm_vth0_a"], "0.0035"),
    (".param sw_mm_vth0_e = {sw_mm_vth0_a*2}\n", ["sw_mm_vth0_e"], "not a number"),
    (".include missing.spice\n", ["sw_mm_vth0_a"], "cannot read"),
])
def test_kit_parameters_missing_or_unreadable_fail(tmp_path, extra, names, reason):
    with pytest.raises(ModelError, match=reason):
        offset.kit_parameters(write_kit(tmp_path, extra), names)


# ------------------------------------------------------------------------------
# Noise groups
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("block, path, group", [
    ("core", "xa0", "input_pair"), ("core", "xb0", "input_pair"), ("core", "xsb", "folding_sinks"),
    ("core", "xca", "nmos_cascodes"), ("core", "xma", "pmos_mirror"), ("core", "xpb", "pmos_cascodes"),
    ("core", "xt", "first_tail"), ("core", "xtd", "bias_tree"), ("core", "x24", "second_stage"),
    ("core", "x22", "second_stage"), ("core", "x3", "output_stage"), ("core", "xf", "output_stage"),
    ("core", "xdummy", "rest"), ("bias_tree", "xmr", "bias_tree"), ("pad_network", "xmcn", "pad_network"),
])
def test_noise_roles(block, path, group):
    device = next(item for item in follower()[block].devices if item.path == path)
    assert noise.role(block, device) == group


def test_noise_sources_leave_out_parts():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise.m.x1.mfet", "onoise.m.x1.mfet.id",
             "onoise.m.x1.mfet.1overf", "onoise_rl", "onoise_rl_thermal", "onoise_r.x2.rres"]
    assert noise.sources(names) == {"m.x1.mfet": "onoise.m.x1.mfet", "rl": "onoise_rl",
                                    "r.x2.rres": "onoise_r.x2.rres"}


# ------------------------------------------------------------------------------
# Noise files
# ------------------------------------------------------------------------------

def write_raw(path, vectors, complex_values=False):
    points = len(next(iter(vectors.values())))
    lines = ["Title: test", "Date: today", "Plotname: test plot",
             f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(vectors)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(vectors)]
    lines.append("Values:")
    for point in range(points):
        for index, values in enumerate(vectors.values()):
            value = values[point]
            text = f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{value:.15e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


DENSITY = {  # device: V/rtHz at the pin
    "xa0": 3e-9, "xb1": 4e-9, "xsa": 12e-9, "xca": 2e-9, "xma": 5e-9, "xpa": 1e-9, "xt": 0.5e-9,
    "x21": 6e-9, "x3": 0.2e-9, "xmr": 0.7e-9, "xrs": 1.1e-9,
}


def noise_run(folder, drop=None, scale=1.0):
    """A noise run of the synthetic follower with a first-order gain; returns its files and log."""
    blocks = follower()
    spectra = {"frequency": GRID}
    devices = {}
    for name, block in blocks.items():
        top = simulate.BLOCKS[name]
        for item in block.devices + block.parts:
            separator = "." if isinstance(item, Mos) else "_"
            devices[f"onoise{separator}{noise.element(top, item)}"] = DENSITY.get(item.path, 0.01e-9)
    devices["onoise_rl"] = 0.03e-9
    gain = PIN_GAIN / (1 + 1j * GRID / SWEEP_FC)
    pin = math.sqrt(sum(value ** 2 for value in devices.values()))
    spectra["inoise_spectrum"] = scale * pin / np.abs(gain)
    spectra["onoise_spectrum"] = np.full(GRID.size, pin)
    for vector, value in devices.items():
        if vector != drop:
            spectra[vector] = np.full(GRID.size, value)
    spectra[f"onoise.{noise.element('xdut.xopen.xcore', blocks['core'].devices[0])}.id"] = np.full(GRID.size, 1.0)
    spectra["onoise_rl_thermal"] = np.full(GRID.size, 1.0)
    write_raw(folder / "spectra.raw", spectra)
    write_raw(folder / "gain.raw", {"frequency": GRID.astype(complex), "v(pad)": gain}, complex_values=True)
    log = (f"Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
           f"onoise_total = {pin * math.sqrt(GRID[-1] - GRID[0]):.9e}\n"
           f"Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n")
    return blocks, folder / "spectra.raw", folder / "gain.raw", log, devices


def test_noise_groups_referred_by_the_gain(tmp_path):
    blocks, spectra, gain, log, devices = noise_run(tmp_path)
    found = noise.terms(blocks, spectra, gain, log)
    assert found.temperature == 85.0
    for name, frequency in noise.SPOTS.items():
        magnitude = PIN_GAIN / math.hypot(1, frequency / SWEEP_FC)
        # the fingers without a density of their own carry 0.01 nV/rtHz
        assert found.groups[name]["folding_sinks"] == pytest.approx(math.hypot(12e-9, 0.01e-9) / magnitude,
                                                                    rel=1e-9)
        assert found.groups[name]["input_pair"] == pytest.approx(math.sqrt(25e-18 + 6e-22) / magnitude,
                                                                 rel=1e-9)
        assert found.groups[name]["pad_network"] == pytest.approx(math.hypot(1.1e-9, 0.01e-9) / magnitude,
                                                                  rel=1e-9)
        assert found.groups[name]["rest"] == pytest.approx(math.hypot(0.01e-9, 0.03e-9) / magnitude, rel=1e-9)
        pin = math.sqrt(sum(value ** 2 for value in devices.values()))
        assert found.summed[name] == pytest.approx(pin / magnitude, rel=1e-9)
    assert found.bandwidth == pytest.approx(SWEEP_FC, rel=0.01)


def test_noise_report_names_the_temperature(tmp_path):
    blocks, spectra, gain, log, _ = noise_run(tmp_path)
    lines = noise.report(noise.terms(blocks, spectra, gain, log))
    assert "85 C" in lines[0]
    assert sum(line.startswith("noise_") for line in lines) == 2 * (len(noise.GROUPS) + 2)


def test_noise_groups_against_inoise_fail_beyond_one_percent(tmp_path):
    blocks, spectra, gain, log, _ = noise_run(tmp_path, scale=1.02)
    with pytest.raises(ModelError, match="inoise"):
        noise.terms(blocks, spectra, gain, log)


def test_noise_missing_onoise_vector_fails(tmp_path):
    vector = f"onoise.{noise.element('xdut.xopen.xcore', follower()['core'].devices[5])}"
    blocks, spectra, gain, log, _ = noise_run(tmp_path, drop=vector)
    with pytest.raises(ModelError, match="no onoise vector"):
        noise.terms(blocks, spectra, gain, log)


def test_noise_garbled_line_fails(tmp_path):
    blocks, spectra, gain, log, _ = noise_run(tmp_path)
    lines = spectra.read_text().splitlines()
    position = lines.index("Values:") + 7
    lines[position] = "\t3.0e-0x9"
    spectra.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="reads"):
        noise.terms(blocks, spectra, gain, log)


def test_noise_truncated_file_fails(tmp_path):
    blocks, spectra, gain, log, _ = noise_run(tmp_path)
    spectra.write_text("\n".join(spectra.read_text().splitlines()[:-40]) + "\n")
    with pytest.raises(ModelError, match="holds"):
        noise.terms(blocks, spectra, gain, log)


def test_noise_missing_file_and_total_fail(tmp_path):
    blocks, spectra, gain, log, _ = noise_run(tmp_path)
    with pytest.raises(ModelError, match="cannot read"):
        noise.terms(blocks, tmp_path / "absent.raw", gain, log)
    with pytest.raises(ModelError, match="onoise_total"):
        noise.terms(blocks, spectra, gain, log.replace("onoise_total", "total"))


def test_noise_spot_on_the_grid_only():
    assert noise.spot(GRID, 1e3) == 40
    assert noise.spot(GRID, 100e3) == 80
    with pytest.raises(ModelError):
        noise.spot(GRID * 1.1, 1e3)


def test_band_rms_white_and_flicker():
    white = np.full(GRID.size, 10e-9)
    assert noise.band_rms(GRID, white, 10, 1e6) == pytest.approx(10e-9 * math.sqrt(1e6 - 10), rel=1e-9)
    flicker = np.sqrt(1e-14 / GRID)
    assert noise.band_rms(GRID, flicker, 10, 3.3e6) == pytest.approx(math.sqrt(1e-14 * math.log(3.3e5)),
                                                                     rel=1e-9)
    mixed = np.sqrt(1e-12 / GRID + 1e-16)
    # integrated over ln f, where the flicker part is flat
    exact = math.sqrt(quad(lambda x: 1e-12 + 1e-16 * math.exp(x), math.log(10), math.log(2e6))[0])
    assert noise.band_rms(GRID, mixed, 10, 2e6) == pytest.approx(exact, rel=1e-3)
    with pytest.raises(ModelError):
        noise.band_rms(GRID, white, 1, 1e6)


def test_bandwidth_of_a_first_order_gain():
    assert noise.bandwidth(GRID, 1 / (1 + 1j * GRID / 123e3)) == pytest.approx(123e3, rel=0.01)
    with pytest.raises(ModelError):
        noise.bandwidth(GRID, np.ones(GRID.size))


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def first_order(frequency):
    return control.tf([1], [1 / (2 * math.pi * frequency), 1])


def test_first_order_settling():
    assert budget.settling_time(first_order(1e6), 1e-3) == pytest.approx(
        math.log(1000) / (2 * math.pi * 1e6), rel=1e-3)
    assert budget.settling_time(first_order(1e6), 1e-2) == pytest.approx(
        math.log(100) / (2 * math.pi * 1e6), rel=1e-3)


def test_slew_then_linear_settling():
    tau = 1 / (2 * math.pi * 1e6)
    # 10 uA into 10 pF slews at 1 V/us; 10 uA over 100 uS leaves 0.1 V of linear range
    slew, linear, rate = budget.settling(10e-6, 100e-6, 10e-12, first_order(1e6), step=0.5, band=1e-3)
    assert rate == pytest.approx(1e6)
    assert slew == pytest.approx(0.4e-6)
    assert linear == pytest.approx(tau * math.log(0.1 / 0.5e-3), rel=1e-3)
    slew, linear, _ = budget.settling(10e-6, 100e-6, 10e-12, first_order(1e6), step=0.05, band=1e-3)
    assert slew == 0
    assert linear == pytest.approx(tau * math.log(1000), rel=1e-3)


def ota_follower(gm=100e-6, load=1e-12):
    """A one-stage OTA, fb on the inverting input, whose closed loop has its pole at gm/C."""
    circuit = nodal.Nodal({"in", "fb", "out", "pad", "src", "vss"})
    circuit.transconductance("vss", "out", "in", "fb", gm)
    circuit.capacitance("out", "vss", load)
    circuit.conductance("in", "src", 1 / nodal.SOURCE_RESISTANCE)
    for net in ("in", "fb", "pad"):
        circuit.capacitance(net, "vss", 1e-17)
    circuit.conductance("out", "pad", 1.0)
    return circuit


def test_closed_loop_of_a_one_stage_follower():
    system = budget.closed_loop(ota_follower())
    assert float(np.real(control.dcgain(system))) == pytest.approx(1.0, rel=1e-6)
    assert budget.settling_time(system, 1e-3) == pytest.approx(math.log(1000) * 1e-12 / 100e-6, rel=0.01)


def test_closed_loop_with_positive_feedback_fails():
    with pytest.raises(ModelError, match="right half-plane"):
        budget.settling_time(budget.closed_loop(ota_follower(gm=-100e-6)), 1e-3)


def test_rs_error_of_a_known_current():
    # 0.75 V across 100 kOhm + 100 Ohm, 7.49 uA through 100 Ohm, pin above the input
    assert budget.rs_error(0.15, 1.8, 100, 100e3) == pytest.approx(0.75 * 100 / 100.1e3)
    assert budget.rs_error(0.75, 1.8, 100, 100e3) == pytest.approx(0.15 * 100 / 100.1e3)
    assert budget.rs_error(1.2, 1.8, 100, 100e3) == pytest.approx(-0.3 * 100 / 100.1e3)


def test_tail_current_sums_the_tail_alone():
    blocks = follower()
    blocks["core"].devices.append(mos("xt2", LVT, "vdd", "ib_tail1", "stail"))
    assert budget.tail_current(blocks, operating_point(blocks)) == pytest.approx(10e-6)
    blocks["core"].devices = [device for device in blocks["core"].devices if device.path not in ("xt", "xt2")]
    with pytest.raises(ModelError, match="tail"):
        budget.tail_current(blocks, operating_point(blocks))


@pytest.mark.parametrize("values, key", [
    ({"0.15": 2e-6, "0.75": 1e-6}, "0.15"),
    ({"0.15": 1e-6, "0.75": 2e-6}, "0.75"),
    ({"0.15": (0.5e-6, 0.2e-6), "0.75": (0.6e-6, 0.1e-6)}, "0.75"),
    ({"0.15": (0.6e-6, 0.1e-6), "0.75": (0.5e-6, 0.2e-6)}, "0.15"),
])
def test_worst_picks_the_largest_either_way(values, key):
    assert budget.worst(values)[0] == key


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        budget.worst({})
