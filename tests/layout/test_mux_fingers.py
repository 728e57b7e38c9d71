import re

import pytest

from itsel.layout.template import TEMPLATE, snap
from conftest import ROOT

DEVICE = re.compile(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+W=(\S+)\s+L=(\S+)", re.I)


def devices(path):
    found = []
    for line in path.read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            name, drain, gate, source, body, model, width, length = match.groups()
            found.append((name, drain, source, model, float(width)))
    return found


def fingers(model, width, template=TEMPLATE):
    """Fingers a device of this width needs in the template's rows."""
    room = template.nfet_width if model == "nfet_01v8" else template.pfet_room()
    return int(-(-snap(width) // room))


@pytest.mark.parametrize("cell", ["mux2i_tg_2", "mux2i_ts_2"])
def test_mux_data_path_is_unfolded(cell):
    found = [d for d in devices(ROOT / "cells" / "mux2i" / f"{cell}.cdl") if "SN" not in (d[1], d[2])]
    assert len(found) == 8
    for name, _, _, model, width in found:
        assert fingers(model, width) == 1, f"{cell} {name} needs more than one finger"


def test_one_step_past_the_room_needs_a_second_finger():
    room = TEMPLATE.pfet_room()
    assert fingers("pfet_01v8", room) == 1
    assert fingers("pfet_01v8", snap(room + 0.005)) == 2
    assert fingers("nfet_01v8", TEMPLATE.nfet_width) == 1
    assert fingers("nfet_01v8", snap(TEMPLATE.nfet_width + 0.005)) == 2
