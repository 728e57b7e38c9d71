import klayout.db as kdb
import pytest

from itsel.layout import lef
from itsel.layout.gds import LAYERS
from itsel.layout.template import TEMPLATE
from test_lef import MUX_PORTS, edited

# HAND FIGURES FOR MUX2I_TG_2
# Widths are those of the schematic, every device at L 0.15 um. Each Y island lies between
# the two pass gate columns, two 0.23 um column steps apart, less one gate length.
NFET, PFET, LENGTH = 1.3, 2.0, 0.15
ISLAND = 0.23 + 0.23 - LENGTH
HAND = {
    "A": ((NFET + PFET) * LENGTH, 0.0),                 # MAN, MAP
    "B": ((NFET + PFET) * LENGTH, 0.0),                 # MBN, MBP
    "S": ((NFET + PFET + NFET + PFET) * LENGTH, 0.0),   # MSELN, MSELP, MTAN, MTBP
    "Y": (0.0, ISLAND * (NFET + PFET)),                 # drains of MTAN, MTBN, MTAP, MTBP
}


@pytest.mark.parametrize("pin", sorted(HAND))
def test_mux_areas_match_the_hand_figures(mux_gds, pin):
    gate, diffusion = lef.antenna(mux_gds["mux2i_tg_2"], "mux2i_tg_2", MUX_PORTS)[pin]
    assert gate == pytest.approx(HAND[pin][0], abs=1e-4)
    assert diffusion == pytest.approx(HAND[pin][1], abs=1e-4)


def test_mux_lef_carries_the_areas_in_the_kit_form(mux_gds):
    text = lef.macro(mux_gds["mux2i_tg_2"], "mux2i_tg_2", MUX_PORTS)
    assert "PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAGATEAREA 0.495000 ;\n    PORT" in text
    assert "PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA 1.023000 ;\n    PORT" in text
    assert "ANTENNA" not in lef.macro(mux_gds["tap"], "tap", {})


# BROKEN LAYOUTS
def pin_shape(layout, cell, net):
    labels = cell.shapes(layout.find_layer(*LAYERS["li1.label"]))
    point = next(s.text.trans.disp for s in labels.each() if s.text.string == net)
    wires = cell.shapes(layout.find_layer(*LAYERS["li1"]))
    return next(s.box for s in wires.each() if s.box.contains(point))


def cut_contacts(net):
    """Erase every licon in the column of a pin's li1 shape."""
    def change(layout, cell):
        contacts = cell.shapes(layout.find_layer(*LAYERS["licon"]))
        pin = pin_shape(layout, cell, net)
        for shape in [s for s in contacts.each() if pin.left <= s.box.center().x <= pin.right]:
            contacts.erase(shape)
    return change


@pytest.mark.parametrize("net, message", [
    ("A", "pin A reaches no gate or diffusion"),
    ("Y", "output Y reaches no diffusion"),
])
def test_pin_that_reaches_nothing_fails(tmp_path, mux_gds, net, message):
    gds = edited(mux_gds["mux2i_tg_2"], tmp_path / "cut.gds", cut_contacts(net))
    with pytest.raises(lef.LefError, match=message):
        lef.antenna(gds, "mux2i_tg_2", MUX_PORTS)
    with pytest.raises(lef.LefError, match=message):
        lef.macro(gds, "mux2i_tg_2", MUX_PORTS)


def test_label_on_no_shape_fails(tmp_path, mux_gds):
    def move_a(layout, cell):
        labels = cell.shapes(layout.find_layer(*LAYERS["li1.label"]))
        shape = next(s for s in labels.each() if s.text.string == "A")
        labels.replace(shape, kdb.Text("A", kdb.Trans(-1000, 2900)))
    gds = edited(mux_gds["mux2i_tg_2"], tmp_path / "stray.gds", move_a)
    with pytest.raises(lef.LefError, match="label A is on no li1 shape"):
        lef.antenna(gds, "mux2i_tg_2", MUX_PORTS)


def test_missing_cell_fails(tmp_path, mux_gds):
    def rename(layout, cell):
        cell.name = "other"
    gds = edited(mux_gds["mux2i_tg_2"], tmp_path / "renamed.gds", rename)
    with pytest.raises(lef.LefError, match="no cell mux2i_tg_2"):
        lef.antenna(gds, "mux2i_tg_2", MUX_PORTS)


def test_gates_joined_in_poly_fail(tmp_path, mux_gds):
    # The S row ends at the gate column at x 2.76 and the B row starts at x 3.45.
    def bridge(layout, cell):
        middle = round(TEMPLATE.row_m / layout.dbu)
        cell.shapes(layout.find_layer(*LAYERS["poly"])).insert(kdb.Box(2760, middle - 75, 3450, middle + 75))
    gds = edited(mux_gds["mux2i_tg_2"], tmp_path / "bridge.gds", bridge)
    with pytest.raises(lef.LefError, match=": B, S are shorted"):
        lef.antenna(gds, "mux2i_tg_2", MUX_PORTS)
