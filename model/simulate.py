# ==============================================================================
# simulate.py   ngspice runs of the model: operating point and transistor loop
# ==============================================================================

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import ModelError
from .netlist import flatten

ROOT = Path(__file__).resolve().parent.parent
# blocks of the follower and their instance paths in the decks
BLOCKS = {"core": "xdut.xopen.xcore", "pad_network": "xdut.xopen.xpad", "bias_tree": "xdut.xopen.xbias"}
QUANTITIES = ("id", "vds", "gm", "gds", "gmbs", "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb",
              "csg", "csd", "css", "csb", "cbg", "cbd", "cbs", "cbb", "capbd", "capbs")
LEVELS = ("0.15", "0.45", "0.75")


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise ModelError("SIGNOFF_VDD is not set; the model runs as the command bench of signoff")
    try:
        return float(value)
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD is not a number: {value!r}") from None


def environment():
    """The header, netlist and run folder that signoff hands a command bench."""
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise ModelError(f"{name} is not set; the model runs as the command bench of signoff")
        paths[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise ModelError(f"{name} names {paths[name]}, which is not a file")
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def run(deck, folder, name):
    """Run one deck in its own folder and return its log; any ngspice error fails."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = re.search(r"(?im)^.*(error|no such vector|not available|singular matrix|timestep too small).*$", log)
    if result.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit status {result.returncode}"
        raise ModelError(f"ngspice failed on {path}: {reason}")
    return log


def preamble(header, netlist, title):
    return "\n".join([f"* {title}", f".include {header}", f".param vdd={supply()}",
                      f".include {netlist}", f".include {ROOT / 'spice' / 'scopebuffer.spice'}", ""])


def follower(source, source_resistor="1k"):
    """The benches' follower: in through 1 kOhm, pin into 150 pF and 100 kOhm to vdd/2."""
    return f"""
VDD    vdd  0    {{vdd}}
VMID   mid  0    {{vdd/2}}
IBIAS  0    ib   10u
VSRC   src  0    {source}
RIN    src  in   {source_resistor}
XDUT   vdd  0    in ib pad scopebuffer
CL     pad  0    150p
RL     pad  mid  100k
"""


# ------------------------------------------------------------------------------
# Operating point of the follower
# ------------------------------------------------------------------------------

@dataclass
class OperatingPoint:
    level: float
    devices: dict      # (block, device path): {quantity: value}
    parts: dict        # (block, part path): value


def blocks(netlist_path):
    """Each block of the follower, flattened from the netlist that signoff hands the bench."""
    text = netlist_path.read_text()
    return {name: flatten(text, name) for name in BLOCKS}


def operating_point(header, netlist_path, folder, level):
    """Every device of the follower at its operating point, in = level."""
    found = blocks(netlist_path)
    vectors = []
    for name, block in found.items():
        top = BLOCKS[name]
        vectors += [device.vector(top, quantity) for device in block.devices for quantity in QUANTITIES]
        vectors += [vector for part in block.parts for vector in part.vectors(top).values()]
    prints = "\n".join("print " + " ".join(vectors[start:start + 16]) for start in range(0, len(vectors), 16))
    deck = preamble(header, netlist_path, f"scopebuffer model: operating point at in = {level} V") \
        + follower(level) + f"""
.control
set num_threads=1
op
{prints}
.endc
.end
"""
    log = run(deck, folder, f"op_{level}")
    values = {}
    for match in re.finditer(r"(?m)^(@\S+)\s*=\s*(\S+)\s*$", log):
        values[match.group(1).lower()] = float(match.group(2))
    missing = [vector for vector in vectors if vector.lower() not in values]
    if missing:
        raise ModelError(f"the operating point at in = {level} V lacks {len(missing)} values, "
                         f"the first {missing[0]}")

    devices, parts = {}, {}
    for name, block in found.items():
        top = BLOCKS[name]
        for device in block.devices:
            devices[name, device.path] = {quantity: values[device.vector(top, quantity).lower()]
                                          for quantity in QUANTITIES}
        for part in block.parts:
            parts[name, part.path] = part_value({quantity: values[vector.lower()]
                                                 for quantity, vector in part.vectors(top).items()})
    return found, OperatingPoint(float(level), devices, parts)


def part_value(found, nominal_temperature=27.0):
    """A MIM's capacitance, or a resistor's resistance at its temperature as ngspice applies it."""
    if "capacitance" in found:
        return found["capacitance"]
    rise = found["temp"] - nominal_temperature
    return found["resistance"] * (1 + found["tc"] * rise + found["tc2"] * rise ** 2)


# ------------------------------------------------------------------------------
# Loop gain of the transistors
# ------------------------------------------------------------------------------

def transistor_loop(header, netlist_path, folder, cload):
    """The loop bench's deck at this corner and load; returns {level: dump path}."""
    bench = (ROOT / "benches" / "loop.sp").read_text().replace("$ROOT", str(ROOT))
    deck = preamble(header, netlist_path, f"scopebuffer model: transistor loop into {cload}") \
        + f".param cload={cload}\n" + bench
    run(deck, folder, "loop")
    dumps = {level: folder / f"loop_{level}.dat" for level in LEVELS}
    for level, path in dumps.items():
        if not path.is_file():
            raise ModelError(f"the transistor loop wrote no {path.name}")
    return dumps


# ------------------------------------------------------------------------------
# Noise of the follower
# ------------------------------------------------------------------------------

def noise_run(header, netlist_path, folder, level):
    """Per-device noise at the pin and the gain from the source to the pin, in = level.

    Returns the ASCII raw files of the noise spectra and of the gain, and the log.
    """
    deck = preamble(header, netlist_path, f"scopebuffer model: noise at in = {level} V") \
        + follower(f"DC {level} AC 1", "1k noisy=0") + """
.control
set num_threads=1
set filetype=ascii

* KLU gives wrong .noise results, so the solver stays SPARSE
option sparse

* one point per summary keeps each device's own onoise vector
noise v(pad) vsrc dec 20 10 10meg 1
setplot noise1
write noise_spectra.raw
setplot noise2
print onoise_total

ac dec 20 10 10meg
write noise_gain.raw v(pad)
.endc
.end
"""
    paths = (folder / "noise_spectra.raw", folder / "noise_gain.raw")
    for path in paths:
        path.unlink(missing_ok=True)
    log = run(deck, folder, f"noise_{level}")
    for path in paths:
        if not path.is_file():
            raise ModelError(f"the noise run wrote no {path.name}")
    return paths[0], paths[1], log
