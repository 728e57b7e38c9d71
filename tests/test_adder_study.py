import pytest

from conftest import CASES, ROOT
from itsel import adder_study


# SIGNOFF'S LOGIC ITEMS
def test_logic_items_of_our_adders_are_read_as_printed():
    found = adder_study.logic_items(CASES / "report_logic.json")
    assert set(found) == {"ha_2", "fa_mirror_2"}
    assert "tt/liberty/SUM: 10 steps agree" in found["ha_2"] and len(found["fa_mirror_2"]) == 8


@pytest.mark.parametrize("case, message", [
    ("report_logic_failed.json", "failed ha_2/tt/verilog/COUT"),
    ("report_no_logic.json", "no logic check"),
    ("report_logic_one_cell.json", "no logic item of fa_mirror_2"),
    ("no_such_report.json", "missing"),
])
def test_a_missing_failed_or_partial_logic_check_fails(case, message):
    with pytest.raises(RuntimeError, match=message):
        adder_study.logic_items(CASES / case)


def test_unbuilt_adders_come_from_the_pending_list(tmp_path):
    assert adder_study.not_built(CASES / "pending_adders.txt") == {"fa_tg_2": "not drawn yet"}
    empty = tmp_path / "pending"
    empty.write_text("itsel:routed   not yet\n")
    assert adder_study.not_built(empty) == {}


# FIGURES
def result(delays):
    return {"delays": {arc: {"delay": delay, "edge": edge} for arc, (delay, edge) in delays.items()}}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_delay_to_an_output_in_either_order(order):
    delays = {"A-SUM": (300e-12, "fall"), "CIN-SUM": (250e-12, "rise"), "A-COUT": (400e-12, "rise")}
    if order:
        delays = dict(reversed(list(delays.items())))
    assert adder_study.worst(result(delays), ("SUM",)) == (300e-12, "A-SUM", "fall")
    assert adder_study.worst(result(delays), ("COUT",)) == (400e-12, "A-COUT", "rise")


def test_wire_cost_is_the_mean_share_added():
    rc = result({"A-SUM": (110e-12, "rise"), "A-COUT": (130e-12, "fall")})
    capacitance_only = result({"A-SUM": (100e-12, "rise"), "A-COUT": (100e-12, "fall")})
    assert adder_study.wire_cost(rc, capacitance_only) == pytest.approx(0.2, rel=1e-9, abs=0)


def test_summary_row_puts_each_figure_in_its_column(monkeypatch):
    monkeypatch.setattr(adder_study, "area", lambda cell: 42.5)
    monkeypatch.setattr(adder_study, "device_count", lambda cell: 28)
    figures = result({"A-SUM": (300e-12, "fall"), "CIN-SUM": (350e-12, "rise"), "CIN-COUT": (200e-12, "rise"),
                      "A-COUT": (250e-12, "fall")})
    figures["transitions"] = [{"energy": 10e-15}, {"energy": 30e-15}]
    figures["leakage"] = {"000": 1e-9, "111": 3e-9}
    entry = {"cells": {"fa_mirror_2": figures}, "capacitance_only": {"fa_mirror_2": figures}}
    row = adder_study.summary_rows(entry)[0]
    assert row == ["fa_mirror_2", "200.0 (rise)", "300.0 (fall)", "350.0 (CIN-SUM, rise)",
                   "250.0 (A-COUT, fall)", "+0.0", "20.00", "30.00", "2.000", "42.50", "28"]


# AGAINST A HAND CALCULATION
# This reads the netlist that `make extract` writes, so CI runs it after make.
def test_one_full_adder_transition_against_its_node_capacitances(tmp_path):
    from benches import adder_bench
    from itsel import devices, spice
    path = ROOT / "build" / "extracted" / "fa_mirror_2.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    corner = spice.corners()["tt"]
    adder = adder_study.adder("fa_mirror_2")
    measured = adder_bench.measure("fa_mirror_2", path, adder, corner, tmp_path)
    params = devices.measure(corner, tmp_path)
    # CIN rises with A and B low, so SN falls and SUM rises into its 10 fF load.
    before, after = {"A": 0, "B": 0, "CIN": 0}, {"A": 0, "B": 0, "CIN": 1}
    found = [t["energy"] for t in measured["transitions"] if t["from"] == before and t["to"] == after]
    expected = adder_bench.hand_energy(path, adder, before, after, params, corner.vdd)
    assert len(found) == 1
    assert 0.75 < found[0] / expected < 1.35, (found[0], expected)


def test_a_vector_that_the_walk_left_out_is_named():
    every = ["000", "001", "010", "011", "100", "101", "110", "111"]
    results = {"corners": {"tt": {"cells": {"fa_mirror_2": {"applied": every},
                                            "sky130_fd_sc_hd__fa_1": {"applied": every[:2] + every[3:]}}}}}
    assert adder_study.unapplied(results) == {("sky130_fd_sc_hd__fa_1", "tt"): ["010"]}
