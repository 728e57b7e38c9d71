import copy
import json
import math
import re

import pytest

from conftest import CASES
from itsel.char.liberty import corner_name, file_name, liberty, library_name
from itsel.char.verilog import centre_delays

MUX = "mux2i_tg_2"
ENERGIES = ("rise_energy", "fall_energy")
RESULTS = json.loads((CASES / "liberty_mux.json").read_text())


@pytest.fixture
def results():
    return copy.deepcopy(RESULTS)


# READER
TOKEN = re.compile(r'\s*(?:"((?:[^"\\]|\\.)*)"|([-+\w.]+)|([{}():;,])|\\\n)')


def tokens(text):
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise AssertionError(f"unreadable Liberty at {text[position:position + 40]!r}")
            break
        quoted, word, mark = match.groups()
        if quoted is not None:
            found.append(("string", quoted))
        elif word is not None:
            found.append(("word", word))
        elif mark is not None:
            found.append(("mark", mark))
        position = match.end()
    return found


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attributes, self.groups = {}, []

    def find(self, kind, *args):
        hits = [g for g in self.groups if g.kind == kind and (not args or tuple(g.args) == args)]
        assert len(hits) == 1, f"{len(hits)} groups {kind}{args}"
        return hits[0]

    def all(self, kind):
        return [g for g in self.groups if g.kind == kind]


def parse(text):
    stream = tokens(re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    position = 0

    def take(expected=None):
        nonlocal position
        _, value = stream[position]
        if expected is not None and value != expected:
            raise AssertionError(f"expected {expected!r}, got {value!r}")
        position += 1
        return value

    def statement(parent):
        name = take()
        if stream[position][1] == ":":
            take(":")
            parent.attributes[name] = take()
            take(";")
            return
        take("(")
        args = []
        while stream[position][1] != ")":
            value = take()
            if value != ",":
                args.append(value)
        take(")")
        if stream[position][1] == "{":
            take("{")
            group = Group(name, args)
            while stream[position][1] != "}":
                statement(group)
            take("}")
            parent.groups.append(group)
        else:
            take(";")
            parent.attributes.setdefault(name, []).append(args)

    top = Group("top", [])
    statement(top)
    assert position == len(stream), "text after the library group"
    return top.groups[0]


def floats(text):
    return [float(v) for v in text.split(",")]


def read_table(group):
    return (floats(group.attributes["index_1"][0][0]), floats(group.attributes["index_2"][0][0]),
            [floats(row) for row in group.attributes["values"][0]])


def cell_group(results, name=MUX):
    return parse(liberty(results)).find("cell", name)


def timing(results, related, pin="Y"):
    output = cell_group(results).find("pin", pin)
    return [g for g in output.all("timing") if g.attributes["related_pin"] == related][0]


def power(results, related, pin="Y"):
    output = cell_group(results).find("pin", pin)
    return [g for g in output.all("internal_power") if g.attributes["related_pin"] == related][0]


def close(value, expected):
    return math.isclose(value, expected, rel_tol=1e-4, abs_tol=1e-12)


# NAMES
@pytest.mark.parametrize("corner, temp, vdd, name", [
    ("tt", 25.0, 1.8, "itsel__tt_025C_1v80"),
    ("ss", 100.0, 1.6, "itsel__ss_100C_1v60"),
    ("ff", -40.0, 1.95, "itsel__ff_n40C_1v95"),
    ("ss", -5, 1.28, "itsel__ss_n05C_1v28"),
    ("tt", 0, 1.8, "itsel__tt_000C_1v80"),
])
def test_library_and_file_names(results, corner, temp, vdd, name):
    # The file takes the process, so corners of one process at other temperatures differ.
    results["corner"] = {"name": f"{corner}_other", "process": corner, "vdd": vdd, "temp": temp}
    assert library_name(results) == name
    assert file_name(results) == f"{name}.lib"
    library = parse(liberty(results))
    assert library.kind == "library" and library.args == [name]
    condition = name.split("__")[1]
    assert library.attributes["default_operating_conditions"] == condition
    conditions = library.find("operating_conditions", condition)
    assert float(conditions.attributes["voltage"]) == vdd
    assert float(conditions.attributes["temperature"]) == temp
    assert float(library.attributes["nom_voltage"]) == vdd
    assert float(library.attributes["nom_temperature"]) == temp


@pytest.mark.parametrize("change, message", [
    ({"temp": 25.5}, "whole degree"),
    ({"vdd": 1.805}, "10 mV"),
    ({"vdd": 0}, "above 0"),
    ({"vdd": "1.8"}, "not a number"),
    ({"temp": math.nan}, "not finite"),
    ({"process": "t t"}, "letters and digits"),
])
def test_bad_corners_fail(results, change, message):
    results["corner"].update(change)
    with pytest.raises(ValueError, match=message):
        corner_name(results["corner"])
    with pytest.raises(ValueError, match=message):
        liberty(results)


def test_corner_missing_a_field_fails(results):
    del results["corner"]["vdd"]
    with pytest.raises(ValueError, match="vdd is missing"):
        file_name(results)


# HEADER
def test_header(results):
    library = parse(liberty(results))
    expected = {
        "delay_model": "table_lookup", "time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
        "leakage_power_unit": "1nW", "pulling_resistance_unit": "1kohm", "nom_process": "1",
        "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
        "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
        "slew_lower_threshold_pct_rise": "20", "slew_lower_threshold_pct_fall": "20",
        "slew_upper_threshold_pct_rise": "80", "slew_upper_threshold_pct_fall": "80",
        "slew_derate_from_library": "1.0",
    }
    for key, value in expected.items():
        assert library.attributes[key] == value, key
    assert library.attributes["technology"] == [["cmos"]]
    assert library.attributes["capacitive_load_unit"] == [["1", "pf"]]
    assert library.attributes["voltage_map"] == [["VDD", "1.8"], ["VSS", "0"]]
    delay = library.find("lu_table_template", "delay_5x5")
    assert delay.attributes["variable_1"] == "input_net_transition"
    assert delay.attributes["variable_2"] == "total_output_net_capacitance"
    energy = library.find("power_lut_template", "energy_5x5")
    assert energy.attributes["variable_1"] == "input_transition_time"
    assert energy.attributes["variable_2"] == "total_output_net_capacitance"


# UNITS
def test_units(results):
    cell = cell_group(results)
    assert cell.attributes["area"] == "23.9292"
    assert cell.find("pin", "A").attributes["capacitance"] == "0.002"    # 2e-15 F
    assert read_table(timing(results, "A").find("cell_rise"))[2][0][0] == 0.1    # 1e-10 s
    assert read_table(power(results, "A").find("rise_power"))[2][0][0] == 0.03   # 3e-14 J
    leakage = [g for g in cell.all("leakage_power") if g.attributes["when"] == "!A&!B&!S"][0]
    assert leakage.attributes["value"] == "1"                                     # 1e-9 W
    output = cell.find("pin", "Y")
    assert output.attributes["max_capacitance"] == "0.04"
    assert output.attributes["max_transition"] == "1.5"


def test_values_keep_their_precision(results):
    arc = results["cells"][MUX]["arcs"][0]
    arc["cell_rise"][1][3] = 1.23456789e-10
    arc["fall_energy"][4][0] = -7.65432198e-15
    results["cells"][MUX]["pins"]["S"]["capacitance"] = 4.56789123e-15
    assert close(read_table(timing(results, "A").find("cell_rise"))[2][1][3], 0.123456789)
    assert close(read_table(power(results, "A").find("fall_power"))[2][4][0], -0.00765432198)
    assert close(float(cell_group(results).find("pin", "S").attributes["capacitance"]), 0.00456789123)


# TABLES
@pytest.mark.parametrize("group, key", [
    ("cell_rise", "cell_rise"), ("rise_transition", "rise_transition"),
    ("cell_fall", "cell_fall"), ("fall_transition", "fall_transition"),
    ("rise_power", "rise_energy"), ("fall_power", "fall_energy"),
])
@pytest.mark.parametrize("related", ["A", "B", "S"])
def test_table_order(results, group, key, related):
    cell = results["cells"][MUX]
    arc = [a for a in cell["arcs"] if a["related_pin"] == related][0]
    owner = power(results, related) if key in ENERGIES else timing(results, related)
    slews, loads, values = read_table(owner.find(group))
    assert slews == pytest.approx([s * 1e9 for s in results["slews"]], rel=1e-6)
    assert loads == pytest.approx([c * 1e12 for c in cell["loads"]], rel=1e-6)
    flat = [v for row in values for v in row]
    assert len(set(flat)) == 25
    for i in range(5):
        for j in range(5):
            assert close(values[i][j], arc[key][i][j] * (1e12 if key in ENERGIES else 1e9))


def test_arcs_and_pins(results):
    cell = cell_group(results)
    assert [g.args[0] for g in cell.all("pin")] == ["A", "B", "S", "Y"]
    assert cell.find("pg_pin", "VDD").attributes == {"pg_type": "primary_power", "voltage_name": "VDD"}
    assert cell.find("pg_pin", "VSS").attributes == {"pg_type": "primary_ground", "voltage_name": "VSS"}
    for pin in ("A", "B", "S"):
        attributes = cell.find("pin", pin).attributes
        assert attributes["direction"] == "input"
        assert attributes["related_power_pin"] == "VDD" and attributes["related_ground_pin"] == "VSS"
    output = cell.find("pin", "Y")
    assert output.attributes["function"] == "!((S & A) | (!S & B))"
    senses = {g.attributes["related_pin"]: g.attributes["timing_sense"] for g in output.all("timing")}
    assert senses == {"A": "negative_unate", "B": "negative_unate", "S": "non_unate"}
    assert {g.attributes["timing_type"] for g in output.all("timing")} == {"combinational"}
    assert sorted(g.attributes["related_pin"] for g in output.all("internal_power")) == ["A", "B", "S"]


def test_tables_of_each_cell_use_its_own_loads(results):
    second = copy.deepcopy(results["cells"][MUX])
    second["loads"] = [1e-15, 4e-15, 1e-14, 3e-14, 8e-14]
    results["cells"]["mux2i_tg_4"] = second
    library = parse(liberty(results))
    for name, loads in ((MUX, [0.0005, 0.002, 0.005, 0.015, 0.04]), ("mux2i_tg_4", [0.001, 0.004, 0.01, 0.03, 0.08])):
        output = library.find("cell", name).find("pin", "Y")
        assert read_table(output.all("timing")[0].find("cell_fall"))[1] == loads
        assert read_table(output.all("internal_power")[0].find("fall_power"))[1] == loads


# LEAKAGE
def test_leakage_states(results):
    cell = cell_group(results)
    found = {g.attributes["when"]: float(g.attributes["value"]) for g in cell.all("leakage_power")}
    assert found == {"!A&!B&!S": 1, "!A&!B&S": 2, "!A&B&!S": 3, "!A&B&S": 4,
                     "A&!B&!S": 5, "A&!B&S": 6, "A&B&!S": 7, "A&B&S": 8}
    assert float(cell.attributes["cell_leakage_power"]) == 4.5


@pytest.mark.parametrize("order", [1, -1])
def test_leakage_is_the_mean_in_either_order(results, order):
    states = results["cells"][MUX]["leakage"]["states"]
    for state, value in zip(states, (1e-9, 9e-9, 2e-9, 2e-9, 3e-9, 3e-9, 4e-9, 40e-9)):
        state[1] = value
    results["cells"][MUX]["leakage"]["states"] = states[::order]
    assert float(cell_group(results).attributes["cell_leakage_power"]) == pytest.approx(64 / 8)


def test_tap(results):
    tap = cell_group(results, "tap")
    assert tap.attributes["dont_touch"] == "true" and tap.attributes["dont_use"] == "true"
    assert tap.attributes["area"] == "2.6588"
    assert float(tap.attributes["cell_leakage_power"]) == pytest.approx(0.002)
    assert [g.kind for g in tap.groups] == ["pg_pin", "pg_pin"]


# TIE AND FILL
def with_row_cells(results):
    results["cells"]["tiehl"] = {"area": 7.9764, "kind": "tie", "ports": [["HI", "output"], ["LO", "output"]],
                                 "function": {"HI": "1", "LO": "0"}, "pins": {}, "arcs": [],
                                 "leakage": {"states": [[{}, 3e-11]]}}
    results["cells"]["fill_2"] = {"area": 5.3176, "kind": "fill", "ports": [], "function": {}, "pins": {},
                                  "arcs": [], "leakage": {"states": [[{}, 0.0]]}}
    return results


def tie(results):
    return results["cells"]["tiehl"]


def test_tie(results):
    cell = cell_group(with_row_cells(results), "tiehl")
    assert cell.attributes["area"] == "7.9764"
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.03)
    assert "dont_use" not in cell.attributes and "dont_touch" not in cell.attributes
    assert [g.args[0] for g in cell.all("pin")] == ["HI", "LO"]
    for pin, function in (("HI", "1"), ("LO", "0")):
        attributes = cell.find("pin", pin).attributes
        assert attributes == {"direction": "output", "function": function,
                              "related_power_pin": "VDD", "related_ground_pin": "VSS"}
        assert cell.find("pin", pin).groups == []
    assert cell.all("leakage_power") == []


def test_fill(results):
    cell = cell_group(with_row_cells(results), "fill_2")
    assert cell.attributes["dont_touch"] == "true" and cell.attributes["dont_use"] == "true"
    assert cell.attributes["area"] == "5.3176"
    assert float(cell.attributes["cell_leakage_power"]) == 0
    assert [g.kind for g in cell.groups] == ["pg_pin", "pg_pin"]


ROW_BAD = {
    "tie with an input": (lambda r: tie(r)["ports"].append(["A", "input"]), "outputs and no inputs"),
    "tie without outputs": (lambda r: tie(r).__setitem__("ports", []), "outputs and no inputs"),
    "tie with arcs": (lambda r: tie(r).__setitem__("arcs", copy.deepcopy(mux(r)["arcs"])), "no inputs, pins or arcs"),
    "tie with a pin": (lambda r: tie(r)["pins"].__setitem__("HI", {"capacitance": 1e-15}), "no inputs, pins or arcs"),
    "tie function logic": (lambda r: tie(r)["function"].__setitem__("LO", "!HI"), "must be 0 or 1"),
    "tie function garbled": (lambda r: tie(r)["function"].__setitem__("HI", "2"), "must be 0 or 1"),
    "tie function number": (lambda r: tie(r)["function"].__setitem__("HI", 1), "must be 0 or 1"),
    "tie function short": (lambda r: tie(r)["function"].pop("LO"), "exactly the outputs"),
    "tie function missing": (lambda r: tie(r).pop("function"), "function is missing"),
    "tie leakage missing": (lambda r: tie(r)["leakage"].__setitem__("states", []), "1 leakage states are missing"),
    "tie leakage garbled": (lambda r: tie(r)["leakage"]["states"][0].__setitem__(1, "3e-11"), "not a number"),
    "tie area missing": (lambda r: tie(r).pop("area"), "area is missing"),
    "fill with a port": (lambda r: r["cells"]["fill_2"]["ports"].append(["Y", "output"]), "a fill cell has no signal pins"),
    "fill with a function": (lambda r: r["cells"]["fill_2"].__setitem__("function", {"Y": "1"}),
                             "a fill cell has no signal pins"),
    "fill area zero": (lambda r: r["cells"]["fill_2"].__setitem__("area", 0), "must be above 0"),
    "fill leakage missing": (lambda r: r["cells"]["fill_2"].pop("leakage"), "leakage is missing"),
    "kind misspelt": (lambda r: tie(r).__setitem__("kind", "ties"), "unknown kind 'ties'"),
}


@pytest.mark.parametrize("case", ROW_BAD)
def test_bad_tie_and_fill_results_fail(results, case):
    change, message = ROW_BAD[case]
    change(with_row_cells(results))
    with pytest.raises(ValueError, match=re.escape(message)):
        liberty(results)


def test_limits_just_inside_pass(results):
    cell = results["cells"][MUX]
    cell["leakage"]["states"][0][1] = 0.0
    cell["arcs"][0]["rise_transition"][0][0] = 1e-15
    cell["arcs"][0]["cell_fall"][0][0] = -1e-12
    cell["arcs"][0]["rise_energy"][0][0] = -1e-15
    output = cell_group(results).find("pin", "Y")
    assert read_table(output.all("timing")[0].find("rise_transition"))[2][0][0] == 1e-6
    assert read_table(output.all("timing")[0].find("cell_fall"))[2][0][0] == -0.001


# FAILURES
def mux(results):
    return results["cells"][MUX]


def arc(results, related="A"):
    return [a for a in mux(results)["arcs"] if a["related_pin"] == related][0]


def state(results, **levels):
    return [s for s in mux(results)["leakage"]["states"] if s[0] == levels][0]


BAD = {
    "table 5 by 4": (lambda r: arc(r)["cell_rise"][3].pop(), "row 3 needs 5 loads"),
    "table 5 by 6": (lambda r: arc(r)["fall_transition"][0].append(1e-10), "row 0 needs 5 loads"),
    "table 4 by 5": (lambda r: arc(r)["rise_energy"].pop(), "expected 5 rows"),
    "table 6 by 5": (lambda r: arc(r)["cell_fall"].append([1e-10] * 5), "expected 5 rows"),
    "table missing": (lambda r: arc(r, "B").pop("fall_energy"), "arc B->Y: fall_energy is missing"),
    "table garbled": (lambda r: arc(r).__setitem__("cell_rise", "0.1"), "expected 5 rows"),
    "entry garbled": (lambda r: arc(r)["cell_rise"][2].__setitem__(2, "0.1"), "is not a number"),
    "entry nan": (lambda r: arc(r)["cell_fall"][1].__setitem__(1, math.nan), "not finite"),
    "entry inf": (lambda r: arc(r)["rise_energy"][4].__setitem__(4, math.inf), "not finite"),
    "transition zero": (lambda r: arc(r)["fall_transition"][0].__setitem__(0, 0.0), "must be above 0"),
    "capacitance missing": (lambda r: mux(r)["pins"]["S"].pop("capacitance"), "pin S: capacitance is missing"),
    "pin missing": (lambda r: mux(r)["pins"].pop("B"), "pins: B is missing"),
    "capacitance zero": (lambda r: mux(r)["pins"]["A"].__setitem__("capacitance", 0), "must be above 0"),
    "capacitance inf": (lambda r: mux(r)["pins"]["A"].__setitem__("capacitance", math.inf), "not finite"),
    "pin no input": (lambda r: mux(r)["pins"].__setitem__("Y", {"capacitance": 1e-15}), "no inputs"),
    "state missing": (lambda r: mux(r)["leakage"]["states"].pop(5), "1 leakage states are missing"),
    "state twice": (lambda r: mux(r)["leakage"]["states"].__setitem__(0, copy.deepcopy(state(r, A=1, B=1, S=1))),
                    "listed twice"),
    "state level 2": (lambda r: state(r, A=0, B=0, S=0)[0].__setitem__("A", 2), "to 0 or 1"),
    "state short": (lambda r: state(r, A=0, B=0, S=0)[0].pop("S"), "to 0 or 1"),
    "leakage nan": (lambda r: state(r, A=0, B=1, S=0).__setitem__(1, math.nan), "not finite"),
    "leakage negative": (lambda r: state(r, A=0, B=1, S=0).__setitem__(1, -1e-15), "negative"),
    "leakage missing": (lambda r: mux(r).pop("leakage"), "leakage is missing"),
    "sense unknown": (lambda r: arc(r).__setitem__("sense", "negative"), "unknown sense 'negative'"),
    "function other name": (lambda r: mux(r)["function"].__setitem__("Y", "!((S & A) | (!S & C))"), "no inputs"),
    "function output": (lambda r: mux(r)["function"].__setitem__("Y", "!(Y & A)"), "no inputs"),
    "function garbled": (lambda r: mux(r)["function"].__setitem__("Y", "S ? A : B"), "cannot read"),
    "function other output": (lambda r: mux(r).__setitem__("function", {"Z": "A"}), "exactly the outputs"),
    "arc missing": (lambda r: mux(r)["arcs"].pop(2), "arc S->Y is missing"),
    "arc twice": (lambda r: mux(r)["arcs"].append(copy.deepcopy(arc(r, "B"))), "listed twice"),
    "arc unread": (lambda r: mux(r)["function"].__setitem__("Y", "!(S & A)"), "does not read B"),
    "arc from output": (lambda r: arc(r).__setitem__("related_pin", "Y"), "needs an input and an output"),
    "slews four": (lambda r: r["slews"].pop(), "slews: expected 5"),
    "slews unsorted": (lambda r: r["slews"].__setitem__(3, r["slews"][2]), "not ascending"),
    "slew nan": (lambda r: r["slews"].__setitem__(0, math.nan), "not finite"),
    "slews missing": (lambda r: r.pop("slews"), "slews is missing"),
    "loads six": (lambda r: mux(r)["loads"].append(1e-13), "loads: expected 5"),
    "loads unsorted": (lambda r: mux(r)["loads"].reverse(), "not ascending"),
    "max capacitance missing": (lambda r: mux(r).__setitem__("max_capacitance", {}), "max_capacitance"),
    "max transition missing": (lambda r: mux(r).pop("max_transition"), "max_transition is missing"),
    "area inf": (lambda r: mux(r).__setitem__("area", math.inf), "not finite"),
    "kind unknown": (lambda r: mux(r).__setitem__("kind", "filler"), "unknown kind"),
    "logic as fill": (lambda r: mux(r).__setitem__("kind", "fill"), "a fill cell has no signal pins"),
    "direction unknown": (lambda r: mux(r)["ports"][3].__setitem__(1, "inout"), "unknown direction"),
    "tap with arcs": (lambda r: r["cells"]["tap"].__setitem__("arcs", copy.deepcopy(mux(r)["arcs"])), "no signal pins"),
    "no cells": (lambda r: r.__setitem__("cells", {}), "no cells"),
    "library name": (lambda r: r.__setitem__("library", "it sel"), "not an identifier"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_results_fail(results, case):
    change, message = BAD[case]
    change(results)
    with pytest.raises(ValueError, match=re.escape(message)):
        liberty(results)


# CENTRE DELAYS
def test_centre_delays(results):
    delays = {(related, pin): (rise, fall) for related, pin, rise, fall in centre_delays(results, MUX)}
    for arc_results in results["cells"][MUX]["arcs"]:
        rise, fall = delays[(arc_results["related_pin"], "Y")]
        assert rise == pytest.approx(arc_results["cell_rise"][2][2] * 1e9)
        assert fall == pytest.approx(arc_results["cell_fall"][2][2] * 1e9)
    assert centre_delays(results, "tap") == []


# GENERATOR LINE
def test_first_line_names_the_generator_and_the_run(results):
    assert liberty(results).splitlines()[0] == (
        "/* Generated by itsel/char/characteriser.py from our ngspice runs (make liberty). Do not edit. */")
    results["run"] = "commit 0123456789ab, make pvt"
    assert "(commit 0123456789ab, make pvt)" in liberty(results).splitlines()[0]


@pytest.mark.parametrize("run", ["", "a */ b", "two\nlines", 7])
def test_a_run_that_breaks_the_comment_fails(results, run):
    results["run"] = run
    with pytest.raises(ValueError, match="not one line of text"):
        liberty(results)


# ARCS SPLIT BY WHEN
def split(results, when=("!A&S | A&!S", "!A&!S | A&S"), energy=(True, False)):
    """B to Y as two arcs under the whens given, the energy tables on those that energy marks
    and the others marked held."""
    first = arc(results, "B")
    second = copy.deepcopy(first)
    second["sense"] = "non_unate"
    second["cell_fall"] = [[value * 2 for value in row] for row in second["cell_fall"]]
    for found, condition, carries in zip((first, second), when, energy):
        if condition is not None:
            found["when"] = condition
        if not carries:
            found["held"] = True
            for key in ENERGIES:
                found.pop(key)
    mux(results)["arcs"].append(second)
    return first, second


def test_split_arcs_carry_their_whens_and_one_internal_power(results):
    first, second = split(results)
    output = cell_group(results).find("pin", "Y")
    groups = [g for g in output.all("timing") if g.attributes["related_pin"] == "B"]
    assert [(g.attributes["when"], g.attributes["timing_sense"]) for g in groups] == [
        ("!A&S | A&!S", first["sense"]), ("!A&!S | A&S", "non_unate")]
    assert read_table(groups[1].find("cell_fall"))[2][0][0] == pytest.approx(second["cell_fall"][0][0] * 1e9, rel=1e-5)
    assert len([g for g in output.all("internal_power") if g.attributes["related_pin"] == "B"]) == 1
    assert "when" not in timing(results, "A").attributes


def test_the_centre_delays_of_a_split_pair_come_from_the_moving_arc(results):
    first, second = split(results)
    delays = [(rise, fall) for related, pin, rise, fall in centre_delays(results, MUX) if related == "B"]
    assert delays == [(pytest.approx(first["cell_rise"][2][2] * 1e9, rel=1e-12, abs=0),
                       pytest.approx(first["cell_fall"][2][2] * 1e9, rel=1e-12, abs=0))]
    assert second["cell_fall"][2][2] == 2 * first["cell_fall"][2][2]


@pytest.mark.parametrize("when, energy, message", [
    ((None, None), (True, True), "listed twice without a `when`"),
    (("S", None), (True, True), "listed twice without a `when`"),
    (("S", "S"), (True, False), "listed twice without a `when`"),
    (("S", "!S"), (True, True), "expected one arc, or one and a held arc after it"),
    (("S", "!S"), (False, False), "expected one arc, or one and a held arc after it"),
    ((None, "!S"), (True, False), "listed twice without a `when`"),
    (("B&S", "!S"), (True, False), "reads B, which are no inputs"),
    (("1", "!S"), (True, False), "when must be a condition"),
])
def test_split_arcs_that_do_not_add_up_fail(results, when, energy, message):
    split(results, when, energy)
    with pytest.raises(ValueError, match=re.escape(message)):
        liberty(results)


def test_a_held_arc_without_a_when_or_with_energy_fails(results):
    first, second = split(results)
    second.pop("when")
    with pytest.raises(ValueError, match="a held arc needs a when"):
        liberty(results)
    second["when"] = "!A&!S | A&S"
    second["rise_energy"] = first["rise_energy"]
    with pytest.raises(ValueError, match="a held arc needs a when"):
        liberty(results)
    second.pop("rise_energy")
    second["held"] = "yes"
    with pytest.raises(ValueError, match="held must be true or false"):
        liberty(results)
