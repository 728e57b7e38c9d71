import itertools
import math
import re

SIZE = 5                                             # slews and loads per table
SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TABLES = ("rise_energy", "fall_energy")
TRANSITIONS = ("rise_transition", "fall_transition")
DELAY_TEMPLATE = "delay_5x5"
ENERGY_TEMPLATE = "energy_5x5"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
KINDS = ("logic", "tie", "tap", "fill")
PHYSICAL = ("tap", "fill")                           # no signal pins, in Liberty for their area
CONSTANTS = ("0", "1")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")

# UNITS
NS = 1e9
PF = 1e12
PJ = 1e12
NW = 1e9


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{where}: {value} is not finite")
    return float(value)


def positive(value, where):
    value = number(value, where)
    if value <= 0:
        raise ValueError(f"{where}: {value:g} must be above 0")
    return value


def field(mapping, key, where):
    if not isinstance(mapping, dict):
        raise ValueError(f"{where}: expected a mapping, got {type(mapping).__name__}")
    if key not in mapping:
        raise ValueError(f"{where}: {key} is missing")
    return mapping[key]


def axis(values, where):
    if not isinstance(values, list) or len(values) != SIZE:
        raise ValueError(f"{where}: expected {SIZE} values, got {values!r}")
    values = [positive(v, f"{where}[{i}]") for i, v in enumerate(values)]
    if any(low >= high for low, high in zip(values, values[1:])):
        raise ValueError(f"{where}: {values} is not ascending")
    return values


def table(arc, key, where):
    rows = field(arc, key, where)
    where = f"{where} {key}"
    check = positive if key in TRANSITIONS else number
    if not isinstance(rows, list) or len(rows) != SIZE:
        shape = len(rows) if isinstance(rows, list) else repr(rows)
        raise ValueError(f"{where}: expected {SIZE} rows of slews, got {shape}")
    checked = []
    for i, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != SIZE:
            shape = len(row) if isinstance(row, list) else repr(row)
            raise ValueError(f"{where}: row {i} needs {SIZE} loads, got {shape}")
        checked.append([check(v, f"{where}[{i}][{j}]") for j, v in enumerate(row)])
    return checked


# FUNCTIONS
def check_expression(expression, inputs):
    """The expression uses only the cell's inputs and the operators ! & | ^ and parentheses.

    A constant 0 or 1 is read only as a whole expression, which is a tie cell's function.
    """
    if expression.strip() in CONSTANTS:
        return set()
    position, depth, names = 0, 0, set()
    text = expression.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ValueError(f"cannot read {expression!r} at {text[position:]!r}")
        name, operator = match.groups()
        if name:
            names.add(name)
        elif operator == "(":
            depth += 1
        elif operator == ")":
            depth -= 1
            if depth < 0:
                raise ValueError(f"unbalanced parentheses in {expression!r}")
        position = match.end()
    if depth:
        raise ValueError(f"unbalanced parentheses in {expression!r}")
    unknown = names - set(inputs)
    if unknown:
        raise ValueError(f"{expression!r} reads {', '.join(sorted(unknown))}, which are no inputs")
    return names


# NAMES
def corner_name(corner):
    """Operating condition in the kit's form, such as tt_025C_1v80 or ss_n40C_1v60."""
    name = field(corner, "process", "corner")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9]+", name):
        raise ValueError(f"corner: process {name!r} must be letters and digits")
    temp = number(field(corner, "temp", "corner"), "corner temp")
    vdd = positive(field(corner, "vdd", "corner"), "corner vdd")
    if temp != round(temp):
        raise ValueError(f"corner: temperature {temp:g} C is not a whole degree")
    centivolts = round(vdd * 100)
    if abs(vdd * 100 - centivolts) > 1e-6:
        raise ValueError(f"corner: supply {vdd:g} V is not a multiple of 10 mV")
    degrees = int(round(temp))
    temp_text = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    return f"{name}_{temp_text}C_{centivolts // 100}v{centivolts % 100:02d}"


def library_name(results):
    library = field(results, "library", "results")
    if not isinstance(library, str) or not NAME.match(library):
        raise ValueError(f"results: library name {library!r} is not an identifier")
    return f"{library}__{corner_name(field(results, 'corner', 'results'))}"


def file_name(results):
    return f"{library_name(results)}.lib"


# CHECKS
def check_cell(name, cell):
    """Reads one cell of the results and raises ValueError on anything missing or out of range."""
    where = f"cell {name}"
    kind = field(cell, "kind", where)
    if kind not in KINDS:
        raise ValueError(f"{where}: unknown kind {kind!r}")
    ports = field(cell, "ports", where)
    if not isinstance(ports, list) or not all(isinstance(p, list) and len(p) == 2 for p in ports):
        raise ValueError(f"{where}: ports must be [name, direction] pairs, got {ports!r}")
    for port, direction in ports:
        if not isinstance(port, str) or not NAME.match(port):
            raise ValueError(f"{where}: port name {port!r} is not an identifier")
        if direction not in ("input", "output"):
            raise ValueError(f"{where}: port {port} has unknown direction {direction!r}")
    names = [p for p, _ in ports]
    if len(set(names)) != len(names):
        raise ValueError(f"{where}: a port is listed twice in {names}")
    inputs = [p for p, d in ports if d == "input"]
    outputs = [p for p, d in ports if d == "output"]
    function = field(cell, "function", where)
    arcs = field(cell, "arcs", where)

    # CELLS WITHOUT ARCS
    if kind in PHYSICAL and (ports or function or arcs or cell.get("pins")):
        raise ValueError(f"{where}: a {kind} cell has no signal pins, function or arcs")
    if kind == "tie":
        if inputs or not outputs or arcs or cell.get("pins"):
            raise ValueError(f"{where}: a tie cell has outputs and no inputs, pins or arcs")
        if not isinstance(function, dict) or set(function) != set(outputs):
            raise ValueError(f"{where}: function {function!r} does not cover exactly the outputs {outputs}")
        for output in outputs:
            if function[output] not in CONSTANTS:
                raise ValueError(f"{where}: tie output {output} must be 0 or 1, not {function[output]!r}")
    checked = {
        "kind": kind,
        "area": positive(field(cell, "area", where), f"{where} area"),
        "inputs": inputs,
        "outputs": outputs,
        "leakage": check_leakage(cell, inputs, where),
    }
    if kind in PHYSICAL:
        return checked
    if kind == "tie":
        checked["function"] = function
        return checked

    # LOGIC CELL
    if not outputs:
        raise ValueError(f"{where}: a logic cell needs an output")
    if not isinstance(function, dict) or set(function) != set(outputs):
        raise ValueError(f"{where}: function {function!r} does not cover exactly the outputs {outputs}")
    reads = {}
    for output in outputs:
        expression = function[output]
        if not isinstance(expression, str):
            raise ValueError(f"{where}: function of {output} is {expression!r}")
        reads[output] = check_expression(expression, inputs)
    pins = field(cell, "pins", where)
    capacitance = {}
    for pin in inputs:
        value = field(field(pins, pin, f"{where} pins"), "capacitance", f"{where} pin {pin}")
        capacitance[pin] = positive(value, f"{where} pin {pin} capacitance")
    extra = set(pins) - set(inputs)
    if extra:
        raise ValueError(f"{where}: pins {sorted(extra)} are no inputs")
    max_capacitance = field(cell, "max_capacitance", where)
    if not isinstance(max_capacitance, dict) or set(max_capacitance) != set(outputs):
        raise ValueError(f"{where}: max_capacitance covers {max_capacitance!r}, outputs are {outputs}")
    checked.update(
        function=function,
        capacitance=capacitance,
        loads=axis(field(cell, "loads", where), f"{where} loads"),
        max_capacitance={p: positive(max_capacitance[p], f"{where} max_capacitance {p}") for p in outputs},
        max_transition=positive(field(cell, "max_transition", where), f"{where} max_transition"),
        arcs=check_arcs(arcs, inputs, outputs, reads, where),
    )
    return checked


def check_leakage(cell, inputs, where):
    states = field(field(cell, "leakage", where), "states", f"{where} leakage")
    if not isinstance(states, list):
        raise ValueError(f"{where}: leakage states must be a list, got {states!r}")
    found = {}
    for entry in states:
        if not isinstance(entry, list) or len(entry) != 2 or not isinstance(entry[0], dict):
            raise ValueError(f"{where}: leakage state {entry!r} is not [{{pin: level}}, watts]")
        state, value = entry
        levels = state.values()
        if set(state) != set(inputs) or any(type(level) is not int or level not in (0, 1) for level in levels):
            raise ValueError(f"{where}: leakage state {state} must set each of {inputs} to 0 or 1")
        key = tuple(int(state[p]) for p in inputs)
        if key in found:
            raise ValueError(f"{where}: leakage state {state} is listed twice")
        value = number(value, f"{where} leakage {state}")

        # A negative value usually means the supply current was taken with the SPICE sign.
        if value < 0:
            raise ValueError(f"{where}: leakage {value:g} W at {state} is negative")
        found[key] = value
    missing = [k for k in itertools.product((0, 1), repeat=len(inputs)) if k not in found]
    if missing:
        first = dict(zip(inputs, missing[0]))
        raise ValueError(f"{where}: {len(missing)} leakage states are missing, such as {first}")
    return [(dict(zip(inputs, key)), found[key]) for key in sorted(found)]


def check_arcs(arcs, inputs, outputs, reads, where):
    """The arcs in the order of outputs and inputs.

    An input and an output share one arc, or two under `when` conditions of the other
    inputs: one for the states that move the output, with the energy tables, and one marked
    held, without them, for the states in which the output swings and comes back.
    """
    if not isinstance(arcs, list):
        raise ValueError(f"{where}: arcs must be a list, got {arcs!r}")
    found = {}
    for arc in arcs:
        related = field(arc, "related_pin", f"{where} arc")
        pin = field(arc, "pin", f"{where} arc")
        label = f"{where} arc {related}->{pin}"
        if related not in inputs or pin not in outputs:
            raise ValueError(f"{label}: needs an input and an output of the cell")
        if related not in reads[pin]:
            raise ValueError(f"{label}: the function of {pin} does not read {related}")
        sense = field(arc, "sense", label)
        if sense not in SENSES:
            raise ValueError(f"{label}: unknown sense {sense!r}")
        checked = {"related_pin": related, "pin": pin, "sense": sense}
        if "when" in arc:
            when = arc["when"]
            if not isinstance(when, str) or not when.strip() or when.strip() in CONSTANTS:
                raise ValueError(f"{label}: when must be a condition on the other inputs, not {when!r}")
            check_expression(when, [p for p in inputs if p != related])
            checked["when"] = when
        for key in DELAY_TABLES:
            checked[key] = table(arc, key, label)
        held = arc.get("held", False)
        if not isinstance(held, bool):
            raise ValueError(f"{label}: held must be true or false, not {held!r}")
        if held and ("when" not in arc or any(key in arc for key in ENERGY_TABLES)):
            raise ValueError(f"{label}: a held arc needs a when and carries no energy tables")
        if held:
            checked["held"] = True
        for key in ENERGY_TABLES if not held else ():
            checked[key] = table(arc, key, label)
        found.setdefault((related, pin), []).append(checked)
    for (related, pin), group in found.items():
        label = f"{where} arc {related}->{pin}"
        whens = [arc.get("when") for arc in group]
        if len(group) > 1 and (None in whens or len(set(whens)) != len(whens)):
            raise ValueError(f"{label}: listed twice without a `when` of its own")
        if [arc.get("held", False) for arc in group] not in ([False], [False, True]):
            raise ValueError(f"{label}: expected one arc, or one and a held arc after it")
    for pin in outputs:
        for related in inputs:
            if related in reads[pin] and (related, pin) not in found:
                raise ValueError(f"{where}: arc {related}->{pin} is missing")
    return [arc for pin in outputs for related in inputs for arc in found.get((related, pin), [])]


# WRITER
# Six significant digits keep each value within 0.01 % of the results after the unit change.
def text(value):
    return f"{value:.6g}"


def series(values, scale):
    return ", ".join(text(v * scale) for v in values)


def write_table(lines, group, template, rows, slews, loads, scale, indent):
    pad = " " * indent
    lines.append(f'{pad}{group} ("{template}") {{')
    lines.append(f'{pad}  index_1 ("{series(slews, NS)}");')
    lines.append(f'{pad}  index_2 ("{series(loads, PF)}");')
    body = [f'"{series(row, scale)}"' for row in rows]
    lines.append(f"{pad}  values ({body[0]}, \\")
    for row in body[1:-1]:
        lines.append(f"{pad}          {row}, \\")
    lines.append(f"{pad}          {body[-1]});")
    lines.append(f"{pad}}}")


def write_header(lines, results, name):
    corner = results["corner"]
    condition = corner_name(corner)
    vdd, temp = text(corner["vdd"]), text(corner["temp"])
    lines += [
        f'library ("{name}") {{',
        '  technology ("cmos");',
        '  delay_model : "table_lookup";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1nW";',
        '  capacitive_load_unit (1, "pf");',
        '  pulling_resistance_unit : "1kohm";',
        "  nom_process : 1;",
        f"  nom_voltage : {vdd};",
        f"  nom_temperature : {temp};",
        f'  operating_conditions ("{condition}") {{',
        "    process : 1;",
        f"    voltage : {vdd};",
        f"    temperature : {temp};",
        "  }",
        f'  default_operating_conditions : "{condition}";',
        f'  voltage_map ("VDD", {vdd});',
        '  voltage_map ("VSS", 0);',
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1.0;",
        "",
        "  /* TEMPLATES */",
        "  /* The indices here are placeholders, because every table states its own slews and loads. */",
    ]
    placeholder = ", ".join(str(i + 1) for i in range(SIZE))
    for group, template, first in (("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
                                   ("power_lut_template", ENERGY_TEMPLATE, "input_transition_time")):
        lines += [
            f'  {group} ("{template}") {{',
            f'    variable_1 : "{first}";',
            '    variable_2 : "total_output_net_capacitance";',
            f'    index_1 ("{placeholder}");',
            f'    index_2 ("{placeholder}");',
            "  }",
        ]


def write_cell(lines, name, cell, slews):
    lines += ["", f'  cell ("{name}") {{', f"    area : {text(cell['area'])};"]
    if cell["kind"] in PHYSICAL:
        lines += ["    dont_touch : true;", "    dont_use : true;"]

    # LEAKAGE
    states = cell["leakage"]
    mean = sum(value for _, value in states) / len(states)
    lines.append(f"    cell_leakage_power : {text(mean * NW)};")
    if cell["inputs"]:
        for state, value in states:
            when = "&".join(pin if state[pin] else f"!{pin}" for pin in cell["inputs"])
            lines += ["    leakage_power () {", f'      when : "{when}";',
                      f"      value : {text(value * NW)};", "    }"]

    # SUPPLIES
    for pin, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        lines += [f'    pg_pin ("{pin}") {{', f'      pg_type : "{kind}";',
                  f'      voltage_name : "{pin}";', "    }"]
    if cell["kind"] in PHYSICAL:
        lines.append("  }")
        return

    # CONSTANT OUTPUTS
    if cell["kind"] == "tie":
        for pin in cell["outputs"]:
            lines += [f'    pin ("{pin}") {{', '      direction : "output";',
                      f'      function : "{cell["function"][pin]}";', '      related_power_pin : "VDD";',
                      '      related_ground_pin : "VSS";', "    }"]
        lines.append("  }")
        return

    # INPUTS
    for pin in cell["inputs"]:
        lines += [
            f'    pin ("{pin}") {{',
            '      direction : "input";',
            f"      capacitance : {text(cell['capacitance'][pin] * PF)};",
            '      related_power_pin : "VDD";',
            '      related_ground_pin : "VSS";',
            "    }",
        ]

    # OUTPUTS
    loads = cell["loads"]
    for pin in cell["outputs"]:
        lines += [
            f'    pin ("{pin}") {{',
            '      direction : "output";',
            f'      function : "{cell["function"][pin]}";',
            f"      max_capacitance : {text(cell['max_capacitance'][pin] * PF)};",
            f"      max_transition : {text(cell['max_transition'] * NS)};",
            '      related_power_pin : "VDD";',
            '      related_ground_pin : "VSS";',
        ]
        for arc in (a for a in cell["arcs"] if a["pin"] == pin):
            lines += [
                "      timing () {",
                f'        related_pin : "{arc["related_pin"]}";',
                *([f'        when : "{arc["when"]}";'] if "when" in arc else []),
                f'        timing_sense : "{arc["sense"]}";',
                '        timing_type : "combinational";',
            ]
            for key in DELAY_TABLES:
                write_table(lines, key, DELAY_TEMPLATE, arc[key], slews, loads, NS, 8)
            lines.append("      }")
        for arc in (a for a in cell["arcs"] if a["pin"] == pin and "rise_energy" in a):
            lines += ["      internal_power () {", f'        related_pin : "{arc["related_pin"]}";']
            write_table(lines, "rise_power", ENERGY_TEMPLATE, arc["rise_energy"], slews, loads, PJ, 8)
            write_table(lines, "fall_power", ENERGY_TEMPLATE, arc["fall_energy"], slews, loads, PJ, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")


def liberty(results):
    """Liberty text of one corner, in ns, pF, pJ and nW."""
    name = library_name(results)
    slews = axis(field(results, "slews", "results"), "slews")
    cells = field(results, "cells", "results")
    if not isinstance(cells, dict) or not cells:
        raise ValueError("results: no cells")
    checked = {cell: check_cell(cell, cells[cell]) for cell in sorted(cells)}

    run = results.get("run", "make liberty")
    if not isinstance(run, str) or not run or "*/" in run or "\n" in run:
        raise ValueError(f"results: run {run!r} is not one line of text")
    lines = [f"/* Generated by itsel/char/characteriser.py from our ngspice runs ({run}). Do not edit. */"]
    write_header(lines, results, name)
    for cell, data in checked.items():
        write_cell(lines, cell, data, slews)
    lines += ["}", ""]
    return "\n".join(lines)
