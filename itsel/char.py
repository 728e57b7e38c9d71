"""Characterisation of the library's cells with our own ngspice runs.

One ngspice session serves one (cell, corner, related pin) job and loads the models
once. Python drives it through ngspice's pipe mode, so the states that the screen finds
slowest choose the full tables within the same session. Every point is one transient
in which the related pin rises and then falls, and every output is measured in it.
"""

import argparse
import itertools
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .library import ROOT, cells as library_cells
from .liberty import check_expression

BUILD = ROOT / "build" / "char"
EXTRACTED = ROOT / "build" / "extracted"

# TABLES
SLEWS = (5e-12, 16e-12, 50e-12, 160e-12, 500e-12)  # 20 to 80 %
LOAD_STEPS = (0.25e-15, 0.75e-15, 2.25e-15, 6.75e-15, 20e-15)   # times the drive
SCREEN = ((0, 0), (0, 4), (4, 0), (4, 4))
TOP = (4, 4)
DISAGREE = 0.02                                      # another screened corner's slowest state must lead by this
RAMP_SHARE = 0.6                                     # 20 to 80 % of a straight 0 to 100 % ramp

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


# DECKS
def dut(cell, name, netlist):
    """The instance line of the cell, its ports wired to the deck's nodes."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CharError(f"no .subckt {name} in its netlist")
    nodes = []
    for port in match.group(1).split():
        if port.upper() in SUPPLIES:
            nodes.append(SUPPLIES[port.upper()])
        elif port in cell.inputs or port in cell.outputs:
            nodes.append(port.lower())
        else:
            raise CharError(f"{name}: port {port} is no pin of the cell")
    missing = [pin for pin in cell.inputs + cell.outputs if pin not in match.group(1).split()]
    if missing:
        raise CharError(f"{name}: its netlist has no port {', '.join(missing)}")
    return f"Xdut {' '.join(nodes)} {name}"


def job_deck(cell, name, netlist, corner, pin):
    """The circuit of one job: the related pin and side inputs as parameters, a load on each output."""
    vdd = corner.vdd
    lines = [f"* {name} {pin} at {corner.name}", spice.header(corner),
             f".include {Path(netlist).resolve()}",
             ".param full=100p t1=100p t2=1n cload=1f",
             *(f".param v_{p.lower()}=0" for p in cell.inputs if p != pin),
             f"Vdd vdd 0 {vdd}",
             f"Vpin {pin.lower()} 0 pwl(0 0 {{t1}} 0 {{t1+full}} {vdd} {{t2}} {vdd} {{t2+full}} 0)",
             *(f"V{p.lower()} {p.lower()} 0 dc {{v_{p.lower()}*{vdd}}}" for p in cell.inputs if p != pin),
             dut(cell, name, netlist),
             *(f"Cload_{o.lower()} {o.lower()} 0 {{cload}}" for o in cell.outputs),
             ".end", ""]
    return "\n".join(lines)


def window(slew, load):
    """Time from an input edge until every output has settled, with margin."""
    full = slew / RAMP_SHARE
    return 2 * full + 0.5e-9 + 30e-12 * load * 1e15


def point_commands(cell, pin, state, edges, slew, load, vdd):
    """Commands of one transient and the names of the figures it prints."""
    full = slew / RAMP_SHARE
    wide = window(slew, load)
    t1 = 100e-12
    t2 = t1 + full + wide
    stop = t2 + full + wide
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    node = pin.lower()
    lines = [f"alterparam full={full:.6g}", f"alterparam t1={t1:.6g}", f"alterparam t2={t2:.6g}",
             f"alterparam cload={load:.6g}"]
    lines += [f"alterparam v_{p.lower()}={v}" for p, v in state.items()]
    lines += ["reset", "save " + " ".join([f"v({node})"] + [f"v({o.lower()})" for o in cell.outputs]
                                            + ["i(vdd)", "i(vpin)"]),
              f"tran {max(1e-12, min(full / 10, 10e-12)):.4g} {stop:.6g}"]
    names = []
    for number, (start, end, in_edge) in enumerate(((t1, t2, "rise"), (t2, stop, "fall")), 1):
        begin = start - 1e-12
        for out, rising_edge in edges.items():
            edge = rising_edge if in_edge == "rise" else opposite(rising_edge)
            first, last = (low, high) if edge == "rise" else (high, low)
            out_node = out.lower()
            lines += [
                f"meas tran d{number}_{out} trig v({node}) val={half:.6g} {in_edge}=1 td={begin:.6g} "
                f"targ v({out_node}) val={half:.6g} {edge}=1 td={begin:.6g}",
                f"meas tran s{number}_{out} trig v({out_node}) val={first:.6g} {edge}=1 td={begin:.6g} "
                f"targ v({out_node}) val={last:.6g} {edge}=1 td={begin:.6g}"]
            names += [f"d{number}_{out}", f"s{number}_{out}"]
        lines += [f"meas tran q{number} integ i(vdd) from={begin:.6g} to={end - 1e-12:.6g}",
                  f"meas tran c{number} integ i(vpin) from={begin:.6g} to={end - 1e-12:.6g}",
                  f"meas tran l{number} find i(vdd) at={end - 2e-12:.6g}"]
        names += [f"q{number}", f"c{number}", f"l{number}"]
    lines += [spice.echo(n) for n in names] + ["destroy all"]
    return lines, names, (t1, t2, stop)


def measure_point(session, cell, pin, state, edges, slew, load, vdd):
    lines, names, (t1, t2, stop) = point_commands(cell, pin, state, edges, slew, load, vdd)
    values = spice.figures(session.command(lines), names)
    session.transients += 1
    result = {}
    for number, in_edge, span in ((1, "rise", t2 - t1), (2, "fall", stop - t2)):
        rising = [o for o, e in edges.items() if (e == "rise") == (in_edge == "rise")]
        energy = -values[f"q{number}"] * vdd + values[f"l{number}"] * vdd * span
        energy -= len(rising) * load * vdd * vdd
        toggled = len(edges)
        for out, rising_edge in edges.items():
            edge = rising_edge if in_edge == "rise" else opposite(rising_edge)
            delay, transition = values[f"d{number}_{out}"], values[f"s{number}_{out}"]
            if delay <= 0 or transition <= 0:
                raise CharError(f"{pin} to {out} {edge}: delay {delay}, transition {transition}")
            # An input edge that moves several outputs shares its energy among them.
            result[(out, edge)] = {"delay": delay, "transition": transition, "energy": energy / toggled}
        result[f"charge_{in_edge}"] = abs(values[f"c{number}"])
    return result


# JOBS
@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    pin: str                                         # "" for the leakage job


def run_job(job):
    """Screen, choose and tabulate one related pin; returns plain data for the assembler."""
    cell = library_cells()[job.cell]
    corner = spice.corners()[job.corner]
    netlist = EXTRACTED / f"{job.cell}.spice"
    if not netlist.is_file():
        raise CharError(f"{netlist} is missing; run make extract")
    folder = BUILD / job.corner / job.cell / (job.pin or "leakage")
    started = time.monotonic()
    if not job.pin:
        return leakage_job(cell, job, corner, netlist, folder, started)
    session = Session(job_deck(cell, job.cell, netlist, corner, job.pin), folder, "job")
    slews, table_loads = SLEWS, loads(job.cell)
    try:
        states = sensitising(cell, job.pin)
        screened = {}
        for index, (state, edges) in enumerate(states):
            for point in SCREEN:
                screened[(index, point)] = measure_point(session, cell, job.pin, state, edges,
                                                         slews[point[0]], table_loads[point[1]],
                                                         corner.vdd)
        chosen = choose(states, screened)
        tables = {}
        for index in sorted({i for indexes in chosen.values() for i in indexes}):
            state, edges = states[index]
            for i, j in itertools.product(range(len(slews)), range(len(table_loads))):
                if (i, j) in SCREEN:
                    tables[(index, (i, j))] = screened[(index, (i, j))]
                else:
                    tables[(index, (i, j))] = measure_point(session, cell, job.pin, state, edges,
                                                            slews[i], table_loads[j], corner.vdd)
    finally:
        session.close()
    seconds = time.monotonic() - started
    print(f"char {job.corner} {job.cell} {job.pin}: {session.transients} transients, "
          f"{seconds:.1f} s, {seconds / max(session.transients, 1):.2f} s each", flush=True)
    return {"job": job, "states": states, "chosen": chosen, "tables": tables, "screened": screened,
            "transients": session.transients, "seconds": seconds}


def choose(states, screened):
    """The states whose full tables an output arc and edge needs (see Architecture changes).

    A pin with no more sensitising states than output arcs and edges runs every state in
    full, which the budget already allows, so its tables hold the slowest state at every
    point and not only at the screened corners.
    """
    arcs = {}
    for index, (_, edges) in enumerate(states):
        for out in edges:
            for edge in ("rise", "fall"):
                arcs.setdefault((out, edge), []).append(index)
    if len(states) <= len(arcs):
        return {arc: list(candidates) for arc, candidates in arcs.items()}
    chosen = {}
    for arc, candidates in arcs.items():
        def delay(index, point):
            return screened[(index, point)][arc]["delay"]
        best = max(candidates, key=lambda index: (delay(index, TOP), -index))
        picked = [best]
        for point in SCREEN:
            leader = max(candidates, key=lambda index: (delay(index, point), -index))
            if leader not in picked and delay(leader, point) > delay(best, point) * (1 + DISAGREE):
                picked.append(leader)
        chosen[arc] = picked
    return chosen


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
    """The cell's entry of the results that the Liberty writer takes."""
    entry = {"area": area, "kind": cell.kind, "ports": [list(p) for p in cell.ports],
             "function": dict(cell.function), "pins": {}, "arcs": [], "leakage": {"states": []}}
    if cell.function:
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
        entry["pins"][pin] = {"capacitance": max(charges) / spice.corners()[result["job"].corner].vdd}
        for out in cell.outputs:
            if not any(out in edges for _, edges in states):
                continue
            arc = {"related_pin": pin, "pin": out, "sense": sense(cell, pin, out)}
            for edge, delay_key, slew_key, energy_key in (("rise", "cell_rise", "rise_transition", "rise_energy"),
                                                          ("fall", "cell_fall", "fall_transition", "fall_energy")):
                picked = result["chosen"][(out, edge)]
                delays, slews, energies = [], [], []
                for i in range(len(SLEWS)):
                    row_d, row_s, row_e = [], [], []
                    for j in range(len(LOAD_STEPS)):
                        worst = max((result["tables"][(index, (i, j))][(out, edge)] for index in picked),
                                    key=lambda figures: figures["delay"])
                        row_d.append(worst["delay"])
                        row_s.append(worst["transition"])
                        row_e.append(worst["energy"])
                    delays.append(row_d)
                    slews.append(row_s)
                    energies.append(row_e)
                arc[delay_key], arc[slew_key], arc[energy_key] = delays, slews, energies
            entry["arcs"].append(arc)
    return entry


def jobs_for(names, library, corner):
    jobs = []
    for name in names:
        cell = library[name]
        jobs += [Job(name, corner, pin) for pin in cell.inputs]
        jobs.append(Job(name, corner, ""))
    return jobs


def characterise(corner_name, names=None, workers=None):
    library = library_cells()
    names = names or sorted(library)
    check_budget({n: library[n] for n in names})
    corner = spice.corners()[corner_name]
    workers = workers or int(os.environ.get("ITSEL_JOBS") or len(os.sched_getaffinity(0)))
    jobs = jobs_for(names, library, corner_name)
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(run_job, jobs))
    by_cell = {}
    for result in done:
        by_cell.setdefault(result["job"].cell, []).append(result)
    from .lef import abstract
    results = {"library": "itsel", "corner": vars(corner), "slews": list(SLEWS), "cells": {}}
    for name in names:
        width, height, *_ = abstract(ROOT / "build" / "gds" / f"{name}.gds", name, dict(library[name].ports))
        results["cells"][name] = assemble(name, library[name], round(width * height, 6), by_cell[name])
    count = sum(r["transients"] for r in done)
    print(f"char {corner_name}: {count} transients in {time.monotonic() - started:.1f} s "
          f"on {workers} workers", flush=True)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsel.char")
    parser.add_argument("--corner", action="append", help="default: every corner of the specification")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    from .liberty import file_name, liberty
    for corner in args.corner or list(spice.corners()):
        results = characterise(corner, args.cells or None)
        BUILD.mkdir(parents=True, exist_ok=True)
        (BUILD / f"{corner}.json").write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
        (ROOT / "build" / "lib").mkdir(parents=True, exist_ok=True)
        (ROOT / "build" / "lib" / file_name(results)).write_text(liberty(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
