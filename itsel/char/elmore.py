import re
from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np

NFET, PFET = "nfet", "pfet"
MODELS = (("pfet_01v8_hvt", PFET), ("pfet_01v8", PFET), ("nfet_01v8", NFET))
DEVICE_KEYS = ("w", "l", "ad", "as", "pd", "ps")
LOGIC = {"vdd": 1, "vpwr": 1, "vss": 0, "vgnd": 0, "0": 0}
BULK = ("vpb", "vnb")
RAILS = {"rise": ("vdd", "vpwr"), "fall": ("vss", "vgnd")}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)


class NetlistError(ValueError):
    pass


class TransitionError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    ad: float = 0.0
    pd: float = 0.0
    as_: float = 0.0
    ps: float = 0.0


@dataclass
class Element:
    name: str
    a: str
    b: str
    value: float


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def nodes(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source))
        for element in self.resistors + self.capacitors:
            found.update((element.a, element.b))
        return found


@dataclass
class Transition:
    values: dict  # final value of every input port
    changed: str


@dataclass
class DeviceParams:
    r_per_um: float  # ohm um
    cj: float  # F/um^2
    cjsw: float  # F/um


# NET NAMES
def net_of(node):
    return node.split("__", 1)[0]


def is_signal(node):
    net = net_of(node)
    return net not in LOGIC and net not in BULK


def groups(items, pairs):
    """Map each item to one representative of the set that the pairs join it into."""
    parent = {item: item for item in items}

    def root(item):
        parent.setdefault(item, item)
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    for a, b in pairs:
        parent[root(a)] = root(b)
    return {item: root(item) for item in list(parent)}


# READING
def spice_value(word, where=""):
    """A number with an optional SPICE scale suffix (1.2e-15, 0.3f, 2meg)."""
    match = VALUE.fullmatch(word)
    if not match:
        raise NetlistError(f"{where}malformed value {word!r}")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s\$.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_device(words, where):
    name, drain, gate, source, _, model = words[:6]
    kind = next((kind for suffix, kind in MODELS if model.lower().endswith(suffix)), None)
    if kind is None:
        raise NetlistError(f"{where}{model} is no nfet_01v8, pfet_01v8 or pfet_01v8_hvt model")
    keys = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or key.lower() not in DEVICE_KEYS:
            raise NetlistError(f"{where}cannot read {word!r} on {name}")
        keys[key.lower()] = spice_value(value, where)
    if "w" not in keys:
        raise NetlistError(f"{where}{name} has no w")
    if keys["w"] <= 0 or min(keys.values()) < 0:
        raise NetlistError(f"{where}{name} needs w above 0 and no negative size")
    return Device(name, kind, drain.lower(), gate.lower(), source.lower(), keys["w"],
                  keys.get("ad", 0.0), keys.get("pd", 0.0), keys.get("as", 0.0), keys.get("ps", 0.0))


def read_element(words, where):
    value = spice_value(words[3], where)
    if value < 0:
        raise NetlistError(f"{where}{words[0]} has a negative value")
    return Element(words[0], words[1].lower(), words[2].lower(), value)


def read_netlist(text):
    """The one .subckt of a SPICE netlist; a line that is not understood raises NetlistError."""
    lines = logical_lines(text)
    if not lines:
        raise NetlistError("the netlist is empty")
    netlist, inside = None, False
    for number, line in lines:
        where = f"line {number}: "
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None:
                raise NetlistError(f"{where}second .subckt")
            if len(words) < 2:
                raise NetlistError(f"{where}.subckt without a name")
            netlist, inside = Netlist(words[1], [port.lower() for port in words[2:]]), True
        elif head == ".ends" and inside:
            inside = False
        elif head == ".end" and inside:
            raise NetlistError(f"{where}.subckt {netlist.name} has no .ends")
        elif head == ".end" and netlist is not None:
            continue
        elif not inside:
            raise NetlistError(f"{where}{line!r} lies outside the .subckt")
        elif head[0] in "mx" and len(words) >= 6:
            netlist.devices.append(read_device(words, where))
        elif head[0] == "r" and len(words) == 4:
            netlist.resistors.append(read_element(words, where))
        elif head[0] == "c" and len(words) == 4:
            netlist.capacitors.append(read_element(words, where))
        else:
            raise NetlistError(f"{where}cannot read {line!r}")
    if inside:
        raise NetlistError(f".subckt {netlist.name} has no .ends")
    return netlist


def load_netlist(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error
    return read_netlist(text)


# SWITCH-LEVEL EVALUATION
def conducts(device, gate_value):
    return gate_value == (1 if device.kind == NFET else 0)


def settle(netlist, inputs):
    """Net groups, the logic value of every driven group, and the conducting devices."""
    nets = groups({net_of(node) for node in netlist.nodes()},
                  [(net_of(r.a), net_of(r.b)) for r in netlist.resistors])
    drivers = {}
    for net, value in list(LOGIC.items()) + list(inputs.items()):
        if net in nets and drivers.setdefault(nets[net], value) != value:
            raise TransitionError(f"net {net} is driven to both 0 and 1")

    known = {}
    while True:
        on = [d for d in netlist.devices if conducts(d, known.get(nets[net_of(d.gate)]))]
        channels = [(nets[net_of(d.drain)], nets[net_of(d.source)]) for d in on]
        joined = groups(set(nets.values()), channels)
        reached = {}
        for group, value in drivers.items():
            if reached.setdefault(joined[group], value) != value:
                top = joined[group]
                names = [n for n, g in sorted(nets.items()) if joined[g] == top and n not in LOGIC]
                subject = f"net {', '.join(names)}" if names else "a supply"
                raise TransitionError(f"{subject} is joined to both rails")
        settled = {group: reached[top] for group, top in joined.items() if top in reached}
        if settled == known:
            return nets, known, on
        known = settled


def switch(netlist, output, transition):
    """Edge at the output and the devices that conduct once the input has switched."""
    output, changed = output.lower(), transition.changed.lower()
    values = {port.lower(): value for port, value in transition.values.items()}
    if output not in netlist.ports or not is_signal(output) or output in values:
        raise TransitionError(f"{output} is no output port of {netlist.name}")
    for port, value in values.items():
        if port not in netlist.ports or not is_signal(port) or value not in (0, 1):
            raise TransitionError(f"cannot set input {port} to {value!r}")
    if changed not in values:
        raise TransitionError(f"the changed input {changed} has no value")

    nets, final, on = settle(netlist, values)
    _, initial, _ = settle(netlist, values | {changed: 1 - values[changed]})
    for state in initial, final:
        for device in netlist.devices:
            if nets[net_of(device.gate)] not in state:
                raise TransitionError(f"gate {device.gate} of {device.name} is undetermined")
        if nets[output] not in state:
            raise TransitionError(f"output {output} is undetermined")
    start, end = initial[nets[output]], final[nets[output]]
    if start == end:
        raise TransitionError(f"output {output} does not switch when {changed} changes")
    for device in netlist.devices:
        group = nets[net_of(device.gate)]
        if group != nets[changed] and initial[group] != final[group]:
            raise TransitionError(f"gate {device.gate} also switches, and the walk covers "
                                  "single-stage transitions only")
    return ("rise" if end else "fall"), on


# FIRST MOMENT
def first_moment(edges, capacitance, source, output):
    """(G^-1 C) at the output, with the source as reference; edges are (a, b, ohms)."""
    joined = groups({source, output}, [(a, b) for a, b, _ in edges])
    nodes = sorted(n for n, top in joined.items() if top == joined[source] and n != source)
    if output not in nodes:
        raise TransitionError("the output is not joined to the rail port in the final state")
    index = {node: i for i, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in edges:
        for near, far in (a, b), (b, a):
            if near in index and near != far:
                conductance[index[near], index[near]] += 1 / ohms
                if far in index:
                    conductance[index[near], index[far]] -= 1 / ohms
    charge = np.array([capacitance.get(node, 0.0) for node in nodes])
    return float(np.linalg.solve(conductance, charge)[index[output]])


def delay(netlist, output, transition, is_wire, resistance, capacitance):
    edge, on = switch(netlist, output, transition)
    rails = [port for port in netlist.ports if port in RAILS[edge]]
    if len(rails) != 1:
        raise TransitionError(f"expected exactly one of {' and '.join(RAILS[edge])} among the ports, "
                              f"found {len(rails)}")

    merged = groups(netlist.nodes(), [(r.a, r.b) for r in netlist.resistors if is_wire(r)])
    edges = [(merged[d.drain], merged[d.source], resistance(d)) for d in on]
    edges += [(merged[r.a], merged[r.b], r.value) for r in netlist.resistors if not is_wire(r)]
    totals = defaultdict(float)
    for node, value in capacitance.items():
        totals[merged[node]] += value
    return edge, first_moment(edges, totals, merged[rails[0]], merged[output.lower()])


# TEXTBOOK MODE
def textbook_capacitance(netlist):
    """Diffusion width at each signal node as written, with a same-type series pair counted once.

    A pair on a port's net never merges, so an output drawn as an n island and a p island
    joined by a wire still counts every terminal, as the lecture counts Y.
    """
    joined = groups(netlist.nodes(), [(r.a, r.b) for r in netlist.resistors])
    port_nets = {joined[port] for port in netlist.ports}
    touching = defaultdict(list)
    for device in netlist.devices:
        touching[device.drain].append(device)
        touching[device.source].append(device)
    widths = {}
    for node, devices in touching.items():
        if not is_signal(node):
            continue
        if len(devices) == 2 and devices[0].kind == devices[1].kind and joined[node] not in port_nets:
            widths[node] = max(d.w for d in devices)
        else:
            widths[node] = sum(d.w for d in devices)
    return widths


def textbook(netlist, output, transition):
    """(edge, delay in RC) with R per unit nfet width, pfets at twice that, and C per unit width."""
    # C elements are left out because the textbook counts device widths only.
    return delay(netlist, output, transition, lambda r: True,
                 lambda d: (2.0 if d.kind == PFET else 1.0) / d.w, textbook_capacitance(netlist))


# EXTRACTED MODE
def extracted_capacitance(netlist, params):
    total = defaultdict(float)

    # A capacitor between two signal nodes is grounded at both ends. This ignores the Miller
    # effect of a neighbour that switches at the same time.
    for element in netlist.capacitors:
        for node in element.a, element.b:
            if is_signal(node):
                total[node] += element.value

    for device in netlist.devices:
        model = params[device.kind]
        for node, area, perimeter in ((device.drain, device.ad, device.pd),
                                      (device.source, device.as_, device.ps)):
            if is_signal(node):
                total[node] += model.cj * area + model.cjsw * perimeter
    return total


def extracted(netlist, output, transition, params):
    """(edge, delay in seconds) from R elements, device resistance, C elements and diffusion."""
    for kind in NFET, PFET:
        if kind not in params:
            raise ValueError(f"no {kind} parameters")
        if not (params[kind].r_per_um > 0 and params[kind].cj >= 0 and params[kind].cjsw >= 0):
            raise ValueError(f"{kind} parameters need r_per_um above 0 and no negative capacitance")

    # A zero-ohm resistor is merged as a wire because its conductance has no finite value.
    return delay(netlist, output, transition, lambda r: r.value == 0,
                 lambda d: params[d.kind].r_per_um / d.w, extracted_capacitance(netlist, params))
