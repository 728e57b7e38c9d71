import itertools

import pytest

from itsel.study import adder_bench as bench
from conftest import CASES
from itsel.char import devices, spice

HALF = bench.Adder("ha", ("A", "B"), {"SUM": "A ^ B", "COUT": "A & B"})
FULL = bench.Adder("fa", ("A", "B", "CIN"), {"SUM": "A ^ B ^ CIN", "COUT": "(A & B) | (A & CIN) | (B & CIN)"})


# SEQUENCE
@pytest.mark.parametrize("count", [4, 8])
def test_walk_passes_every_ordered_pair_of_vectors_once(count):
    order = bench.walk(count)
    pairs = list(zip(order, order[1:]))
    assert order[0] == 0
    assert len(pairs) == count * (count - 1)
    assert set(pairs) == {(a, b) for a, b in itertools.permutations(range(count), 2)}


def test_vectors_name_every_input():
    sequence = bench.vectors(FULL)
    assert len(sequence) == 57
    assert sequence[0] == {"A": 0, "B": 0, "CIN": 0}
    assert len({tuple(v.values()) for v in sequence}) == 8


@pytest.mark.parametrize("width", [4, 5])
def test_cube_walk_passes_every_single_input_change_once_each_way(width):
    order = bench.cube_walk(width)
    pairs = list(zip(order, order[1:]))
    assert order[0] == order[-1] == 0
    assert len(pairs) == width * 2 ** width
    assert set(pairs) == {(v, v ^ (1 << bit)) for v in range(2 ** width) for bit in range(width)}


def test_the_sample_is_fixed_by_its_seed_and_never_repeats_a_vector_at_once():
    first, again = bench.sample(0, 5), bench.sample(0, 5)
    assert first == again and len(first) == bench.SAMPLED
    assert all(a != b for a, b in zip([0] + first, first))
    assert bench.sample(0, 5, seed=bench.SEED + 1) != first


def test_a_five_input_cell_walks_the_cube_and_then_the_sample():
    wide = bench.Adder("cmp", ("X1", "X2", "X3", "X4", "CIN"), {"SUM": "X1 ^ X2 ^ X3 ^ X4 ^ CIN"})
    sequence = bench.vectors(wide)
    assert len(sequence) == 1 + 5 * 32 + bench.SAMPLED
    assert len({tuple(v.values()) for v in sequence}) == 32
    assert len(bench.vectors(FULL)) == 57


def test_kit_ports_map_to_adder_pins():
    text = ".subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n"
    mapping = bench.ports(text, "sky130_fd_sc_hd__fa_1", FULL)
    assert [pin for _, pin in mapping] == ["A", "B", "CIN", "VSS", "VSS", "VDD", "VDD", "COUT", "SUM"]
    # The body ties go to the measured supply, so the well's charge is counted.
    assert [bench.node(pin) for _, pin in mapping][3:7] == ["0", "0", "vdd", "vdd"]
    with pytest.raises(bench.BenchError, match="no port for CIN"):
        bench.ports(".subckt x A B VSS VDD COUT SUM\n.ends\n", "x", FULL)
    with pytest.raises(bench.BenchError, match="serves no pin"):
        bench.ports(".subckt x A B CIN D VSS VDD COUT SUM\n.ends\n", "x", FULL)


# JUDGING
@pytest.mark.parametrize("share, expected", [(0.9, 1), (0.89, None), (0.1, 0), (0.11, None)])
def test_levels_at_and_just_past_the_bounds(share, expected):
    assert bench.level(share * 1.8, 1.8) == expected


@pytest.mark.parametrize("voltage, due", [(0.89 * 1.8, 1), (0.11 * 1.8, 0)])
def test_an_output_just_short_of_its_rail_fails_the_function(voltage, due):
    sequence = [{"A": 1, "B": 0}] if due else [{"A": 0, "B": 0}]
    values = {"v0_SUM": voltage, "v0_COUT": 0.0}
    with pytest.raises(bench.BenchError, match=f"SUM is .* where {due} is due"):
        bench.check_function(HALF, sequence, values, 1.8, "ha_test")
    values["v0_SUM"] = 0.9 * 1.8 if due else 0.1 * 1.8
    bench.check_function(HALF, sequence, values, 1.8, "ha_test")


@pytest.mark.parametrize("order", [0, 1])
def test_worst_delay_is_the_largest_in_either_order(order):
    records = [("A", "SUM", "rise", 50e-12), ("A", "SUM", "fall", 70e-12), ("B", "SUM", "rise", 40e-12)]
    if order:
        records.reverse()
    worst = bench.worst_delays(records)
    assert worst[("A", "SUM")] == (70e-12, "fall")
    assert worst[("B", "SUM")] == (40e-12, "rise")
    with pytest.raises(bench.BenchError):
        bench.worst_delays([("A", "SUM", "rise", -1e-12)])


def test_energy_by_hand():
    # 20 fC from a 1.8 V supply in a window of 1 ns, with 1 nA of leakage
    assert bench.energy(-20e-15 - 1e-9 * 1e-9, -1e-9, 1.8, 1e-9) == pytest.approx(36e-15, rel=1e-9, abs=0)


# RUNS ON TEST NETLISTS
@pytest.fixture(scope="module")
def typical():
    return spice.corners()["tt"]


@pytest.fixture(scope="module")
def half(typical, tmp_path_factory):
    return bench.measure("ha_test", CASES / "ha_cmos.spice", HALF, typical, tmp_path_factory.mktemp("ha"))


def test_a_working_half_adder_gives_every_arc_and_transition(half):
    assert half["applied"] == ["00", "01", "10", "11"]
    assert len(half["transitions"]) == 12
    assert set(half["delays"]) == {"A-SUM", "B-SUM", "A-COUT", "B-COUT"}
    assert all(0 < d["delay"] < 1e-9 for d in half["delays"].values())
    assert set(half["leakage"]) == {"00", "01", "10", "11"}


@pytest.mark.parametrize("case, message", [
    ("ha_sum_inverted.spice", "SUM is .* where"),
    ("ha_stuck.spice", "SUM is .* where"),
    ("ha_garbled.spice", "ha_test"),
    ("no_such_netlist.spice", "missing"),
])
def test_broken_netlists_fail(typical, tmp_path, case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.measure("ha_test", CASES / case, HALF, typical, tmp_path)


@pytest.mark.parametrize("share, settled", [(0.99 + 1e-6, True), (0.99 - 1e-6, False)])
def test_an_output_just_past_one_percent_of_its_rail_has_not_settled(share, settled):
    values = {"v0_SUM": share * 1.8, "v0_COUT": 0.0}
    if settled:
        bench.check_settled(HALF, [{"A": 1, "B": 0}], values, 1.8, "ha_test")
    else:
        with pytest.raises(bench.BenchError, match="not settled"):
            bench.check_settled(HALF, [{"A": 1, "B": 0}], values, 1.8, "ha_test")


def test_applied_vectors_are_named_in_input_order():
    assert bench.applied(bench.vectors(FULL), FULL) == ["000", "001", "010", "011", "100", "101", "110", "111"]
    assert bench.applied([{"A": 1, "B": 0}, {"A": 0, "B": 0}], HALF) == ["00", "10"]


def test_one_transition_against_the_node_capacitances(half, typical, tmp_path):
    # B rises with A low, so XNOR falls and SUM rises into its 10 fF load.
    params = devices.measure(typical, tmp_path)
    before, after = {"A": 0, "B": 0}, {"A": 0, "B": 1}
    found = [t["energy"] for t in half["transitions"] if t["from"] == before and t["to"] == after]
    assert len(found) == 1
    expected = bench.hand_energy(CASES / "ha_cmos.spice", HALF, before, after, params, typical.vdd)
    assert expected > bench.LOAD * typical.vdd ** 2
    assert 0.75 < found[0] / expected < 1.35, (found[0], expected)
