import pytest

from itsel import lef
from itsel.elmore import load_netlist
from itsel.gds import write_gds
from itsel.template import TEMPLATE
from conftest import ROOT
from test_lef import grid_points

PORTS = {"A": "input", "B": "input", "SUM": "output", "COUT": "output"}
INVERTER_OUTPUTS = ("sum", "cout")


def full_grid_squares(rect, size=0.17):
    """Points of the kit's li1 grid whose contact-sized square lies inside a rectangle."""
    half = size / 2 - 1e-6
    left, bottom, right, top = rect
    return grid_points((left + half, bottom + half, right - half, top - half))


@pytest.fixture(scope="module")
def ha_gds(tmp_path_factory, library):
    return write_gds(library["ha_2"].draw(), tmp_path_factory.mktemp("ha") / "ha_2.gds")


def test_schematic_widths_follow_the_drive_convention():
    devices = load_netlist(ROOT / "cells" / "ha" / "ha_2.cdl").devices
    assert len(devices) == 14
    for device in devices:
        if device.drain in INVERTER_OUTPUTS:
            expected = TEMPLATE.nfet_width if device.kind == "nfet" else TEMPLATE.pfet_width
        else:
            expected = 0.84
        assert device.w == pytest.approx(expected), device.name


def test_extracted_netlist_holds_14_devices():
    path = ROOT / "build" / "extracted" / "ha_2.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    assert len(load_netlist(path).devices) == 14


def test_every_signal_pin_holds_a_full_li1_grid_contact(ha_gds):
    _, _, pins, _, scale = lef.abstract(ha_gds, "ha_2", PORTS)
    for net in PORTS:
        rects = [(b.left * scale, b.bottom * scale, b.right * scale, b.top * scale)
                 for layer, b in pins[net] if layer == "li1"]
        assert any(full_grid_squares(r) for r in rects), f"ha_2 pin {net} holds no full grid contact"


def test_full_grid_squares_of_a_rectangle():
    assert full_grid_squares((0.145, 2.125, 0.315, 2.295)) == [(0.23, 2.21)]
    assert full_grid_squares((0.15, 2.125, 0.315, 2.295)) == []
    assert full_grid_squares((0.145, 2.125, 0.315, 2.29)) == []
