import pytest

from conftest import CASES, ROOT
from itsel.study import adder_study


# SIGNOFF'S LOGIC ITEMS
def test_logic_items_of_our_adders_are_read_as_printed():
    found = adder_study.logic_items(CASES / "report_logic.json")
    assert set(found) == {"ha_2", "fa_mirror_2", "fa_tg_2", "cmp42_2"}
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
    assert adder_study.not_built(CASES / "pending_adders.txt", ("fa_tg_2",)) == {"fa_tg_2": "not drawn yet"}
    empty = tmp_path / "pending"
    empty.write_text("itsel:routed   not yet\n")
    assert adder_study.not_built(empty, ("fa_tg_2",)) == {}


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
    from itsel.study import adder_bench
    from itsel.char import devices, spice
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


# VERDICT
def rivals(carry, energy, sum_delay=(500e-12, 500e-12)):
    """Made-up results of fa_mirror_2 and fa_tg_2 with the carry delays and mean energies given."""
    cells = {}
    for cell, c, e, s in zip(adder_study.RIVALS, carry, energy, sum_delay):
        figures = result({"CIN-COUT": (c, "fall"), "A-SUM": (s, "rise")})
        figures["transitions"] = [{"energy": e}, {"energy": e}]
        cells[cell] = figures
    return {"cells": cells}


@pytest.mark.parametrize("order", [0, 1])
def test_the_verdict_follows_the_carry_delay_in_either_order(monkeypatch, order):
    monkeypatch.setattr(adder_study, "area", lambda cell: 42.5 if cell == "fa_mirror_2" else 61.2)
    carry, energy = [300e-12, 200e-12], [40e-15, 60e-15]
    if order:
        carry.reverse()
    winner, text = adder_study.verdict("tt", rivals(carry, energy))
    assert winner == adder_study.RIVALS[carry.index(min(carry))]
    assert text.startswith(f"At tt, {winner} is the adder to tape out, because a carry chain lives on CIN to COUT.")
    assert "+50% mean energy" in text and "+44% area" in text


@pytest.mark.parametrize("order", [0, 1])
def test_carry_delays_within_the_tie_go_to_the_lower_energy(monkeypatch, order):
    monkeypatch.setattr(adder_study, "area", lambda cell: 50.0)
    energy = [40e-15, 60e-15]
    if order:
        energy.reverse()
    winner, text = adder_study.verdict("ss", rivals([300e-12, 300e-12 * (1 + adder_study.TIE) - 1e-15], energy))
    assert winner == adder_study.RIVALS[energy.index(min(energy))]
    assert "within 2 %" in text
    winner, _ = adder_study.verdict("ss", rivals([300e-12, 300e-12 * (1 + adder_study.TIE) + 1e-15], energy))
    assert winner == "fa_mirror_2"


# CARRY STAGE BY HAND
def test_a_netlist_without_the_output_inverters_fails():
    from itsel.char import devices
    params = {kind: devices.DeviceParams(5000.0, 1e-15, 1e-16, 8e-15) for kind in ("nfet", "pfet")}
    with pytest.raises(RuntimeError, match="no output inverter"):
        adder_study.carry_stage(CASES / "ha_cmos.spice", params)


# This reads the netlist that `make extract` writes, so CI runs it after make.
def test_carry_stage_walk_against_ngspice(tmp_path):
    from itsel.char import devices, spice
    path = ROOT / "build" / "extracted" / "fa_tg_2.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    corner = spice.corners()["tt"]
    walk = adder_study.carry_stage(path, devices.measure(corner, tmp_path))
    found = adder_study.carry_delays(path, corner, tmp_path)
    # The walk runs 24 % and 39 % short here; twice or half of it leaves the band.
    for edge in ("fall", "rise"):
        assert 0.55 < walk[edge] / found[f"yc_{edge}"] < 1.15, (edge, walk, found)


# COMPRESSOR
FA_PORTS = ".subckt sky130_fd_sc_hd__fa_2 A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n"


def test_two_kit_full_adders_are_wired_as_the_compressor(tmp_path):
    netlist = tmp_path / "fa_2.spice"
    netlist.write_text(FA_PORTS)
    text = adder_study.kit_compressor(netlist, tmp_path / "kit.spice").read_text()
    assert ".subckt kit_cmp42 X1 X2 X3 X4 CIN SUM CARRY COUT VDD VSS" in text
    assert "Xfa1 X2 X3 X4 VSS VSS VDD VDD COUT partial sky130_fd_sc_hd__fa_2" in text
    assert "Xfa2 X1 partial CIN VSS VSS VDD VDD CARRY SUM sky130_fd_sc_hd__fa_2" in text


def test_the_wiring_gives_the_compressor_function_over_all_32_vectors():
    from itsel.char.characteriser import evaluate
    function = adder_study.adder("cmp42_2").function
    full = {"SUM": "A ^ B ^ CIN", "COUT": "(A & B) | (A & CIN) | (B & CIN)"}
    first, second = adder_study.KIT_WIRING
    for code in range(32):
        values = dict(zip(("X1", "X2", "X3", "X4", "CIN"), ((code >> (4 - i)) & 1 for i in range(5))))
        nets = dict(values)
        for wiring in (first, second):
            inputs = {port: nets[net] for port, net in wiring.items() if port in ("A", "B", "CIN")}
            for port in ("SUM", "COUT"):
                nets[wiring[port]] = evaluate(full[port], inputs)
        assert {out: nets[out] for out in function} == {out: evaluate(e, values) for out, e in function.items()}


@pytest.mark.parametrize("text, message", [
    (".subckt sky130_fd_sc_hd__fa_2 A B CIN VGND VPWR COUT SUM EXTRA\n.ends\n", "EXTRA of"),
    (".subckt sky130_fd_sc_hd__fa_2 A B VGND VPWR COUT SUM\n.ends\n", "no port CIN"),
    (".subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VPWR COUT SUM\n.ends\n", "no .subckt"),
])
def test_a_kit_netlist_that_does_not_fit_the_wiring_fails(tmp_path, text, message):
    netlist = tmp_path / "fa_2.spice"
    netlist.write_text(text)
    with pytest.raises(RuntimeError, match=message):
        adder_study.kit_compressor(netlist, tmp_path / "kit.spice")


def test_transient_counts_come_from_the_characterisation_results(tmp_path):
    (tmp_path / "tt.json").write_text('{"transients": {"cmp42_2": 812, "ha_2": 100}}')
    assert adder_study.char_counts("tt", tmp_path) == 812
    (tmp_path / "ss.json").write_text('{"transients": {"ha_2": 100}}')
    with pytest.raises(RuntimeError, match="no transient count of cmp42_2"):
        adder_study.char_counts("ss", tmp_path)
    with pytest.raises(RuntimeError, match="missing"):
        adder_study.char_counts("ff", tmp_path)


def compressor(delays, energy):
    figures = result(delays)
    figures["transitions"] = [{"energy": energy}, {"energy": 3 * energy}]
    figures["leakage"] = {"00000": 1e-9, "11111": 3e-9}
    return figures


@pytest.mark.parametrize("order", [0, 1])
def test_compressor_rows_and_gains_put_each_figure_in_place(monkeypatch, order):
    monkeypatch.setattr(adder_study, "area", lambda cell: 100.0 if cell == "cmp42_2" else 80.0)
    monkeypatch.setattr(adder_study, "device_count", lambda cell: 46 if cell == "cmp42_2" else 56)
    ours = {"X4-COUT": (150e-12, "rise"), "X1-SUM": (400e-12, "fall"), "CIN-SUM": (300e-12, "rise"),
            "CIN-CARRY": (200e-12, "fall"), "X2-COUT": (160e-12, "fall")}
    kit = {"X4-COUT": (250e-12, "fall"), "X1-SUM": (500e-12, "rise"), "CIN-SUM": (450e-12, "fall"),
           "X1-CARRY": (300e-12, "rise"), "X2-COUT": (200e-12, "rise")}
    if order:
        ours, kit = (dict(reversed(list(d.items()))) for d in (ours, kit))
    entry = {"compressors": {"cmp42_2": compressor(ours, 10e-15), "kit_cmp42": compressor(kit, 20e-15)}}
    rows = adder_study.compressor_rows(entry)
    assert rows[0] == ["cmp42_2", "none", "150.0 (rise)", "400.0 (X1-SUM, fall)", "200.0 (CIN-CARRY, fall)",
                       "160.0 (X2-COUT, fall)", "20.00", "30.00", "2.000", "100.00", "46"]
    assert rows[1][:6] == ["kit_cmp42", "none", "250.0 (fall)", "500.0 (X1-SUM, rise)", "300.0 (X1-CARRY, rise)",
                           "250.0 (X4-COUT, fall)"]
    text = adder_study.gains("tt", entry)
    assert text.startswith("At tt, cmp42_2's worst delays are SUM 400 ps against 500 ps (-20%), "
                           "CARRY 200 ps against 300 ps (-33%), COUT 160 ps against 250 ps (-36%).")
    assert "-50% mean energy" in text and "+25% area" in text


def test_a_sampling_note_of_the_logic_check_is_read(tmp_path):
    assert adder_study.sampling_notes(CASES / "report_logic.json") == []
    report = tmp_path / "report.json"
    report.write_text('{"checks": {"logic": {"items": [], "notes": ["cmp42_2: 64 of 1024 vectors sampled"]}}}')
    assert adder_study.sampling_notes(report) == ["cmp42_2: 64 of 1024 vectors sampled"]
    report.write_text('{"checks": {}}')
    with pytest.raises(RuntimeError, match="no logic check"):
        adder_study.sampling_notes(report)
