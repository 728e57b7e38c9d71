import itertools
import re
from pathlib import Path

from ..char import spice

RAMP = 100e-12                                       # 0 to 100 %, so 20 to 80 % is 60 ps
LOADS = (5e-15, 20e-15)
STEP = 2e-9
# The kit's mux2i passes A1 when S is high, which is our A.
ALIASES = {"A": ("A", "A1"), "B": ("B", "A0"), "S": ("S",), "Y": ("Y",),
           "VDD": ("VDD", "VPWR", "VPB"), "VSS": ("VSS", "VGND", "VNB")}

# INPUT SEQUENCE
# Each edge starts a window of STEP. Values are the levels after the edge.
SEQUENCE = (
    ("a", 1, "fall"),    # A rises with S = 1, Y falls
    ("a", 0, "rise"),
    ("b", 1, None),      # B rises while A is selected, Y holds
    ("s", 0, "fall"),    # S falls with B = 1, Y falls
    ("s", 1, "rise"),    # S rises with A = 0, Y rises
    ("s", 0, None),
    ("b", 0, "rise"),    # B falls with S = 0, Y rises
    ("b", 1, "fall"),
)
START = {"a": 0, "b": 0, "s": 1}
ARCS = [f"{pin}_{edge}" for pin, _, edge in SEQUENCE if edge]


def ports(netlist_text, cell):
    """The subcircuit's ports, each mapped to the logical pin it serves."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist_text,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise spice.SpiceError(f"no .subckt {cell} in its netlist")
    mapping = []
    for port in match.group(1).split():
        logical = [name for name, aliases in ALIASES.items() if port.upper() in aliases]
        if len(logical) != 1:
            raise spice.SpiceError(f"{cell}: port {port} serves no mux pin")
        mapping.append((port, logical[0]))
    if {name for _, name in mapping} != set(ALIASES):
        raise spice.SpiceError(f"{cell}: ports {match.group(1)} lack a mux pin")
    return mapping


def instance(cell, mapping):
    nodes = {"A": "a", "B": "b", "S": "s", "Y": "y", "VDD": "vdd", "VSS": "0"}
    return f"Xdut {' '.join(nodes[name] for _, name in mapping)} {cell}"


def edge_time(index):
    return (index + 0.5) * STEP


def pwl(pin, vdd):
    level = START[pin] * vdd
    points = [(0.0, level)]
    for index, (name, value, _) in enumerate(SEQUENCE):
        if name == pin:
            start = edge_time(index)
            points += [(start, level), (start + RAMP, value * vdd)]
            level = value * vdd
    return "pwl(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in points) + ")"


def transient_deck(cell, netlist, mapping, corner, load):
    vdd = corner.vdd
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines = [f"* {cell} mux study at {corner.name}, load {load * 1e15:g} fF", spice.header(corner),
             f".include {Path(netlist).resolve()}", f"Vdd vdd 0 {vdd}",
             *(f"V{pin} {pin} 0 {pwl(pin, vdd)}" for pin in "abs"),
             instance(cell, mapping), f"Cload y 0 {load:.4g}",
             ".control", "set num_threads=1",
             f"tran 1p {len(SEQUENCE) * STEP + STEP / 2:.4g}"]
    names = []
    for index, (pin, value, edge) in enumerate(SEQUENCE):
        if not edge:
            continue
        arc, start = f"{pin}_{edge}", edge_time(index) - 0.1e-9
        into = "rise" if value else "fall"
        first, last = (high, low) if edge == "fall" else (low, high)
        lines += [
            f"meas tran d_{arc} trig v({pin}) val={half:.4g} {into}=1 td={start:.4g} "
            f"targ v(y) val={half:.4g} {edge}=1 td={start:.4g}",
            f"meas tran t_{arc} trig v(y) val={first:.4g} {edge}=1 td={start:.4g} "
            f"targ v(y) val={last:.4g} {edge}=1 td={start:.4g}",
            f"meas tran q_{arc} integ i(Vdd) from={start:.4g} to={start + STEP:.4g}",
            f"meas tran i_{arc} find i(Vdd) at={start + STEP * 0.98:.4g}",
        ]
        names += [f"d_{arc}", f"t_{arc}", f"q_{arc}", f"i_{arc}"]
    lines += [spice.echo(name) for name in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def leakage_deck(cell, netlist, mapping, corner):
    vdd = corner.vdd
    lines = [f"* {cell} leakage at {corner.name}", spice.header(corner), f".include {Path(netlist).resolve()}",
             f"Vdd vdd 0 {vdd}", "Va a 0 dc 0", "Vb b 0 dc 0", "Vs s 0 dc 0",
             instance(cell, mapping), ".control", "set num_threads=1"]
    names = []
    for a, b, s in itertools.product((0, 1), repeat=3):
        name = f"leak_a{a}b{b}s{s}"
        lines += [f"alter Va dc = {a * vdd}", f"alter Vb dc = {b * vdd}", f"alter Vs dc = {s * vdd}",
                  "op", f"let {name} = -i(Vdd)", spice.echo(name)]
        names.append(name)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def energy(charge, current, vdd, load, rising):
    """Energy from the supply in one window, less leakage and the load's C V^2 when it charges."""
    window = STEP
    total = -charge * vdd - (-current) * vdd * window
    return total - (load * vdd * vdd if rising else 0.0)


def measure(cell, netlist, corner, folder):
    """Figures of one cell at one corner, in SI units."""
    text = Path(netlist).read_text()
    mapping = ports(text, cell)
    result = {"cell": cell, "corner": corner.name, "vdd": corner.vdd, "loads": {}}
    for load in LOADS:
        deck, names = transient_deck(cell, netlist, mapping, corner, load)
        values = spice.figures(spice.run(deck, folder, f"{cell}_{corner.name}_{load * 1e15:g}f"), names)
        arcs = {}
        for arc in ARCS:
            rising = arc.endswith("rise")
            arcs[arc] = {"delay": values[f"d_{arc}"], "slew": values[f"t_{arc}"],
                         "energy": energy(values[f"q_{arc}"], values[f"i_{arc}"], corner.vdd, load,
                                          rising)}
            if arcs[arc]["delay"] <= 0 or arcs[arc]["slew"] <= 0:
                raise spice.SpiceError(f"{cell} {arc}: non-positive delay or slew")
        result["loads"][f"{load * 1e15:g}"] = arcs
    deck, names = leakage_deck(cell, netlist, mapping, corner)
    values = spice.figures(spice.run(deck, folder, f"{cell}_{corner.name}_leakage"), names)
    result["leakage"] = {name[5:]: values[name] * corner.vdd for name in names}
    return result
