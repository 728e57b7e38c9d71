import re
import tomllib

import pytest

from conftest import CASES, ROOT
from itsel import char, mux_bench, spice
from itsel.library import Cell


def planned():
    table = tomllib.loads((CASES / "planned_cells.toml").read_text())
    found = {}
    for name, function in table.items():
        inputs = sorted({t for e in function.values() for t in re.findall(r"[A-Za-z_]\w*", e)})
        ports = tuple((i, "input") for i in inputs) + tuple((o, "output") for o in function)
        found[name] = Cell(ports=ports, draw=None, function=function)
    return found


# LOGIC AND SENSE
def test_evaluate_binds_not_tightest_and_or_loosest():
    assert char.evaluate("!S & B", {"S": 1, "B": 1}) == 0
    assert char.evaluate("A ^ B | C", {"A": 1, "B": 1, "C": 1}) == 1
    assert char.evaluate("A | B & C", {"A": 0, "B": 1, "C": 0}) == 0
    with pytest.raises(ValueError):
        char.evaluate("A & (B", {"A": 1, "B": 1})


def test_mux_senses_and_states(library):
    mux = library["mux2i_tg_2"]
    assert char.sense(mux, "A", "Y") == "negative_unate"
    assert char.sense(mux, "S", "Y") == "non_unate"
    states = char.sensitising(mux, "S")
    assert [s for s, _ in states] == [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert [e["Y"] for _, e in states] == ["rise", "fall"]


# BUDGET
def test_planned_library_fits_the_transient_budget():
    counts = char.check_budget(planned())
    assert counts["cmp42_2"] == 866 <= char.CELL_BUDGETS["cmp42_2"]
    assert sum(counts.values()) == 1916 <= char.LIBRARY_BUDGET


def test_a_cell_just_past_its_budget_fails():
    cells = planned()
    cell = cells["cmp42_2"]
    budgets = dict(char.CELL_BUDGETS)
    try:
        char.CELL_BUDGETS["cmp42_2"] = char.planned_transients(cell) - 1
        with pytest.raises(char.CharError, match="over its budget"):
            char.check_budget({"cmp42_2": cell})
        char.CELL_BUDGETS["cmp42_2"] = char.planned_transients(cell)
        char.check_budget({"cmp42_2": cell})
    finally:
        char.CELL_BUDGETS.clear()
        char.CELL_BUDGETS.update(budgets)


def test_library_just_past_its_budget_fails(monkeypatch):
    cells = planned()
    total = sum(char.planned_transients(c) for c in cells.values())
    monkeypatch.setattr(char, "LIBRARY_BUDGET", total - 1)
    monkeypatch.setattr(char, "CELL_BUDGETS", {"cmp42_2": total})
    with pytest.raises(char.CharError, match="the library plans"):
        char.check_budget(cells)


# SIDE STATES
def screened(delays):
    """Screen results where delays[state][point] is the delay of Y rising; falls are all equal."""
    return {(state, point): {("Y", "rise"): {"delay": value}, ("Y", "fall"): {"delay": 1.0}}
            for state, row in enumerate(delays) for point, value in zip(char.SCREEN, row)}


# Three states of one output, more than its two edges, so the screen must choose.
STATES = [({"B": 0, "C": 0}, {"Y": "rise"}), ({"B": 1, "C": 0}, {"Y": "rise"}),
          ({"B": 0, "C": 1}, {"Y": "rise"})]
QUIET = [10, 10, 10, 50]


@pytest.mark.parametrize("slow", [0, 1])
def test_the_slowest_state_at_the_top_corner_is_kept_in_either_order(slow):
    rows = [[10, 10, 10, 100], [10, 10, 10, 90]]
    if slow:
        rows.reverse()
    assert char.choose(STATES, screened(rows + [QUIET]))[("Y", "rise")] == [slow]


def test_a_corner_that_disagrees_by_more_than_the_margin_adds_its_state():
    just_past = 10 * (1 + char.DISAGREE) + 0.001
    rows = [[10, 10, 10, 100], [just_past, 10, 10, 90], QUIET]
    assert char.choose(STATES, screened(rows))[("Y", "rise")] == [0, 1]
    within = 10 * (1 + char.DISAGREE) - 0.001
    rows = [[10, 10, 10, 100], [within, 10, 10, 90], QUIET]
    assert char.choose(STATES, screened(rows))[("Y", "rise")] == [0]


def test_a_pin_with_no_more_states_than_arc_edges_runs_every_state():
    two = STATES[:2]
    chosen = char.choose(two, screened([[10, 10, 10, 100], [10, 10, 10, 90]]))
    assert chosen == {("Y", "rise"): [0, 1], ("Y", "fall"): [0, 1]}


def test_assembly_keeps_the_larger_value_at_every_point(library):
    mux = library["mux2i_tg_2"]
    states = char.sensitising(mux, "A")
    tables = {}
    for index in range(2):
        for i in range(5):
            for j in range(5):
                slower = (index == 0) == ((i + j) % 2 == 0)
                figures = {"delay": 2.0 if slower else 1.0, "transition": 3.0 if slower else 4.0,
                           "energy": 5.0 if slower else 6.0}
                tables[(index, (i, j))] = {("Y", "fall"): figures, ("Y", "rise"): figures}
    result = {"job": char.Job("mux2i_tg_2", "tt", "A"), "states": states,
              "chosen": {("Y", "rise"): [0, 1], ("Y", "fall"): [0, 1]}, "tables": tables,
              "screened": {(0, (0, 0)): {"charge_rise": 1.8e-15, "charge_fall": 3.6e-15},
                           (1, (0, 0)): {"charge_rise": 0.9e-15, "charge_fall": 0.9e-15}}}
    entry = char.assemble("mux2i_tg_2", mux, 1.0, [result])
    arc = entry["arcs"][0]
    assert all(value == 2.0 for row in arc["cell_rise"] for value in row)
    assert all(value == 3.0 for row in arc["rise_transition"] for value in row)
    assert entry["pins"]["A"]["capacitance"] == pytest.approx(2.7e-15 / 1.8)


# NGSPICE OUTPUT
def test_missing_or_garbled_measures_fail():
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.figures("@ d1_Y = 1e-11\n", ["d1_Y", "s1_Y"])
    with pytest.raises(spice.SpiceError, match="'failed'"):
        spice.figures("@ d1_Y = failed\n", ["d1_Y"])
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.figures("@ d1_Y = 1\n@ d1_Y = 2\n", ["d1_Y"])
    assert spice.figures("d1_Y = 7\n@ d1_Y = 1e-11\n", ["d1_Y"]) == {"d1_Y": 1e-11}


def test_a_deck_line_that_ngspice_drops_fails(tmp_path):
    with pytest.raises(char.CharError, match="not a valid"):
        char.Session("* refused\nR1 a 0\n.end\n", tmp_path, "bad")


def test_a_command_that_ngspice_refuses_fails(tmp_path):
    session = char.Session("* one resistor\nV1 a 0 1\nR1 a 0 1k\n.end\n", tmp_path, "good")
    try:
        with pytest.raises(char.CharError):
            session.command(["op", "print v(nowhere)"])
    finally:
        session.close()


# AGAINST A SECOND SIMULATION
# These read the netlists that `make extract` writes, so CI runs them after make.
def netlist(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    return path


def test_one_delay_and_energy_agree_with_the_study_bench(library, tmp_path):
    cell = library["mux2i_tg_2"]
    corner = spice.corners()["tt"]
    path = netlist("mux2i_tg_2")
    session = char.Session(char.job_deck(cell, "mux2i_tg_2", path, corner, "A"), tmp_path, "job")
    try:
        slew = mux_bench.RAMP * char.RAMP_SHARE
        point = char.measure_point(session, cell, "A", {"B": 0, "S": 1}, {"Y": "fall"}, slew,
                                   mux_bench.LOADS[0], corner.vdd)
    finally:
        session.close()
    bench = mux_bench.measure("mux2i_tg_2", path, corner, tmp_path / "bench")["loads"]["5"]
    assert point[("Y", "fall")]["delay"] == pytest.approx(bench["a_fall"]["delay"], rel=0.01)
    assert point[("Y", "rise")]["delay"] == pytest.approx(bench["a_rise"]["delay"], rel=0.01)
    assert point[("Y", "fall")]["energy"] == pytest.approx(bench["a_fall"]["energy"], rel=0.1)
    assert point[("Y", "rise")]["energy"] == pytest.approx(bench["a_rise"]["energy"], rel=0.1)


def rss_kb(pid):
    for line in open(f"/proc/{pid}/status"):
        if line.startswith("VmRSS:"):
            return int(line.split()[1])
    raise RuntimeError(f"no VmRSS for {pid}")


def test_memory_stays_flat_over_fifty_transients(library, tmp_path):
    cell = library["mux2i_tg_2"]
    corner = spice.corners()["tt"]
    session = char.Session(char.job_deck(cell, "mux2i_tg_2", netlist("mux2i_tg_2"), corner, "A"),
                           tmp_path, "job")
    try:
        sizes = []
        for number in range(50):
            char.measure_point(session, cell, "A", {"B": 0, "S": 1}, {"Y": "fall"}, char.SLEWS[2],
                               char.loads("mux2i_tg_2")[2], corner.vdd)
            if number in (9, 49):
                sizes.append(rss_kb(session.process.pid))
    finally:
        session.close()
    assert session.transients == 50
    assert sizes[1] < sizes[0] * 1.1, f"ngspice grew from {sizes[0]} kB to {sizes[1]} kB"


def test_settings_hold_across_a_reset(library, tmp_path):
    # gmin and the temperature sit in the deck, because options sent through the pipe
    # are lost at the reset that every alterparam needs.
    cell = library["mux2i_tg_2"]
    corner = spice.corners()["ss"]
    deck = char.job_deck(cell, "mux2i_tg_2", netlist("mux2i_tg_2"), corner, "A")
    session = char.Session(deck, tmp_path, "reset")
    try:
        probe = ["alterparam v_b=0", "alterparam v_s=0", "reset", "op", "let leak = -i(vdd)",
                 spice.echo("leak")]
        first = spice.figures(session.command(probe), ["leak"])["leak"]
        second = spice.figures(session.command(["alterparam cload=2f"] + probe), ["leak"])["leak"]
    finally:
        session.close()
    assert second == pytest.approx(first, rel=1e-6)
    assert f"gmin={spice.GMIN:g}" in deck and f".temp {corner.temp:g}" in deck


def test_characterisation_reads_the_rc_netlist():
    from itsel.elmore import load_netlist
    for cell in ("mux2i_tg_2", "mux2i_ts_2"):
        assert load_netlist(netlist(cell)).resistors, f"{cell}: the extracted netlist has no resistors"
