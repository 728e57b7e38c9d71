import itertools

import pytest

from conftest import CASES, ROOT
from itsel.char import characteriser as char, spice
from itsel.layout.library import Cell
from itsel.study import mux_bench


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
# Transients a corner, worked out by hand for the cells below. Every input pin runs the
# four SCREEN points in each sensitising state, and min(states, output arc edges) of its
# states run the other 21 points of the 5 x 5 table.
#   mux2i_tg_2, mux2i_ts_2   3 pins of 2 states and 2 arc edges: 3 x (4 x 2 + 2 x 21) = 150
#   fa_mirror_2, fa_tg_2     3 pins of 4 states and 4 arc edges: 3 x (4 x 4 + 4 x 21) = 300
#   ha_2                     2 pins of 2 states and 4 arc edges: 2 x (4 x 2 + 2 x 21) = 100
#   cmp42_2                  X1 and CIN, 16 states and 4 arc edges: 4 x 16 + 4 x 21 = 148
#                            X2, X3 and X4, 16 states and 6 arc edges: 4 x 16 + 6 x 21 = 190
#   inv_4, buf_8             1 pin of 1 state: 4 x 1 + 1 x 21 = 25
#   tiehl                    no inputs: 0
PLANNED = {"mux2i_tg_2": 150, "mux2i_ts_2": 150, "fa_mirror_2": 300, "fa_tg_2": 300, "ha_2": 100,
           "cmp42_2": 2 * 148 + 3 * 190, "inv_4": 25, "buf_8": 25, "tiehl": 0}


def test_the_library_fits_the_transient_budget(library):
    counts = char.check_budget(library)
    assert {name: counts[name] for name in PLANNED} == PLANNED
    assert counts["cmp42_2"] == 866 <= char.CELL_BUDGETS["cmp42_2"]
    assert sum(counts.values()) <= char.LIBRARY_BUDGET


def test_row_cells_plan_one_table_each_and_the_tie_none(library):
    counts = char.check_budget(library)
    assert {name: counts[name] for name in ("inv_4", "buf_8", "tiehl")} == {"inv_4": 25, "buf_8": 25, "tiehl": 0}
    assert "fill_1" not in counts and "tap" not in counts


@pytest.mark.parametrize("over", [0, 1])
def test_a_cell_at_its_budget_passes_and_one_past_fails(monkeypatch, library, over):
    monkeypatch.setattr(char, "CELL_BUDGETS", {"cmp42_2": PLANNED["cmp42_2"] - over})
    cell = {"cmp42_2": library["cmp42_2"]}
    if over:
        with pytest.raises(char.CharError, match="cmp42_2 plans 866 transients a corner, over its budget"):
            char.check_budget(cell)
    else:
        assert char.check_budget(cell) == {"cmp42_2": 866}


@pytest.mark.parametrize("over", [0, 1])
def test_the_library_at_its_budget_passes_and_one_past_fails(monkeypatch, library, over):
    planned = {name: library[name] for name in PLANNED}
    monkeypatch.setattr(char, "LIBRARY_BUDGET", sum(PLANNED.values()) - over)
    if over:
        with pytest.raises(char.CharError, match="the library plans 1916 transients"):
            char.check_budget(planned)
    else:
        assert char.check_budget(planned) == PLANNED


def test_a_cell_without_a_budget_of_its_own_is_held_to_the_library_budget(monkeypatch, library):
    monkeypatch.setattr(char, "LIBRARY_BUDGET", PLANNED["ha_2"] - 1)
    with pytest.raises(char.CharError, match="ha_2 plans 100 transients a corner, over its budget"):
        char.check_budget({"ha_2": library["ha_2"]})


# SIDE STATES
def screened(delays, transitions=None):
    """Screen results where delays[state][point] is the delay of Y rising; falls are all equal.

    Transitions of Y rising are all equal unless given the same way.
    """
    transitions = transitions or [[5.0] * len(char.SCREEN) for _ in delays]
    return {(state, point): {("Y", "rise"): {"delay": value, "transition": slope},
                             ("Y", "fall"): {"delay": 1.0, "transition": 5.0}}
            for state, (row, slopes) in enumerate(zip(delays, transitions))
            for point, value, slope in zip(char.SCREEN, row, slopes)}


# Three states of one output, more than its two edges, so the screen must choose.
STATES = [({"B": 0, "C": 0}, {"Y": "rise"}), ({"B": 1, "C": 0}, {"Y": "rise"}),
          ({"B": 0, "C": 1}, {"Y": "rise"})]
QUIET = [10, 10, 10, 50]
NEAR_SMALL = (0, 1)                                  # a quarter of the way from (0, 0) to (0, 4)


def test_prediction_is_bilinear_between_the_screened_corners():
    figures = screened([[10, 20, 30, 40]])
    at = {(0, 0): 10, (0, 4): 20, (4, 0): 30, (4, 4): 40, (0, 2): 15, (2, 0): 20, (2, 2): 25, (1, 3): 22.5}
    for point, value in at.items():
        assert char.predicted(figures, 0, ("Y", "rise"), "delay", point) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("slow", [0, 1])
def test_the_slowest_predicted_state_is_run_in_either_order(slow):
    rows = [[10, 10, 10, 100], [10, 10, 10, 90]]
    if slow:
        rows.reverse()
    # Every fall is equal, so the fall keeps state 0 and the rise adds the slower state.
    chosen, left_out = char.choose(STATES, screened(rows + [QUIET]))
    assert set(chosen) == set(char.table_points())
    assert chosen[(2, 2)] == sorted({0, slow}) and left_out == []


def test_a_state_slowest_near_one_corner_is_run_there_and_not_far_from_it():
    # State 1 leads at (0, 0), and at (0, 1) the prediction weighs (0, 0) by three quarters.
    rows = [[11, 10, 10, 100], [10, 10, 10, 90], QUIET]
    rows[0], rows[1] = rows[1], [11, 10, 10, 90]
    chosen, _ = char.choose(STATES, screened(rows))
    assert chosen[NEAR_SMALL] == [0, 1]
    assert chosen[(4, 3)] == [0]


@pytest.mark.parametrize("order", [0, 1])
def test_transition_leads_past_the_margin_are_listed_and_past_the_run_lead_are_run(order):
    # At (2, 2) every corner weighs a quarter, so a state that leads by the same share at
    # every corner leads by it there.
    slower = 1 + order
    cases = ((char.RUN_LEAD + 0.001, [0, slower], False), (char.RUN_LEAD - 0.001, [0], True),
             (char.DISAGREE + 0.001, [0], True), (char.DISAGREE - 0.001, [0], False))
    for share, run, listed in cases:
        delays = [[10, 10, 10, 10], [9, 9, 9, 9], [9, 9, 9, 9]]
        slopes = [[50] * 4, [40] * 4, [40] * 4]
        slopes[slower] = [50 * (1 + share)] * 4
        chosen, left_out = char.choose(STATES, screened(delays, slopes))
        assert chosen[(2, 2)] == run, share
        found = [miss for miss in left_out if miss["point"] == [2, 2]]
        if listed:
            assert found == [{"arc": ["Y", "rise"], "state": slower, "figure": "transition", "point": [2, 2],
                              "lead": pytest.approx(share, rel=1e-9, abs=0)}]
        else:
            assert found == []


def figures_of(delay, transition, arcs=(("Y", "rise"), ("Y", "fall"))):
    return {arc: {"delay": delay, "transition": transition} for arc in arcs}


@pytest.mark.parametrize("order", [0, 1])
def test_states_within_the_share_form_a_class_and_one_just_past_does_not(order):
    for delay, transition, joined in ((100 * (1 + char.ALIKE) - 0.001, 50, True),
                                      (100 * (1 + char.ALIKE) + 0.001, 50, False),
                                      (100, 50 * (1 + char.ALIKE) + 0.001, False)):
        pair = [figures_of(100, 50), figures_of(delay, transition)]
        if order:
            pair.reverse()
        assert char.classes(dict(enumerate(pair))) == ([[0, 1]] if joined else [[0], [1]])


def test_states_that_move_different_arcs_never_share_a_class():
    figures = {0: figures_of(100, 50), 1: figures_of(100, 50, (("Y", "rise"), ("Y", "fall"), ("Z", "rise")))}
    assert char.classes(figures) == [[0], [1]]


def five_states_of_two_outputs(leads):
    """Five states that move Y and Z, so a pin has four arcs and edges and room for four states.

    State 0 is slowest everywhere but where leads[state] = (arc, lead) puts another state
    ahead of it at every screened corner by the lead given.
    """
    states = [({"B": b, "C": c}, {"Y": "rise", "Z": "rise"}) for b, c in ((0, 0), (0, 1), (1, 0), (1, 1), (0, 2))]
    figures = {}
    for index in range(5):
        for point in char.SCREEN:
            for arc in (("Y", "rise"), ("Y", "fall"), ("Z", "rise"), ("Z", "fall")):
                figures.setdefault((index, point), {})[arc] = {"delay": 10.0, "transition": 5.0}
                figures[(index, point)][arc]["transition"] = 20.0 if index == 0 else 10.0
    for index, (arc, lead) in leads.items():
        for point in char.SCREEN:
            figures[(index, point)][arc]["transition"] = 20.0 * (1 + lead)
    return states, figures


@pytest.mark.parametrize("order", [0, 1])
def test_run_leads_fill_the_room_largest_first_and_the_rest_are_listed(order):
    # Equal delays keep state 0 for every arc, which leaves room for three of four leads.
    shares = [0.09, 0.08, 0.07, 0.06] if order else [0.06, 0.07, 0.08, 0.09]
    arcs = [("Y", "rise"), ("Y", "fall"), ("Z", "rise"), ("Z", "fall")]
    leads = {state: (arcs[state - 1], shares[state - 1]) for state in (1, 2, 3, 4)}
    states, figures = five_states_of_two_outputs(leads)
    chosen, left_out = char.choose(states, figures)
    smallest = 4 if order else 1
    assert all(indexes == sorted({0, 1, 2, 3, 4} - {smallest}) for indexes in chosen.values())
    assert {miss["state"] for miss in left_out} == {smallest}
    assert len(left_out) == len(char.table_points())
    assert left_out[0]["lead"] == pytest.approx(0.06, rel=1e-9, abs=0)


def test_a_pin_with_no_more_states_than_arc_edges_runs_every_state():
    two = STATES[:2]
    chosen, left_out = char.choose(two, screened([[10, 10, 10, 100], [10, 10, 10, 90]]))
    assert left_out == []
    assert chosen == {point: [0, 1] for point in char.table_points()}


WIDE = Cell(ports=tuple((p, "input") for p in "ABCD") + (("Y", "output"), ("Z", "output")), draw=None,
            function={"Y": "A ^ B ^ C ^ D", "Z": "(A & B) | C"})


def test_every_point_of_a_wide_cell_holds_no_more_states_than_its_arcs():
    # Figures that differ by state and point in a fixed pseudo-random way
    states = char.sensitising(WIDE, "A")
    arcs = char.arcs_of(states)
    figures = {}
    for index, point in itertools.product(range(len(states)), char.SCREEN):
        figures[(index, point)] = {arc: {"delay": (7 * index + 3 * sum(point) + 5 * n) % 11 + 1.0,
                                         "transition": (5 * index + 2 * point[0] + 3 * n) % 13 + 1.0}
                                   for n, arc in enumerate(arcs)}
    chosen, _ = char.choose(states, figures)
    assert len(states) > len(arcs)
    assert all(0 < len(indexes) <= len(arcs) for indexes in chosen.values())
    for point, indexes in chosen.items():
        for arc, candidates in arcs.items():
            assert set(indexes) & set(candidates)


# The slower state of each edge has the shorter transition and the lower energy, and the
# fall figures are ten times the rise figures, so any figure read from the wrong state or
# edge shows. Delay and energy come from the slower state, the transition from the other.
RISE = {"slow": {"delay": 2.0, "transition": 3.0, "energy": 5.0},
        "fast": {"delay": 1.0, "transition": 4.0, "energy": 6.0}}
FALL = {"slow": {"delay": 20.0, "transition": 30.0, "energy": 50.0},
        "fast": {"delay": 10.0, "transition": 40.0, "energy": 60.0}}


@pytest.mark.parametrize("order", [0, 1])
def test_assembly_keeps_the_slowest_state_of_each_edge(library, order):
    # State `order` is slower on the rise at even points and on the fall at odd points, and
    # draws the larger input charge.
    mux = library["mux2i_tg_2"]
    states = char.sensitising(mux, "A")
    assert len(states) == 2
    tables = {}
    for index, i, j in itertools.product(range(2), range(5), range(5)):
        rise_slow = (index == order) == ((i + j) % 2 == 0)
        tables[(index, (i, j))] = {("Y", "rise"): RISE["slow" if rise_slow else "fast"],
                                   ("Y", "fall"): FALL["fast" if rise_slow else "slow"]}
    screened = {}
    for index, point in itertools.product(range(2), char.SCREEN):
        if point != (0, 0):
            charges = (9e-15, 9e-15)
        elif index == order:
            charges = (1.8e-15, 3.6e-15)
        else:
            charges = (0.6e-15, 1.2e-15)
        screened[(index, point)] = {"charge_rise": charges[0], "charge_fall": charges[1]}
    result = {"job": char.Job("mux2i_tg_2", "tt", "A"), "states": states,
              "chosen": {point: [0, 1] for point in char.table_points()}, "tables": tables,
              "screened": screened}

    entry = char.assemble("mux2i_tg_2", mux, 1.0, [result])

    arc = entry["arcs"][0]
    expected = {"cell_rise": 2.0, "rise_transition": 4.0, "rise_energy": 5.0,
                "cell_fall": 20.0, "fall_transition": 40.0, "fall_energy": 50.0}
    for key, value in expected.items():
        assert arc[key] == [[value] * 5] * 5, key
    # Mean of the rise and fall charges of the larger state at the smallest slew and load, over 1.8 V
    assert spice.corners()["tt"].vdd == 1.8
    assert entry["pins"]["A"]["capacitance"] == pytest.approx(1.5e-15, rel=1e-12, abs=0)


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


# DECKS AND JOBS
def test_the_instance_wires_every_port(library, tmp_path):
    path = tmp_path / "mux2i_tg_2.spice"
    path.write_text(".subckt mux2i_tg_2 A B S Y VDD VSS\n.ends\n")
    assert char.dut(library["mux2i_tg_2"], "mux2i_tg_2", path) == "Xdut a b s y vdd 0 mux2i_tg_2"


@pytest.mark.parametrize("header, message", [
    (".subckt mux2i_tg_2 A S Y VDD VSS", "no port B"),
    (".subckt mux2i_tg_2 A B S Y X VDD VSS", "port X is no pin"),
    (".subckt mux2i_ts_2 A B S Y VDD VSS", "no .subckt mux2i_tg_2"),
])
def test_a_netlist_whose_ports_differ_from_the_cell_fails(library, tmp_path, header, message):
    path = tmp_path / "mux2i_tg_2.spice"
    path.write_text(header + "\n.ends\n")
    with pytest.raises(char.CharError, match=message):
        char.dut(library["mux2i_tg_2"], "mux2i_tg_2", path)


def test_drive_comes_from_the_name():
    assert char.drive("buf_8") == 8
    for name in ("mux2i_tg", "buf_8x", "inv"):
        with pytest.raises(char.CharError, match="no drive suffix"):
            char.drive(name)


def test_a_job_without_its_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(char, "EXTRACTED", tmp_path)
    for pin in ("A", ""):
        with pytest.raises(char.CharError, match="is missing"):
            char.run_job(char.Job("mux2i_tg_2", "tt", pin))


ONE = Cell(ports=(("A", "input"), ("Y", "output")), draw=None, function={"Y": "!A"})


def test_leakage_of_the_resistor_case(tmp_path):
    # A held low puts VDD across the 1 Mohm from VDD to A, which draws 1.8 V^2 / 1 Mohm =
    # 3.24 uW. A held high leaves it no voltage, and nothing drives Y's 1 Mohm to VSS.
    corner = spice.corners()["tt"]
    assert corner.vdd == 1.8
    job = char.Job("leak_inv", "tt", "")
    result = char.leakage_job(ONE, job, corner, CASES / "leak_inverter.spice", tmp_path, 0.0)
    (low, at_low), (high, at_high) = result["leakage"]
    assert (low, high) == ({"A": 0}, {"A": 1})
    assert at_low == pytest.approx(3.24e-6, rel=1e-6, abs=0)
    assert abs(at_high) < 1e-12


# POINT FIGURES
class Printed:
    """Stands in for a session: every command prints the same figures."""

    transients = 0

    def __init__(self, figures):
        self.figures = figures

    def command(self, lines):
        return "".join(f"@ {name} = {value!r}\n" for name, value in self.figures.items())


TWO = Cell(ports=(("A", "input"), ("Y1", "output"), ("Y2", "output")), draw=None,
           function={"Y1": "!A", "Y2": "!A"})
BOTH_FALL = {"Y1": "fall", "Y2": "fall"}
SLEW, LOAD = char.SLEWS[1], 5e-15


def printed_point(**changes):
    # A span of 1,730 ps at 16 ps and 5 fF (three ramps of 26.7 ps, 1.5 ns and 150 ps) and a
    # leak of 2 uA, which draws 3.46 fC a span. The rise of A draws 1 fC more, and its fall
    # 4 fC more than the two loads' 2 x 9 fC.
    figures = {"d1_Y1": 11e-12, "s1_Y1": 12e-12, "d1_Y2": 13e-12, "s1_Y2": 14e-12,
               "q1": -4.46e-15, "c1": 1e-15, "l1": -2e-6, "v1_Y1": 0.0, "v1_Y2": 0.0,
               "d2_Y1": 21e-12, "s2_Y1": 22e-12, "d2_Y2": 23e-12, "s2_Y2": 24e-12,
               "q2": -25.46e-15, "c2": -2e-15, "l2": -2e-6, "v2_Y1": 1.8, "v2_Y2": 1.8,
               "supply": -2e-6}
    figures.update(changes)
    return char.measure_point(char.Bench(Printed(figures), TWO, "A", 1.8), 0, {}, BOTH_FALL, SLEW, LOAD)


def test_point_figures_against_a_hand_calculation():
    times = char.timing(SLEW, LOAD)
    assert times["g2"] - times["t1"] == pytest.approx(1730e-12, rel=1e-9, abs=0)
    assert times["stop"] - times["t2"] == pytest.approx(1730e-12, rel=1e-9, abs=0)
    point = printed_point()
    # 1 fC x 1.8 V and 4 fC x 1.8 V, whole on each of the two outputs
    for out in ("Y1", "Y2"):
        assert point[(out, "fall")]["energy"] == pytest.approx(1.8e-15, rel=1e-9, abs=0)
        assert point[(out, "rise")]["energy"] == pytest.approx(7.2e-15, rel=1e-9, abs=0)
    assert point[("Y2", "fall")]["delay"] == 13e-12 and point[("Y2", "rise")]["transition"] == 24e-12
    assert point["charge_rise"] == 1e-15 and point["charge_fall"] == 2e-15


def test_leakage_comes_from_the_operating_point_and_not_the_window_end():
    # The tail averages 3 uA where the operating point gives 2 uA. The tail carries
    # 1 uA x 173 ps = 173 aC, more than 1 % of the edge's charge, so the point is unsettled.
    with pytest.raises(char.CharError, match="not settled"):
        printed_point(l1=-3e-6)
    point = printed_point(l1=-2.0001e-6)
    assert point[("Y1", "fall")]["energy"] == pytest.approx(1.8e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["s1_Y2", "s2_Y1"])
@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_a_transition_that_is_not_positive_fails(name, value):
    with pytest.raises(char.CharError, match="transition"):
        printed_point(**{name: value})


# The ramp of 16 ps from 20 to 80 % starts 16 / 0.6 / 2 = 13.33 ps before the input's 50 %.
@pytest.mark.parametrize("name", ["d1_Y1", "d2_Y2"])
@pytest.mark.parametrize("value, passes", [(0.0, True), (-1e-12, True), (-13.3e-12, True), (-13.4e-12, False)])
def test_a_delay_fails_only_before_the_input_ramp_starts(name, value, passes):
    if passes:
        assert any(figures["delay"] == value for key, figures in printed_point(**{name: value}).items()
                   if isinstance(key, tuple))
    else:
        with pytest.raises(char.CharError, match="before its input ramp starts"):
            printed_point(**{name: value})


class Recorded(char.Session):
    """A session that keeps everything that ngspice printed."""

    printed = ""

    def command(self, lines):
        text = super().command(lines)
        self.printed += text
        return text


def test_two_outputs_each_carry_the_whole_energy_of_their_edge(tmp_path):
    corner = spice.corners()["tt"]
    vdd = corner.vdd
    deck = char.job_deck(TWO, "two_inv", CASES / "two_inverters.spice", corner, "A")
    session = Recorded(deck, tmp_path, "job")
    bench = char.Bench(session, TWO, "A", vdd)
    try:
        point = char.measure_point(bench, 0, {}, BOTH_FALL, SLEW, LOAD)
    finally:
        session.close()
    run = spice.figures(session.printed, ["q1", "q2"])
    times = char.timing(SLEW, LOAD)
    leak_high, leak_low = bench.leak({}, 1), bench.leak({}, 0)
    assert leak_high == leak_low == pytest.approx(-vdd / 1e6, rel=1e-3, abs=0)

    # Supply energy less leakage, and less both loads' C V^2 where both outputs rise
    supply = {"fall": -run["q1"] * vdd + leak_high * vdd * (times["g2"] - times["t1"]),
              "rise": -run["q2"] * vdd + leak_low * vdd * (times["stop"] - times["t2"]) - 2 * LOAD * vdd ** 2}
    for edge, energy in supply.items():
        assert point[(("Y1", edge))]["energy"] == point[("Y2", edge)]["energy"]
        assert point[("Y1", edge)]["energy"] == pytest.approx(energy, rel=1e-9, abs=0)

    # Rising outputs draw their inner 1 fF and 3 fF times VDD^2 and falling ones nothing.
    # ngspice's meas integ reads the charge of these edges 0.2 % short, which leaves the
    # energy about 1 % low, hence the 2 %.
    inner = 4e-15 * vdd ** 2
    assert supply["rise"] == pytest.approx(inner, rel=0.02, abs=0)
    assert abs(supply["fall"]) < 0.02 * inner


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
    bench, states = char.open_bench(cell, "mux2i_tg_2", path, corner, "A", tmp_path)
    index = [state for state, _ in states].index({"B": 0, "S": 1})
    try:
        slew = mux_bench.RAMP * char.RAMP_SHARE
        point = char.measure_point(bench, index, {"B": 0, "S": 1}, {"Y": "fall"}, slew, mux_bench.LOADS[0])
    finally:
        bench.session.close()
    bench = mux_bench.measure("mux2i_tg_2", path, corner, tmp_path / "bench")["loads"]["5"]
    for edge in ("fall", "rise"):
        assert point[("Y", edge)]["delay"] == pytest.approx(bench[f"a_{edge}"]["delay"], rel=0.01, abs=0)
        assert point[("Y", edge)]["energy"] == pytest.approx(bench[f"a_{edge}"]["energy"], rel=0.1, abs=0)


def rss_kb(pid):
    for line in open(f"/proc/{pid}/status"):
        if line.startswith("VmRSS:"):
            return int(line.split()[1])
    raise RuntimeError(f"no VmRSS for {pid}")


def test_memory_stays_flat_over_fifty_transients(library, tmp_path):
    cell = library["mux2i_tg_2"]
    corner = spice.corners()["tt"]
    bench, states = char.open_bench(cell, "mux2i_tg_2", netlist("mux2i_tg_2"), corner, "A", tmp_path)
    session = bench.session
    index = [state for state, _ in states].index({"B": 0, "S": 1})
    try:
        sizes = []
        for number in range(50):
            char.measure_point(bench, index, {"B": 0, "S": 1}, {"Y": "fall"}, char.SLEWS[2],
                               char.loads("mux2i_tg_2")[2])
            if number in (9, 49):
                sizes.append(rss_kb(session.process.pid))
    finally:
        session.close()
    assert session.transients == 50
    assert sizes[1] < sizes[0] * 1.1, f"ngspice grew from {sizes[0]} kB to {sizes[1]} kB"


def test_settings_hold_across_alters(library, tmp_path):
    # gmin, the temperature and the truncation settings sit in the deck, and alter
    # commands between runs must leave them in place.
    cell = library["mux2i_tg_2"]
    corner = spice.corners()["ss"]
    deck = char.job_deck(cell, "mux2i_tg_2", netlist("mux2i_tg_2"), corner, "A")
    session = char.Session(deck, tmp_path, "alters")
    try:
        probe = ["alter vb dc = 0", "alter vs dc = 0", "delete all", "op", "let leak = -i(vdd)",
                 spice.echo("leak"), "destroy all"]
        first = spice.figures(session.command(probe), ["leak"])["leak"]
        second = spice.figures(session.command(["alter cload_y = 2f"] + probe), ["leak"])["leak"]
    finally:
        session.close()
    assert second == pytest.approx(first, rel=1e-6, abs=0)
    assert f"gmin={spice.GMIN:g}" in deck and f".temp {corner.temp:g}" in deck and char.TRUNCATION in deck


def test_characterisation_reads_the_rc_netlist():
    from itsel.char.elmore import load_netlist
    for cell in ("mux2i_tg_2", "mux2i_ts_2"):
        assert load_netlist(netlist(cell)).resistors, f"{cell}: the extracted netlist has no resistors"


# TRANSIENTS RUN
@pytest.mark.parametrize("over", [0, 1])
def test_a_cell_that_ran_past_its_budget_fails(monkeypatch, over):
    monkeypatch.setattr(char, "CELL_BUDGETS", {"cmp42_2": 900})
    counts = {"cmp42_2": 900 + over, "ha_2": 100}
    if over:
        with pytest.raises(char.CharError, match="cmp42_2 ran 901 transients"):
            char.check_counts(counts)
    else:
        char.check_counts(counts)


@pytest.mark.parametrize("over", [0, 1])
def test_a_library_that_ran_past_its_budget_fails(monkeypatch, over):
    monkeypatch.setattr(char, "LIBRARY_BUDGET", 1000)
    monkeypatch.setattr(char, "CELL_BUDGETS", {})
    counts = {"mux2i_tg_2": 600, "mux2i_ts_2": 400 + over}
    if over:
        with pytest.raises(char.CharError, match="the library ran 1001"):
            char.check_counts(counts)
    else:
        char.check_counts(counts)


@pytest.mark.parametrize("line, passes", [
    ("Warning: Eta0 = -0.0286127 is negative.", True),
    ("Warning: Eta0 = -2.5e-3 is negative.", True),
    ("Warning: Eta0 = 0.0286127 is negative.", False),
    ("Warning: Eta0 = -0.0286127 is negative. Line dropped", False),
    ("Warning: Pdibl1 = -0.0511426 is negative.", True),
    ("Warning: Pdibl2 = -0.00103143 is negative.", True),
    ("Warning: Pdibl2 = 0.00103143 is negative.", False),
    ("Warning: A2 = 1.14755 is larger than 1. A2 is set to 1 and A1 is set to 0.", True),
    ("Warning: A2 = 1.14755 is larger than 1.", False),
    ("Warning: K1 = -0.1 is negative.", False),
    ("Warning: can't find model 'sky130_fd_pr__nfet_01v8' from line", False),
])
def test_only_the_kit_models_notices_pass_the_output_check(line, passes):
    if passes:
        spice.check(f"{line}\n@ d = 1\n", "deck")
    else:
        with pytest.raises(spice.SpiceError):
            spice.check(f"{line}\n@ d = 1\n", "deck")


# TIME STEP
def test_the_truncation_settings_are_in_every_job_deck(library, tmp_path):
    deck = char.job_deck(library["ha_2"], "ha_2", netlist("ha_2"), spice.corners()["tt"], "A")
    assert char.TRUNCATION in deck.splitlines()
    bench = char.Bench(None, library["ha_2"], "A", 1.8)
    for load in (0.25e-15, 40e-15):
        lines, _, _ = char.point_commands(bench, 0, {"B": 0}, char.SLEWS[0], load)
        assert next(line for line in lines if line.startswith("tran ")).split()[-1] == f"{char.LARGEST_STEP:.4g}"


@pytest.mark.parametrize("name, corner_name", [("ha_2", "tt"), ("fa_mirror_2", "tt"), ("fa_mirror_2", "ss"),
                                              ("cmp42_2", "ss")])
def test_the_smallest_point_agrees_with_a_finely_stepped_run(library, tmp_path, monkeypatch, name, corner_name):
    # Within 1 % or 0.2 ps of a run whose largest step is 0.5 ps, in delay and in slew.
    cell = library[name]
    corner = spice.corners()[corner_name]
    pin = cell.inputs[0]
    found = []
    for run, step in (("plain", None), ("fine", 0.5e-12)):
        if step:
            monkeypatch.setattr(char, "LARGEST_STEP", step)
        bench, states = char.open_bench(cell, name, netlist(name), corner, pin, tmp_path / run)
        try:
            state, edges = states[-1]
            found.append(char.measure_point(bench, len(states) - 1, state, edges, char.SLEWS[0],
                                            char.loads(name)[0]))
        finally:
            bench.session.close()
    plain, fine = found
    for arc in (key for key in plain if isinstance(key, tuple)):
        for figure in ("delay", "transition"):
            error = abs(plain[arc][figure] - fine[arc][figure])
            assert error <= max(0.01 * fine[arc][figure], 0.2e-12), (arc, figure, plain[arc], fine[arc])


def test_the_klu_solver_gives_the_default_solvers_figures(library, tmp_path, monkeypatch):
    cell = library["mux2i_ts_2"]
    corner = spice.corners()["ss"]
    found = []
    for solver in ("klu", ""):
        monkeypatch.setattr(char.spice, "header", lambda corner, seed=1, chosen=solver: spice_header(corner, seed, chosen))
        bench, states = char.open_bench(cell, "mux2i_ts_2", netlist("mux2i_ts_2"), corner, "S", tmp_path / (solver or "default"))
        try:
            assert (".options klu" in bench.session.path.read_text()) == bool(solver)
            state, edges = states[1]
            found.append(char.measure_point(bench, 1, state, edges, char.SLEWS[2], char.loads("mux2i_ts_2")[1]))
        finally:
            bench.session.close()
    for arc in (key for key in found[0] if isinstance(key, tuple)):
        for figure in ("delay", "transition", "energy"):
            assert found[0][arc][figure] == pytest.approx(found[1][arc][figure], rel=1e-3, abs=0), (arc, figure)


spice_header = spice.header


# EDGE FIGURES
@pytest.mark.parametrize("delay, passes", [
    (-9.4e-12, True),                                # inv_4 at ff and -40 C, 500 ps slew, light load
    (-416e-12, True),                                # just short of the ramp's start
    (-417e-12, False),                               # just before it: 500 ps / 0.6 / 2 = 416.7 ps
    (120e-12, True),
])
def test_a_delay_may_be_negative_but_not_before_the_ramp(delay, passes):
    if passes:
        char.check_edge(delay, 50e-12, 500e-12, "A to Y fall")
    else:
        with pytest.raises(char.CharError, match="before its input ramp starts"):
            char.check_edge(delay, 50e-12, 500e-12, "A to Y fall")


@pytest.mark.parametrize("transition", [0.0, -1e-12])
def test_a_transition_must_be_positive(transition):
    with pytest.raises(char.CharError, match="transition"):
        char.check_edge(100e-12, transition, 50e-12, "A to Y fall")
