import re
from itertools import product

import pytest

from conftest import ROOT
from itsel.char.characteriser import evaluate
from itsel.char.elmore import load_netlist
from itsel.layout.template import TEMPLATE

CDL = ROOT / "cells" / "cmp42" / "cmp42_2.cdl"
PORTS = ("X1", "X2", "X3", "X4", "CIN", "SUM", "CARRY", "COUT")
LENGTH = re.compile(r"\bL=([0-9.]+)", re.I)


def test_cell_draws_in_whole_sites(library):
    drawing = library["cmp42_2"].draw()
    sites = drawing.width / TEMPLATE.site_width
    assert sites == pytest.approx(round(sites), abs=1e-9)
    assert {pin.net for pin in drawing.pins} == set(PORTS)


def test_schematic_holds_46_devices_at_the_data_path_widths():
    netlist = load_netlist(CDL)
    assert len(netlist.devices) == 46
    for device in netlist.devices:
        expected = TEMPLATE.nfet_width if device.kind == "nfet" else TEMPLATE.pfet_width
        assert device.w == pytest.approx(expected, rel=1e-9, abs=0), device.name
    assert sum(device.kind == "nfet" for device in netlist.devices) == 23
    lengths = [float(m.group(1)) for line in CDL.read_text().splitlines()
               if line.startswith("M") and (m := LENGTH.search(line))]
    assert lengths == [0.15] * 46


def test_ports_follow_the_schematic(library):
    header = next(line for line in CDL.read_text().splitlines() if line.upper().startswith(".SUBCKT"))
    assert tuple(header.split()[2:]) == PORTS + ("VDD", "VSS")
    assert tuple(name for name, _ in library["cmp42_2"].ports) == PORTS


def test_function_counts_the_ones_of_all_five_inputs(library):
    cell = library["cmp42_2"]
    for bits in product((0, 1), repeat=5):
        values = dict(zip(cell.inputs, bits))
        out = {name: evaluate(expression, values) for name, expression in cell.function.items()}
        assert out["SUM"] + 2 * (out["CARRY"] + out["COUT"]) == sum(bits), values
