import pytest

from conftest import CASES, ROOT, pending_miss
from itsel.char import settling
from itsel.char.timing import Table

SETTLING = CASES / "settling"
ONE = settling.Case("cmp42_2", "tt", "X1", "rise", (("X2", 1), ("X3", 1), ("X4", 0), ("CIN", 0)),
                    50e-12, 4.5e-15, "CARRY")
TABLE = Table([0.005, 0.5], [0.0005, 0.04], [[0.1, 0.2], [0.3, 0.4]])


def write(tmp_path, text, name="cases.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# CROSSINGS
def test_crossings_are_interpolated_and_the_last_is_taken_in_either_order():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert settling.crossings(times, [0, 1, 0, 0, 0], 0.5) == [(0.5, "rise"), (1.5, "fall")]
    assert settling.crossings(times, [1, 0, 1, 1, 1], 0.5) == [(0.5, "fall"), (1.5, "rise")]
    assert settling.crossings(times, [0, 0.2, 0.9, 0.2, 0], 0.5) == [(1.0 + 0.3 / 0.7, "rise"),
                                                                      (2.0 + 0.4 / 0.7, "fall")]


def test_the_last_crossing_is_timed_from_the_inputs_fifty_percent():
    _, middle, _ = settling.ramp_times(ONE)
    assert middle == pytest.approx(settling.START + 50e-12 / 0.6 / 2, rel=1e-12, abs=0)
    times = [0.0, middle, middle + 100e-12, middle + 200e-12, middle + 300e-12]
    delay, edge = settling.last_crossing(ONE, times, [0, 0, 1.8, 0, 0], 1.8, 0)
    assert (edge, delay) == ("fall", pytest.approx(150e-12, rel=1e-9, abs=0))
    assert settling.last_crossing(ONE, times, [0, 0, 0.8, 0, 0], 1.8, 0) is None


@pytest.mark.parametrize("end, settled", [(0.0099, True), (0.0101, False)])
def test_an_output_short_of_its_rail_at_the_end_fails(end, settled):
    times = [0.0, 1e-9, 2e-9]
    values = [1.8, 0.0, end * 1.8]
    if settled:
        settling.last_crossing(ONE, times, values, 1.8, 0)
    else:
        with pytest.raises(settling.SettlingError, match="ends at"):
            settling.last_crossing(ONE, times, values, 1.8, 0)


# JUDGEMENT
NON = {"cell_rise": TABLE, "cell_fall": TABLE}


@pytest.mark.parametrize("stated, passed", [(0.09495, False), (0.09505, True)])
def test_a_table_five_percent_short_of_the_crossing_fails(stated, passed):
    case = settling.Case("x_2", "tt", "A", "rise", (), 5e-12, 0.5e-15, "Y")
    table = Table([0.005, 0.5], [0.0005, 0.04], [[stated, stated], [stated, stated]])
    assert settling.judge(case, (100e-12, "rise"), [(None, "positive_unate", {"cell_rise": table})])[0] is passed


@pytest.mark.parametrize("stated, passed", [(0.01795, False), (0.01805, True)])
def test_below_forty_ps_the_allowance_is_two_ps(stated, passed):
    case = settling.Case("x_2", "tt", "A", "rise", (), 5e-12, 0.5e-15, "Y")
    table = Table([0.005, 0.5], [0.0005, 0.04], [[stated, stated], [stated, stated]])
    assert settling.judge(case, (20e-12, "rise"), [(None, "positive_unate", {"cell_rise": table})])[0] is passed


@pytest.mark.parametrize("sense, passed", [("positive_unate", False), ("negative_unate", True),
                                           ("non_unate", True)])
def test_the_arc_must_cover_the_edge_that_the_output_ends_with(sense, passed):
    passed_now, text = settling.judge(ONE, (50e-12, "fall"), [(None, sense, NON)])
    assert passed_now is passed
    assert ("has no CARRY fall after X1 rises" in text) is not passed


def test_no_arc_and_no_crossing_fail():
    assert settling.judge(ONE, (50e-12, "fall"), [])[0] is False
    assert settling.judge(ONE, None, [(None, "non_unate", NON)])[0] is False


# ONE holds X2 = 1, X3 = 1, X4 = 0 and CIN = 0.
HELD = "X2&!CIN&(X3 ^ X4)"
MOVED = "!(X2&!CIN&(X3 ^ X4))"


@pytest.mark.parametrize("held, moved, passed", [(0.5, 0.1, True), (0.1, 0.5, False)])
def test_only_the_arcs_whose_when_holds_bound_the_case(held, moved, passed):
    def flat(value):
        return Table([0.005, 0.5], [0.0005, 0.04], [[value, value], [value, value]])

    arcs = [(MOVED, "positive_unate", {"cell_rise": flat(moved), "cell_fall": flat(moved)}),
            (HELD, "non_unate", {"cell_rise": flat(held), "cell_fall": flat(held)})]
    assert settling.judge(ONE, (300e-12, "fall"), arcs)[0] is passed
    assert settling.judge(ONE, (300e-12, "fall"), arcs[:1])[0] is False


def test_a_when_that_reads_no_side_input_fails():
    with pytest.raises(settling.SettlingError, match="no inputs"):
        settling.judge(ONE, (300e-12, "fall"), [("X9", "non_unate", NON)])


def test_a_point_outside_the_table_fails():
    case = settling.Case("x_2", "tt", "A", "rise", (), 900e-12, 0.5e-15, "Y")
    with pytest.raises(settling.SettlingError, match="outside the table"):
        settling.judge(case, (100e-12, "rise"), [(None, "non_unate", NON)])


# INPUTS
CASE = """[[case]]
cell = "inv_4"
corner = "tt"
pin = "A"
edge = "rise"
state = {}
slew_ps = 50
load_ff = 9
output = "Y"
"""


def test_a_case_file_is_read(library, tmp_path):
    (case,) = settling.read_cases(write(tmp_path, CASE), library)
    assert (case.cell, case.pin, case.state, case.output) == ("inv_4", "A", (), "Y")
    assert (case.slew, case.load) == (pytest.approx(50e-12, rel=1e-12, abs=0), pytest.approx(9e-15, rel=1e-12, abs=0))


@pytest.mark.parametrize("text, message", [
    ("", "holds no"),
    ("[[case]\n", "Expected"),
    (CASE.replace('output = "Y"\n', ""), "needs exactly the keys"),
    (CASE.replace('"inv_4"', '"nokit_inv_1"'), "no logic cell"),
    (CASE.replace('corner = "tt"', 'corner = "nokit"'), "unknown corner"),
    (CASE.replace('pin = "A"', 'pin = "B"'), "no input"),
    (CASE.replace('edge = "rise"', 'edge = "up"'), "rise or fall"),
    (CASE.replace("state = {}", "state = {B = 1}"), "state must set"),
    (CASE.replace('output = "Y"', 'output = "X"'), "no output"),
    (CASE.replace("slew_ps = 50", "slew_ps = 0"), "slew_ps must be"),
    (CASE.replace("load_ff = 9", 'load_ff = "9"'), "load_ff must be"),
])
def test_a_garbled_case_fails(library, tmp_path, text, message):
    with pytest.raises(settling.SettlingError, match=message):
        settling.read_cases(write(tmp_path, text), library)


def test_a_missing_case_file_fails(library, tmp_path):
    with pytest.raises(settling.SettlingError, match="cannot read"):
        settling.read_cases(tmp_path / "none.toml", library)


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 0\n", "header and rows"),
    ("time v(a)\n0 0\n1e-12 zero\n", "cannot read"),
    ("time v(a)\n0 0\n1e-12 0 1\n", "3 columns, expected 2"),
    ("time v(a)\n1e-12 0\n1e-12 0\n", "does not increase"),
])
def test_garbled_waves_fail(tmp_path, text, message):
    with pytest.raises(settling.SettlingError, match=message):
        settling.read_waves(write(tmp_path, text, "waves.txt"), 1)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(settling.SettlingError, match="cannot read"):
        settling.read_waves(tmp_path / "waves.txt", 1)


def test_the_arcs_are_read_from_the_liberty():
    found = settling.arcs_of(settling.liberty_of("tt"), "cmp42_2", "CARRY", "X1")
    assert found and all(sense in settling.COVERS and set(tables) == {"cell_rise", "cell_fall"}
                         for _, sense, tables in found)
    assert settling.arcs_of(settling.liberty_of("tt"), "cmp42_2", "COUT", "X1") == []


def test_a_garbled_liberty_and_an_unknown_corner_fail(tmp_path):
    with pytest.raises(settling.SettlingError, match="cannot read line"):
        settling.arcs_of(write(tmp_path, "library (x) {\n  cell (y) {\n    area 1;\n  }\n}\n", "x.lib"),
                         "y", "Y", "A")
    with pytest.raises(settling.SettlingError, match="exactly one Liberty"):
        settling.liberty_of("nokit")


# ON THE EXTRACTED CELLS
# These read the netlists that `make extract` writes and the committed Liberty, so CI runs
# them after make.
def found(library, path, tmp_path_factory):
    cases = settling.read_cases(path, library)
    return cases, settling.simulate(cases, tmp_path_factory.mktemp("settling"), library)


@pytest.fixture(scope="module")
def clean(library, tmp_path_factory):
    return found(library, SETTLING / "clean.toml", tmp_path_factory)


@pytest.fixture(scope="module")
def settle(library, tmp_path_factory):
    return found(library, SETTLING / "cases.toml", tmp_path_factory)


def test_the_bench_agrees_with_the_inverters_tables(clean):
    # One crossing each way, so the bench's delay is the characteriser's to within 1 %,
    # which a swapped edge (the two differ by more than 10 %) or a factor of 2 would break.
    cases, crossings = clean
    for case in cases:
        delay, edge = crossings[case]
        assert edge == ("fall" if case.edge == "rise" else "rise")
        ((_, _, tables),) = settling.arcs_of(settling.liberty_of(case.corner), case.cell, case.output, case.pin)
        stated = tables[f"cell_{edge}"].at(case.slew * 1e9, case.load * 1e12) * 1e-9
        assert stated == pytest.approx(delay, rel=0.01, abs=0)
    rise, fall = (crossings[case][0] for case in cases)
    assert abs(rise / fall - 1) > 0.1


CASE_NAMES = [case.name for case in settling.read_cases(SETTLING / "cases.toml")]


@pytest.mark.parametrize("name", [pytest.param(name, marks=pending_miss("miss:liberty:settle"))
                                  for name in CASE_NAMES])
def test_tables_bound_the_last_crossing(settle, name):
    cases, crossings = settle
    (case,) = [case for case in cases if case.name == name]
    arcs = settling.arcs_of(settling.liberty_of(case.corner), case.cell, case.output, case.pin)
    passed, text = settling.judge(case, crossings[case], arcs)
    assert passed, text


def test_timing_groups_of_a_pair_need_whens_of_their_own(tmp_path):
    small = CASES / "timing" / "two_cells.lib"
    ((when, sense, tables),) = settling.arcs_of(small, "small_inv", "Y", "A")
    assert (when, sense, sorted(tables)) == (None, "negative_unate", ["cell_fall", "cell_rise"])
    text = small.read_text()
    start, end = text.index("      timing () {"), text.index("    }\n  }\n  cell (\"small_tie\")")
    doubled = write(tmp_path, text[:start] + text[start:end] * 2 + text[end:], "doubled.lib")
    with pytest.raises(settling.SettlingError, match="not each under a when"):
        settling.arcs_of(doubled, "small_inv", "Y", "A")


def test_a_sweep_holds_every_pin_state_edge_and_output(library):
    cases = settling.sweep(library["fa_tg_2"], "fa_tg_2", "tt", 50e-12, 4.5e-15)
    assert len(cases) == 3 * 4 * 2 * 2
    assert len({case.stimulus for case in cases}) == 3 * 4 * 2
    assert {case.output for case in cases} == {"SUM", "COUT"}


@pytest.mark.parametrize("arguments", [[], ["cases.toml", "--sweep", "inv_4"], ["--sweep", "nokit_inv_1"]])
def test_the_command_takes_a_case_file_or_one_cell(arguments, capsys):
    with pytest.raises(SystemExit) as stop:
        settling.main(arguments)
    assert stop.value.code == 2
