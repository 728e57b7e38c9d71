import argparse
import functools
import io
import itertools
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from ..char.netlist import lanes
from ..char.timing import TimingError, pair_tables, parse, table_of
from ..layout.library import CONFIG, ROOT, LibraryError, cells, entries
from ..layout.template import TEMPLATE

LIB = ROOT / "lib"
GDS = ROOT / "build" / "gds"
OUTPUT = ROOT / "doc" / "datasheets"
CASES = ROOT / "tests" / "cases" / "datasheets"
CASE_CELL = "inv_4"                                  # the page that tests/test_datasheet.py rebuilds
COMMAND = "make datasheets"
GENERATOR = "itsel/study/datasheet.py"
PLOTTED = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
DRAWING = ("itsel/layout/draw.py", "itsel/layout/gds.py", "itsel/layout/template.py")
BOUNDARY = (235, 4)
PNG_LIMIT = 100_000                                  # bytes
PIXELS_PER_UM = 70
PLOT_PIXELS = 1400                                   # height of the tallest timing plot
SLEW = 0.05                                          # ns, the output resistance's input slew
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("rise_power", "fall_power")

# KIT CELLS
# Each family names the kit's function of its cell, whose _1 and _2 the page sets beside it.
KIT_LIBRARY = "sky130_fd_sc_hd"
KIT_SIZES = (1, 2)


class DatasheetError(RuntimeError):
    pass


# LIBERTY TEXT
def group_end(text, opening, where):
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return position + 1
    raise DatasheetError(f"{where}: a group opened at character {opening} is never closed")


# Every page slices the same few Liberty files, the kit's 13 MB each, so each is read once.
@functools.lru_cache(maxsize=4)
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def liberty_slice(path, names):
    """The library header of a Liberty file with only the named cells' groups, as Liberty text."""
    text = read_text(Path(path))
    first = re.search(r"^[ \t]*cell\s*\(", text, re.M)
    if not first:
        raise DatasheetError(f"{path} holds no cell")
    parts = [text[:first.start()].rstrip()]
    for name in names:
        found = re.search(rf'^[ \t]*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text, re.M)
        if not found:
            raise DatasheetError(f"{path} has no cell {name}")
        parts.append(text[found.start():group_end(text, found.end() - 1, str(path))])
    return "\n".join(parts) + "\n}\n"


def first_line(path):
    try:
        with open(path) as handle:
            return handle.readline().strip()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def parsed(text, where):
    try:
        return parse(text, where)
    except TimingError as error:
        raise DatasheetError(str(error)) from None


def read_library(text, where):
    """The cells of a Liberty text by name, once its units are those the page prints."""
    library = parsed(text, where)
    units = library.attributes
    for key, unit in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("leakage_power_unit", "1nW")):
        if units.get(key) != unit:
            raise DatasheetError(f"{where}: {key} is {units.get(key)!r}, expected {unit}")

    # Energy in internal_power is in voltage_unit times the load unit, pJ here.
    load = [part.strip().strip('"') for part in units.get("capacitive_load_unit", "").split(",")]
    if len(load) != 2 or load[1].lower() != "pf" or not re.fullmatch(r"1(\.0*)?", load[0]):
        raise DatasheetError(f"{where}: capacitive_load_unit is {units.get('capacitive_load_unit')!r}, "
                             "expected 1 pf")
    return {group.name: group for group in library.groups if group.kind == "cell"}


def only_cell(text, name, where):
    found = read_library(text, where)
    if name not in found:
        raise DatasheetError(f"{where} has no cell {name}")
    return found[name]


def thresholds(text, where):
    """Percentages of the supply for delay and for the start and end of a transition."""
    attributes = parsed(text, where).attributes
    found = []
    for key in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                "slew_upper_threshold_pct"):
        levels = {attributes.get(f"{key}_{edge}") for edge in ("rise", "fall")}
        if len(levels) != 1 or None in levels:
            raise DatasheetError(f"{where}: {key}_rise and {key}_fall are {sorted(map(str, levels))}")
        found.append(levels.pop())
    if found[0] != found[1]:
        raise DatasheetError(f"{where}: delay runs from {found[0]} % of the input to {found[1]} % of the output")
    return found[0], found[2], found[3]


def pins_of(cell):
    return {group.name: group for group in cell.groups if group.kind == "pin"}


def value(group, key, where):
    if key not in group.attributes:
        raise DatasheetError(f"{where} has no {key}")
    try:
        return float(group.attributes[key])
    except ValueError:
        raise DatasheetError(f"{where}: {key} {group.attributes[key]!r} is not a number") from None


def tables_of(group, kinds, where):
    try:
        return {g.kind: table_of(g, f"{where} {g.kind}") for g in group.groups if g.kind in kinds}
    except TimingError as error:
        raise DatasheetError(str(error)) from None


def state_of(when, inputs, where):
    levels = {}
    for term in when.split("&"):
        term = term.strip()
        levels[term.lstrip("!")] = 0 if term.startswith("!") else 1
    if set(levels) != set(inputs):
        raise DatasheetError(f"{where}: leakage state {when!r} does not set exactly {', '.join(inputs)}")
    return tuple(levels[pin] for pin in inputs)


def read_cell(cell, facts, where):
    """Area, input capacitance, leakage by state and the tables of every arc of our cell."""
    name = facts["cell"]
    inputs = [p for p, d in facts["ports"] if d == "input"]
    outputs = [p for p, d in facts["ports"] if d == "output"]
    pins = pins_of(cell)
    if set(pins) != set(inputs + outputs):
        raise DatasheetError(f"{where}: {name} has pins {sorted(pins)}, the library declares "
                             f"{sorted(inputs + outputs)}")
    found = {"area": value(cell, "area", f"{where} {name}"),
             "mean_leakage": value(cell, "cell_leakage_power", f"{where} {name}"),
             "capacitance": {}, "leakage": {}, "arcs": {}, "split": []}
    for pin in inputs:
        found["capacitance"][pin] = value(pins[pin], "capacitance", f"{where} {name}/{pin}")

    # LEAKAGE
    for group in (g for g in cell.groups if g.kind == "leakage_power"):
        state = state_of(group.attributes.get("when", ""), inputs, f"{where} {name}")
        found["leakage"][state] = value(group, "value", f"{where} {name} leakage")
    if not inputs:
        found["leakage"][()] = found["mean_leakage"]
    missing = [s for s in itertools.product((0, 1), repeat=len(inputs)) if s not in found["leakage"]]
    if missing:
        raise DatasheetError(f"{where}: {name} has no leakage at {len(missing)} input states, "
                             f"such as {dict(zip(inputs, missing[0]))}")

    # ARCS
    for pin in outputs:
        group = pins[pin]
        function = group.attributes.get("function")
        if function != facts["function"][pin]:
            raise DatasheetError(f"{where}: {name}/{pin} has function {function!r}, the library "
                                 f"declares {facts['function'][pin]!r}")
        # Timing groups of one pair under different `when` conditions are shown as one arc,
        # each entry the larger of theirs.
        by_related = {}
        for timing in (g for g in group.groups if g.kind == "timing"):
            related = timing.attributes.get("related_pin")
            label = f"{where} {name} {related} to {pin}"
            if set(tables_of(timing, DELAYS, label)) != set(DELAYS):
                raise DatasheetError(f"{label}: expected a timing group with {', '.join(DELAYS)}")
            by_related.setdefault(related, []).append(timing)
        for related, timings in by_related.items():
            label = f"{where} {name} {related} to {pin}"
            try:
                found["arcs"][(related, pin)] = pair_tables(timings, DELAYS, label)
            except TimingError as error:
                raise DatasheetError(f"{label}: expected one timing group, or one under each `when` ({error})") from None
            if len(timings) > 1:
                found["split"].append((related, pin))
        for power in (g for g in group.groups if g.kind == "internal_power"):
            related = power.attributes.get("related_pin")
            label = f"{where} {name} {related} to {pin}"
            tables = tables_of(power, ENERGIES, label)
            if (related, pin) not in found["arcs"] or set(tables) != set(ENERGIES):
                raise DatasheetError(f"{label}: internal_power without its arc or its tables")
            found["arcs"][(related, pin)].update(tables)
    for arc, tables in found["arcs"].items():
        if set(ENERGIES) - set(tables):
            raise DatasheetError(f"{where} {name} {arc[0]} to {arc[1]}: no internal_power")
    if facts["kind"] == "logic" and not all(any(p == pin for _, p in found["arcs"]) for pin in outputs):
        raise DatasheetError(f"{where}: an output of {name} has no arc")
    order = [(r, p) for p in outputs for r in inputs if (r, p) in found["arcs"]]
    found["arcs"] = {arc: found["arcs"][arc] for arc in order}
    return found


def kit_cell(cell, pins, where):
    """Functions and the delay tables of each arc of a kit cell, in our pin names.

    The kit splits a non-unate arc into a positive-unate and a negative-unate timing group,
    so an arc can hold several tables of one kind.
    """
    found = {"functions": {}, "arcs": {}}
    for pin, group in pins_of(cell).items():
        if group.attributes.get("direction") != "output":
            continue
        if pin not in pins:
            raise DatasheetError(f"{where}: output {pin} has no counterpart in our cell")
        found["functions"][pins[pin]] = group.attributes.get("function", "")
        for timing in (g for g in group.groups if g.kind == "timing"):
            if timing.attributes.get("timing_type", "combinational") != "combinational":
                continue
            for related in timing.attributes.get("related_pin", "").split():
                if related not in pins:
                    raise DatasheetError(f"{where}: input {related} has no counterpart in our cell")
                arc = found["arcs"].setdefault((pins[related], pins[pin]), {"cell_rise": [], "cell_fall": []})
                tables = tables_of(timing, ("cell_rise", "cell_fall"), f"{where} {related} to {pin}")
                for kind, table in tables.items():
                    arc[kind].append(table)
    return found


# FIGURES
def truth_table(inputs, outputs, function):
    """(input levels, output levels) for every input state, the first input the most significant."""
    rows = []
    for state in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, state))
        rows.append((state, tuple(lanes(function[pin], levels, 1) for pin in outputs)))
    return rows


def nearest(axis, target):
    return min(range(len(axis)), key=lambda index: abs(axis[index] - target))


def resistance(table, slew=SLEW):
    """kΩ from the delay step between the two largest loads at the slew nearest the given one.

    A step of delay in ns over a step of load in pF is in kΩ, and ln 2 turns the 50 % point
    of an RC step into R.
    """
    row = table.values[nearest(table.slews, slew)]
    return (row[-1] - row[-2]) / (table.loads[-1] - table.loads[-2]) / math.log(2)


def resistance_point(table, slew=SLEW):
    return table.slews[nearest(table.slews, slew)], table.loads[-2], table.loads[-1]


# FORMATS
def ps(ns):
    return f"{ns * 1e3:.1f}"


def short_ps(ns):
    return f"{ns * 1e3:.4g}"


def ff(pf):
    return f"{pf * 1e3:.2f}"


def short_ff(pf):
    return f"{pf * 1e3:.4g}"


def fj(pj):
    return f"{pj * 1e3:.1f}"


def nw(value):
    return f"{value:#.3g}"


def sites_text(count):
    return f"{count} site" if count == 1 else f"{count} sites"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + list(rows):
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def run_of(entry):
    if not entry["commit"]:
        return "no commit yet"
    return f"commit {entry['commit']}" + (", with uncommitted changes" if entry["changed"] else "")


def liberty_runs(facts):
    """Our Liberty files at tt and ss, each with the commit that last changed it."""
    return " and ".join(f"{facts['liberty'][c]['path']} ({run_of(facts['liberty'][c])})" for c in PLOTTED)


def arc_name(arc):
    return f"{arc[0]} to {arc[1]}"


# PAGE
def read_facts(facts):
    """Every figure of the page, read from the facts' Liberty and layout, with their checks."""
    name = facts["cell"]
    ours = {}
    for corner, liberty in facts["liberty"].items():
        ours[corner] = read_cell(only_cell(liberty["text"], name, liberty["path"]), facts, liberty["path"])
    if set(ours) != set(PLOTTED):
        raise DatasheetError(f"{name}: Liberty at {', '.join(sorted(ours))}, expected {', '.join(PLOTTED)}")
    tt, ss = ours["tt"], ours["ss"]
    if set(tt["arcs"]) != set(ss["arcs"]):
        raise DatasheetError(f"{name}: the arcs at tt and ss differ")
    axes = {(tuple(t.slews), tuple(t.loads)) for found in ours.values() for tables in found["arcs"].values()
            for t in tables.values()}
    if len(axes) > 1:
        raise DatasheetError(f"{name}: the tables do not share one set of slews and loads")
    tt["thresholds"] = thresholds(facts["liberty"]["tt"]["text"], facts["liberty"]["tt"]["path"])

    # LAYOUT
    layout, site = facts["layout"], facts["site"]
    sites = layout["width"] / site["width"]
    if abs(sites - round(sites)) > 1e-6 or abs(layout["height"] - site["height"]) > 1e-6:
        raise DatasheetError(f"{layout['path']}: {layout['width']:g} x {layout['height']:g} um is not "
                             f"a whole number of {site['name']} sites")
    for corner, found in ours.items():
        if abs(found["area"] - layout["width"] * layout["height"]) > 1e-3:
            raise DatasheetError(f"{name}: area {found['area']:g} um2 at {corner}, the layout is "
                                 f"{layout['width']:g} x {layout['height']:g} um")

    # KIT
    kit = {}
    if facts["kit"]:
        inputs = [p for p, d in facts["ports"] if d == "input"]
        outputs = [p for p, d in facts["ports"] if d == "output"]
        ours_table = truth_table(inputs, outputs, facts["function"])
        for corner, liberty in facts["kit"]["liberty"].items():
            # The test's case names the kit's Liberty and reads it from the PDK, so no kit text is committed.
            text = liberty["text"] if "text" in liberty else liberty_slice(kit_liberty(PLOTTED[corner]),
                                                                           facts["kit"]["cells"])
            library = read_library(text, liberty["path"])
            for kit_name in facts["kit"]["cells"]:
                if kit_name not in library:
                    raise DatasheetError(f"{liberty['path']} has no cell {kit_name}")
                found = kit_cell(library[kit_name], facts["kit"]["pins"], f"{liberty['path']} {kit_name}")
                theirs = found["functions"]
                if set(theirs) != set(outputs):
                    raise DatasheetError(f"{kit_name} has outputs {sorted(theirs)}, {name} has {outputs}")
                for state, levels in ours_table:
                    values = {kit_pin: state[inputs.index(our_pin)]
                              for kit_pin, our_pin in facts["kit"]["pins"].items() if our_pin in inputs}
                    if tuple(lanes(theirs[pin], values, 1) for pin in outputs) != levels:
                        raise DatasheetError(f"{kit_name} differs from {name} at {dict(zip(inputs, state))}")
                if set(found["arcs"]) != set(tt["arcs"]):
                    raise DatasheetError(f"{kit_name} has arcs {sorted(found['arcs'])}, {name} has "
                                         f"{sorted(tt['arcs'])}")
                kit.setdefault(kit_name, {})[corner] = found
    return ours, kit


def header_lines(facts):
    name = facts["cell"]
    sources = [facts["liberty"][c]["path"] for c in PLOTTED] + [facts["layout"]["path"]]
    lines = [f".. Generated by `{COMMAND}` ({GENERATOR}) from {', '.join(sources[:-1])} and "
             f"{sources[-1]}; do not edit.", ""]
    lines += heading(name, "=")
    title = facts["schematic"]["title"]
    lines += [title if title.endswith(".") else f"{title}.", ""]
    return lines


def design_lines(facts, area):
    layout, site = facts["layout"], facts["site"]
    sites = round(layout["width"] / site["width"])
    devices = facts["schematic"]["devices"]
    holds = f"holds {len(devices)} devices" if devices else "holds no device"
    return [f"The cell is {layout['width']:.2f} um wide, {sites_text(sites)} of {site['name']} "
            f"({site['width']:.2f} x {site['height']:.2f} um), and {area:.3f} um² in area. Its "
            f"schematic ({facts['schematic']['path']}) {holds}.", ""]


def device_lines(facts):
    devices = facts["schematic"]["devices"]
    if not devices:
        return []
    lines = heading("Devices", "-")
    groups = {}
    for model, width, length in devices:
        groups[(model, width, length)] = groups.get((model, width, length), 0) + 1
    rows = [(model, count, f"{width:.2f}", f"{length:.2f}", f"{count * width:.2f}")
            for (model, width, length), count in sorted(groups.items())]
    lines += list_table(("Device", "Count", "W (um)", "L (um)", "Total W (um)"), rows)
    return lines


def layout_lines(facts):
    layout = facts["layout"]
    return heading("Layout", "-") + [
        f".. figure:: {facts['cell']}.png",
        f"   :alt: layout of {facts['cell']}",
        "",
        f"   {layout['path']} as `make layout` writes it from the drawing code of "
        f"{run_of(layout)}, drawn by KLayout with the kit's layer properties (sky130A.lyp) in "
        f"`{COMMAND}`.",
        ""]


def corner_lines(facts):
    lines = heading("Corners", "-")
    named = " and ".join(f"{label} ({corner})" for label, corner in PLOTTED.items())
    lead = "The figures above are"
    if facts["kind"] in ("tap", "fill"):
        lead = "The area above agrees with our Liberty"
    lines += [f"{lead} at {named}. The library has these Liberty files, each with its first line, "
              "which names the run that generated it, and the last commit that changed it.", ""]
    rows = [(entry["path"], f"``{entry['first_line']}``", run_of(entry)) for entry in facts["libraries"]]
    lines += list_table(("File", "First line", "Last change"), rows)
    return lines


def port_lines(facts, ours):
    lines = heading("Ports", "-")
    if not any(direction == "input" for _, direction in facts["ports"]):
        lines += list_table(("Port", "Direction"), facts["ports"])
        return lines + ["Every cell also has VDD and VSS.", ""]
    rows = []
    for port, direction in facts["ports"]:
        capacitance = [ff(ours[c]["capacitance"][port]) if direction == "input" else "" for c in PLOTTED]
        rows.append((port, direction, *capacitance))
    lines += list_table(("Port", "Direction", *(f"Capacitance at {c} (fF)" for c in PLOTTED)), rows)
    lines += ["Every cell also has VDD and VSS.", ""]
    return lines


def truth_lines(facts, ours):
    inputs = [p for p, d in facts["ports"] if d == "input"]
    outputs = [p for p, d in facts["ports"] if d == "output"]
    lines = heading("Truth table and leakage", "-")
    rows = []
    for state, levels in truth_table(inputs, outputs, facts["function"]):
        leakage = [nw(ours[c]["leakage"][state]) for c in PLOTTED]
        rows.append((*state, *levels, *leakage))
    lines += list_table((*inputs, *outputs, *(f"Leakage at {c} (nW)" for c in PLOTTED)), rows)
    if inputs and facts["schematic"]["diffusion_inputs"]:
        means = " and ".join(f"{nw(ours[c]['mean_leakage'])} nW at {c}" for c in PLOTTED)
        lines += ["Leakage is the VDD pin's, the mean over the input states, and leaves out what a high "
                  f"pass-gate input draws from its driver. The mean (cell_leakage_power) is {means}.", ""]
    elif inputs:
        means = " and ".join(f"{nw(ours[c]['mean_leakage'])} nW at {c}" for c in PLOTTED)
        lines += [f"The mean over the states (cell_leakage_power) is {means}.", ""]
    return lines


def timing_lines(facts, ours):
    name = facts["cell"]
    tt = ours["tt"]
    first = next(iter(tt["arcs"].values()))["cell_rise"]
    middle = len(first.slews) // 2
    shown = [first.slews[0], first.slews[middle], first.slews[-1]]
    delay, lower, upper = tt["thresholds"]
    lines = heading("Timing", "-")
    lines += [
        f".. figure:: {name}_timing.png",
        f"   :alt: delay and transition of {name} against load",
        "",
        f"   Delay and output transition against load at input slews of "
        f"{', '.join(short_ps(s) for s in shown[:-1])} and {short_ps(shown[-1])} ps, tt solid and ss "
        f"dashed, from {liberty_runs(facts)}, command `{COMMAND}`.",
        "",
        f"The table gives delay and output transition in ps at the {short_ps(first.slews[middle])} ps "
        f"input slew. Delay runs from {delay} % of the input to the output's last crossing of "
        f"{delay} %, and transition between its last crossings of {lower} % and {upper} % of the swing.",
        ""]
    split = [arc for arc in tt["arcs"] if arc in tt["split"]]
    if split:
        names = " and ".join(arc_name(arc) for arc in split)
        lines += [f"{names} {'has' if len(split) == 1 else 'have'} one timing group for the side states "
                  f"that move the output and one for those that hold it, where it can swing past {delay} % "
                  f"and come back. The table and the plots give the larger entry of the two, "
                  f"which where the output is held is the time at which its swing settles.", ""]
    rows = []
    for arc in tt["arcs"]:
        for edge in ("rise", "fall"):
            for corner in PLOTTED:
                tables = ours[corner]["arcs"][arc]
                delays = tables[f"cell_{edge}"].values[middle]
                transitions = tables[f"{edge}_transition"].values[middle]
                entries = [f"{ps(d)} / {ps(t)}" for d, t in zip(delays, transitions)]
                rows.append((arc_name(arc), f"{arc[1]} {edge}", corner, *entries))
    loads = [f"{short_ff(load)} fF" for load in first.loads]
    lines += list_table(("Arc", "Edge", "Corner", *loads), rows)
    return lines


def resistance_lines(facts, ours, kit):
    name = facts["cell"]
    lines = heading("Output resistance", "-")
    lines += ["The output resistance is the delay step between the two largest loads of a table, "
              "over the load step and ln 2, at the table's input slew nearest 50 ps.", ""]
    rows = []
    entries = [(name, ours)]
    if facts["kit"]:
        entries += [(kit_name, kit[kit_name]) for kit_name in facts["kit"]["cells"]]
    for cell_name, corners in entries:
        for arc in ours["tt"]["arcs"]:
            for corner in PLOTTED:
                figures, points = [], set()
                for edge in ("cell_rise", "cell_fall"):
                    found = corners[corner]["arcs"][arc][edge]
                    tables = found if isinstance(found, list) else [found]
                    figures.append(f"{max(resistance(t) for t in tables):.2f}")
                    points.update(resistance_point(t) for t in tables)
                if len(points) != 1:
                    raise DatasheetError(f"{cell_name} {arc_name(arc)} at {corner}: the tables' slews "
                                         "or loads differ")
                slew, low, high = points.pop()
                loads = f"{short_ff(low)}, {short_ff(high)}"
                rows.append((cell_name, arc_name(arc), corner, short_ps(slew), loads, *figures))
    lines += list_table(("Cell", "Arc", "Corner", "Slew (ps)", "Loads (fF)", "Rise (kΩ)", "Fall (kΩ)"), rows)
    if facts["kit"]:
        kit_files = " and ".join(facts["kit"]["liberty"][c]["path"] for c in PLOTTED)
        lines += [f"The kit's figures come from {kit_files} ({KIT_LIBRARY} {facts['kit']['version']}). "
                  "Where the kit splits an arc into a positive-unate and a negative-unate timing "
                  "group, the larger resistance is given."]
        renamed = [f"{kit_pin} is our {our_pin}" for kit_pin, our_pin in facts["kit"]["pins"].items()
                   if kit_pin != our_pin]
        if renamed:
            lines[-1] += f" The kit's rows use our pin names (the kit's {' and its '.join(renamed)})."
        lines.append("")
    else:
        lines += ["The kit has no cell of this function, so no kit figures stand beside ours.", ""]
    return lines


def energy_lines(facts, ours):
    tt = ours["tt"]
    first = next(iter(tt["arcs"].values()))["rise_power"]
    slew, load = len(first.slews) // 2, len(first.loads) // 2
    lines = heading("Switching energy", "-")
    lines += [f"The energy is the internal_power tables' at the {short_ps(first.slews[slew])} ps input "
              f"slew and {short_ff(first.loads[load])} fF load. It is the supply's energy over the edge "
              "less its leakage and, on a rising output, less the C V² that charges the load, so a "
              "value below zero means the supply delivered less than those over the edge.", ""]
    rows = []
    for arc in tt["arcs"]:
        figures = [fj(ours[c]["arcs"][arc][kind].values[slew][load]) for c in PLOTTED for kind in ENERGIES]
        rows.append((arc_name(arc), *figures))
    columns = [f"{edge} at {corner} (fJ)" for corner in PLOTTED for edge in ("Rise", "Fall")]
    lines += list_table(("Arc", *columns), rows)
    return lines


def physical_lines(facts):
    if facts["kind"] == "tap":
        use = ("The block's flow places it every 14 um along each row and at both ends of every "
               "row (block/tapcell.tcl).")
    else:
        use = "The block's flow fills the gaps that placement leaves in the rows with fill_1, fill_2 and fill_4."
    return [use + " It has no signal pins, and the Liberty holds it for its area only, marked "
            "dont_use. Without devices it is not characterised, and signoff's bench "
            f"{facts['bench']} measures its supply current and rail capacitance instead "
            "(benches/supply_current.py).", ""]


def page(facts):
    """The datasheet text of one cell, from the facts that gather() collects."""
    ours, kit = read_facts(facts)
    area = ours["tt"]["area"]
    lines = header_lines(facts) + design_lines(facts, area)
    if facts["kind"] in ("tap", "fill"):
        lines += physical_lines(facts) + layout_lines(facts) + corner_lines(facts)
        return "\n".join(lines)

    read = "Leakage is" if facts["kind"] == "tie" else "Capacitance, leakage, timing and energy are"
    lines += [f"{read} read from our Liberty at tt and ss, whose runs are named under Corners below.", ""]
    lines += heading("Function", "-")
    lines += [f"- ``{pin} = {expression}``" for pin, expression in facts["function"].items()] + [""]
    lines += port_lines(facts, ours) + device_lines(facts) + layout_lines(facts)
    inputs = [p for p, d in facts["ports"] if d == "input"]
    if len(inputs) <= 5:
        lines += truth_lines(facts, ours)
    if facts["kind"] == "tie":
        lines += ["The cell has no arcs, so it has no timing, switching energy or output "
                  "resistance, and no kit cell is set beside it.", ""]
    else:
        lines += timing_lines(facts, ours) + resistance_lines(facts, ours, kit) + energy_lines(facts, ours)
    lines += corner_lines(facts)
    return "\n".join(lines)


# TIMING PLOT
def timing_png(facts, path):
    """Delay and transition against load of each arc at the smallest, middle and largest slew."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure
    from matplotlib.lines import Line2D

    ours, _ = read_facts(facts)
    arcs = list(ours["tt"]["arcs"])
    columns = (("cell_rise", "delay, output rise"), ("cell_fall", "delay, output fall"),
               ("rise_transition", "transition, output rise"), ("fall_transition", "transition, output fall"))
    styles = {"tt": "-", "ss": "--"}
    colours = ("tab:blue", "tab:orange", "tab:green")
    width, top, bottom, row = 7.5, 0.5, 0.55, 1.3    # inches
    height = top + bottom + row * len(arcs)
    # A tall figure is drawn at fewer dots per inch, which keeps cmp42_2's under PNG_LIMIT.
    figure = Figure(figsize=(width, height), dpi=min(100, PLOT_PIXELS / height))
    figure.subplots_adjust(left=0.75 / width, right=1 - 0.1 / width, top=1 - top / height,
                           bottom=bottom / height, wspace=0.3, hspace=0.12)
    axes = figure.subplots(len(arcs), len(columns), squeeze=False)
    slews = ours["tt"]["arcs"][arcs[0]]["cell_rise"].slews
    shown = (0, len(slews) // 2, len(slews) - 1)
    for number, arc in enumerate(arcs):
        for column, (kind, title) in enumerate(columns):
            ax = axes[number][column]
            for corner in PLOTTED:
                table = ours[corner]["arcs"][arc][kind]
                loads = [load * 1e3 for load in table.loads]
                for colour, index in zip(colours, shown):
                    ax.plot(loads, [v * 1e3 for v in table.values[index]], styles[corner], color=colour,
                            linewidth=1, marker=".", markersize=3)
            ax.tick_params(labelsize=7, length=2, pad=1)
            ax.grid(True, linewidth=0.3)
            if number == 0:
                ax.set_title(title, fontsize=8)
            if number == len(arcs) - 1:
                ax.set_xlabel("load (fF)", fontsize=7, labelpad=1)
            else:
                ax.tick_params(labelbottom=False)
        axes[number][0].set_ylabel(f"{arc_name(arc)} (ps)", fontsize=8, labelpad=2)

    # LEGEND AND RUN
    handles = [Line2D([], [], color=c, linewidth=1, label=f"slew {short_ps(slews[i])} ps")
               for c, i in zip(colours, shown)]
    handles += [Line2D([], [], color="black", linestyle=styles[c], linewidth=1, label=c) for c in PLOTTED]
    figure.legend(handles=handles, loc="upper center", ncol=len(handles), fontsize=8, frameon=False)
    figure.text(0.01, 0.1 / height, f"{facts['cell']} from {liberty_runs(facts)}, command {COMMAND}",
                fontsize=7)
    return save_png(figure, path)


def save_png(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    return write_png(buffer.getvalue(), path)


def write_png(data, path):
    """Writes a PNG with a palette of 64 colours, which keeps a page's pictures small."""
    from PIL import Image
    image = Image.open(io.BytesIO(data)).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path} is {size} bytes, over {PNG_LIMIT}")
    return size


# LAYOUT PICTURE
def layer_properties():
    path = pdk() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


def layout_png(gds, path):
    """The cell's GDS drawn off screen by KLayout, at PIXELS_PER_UM with a small margin."""
    import klayout.db as kdb
    import klayout.lay as klay
    layout = kdb.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox_per_layer(layout.layer(*BOUNDARY)).enlarged(0.15, 0.15)
    view = klay.LayoutView()
    for key, setting in (("background-color", "#ffffff"), ("grid-visible", "false"), ("default-font-size", "3")):
        view.set_config(key, setting)
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    width, height = round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM)
    scratch = Path(path).with_suffix(".klayout.png")
    try:
        view.save_image_with_options(str(scratch), width, height, 0, 0, 0, box, False)
        return write_png(scratch.read_bytes(), path)
    finally:
        scratch.unlink(missing_ok=True)


# GATHERING
def pdk():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set")
    return Path(root) / os.environ.get("PDK", "sky130A")


def kit_liberty(corner):
    return pdk() / "libs.ref" / KIT_LIBRARY / "lib" / f"{KIT_LIBRARY}__{corner}.lib"


def kit_version():
    path = pdk() / ".config" / "nodeinfo.json"
    try:
        return json.loads(path.read_text())["stdcells"][KIT_LIBRARY][:7]
    except (OSError, ValueError, KeyError) as error:
        raise DatasheetError(f"cannot read the kit's version of {KIT_LIBRARY} from {path}: {error}") from None


def git(*args):
    try:
        return subprocess.run(["git", *args], cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(args)} failed: {error}") from None


def last_change(paths):
    commit = git("log", "-1", "--format=%h", "--", *paths)
    changed = bool(git("status", "--porcelain", "--untracked-files=all", "--", *paths))
    return {"commit": commit, "changed": changed}


def relative(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def libraries(lib=LIB):
    """Every Liberty file of the library with its first line and last commit, tt and ss required."""
    paths = sorted(Path(lib).glob("itsel__*.lib"))
    missing = [c for c in PLOTTED.values() if c not in [path.stem.removeprefix("itsel__") for path in paths]]
    if missing:
        raise DatasheetError(f"{lib} has no Liberty at {', '.join(missing)}")
    found = []
    for path in paths:
        line = first_line(path)
        if not line.startswith("/*"):
            raise DatasheetError(f"{path}: the first line does not name the run that generated it")
        entry = {"path": relative(path), "corner": path.stem.removeprefix("itsel__"), "first_line": line}
        entry.update(last_change([relative(path)]))
        found.append(entry)
    return found


def schematic(name, cell):
    path = ROOT / Path(cell.source).parent / f"{name}.cdl"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("*"):
        raise DatasheetError(f"{path} has no title line")
    subckt = [line.split() for line in lines if line.upper().startswith(".SUBCKT")]
    ports = [p for p, _ in cell.ports] + ["VDD", "VSS"]
    if len(subckt) != 1 or subckt[0][1] != name or subckt[0][2:] != ports:
        raise DatasheetError(f"{path}: expected one .SUBCKT {name} {' '.join(ports)}")
    devices, diffusion = [], set()
    for line in lines:
        if line[:1].upper() != "M":
            continue
        fields = line.split()
        parameters = dict(f.upper().split("=", 1) for f in fields[6:] if "=" in f)
        if "W" not in parameters or "L" not in parameters:
            raise DatasheetError(f"{path}: {fields[0]} has no W or L")
        devices.append([fields[5], float(parameters["W"]), float(parameters["L"])])
        diffusion |= {fields[1], fields[3]}
    # An input on a drain or source feeds a pass gate, so its driver carries leakage too.
    passed = [pin for pin in cell.inputs if pin in diffusion]
    return {"path": relative(path), "title": lines[0].lstrip("*").strip(), "devices": devices,
            "diffusion_inputs": passed}


def layout_size(gds):
    import klayout.db as kdb
    if not Path(gds).is_file():
        raise DatasheetError(f"{gds} is missing; run make layout")
    layout = kdb.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox_per_layer(layout.layer(*BOUNDARY))
    if box.empty():
        raise DatasheetError(f"{gds} has no boundary")
    return round(box.width(), 6), round(box.height(), 6)


def signoff_bench(name):
    try:
        bench = entries().get(name, {}).get("bench")
    except LibraryError as error:
        raise DatasheetError(str(error)) from None
    if not bench:
        raise DatasheetError(f"{CONFIG} names no bench for {name}")
    return bench


def gather(name, cell, found_libraries, version, lib=LIB, gds=GDS):
    """The facts of one cell's page: Liberty slices, layout size, schematic, runs and kit cells."""
    family = str(Path(cell.source).parent)
    liberty = {}
    for label, corner in PLOTTED.items():
        entry = next(e for e in found_libraries if e["corner"] == corner)
        liberty[label] = {"path": entry["path"], "commit": entry["commit"], "changed": entry["changed"],
                          "text": liberty_slice(Path(lib) / f"itsel__{corner}.lib", [name])}
    width, height = layout_size(Path(gds) / f"{name}.gds")
    facts = {
        "cell": name,
        "kind": cell.kind,
        "ports": [list(port) for port in cell.ports],
        "function": dict(cell.function),
        "schematic": schematic(name, cell),
        "layout": {"path": relative(Path(gds) / f"{name}.gds"), "width": width, "height": height,
                   **last_change([family, *DRAWING])},
        "site": {"name": TEMPLATE.site, "width": TEMPLATE.site_width, "height": TEMPLATE.height},
        "libraries": found_libraries,
        "liberty": liberty,
        "kit": None,
    }
    if cell.kind in ("tap", "fill"):
        facts["bench"] = signoff_bench(name)
    if cell.kit:
        function, pins = cell.kit
        names = [f"{KIT_LIBRARY}__{function}_{size}" for size in KIT_SIZES]
        facts["kit"] = {"cells": names, "pins": pins, "version": version, "liberty": {}}
        for label, corner in PLOTTED.items():
            path = kit_liberty(corner)
            facts["kit"]["liberty"][label] = {"path": path.name, "text": liberty_slice(path, names)}
    return facts


def write_case(facts, folder=CASES):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{facts['cell']}.json"
    case = {"generated": f"Written by `{COMMAND}` ({GENERATOR}) as the input that "
                         "tests/test_datasheet.py rebuilds the committed page from; do not edit.",
            **facts}
    if facts["kit"]:
        case["kit"] = {**facts["kit"], "liberty": {label: {"path": entry["path"]}
                                                   for label, entry in facts["kit"]["liberty"].items()}}
    path.write_text(json.dumps(case, indent=1) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsel.study.datasheet")
    parser.add_argument("cells", nargs="*", help="default: every cell")
    args = parser.parse_args(argv)
    started = time.monotonic()
    library = cells()
    names = args.cells or sorted(library)
    unknown = [n for n in names if n not in library]
    if unknown:
        parser.error(f"unknown cells: {', '.join(unknown)}")
    try:
        found_libraries = libraries()
        version = kit_version()
        OUTPUT.mkdir(parents=True, exist_ok=True)
        for name in names:
            facts = gather(name, library[name], found_libraries, version)
            text = page(facts)
            (OUTPUT / f"{name}.rst").write_text(text)
            sizes = [layout_png(ROOT / facts["layout"]["path"], OUTPUT / f"{name}.png")]
            if library[name].kind == "logic":
                sizes.append(timing_png(facts, OUTPUT / f"{name}_timing.png"))
            if name == CASE_CELL:
                write_case(facts)
            print(f"datasheet {name}: pictures of {', '.join(f'{s / 1000:.1f}' for s in sizes)} kB")
    except DatasheetError as error:
        print(f"datasheets FAILED: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(names)} datasheets to {relative(OUTPUT)} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
