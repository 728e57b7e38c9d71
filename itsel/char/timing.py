import re
from dataclasses import dataclass, field
from pathlib import Path

GROUP = re.compile(r'\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(([^)]*)\)\s*\{')
ATTRIBUTE = re.compile(r'\s*([A-Za-z_][A-Za-z0-9_]*)\s*:\s*("[^"]*"|[^;]*?)\s*;')
COMPLEX = re.compile(r'\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(((?:"[^"]*"|[^;{}"])*)\)\s*;', re.S)
COMMENT = re.compile(r"/\*.*?\*/", re.S)
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
AGREE = 0.05                                         # of a stage's or a path's cell delay
STAGE_FLOOR = 0.002                                  # ns


class TimingError(ValueError):
    pass


# LIBERTY
@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)


def parse(text, where="Liberty"):
    """The top group of a Liberty text, every group with its simple and complex attributes."""
    text = COMMENT.sub("", text).replace("\\\n", " ")
    stack, top, position = [], None, 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            break
        if text[position] == "}":
            if not stack:
                raise TimingError(f"{where}: '}}' with no open group at character {position}")
            done = stack.pop()
            if not stack:
                top = done
            position += 1
            continue
        for pattern in (GROUP, ATTRIBUTE, COMPLEX):
            match = pattern.match(text, position)
            if match:
                break
        else:
            line = text.count("\n", 0, position) + 1
            raise TimingError(f"{where}: cannot read line {line}: {text[position:position + 60]!r}")
        name, value = match.group(1), match.group(2).strip()
        if pattern is GROUP:
            group = Group(name, value.strip('"'))
            if stack:
                stack[-1].groups.append(group)
            elif top is not None:
                raise TimingError(f"{where}: a second top group {name}")
            stack.append(group)
        elif not stack:
            raise TimingError(f"{where}: attribute {name} outside any group")
        else:
            stack[-1].attributes[name] = value.strip('"') if pattern is ATTRIBUTE else value
        position = match.end()
    if stack or top is None:
        raise TimingError(f"{where}: the text ends inside a group or holds none")
    return top


def numbers(value, where):
    try:
        return [float(v) for v in value.replace('"', " ").replace(",", " ").split()]
    except ValueError:
        raise TimingError(f"{where}: {value!r} is not a list of numbers") from None


@dataclass
class Table:
    slews: list                                      # ns, index_1
    loads: list                                      # pF, index_2
    values: list                                     # ns, one row a slew

    def at(self, slew, load):
        """Bilinear in the cell around the point, and linear beyond the axes, as OpenSTA does."""
        i = segment(self.slews, slew)
        j = segment(self.loads, load)
        x = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        y = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j])
        v = self.values
        return ((1 - x) * (1 - y) * v[i][j] + x * (1 - y) * v[i + 1][j]
                + (1 - x) * y * v[i][j + 1] + x * y * v[i + 1][j + 1])

    def holds(self, slew, load):
        return self.slews[0] <= slew <= self.slews[-1] and self.loads[0] <= load <= self.loads[-1]


def segment(axis, value):
    for i in range(len(axis) - 2):
        if value < axis[i + 1]:
            return i
    return len(axis) - 2


def table_of(group, where):
    attributes = group.attributes
    for key in ("index_1", "index_2", "values"):
        if key not in attributes:
            raise TimingError(f"{where}: {group.kind} has no {key}")
    slews = numbers(attributes["index_1"], f"{where} index_1")
    loads = numbers(attributes["index_2"], f"{where} index_2")
    flat = numbers(attributes["values"], f"{where} values")
    if len(slews) < 2 or len(loads) < 2 or len(flat) != len(slews) * len(loads):
        raise TimingError(f"{where}: {len(flat)} values for {len(slews)} slews and {len(loads)} loads")
    if sorted(slews) != slews or sorted(loads) != loads:
        raise TimingError(f"{where}: an index is not ascending")
    rows = [flat[k * len(loads):(k + 1) * len(loads)] for k in range(len(slews))]
    return Table(slews, loads, rows)


def larger(first, second, where):
    """The entry-by-entry larger of two tables on the same axes."""
    if (first.slews, first.loads) != (second.slews, second.loads):
        raise TimingError(f"{where}: the tables of one arc have different indices")
    return Table(first.slews, first.loads,
                 [[max(a, b) for a, b in zip(row, other)] for row, other in zip(first.values, second.values)])


def whens_of(timings, where):
    """The `when` of each of one input and output's timing groups: one group, or one under each `when`."""
    whens = [timing.attributes.get("when") for timing in timings]
    if len(timings) > 1 and (None in whens or len(set(whens)) != len(whens)):
        raise TimingError(f"{where}: {len(timings)} timing groups, not each under a when of its own")
    return whens


def pair_tables(timings, kinds, where):
    """The tables of one input and output's timing groups, as whens_of allows them.

    Several groups are read as one arc with the larger entry of each table, which is what
    OpenSTA times without case analysis.
    """
    whens_of(timings, where)
    merged = {}
    for timing in timings:
        for group in (g for g in timing.groups if g.kind in kinds):
            table = table_of(group, f"{where} {group.kind}")
            merged[group.kind] = larger(merged[group.kind], table, where) if group.kind in merged else table
    return merged


def read_liberty(path):
    """{cell: {(output, related pin): {table: Table}}} of every combinational arc, as pair_tables reads it."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}") from None
    library = parse(text, str(path))
    cells = {}
    for cell in (g for g in library.groups if g.kind == "cell"):
        arcs = cells.setdefault(cell.name, {})
        for pin in (g for g in cell.groups if g.kind == "pin"):
            where = f"{path}: {cell.name}/{pin.name}"
            by_related = {}
            for timing in (g for g in pin.groups if g.kind == "timing"):
                related = timing.attributes.get("related_pin")
                if related is None:
                    raise TimingError(f"{where}: a timing group has no related_pin")
                kinds = {g.kind for g in timing.groups if g.kind in DELAYS}
                if kinds != set(DELAYS):
                    raise TimingError(f"{where} from {related}: tables {sorted(kinds)}, "
                                      f"expected {', '.join(DELAYS)}")
                by_related.setdefault(related, []).append(timing)
            for related, timings in by_related.items():
                arcs[(pin.name, related)] = pair_tables(timings, DELAYS, f"{where} from {related}")
    if not cells:
        raise TimingError(f"{path}: no cell")
    return cells


# OPENSTA REPORT
@dataclass
class Stage:
    instance: str
    cell: str
    input_pin: str
    input_edge: str                                  # "^" or "v"
    input_slew: float                                # ns at the input pin
    wire: float                                      # ns from the driver to this input
    output_pin: str
    output_edge: str
    load: float                                      # pF on the output net
    output_slew: float
    delay: float                                     # ns, the cell's arc


@dataclass
class Path_:
    startpoint: str
    endpoint: str
    input_delay: float
    stages: list
    output_wire: float                               # ns from the last cell to the port
    arrival: float
    required: float
    slack: float


NUMBER = r"-?\d+(?:\.\d+)?(?:e-?\d+)?"
PIN_LINE = re.compile(
    rf"^\s*(?:(\d+)\s+)?(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
EXTERNAL = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+([\^v])\s+input external delay\s*$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
REQUIRED = re.compile(rf"^\s*({NUMBER})\s+data required time\s*$")
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
WORST = re.compile(rf"^worst slack max ({NUMBER})\s*$", re.M)


def read_report(text, where="STA report"):
    """The path with the least slack among the report_checks paths of a report."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith("Startpoint: ")]
    if not starts:
        raise TimingError(f"{where}: no path (no Startpoint line)")
    paths = [read_path(lines, start, end, where) for start, end in zip(starts, starts[1:] + [len(lines)])]
    return min(paths, key=lambda path: path.slack)


def read_path(lines, start, end, where):
    startpoint = lines[start].split()[1]
    ends = [i for i in range(start, end) if lines[i].startswith("Endpoint: ")]
    if not ends:
        raise TimingError(f"{where}:{start + 1}: a path with no Endpoint line")
    endpoint = lines[ends[0]].split()[1]
    external = [EXTERNAL.match(lines[i]) for i in range(ends[0], end)]
    external = [m for m in external if m]
    if not external:
        raise TimingError(f"{where}:{start + 1}: no input external delay line")
    input_delay = float(external[0].group(1))
    pins, arrival, required, slack = [], None, None, None
    for number in range(ends[0] + 1, end):
        line = lines[number]
        found = ARRIVAL.match(line)
        if found and arrival is None:
            arrival = float(found.group(1))
            continue
        found = REQUIRED.match(line)
        if found and required is None and arrival is not None:
            required = float(found.group(1))
            continue
        if "slack" in line:
            found = SLACK.match(line)
            if not found:
                raise TimingError(f"{where}:{number + 1}: cannot read the slack line {line.strip()!r}")
            slack = float(found.group(1))
            if (slack < 0) != (found.group(2) == "VIOLATED"):
                raise TimingError(f"{where}:{number + 1}: slack {slack} marked {found.group(2)}")
            break
        found = PIN_LINE.match(line)
        if found and arrival is None:
            fanout, cap, slew, delay, time, edge, pin, cell = found.groups()
            pins.append({"pin": pin, "cell": cell, "cap": None if cap is None else float(cap),
                         "slew": float(slew), "delay": float(delay), "time": float(time), "edge": edge,
                         "line": number + 1})
    if arrival is None or required is None or slack is None:
        missing = [name for name, value in (("data arrival", arrival), ("data required", required),
                                            ("slack", slack)) if value is None]
        raise TimingError(f"{where}:{start + 1}: the path has no {', '.join(missing)} line")
    if abs(required - arrival - slack) > 2e-4:
        raise TimingError(f"{where}:{start + 1}: required {required} less arrival {arrival} is not slack {slack}")
    return Path_(startpoint, endpoint, input_delay, *stages_of(pins, where), arrival, required, slack)


def stages_of(pins, where):
    """Cells of the path from its pin lines: port, then (input pin, output pin) per cell, then port."""
    if len(pins) < 4 or pins[0]["cell"] not in ("in",) or pins[-1]["cell"] != "out":
        raise TimingError(f"{where}: the path has no cell between an input port and an output port")
    inner = pins[1:-1]
    if len(inner) % 2:
        raise TimingError(f"{where}: line {inner[-1]['line']}: a cell's input pin has no output pin")
    stages = []
    for into, out in zip(inner[::2], inner[1::2]):
        instance, _, input_pin = into["pin"].rpartition("/")
        driver, _, output_pin = out["pin"].rpartition("/")
        if not instance or instance != driver or into["cell"] != out["cell"]:
            raise TimingError(f"{where}: line {out['line']}: {into['pin']} and {out['pin']} "
                              "are not one cell's input and output")
        if out["cap"] is None:
            raise TimingError(f"{where}: line {out['line']}: {out['pin']} has no load")
        stages.append(Stage(instance, into["cell"], input_pin, into["edge"], into["slew"], into["delay"],
                            output_pin, out["edge"], out["cap"], out["slew"], out["delay"]))
    return stages, pins[-1]["delay"]


def worst_slack(text, where="STA report"):
    found = WORST.findall(text)
    if len(found) != 1:
        raise TimingError(f"{where}: expected one 'worst slack max' line, found {len(found)}")
    return float(found[0])


CHECK_ROW = re.compile(rf"^(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
ELECTRICAL = ("max slew", "max capacitance")


def electrical(text, where="STA report"):
    """The worst pin of each check of report_check_types: {check: (pin, limit, value, slack)}."""
    lines = text.splitlines()
    found = {}
    for check in ELECTRICAL:
        heads = [i for i, line in enumerate(lines) if line == check]
        if len(heads) != 1:
            raise TimingError(f"{where}: expected one '{check}' section, found {len(heads)}")
        rows = [CHECK_ROW.match(line) for line in lines[heads[0] + 1:heads[0] + 6]]
        rows = [row for row in rows if row]
        if len(rows) != 1:
            raise TimingError(f"{where}: the '{check}' section has no worst pin")
        pin, limit, value, slack, verdict = rows[0].groups()
        limit, value, slack = float(limit), float(value), float(slack)
        if abs(limit - value - slack) > 2e-4 or (slack < 0) != (verdict == "VIOLATED"):
            raise TimingError(f"{where}: '{check}' row of {pin} does not add up: {rows[0].group(0)}")
        found[check] = (pin, limit, value, slack)
    return found


# SECOND CALCULATION
def path_from_tables(path, cells):
    """Arrival from the input delay, each cell's table delay at the printed input slew and load,
    and the printed wire delays; with the stages off the tables' axes and those whose table
    delay is more than AGREE or STAGE_FLOOR from the report's."""
    total, rows, outside, apart = path.input_delay, [], [], []
    for stage in path.stages:
        arcs = cells.get(stage.cell)
        if arcs is None or (stage.output_pin, stage.input_pin) not in arcs:
            raise TimingError(f"no Liberty arc {stage.cell} {stage.input_pin} to {stage.output_pin}")
        tables = arcs[(stage.output_pin, stage.input_pin)]
        table = tables["cell_rise" if stage.output_edge == "^" else "cell_fall"]
        delay = table.at(stage.input_slew, stage.load)
        if not table.holds(stage.input_slew, stage.load):
            outside.append(stage.instance)
        rows.append((stage, delay))
        if abs(delay - stage.delay) > max(AGREE * stage.delay, STAGE_FLOOR):
            apart.append(stage.instance)
        total += stage.wire + delay
    return total + path.output_wire, rows, outside, apart
