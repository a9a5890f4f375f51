# ==============================================================================
# simulate.py   ngspice runs of the model: operating point and transistor loop
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import ModelError
from .netlist import flatten, subcircuits
from .offset import active

ROOT = Path(__file__).resolve().parent.parent
# blocks of the follower and their instance paths in the decks
BLOCKS = {"core": "xdut.xopen.xcore", "pad_network": "xdut.xopen.xpad", "bias_tree": "xdut.xopen.xbias"}
QUANTITIES = ("id", "vds", "gm", "gds", "gmbs", "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb",
              "csg", "csd", "css", "csb", "cbg", "cbd", "cbs", "cbb", "capbd", "capbs")
LEVELS = ("0.15", "0.45", "0.75")
SIMULATOR = "ngspice"
TIME_LIMIT = 600    # s for one deck


# ------------------------------------------------------------------------------
# Inputs from signoff
# ------------------------------------------------------------------------------

def variable(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the model runs as the command bench of signoff")
    return value


def number_variable(name):
    value = variable(name)
    try:
        number = float(value)
    except ValueError:
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not a finite number: {value!r}")
    return number


def supply():
    return number_variable("SIGNOFF_VDD")


@dataclass
class Corner:
    name: str
    supply: float
    temperature: float

    def __str__(self):
        return f"{self.name} ({self.supply:g} V, {self.temperature:g} C)"


def corner():
    name = variable("SIGNOFF_CORNER")
    if not re.fullmatch(r"\w+", name):
        raise ModelError(f"SIGNOFF_CORNER is not a corner name: {name!r}")
    return Corner(name, supply(), number_variable("SIGNOFF_TEMP"))


def input_file(name):
    path = Path(variable(name))
    if not path.exists():
        raise ModelError(f"{name} names {path}, which does not exist")
    if not path.is_file():
        raise ModelError(f"{name} names {path}, which is not a file")
    return path.absolute()


def run_folder(name):
    path = Path(variable(name))
    if not path.exists():
        raise ModelError(f"{name} names {path}, which does not exist")
    if not path.is_dir():
        raise ModelError(f"{name} names {path}, which is not a folder")
    try:
        handle, probe = tempfile.mkstemp(dir=path)
        os.close(handle)
        os.unlink(probe)
    except OSError as error:
        raise ModelError(f"{name} names {path}, which cannot be written: {error.strerror}") from None
    return path.absolute()


def environment():
    """The header, netlist and run folder that signoff hands a command bench."""
    return input_file("SIGNOFF_HEADER"), input_file("SIGNOFF_NETLIST"), run_folder("SIGNOFF_DIR")


def text_of(path, name):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{name} names {path}, which cannot be read: {error}") from None
    if not any(line.strip() and not line.lstrip().startswith("*") for line in text.splitlines()):
        raise ModelError(f"{name} names {path}, which is empty")
    return text


def check_inputs(header, netlist_path):
    """The netlist holds every block, and the header's model files every kit device that they use."""
    cells = subcircuits(text_of(netlist_path, "SIGNOFF_NETLIST"))
    missing = [name for name in BLOCKS if name not in cells]
    if missing:
        raise ModelError(f"SIGNOFF_NETLIST names {netlist_path}, which has no subcircuit {', '.join(missing)}")
    used = {item.model for block in blocks(netlist_path).values() for item in block.devices + block.parts}

    text_of(header, "SIGNOFF_HEADER")
    defined = {statement.split()[1].lower() for statement in active(header)
               if statement.split()[0].lower() == ".subckt" and len(statement.split()) > 1}
    lacking = sorted(used - defined)
    if lacking:
        raise ModelError(f"SIGNOFF_HEADER names {header}, whose model files define no {', '.join(lacking)}")


def simulator():
    if shutil.which(SIMULATOR) is None:
        raise ModelError(f"{SIMULATOR} is not on PATH")


def run(deck, folder, name):
    """Run one deck in its own folder and return its log; any ngspice error fails."""
    path = folder / f"{name}.sp"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        path.write_text(deck)
    except OSError as error:
        raise ModelError(f"cannot write the deck {path}: {error.strerror}") from None
    try:
        result = subprocess.run([SIMULATOR, "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise ModelError(f"{SIMULATOR} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{SIMULATOR} ran past {TIME_LIMIT} s on {path}") from None
    except OSError as error:
        raise ModelError(f"{SIMULATOR} did not start on {path}: {error}") from None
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
XDUT   vdd  0    in ib pad vdd 0 scopebuffer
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
    heads: float = 0.0  # both contact heads of Rs, which no extraction holds


HEADS = ROOT / "spice" / "rs_heads.spice"


def head_contacts(path=HEADS):
    """The drawn contact count of each head of Rs, from the deck that the benches include."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read the head contact count from {path}: {error.strerror}") from None
    found = re.findall(r"(?im)^\.param\s+rs_head_contacts\s*=\s*(\d+)\s*$", text)
    if len(found) != 1 or int(found[0]) == 0:
        raise ModelError(f"{path} gives no single non-zero rs_head_contacts")
    return int(found[0])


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
    contacts = head_contacts()
    vectors.append("@rcontact[resistance]")
    prints = "\n".join("print " + " ".join(vectors[start:start + 16]) for start in range(0, len(vectors), 16))
    deck = preamble(header, netlist_path, f"scopebuffer model: operating point at in = {level} V") \
        + follower(level) + f"""
* the kit's resistance of one poly contact at this corner
RCONTACT contact 0 {{rcp1}}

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
        devices = sorted({vector.split("[")[0] for vector in missing})
        more = f" and {len(devices) - 1} more" if len(devices) > 1 else ""
        raise ModelError(f"the operating point at in = {level} V lacks the values of {devices[0]}{more}, "
                         f"which the model needs")

    devices, parts = {}, {}
    for name, block in found.items():
        top = BLOCKS[name]
        for device in block.devices:
            devices[name, device.path] = {quantity: values[device.vector(top, quantity).lower()]
                                          for quantity in QUANTITIES}
        for part in block.parts:
            parts[name, part.path] = part_value({quantity: values[vector.lower()]
                                                 for quantity, vector in part.vectors(top).items()})
    heads = 2 * values["@rcontact[resistance]"] / contacts
    return found, OperatingPoint(float(level), devices, parts, heads)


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
