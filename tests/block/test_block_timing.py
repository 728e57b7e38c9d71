import json

import pytest

from conftest import ROOT, read_pending
from itsel.char.netlist import read
from itsel.char.timing import TimingError, read_liberty

import sys
sys.path.insert(0, str(ROOT / "block"))
import sta                                           # noqa: E402

FLOW = ROOT / "build" / "block"
REPORT = (ROOT / "tests" / "fixtures" / "block" / "sta.tt.rpt.txt").read_text()
PENDING = read_pending()


def results():
    # make sta writes it, after make block, before make test
    return json.loads((FLOW / "sta.json").read_text())


# THE ROUTED BLOCK AT TT AND SS
def slack_case(corner):
    key = f"miss:sta:{corner}"
    marks = [pytest.mark.xfail(strict=True, reason=PENDING[key])] if key in PENDING else []
    return pytest.param(corner, marks=marks, id=corner)


@pytest.mark.parametrize("corner", [slack_case("tt"), slack_case("ss")])
def test_setup_slack_and_electrical_checks_are_met(corner):
    figures = results()[f"{corner}/spef"]
    assert figures["slack"] >= 0
    assert all(row["slack"] >= 0 for row in figures["electrical"].values())


def test_both_corners_with_and_without_spef_are_reported():
    found = results()
    assert set(found) == {"tt/spef", "tt/ideal", "ss/spef", "ss/ideal"}
    for corner in ("tt", "ss"):
        assert found[f"{corner}/spef"]["unannotated"] == ["tie_compress/HI"]
        assert found[f"{corner}/ideal"]["wires"] == 0
        assert found[f"{corner}/spef"]["arrival"] > found[f"{corner}/ideal"]["arrival"] * 0.99
    assert found["ss/spef"]["arrival"] > found["tt/spef"]["arrival"]


def test_path_cells_agree_with_the_tables():
    for figures in results().values():
        assert abs(figures["cells_tables"] / figures["cells_reported"] - 1) <= sta.AGREE
        assert figures["stages"] and all(stage["cell"] in ("cmp42_2", "ha_2", "fa_mirror_2", "fa_tg_2",
                                                           "mux2i_tg_2", "mux2i_ts_2", "inv_4", "buf_8")
                                         for stage in figures["stages"])


# THE JUDGE ON A FIXED REPORT
def test_fixture_report_is_judged():
    figures = sta.judge(REPORT, read_liberty(ROOT / "lib" / "itsel__tt_025C_1v80.lib"), "fixture",
                        {"tie_compress/HI"})
    assert figures["slack"] > 0 and figures["unannotated"] == ["tie_compress/HI"]


def test_the_wrong_corner_tables_fail_the_judge():
    # tt's report against ss's tables: every cell is slower there by far more than 5%.
    with pytest.raises(TimingError, match="more than 5% apart"):
        sta.judge(REPORT, read_liberty(ROOT / "lib" / "itsel__ss_100C_1v60.lib"), "fixture")


def test_a_driver_without_parasitics_fails_the_judge():
    with pytest.raises(TimingError, match="drivers with no parasitics: tie_compress/HI"):
        sta.judge(REPORT, read_liberty(ROOT / "lib" / "itsel__tt_025C_1v80.lib"), "fixture", set())
    with pytest.raises(TimingError, match="no report of unannotated drivers"):
        sta.unannotated(REPORT.replace("unannotated drivers.", "drivers."), set(), "fixture")


def test_open_pins_of_the_written_netlist():
    assert sta.open_pins(read(ROOT / "block" / "adder4x8.v")) == {"tie_compress/HI"}


# RUNNING OPENSTA
def test_missing_sta_and_missing_files_fail(tmp_path, monkeypatch):
    liberty = ROOT / "lib" / "itsel__tt_025C_1v80.lib"
    with pytest.raises(TimingError, match="does not exist"):
        sta.run_sta(liberty, tmp_path / "none.v", None, tmp_path / "sta.rpt")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TimingError, match="sta \\(OpenSTA\\) is not on PATH"):
        sta.run_sta(liberty, ROOT / "block" / "adder4x8.v", None, tmp_path / "sta.rpt")


def test_a_missing_flow_fails_the_command(tmp_path, capsys):
    assert sta.main(["--flow", str(tmp_path)]) == 1
    assert "block timing FAILED" in capsys.readouterr().err
