# ==============================================================================
# offset.py   Input offset sigma of the follower from threshold mismatch
# ==============================================================================
# Each instance of a kit MOS draws its own threshold shift with a sigma of
# sw_mm_vth0_<model> * mismatch_factor / sqrt(w l mult), w and l in um. A
# device drawn as fingers is as many instances, so a side's shift is the
# gm-weighted mean of its fingers' draws. The netlist reader keeps no mult,
# so every instance counts once. Each pair is referred to the input through
# the stage gains at the operating point of the offset bench.
#
# The offset_sigma row takes its sigma from 30 seeds on the transistors. A
# sample sigma of 30 carries about 13% of error (1/sqrt(2 x 29)), so the
# model's figure is printed alone and no row judges it.

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import ModelError
from .netlist import number

LEVEL = "0.45"

# group: side A (gate, ends), side B (gate, ends), referral
# A cascode side's first end is its source net.
PAIRS = {
    "input_pair":    (("in", ("stail", "f2")), ("fb", ("stail", "f1")), "first"),
    "folding_sinks": (("ib_sink", ("f1", "vss")), ("ib_sink", ("f2", "vss")), "first"),
    "pmos_mirror":   (("nd1", ("pm1", "vdd")), ("nd1", ("pm2", "vdd")), "first"),
    "nmos_cascodes": (("ib_ncas", ("f1", "nd1")), ("ib_ncas", ("f2", "n1")), "cascode"),
    "pmos_cascodes": (("ib_pcas", ("pm1", "nd1")), ("ib_pcas", ("pm2", "n1")), "cascode"),
    "second_pair":   (("n1", ("s2", "d21")), ("ib_ref2", ("s2", "n2")), "second"),
    "second_mirror": (("d21", ("d21", "vss")), ("d21", ("n2", "vss")), "second"),
}


# ------------------------------------------------------------------------------
# Kit parameters
# ------------------------------------------------------------------------------

def statements(text):
    """SPICE statements with comments dropped and + continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def active(path, section=None, seen=None):
    """Statements of a file and of what it includes, in order; section picks one .lib section."""
    seen = set() if seen is None else seen
    if (path, section) in seen:
        return
    seen.add((path, section))
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"cannot read the model file {path}: {error}") from None
    inside = None
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower()
            continue
        if keyword == ".endl":
            inside = None
            continue
        if inside != section:
            continue
        if keyword in (".include", ".inc") and len(words) >= 2:
            yield from active((path.parent / words[1].strip("\"'")).resolve(), None, seen)
        elif keyword == ".lib" and len(words) == 3:
            yield from active((path.parent / words[1].strip("\"'")).resolve(), words[2].lower(), seen)
        else:
            yield statement


def kit_parameters(header, names):
    """The global .param values of names, from the header and every file it includes."""
    wanted = {name.lower() for name in names}
    found = {name: set() for name in wanted}
    depth = 0
    for statement in active(Path(header).resolve()):
        keyword = statement.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".param" and depth == 0:
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", statement[6:]):
                if name.lower() in wanted:
                    found[name.lower()].add(value.strip("{}' ").lower())
    values = {}
    for name in sorted(wanted):
        if not found[name]:
            raise ModelError(f"the model files of {header} set no parameter {name}")
        numbers = set()
        for text in found[name]:
            try:
                numbers.add(number(text))
            except ModelError:
                raise ModelError(f"the model files set {name} to {text}, which is not a number") from None
        if len(numbers) > 1:
            both = " and ".join(f"{value:g}" for value in sorted(numbers))
            raise ModelError(f"the model files set {name} to {both}")
        values[name] = numbers.pop()
    return values


def mismatch_names(blocks):
    models = {device.model for block in blocks.values() for device in block.devices}
    return [f"sw_mm_vth0_{model}" for model in sorted(models)] + ["mismatch_factor"]


# ------------------------------------------------------------------------------
# Pairs
# ------------------------------------------------------------------------------

@dataclass
class Side:
    fingers: list      # (Mos, operating point)

    @property
    def gm(self):
        return sum(values["gm"] for _, values in self.fingers)

    def sigma(self, parameters):
        """sigma of the side's gm-weighted mean threshold shift, in V."""
        variance = 0.0
        for device, values in self.fingers:
            key = f"sw_mm_vth0_{device.model}"
            if key not in parameters:
                raise ModelError(f"no mismatch parameter {key}")
            finger = parameters[key] * parameters["mismatch_factor"] / math.sqrt(device.w * device.l)
            variance += (values["gm"] * finger) ** 2
        return math.sqrt(variance) / self.gm


def side(core, point, gate, ends):
    fingers = [(device, point.devices["core", device.path]) for device in core.devices
               if device.gate == gate and {device.drain, device.source} == set(ends) and not device.dummy]
    if not fingers:
        raise ModelError(f"no device on gate {gate} between {' and '.join(ends)}")
    found = Side(fingers)
    if not found.gm > 0:
        raise ModelError(f"the devices on gate {gate} between {' and '.join(ends)} have no gm")
    return found


def source_conductance(core, point, net, own):
    """gds of the core's devices with an end on net, less the cascode's own fingers."""
    paths = {device.path for device, _ in own.fingers}
    total = sum(abs(point.devices["core", device.path]["gds"]) for device in core.devices
                if net in (device.drain, device.source) and device.path not in paths and not device.dummy)
    if total <= 0:
        raise ModelError(f"nothing but the cascode loads {net}")
    return total


@dataclass
class OffsetTerms:
    threshold: dict     # group: sigma of the pair's threshold difference, V
    referred: dict      # group: sigma at the input, V

    @property
    def total(self):
        return math.sqrt(sum(value ** 2 for value in self.referred.values()))


def terms(blocks, point, parameters, r1):
    """Each pair's threshold sigma and its sigma at the input; r1 is the first stage's output resistance."""
    core = blocks["core"]
    sides = {group: (side(core, point, *first), side(core, point, *second))
             for group, (first, second, _) in PAIRS.items()}
    gm1 = sum(item.gm for item in sides["input_pair"]) / 2
    gm2 = sum(item.gm for item in sides["second_pair"]) / 2
    if not r1 > 0:
        raise ModelError(f"the first stage's output resistance is {r1}")

    threshold, referred = {}, {}
    for group, (first, second, referral) in PAIRS.items():
        pair = sides[group]
        gains = []
        for item, (_, ends) in zip(pair, (first, second)):
            if referral == "first":
                gains.append(item.gm / gm1)
            elif referral == "cascode":
                # a cascode's shift moves its source net, whose other devices turn it into current
                gains.append(source_conductance(core, point, ends[0], item) / gm1)
            else:
                gains.append(item.gm / gm2 / (gm1 * r1))
        sigmas = [item.sigma(parameters) for item in pair]
        threshold[group] = math.hypot(*sigmas)
        referred[group] = math.hypot(*(gain * sigma for gain, sigma in zip(gains, sigmas)))
    return OffsetTerms(threshold, referred)


def report(found):
    lines = [f"note: offset terms at in = {LEVEL} V, one sigma, threshold mismatch alone"]
    for group in PAIRS:
        lines += [f"offset_{group}_dvth_mv = {found.threshold[group] * 1e3:.4f}",
                  f"offset_{group}_mv = {found.referred[group] * 1e3:.4f}"]
    lines.append(f"offset_sigma_mv = {found.total * 1e3:.4f}")
    return lines
