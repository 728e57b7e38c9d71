import pytest

from itsel.char.elmore import load_netlist
from itsel.layout.template import TEMPLATE
from conftest import ROOT

INVERTER_OUTPUTS = ("sum", "cout")


def test_schematic_widths_follow_the_drive_convention():
    devices = load_netlist(ROOT / "cells" / "ha" / "ha_2.cdl").devices
    assert len(devices) == 14
    for device in devices:
        if device.drain in INVERTER_OUTPUTS:
            expected = TEMPLATE.nfet_width if device.kind == "nfet" else TEMPLATE.pfet_width
        else:
            expected = 0.84
        assert device.w == pytest.approx(expected, rel=1e-9, abs=0), device.name


def test_extracted_netlist_holds_14_devices():
    path = ROOT / "build" / "extracted" / "ha_2.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    assert len(load_netlist(path).devices) == 14
