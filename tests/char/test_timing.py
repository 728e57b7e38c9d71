import re

import pytest

from conftest import CASES, ROOT
from itsel.char.netlist import read
from itsel.char.timing import (TimingError, electrical, parse, path_from_tables, read_liberty, read_report,
                          worst_slack)

SMALL = CASES / "timing" / "two_cells.lib"
FIXTURES = ROOT / "tests" / "fixtures" / "block"
REPORT = (FIXTURES / "sta.tt.rpt.txt").read_text()
TT = ROOT / "lib" / "itsel__tt_025C_1v80.lib"
SS = ROOT / "lib" / "itsel__ss_100C_1v60.lib"


# LIBERTY TABLES
def test_small_library_tables():
    cells = read_liberty(SMALL)
    assert set(cells) == {"small_inv", "small_tie"}
    assert cells["small_tie"] == {}
    rise = cells["small_inv"][("Y", "A")]["cell_rise"]
    assert rise.slews == [0.01, 0.11] and rise.loads == [0.001, 0.011, 0.031]
    assert rise.values[1] == [0.030, 0.050, 0.090]


@pytest.mark.parametrize("slew, load, delay", [
    (0.01, 0.001, 0.020),                            # a grid point
    (0.06, 0.006, 0.035),                            # mean of 0.020, 0.040, 0.030 and 0.050
    (0.11, 0.021, 0.070),                            # halfway between 0.050 and 0.090
    (0.21, 0.001, 0.040),                            # one slew step past the axis: 0.030 + 0.010
    (0.01, 0.051, 0.120),                            # one load step past the axis: 0.080 + 0.040
])
def test_interpolation_by_hand(slew, load, delay):
    table = read_liberty(SMALL)["small_inv"][("Y", "A")]["cell_rise"]
    assert table.at(slew, load) == pytest.approx(delay, abs=1e-12)
    assert table.holds(slew, load) == (slew <= 0.11 and load <= 0.031)


def test_our_liberty_inv_4_corner_and_midpoint():
    table = read_liberty(TT)["inv_4"][("Y", "A")]["cell_rise"]
    assert table.at(0.005, 0.001) == 0.0180391
    corners = (0.0180391 + 0.0220539 + 0.0211085 + 0.024936) / 4
    assert table.at(0.0105, 0.002) == pytest.approx(corners, abs=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ('values ("0.020, 0.040, 0.080", \\', 'values ("0.020, 0.040", \\', "5 values for 2 slews and 3 loads"),
    ('index_1 ("0.01, 0.11");', 'index_1 ("0.11, 0.01");', "not ascending"),
    ('index_1 ("0.01, 0.11");', 'index_1 ("0.01, fast");', "not a list of numbers"),
    ('related_pin : "A";', "", "no related_pin"),
    ("    cell_fall (", "    cell_falls (", "expected cell_rise"),
    ("  cell (\"small_tie\") {", "  cell (\"small_tie\") {{", "cannot read line"),
    ("time_unit : \"1ns\";", "time_unit \"1ns\";", "cannot read line"),
])
def test_garbled_liberty_is_refused(tmp_path, old, new, message):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(TimingError, match=message):
        read_liberty(path)


def test_cut_and_missing_liberty_are_refused(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(SMALL.read_text()[:-3])
    with pytest.raises(TimingError, match="ends inside a group"):
        read_liberty(path)
    with pytest.raises(TimingError, match="cannot read"):
        read_liberty(tmp_path / "none.lib")
    with pytest.raises(TimingError, match="no open group"):
        parse("}")


# OPENSTA REPORT
def test_fixture_report_path():
    path = read_report(REPORT)
    assert path.startpoint.startswith(("A[", "B[", "C[", "D[")) and path.endpoint.startswith("S[")
    assert path.input_delay == 0.5 and path.required == 6.0
    assert path.slack == pytest.approx(path.required - path.arrival, abs=1e-4)
    assert worst_slack(REPORT) == path.slack
    assert path.stages[0].cell == "cmp42_2" and path.stages[-1].cell == "inv_4"
    # The arrival is the input delay and every increment that the report printed.
    increments = sum(stage.wire + stage.delay for stage in path.stages) + path.output_wire
    assert path.input_delay + increments == pytest.approx(path.arrival, abs=2e-4 * len(path.stages))


def paths(report, slack):
    """The fixture's path with its slack set, for reports of two paths."""
    body = report[report.index("Startpoint: "):report.index("worst slack max")]
    arrival = read_report(report).arrival
    required = arrival + slack
    body = re.sub(r"-?\d+\.\d+(\s+)data required time", f"{required:.4f}\\1data required time", body)
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return re.sub(r"-?\d+\.\d+(\s+)slack \((MET|VIOLATED)\)", f"{slack:.4f}\\1slack ({verdict})", body)


@pytest.mark.parametrize("first, second", [(0.25, -0.125), (-0.125, 0.25)])
def test_the_path_with_the_least_slack_stands_in_both_orders(first, second):
    report = paths(REPORT, first) + paths(REPORT, second)
    assert read_report(report).slack == -0.125


def test_a_negative_slack_is_read():
    assert read_report(paths(REPORT, -0.5)).slack == -0.5


@pytest.mark.parametrize("old, new, message", [
    ("slack (MET)", "slack (VIOLATED)", "marked VIOLATED"),
    ("slack (MET)", "slack (met)", "cannot read the slack line"),
    ("data arrival time", "data arrival", "no data arrival"),
    ("input external delay", "input delay", "no input external delay"),
])
def test_garbled_reports_are_refused(old, new, message):
    assert old in REPORT
    with pytest.raises(TimingError, match=message):
        read_report(REPORT.replace(old, new))


def test_empty_and_missing_paths_are_refused():
    head = REPORT[:REPORT.index("Fanout")]
    with pytest.raises(TimingError):
        read_report(head)
    with pytest.raises(TimingError, match="no path"):
        read_report("No paths found.\n")
    lines = REPORT.splitlines()
    empty = [line for line in lines if not re.search(r"\((cmp42_2|fa_tg_2|fa_mirror_2|ha_2|mux2i_\w+|inv_4|buf_8)\)", line)]
    with pytest.raises(TimingError, match="no cell between"):
        read_report("\n".join(empty))


def test_worst_slack_line_must_be_there_once():
    with pytest.raises(TimingError, match="found 0"):
        worst_slack(REPORT.replace("worst slack max", "worst slack"))
    with pytest.raises(TimingError, match="found 2"):
        worst_slack(REPORT + REPORT)


# ELECTRICAL CHECKS
def test_fixture_electrical_rows():
    rows = electrical(REPORT)
    assert set(rows) == {"max slew", "max capacitance"}
    pin, limit, value, slack = rows["max capacitance"]
    assert limit == 0.04 and slack == pytest.approx(limit - value, abs=1e-4)


def test_a_missing_or_inconsistent_electrical_row_is_refused():
    with pytest.raises(TimingError, match="expected one 'max slew' section"):
        electrical(REPORT.replace("max slew\n", "slew\n"))
    row = re.search(r"^(\S+\s+0\.0400\s+)(\d\.\d+)(\s+)(\d\.\d+) \(MET\)$", REPORT, re.M)
    broken = REPORT.replace(row.group(0), f"{row.group(1)}{row.group(2)}{row.group(3)}{row.group(4)} (VIOLATED)")
    with pytest.raises(TimingError, match="does not add up"):
        electrical(broken)


# SECOND CALCULATION
def test_tables_agree_with_the_fixture_path():
    path = read_report(REPORT)
    arrival, rows, outside, apart = path_from_tables(path, read_liberty(TT))
    assert outside == [] and apart == []
    assert arrival == pytest.approx(path.arrival, rel=0.05)


def test_a_swapped_edge_and_a_missing_stage_show():
    path = read_report(REPORT)
    cells = read_liberty(TT)
    stage = path.stages[-1]                           # inv_4: its rise and fall differ by far
    stage.output_edge = "^" if stage.output_edge == "v" else "v"
    assert path_from_tables(path, cells)[3] == [stage.instance]
    path = read_report(REPORT)
    arrival = path.arrival
    dropped = path.stages.pop(1)
    assert abs(path_from_tables(path, cells)[0] - arrival) > 0.05 * (arrival - path.input_delay)
    assert dropped.delay > 0.1


# PORTS INSIDE THE TABLES (design review R9)
def sdc_values():
    text = (ROOT / "block" / "adder4x8.sdc").read_text()
    slew = float(re.search(r"set_input_transition ([\d.]+) \[all_inputs\]", text).group(1))
    load = float(re.search(r"set_load ([\d.]+) \[all_outputs\]", text).group(1))
    return slew, load


@pytest.mark.parametrize("liberty", [TT, SS], ids=["tt", "ss"])
def test_port_slews_and_loads_lie_inside_every_table_they_reach(liberty):
    slew, load = sdc_values()
    assert (slew, load) == (0.1, 0.01)
    cells = read_liberty(liberty)
    netlist = read(ROOT / "block" / "adder4x8.v")
    reached = 0
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if net is None or net[0] not in netlist.ports:
                continue
            for (output, related), tables in cells[instance.cell].items():
                if related == pin:                     # an input port's slew on this arc
                    assert all(t.slews[0] <= slew <= t.slews[-1] for t in tables.values())
                    reached += 1
                if output == pin:                      # an output port's load on this arc
                    assert all(t.loads[0] <= load <= t.loads[-1] for t in tables.values())
                    reached += 1
    assert reached > 32


# ARCS SPLIT BY WHEN
def split_inv(tmp_path, first, second, when=("B", "!B")):
    """small_inv with its timing group twice, under the whens given, cell_rise's first row replaced."""
    text = SMALL.read_text()
    start, end = text.index("      timing () {"), text.index("    }\n  }\n  cell (\"small_tie\")")
    group = text[start:end]
    copies = []
    for row, condition in zip((first, second), when):
        copy = group.replace('"0.020, 0.040, 0.080"', f'"{row}"')
        if condition:
            copy = copy.replace('related_pin : "A";', f'related_pin : "A";\n        when : "{condition}";')
        copies.append(copy)
    path = tmp_path / "split.lib"
    path.write_text(text[:start] + "".join(copies) + text[end:])
    return path


@pytest.mark.parametrize("order", [0, 1])
def test_arcs_under_whens_read_as_their_larger_entries(tmp_path, order):
    rows = ["0.020, 0.050, 0.080", "0.025, 0.040, 0.070"]
    if order:
        rows.reverse()
    table = read_liberty(split_inv(tmp_path, *rows))["small_inv"][("Y", "A")]["cell_rise"]
    assert table.values == [[0.025, 0.050, 0.080], [0.030, 0.050, 0.090]]


@pytest.mark.parametrize("when, message", [((None, None), "not each under a when"),
                                           (("B", None), "not each under a when"),
                                           (("B", "B"), "not each under a when")])
def test_two_arcs_of_a_pair_need_whens_of_their_own(tmp_path, when, message):
    with pytest.raises(TimingError, match=message):
        read_liberty(split_inv(tmp_path, "0.020, 0.040, 0.080", "0.020, 0.040, 0.080", when))


def test_arcs_under_whens_on_other_indices_are_refused(tmp_path):
    path = split_inv(tmp_path, "0.020, 0.040, 0.080", "0.020, 0.040, 0.080")
    text = path.read_text()
    last = text.rindex('index_1 ("0.01, 0.11");')
    path.write_text(text[:last] + 'index_1 ("0.01, 0.12");' + text[last + len('index_1 ("0.01, 0.11");'):])
    with pytest.raises(TimingError, match="different indices"):
        read_liberty(path)
