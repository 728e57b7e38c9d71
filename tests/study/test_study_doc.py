import pytest

from conftest import CASES, ROOT
from itsel.study import report as study_doc


def mux_entry(tg, ts, tg_energy=10e-15, ts_energy=12e-15):
    """A study entry whose worst data delays at 20 fF are tg and ts seconds."""
    def cell(delay, energy):
        arcs = {arc: {"delay": delay * scale, "energy": energy, "slew": 50e-12}
                for arc, scale in (("a_fall", 0.8), ("a_rise", 1.0), ("b_fall", 0.7), ("b_rise", 0.9),
                                   ("s_fall", 0.6), ("s_rise", 0.5))}
        return {"loads": {"20": arcs}, "leakage": {"a0b0s0": 1e-9, "a1b1s1": 3e-9}}
    kit = cell(200e-12, 8e-15)
    return {"cells": {"mux2i_tg_2": cell(tg, tg_energy), "mux2i_ts_2": cell(ts, ts_energy),
                      "sky130_fd_sc_hd__mux2i_1": kit, "sky130_fd_sc_hd__mux2i_2": kit}}


@pytest.mark.parametrize("tg, ts, winner", [(150e-12, 170e-12, "mux2i_tg_2"), (170e-12, 150e-12, "mux2i_ts_2")])
def test_mux_verdict_takes_the_faster_data_path_in_both_orders(tg, ts, winner):
    found, text = study_doc.mux_verdict("tt", mux_entry(tg, ts))
    assert found == winner and "judged by its data inputs" in text


def test_mux_verdict_within_two_percent_goes_to_energy():
    # 101.9 against 100 ps lies within 2 %; just past it, 102.1 ps, the delay decides.
    found, text = study_doc.mux_verdict("ss", mux_entry(100e-12, 101.9e-12, 12e-15, 10e-15))
    assert found == "mux2i_ts_2" and "lower mean energy decides" in text
    found, _ = study_doc.mux_verdict("ss", mux_entry(100e-12, 102.1e-12, 12e-15, 10e-15))
    assert found == "mux2i_tg_2"


def test_mux_rows_give_worst_data_and_select_arcs():
    rows = study_doc.mux_rows(mux_entry(150e-12, 170e-12))
    assert rows[0][:3] == ["mux2i_tg_2", "150.0 (a_rise)", "90.0 (s_fall)"]
    assert rows[0][3:5] == ["10.00", "2.000"]


# CORNERS
def write_config(tmp_path, lib):
    path = tmp_path / "pvt.toml"
    path.write_text(f'[[corner]]\nname = "tt"\nlib = ["{lib}"]\n')
    return path


def test_a_missing_liberty_is_listed(tmp_path):
    rows, missing = study_doc.corner_rows([write_config(tmp_path, "lib/itsel__nokit_025C_1v80.lib")], tmp_path)
    assert rows == []
    assert missing == ["tt: lib/itsel__nokit_025C_1v80.lib does not exist (pvt.toml)"]


def test_committed_liberty_is_current_and_a_stray_file_is_listed(tmp_path):
    (tmp_path / "itsel__stray.lib").write_text("library (x) {}\n")
    rows, missing = study_doc.corner_rows([write_config(tmp_path, "lib/itsel__tt_025C_1v80.lib")], tmp_path)
    assert rows[0][0] == "tt" and rows[0][2] == "lib/itsel__tt_025C_1v80.lib"
    # This configuration has no [[rebuilt]], and the tt file's run names no commit.
    assert rows[0][3] == "make liberty" and rows[0][4] == "its run names no commit"
    assert missing[-1] == "itsel__stray.lib is in lib/ but no configuration names it"


def test_a_garbled_configuration_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(study_doc.StudyError, match="cannot read"):
        study_doc.configured_corners([path])
    path.write_text("[[corner]]\nname = 'tt'\n")
    with pytest.raises(study_doc.StudyError, match="without a name or lib"):
        study_doc.configured_corners([path])


def test_leakage_of_a_file_without_figures_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (x) {}\n")
    with pytest.raises(study_doc.StudyError, match="no cell_leakage_power"):
        study_doc.leakage_of(path)
    assert study_doc.leakage_of(ROOT / "lib" / "itsel__tt_025C_1v80.lib") > 0


def test_pending_rows_are_read_as_written(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# a comment\nunbuilt:cell:nokit_2   not drawn yet\n\nmiss:pins:x  off grid\n")
    assert study_doc.pending_rows(path) == [("unbuilt:cell:nokit_2", "not drawn yet"), ("miss:pins:x", "off grid")]


def test_missing_results_fail(tmp_path):
    with pytest.raises(study_doc.StudyError, match="cannot read"):
        study_doc.read_json(tmp_path / "results.json")
    (tmp_path / "results.json").write_text("{")
    with pytest.raises(study_doc.StudyError, match="cannot read"):
        study_doc.read_json(tmp_path / "results.json")


def test_studies_from_another_commit_are_refused():
    mux = {"corners": {"tt": {}}, "revision": "aaa"}
    adders = {"corners": {"tt": {}}, "revision": "bbb"}
    with pytest.raises(study_doc.StudyError, match="ran at aaa, not at bbb"):
        study_doc.report(mux, adders, {}, "make study", "bbb")
    with pytest.raises(study_doc.StudyError, match="the mux study ran"):
        study_doc.report(mux, {"corners": {"ss": {}}, "revision": "aaa"}, {}, "make study", "aaa")


def test_cells_without_figures_come_from_the_configuration_and_the_liberty(tmp_path):
    config = tmp_path / "cells.toml"
    config.write_text('[[cell]]\nname = "tap"\nbench = "tap_leakage"\nreason = "a well tap has no logic"\n'
                      '[[cell]]\nname = "inv_4"\n')
    lib = tmp_path / "cells.lib"
    lib.write_text('library ("x") {\n  cell ("tie") {\n    pin ("HI") {\n      direction : "output";\n    }\n  }\n'
                   '  cell ("inv") {\n    pin ("Y") {\n      direction : "output";\n      timing () {\n      }\n'
                   '    }\n  }\n}\n')
    assert study_doc.cells_without_figures([config], lib) == [
        "tap: no delay, energy or logic figures, because a well tap has no logic (tap_leakage, cells.toml)",
        "tie: no delay or energy figures, because its Liberty (cells.lib) has outputs and no arc"]


def test_compressor_text_names_both_cells_figures():
    entry = {"compressors": {
        "cmp42_2": {"delays": {"X1-SUM": {"delay": 500e-12, "edge": "rise"}, "X1-CARRY": {"delay": 540e-12, "edge": "fall"},
                               "X4-COUT": {"delay": 310e-12, "edge": "rise"}},
                    "transitions": [{"energy": 150e-15}]},
        "kit_cmp42": {"delays": {"X2-SUM": {"delay": 1100e-12, "edge": "rise"}, "X2-CARRY": {"delay": 900e-12, "edge": "fall"},
                                 "X2-COUT": {"delay": 430e-12, "edge": "rise"}},
                      "transitions": [{"energy": 100e-15}]}}}
    text = study_doc.compressor_text("tt", entry)
    assert "SUM 500.0 ps against 1100.0 ps, CARRY 540.0 ps against 900.0 ps, COUT 310.0 ps against 430.0 ps" in text
    assert "+50% mean energy" in text


# STATE OF A COMMITTED LIBERTY FILE
PVT_LINE = "/* Generated by itsel/char.py from our ngspice runs (commit 0123456789ab, make pvt). Do not edit. */"


def fake_git(monkeypatch, status="", last="abc1234", later="", ancestor=True):
    def git(*args):
        if args[0] == "status":
            return status
        if args[0] == "log" and args[1] == "-1":
            return last
        if args[0] == "log":
            return later
        raise AssertionError(args)
    monkeypatch.setattr(study_doc, "git", git)
    monkeypatch.setattr(study_doc, "is_ancestor", lambda commit: ancestor)


@pytest.mark.parametrize("settings, line, state", [
    ({}, PVT_LINE, "current"),
    ({"later": "fedcba9\n7654321"}, PVT_LINE, "older than the cells (2 later commits change"),
    ({"ancestor": False}, PVT_LINE, "its run's commit 0123456789ab is not in this history"),
    ({"status": " M lib/x.lib"}, PVT_LINE, "not committed"),
    ({"last": ""}, PVT_LINE, "not committed"),
    ({}, "/* Generated by itsel/char/characteriser.py from our ngspice runs (make liberty). Do not edit. */",
     "its run names no commit"),
])
def test_state_of_a_pvt_liberty(monkeypatch, settings, line, state):
    fake_git(monkeypatch, **settings)
    assert study_doc.state_of("lib/x.lib", line, set()).startswith(state)


def test_a_rebuilt_liberty_is_compared_in_ci(monkeypatch):
    fake_git(monkeypatch, later="fedcba9")
    assert study_doc.state_of("lib/x.lib", PVT_LINE, {"lib/x.lib"}) == "rebuilt and compared in CI"


# GMIN FLOOR
def write_leakage(tmp_path, values):
    states = "".join(f'    leakage_power () {{\n      when : "{when}";\n      value : {value};\n    }}\n'
                     for when, value in values)
    path = tmp_path / "cold.lib"
    path.write_text(f'library ("x") {{\n  cell ("inv_4") {{\n{states}  }}\n}}\n')
    return path


@pytest.mark.parametrize("values", [[("!A", 2e-5), ("A", 5e-6)], [("A", 5e-6), ("!A", 2e-5)]])
def test_states_near_the_floor_and_the_lowest_in_both_orders(tmp_path, values):
    # 4 junctions x 1e-15 S x 1.8 V x 1.8 V = 1.296e-5 nW; ten floors are 1.296e-4 nW.
    close = study_doc.near_floor(write_leakage(tmp_path, values + [("X", 1.3e-4)]), 1.8, {"inv_4": 4})
    assert sorted(state[:2] for state in close) == [("inv_4", "!A"), ("inv_4", "A")]
    assert close[0][3] == pytest.approx(1.296e-5, rel=1e-12, abs=0)
    assert "the lowest inv_4 at A with 5e-06 nW" in study_doc.lowest_text(close)


def test_just_past_ten_floors_is_not_near(tmp_path):
    assert study_doc.near_floor(write_leakage(tmp_path, [("A", 1.2961e-4)]), 1.8, {"inv_4": 4}) == []
    assert len(study_doc.near_floor(write_leakage(tmp_path, [("A", 1.2959e-4)]), 1.8, {"inv_4": 4})) == 1


# PARASITIC PARTS OF THE ELMORE WALK
def test_each_parasitic_adds_delay_to_the_walk():
    params = {"nfet": {"r_per_um": 4660.0, "cj": 9.8e-16, "cjsw": 3.7e-17},
              "pfet": {"r_per_um": 9870.0, "cj": 5.6e-16, "cjsw": 8.0e-17}}
    parts = study_doc.parasitic_parts(CASES / "elmore_mux_tg_extracted.spice", params, 5e-15)
    assert set(parts) == {"a_fall", "a_rise", "b_fall", "b_rise"}
    for whole, no_r, no_diffusion, no_wire_c in parts.values():
        assert whole > no_r > 0 and whole > no_diffusion > 0 and whole > no_wire_c > 0


# CELLS THAT THE REPORT JUDGES
def test_every_studied_cell_is_judged():
    study_doc.unjudged()


@pytest.mark.parametrize("mux_cells, adder_cells, left", [
    (("mux2i_tg_2", "mux2i_ts_2", "mux2i_dcvsl_2"), ("ha_2", "fa_mirror_2", "fa_tg_2"), "mux2i_dcvsl_2"),
    (("mux2i_tg_2", "mux2i_ts_2"), ("ha_2", "fa_mirror_2", "fa_tg_2", "fa_tg_4"), "fa_tg_4"),
    (("mux2i_tg_2", "mux2i_ts_2"), ("ha_2", "ha_4", "fa_mirror_2", "fa_tg_2"), "ha_4"),
])
def test_a_studied_cell_that_no_verdict_judges_stops_the_report(mux_cells, adder_cells, left):
    with pytest.raises(study_doc.StudyError, match=f"the studies run {left}, which the report's verdicts do not"):
        study_doc.unjudged(mux_cells, adder_cells)
