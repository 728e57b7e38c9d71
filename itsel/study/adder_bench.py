import itertools
import random
import re
from dataclasses import dataclass
from pathlib import Path

from ..char import elmore, spice
from ..char.characteriser import evaluate

RAMP = 100e-12                                       # 0 to 100 %
LOAD = 10e-15                                        # on every output
STEP = 3e-9                                          # one window a vector
HIGH, LOW = 0.9, 0.1                                 # logic levels, share of VDD
SETTLED = 0.01                                       # of VDD from the rail at each window's end
GATE_LENGTH = 0.15                                   # um, every device of these cells
PAIRS_UP_TO = 3                                      # inputs; wider cells walk the cube
SAMPLED = 64                                         # random vectors after the cube walk
SEED = 1
ALIASES = {"VDD": ("VDD", "VPWR", "VPB"), "VSS": ("VSS", "VGND", "VNB")}


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Adder:
    name: str
    inputs: tuple
    function: dict                                   # output -> expression over the inputs


# SEQUENCE
def euler(unused):
    """A closed walk from vector 0 that takes every move in unused once (Hierholzer's walk).

    unused gives each vector the vectors that it moves to, and every vector must have as
    many moves in as out.
    """
    stack, order = [0], []
    while stack:
        vector = stack[-1]
        if unused[vector]:
            stack.append(unused[vector].pop(0))
        else:
            order.append(stack.pop())
    return order[::-1]


def walk(count):
    """Vectors 0 .. count - 1 in an order that passes every ordered pair of different ones once."""
    return euler({v: [w for w in range(count) if w != v] for v in range(count)})


def cube_walk(width):
    """Vectors of width bits in an order that passes every single-bit change, both ways, once."""
    return euler({v: [v ^ (1 << bit) for bit in range(width)] for v in range(2 ** width)})


def sample(start, width, count=SAMPLED, seed=SEED):
    """count random vectors after start, each different from the one before it."""
    draw = random.Random(seed)
    codes, last = [], start
    while len(codes) < count:
        code = draw.randrange(2 ** width)
        if code != last:
            codes.append(code)
            last = code
    return codes


def codes(width):
    if width <= PAIRS_UP_TO:
        return walk(2 ** width)
    order = cube_walk(width)
    return order + sample(order[-1], width)


def vectors(adder):
    """The input values of each vector of the walk, as dictionaries."""
    width = len(adder.inputs)
    values = []
    for code in codes(width):
        bits = [(code >> (width - 1 - i)) & 1 for i in range(width)]
        values.append(dict(zip(adder.inputs, bits)))
    return values


def edge_time(index):
    return (index + 0.5) * STEP


# DECK
def ports(text, cell, adder):
    """The subcircuit's ports in order, each mapped to a pin of the adder or a rail."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise BenchError(f"no .subckt {cell} in its netlist")
    pins = list(adder.inputs) + list(adder.function)
    mapping = []
    for port in match.group(1).split():
        rail = [name for name, aliases in ALIASES.items() if port.upper() in aliases]
        if rail:
            mapping.append((port, rail[0]))
        elif port in pins:
            mapping.append((port, port))
        else:
            raise BenchError(f"{cell}: port {port} serves no pin of {adder.name}")
    missing = set(pins) - {pin for _, pin in mapping}
    if missing:
        raise BenchError(f"{cell}: no port for {', '.join(sorted(missing))}")
    return mapping


def node(pin):
    return {"VDD": "vdd", "VSS": "0"}.get(pin, pin.lower())


def pwl(pin, sequence, vdd):
    level = sequence[0][pin] * vdd
    points = [(0.0, level)]
    for index, values in enumerate(sequence[1:], 1):
        value = values[pin] * vdd
        if value != level:
            start = edge_time(index)
            points += [(start, level), (start + RAMP, value)]
            level = value
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def transient_deck(cell, netlist, mapping, adder, sequence, corner):
    vdd = corner.vdd
    half = vdd / 2
    lines = [f"* {cell} adder bench at {corner.name}", spice.header(corner),
             f".include {Path(netlist).resolve()}", f"Vdd vdd 0 {vdd}",
             *(f"V{pin.lower()} {pin.lower()} 0 {pwl(pin, sequence, vdd)}" for pin in adder.inputs),
             f"Xdut {' '.join(node(pin) for _, pin in mapping)} {cell}",
             *(f"Cload_{out.lower()} {out.lower()} 0 {LOAD:g}" for out in adder.function),
             ".control", "set num_threads=1",
             f"tran 10p {(len(sequence) + 0.5) * STEP:.6g}"]
    names = []
    for index in range(len(sequence)):
        start = edge_time(index) if index else 0.0
        end = edge_time(index + 1) - 10e-12
        for out in adder.function:
            lines.append(f"meas tran v{index}_{out} find v({out.lower()}) at={end:.6g}")
            names.append(f"v{index}_{out}")
        if index == 0:
            continue
        lines += [f"meas tran q{index} integ i(vdd) from={start:.6g} to={end:.6g}"]
        names.append(f"q{index}")
        before, after = sequence[index - 1], sequence[index]
        changed = [pin for pin in adder.inputs if before[pin] != after[pin]]
        if len(changed) != 1:
            continue
        pin = changed[0]
        into = "rise" if after[pin] else "fall"
        for out, expression in adder.function.items():
            old, new = evaluate(expression, before), evaluate(expression, after)
            if old == new:
                continue
            edge = "rise" if new else "fall"
            lines.append(f"meas tran d{index}_{out} trig v({pin.lower()}) val={half:.6g} {into}=1 "
                         f"td={start:.6g} targ v({out.lower()}) val={half:.6g} {edge}=1 td={start:.6g}")
            names.append(f"d{index}_{out}")
    lines += [spice.echo(name) for name in names] + [".endc", ".end", ""]
    return "\n".join(lines), names


def leakage_deck(cell, netlist, mapping, adder, corner):
    vdd = corner.vdd
    lines = [f"* {cell} leakage at {corner.name}", spice.header(corner),
             f".include {Path(netlist).resolve()}", f"Vdd vdd 0 {vdd}",
             *(f"V{pin.lower()} {pin.lower()} 0 dc 0" for pin in adder.inputs),
             f"Xdut {' '.join(node(pin) for _, pin in mapping)} {cell}",
             ".control", "set num_threads=1"]
    names = []
    for bits in itertools.product((0, 1), repeat=len(adder.inputs)):
        name = "leak_" + "".join(map(str, bits))
        lines += [f"alter V{pin.lower()} dc = {bit * vdd}" for pin, bit in zip(adder.inputs, bits)]
        lines += ["op", f"let {name} = i(Vdd)", spice.echo(name)]
        names.append(name)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


# JUDGING
def level(voltage, vdd):
    """1 or 0 where the voltage has settled within the bench's share of a rail, else None."""
    if voltage >= HIGH * vdd:
        return 1
    if voltage <= LOW * vdd:
        return 0
    return None


def check_function(adder, sequence, values, vdd, cell):
    """Every output at the end of every window against the function; raises on the first miss."""
    for index, inputs in enumerate(sequence):
        for out, expression in adder.function.items():
            voltage = values[f"v{index}_{out}"]
            expected = evaluate(expression, inputs)
            found = level(voltage, vdd)
            if found != expected:
                state = " ".join(f"{pin}={inputs[pin]}" for pin in adder.inputs)
                raise BenchError(f"{cell}: {out} is {voltage:.3g} V at {state}, where {expected} is due")


def check_settled(adder, sequence, values, vdd, cell):
    """Every output within the bench's share of its rail at every window's end."""
    for index, inputs in enumerate(sequence):
        for out, expression in adder.function.items():
            voltage = values[f"v{index}_{out}"]
            if abs(voltage - evaluate(expression, inputs) * vdd) > SETTLED * vdd:
                raise BenchError(f"{cell}: {out} has not settled at the end of window {index} "
                                 f"({voltage:.4g} V)")


def applied(sequence, adder):
    """The input vectors that the sequence applies, as bit strings in the inputs' order."""
    return sorted({"".join(str(v[pin]) for pin in adder.inputs) for v in sequence})


def worst_delays(records):
    """The largest delay of each (input, output) over side states and edges."""
    worst = {}
    for pin, out, edge, delay in records:
        if delay <= 0:
            raise BenchError(f"{pin} to {out} {edge}: delay {delay:g} s")
        key = (pin, out)
        if key not in worst or delay > worst[key][0]:
            worst[key] = (delay, edge)
    return worst


def energy(charge, supply, vdd, window=STEP - 10e-12):
    """Energy that the supply gives in one transition's window, less leakage."""
    return -charge * vdd + supply * vdd * window


def hand_energy(netlist, adder, before, after, params, vdd):
    """C V^2 of every node that rises between two input vectors, loads included.

    Node capacitance is the extracted capacitors on the node, its diffusion by the
    corner's junction parameters and the gates on it by their area. Short-circuit current
    and the Miller charge of neighbours are left out.
    """
    circuit = elmore.read_netlist(Path(netlist).read_text())
    nets, start = elmore.settle(circuit, {pin.lower(): v for pin, v in before.items()})[:2]
    _, end = elmore.settle(circuit, {pin.lower(): v for pin, v in after.items()})[:2]
    capacitance = elmore.extracted_capacitance(circuit, params)
    for device in circuit.devices:
        if elmore.is_signal(device.gate):
            capacitance[device.gate] += params[device.kind].cg * device.w * GATE_LENGTH
    inputs = {pin.lower() for pin in adder.inputs}
    total = 0.0
    for node, value in capacitance.items():
        group = nets[elmore.net_of(node)]
        if elmore.net_of(node) not in inputs and start.get(group) == 0 and end.get(group) == 1:
            total += value
    total += LOAD * sum(1 for expression in adder.function.values()
                        if evaluate(expression, after) > evaluate(expression, before))
    return total * vdd * vdd


def measure(cell, netlist, adder, corner, folder):
    """Delays, energies and leakage of one cell at one corner, in SI units.

    Every window is compared with the function, ours included: signoff's logic check
    judges our cells too, but its report counts steps and does not say which vectors
    they were.
    """
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    mapping = ports(path.read_text(), cell, adder)
    sequence = vectors(adder)
    deck, names = transient_deck(cell, path, mapping, adder, sequence, corner)
    run_name = f"{cell}_{corner.name}"
    try:
        values = spice.figures(spice.run(deck, folder, run_name), names)
        leak_deck, leak_names = leakage_deck(cell, path, mapping, adder, corner)
        leaks = spice.figures(spice.run(leak_deck, folder, f"{run_name}_leakage"), leak_names)
    except spice.SpiceError as error:
        # A wrong output fails its delay measure, so the levels are judged first where they printed.
        output = Path(folder) / f"{run_name}.out"
        levels = [n for n in names if n.startswith("v")]
        try:
            printed = spice.figures(output.read_text(), levels) if output.is_file() else None
        except spice.SpiceError:
            printed = None
        if printed:
            check_function(adder, sequence, printed, corner.vdd, cell)
        raise BenchError(f"{cell}: {error}") from None
    check_function(adder, sequence, values, corner.vdd, cell)
    check_settled(adder, sequence, values, corner.vdd, cell)

    leakage = {}
    for name, current in leaks.items():
        bits = tuple(int(b) for b in name[5:])
        leakage[bits] = current
    records, transitions = [], []
    for index in range(1, len(sequence)):
        before, after = sequence[index - 1], sequence[index]
        key = tuple(after[pin] for pin in adder.inputs)
        transitions.append({"from": before, "to": after,
                            "energy": energy(values[f"q{index}"], leakage[key], corner.vdd)})
        for out in adder.function:
            name = f"d{index}_{out}"
            if name in values:
                pin = next(p for p in adder.inputs if before[p] != after[p])
                edge = "rise" if evaluate(adder.function[out], after) else "fall"
                records.append((pin, out, edge, values[name]))
    worst = worst_delays(records)
    return {"cell": cell, "corner": corner.name, "vdd": corner.vdd, "applied": applied(sequence, adder),
            "delays": {f"{pin}-{out}": {"delay": delay, "edge": edge}
                       for (pin, out), (delay, edge) in worst.items()},
            "transitions": transitions,
            "leakage": {"".join(map(str, k)): -v * corner.vdd for k, v in leakage.items()}}
