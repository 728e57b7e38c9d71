import itertools

import pytest

from itsel.char import characteriser as char
from itsel.layout.library import Cell

SLEW, LOAD = char.SLEWS[1], 5e-15

# Z is held low as A moves with B low, and follows A with B high.
AND = Cell(ports=(("A", "input"), ("B", "input"), ("Y", "output"), ("Z", "output")), draw=None,
           function={"Y": "A ^ B", "Z": "A & B"})


class Printed:
    """Stands in for a session: every command prints the same figures."""

    transients = 0

    def __init__(self, figures):
        self.figures = figures
        self.commands = []

    def command(self, lines):
        self.commands.append(lines)
        return "".join(f"@ {name} = {value!r}\n" for name, value in self.figures.items())


# HELD OUTPUTS
def test_held_outputs_and_their_levels(library):
    state = {"X2": 1, "X3": 1, "X4": 0, "CIN": 0}
    assert char.held(library["cmp42_2"], state, "X1") == {"CARRY": 0, "COUT": 1}
    assert char.held(AND, {"B": 0}, "A") == {"Z": 0}
    assert char.held(AND, {"B": 1}, "A") == {}


@pytest.mark.parametrize("level, extreme, swings", [(0, 0.9001, True), (0, 0.8999, False),
                                                    (1, 0.8999, True), (1, 0.9001, False)])
def test_a_held_output_swings_only_past_half_the_supply(level, extreme, swings):
    cell = Cell(ports=(("A", "input"), ("Z", "output")), draw=None, function={"Z": "A & !A" if level == 0 else "A | !A"})
    bench = char.Bench(None, cell, "A", 1.8)
    quiet = 0.0 if level == 0 else 1.8
    found = char.swings_of(bench, {}, {"x1_Z": quiet, "x2_Z": extreme})
    assert found == ({(2, "Z"): "fall" if level == 0 else "rise"} if swings else {})


def test_held_outputs_are_timed_at_their_last_crossing_in_each_window():
    bench = char.Bench(None, AND, "A", 1.8)
    times = char.timing(SLEW, LOAD)
    lines, names = char.edge_commands(bench, {"Y": "rise"}, times, {(2, "Z"): "fall"})
    _, begin, last = char.windows(times)[1]
    span = f"td={begin:.6g} to={last:.6g}"
    assert f"meas tran d2_Z trig v(a) val=0.9 fall=1 td={begin:.6g} targ v(z) val=0.9 fall=LAST {span}" in lines
    assert f"meas tran h2_Z trig v(z) val=0.9 fall=LAST {span} targ v(z) val=0.36 fall=LAST {span}" in lines
    assert any(line.startswith("meas tran s1_Y trig v(y) val=0.36 rise=LAST td=") for line in lines)
    assert names == ["d1_Y", "s1_Y", "d2_Y", "s2_Y", "d2_Z", "h2_Z"]


def printed_point(**changes):
    # As in the point figures of test_char: 16 ps, 5 fF, a leak of 2 uA. Z swings above half
    # after both edges of A; its later return is after the rise in the first window.
    figures = {"d1_Y": 11e-12, "s1_Y": 12e-12, "q1": -4.46e-15, "c1": 1e-15, "l1": -2e-6,
               "v1_Y": 1.8, "v1_Z": 0.0, "x1_Z": 1.2, "d1_Z": 40e-12, "h1_Z": 7e-12,
               "d2_Y": 21e-12, "s2_Y": 22e-12, "q2": -25.46e-15, "c2": -2e-15, "l2": -2e-6,
               "v2_Y": 0.0, "v2_Z": 0.0, "x2_Z": 1.0, "d2_Z": 30e-12, "h2_Z": 9e-12, "supply": -2e-6}
    figures.update(changes)
    return char.measure_point(char.Bench(Printed(figures), AND, "A", 1.8), 0, {"B": 0}, {"Y": "rise"}, SLEW, LOAD)


@pytest.mark.parametrize("later", [1, 2])
def test_a_swing_after_both_edges_keeps_the_later_delay_and_the_larger_transition(later):
    other = 3 - later
    point = printed_point(**{f"d{later}_Z": 40e-12, f"d{other}_Z": 30e-12})
    found = point[("Z", "fall")]
    assert found["delay"] == 40e-12
    assert found["transition"] == 2 * 9e-12
    assert found["energy"] == (point[("Y", "rise")] if later == 1 else point[("Y", "fall")])["energy"]
    assert sorted(found["held"]) == ["fall", "rise"]
    assert "held" not in point[("Y", "rise")]


def test_a_held_output_that_stays_short_of_half_gives_no_figure():
    point = printed_point(x1_Z=0.5, x2_Z=0.89)
    assert ("Z", "fall") not in point and ("Z", "rise") not in point


# STATE CHOICE
def test_swings_are_collected_and_one_on_an_output_with_no_arc_fails():
    states = char.sensitising(AND, "A")
    swing = {"delay": 5.0, "transition": 2.0, "held": ["rise"]}
    screened = {(index, point): {} for index, point in itertools.product(range(2), char.SCREEN)}
    screened[(0, (4, 4))] = {("Z", "fall"): swing}
    assert char.swinging(states, screened) == {("Z", "fall"): [0]}
    lone = Cell(ports=(("A", "input"), ("B", "input"), ("Y", "output"), ("Z", "output")), draw=None,
                function={"Y": "A ^ B", "Z": "B"})
    with pytest.raises(char.CharError, match="no arc from this pin"):
        char.swinging(char.sensitising(lone, "A"), screened)


def test_a_swing_absent_at_a_corner_is_predicted_from_its_largest_figure():
    screened = {(0, point): {} for point in char.SCREEN}
    screened[(0, (0, 0))] = {("Z", "fall"): {"delay": 10.0, "transition": 1.0}}
    screened[(0, (0, 4))] = {("Z", "fall"): {"delay": 30.0, "transition": 1.0}}
    # (4, 0) and (4, 4) take 30, so (2, 2) is a quarter each of 10, 30, 30 and 30.
    assert char.predicted(screened, 0, ("Z", "fall"), "delay", (2, 2)) == pytest.approx(25.0, rel=1e-12, abs=0)
    with pytest.raises(char.CharError, match="no Z/rise"):
        char.predicted(screened, 0, ("Z", "rise"), "delay", (2, 2))


WIDE = Cell(ports=tuple((pin, "input") for pin in "ABCD") + (("Y", "output"), ("Z", "output")),
            draw=None, function={"Y": "A ^ B ^ C ^ D", "Z": "A & B & C & D"})
LAST = 7                                             # B = C = D = 1, the one state that moves Z


def wide_screen(swings, slowest=()):
    """The screen of A in WIDE, every figure equal but where swings and slowest say.

    swings maps a state to the share by which its swing of Z leads LAST's Z fall at every
    corner, and slowest names the states made slowest on Y rise and on Y fall.
    """
    states = char.sensitising(WIDE, "A")
    figures = {}
    for index, point in itertools.product(range(len(states)), char.SCREEN):
        arcs = [("Y", "rise"), ("Y", "fall")] + ([("Z", "rise"), ("Z", "fall")] if index == LAST else [])
        figures[(index, point)] = {arc: {"delay": 10.0, "transition": 5.0} for arc in arcs}
        for arc, state in zip((("Y", "rise"), ("Y", "fall")), slowest):
            if state == index:
                figures[(index, point)][arc]["delay"] = 11.0
        if index in swings:
            figures[(index, point)][("Z", "fall")] = {"delay": 10.0 * (1 + swings[index]), "transition": 5.0,
                                                      "held": ["rise"]}
    return states, figures


@pytest.mark.parametrize("order", [0, 1])
def test_the_slowest_swinging_state_runs_at_every_point_in_either_order(order):
    shares = {3: 0.04, 4: 0.01} if order else {3: 0.01, 4: 0.04}
    states, figures = wide_screen(shares)
    assert states[LAST][0] == {"B": 1, "C": 1, "D": 1} and len(states) > len(char.arcs_of(states))
    chosen, left_out = char.choose(states, figures)
    slower = 3 if order else 4
    assert all(indexes == sorted([0, slower, LAST]) for indexes in chosen.values())
    assert left_out == []


def lead_transitions(figures, leads):
    """State 4 leads on Y rise and state 5 on Y fall, by the shares given."""
    for index, lead in leads.items():
        arc = ("Y", "rise") if index == 4 else ("Y", "fall")
        for point in char.SCREEN:
            figures[(index, point)][arc]["transition"] = 5.0 * (1 + lead)


@pytest.mark.parametrize("order", [0, 1])
def test_a_swing_arc_makes_room_for_one_more_state(order):
    # Y rise and fall keep states 1 and 2, Z keeps LAST and its swing state 3, and the four
    # arcs and one swing arc leave room for one transition lead of the two.
    leads = {4: 0.09, 5: 0.08} if order else {4: 0.08, 5: 0.09}
    states, figures = wide_screen({3: 0.05}, slowest=(1, 2))
    lead_transitions(figures, leads)
    chosen, left_out = char.choose(states, figures)
    larger, smaller = (4, 5) if order else (5, 4)
    assert all(indexes == sorted([1, 2, 3, larger, LAST]) for indexes in chosen.values())
    assert {(miss["state"], tuple(miss["arc"])) for miss in left_out} == {(smaller, ("Y", "rise" if smaller == 4 else "fall"))}


def test_without_a_swing_the_room_is_the_arcs_alone():
    states, figures = wide_screen({}, slowest=(1, 2))
    lead_transitions(figures, {4: 0.09, 5: 0.08})
    chosen, left_out = char.choose(states, figures)
    assert all(indexes == [1, 2, 4, LAST] for indexes in chosen.values())
    assert {miss["state"] for miss in left_out} == {5}


# ASSEMBLY
def and_result(swing_delay):
    """A of AND: state 0 (B = 0) swings Z back low after A rises, state 1 moves Z."""
    states = char.sensitising(AND, "A")
    tables, screened = {}, {}
    for index, i, j in itertools.product(range(2), range(5), range(5)):
        found = {("Y", "rise"): {"delay": 1.0, "transition": 1.0, "energy": 1.0},
                 ("Y", "fall"): {"delay": 1.0, "transition": 1.0, "energy": 1.0}}
        if index == 1:
            found[("Z", "rise")] = {"delay": 10.0, "transition": 3.0, "energy": 2.0}
            found[("Z", "fall")] = {"delay": 10.0, "transition": 3.0, "energy": 2.0}
        else:
            found[("Z", "fall")] = {"delay": swing_delay, "transition": 4.0, "energy": 5.0, "held": ["rise"]}
        tables[(index, (i, j))] = found
    for index, point in itertools.product(range(2), char.SCREEN):
        screened[(index, point)] = {"charge_rise": 1e-15, "charge_fall": 1e-15}
    return {"job": char.Job("and_2", "tt", "A"), "states": states,
            "chosen": {point: [0, 1] for point in char.table_points()}, "tables": tables, "screened": screened}


@pytest.mark.parametrize("swing_delay", [30.0, 5.0])
def test_a_swing_splits_its_arc_by_when(swing_delay):
    entry = char.assemble("and_2", AND, 1.0, [and_result(swing_delay)])
    (y,) = [arc for arc in entry["arcs"] if arc["pin"] == "Y"]
    assert "when" not in y and y["cell_rise"] == [[1.0] * 5] * 5
    moving, holding = [arc for arc in entry["arcs"] if arc["pin"] == "Z"]
    # The states that move Z keep their own figures, sense and energy.
    assert (moving["when"], moving["sense"]) == ("B", "positive_unate")
    assert moving["cell_fall"] == [[10.0] * 5] * 5 and moving["fall_transition"] == [[3.0] * 5] * 5
    assert moving["fall_energy"] == [[2.0] * 5] * 5
    # The states that hold Z take every figure, the swing's included, and no energy.
    assert (holding["when"], holding["sense"], holding["held"]) == ("!B", "non_unate", True)
    assert "held" not in moving
    assert holding["cell_fall"] == [[max(swing_delay, 10.0)] * 5] * 5
    assert holding["fall_transition"] == [[4.0] * 5] * 5 and holding["cell_rise"] == [[10.0] * 5] * 5
    assert "fall_energy" not in holding and "rise_energy" not in holding


def test_function_pairs_and_senses():
    assert char.function_pairs(AND, "A", "Z") == {("rise", "rise"), ("fall", "fall")}
    assert char.sense_of({("rise", "rise"), ("fall", "fall")}) == "positive_unate"
    assert char.sense_of({("rise", "fall")}) == "negative_unate"
    assert char.sense_of({("rise", "rise"), ("rise", "fall")}) == "non_unate"
    with pytest.raises(char.CharError):
        char.sense_of(set())


def test_a_condition_lists_the_states_in_which_it_holds():
    assert char.condition(["B", "C"], [(0, 1), (1, 0)]) == "!B&C | B&!C"
    for values, expected in (({"B": 0, "C": 1}, 1), ({"B": 1, "C": 1}, 0)):
        assert char.evaluate("!B&C | B&!C", values) == expected
    for states in ([], [(0, 0), (0, 1), (1, 0), (1, 1)]):
        with pytest.raises(char.CharError, match="must hold in some states"):
            char.condition(["B", "C"], states)


def test_a_swing_at_a_table_point_on_an_output_with_no_arc_fails():
    # Z = B does not read A, so no arc joins them, and a swing of Z after A at a point
    # that the screen did not run must stop the assembly.
    lone = Cell(ports=AND.ports, draw=None, function={"Y": "A ^ B", "Z": "B"})
    result = and_result(30.0)
    result["states"] = char.sensitising(lone, "A")
    for figures in result["tables"].values():
        for key in [key for key in figures if isinstance(key, tuple) and key[0] == "Z"]:
            figures.pop(key)
    result["tables"][(0, (2, 2))][("Z", "fall")] = {"delay": 5.0, "transition": 1.0, "energy": 1.0, "held": ["rise"]}
    with pytest.raises(char.CharError, match="no arc from A"):
        char.assemble("and_2", lone, 1.0, [result])
