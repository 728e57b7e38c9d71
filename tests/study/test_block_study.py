import json

import pytest

from itsel.study import block_study


def run(slack, arrival, cells):
    return {"slack": slack, "arrival": arrival, "startpoint": "A[0]", "endpoint": "S[9]",
            "stages": [{"cell": cell} for cell in cells]}


def block(arrivals, area, cells=("cmp42_2", "fa_tg_2", "fa_tg_2", "inv_4")):
    sta = {}
    for corner, (spef, ideal) in arrivals.items():
        sta[f"{corner}/spef"] = run(6.0 - spef, spef, cells)
        sta[f"{corner}/ideal"] = run(6.0 - ideal, ideal, cells)
    report = {"area": area, "die": [70.0, 70.0], "core": [60.0, 60.0], "utilisation": area / 3600,
              "instances": 37, "drc": 0, "net": 0, "seconds": 80, "revision": "abc123"}
    return {"report": report, "sta": sta}


def test_wire_cost_and_path_cells():
    ours = block({"tt": (2.5, 2.4), "ss": (3.3, 3.2)}, 1800.0)
    kit = block({"tt": (3.0, 2.95), "ss": (6.5, 6.4)}, 800.0,
                ("sky130_fd_sc_hd__fa_2",) * 6 + ("sky130_fd_sc_hd__inv_4",))
    text = block_study.report(ours, kit, "make study", "abc123")
    assert "     - 100 ps\n" in text and "     - 50 ps\n" in text
    assert "through cmp42_2, 2 fa_tg_2, inv_4" in text and "through 6 fa_2, inv_4" in text
    assert "     - -0.500\n" in text                     # the kit's slack at ss, 6.0 - 6.5
    assert "commit abc123" in text and "2.25 times the kit's area" in text


@pytest.mark.parametrize("ours, kit, verdict", [
    ((2.5, 4.0), (3.0, 3.5), "Our block arrives earlier at tt,"),
    ((3.5, 3.0), (3.0, 3.5), "Our block arrives earlier at ss,"),
    ((3.5, 4.0), (3.0, 3.5), "The kit's block arrives earlier at both corners,"),
])
def test_verdict_in_both_orders(ours, kit, verdict):
    mine = block({"tt": (ours[0], ours[0]), "ss": (ours[1], ours[1])}, 1800.0)
    theirs = block({"tt": (kit[0], kit[0]), "ss": (kit[1], kit[1])}, 800.0)
    assert verdict in block_study.report(mine, theirs, "make study", "abc123")


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(block_study.StudyError, match="cannot read"):
        block_study.load(tmp_path)
    figures = block({"tt": (2.5, 2.4), "ss": (3.3, 3.2)}, 1800.0)
    (tmp_path / "report.json").write_text(json.dumps(figures["report"]))
    (tmp_path / "sta.json").write_text("{")
    with pytest.raises(block_study.StudyError, match="cannot read"):
        block_study.load(tmp_path)
    del figures["sta"]["ss/ideal"]
    (tmp_path / "sta.json").write_text(json.dumps(figures["sta"]))
    with pytest.raises(block_study.StudyError, match="no ss/ideal run"):
        block_study.load(tmp_path)
    del figures["report"]["drc"]
    (tmp_path / "report.json").write_text(json.dumps(figures["report"]))
    with pytest.raises(block_study.StudyError, match="no drc"):
        block_study.load(tmp_path)


def test_blocks_from_another_commit_are_refused():
    blocks = {"ours": block({"tt": (2.5, 2.4), "ss": (3.3, 3.2)}, 1800.0),
              "kit": block({"tt": (3.0, 2.9), "ss": (6.5, 6.4)}, 800.0)}
    block_study.same_run(blocks, "abc123")
    blocks["kit"]["report"]["revision"] = "abc123 with uncommitted changes"
    with pytest.raises(block_study.StudyError, match="the kit block was routed at abc123 with uncommitted"):
        block_study.same_run(blocks, "abc123")
