import re
from dataclasses import dataclass, field
from pathlib import Path

from .liberty import CONSTANTS, TOKEN, check_expression

NAME = r"[A-Za-z_][A-Za-z0-9_$]*"
RANGE = r"\[\s*(\d+)\s*:\s*(\d+)\s*\]"
MODULE = re.compile(rf"module\s+({NAME})\s*\(([^)]*)\)")
DECLARATION = re.compile(rf"(input|output|wire)\s*(?:{RANGE})?\s*({NAME}(?:\s*,\s*{NAME})*)")
INSTANCE = re.compile(rf"({NAME})\s+({NAME})\s*\((.*)\)", re.S)
CONNECTION = re.compile(rf"\s*\.({NAME})\s*\(\s*(?:({NAME})\s*(?:\[\s*(\d+)\s*\])?)?\s*\)\s*(?:,|$)")


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict                                       # pin -> (net, bit) or None when open
    line: int


@dataclass
class Netlist:
    module: str
    ports: dict = field(default_factory=dict)        # name -> direction
    nets: dict = field(default_factory=dict)         # name -> bits, ports included
    instances: list = field(default_factory=list)


def statements(text):
    """(line, statement) pairs, with comments removed and endmodule as its own statement."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    position, line = 0, 1
    for match in re.finditer(r";|\bendmodule\b", text):
        chunk = text[position:match.end()]
        body = chunk.strip().rstrip(";").strip()
        start = line + chunk[:len(chunk) - len(chunk.lstrip())].count("\n")
        line += chunk.count("\n")
        position = match.end()
        if body:
            yield start, " ".join(body.split())
    if text[position:].strip():
        yield line, text[position:].strip()


def read(path):
    """The single module of a netlist file, checked for declared nets and known syntax."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the netlist {path}: {error.strerror}") from None
    netlist, ended = None, False
    for line, statement in statements(text):
        where = f"{path}:{line}"
        if ended:
            raise NetlistError(f"{where}: text after endmodule: {statement!r}")
        if netlist is None:
            match = MODULE.fullmatch(statement)
            if not match:
                raise NetlistError(f"{where}: expected a module header, found {statement!r}")
            netlist = Netlist(match.group(1))
            order = [name.strip() for name in match.group(2).split(",") if name.strip()]
            continue
        if statement == "endmodule":
            ended = True
            continue
        declared = DECLARATION.fullmatch(statement)
        if declared:
            kind, high, low, names = declared.groups()
            bits = range(int(low), int(high) + 1) if high is not None else (None,)
            for name in (n.strip() for n in names.split(",")):
                if kind != "wire":
                    netlist.ports[name] = kind
                elif name in netlist.nets:
                    raise NetlistError(f"{where}: {name} is declared twice")
                netlist.nets[name] = tuple(bits)
            continue
        netlist.instances.append(read_instance(statement, where, netlist, line))
    if netlist is None or not ended:
        raise NetlistError(f"{path}: no complete module")
    if sorted(order) != sorted(netlist.ports):
        raise NetlistError(f"{path}: the header's ports {order} and the declared ports differ")
    return netlist


def read_instance(statement, where, netlist, line):
    match = INSTANCE.fullmatch(statement)
    if not match:
        raise NetlistError(f"{where}: cannot read {statement!r}")
    cell, name, body = match.groups()
    pins, position = {}, 0
    while position < len(body):
        connection = CONNECTION.match(body, position)
        if not connection:
            raise NetlistError(f"{where}: cannot read the connections of {name} at {body[position:]!r}")
        pin, net, bit = connection.groups()
        if pin in pins:
            raise NetlistError(f"{where}: {name} connects {pin} twice")
        pins[pin] = None if net is None else (net, None if bit is None else int(bit))
        if net is not None and pins[pin][1] not in netlist.nets.get(net, ()):
            raise NetlistError(f"{where}: {name}.{pin} reaches {net}{'' if bit is None else f'[{bit}]'},"
                               " which is not declared")
        position = connection.end()
    return Instance(cell, name, pins, line)


def check(netlist, library):
    """Instances in an order that evaluates, once every pin, driver and load is accounted for.

    Every net bit that is read must have exactly one driver, a module input or one cell
    output, and every module output bit must be driven.
    """
    drivers = {}
    for name, direction in netlist.ports.items():
        if direction == "input":
            for bit in netlist.nets[name]:
                drivers[(name, bit)] = [f"input {name}"]
    for instance in netlist.instances:
        cell = library.get(instance.cell)
        if cell is None or cell.kind not in ("logic", "tie"):
            raise NetlistError(f"line {instance.line}: {instance.name} is of {instance.cell}, "
                               "which is no logic or tie cell of the library")
        ports = [port for port, _ in cell.ports]
        if sorted(instance.pins) != sorted(ports):
            raise NetlistError(f"line {instance.line}: {instance.name} connects {sorted(instance.pins)},"
                               f" but {instance.cell} has {sorted(ports)}")
        for pin in cell.inputs:
            if instance.pins[pin] is None:
                raise NetlistError(f"line {instance.line}: input {pin} of {instance.name} is open")
        for pin in cell.outputs:
            if instance.pins[pin] is not None:
                drivers.setdefault(instance.pins[pin], []).append(f"{instance.name}.{pin}")

    def label(net):
        return net[0] if net[1] is None else f"{net[0]}[{net[1]}]"

    for net, found in drivers.items():
        if len(found) > 1:
            raise NetlistError(f"{label(net)} has {len(found)} drivers: {', '.join(found)}")
    for name, direction in netlist.ports.items():
        for bit in netlist.nets[name] if direction == "output" else ():
            if (name, bit) not in drivers:
                raise NetlistError(f"output {label((name, bit))} is not driven")

    order, waiting = [], list(netlist.instances)
    known = {net for net, found in drivers.items() if found[0].startswith("input ")}
    while waiting:
        ready = [i for i in waiting
                 if all(i.pins[pin] in known for pin in library[i.cell].inputs)]
        if not ready:
            missing = sorted({label(i.pins[pin]) for i in waiting for pin in library[i.cell].inputs
                              if i.pins[pin] not in drivers})
            raise NetlistError(f"undriven nets {', '.join(missing)}" if missing
                               else "the instances form a loop")
        for instance in ready:
            waiting.remove(instance)
            order.append(instance)
            known.update(instance.pins[pin] for pin in library[instance.cell].outputs)
    return order


def lanes(expression, values, mask):
    """A function of ! & | ^ and parentheses over ints that hold one vector a bit."""
    if expression.strip() in CONSTANTS:
        return mask if expression.strip() == "1" else 0
    check_expression(expression, list(values))
    tokens = [a or b for a, b in TOKEN.findall(expression)]
    position = 0

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def unary():
        token = take()
        if token == "!":
            return mask ^ unary()
        if token == "(":
            value = either()
            take()
            return value
        return values[token]

    def binary(operator, lower, combine):
        value = lower()
        while position < len(tokens) and tokens[position] == operator:
            take()
            value = combine(value, lower())
        return value

    def either():
        return binary("|", lambda: binary("^", lambda: binary("&", unary, int.__and__), int.__xor__),
                      int.__or__)

    return either()


def evaluate(netlist, library, vectors):
    """Output words of the module for each vector, a dict of input words."""
    order = check(netlist, library)
    count = len(vectors)
    mask = (1 << count) - 1
    values = {}
    for name, direction in netlist.ports.items():
        if direction == "input":
            for bit in netlist.nets[name]:
                shift = bit or 0
                values[(name, bit)] = sum(((vector[name] >> shift) & 1) << k
                                          for k, vector in enumerate(vectors))
    for instance in order:
        cell = library[instance.cell]
        inputs = {pin: values[instance.pins[pin]] for pin in cell.inputs}
        for output, expression in cell.function.items():
            if instance.pins[output] is not None:
                values[instance.pins[output]] = lanes(expression, inputs, mask)
    results = [{} for _ in vectors]
    for name, direction in netlist.ports.items():
        if direction == "output":
            for bit in netlist.nets[name]:
                lane = values[(name, bit)]
                for k, result in enumerate(results):
                    result[name] = result.get(name, 0) | (((lane >> k) & 1) << (bit or 0))
    return results
