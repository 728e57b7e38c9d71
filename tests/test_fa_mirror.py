import re

import pytest

from conftest import ROOT
from itsel.template import TEMPLATE

DEVICE = re.compile(r"^[MX]\S*\s.*?\b(?:sky130_fd_pr__)?([np]fet_01v8)\b", re.I)


def devices(path):
    return [m.group(1).lower() for line in path.read_text().splitlines() if (m := DEVICE.match(line))]


def holds_grid_square(box):
    """True when a full li1 contact square on the kit's li1 grid lies inside box."""
    (pitch_x, pitch_y), (offset_x, offset_y) = TEMPLATE.li_grid, TEMPLATE.li_offset
    half = TEMPLATE.rules.li_width / 2
    left, bottom, right, top = box
    for i in range(int(right / pitch_x) + 2):
        x = offset_x + pitch_x * i
        for j in range(int(top / pitch_y) + 2):
            y = offset_y + pitch_y * j
            if left - 1e-9 <= x - half and x + half <= right + 1e-9 \
                    and bottom - 1e-9 <= y - half and y + half <= top + 1e-9:
                return True
    return False


@pytest.mark.parametrize("box, held", [
    ((0.145, 0.395, 0.345, 1.735), True),
    ((0.15, 0.395, 0.345, 1.735), False),
    ((0.145, 0.425, 0.315, 0.595), True),
    ((0.145, 0.425, 0.315, 0.59), False),
])
def test_grid_square(box, held):
    assert holds_grid_square(box) == held


def test_every_signal_pin_holds_a_grid_contact(library):
    drawing = library["fa_mirror_2"].draw()
    for net in ("A", "B", "CIN", "SUM", "COUT"):
        boxes = [p.box for p in drawing.pins if p.net == net and p.layer == "li"]
        assert any(holds_grid_square(b) for b in boxes), f"pin {net} holds no li1 grid contact"


def test_schematic_holds_28_devices():
    found = devices(ROOT / "cells" / "fa_mirror" / "fa_mirror_2.cdl")
    assert (found.count("nfet_01v8"), found.count("pfet_01v8")) == (14, 14)


# This reads the netlist that `make extract` writes, so CI runs it after make.
def test_extracted_netlist_holds_28_devices():
    path = ROOT / "build" / "extracted" / "fa_mirror_2.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    found = devices(path)
    assert (found.count("nfet_01v8"), found.count("pfet_01v8")) == (14, 14)
