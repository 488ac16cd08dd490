"""Terminal-voltage and junction check.

Reads every MOS of a SPICE netlist below one instance of its top cell, with
the voltage limits in its device name, and judges each terminal pair and
each body junction over a transient.
"""

import re
from dataclasses import dataclass, field

import numpy as np

from simtah.measure.waveform import check_time

# Limits read from device names, in V
GATE_TOKENS = {"g5v0": 5.0}
OTHER_TOKENS = {"d10v5": 10.5}
EVERY_PAIR_TOKENS = {"01v8": 1.8}

# Models that carry no voltage in their names
UNJUDGED_MODELS = ("sky130_fd_pr__cap_mim_m3_1",)
UNJUDGED_PREFIXES = ("sky130_fd_pr__model__parasitic__diode_",)

# Extraction's own elements
UNJUDGED_ELEMENTS = {"r": "extracted resistor", "c": "extracted capacitor"}

# Ground names, terminal names and the pairs under each limit
GROUND = ("0", "gnd")
TERMINALS = {"d": "drain", "g": "gate", "s": "source", "b": "body"}
GATE_PAIRS = (("g", "d"), ("g", "s"), ("g", "b"))
OTHER_PAIRS = (("d", "s"), ("d", "b"), ("s", "b"))


@dataclass
class Device:
    """One MOS with its terminal nets in the bench's net names."""

    name: str
    model: str
    kind: str
    nodes: dict
    gate_limit: float
    other_limit: float


@dataclass
class Worst:
    """The worst instant of one figure."""

    value: float
    device: str
    pair: str
    time: float
    volts: float


@dataclass
class Flat:
    """Devices judged and elements left out, below one instance."""

    devices: list = field(default_factory=list)
    unjudged: dict = field(default_factory=dict)


def read_limits(model):
    """Return (gate limit, limit of the other pairs) from a device name.

    Raises ValueError unless the name gives both, or one limit for every pair.
    """
    # Find voltage tokens such as g5v0, d10v5 and 01v8
    tokens = ["".join(match) for match in re.findall(r"([gd]?)(\d+v\d+)", model.lower())]
    if len(tokens) == 1 and tokens[0] in EVERY_PAIR_TOKENS:
        return EVERY_PAIR_TOKENS[tokens[0]], EVERY_PAIR_TOKENS[tokens[0]]
    gate = [GATE_TOKENS[token] for token in tokens if token in GATE_TOKENS]
    other = [OTHER_TOKENS[token] for token in tokens if token in OTHER_TOKENS]
    if len(tokens) != 2 or len(gate) != 1 or len(other) != 1:
        raise ValueError(f"no voltage limit can be read from the device name '{model}'")
    return gate[0], other[0]


def device_kind(model):
    """Return 'n' or 'p' from a MOS device name."""
    name = model.lower()
    if "nfet" in name and "pfet" not in name:
        return "n"
    if "pfet" in name and "nfet" not in name:
        return "p"
    raise ValueError(f"'{model}' names neither an nfet nor a pfet")


def logical_lines(text):
    """Return the element and dot lines of a netlist, joined and lower case."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):

        # Drop comments
        line = re.split(r"\s[$;]|^[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue

        # Join continuations
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation before any element")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)

    # Close up spaces around '=' so a parameter is one word
    return [re.sub(r"\s*=\s*", "=", line.lower()) for line in lines]


def read_subcircuits(text):
    """Return {name: (ports, element lines as word lists)} of a netlist.

    Raises ValueError on a nested, unnamed or unterminated subcircuit.
    """
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit '{words[1] if len(words) > 1 else ''}' "
                                 f"opens inside '{current[0]}'")
            if len(words) < 2:
                raise ValueError(".subckt line without a name")
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            if current is None:
                raise ValueError(".ends without a .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and not head.startswith("."):
            current[2].append(words)
    if current is not None:
        raise ValueError(f"subcircuit '{current[0]}' has no .ends")
    return subcircuits


def flatten(text, top, instance, nets):
    """Return the devices below one instance of top, named as ngspice names them.

    instance is the bench's instance name and nets the bench nets on the
    ports of top, in order. Every element must be a MOS whose name gives its
    limits, a subcircuit of the netlist, or an element named not judged;
    anything else raises ValueError.
    """
    subcircuits = read_subcircuits(text)
    flat = Flat()
    expand(subcircuits, top.lower(), instance.lower(), [net.lower() for net in nets], flat, [])
    if not flat.devices:
        raise ValueError(f"no MOS found below '{top}'")
    return flat


def expand(subcircuits, name, prefix, nets, flat, path):
    """Add the elements of one subcircuit instance to flat."""
    if name not in subcircuits:
        raise ValueError(f"subcircuit '{name}' is not in the netlist")
    if name in path:
        raise ValueError(f"subcircuit '{name}' instantiates itself")
    ports, lines = subcircuits[name]
    if len(ports) != len(nets):
        raise ValueError(f"instance '{prefix}' gives {len(nets)} nets to the {len(ports)} ports of '{name}'")
    mapping = dict(zip(ports, nets))

    # Name a net as ngspice does below the instance
    def net(node):
        if node in mapping:
            return mapping[node]
        if node in GROUND:
            return "0"
        return f"{prefix}.{node}"

    for words in lines:
        element = words[0]
        letter = element[0]
        positional = [word for word in words if "=" not in word]
        full_name = f"{prefix}.{element}"

        # Leave out extracted R and C
        if letter in UNJUDGED_ELEMENTS:
            count_unjudged(flat, UNJUDGED_ELEMENTS[letter])
            continue

        # Find the model or subcircuit of the element
        if letter == "x":
            if len(positional) < 3:
                raise ValueError(f"'{' '.join(words)}': too few words for an instance")
            model, nodes = positional[-1], positional[1:-1]
            if model in subcircuits:
                expand(subcircuits, model, full_name, [net(node) for node in nodes], flat, path + [name])
                continue
        elif letter == "m":
            if len(positional) < 6:
                raise ValueError(f"'{' '.join(words)}': too few words for a MOS")
            model, nodes = positional[5], positional[1:5]
        elif letter == "d":
            if len(positional) < 4:
                raise ValueError(f"'{' '.join(words)}': too few words for a diode")
            model, nodes = positional[3], positional[1:3]
        else:
            raise ValueError(f"'{element}': no voltage limit can be read for this element")

        # Leave out the MIM and the well junction diodes
        if model in UNJUDGED_MODELS or model.startswith(UNJUDGED_PREFIXES):
            count_unjudged(flat, model)
            continue

        # Read a MOS with its limits
        if letter == "d":
            raise ValueError(f"'{element}': no voltage limit can be read for the diode '{model}'")
        gate_limit, other_limit = read_limits(model)
        kind = device_kind(model)
        if len(nodes) != 4:
            raise ValueError(f"'{element}': a MOS needs 4 nets, found {len(nodes)}")
        flat.devices.append(Device(full_name, model, kind, dict(zip("dgsb", map(net, nodes))),
                                   gate_limit, other_limit))


def count_unjudged(flat, kind):
    """Count one element left out."""
    flat.unjudged[kind] = flat.unjudged.get(kind, 0) + 1


def node_waves(waves):
    """Return waves keyed by bare lower-case net name, with time."""
    nodes = {}
    for name, values in waves.items():
        match = re.fullmatch(r"v\((.+)\)", name.lower())
        nodes[match.group(1) if match else name.lower()] = np.asarray(values, dtype=float)
    if "time" not in nodes:
        raise ValueError("the waveform has no time vector")
    return nodes


def voltage(nodes, net):
    """Return the voltage of one net, ground as zero."""
    if net == "0":
        return np.zeros_like(nodes["time"])
    if net not in nodes:
        raise ValueError(f"the waveform has no voltage of net '{net}'")
    return nodes[net]


def judge(devices, waves):
    """Return the least pair margin and the largest forward bias as Worst.

    The margin is the limit less the magnitude of the voltage across a pair.
    The forward bias is body less source or drain for an NMOS, and the
    reverse for a PMOS. The first device in order wins a tie.
    """
    if not devices:
        raise ValueError("no device to judge")
    nodes = node_waves(waves)
    time = nodes["time"]
    check_time(time, "soa waveform")
    margin = None
    forward = None
    for device in devices:
        volts = {terminal: voltage(nodes, net) for terminal, net in device.nodes.items()}

        # Terminal pairs against the limits of the name
        for pairs, limit in ((GATE_PAIRS, device.gate_limit), (OTHER_PAIRS, device.other_limit)):
            for first, second in pairs:
                across = volts[first] - volts[second]
                index = int(np.argmax(np.abs(across)))
                value = limit - abs(across[index])
                if margin is None or value < margin.value:
                    pair = f"{TERMINALS[first]} to {TERMINALS[second]}"
                    margin = Worst(float(value), device.name, pair, float(time[index]), float(across[index]))

        # Body junctions with the sense of the device kind
        sense = 1.0 if device.kind == "n" else -1.0
        for terminal in ("s", "d"):
            bias = sense * (volts["b"] - volts[terminal])
            index = int(np.argmax(bias))
            if forward is None or bias[index] > forward.value:
                pair = f"body to {TERMINALS[terminal]}"
                forward = Worst(float(bias[index]), device.name, pair, float(time[index]), float(bias[index]))
    return margin, forward
