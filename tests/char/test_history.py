import pytest

from conftest import CASES, ROOT
from itsel.char import characteriser as char, elmore, spice
from itsel.layout.library import Cell
from test_liberty import parse, read_table

INVERTER = Cell(ports=(("A", "input"), ("Y", "output")), draw=None, function={"Y": "!A"})


# INNER NETS
def test_inner_nets_are_every_net_but_ports_and_rails():
    tristate = elmore.load_netlist(ROOT / "cells" / "mux2i" / "lecture_ts_unit.spice")
    assert char.inner_nets(tristate) == ["n1n", "n1p", "n2n", "n2p", "sn"]
    netlist = elmore.read_netlist(".subckt c A Y VDD VSS\nR1 n1__a n1__b 10\nR2 Y__t Y 5\n"
                                  "R3 VSS__t VSS 1\n.ends\n")
    assert char.inner_nets(netlist) == ["n1"]


def test_a_capacitance_only_netlist_is_refused(tmp_path):
    with pytest.raises(char.CharError, match="not the RC extraction"):
        char.open_bench(INVERTER, "railcell", CASES / "rail_cap_1f.spice", spice.corners()["tt"], "A",
                        tmp_path)


def test_every_inner_node_starts_at_the_operating_point_of_its_vector(tmp_path):
    # S falls with A high and B low: N2N floats at about 0 V and N1P sits near the pfet's
    # threshold, because the A pass pfet pulls it towards Y, which is low.
    bench, _ = char.open_bench(char.library_cells()["mux2i_ts_2"], "mux2i_ts_2", netlist("mux2i_ts_2"),
                               spice.corners()["tt"], "S", tmp_path)
    try:
        _, voltages = bench.operating_point({"A": 1, "B": 0}, 1)
        found = dict(zip(bench.set_nodes, voltages))
        lines = bench.set_lines({"A": 1, "B": 0}, char.timing(char.SLEWS[0], 1e-15))
    finally:
        bench.session.close()
    assert set(bench.set_nodes) == {"n1n", "n1p", "n2n", "n2p", "sn"}
    assert abs(found["n2n"]) < 0.05 and abs(found["n1n"]) < 0.05
    assert 0.2 < found["n1p"] < 0.6
    assert found["n2p"] > 1.75 and found["sn"] < 0.05
    index = bench.set_nodes.index("n1p")
    # The switch source holds the start vector's voltage until the second edge's setting time
    source = next(line for line in lines if line.startswith(f"alter @vset{index}[pwl]"))
    assert source.split()[-2] == f"{found['n1p']:.6g}"
    assert lines[0].startswith("alter @vclose[pwl] = [ 0 1 ")


def test_node_of_a_net_prefers_its_own_name_and_else_a_piece():
    netlist = elmore.read_netlist(".subckt c A Y VDD VSS\nR1 n1__a n1__b 10\nR2 n2 n2__x 10\n"
                                  "R3 A Y 1\n.ends\n")
    assert char.node_of(netlist, "n1") == "n1__a"
    assert char.node_of(netlist, "n2") == "n2"
    with pytest.raises(char.CharError, match="no node"):
        char.node_of(netlist, "n3")


# SETTLING
def figures(y, tail, charge, supply=-1e-9):
    return {"v1_Y": y, "l1": supply - tail, "q1": charge}


@pytest.mark.parametrize("y, settled", [(1.8 * 0.99 + 1e-6, True), (1.8 * 0.99 - 1e-6, False),
                                        (0.018 - 1e-6, True), (0.018 + 1e-6, False)])
def test_an_output_just_past_one_percent_of_its_rail_is_unsettled(y, settled):
    bench = char.Bench(None, INVERTER, "A", 1.8)
    level = 1 if y > 0.9 else 0
    vector = {"A": 1 - level}
    found = char.unsettled(bench, figures(y, 0.0, -10e-15), 1, vector, -1e-9, 1e-9)
    assert (found == []) == settled


def test_a_supply_tail_just_past_its_share_is_unsettled():
    bench = char.Bench(None, INVERTER, "A", 1.8)
    span, supply = 1e-9, -1e-9
    switching = 20e-15
    charge = -(switching) + supply * span
    limit = char.SETTLED_SHARE * switching / (char.SETTLED_TAIL * span)   # excess amps at the bound
    for excess, settled in ((limit * 0.999, True), (limit * 1.001, False)):
        found = char.unsettled(bench, figures(1.8, excess, charge, supply), 1, {"A": 0}, supply, span)
        assert (found == []) == settled, found


def test_a_small_switching_charge_keeps_the_floor():
    bench = char.Bench(None, INVERTER, "A", 1.8)
    span, supply = 1e-9, -1e-9
    charge = -0.1e-15 + supply * span
    limit = char.SETTLED_CHARGE / (char.SETTLED_TAIL * span)
    for excess, settled in ((limit * 0.999, True), (limit * 1.001, False)):
        found = char.unsettled(bench, figures(1.8, excess, charge, supply), 1, {"A": 0}, supply, span)
        assert (found == []) == settled, found


# A WEAK STAGE WITH A LARGE LOAD
# A run counts by its window's multiple, so a point that settles in the second window counts 1 + 2.
@pytest.mark.parametrize("case, runs", [("slow_output_second_window.spice", 3), ("slow_output_never.spice", None)])
def test_a_slow_output_is_run_again_in_a_longer_window_and_fails_past_the_bound(tmp_path, case, runs):
    corner = spice.corners()["tt"]
    bench, states = char.open_bench(INVERTER, "slow_1", CASES / case, corner, "A", tmp_path)
    try:
        state, edges = states[0]
        if runs is None:
            with pytest.raises(char.CharError, match="not settled in 3 windows"):
                char.measure_point(bench, 0, state, edges, char.SLEWS[0], 0.5e-15)
            assert bench.session.transients == sum(2 ** k for k in range(char.WINDOW_RETRIES + 1))
        else:
            point = char.measure_point(bench, 0, state, edges, char.SLEWS[0], 0.5e-15)
            assert bench.session.transients == runs
            assert point[("Y", "fall")]["delay"] > 0
    finally:
        bench.session.close()


# AGAINST INDEPENDENT RUNS
# These read the committed Liberty and the netlists that `make extract` writes.
def netlist(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    return path


def liberty_table(corner_file, cell, related, key):
    library = parse((ROOT / "lib" / corner_file).read_text())
    output = library.find("cell", cell).find("pin", "Y")
    group = [g for g in output.all("timing") if g.attributes["related_pin"] == related][0]
    _, _, values = read_table(group.find(key, "delay_5x5"))
    return [[value * 1e-9 for value in row] for row in values]


def run(tmp_path, cell, sources, load, measures, name):
    corner = spice.corners()["tt"]
    lines = [f"* {cell} from a chosen past at tt", spice.header(corner), f".include {netlist(cell)}",
             f"Vdd vdd 0 {corner.vdd}", *sources, f"Xdut a b s y vdd 0 {cell}", f"Cy y 0 {load:g}",
             ".control", "tran 1p 8n", *measures, *(spice.echo(m.split()[2]) for m in measures),
             ".endc", ".end", ""]
    return spice.figures(spice.run("\n".join(lines), tmp_path, name), [m.split()[2] for m in measures])


def ramp(rail, start, full, vdd=1.8):
    """A ramp from one rail to the other that starts at start."""
    first, last = (vdd, 0) if rail else (0, vdd)
    return f"pwl(0 {first} {start:g} {first} {start + full:g} {last})"


def test_tristate_s_to_y_rise_is_no_faster_than_after_b_fell(tmp_path):
    # B falls with S and A high, which leaves N2N at 0 V, and then S falls at 500 ps into 13.5 fF.
    full = 500e-12 / char.RAMP_SHARE
    measure = ["meas tran delay trig v(s) val=0.9 fall=1 td=1.9n targ v(y) val=0.9 rise=1 td=1.9n"]
    found = run(tmp_path, "mux2i_ts_2", ["Va a 0 1.8", f"Vb b 0 {ramp(1, 200e-12, 100e-12)}",
                                        f"Vs s 0 {ramp(1, 2e-9, full)}"], 13.5e-15, measure, "history")
    table = liberty_table("itsel__tt_025C_1v80.lib", "mux2i_ts_2", "S", "cell_rise")
    assert table[4][3] >= found["delay"] * 0.98, (table[4][3], found["delay"])


def test_tg_s_to_y_fall_transition_is_that_of_its_slowest_state(tmp_path):
    # Y falls when S rises with A high and B low, and when S falls with A low and B high.
    full = 500e-12 / char.RAMP_SHARE
    delay, transition = {}, {}
    for name, sources, edge in (("s_rising", ["Va a 0 1.8", "Vb b 0 0"], 0),
                                ("s_falling", ["Va a 0 0", "Vb b 0 1.8"], 1)):
        into = "fall" if edge else "rise"
        measures = [f"meas tran delay trig v(s) val=0.9 {into}=1 targ v(y) val=0.9 fall=1",
                    "meas tran transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1"]
        found = run(tmp_path, "mux2i_tg_2", sources + [f"Vs s 0 {ramp(edge, 1e-9, full)}"], 0.5e-15,
                    measures, name)
        delay[name], transition[name] = found["delay"], found["transition"]
    assert transition["s_rising"] > 1.3 * transition["s_falling"], transition
    assert delay["s_falling"] > 2 * delay["s_rising"], delay
    cell_fall = liberty_table("itsel__tt_025C_1v80.lib", "mux2i_tg_2", "S", "cell_fall")
    fall_transition = liberty_table("itsel__tt_025C_1v80.lib", "mux2i_tg_2", "S", "fall_transition")
    assert cell_fall[4][0] == pytest.approx(delay["s_falling"], rel=0.02, abs=0)
    assert fall_transition[4][0] >= transition["s_rising"] * 0.98, (fall_transition[4][0], transition)
