import json
import math
import tomllib

import pytest

from conftest import ROOT
from itsel.char import devices, spice
from itsel.layout import lef
from itsel.build import LEF_CLASSES
from itsel.char.elmore import load_netlist
from itsel.layout.gds import write_gds
from itsel.layout.template import TEMPLATE

ROW_CELLS = {"inv_4": 3, "buf_8": 7, "tiehl": 3, "fill_1": 1, "fill_2": 2, "fill_4": 4}
SCHEMATICS = {
    "inv_4": "cells/inv/inv_4.cdl", "buf_8": "cells/inv/buf_8.cdl", "tiehl": "cells/tie/tiehl.cdl",
    "fill_1": "cells/fill/fill_1.cdl", "fill_2": "cells/fill/fill_2.cdl", "fill_4": "cells/fill/fill_4.cdl",
}
NFET, PFET = 0.65, 1.0                               # the kit's _1 widths


def subckt_ports(path):
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            return words[2:]
    raise AssertionError(f"{path} has no .SUBCKT line")


def widths(netlist, kind, drain=None):
    return sorted(d.w for d in netlist.devices if d.kind == kind and (drain is None or d.drain == drain))


# SIZE
@pytest.mark.parametrize("name", ROW_CELLS)
def test_row_cell_is_a_whole_number_of_sites(library, name):
    drawing = library[name].draw()
    sites = drawing.width / TEMPLATE.site_width
    assert sites == pytest.approx(round(sites), rel=0, abs=1e-9)
    assert round(sites) == ROW_CELLS[name]


def test_every_cell_is_a_whole_number_of_sites(library):
    for name, cell in library.items():
        sites = cell.draw().width / TEMPLATE.site_width
        assert abs(sites - round(sites)) < 1e-9, name


# SCHEMATICS
@pytest.mark.parametrize("name", ROW_CELLS)
def test_schematic_ports_follow_the_family_and_signoff(library, name):
    ports = subckt_ports(ROOT / SCHEMATICS[name])
    assert ports == [p for p, _ in library[name].ports] + ["VDD", "VSS"]
    config = tomllib.loads((ROOT / "signoff" / "itsel.toml").read_text())
    entry = [c for c in config["cell"] if c["name"] == name]
    assert len(entry) == 1 and entry[0]["ports"].split() == ports
    assert entry[0]["schematic"] == SCHEMATICS[name]
    assert name in config["library"]["cells"]


def test_inv_4_has_two_fingers_of_each_device():
    netlist = load_netlist(ROOT / SCHEMATICS["inv_4"])
    assert len(netlist.devices) == 4
    assert widths(netlist, "nfet", "y") == [1.3, 1.3]
    assert widths(netlist, "pfet", "y") == [2.0, 2.0]
    assert sum(widths(netlist, "nfet")) == pytest.approx(4 * NFET, rel=1e-9, abs=0)
    assert sum(widths(netlist, "pfet")) == pytest.approx(4 * PFET, rel=1e-9, abs=0)


def test_buf_8_output_stage_has_four_fingers_and_its_first_stage_two():
    netlist = load_netlist(ROOT / SCHEMATICS["buf_8"])
    assert len(netlist.devices) == 12
    assert widths(netlist, "nfet", "x") == [1.3] * 4
    assert widths(netlist, "pfet", "x") == [2.0] * 4
    assert sum(widths(netlist, "nfet", "x")) == pytest.approx(8 * NFET, rel=1e-9, abs=0)
    assert sum(widths(netlist, "pfet", "x")) == pytest.approx(8 * PFET, rel=1e-9, abs=0)
    assert widths(netlist, "nfet", "n") == [1.3] * 2
    assert widths(netlist, "pfet", "n") == [2.0] * 2
    assert {d.gate for d in netlist.devices if d.drain == "x"} == {"n"}
    assert {d.gate for d in netlist.devices if d.drain == "n"} == {"a"}


def test_each_tie_output_comes_through_a_device_gated_by_the_other():
    netlist = load_netlist(ROOT / SCHEMATICS["tiehl"])
    found = {(d.kind, d.drain, d.gate, d.source, d.w) for d in netlist.devices}
    assert found == {("nfet", "lo", "hi", "vss", 1.3), ("pfet", "hi", "lo", "vdd", 2.0)}


@pytest.mark.parametrize("name", ["fill_1", "fill_2", "fill_4"])
def test_filler_schematic_has_no_device(name):
    text = (ROOT / SCHEMATICS[name]).read_text()
    assert [line.split()[0].upper() for line in text.splitlines() if line.strip()
            and not line.startswith("*")] == [".SUBCKT", ".ENDS"]


# This reads the netlists that `make extract` writes, so CI runs it after make.
@pytest.mark.parametrize("name, count", [("inv_4", 4), ("buf_8", 12), ("tiehl", 2), ("fill_1", 0),
                                         ("fill_2", 0), ("fill_4", 0)])
def test_extracted_device_count(name, count):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    text = path.read_text().lower()
    assert sum(1 for line in text.splitlines() if line.startswith("x") and "fet_01v8" in line) == count


# LEF
@pytest.mark.parametrize("name, cell_class", [("inv_4", "CORE"), ("tiehl", "CORE"), ("fill_2", "CORE SPACER"),
                                              ("tap", "CORE WELLTAP")])
def test_lef_class_by_kind(library, tmp_path, name, cell_class):
    cell = library[name]
    gds = write_gds(cell.draw(), tmp_path / f"{name}.gds")
    text = lef.macro(gds, name, dict(cell.ports), LEF_CLASSES.get(cell.kind, "CORE"))
    assert f"  CLASS {cell_class} ;" in text
    assert text.count("\n  PIN ") == len(cell.ports) + 2


# OUTPUT RESISTANCE
# The Liberty figure is the slope of delay against load at the middle slew between the two
# heaviest loads, over ln 2. The hand figure is the mux study's effective resistance per
# micron over the output stage's width. That figure is t50 over ln 2 C at one load under a
# 100 ps ramp, so it holds the ramp's share of the delay, which the slope leaves out, and
# the Liberty figure reads up to a third lower, most for the faster nfet. The bounds take
# that and still fail at half or twice the value, or with the rise and fall edges swapped.
OUTPUT_WIDTHS = {"inv_4": (2.6, 4.0), "buf_8": (5.2, 8.0)}     # nfet, pfet um
RATIO_BOUNDS = (0.55, 1.25)


@pytest.fixture(scope="module")
def per_micron(tmp_path_factory):
    return {name: devices.measure(corner, tmp_path_factory.mktemp(f"devices_{name}"))
            for name, corner in spice.corners().items()}


def liberty_resistance(cell, key):
    loads, row = cell["loads"], cell["arcs"][0][key][2]
    return (row[4] - row[3]) / (loads[4] - loads[3]) / math.log(2)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("name", ["inv_4", "buf_8"])
def test_output_resistance_agrees_with_a_hand_figure(per_micron, corner, name):
    path = ROOT / "build" / "char" / f"{corner}.json"
    assert path.is_file(), f"{path} is missing: run make liberty first"
    cell = json.loads(path.read_text())["cells"][name]
    nfet, pfet = OUTPUT_WIDTHS[name]
    for key, kind, width in (("cell_rise", "pfet", pfet), ("cell_fall", "nfet", nfet)):
        hand = per_micron[corner][kind].r_per_um / width
        ratio = liberty_resistance(cell, key) / hand
        assert RATIO_BOUNDS[0] <= ratio <= RATIO_BOUNDS[1], f"{name} {key} at {corner}: {ratio:.2f} of hand"


@pytest.mark.parametrize("ratio, held", [(0.55, True), (0.549, False), (1.25, True), (1.251, False)])
def test_ratio_bounds_just_past_each_end(ratio, held):
    assert (RATIO_BOUNDS[0] <= ratio <= RATIO_BOUNDS[1]) == held


def test_liberty_resistance_of_a_worked_table():
    cell = {"loads": [1e-15, 3e-15, 9e-15, 27e-15, 80e-15],
            "arcs": [{"cell_rise": [[0.0] * 5, [0.0] * 5, [0, 0, 0, 100e-12, 100e-12 + math.log(2) * 2e3 * 53e-15],
                                    [0.0] * 5, [0.0] * 5]}]}
    assert liberty_resistance(cell, "cell_rise") == pytest.approx(2e3, rel=1e-9)
