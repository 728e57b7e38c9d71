import argparse
import itertools
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import elmore, spice
from ..layout.library import ROOT, cells as library_cells
from .liberty import check_expression

BUILD = ROOT / "build" / "char"
EXTRACTED = ROOT / "build" / "extracted"

# TABLES
SLEWS = (5e-12, 16e-12, 50e-12, 160e-12, 500e-12)  # 20 to 80 %
LOAD_STEPS = (0.25e-15, 0.75e-15, 2.25e-15, 6.75e-15, 20e-15)   # times the drive
SCREEN = ((0, 0), (0, 4), (4, 0), (4, 4))
DISAGREE = 0.02                                      # another screened corner's slowest state must lead by this
ALIKE = 0.01                                         # states this close at the first corner share the others
RUN_LEAD = 0.05                                      # a wide pin's transition lead past this is run
RAMP_SHARE = 0.6                                     # 20 to 80 % of a straight 0 to 100 % ramp
WINDOW_MARGIN = 1.5e-9                               # after twice the ramp

# TIME STEP
# ngspice's truncation error ignores a charge below chgtol, 10 fC by default, which is
# more than a 0.25 fF load ever holds, so the step never shrank at an output edge and a
# largest step of 3 ps had to hold the whole window. With chgtol at 0.1 fC and trtol at
# 0.25 the truncation error follows the edges, and the largest step only bounds the quiet
# stretches.
TRUNCATION = ".option chgtol=1e-16 trtol=0.25"
LARGEST_STEP = 50e-12

# HISTORY AND SETTLING
SET_TIME = 50e-12                                    # switches set the inner nets this long
SET_GAP = 20e-12                                     # from the switches opening to the edge
SET_OHMS = 100
SETTLED_RAIL = 0.01                                  # of VDD, every output at the window's end
SETTLED_TAIL = 0.1                                   # of the window, where the supply current is averaged
SETTLED_SHARE = 0.01                                 # of the window's switching charge, in that tail
SETTLED_CHARGE = 0.05e-15                            # or this charge, whichever is larger
WINDOW_RETRIES = 2                                   # each retry doubles the window

# BUDGETS
# Transients a corner, by count: the whole library and the cells with a budget of their own.
LIBRARY_BUDGET = 2000
CELL_BUDGETS = {"cmp42_2": 900}
SUPPLIES = {"VDD": "vdd", "VPWR": "vdd", "VPB": "vdd", "VSS": "0", "VGND": "0", "VNB": "0"}


class CharError(RuntimeError):
    pass


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


# LOGIC
def evaluate(expression, values):
    """Value of a function written in ! & | ^ and parentheses, with ! binding tightest and | loosest."""
    check_expression(expression, list(values))
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!&|^()]", expression)
    position = 0

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def peek():
        return tokens[position] if position < len(tokens) else None

    def binary(operator, lower, combine):
        value = lower()
        while peek() == operator:
            take()
            value = combine(value, lower())
        return value

    def unary():
        token = take()
        if token == "!":
            return 1 - unary()
        if token == "(":
            value = either()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {expression!r}")
            return value
        return int(values[token]) & 1

    def both():
        return binary("&", unary, lambda a, b: a & b)

    def differ():
        return binary("^", both, lambda a, b: a ^ b)

    def either():
        return binary("|", differ, lambda a, b: a | b)

    value = either()
    if position != len(tokens):
        raise ValueError(f"cannot read {expression!r} past {tokens[position]!r}")
    return value


def outputs_of(cell, values):
    return {out: evaluate(expression, values) for out, expression in cell.function.items()}


def sensitising(cell, pin):
    """Side states in which a change of pin changes an output, each with its output edges.

    Returns [(state, {output: edge after the pin rises})], where the edge after the pin
    falls is the opposite one.
    """
    others = [p for p in cell.inputs if p != pin]
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        low = outputs_of(cell, {**state, pin: 0})
        high = outputs_of(cell, {**state, pin: 1})
        edges = {out: ("rise" if high[out] else "fall") for out in low if low[out] != high[out]}
        if edges:
            found.append((state, edges))
    return found


def held(cell, state, pin):
    """Outputs that the function holds as the pin moves in a side state, each with its level."""
    low = outputs_of(cell, {**state, pin: 0})
    high = outputs_of(cell, {**state, pin: 1})
    return {out: level for out, level in low.items() if high[out] == level}


def sense(cell, pin, output):
    edges = {e[output] for _, e in sensitising(cell, pin) if output in e}
    if not edges:
        return None
    if edges == {"rise"}:
        return "positive_unate"
    if edges == {"fall"}:
        return "negative_unate"
    return "non_unate"


def drive(name):
    match = re.search(r"_(\d+)$", name)
    if not match:
        raise CharError(f"{name} has no drive suffix")
    return int(match.group(1))


def loads(name):
    return tuple(step * drive(name) for step in LOAD_STEPS)


# BUDGET
def planned_transients(cell):
    """Transients of one cell at one corner when every output arc and edge picks one state."""
    total = 0
    for pin in cell.inputs:
        states = sensitising(cell, pin)
        arcs = {(out, edge) for _, edges in states for out, e in edges.items()
                for edge in (e, opposite(e))}
        total += len(SCREEN) * len(states)
        total += min(len(states), len(arcs)) * (len(SLEWS) * 5 - len(SCREEN))
    return total


def check_budget(cells):
    counts = {name: planned_transients(cell) for name, cell in cells.items() if cell.function}
    for name, count in counts.items():
        if count > CELL_BUDGETS.get(name, LIBRARY_BUDGET):
            raise CharError(f"{name} plans {count} transients a corner, over its budget")
    if sum(counts.values()) > LIBRARY_BUDGET:
        raise CharError(f"the library plans {sum(counts.values())} transients a corner, "
                        f"over the budget of {LIBRARY_BUDGET}")
    return counts


# NGSPICE SESSION
class Session:
    """One ngspice process in pipe mode, driven command by command."""

    MARK = "@@ ready"

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.path = self.folder / f"{name}.sp"
        self.path.write_text(deck)
        self.log = open(self.folder / f"{name}.out", "w")
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.folder, env=env,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.transients = 0
        try:
            self.command(["set num_threads=1"])
        except CharError:
            self.close()
            raise

    def command(self, lines):
        self.process.stdin.write("\n".join(lines) + f"\necho {self.MARK}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise CharError(f"{self.path}: ngspice stopped ({''.join(output[-5:]).strip()})")
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            output.append(line)
        text = "".join(output)
        try:
            spice.check(text, self.path)
        except spice.SpiceError as error:
            raise CharError(str(error)) from None
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        finally:
            self.log.close()
            if self.process.poll() is None:
                self.process.kill()


# INNER NETS
def inner_nets(netlist):
    """Nets of the netlist that are neither a port nor a rail, each named once."""
    ports = set(netlist.ports)
    return sorted({elmore.net_of(node) for node in netlist.nodes()} - ports - set(elmore.LOGIC)
                  - set(elmore.BULK))


def node_of(netlist, net):
    """A node of the netlist on the net, the net's own name where it has one."""
    nodes = netlist.nodes()
    if net in nodes:
        return net
    pieces = sorted(node for node in nodes if elmore.net_of(node) == net)
    if not pieces:
        raise CharError(f"{netlist.name}: net {net} has no node")
    return pieces[0]


# DECKS
def dut(cell, name, netlist, prefix="", instance="Xdut"):
    """The instance line of the cell, its ports wired to the deck's nodes, each pin's named prefix + pin."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CharError(f"no .subckt {name} in its netlist")
    nodes = []
    for port in match.group(1).split():
        if port.upper() in SUPPLIES:
            nodes.append(SUPPLIES[port.upper()])
        elif port in cell.inputs or port in cell.outputs:
            nodes.append(f"{prefix}{port.lower()}")
        else:
            raise CharError(f"{name}: port {port} is no pin of the cell")
    missing = [pin for pin in cell.inputs + cell.outputs if pin not in match.group(1).split()]
    if missing:
        raise CharError(f"{name}: its netlist has no port {', '.join(missing)}")
    return f"{instance} {' '.join(nodes)} {name}"


def job_deck(cell, name, netlist, corner, pin, set_nodes=()):
    """The circuit of one job: the related pin, side inputs and a load on each output.

    Each node in set_nodes gets a switch to a source of its own, closed before each edge.
    Every value that changes from point to point is set by alter commands, which need no
    reset, because a reset parses the whole deck again and cost a third of a second a
    transient.
    """
    vdd = corner.vdd
    lines = [f"* {name} {pin} at {corner.name}", spice.header(corner), TRUNCATION,
             f".include {Path(netlist).resolve()}",
             f"Vdd vdd 0 {vdd}",
             f"Vpin {pin.lower()} 0 pwl(0 0 1 0)",
             *(f"V{p.lower()} {p.lower()} 0 dc 0" for p in cell.inputs if p != pin),
             dut(cell, name, netlist),
             *(f"Cload_{o.lower()} {o.lower()} 0 1f" for o in cell.outputs)]
    if set_nodes:
        lines += ["Vclose close 0 pwl(0 0 1 0)",
                  f".model set_switch sw vt=0.5 vh=0 ron={SET_OHMS:g} roff={1 / spice.GMIN:g}"]
    for index, node in enumerate(set_nodes):
        lines += [f"Vset{index} set{index} 0 pwl(0 0 1 0)",
                  f"Sset{index} xdut.{node} set{index} close 0 set_switch"]
    lines += [".end", ""]
    return "\n".join(lines)


def pwl(name, points):
    """An alter command that gives a PWL source its corners, as (time, value) pairs."""
    return f"alter @{name}[pwl] = [ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


def window(slew, load):
    """Time from an input edge until every output has settled, with margin."""
    full = slew / RAMP_SHARE
    return 2 * full + WINDOW_MARGIN + 30e-12 * load * 1e15


@dataclass
class Bench:
    """What the measurements of one related pin share: its session, inner nets and operating points."""

    session: Session
    cell: object
    pin: str
    vdd: float
    set_nodes: tuple = ()                            # nodes with switches, in the deck's order
    points: dict = field(default_factory=dict)       # input vector as a tuple -> (supply, voltages)

    def vector(self, state, level):
        return {**state, self.pin: level}

    def side_lines(self, state):
        return [f"alter v{p.lower()} dc = {v * self.vdd:g}" for p, v in state.items()]

    def operating_point(self, state, level):
        """Supply current, negative as SPICE gives it, and inner node voltages of one vector."""
        key = tuple(sorted(self.vector(state, level).items()))
        if key not in self.points:
            names = ["supply"] + [f"node_{index}" for index in range(len(self.set_nodes))]
            lines = self.side_lines(state)
            lines += [pwl("vpin", [(0, level * self.vdd), (1, level * self.vdd)])]
            if self.set_nodes:
                lines.append(pwl("vclose", [(0, 0), (1, 0)]))
            lines += ["delete all", "op", "let supply = i(vdd)", spice.echo("supply")]
            for index, node in enumerate(self.set_nodes):
                lines += [f"let node_{index} = v(xdut.{node})", spice.echo(f"node_{index}")]
            lines += ["destroy all"]
            values = spice.figures(self.session.command(lines), names)
            self.points[key] = (values["supply"], [values[n] for n in names[1:]])
        return self.points[key]

    def leak(self, state, level):
        return self.operating_point(state, level)[0]

    def set_lines(self, state, times):
        """alter lines that close the switches before each edge, each to its node's operating point."""
        if not self.set_nodes:
            return []
        first, second = self.operating_point(state, 0)[1], self.operating_point(state, 1)[1]
        f1, g2, f2 = times["f1"], times["g2"], times["f2"]
        step = 1e-12
        lines = [pwl("vclose", [(0, 1), (f1, 1), (f1 + step, 0), (g2, 0), (g2 + step, 1), (f2, 1),
                                (f2 + step, 0)])]
        for index in range(len(self.set_nodes)):
            lines.append(pwl(f"vset{index}", [(0, first[index]), (g2, first[index]),
                                              (g2 + step, second[index])]))
        return lines


def timing(slew, load, scale=1):
    """Times of one transient: switches open, first edge, hold again, second edge, stop."""
    full = slew / RAMP_SHARE
    wide = window(slew, load) * scale
    f1 = SET_TIME
    t1 = f1 + SET_GAP
    g2 = t1 + full + wide
    f2 = g2 + SET_TIME
    t2 = f2 + SET_GAP
    return {"full": full, "f1": f1, "t1": t1, "g2": g2, "f2": f2, "t2": t2, "stop": t2 + full + wide}


def point_commands(bench, index, state, slew, load, scale=1):
    """Commands of one transient and its settling figures, with the names that they print."""
    cell, pin = bench.cell, bench.pin
    times = timing(slew, load, scale)
    largest = LARGEST_STEP
    vdd, full, t1, t2 = bench.vdd, times["full"], times["t1"], times["t2"]
    lines = bench.side_lines(state)
    lines += [pwl("vpin", [(0, 0), (t1, 0), (t1 + full, vdd), (t2, vdd), (t2 + full, 0)])]
    lines += [f"alter cload_{o.lower()} = {load:.6g}" for o in cell.outputs]
    lines += bench.set_lines(state, times)
    lines += ["delete all", "save " + " ".join([f"v({pin.lower()})"] + [f"v({o.lower()})" for o in cell.outputs]
                                            + ["i(vdd)", "i(vpin)"]),
              f"tran {max(1e-12, min(times['full'] / 10, largest)):.4g} {times['stop']:.6g} 0 {largest:.4g}"]
    names = []
    for number, begin, last in windows(times):
        lines += [f"meas tran v{number}_{out} find v({out.lower()}) at={last:.6g}" for out in cell.outputs]
        lines += [f"meas tran q{number} integ i(vdd) from={begin:.6g} to={last:.6g}",
                  f"meas tran c{number} integ i(vpin) from={begin:.6g} to={last:.6g}",
                  f"meas tran l{number} avg i(vdd) from={last - SETTLED_TAIL * (last - begin):.6g} "
                  f"to={last:.6g}"]
        names += [f"v{number}_{out}" for out in cell.outputs] + [f"q{number}", f"c{number}", f"l{number}"]
        for out, level in held(cell, state, pin).items():
            lines.append(f"meas tran x{number}_{out} {'max' if level == 0 else 'min'} v({out.lower()}) "
                         f"from={begin:.6g} to={last:.6g}")
            names.append(f"x{number}_{out}")
    return lines + [spice.echo(n) for n in names], names, times


def windows(times):
    """(edge number, start, end) of the window after each input edge."""
    return ((1, times["t1"] - 1e-12, times["g2"] - 1e-12), (2, times["t2"] - 1e-12, times["stop"] - 1e-12))


def edge_commands(bench, edges, times, swings=()):
    """Delay and transition measures of every output that the pin moves, on the last transient.

    Each output is timed at its last crossing in the window, because in cmp42_2 and fa_tg_2
    a mux's data input can move before its select, and the output crosses 50 % and comes
    back before it settles. swings gives (window, output): edge for a held output that
    crosses 50 % and comes back, which is timed the same way. Its transition is twice the
    time from the last 50 % crossing to the rail's 20 %, because the swing may turn back
    short of 80 %.
    """
    pin, vdd = bench.pin, bench.vdd
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines, names = [], []
    for (number, begin, last), in_edge in zip(windows(times), ("rise", "fall")):
        span = f"td={begin:.6g} to={last:.6g}"
        moved = [(out, rising_edge if in_edge == "rise" else opposite(rising_edge), "s")
                 for out, rising_edge in edges.items()]
        moved += [(out, edge, "h") for (window, out), edge in swings.items() if window == number]
        for out, edge, kind in moved:
            node = out.lower()
            first, final = (low, high) if edge == "rise" else (high, low)
            if kind == "h":
                first = half
            lines += [
                f"meas tran d{number}_{out} trig v({pin.lower()}) val={half:.6g} {in_edge}=1 td={begin:.6g} "
                f"targ v({node}) val={half:.6g} {edge}=LAST {span}",
                f"meas tran {kind}{number}_{out} trig v({node}) val={first:.6g} {edge}=LAST {span} "
                f"targ v({node}) val={final:.6g} {edge}=LAST {span}"]
            names += [f"d{number}_{out}", f"{kind}{number}_{out}"]
    return lines + [spice.echo(n) for n in names], names


def swings_of(bench, state, values):
    """{(window, output): edge back} of each held output whose extreme passes 50 %."""
    found = {}
    for number in (1, 2):
        for out, level in held(bench.cell, state, bench.pin).items():
            extreme = values[f"x{number}_{out}"]
            if (extreme > bench.vdd / 2) if level == 0 else (extreme < bench.vdd / 2):
                found[(number, out)] = "fall" if level == 0 else "rise"
    return found


def unsettled(bench, values, number, vector, supply, span):
    """What has not settled at the end of one edge's window, or an empty list.

    The supply has settled when the last tenth of the window carries, above leakage, no
    more than a small share of the window's switching charge. A bare current bound would
    never be met by the logarithmic tail of a node that a pfet pulls low, whose excess
    current only halves as the window doubles, though the charge it carries is tiny.
    """
    found = []
    for out, level in outputs_of(bench.cell, vector).items():
        voltage = values[f"v{number}_{out}"]
        if abs(voltage - level * bench.vdd) > SETTLED_RAIL * bench.vdd:
            found.append(f"{out} at {voltage:.4g} V")
    switching = abs(values[f"q{number}"] - supply * span)
    tail = abs(values[f"l{number}"] - supply) * SETTLED_TAIL * span
    if tail > max(SETTLED_SHARE * switching, SETTLED_CHARGE):
        found.append(f"the supply's tail carries {tail * 1e15:.3g} fC of {switching * 1e15:.3g} fC")
    return found


def check_edge(delay, transition, slew, where):
    """A delay may be negative: a slow input ramp and a light load can take the output across
    50 % before the input gets there, as at ff and -40 C. It can't precede the ramp's start."""
    if transition <= 0:
        raise CharError(f"{where}: transition {transition}")
    if delay <= -slew / RAMP_SHARE / 2:
        raise CharError(f"{where}: delay {delay} puts the output's 50 % before its input ramp starts "
                        f"({slew / RAMP_SHARE / 2:.4g} s before the input's 50 %)")


def measure_point(bench, index, state, edges, slew, load):
    """Both edges of one table point, the window lengthened until every output has settled.

    The delays are measured only once the window has settled, because an output that has
    not yet crossed 50 % fails its measure.
    """
    vdd = bench.vdd
    supplies = {level: bench.leak(state, level) for level in (0, 1)}
    for attempt in range(WINDOW_RETRIES + 1):
        scale = 2 ** attempt
        lines, names, times = point_commands(bench, index, state, slew, load, scale)
        values = spice.figures(bench.session.command(lines), names)
        bench.session.transients += scale
        spans = ((1, "rise", times["g2"] - times["t1"], 1), (2, "fall", times["stop"] - times["t2"], 0))
        problems = []
        for number, _, span, level in spans:
            vector = bench.vector(state, level)
            problems += unsettled(bench, values, number, vector, supplies[level], span)
        if not problems:
            break
        bench.session.command(["destroy all"])
    else:
        raise CharError(f"{bench.pin} at {slew * 1e12:g} ps, {load * 1e15:g} fF, {state}: "
                        f"not settled in {WINDOW_RETRIES + 1} windows ({'; '.join(problems)})")
    swings = swings_of(bench, state, values)
    lines, names = edge_commands(bench, edges, times, swings)
    values.update(spice.figures(bench.session.command(lines + ["destroy all"]), names))

    result = {}
    for number, in_edge, span, level in spans:
        supply = supplies[level]
        rising = [o for o, e in edges.items() if (e == "rise") == (in_edge == "rise")]
        energy = -values[f"q{number}"] * vdd + supply * vdd * span
        energy -= len(rising) * load * vdd * vdd
        for out, rising_edge in edges.items():
            edge = rising_edge if in_edge == "rise" else opposite(rising_edge)
            delay, transition = values[f"d{number}_{out}"], values[f"s{number}_{out}"]
            check_edge(delay, transition, slew, f"{bench.pin} to {out} {edge}")
            # Every output that the edge moves carries the edge's whole energy, as signoff's
            # fresh runs of each arc measure it.
            result[(out, edge)] = {"delay": delay, "transition": transition, "energy": energy}
        for (window, out), edge in swings.items():
            if window != number:
                continue
            delay, transition = values[f"d{number}_{out}"], 2 * values[f"h{number}_{out}"]
            check_edge(delay, transition, slew, f"{bench.pin} to {out} {edge}, held")
            figure = {"delay": delay, "transition": transition, "energy": energy, "held": [in_edge]}
            other = result.get((out, edge))
            if other:
                slower = max(figure, other, key=lambda found: found["delay"])
                figure = {**slower, "transition": max(figure["transition"], other["transition"]),
                          "held": other["held"] + figure["held"]}
            result[(out, edge)] = figure
        result[f"charge_{in_edge}"] = abs(values[f"c{number}"])
    return result


def open_bench(cell, name, netlist, corner, pin, folder):
    """The session of one related pin, with a switch on every inner net of the extracted cell."""
    circuit = elmore.load_netlist(netlist)
    if not circuit.resistors:
        raise CharError(f"{netlist} holds no resistor, so it is not the RC extraction")
    set_nodes = tuple(node_of(circuit, net) for net in inner_nets(circuit))
    session = Session(job_deck(cell, name, netlist, corner, pin, set_nodes), folder, "job")
    return Bench(session, cell, pin, corner.vdd, set_nodes), sensitising(cell, pin)


# JOBS
@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    pin: str                                         # "" for the leakage job


def run_job(job):
    """Screen, choose and tabulate one related pin; returns plain data for the assembler."""
    cell = library_cells()[job.cell]
    corner = spice.known_corners()[job.corner]
    netlist = EXTRACTED / f"{job.cell}.spice"
    if not netlist.is_file():
        raise CharError(f"{netlist} is missing; run make extract")
    folder = BUILD / job.corner / job.cell / (job.pin or "leakage")
    started = time.monotonic()
    if not job.pin:
        return leakage_job(cell, job, corner, netlist, folder, started)
    bench, states = open_bench(cell, job.cell, netlist, corner, job.pin, folder)
    slews, table_loads = SLEWS, loads(job.cell)
    try:
        screened = {}
        first, *others = SCREEN
        for index, (state, edges) in enumerate(states):
            screened[(index, first)] = measure_point(bench, index, state, edges, slews[first[0]],
                                                     table_loads[first[1]])
        groups = classes({index: screened[(index, first)] for index in range(len(states))})
        for group in groups:
            state, edges = states[group[0]]
            for point in others:
                screened[(group[0], point)] = measure_point(bench, group[0], state, edges, slews[point[0]],
                                                            table_loads[point[1]])
                for member in group[1:]:
                    screened[(member, point)] = screened[(group[0], point)]
        chosen, left_out = choose(states, screened)
        if left_out:
            largest = max(left_out, key=lambda miss: miss["lead"])
            print(f"char {job.corner} {job.cell} {job.pin}: {len(left_out)} predicted transition leads not run, "
                  f"the largest state {largest['state']} on {'/'.join(largest['arc'])} by {largest['lead']:.1%} "
                  f"at {largest['point']}", flush=True)
        tables = dict(screened)
        for (i, j), indexes in sorted(chosen.items()):
            for index in indexes:
                state, edges = states[index]
                tables[(index, (i, j))] = measure_point(bench, index, state, edges, slews[i], table_loads[j])
    finally:
        bench.session.close()
    seconds = time.monotonic() - started
    count = bench.session.transients
    print(f"char {job.corner} {job.cell} {job.pin}: {count} transients, {len(groups)} classes of "
          f"{len(states)} states, {seconds:.1f} s, {seconds / max(count, 1):.2f} s each", flush=True)
    return {"job": job, "states": states, "chosen": chosen, "tables": tables, "screened": screened,
            "transients": count, "seconds": seconds, "left_out": left_out, "classes": groups}


def alike(first, second):
    """Two states' figures at one point: the same arcs, every delay and transition within ALIKE of the smaller."""
    arcs = [key for key in first if isinstance(key, tuple)]
    if set(arcs) != {key for key in second if isinstance(key, tuple)}:
        return False
    return all(abs(first[arc][key] - second[arc][key]) <= ALIKE * min(first[arc][key], second[arc][key])
               for arc in arcs for key in ("delay", "transition"))


def classes(figures):
    """States grouped by their figures at the first screened corner, each led by its first state.

    Only a class's first state runs the other screened corners, and the others take its
    figures there. In cmp42_2, states that differ only in X3 and X4 with the same X3 ^ X4
    lay within 1.1% of each other at the large-slew corner as well (pins X1 and X2 at tt).
    """
    groups = []
    for index in sorted(figures):
        for group in groups:
            if alike(figures[index], figures[group[0]]):
                group.append(index)
                break
        else:
            groups.append([index])
    return groups


def arcs_of(states):
    """The states that move each output arc and edge: {(output, edge): [state indexes]}."""
    arcs = {}
    for index, (_, edges) in enumerate(states):
        for out in edges:
            for edge in ("rise", "fall"):
                arcs.setdefault((out, edge), []).append(index)
    return arcs


def swinging(states, screened):
    """The states in which a held output crossed 50 % at a screened corner: {(output, edge): [indexes]}.

    Each such edge must belong to an arc that the function gives the pin.
    """
    arcs, found = arcs_of(states), {}
    for (index, _), figures in sorted(screened.items()):
        for key, figure in figures.items():
            if isinstance(key, tuple) and "held" in figure:
                if key not in arcs:
                    raise CharError(f"{key[0]} crosses 50 % and comes back in state {states[index][0]}, "
                                    f"but the function gives it no arc from this pin")
                if index not in found.setdefault(key, []):
                    found[key].append(index)
    return found


def table_points():
    """Every point of the tables that the screen did not run."""
    return [(i, j) for i in range(len(SLEWS)) for j in range(len(LOAD_STEPS)) if (i, j) not in SCREEN]


def predicted(screened, index, arc, key, point):
    """A state's figure at a table point, bilinear in the table's indexes between the screened corners.

    A held output that crossed 50 % at only some corners takes, at the others, the largest
    figure that it gave there, so that its state is rather run than passed over.
    """
    last_i, last_j = len(SLEWS) - 1, len(LOAD_STEPS) - 1
    u, v = point[0] / last_i, point[1] / last_j
    found = [screened[(index, corner)][arc][key] for corner in SCREEN if arc in screened[(index, corner)]]
    if not found:
        raise CharError(f"state {index} has no {'/'.join(arc)} at any screened corner")

    def at(i, j):
        figures = screened[(index, (i, j))]
        return figures[arc][key] if arc in figures else max(found)

    return ((1 - u) * (1 - v) * at(0, 0) + (1 - u) * v * at(0, last_j)
            + u * (1 - v) * at(last_i, 0) + u * v * at(last_i, last_j))


def choose(states, screened):
    """The states to run at each table point, and the predicted leads that found no room.

    A pin with no more sensitising states than output arcs and edges runs every state at
    every point. Otherwise each point runs, for each arc and edge, the state whose delay
    the screened corners predict slowest there. The swings of a held output form arcs of
    their own, so the slowest swinging state of each runs as well. A state whose predicted
    transition leads every one run for that arc by more than RUN_LEAD is run too, largest
    lead first, while the point holds no more states than the pin has arcs and edges.
    Leads past the margin but not past RUN_LEAD, and those that find no room, are returned
    instead: running every lead past the margin took cmp42_2's characterisation past CI's
    hour.
    """
    arcs = arcs_of(states)
    swings = swinging(states, screened)
    points = table_points()
    if len(states) <= len(arcs):
        every = list(range(len(states)))
        return {point: every for point in points}, []
    room = len(arcs) + len(swings)
    chosen, left_out = {}, []
    for point in points:
        def guess(index, arc, key):
            return predicted(screened, index, arc, key, point)

        running = []
        for arc, candidates in [*arcs.items(), *swings.items()]:
            slowest = max(candidates, key=lambda index: (guess(index, arc, "delay"), -index))
            if slowest not in running:
                running.append(slowest)
        leads = []
        for arc, candidates in arcs.items():
            leader = max(candidates, key=lambda index: (guess(index, arc, "transition"), -index))
            kept = max(guess(index, arc, "transition") for index in running if index in candidates)
            lead = guess(leader, arc, "transition") / kept - 1
            if leader not in running and lead > DISAGREE:
                leads.append((lead, arc, leader))
        for lead, arc, leader in sorted(leads, key=lambda item: (-item[0], item[2])):
            if leader in running:
                continue
            if lead > RUN_LEAD and len(running) < room:
                running.append(leader)
            else:
                left_out.append({"arc": list(arc), "state": leader, "figure": "transition",
                                 "point": list(point), "lead": lead})
        chosen[point] = sorted(running)
    return chosen, left_out


def leakage_job(cell, job, corner, netlist, folder, started):
    lines = [f"* {job.cell} leakage at {corner.name}", spice.header(corner),
             f".include {Path(netlist).resolve()}", f"Vdd vdd 0 {corner.vdd}"]
    lines += [f"V{p.lower()} {p.lower()} 0 dc 0" for p in cell.inputs]
    lines += [dut(cell, job.cell, netlist), ".end", ""]
    session = Session("\n".join(lines), folder, "leakage")
    states = []
    try:
        for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
            state = dict(zip(cell.inputs, bits))
            commands = [f"alter V{p.lower()} dc = {v * corner.vdd}" for p, v in state.items()]
            commands += ["op", "let leak = -i(vdd) * " + str(corner.vdd), spice.echo("leak")]
            value = spice.figures(session.command(commands), ["leak"])["leak"]
            states.append((state, value))
    finally:
        session.close()
    return {"job": job, "leakage": states, "transients": 0, "seconds": time.monotonic() - started}


# ASSEMBLY
def assemble(name, cell, area, results):
    """The cell's entry of the results that the Liberty writer takes.

    Delay and energy come from the state with the slowest delay of those run at each
    point, and the transition is the slowest of every state run there, which may be
    another state. The screened corners ran every state.

    Where a held output crossed 50 % and came back, its arc is split by `when`: the states
    that move the output keep the function's sense and their own figures, and the states
    that hold it get an arc marked held, without energy, whose tables take every state's
    figures, its swings included, and whose sense covers both.
    """
    entry = {"area": area, "kind": cell.kind, "ports": [list(p) for p in cell.ports],
             "function": dict(cell.function), "pins": {}, "arcs": [], "leakage": {"states": []}}
    if cell.inputs:
        entry["loads"] = list(loads(name))
        entry["max_capacitance"] = {out: loads(name)[-1] for out in cell.outputs}
        entry["max_transition"] = SLEWS[-1]
    for result in results:
        if "leakage" in result:
            entry["leakage"]["states"] = [[state, value] for state, value in result["leakage"]]
            continue
        pin = result["job"].pin
        states = result["states"]
        charges = [(r["charge_rise"] + r["charge_fall"]) / 2 for (index, point), r
                   in result["screened"].items() if point == (0, 0)]
        entry["pins"][pin] = {"capacitance": max(charges) / spice.known_corners()[result["job"].corner].vdd}
        for out in cell.outputs:
            moving = [index for index, (_, edges) in enumerate(states) if out in edges]
            swings = {(after, key[1]) for figures in result["tables"].values() for key, figure in figures.items()
                      if isinstance(key, tuple) and key[0] == out for after in figure.get("held", ())}
            if not moving:
                if swings:
                    raise CharError(f"{name}: {out} crosses 50 % and comes back after {pin} moves, "
                                    f"but the function gives it no arc from {pin}")
                continue
            arc = {"related_pin": pin, "pin": out, "sense": sense(cell, pin, out)}
            if not swings:
                entry["arcs"].append({**arc, **arc_tables(name, result, out, range(len(states)), energy=True)})
                continue
            side = [other for other in cell.inputs if other != pin]
            held_states = [levels for levels in itertools.product((0, 1), repeat=len(side))
                           if out in held(cell, dict(zip(side, levels)), pin)]
            moved_states = [levels for levels in itertools.product((0, 1), repeat=len(side))
                            if levels not in held_states]
            entry["arcs"].append({**arc, "when": condition(side, moved_states),
                                  **arc_tables(name, result, out, moving, energy=True)})
            entry["arcs"].append({**arc, "sense": sense_of(swings | function_pairs(cell, pin, out)),
                                  "when": condition(side, held_states), "held": True,
                                  **arc_tables(name, result, out, range(len(states)), energy=False)})
    return entry


def arc_tables(name, result, out, allowed, energy):
    """Delay, transition and, if asked, energy tables of one output from the allowed states that ran."""
    states, pin, tables = result["states"], result["job"].pin, {}
    for edge in ("rise", "fall"):
        delays, slews, energies = [], [], []
        for i in range(len(SLEWS)):
            row_d, row_s, row_e = [], [], []
            for j in range(len(LOAD_STEPS)):
                run = range(len(states)) if (i, j) in SCREEN else result["chosen"][(i, j)]
                figures = [found[(out, edge)] for index in run if index in allowed
                           and (out, edge) in (found := result["tables"][(index, (i, j))])]
                if not figures:
                    raise CharError(f"{name} {pin} to {out} {edge}: no state run at {(i, j)}")
                worst = max(figures, key=lambda figure: figure["delay"])
                row_d.append(worst["delay"])
                row_s.append(max(figure["transition"] for figure in figures))
                row_e.append(worst["energy"])
            delays.append(row_d)
            slews.append(row_s)
            energies.append(row_e)
        tables[f"cell_{edge}"], tables[f"{edge}_transition"] = delays, slews
        if energy:
            tables[f"{edge}_energy"] = energies
    return tables


def function_pairs(cell, pin, out):
    """(pin's edge, output's edge) of every change of the output that the function gives."""
    return {(after, edge if after == "rise" else opposite(edge))
            for _, edges in sensitising(cell, pin) if out in edges for edge in (edges[out],)
            for after in ("rise", "fall")}


def sense_of(pairs):
    """The timing sense that covers every (input edge, output edge) pair."""
    if not pairs:
        raise CharError("no edge to give a sense")
    same = any(after == edge for after, edge in pairs)
    other = any(after != edge for after, edge in pairs)
    return "non_unate" if same and other else "positive_unate" if same else "negative_unate"


def condition(pins, states):
    """A `when` that holds in exactly the given levels of the pins, as a sum of their minterms."""
    if not states or len(states) == 2 ** len(pins):
        raise CharError(f"a condition on {', '.join(pins) or 'no pin'} must hold in some states and not in all")
    return " | ".join("&".join(pin if level else f"!{pin}" for pin, level in zip(pins, levels))
                      for levels in sorted(states))


def jobs_for(names, library, corner):
    jobs = []
    for name in names:
        cell = library[name]
        jobs += [Job(name, corner, pin) for pin in cell.inputs]
        jobs.append(Job(name, corner, ""))
    return jobs


def job_cost(job, library):
    """A rough figure for ordering jobs: planned transients times the cell's pins."""
    cell = library[job.cell]
    if not job.pin:
        return 0
    states = sensitising(cell, job.pin)
    arcs = arcs_of(states)
    planned = len(SCREEN) * len(states) + min(len(states), len(arcs)) * len(table_points())
    return planned * len(cell.ports)


def characterise(corner_names, names=None, workers=None):
    """Results of every corner, by corner name, from one pool that starts the longest jobs first.

    One pool for every corner keeps the cores busy to the end, which a pool for each
    corner does not while its last long job runs alone.
    """
    library = library_cells()
    names = names or sorted(library)
    check_budget({n: library[n] for n in names})
    all_corners = spice.known_corners()
    unknown = [c for c in corner_names if c not in all_corners]
    if unknown:
        raise CharError(f"unknown corners: {', '.join(unknown)}")
    workers = workers or int(os.environ.get("ITSEL_JOBS") or len(os.sched_getaffinity(0)))
    jobs = [job for corner_name in corner_names for job in jobs_for(names, library, corner_name)]
    jobs.sort(key=lambda job: -job_cost(job, library))
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(run_job, jobs))
    from ..layout.lef import abstract
    areas = {}
    for name in names:
        width, height, *_ = abstract(ROOT / "build" / "gds" / f"{name}.gds", name, dict(library[name].ports))
        areas[name] = round(width * height, 6)
    found = {}
    for corner_name in corner_names:
        by_cell = {}
        for result in done:
            if result["job"].corner == corner_name:
                by_cell.setdefault(result["job"].cell, []).append(result)
        results = {"library": "itsel", "corner": vars(all_corners[corner_name]), "slews": list(SLEWS),
                   "cells": {}}
        for name in names:
            results["cells"][name] = assemble(name, library[name], areas[name], by_cell[name])
        counts = {name: sum(r["transients"] for r in by_cell[name]) for name in names}
        print(f"char {corner_name}: {sum(counts.values())} transients, "
              + ", ".join(f"{name} {count}" for name, count in counts.items()), flush=True)
        check_counts(counts)
        results["transients"] = counts
        results["left_out"] = {f"{r['job'].cell}/{r['job'].pin}": r["left_out"]
                               for cell_results in by_cell.values() for r in cell_results if r.get("left_out")}
        found[corner_name] = results
    print(f"char: {len(jobs)} jobs in {time.monotonic() - started:.1f} s on {workers} workers", flush=True)
    return found


def check_counts(counts):
    """The transients that were run, retries and added states included, against the budgets."""
    for name, count in counts.items():
        if count > CELL_BUDGETS.get(name, LIBRARY_BUDGET):
            raise CharError(f"{name} ran {count} transients, over its budget")
    if sum(counts.values()) > LIBRARY_BUDGET:
        raise CharError(f"the library ran {sum(counts.values())} transients, "
                        f"over the budget of {LIBRARY_BUDGET}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsel.char")
    parser.add_argument("--corner", action="append",
                        help="default: every corner of the specification; the pvt corners by name")
    parser.add_argument("--run", default="make liberty", help="the run that the Liberty names")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    from .liberty import file_name, liberty
    found = characterise(args.corner or list(spice.corners()), args.cells or None)
    for corner, results in found.items():
        results["run"] = args.run
        BUILD.mkdir(parents=True, exist_ok=True)
        (BUILD / f"{corner}.json").write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
        (ROOT / "build" / "lib").mkdir(parents=True, exist_ok=True)
        (ROOT / "build" / "lib" / file_name(results)).write_text(liberty(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
