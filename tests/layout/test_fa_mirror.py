import re

import pytest

from conftest import ROOT
from itsel.char import characteriser as char, spice

DEVICE = re.compile(r"^[MX]\S*\s.*?\b(?:sky130_fd_pr__)?([np]fet_01v8)\b", re.I)


def devices(path):
    return [m.group(1).lower() for line in path.read_text().splitlines() if (m := DEVICE.match(line))]


def test_schematic_holds_28_devices():
    found = devices(ROOT / "cells" / "fa_mirror" / "fa_mirror_2.cdl")
    assert (found.count("nfet_01v8"), found.count("pfet_01v8")) == (14, 14)


# This reads the netlist that `make extract` writes, so CI runs it after make.
def test_extracted_netlist_holds_28_devices():
    path = ROOT / "build" / "extracted" / "fa_mirror_2.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    found = devices(path)
    assert (found.count("nfet_01v8"), found.count("pfet_01v8")) == (14, 14)


class Recorded(char.Session):
    """A session that keeps everything that ngspice printed."""

    printed = ""

    def command(self, lines):
        text = super().command(lines)
        self.printed += text
        return text


def test_outputs_that_switch_together_each_carry_the_supply_energy_of_their_edge(library, tmp_path):
    # A rising with B low and CIN high takes SUM down and COUT up, and A falling the reverse.
    cell = library["fa_mirror_2"]
    corner = spice.corners()["tt"]
    path = ROOT / "build" / "extracted" / "fa_mirror_2.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    probe, states = char.open_bench(cell, "fa_mirror_2", path, corner, "A", tmp_path / "probe")
    probe.session.close()
    state = {"B": 0, "CIN": 1}
    index = [s for s, _ in states].index(state)
    edges = states[index][1]
    assert edges == {"SUM": "fall", "COUT": "rise"}
    session = Recorded(char.job_deck(cell, "fa_mirror_2", path, corner, "A", probe.set_nodes), tmp_path, "job")
    bench = char.Bench(session, cell, "A", corner.vdd, probe.set_nodes)
    slew, load = char.SLEWS[2], char.loads("fa_mirror_2")[2]
    try:
        point = char.measure_point(bench, index, state, edges, slew, load)
    finally:
        session.close()
    assert session.transients == 1
    run = spice.figures(session.printed, ["q1", "q2"])
    times = char.timing(slew, load)
    vdd = corner.vdd

    # Each edge raises one output, so one load's C V^2 comes off each.
    rise = -run["q1"] * vdd + bench.leak(state, 1) * vdd * (times["g2"] - times["t1"]) - load * vdd ** 2
    fall = -run["q2"] * vdd + bench.leak(state, 0) * vdd * (times["stop"] - times["t2"]) - load * vdd ** 2
    for out, edge in (("SUM", "fall"), ("COUT", "rise")):
        assert point[(out, edge)]["energy"] == pytest.approx(rise, rel=1e-9, abs=0)
    for out, edge in (("SUM", "rise"), ("COUT", "fall")):
        assert point[(out, edge)]["energy"] == pytest.approx(fall, rel=1e-9, abs=0)
    # A reader that sums the two outputs counts each edge twice.
    assert point[("SUM", "fall")]["energy"] + point[("COUT", "rise")]["energy"] == pytest.approx(2 * rise, rel=1e-9, abs=0)
    assert rise > 0 and fall > 0
