# ----------------------------------------------------------------------
# crossing.py   standby currents counted through the off devices
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass

from model.spice import SimulationError

# Every sky130 MOSFET has about 100 ohm of drain and source resistance
# and 50 ohm body resistors, so its terminal currents are a conductance
# times a few ulps of the node voltage. Near 1.6 V that resolves only
# some 1e-18 A a device, and a source's branch current sums that noise
# over every device on its net. The device model's own currents (id,
# isub, ibd, ibs, igidl, igisl) come from whole terminal voltages and
# stay exact at any level, so the standby current is summed from them
# over the devices that join groups of nodes at different voltages.

MOSFET = re.compile(r"^sky130_fd_pr__([np])fet_\w+$", re.I)
PRINTED = re.compile(r"^\s*(@m\.[\w.]+\[\w+\]|v\([\w.]+\))\s*=\s*(\S+)\s*$", re.I)
CHANNEL = ("id", "isub", "ibd", "ibs", "igidl", "igisl")
GATE = ("igs", "igd", "igb", "igcs", "igcd")
SPREAD = 0.01           # V, a node within this of a source joins its group


@dataclass(frozen=True)
class Device:
    name: str          # instance path, m.xdut.x0.msky130_fd_pr__pfet_01v8
    polarity: str      # n or p
    drain: str
    gate: str
    source: str
    body: str

    def probe(self, quantity):
        return f"@{self.name}[{quantity}]"


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def _subcircuits(text):
    blocks, current = {}, None
    for line in _lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            blocks[current] = {"ports": [word for word in words[2:] if "=" not in word], "body": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            blocks[current]["body"].append(words)
    return blocks


def flatten(netlist_text, cell, nets, prefix="xdut"):
    """MOSFETs of cell as placed by instance prefix with its ports on nets, named as ngspice names them."""
    blocks = _subcircuits(netlist_text)
    if cell.lower() not in blocks:
        raise SimulationError(f"{cell} is not defined in the netlist")
    found = []

    def expand(name, path, mapping):
        block = blocks[name]
        if len(block["ports"]) != len(mapping):
            raise SimulationError(f"{name} has {len(block['ports'])} ports, {len(mapping)} given")
        local = dict(zip(block["ports"], mapping))
        net = lambda word: "0" if word in ("0", "gnd") else local.get(word, f"{path}.{word}")  # noqa: E731
        for words in block["body"]:
            kind = words[0][0]
            if kind == "c":
                continue
            positional = [word for word in words if "=" not in word]
            if kind != "x" or len(positional) < 3:
                raise SimulationError(f"{words[0]} in {name} is neither a capacitor nor a MOSFET, "
                                      "so its standby current can't be counted")
            instance, *terminals, model = positional
            match = MOSFET.match(model)
            if match and len(terminals) == 4:
                drain, gate, source, body = (net(word) for word in terminals)
                found.append(Device(f"m.{path}.{instance}.m{model}", match.group(1),
                                    drain, gate, source, body))
            elif model in blocks:
                expand(model, f"{path}.{instance}", [net(word) for word in terminals])
            else:
                raise SimulationError(f"{instance} in {name} is a {model}, which the count can't take")

    expand(cell.lower(), prefix.lower(), [net.lower() for net in nets])
    if not found:
        raise SimulationError(f"{cell} holds no MOSFET")
    return found


def probes(devices):
    """Vectors that a deck must print for a count over devices."""
    nodes = sorted({node for device in devices for node in
                    (device.drain, device.gate, device.source, device.body)} - {"0"})
    vectors = [f"v({node})" for node in nodes]
    for device in devices:
        vectors += [device.probe(quantity) for quantity in CHANNEL + GATE]
    return vectors


def printed(log):
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unreadable value: {line.strip()}") from None
    return values


# ----------------------------------------------------------------------
# Currents between nodes
# ----------------------------------------------------------------------
# ngspice reports id as a magnitude in the device's own mode, which
# swaps drain and source when the n-equivalent vds is negative, and
# isub then leaves by the physical source. The junction and GIDL terms
# keep the physical terminals. A p device's terms carry the opposite
# sign. Gate currents are not modelled in this kit and must be zero.

def branches(device, values):
    """(from, to, amperes) of every current inside one device."""
    def get(key):
        if key not in values:
            raise SimulationError(f"operating point printed no {key}")
        return values[key]

    voltage = {node: 0.0 if node == "0" else get(f"v({node})")
               for node in (device.drain, device.source)}
    current = {quantity: get(device.probe(quantity)) for quantity in CHANNEL + GATE}
    leaking = [quantity for quantity in GATE if current[quantity] != 0]
    if leaking:
        raise SimulationError(f"{device.name} has gate current ({', '.join(leaking)}), which the count leaves out")

    sign = 1.0 if device.polarity == "n" else -1.0
    forward = sign * (voltage[device.drain] - voltage[device.source]) >= 0
    mode_drain = device.drain if forward else device.source
    return [
        (device.drain, device.source, sign * (1.0 if forward else -1.0) * current["id"]),
        (mode_drain, device.body, sign * current["isub"]),
        (device.drain, device.body, -sign * current["ibd"] + sign * current["igidl"]),
        (device.source, device.body, -sign * current["ibs"] + sign * current["igisl"]),
    ]


def groups(values, devices, sources):
    """Each node's group: the source within SPREAD nearest to it, or None."""
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source, device.body)}
    member = {}
    for node in nodes:
        if node in sources:
            member[node] = sources[node][0]
            continue
        volts = 0.0 if node == "0" else values.get(f"v({node})")
        if volts is None:
            raise SimulationError(f"operating point printed no v({node})")
        near = [(abs(volts - level), group) for group, level in sources.values() if abs(volts - level) <= SPREAD]
        member[node] = min(near)[1] if near else None
    return member


def inflows(devices, values, sources):
    """Current into each group from the other groups' nodes, summed over the devices between them.

    sources maps a source node to (group, volts). Nodes that join no group
    are collected under None, whose inflow is left over by the solver."""
    member = groups(values, devices, sources)
    totals = {group: 0.0 for group, _ in sources.values()}
    totals[None] = 0.0
    for device in devices:
        for start, end, amperes in branches(device, values):
            if member[start] != member[end]:
                totals[member[start]] -= amperes
                totals[member[end]] += amperes
    return totals
