# ==============================================================================
# netlist.py   Devices and wiring capacitors of a block, flattened
# ==============================================================================

import re
from dataclasses import dataclass, field

from . import ModelError

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt",
              "sky130_fd_pr__nfet_01v8_lvt")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR_MODEL = "sky130_fd_pr__res_generic_po"

# inner element of each kit subcircuit and the quantities that give its value
INNER = {MIM_MODEL: ("c", "c1", ("capacitance",)),
         RESISTOR_MODEL: ("r", f"r{RESISTOR_MODEL}", ("resistance", "tc", "tc2", "temp"))}


@dataclass
class Mos:
    path: str          # instance path below the block, as ngspice names it (x1.xma1)
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float

    def vector(self, top, quantity):
        """ngspice name of an operating-point quantity of this device under instance top."""
        return f"@m.{top}.{self.path}.m{self.model}[{quantity}]"

    @property
    def dummy(self):
        return self.drain == self.gate == self.source


@dataclass
class Part:
    """A two-terminal kit device, a MIM (top plate first) or a resistor."""
    path: str
    model: str
    first: str
    second: str

    def vectors(self, top):
        kind, element, quantities = INNER[self.model]
        return {quantity: f"@{kind}.{top}.{self.path}.{element}[{quantity}]" for quantity in quantities}


@dataclass
class Netlist:
    devices: list = field(default_factory=list)
    parts: list = field(default_factory=list)
    wiring: list = field(default_factory=list)     # (net, net, farad)
    ports: list = field(default_factory=list)
    names: dict = field(default_factory=dict)      # inner net: its name in the netlist (x1_f1, x1.f1)

    def nets(self):
        found = set()
        for device in self.devices:
            found |= {device.drain, device.gate, device.source, device.bulk}
        for part in self.parts:
            found |= {part.first, part.second}
        return found


def local_net(name):
    """A net without its stage prefix, so that x1.f1 and the extraction's x1_f1 are both f1."""
    return re.sub(r"^(x\w*?[._])+", "", name)


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"cannot read the number {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def subcircuits(text):
    """Subcircuit name: (ports, element lines), from SPICE text with + continuations."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            found[current] = ([port.lower() for port in fields[2:] if "=" not in port], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(fields)
    return found


def flatten(text, top):
    """Every MOS, kit part and wiring capacitor of top, with nets named from top's ports."""
    cells = subcircuits(text)
    if top not in cells:
        raise ModelError(f"the netlist has no subcircuit {top}")
    netlist = Netlist(ports=cells[top][0])
    origins = netlist.names

    def local(full):
        """The net's local name, refused where two nets of the block would share it."""
        name = local_net(full)
        if origins.setdefault(name, full) != full:
            raise ModelError(f"the nets {origins[name]} and {full} of {top} both read as {name}")
        return name

    def walk(name, prefix, nets):
        for fields in cells[name][1]:
            kind = fields[0][0].lower()
            nodes = [item for item in fields[1:] if "=" not in item]
            values = dict(item.lower().split("=", 1) for item in fields[1:] if "=" in item)
            path = f"{prefix}{fields[0].lower()}"
            net = lambda node: nets.get(node.lower()) or local(f"{prefix}{node.lower()}")
            if kind == "c":
                netlist.wiring.append((net(nodes[0]), net(nodes[1]), number(nodes[2])))
            elif kind != "x":
                raise ModelError(f"{top} holds an element the model does not read: {' '.join(fields)}")
            elif (model := nodes[-1].lower()) in MOS_MODELS:
                drain, gate, source, bulk = map(net, nodes[:4])
                netlist.devices.append(Mos(path, model, drain, gate, source, bulk,
                                           number(values["w"]), number(values["l"])))
            elif model in INNER:
                netlist.parts.append(Part(path, model, net(nodes[0]), net(nodes[1])))
            elif model in cells:
                walk(model, f"{path}.", dict(zip(cells[model][0], map(net, nodes[:-1]))))
            else:
                raise ModelError(f"{top} holds {model}, which the model does not know")

    walk(top, "", {port: port for port in netlist.ports})
    if not netlist.devices:
        raise ModelError(f"{top} holds no MOS device")
    return netlist
