import re

import pytest

from conftest import ROOT
from itsel.char.elmore import load_netlist
from itsel.layout.template import TEMPLATE

DEVICE = re.compile(r"^[MX]\S*\s.*?\b(?:sky130_fd_pr__)?([np]fet_01v8)\b", re.I)


def devices(path):
    return [m.group(1).lower() for line in path.read_text().splitlines() if (m := DEVICE.match(line))]


def test_schematic_holds_26_devices_at_the_data_path_widths():
    path = ROOT / "cells" / "fa_tg" / "fa_tg_2.cdl"
    found = devices(path)
    assert (found.count("nfet_01v8"), found.count("pfet_01v8")) == (13, 13)
    netlist = load_netlist(path)
    assert len(netlist.devices) == 26
    for device in netlist.devices:
        expected = TEMPLATE.nfet_width if device.kind == "nfet" else TEMPLATE.pfet_width
        assert device.w == pytest.approx(expected, rel=1e-9, abs=0), device.name


# This reads the netlist that `make extract` writes, so CI runs it after make.
def test_extracted_netlist_holds_26_devices():
    path = ROOT / "build" / "extracted" / "fa_tg_2.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    found = devices(path)
    assert (found.count("nfet_01v8"), found.count("pfet_01v8")) == (13, 13)
