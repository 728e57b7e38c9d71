import math
import re

import pytest

from conftest import CASES
from itsel.char import devices, run
from itsel.study import mux_study as study

MUX_TG_EXTRACTED = CASES / "elmore_mux_tg_extracted.spice"


# KIT AREA
def test_kit_area_reads_the_size_of_its_own_macro():
    assert study.kit_area("cell_with_size", CASES / "kit_two_macros.lef") == pytest.approx(1.38 * 2.72, rel=1e-12, abs=0)


@pytest.mark.parametrize("cell", ["cell_without_size", "nocell_1"])
def test_kit_area_of_a_macro_without_size_or_absent_fails(cell):
    with pytest.raises(RuntimeError, match="no SIZE"):
        study.kit_area(cell, CASES / "kit_two_macros.lef")


def test_kit_area_of_a_missing_lef_fails(tmp_path):
    with pytest.raises(OSError):
        study.kit_area("cell_with_size", tmp_path / "none.lef")


# ELMORE PREDICTIONS
def first_moment_a_fall(rn, rp, load):
    """First moment at Y for A rising with S = 1 in the case netlist, solved in closed form.

    VSS reaches N1N through R2 and the A nfet. From N1N, Y is reached through the S pass
    nfet and R0, and through the strap, the SN pass pfet and R1 in parallel. With unit
    current drawn from Y, each node's voltage is its shared resistance with Y. SN hangs off
    VSS__t1 through the select nfet, so it shares R2 alone.
    """
    common = 15 + rn / 0.65
    first, second = rn / 0.65, 120
    strap, pass_p, wire = 60, rp / 1.0, 150
    branch_a, branch_b = first + second, strap + pass_p + wire
    share_a = branch_b / (branch_a + branch_b)
    share_b = 1 - share_a
    shared = {
        "y": common + branch_a * branch_b / (branch_a + branch_b),
        "y__t1": common + share_a * first,
        "n1__n": common,
        "n1__p": common + share_b * strap,
        "y__t2": common + share_b * (strap + pass_p),
        "sn": 15,
    }
    # C4 between Y and N1P is grounded at both ends.
    caps = {"y": 0.6e-15 + 0.1e-15 + load, "y__t1": 0.2e-15, "y__t2": 0.2e-15,
            "n1__n": 0.15e-15, "n1__p": 0.15e-15 + 0.1e-15, "sn": 0.3e-15}
    return sum(shared[node] * caps[node] for node in caps)


@pytest.mark.parametrize("rn, rp", [(1000.0, 2500.0), (2500.0, 1000.0)])
def test_prediction_is_ln2_times_the_first_moment(rn, rp):
    params = {"nfet": devices.DeviceParams(rn * 0.65 / 0.65, 0.0, 0.0),
              "pfet": devices.DeviceParams(rp, 0.0, 0.0)}
    load = 5e-15
    found = study.predictions(MUX_TG_EXTRACTED, params, load)
    expected = math.log(2) * first_moment_a_fall(rn, rp, load)
    assert found["a_fall"] == pytest.approx(expected, rel=1e-9, abs=0)


def test_prediction_where_y_goes_the_wrong_way_fails(monkeypatch):
    params = {"nfet": devices.DeviceParams(1000.0, 0.0, 0.0), "pfet": devices.DeviceParams(2000.0, 0.0, 0.0)}
    monkeypatch.setattr(study, "ELMORE_ARCS", {"a_rise": ({"A": 1, "B": 0, "S": 1}, "A")})
    with pytest.raises(RuntimeError, match="going fall"):
        study.predictions(MUX_TG_EXTRACTED, params, 5e-15)


# WIRE COST
def test_wire_cost_is_the_mean_added_share_in_either_order():
    rc = {"a_fall": {"delay": 110e-12}, "a_rise": {"delay": 120e-12}}
    capacitance_only = {"a_fall": {"delay": 100e-12}, "a_rise": {"delay": 100e-12}}
    assert study.wire_cost(rc, capacitance_only) == pytest.approx(0.15, rel=1e-9, abs=0)
    assert study.wire_cost(capacitance_only, rc) == pytest.approx((100 / 110 + 100 / 120) / 2 - 1, rel=1e-9, abs=0)


# REPORT
def arcs(delays):
    return {arc: {"delay": value, "energy": 10e-15, "slew": 50e-12}
            for arc, value in zip(study.mux_bench.ARCS, delays)}


def made_up(tg, ts, book):
    """Results of one corner with delays of the two forms and textbook units as given."""
    cell = {"leakage": {"a0b0s0": 1e-9}}
    entry = {"cells": {"mux2i_tg_2": {**cell, "loads": {"5": arcs(tg)}},
                       "mux2i_ts_2": {**cell, "loads": {"5": arcs(ts)}}},
             "capacitance_only": {"mux2i_tg_2": {**cell, "loads": {"5": arcs(tg)}},
                                  "mux2i_ts_2": {**cell, "loads": {"5": arcs(ts)}}},
             "elmore": {"mux2i_tg_2": {"5": {arc: 50e-12 for arc in study.ELMORE_ARCS}},
                        "mux2i_ts_2": {"5": {arc: 60e-12 for arc in study.ELMORE_ARCS}}}}
    return {"revision": "000000000000", "textbook": book, "corners": {"tt": entry}}


def elmore_rows(text):
    """The rows of the Elmore table as lists of cells."""
    part = text.split("Elmore predictions", 1)[1]
    rows, row = [], None
    for line in part.splitlines():
        if line.startswith("   * - "):
            row = [line[7:]]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:])
    return rows[1:]


BOOK = {"tg_a_fall": 12.0, "tg_a_rise": 12.0, "ts_a_fall": 17.0, "ts_a_rise": 16.0}


@pytest.mark.parametrize("swap", [False, True])
def test_report_ratio_is_ts_over_tg_in_either_order(monkeypatch, swap):
    monkeypatch.setattr(study, "our_area", lambda cell: 23.9)
    monkeypatch.setattr(study, "devices_of", lambda path: "nfet_01v8 1.3 (x5)")
    tg, ts = [100e-12] * 6, [150e-12] * 6
    book = dict(BOOK)
    if swap:
        tg, ts = ts, tg
        book = {"tg_a_fall": 17.0, "tg_a_rise": 16.0, "ts_a_fall": 12.0, "ts_a_rise": 12.0}
    text = study.report(made_up(tg, ts, book), "make study")
    rows = elmore_rows(text)
    assert rows, "no Elmore rows"
    for row in rows:
        arc, load, ng_tg, ng_ts, ratio, book_ratio = row[:6]
        assert float(ratio) == pytest.approx(float(ng_ts) / float(ng_tg), abs=0.006)
        assert float(ratio) == pytest.approx(2 / 3 if swap else 1.5, abs=0.006)
        edge = arc.split()[-1]
        expected = book[f"ts_a_{edge}"] / book[f"tg_a_{edge}"]
        assert float(book_ratio) == pytest.approx(expected, abs=0.006)
        assert re.fullmatch(r"\d+\.\d", ng_tg) and re.fullmatch(r"\d+\.\d", ng_ts)


# NETLIST KIND
def test_rc_and_capacitance_only_netlists_are_told_apart():
    assert study.check_parasitics(MUX_TG_EXTRACTED, True) == MUX_TG_EXTRACTED
    with pytest.raises(RuntimeError, match="capacitance-only"):
        study.check_parasitics(MUX_TG_EXTRACTED, False)
    with pytest.raises(RuntimeError, match="an RC"):
        study.check_parasitics(CASES / "rail_cap_1f.spice", True)


# REVISION
def test_the_studies_own_documents_leave_the_revision_clean(monkeypatch, tmp_path):
    import subprocess
    calls = []

    def fake_run(command, **options):
        calls.append(command)
        return subprocess.CompletedProcess(command, 0, stdout="abcdef012345\n" if "rev-parse" in command else "")
    monkeypatch.setattr(run.subprocess, "run", fake_run)
    assert study.revision() == "abcdef012345"
    status = [c for c in calls if "status" in c][0]
    assert ":(exclude)doc/*_study.rst" in status
    # The datasheets and the report that make study writes before the report's own check.
    assert {":(exclude)doc/study.rst", ":(exclude)doc/datasheets", ":(exclude)tests/cases/datasheets"} <= set(status)
