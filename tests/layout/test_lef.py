import klayout.db as kdb
import pytest

from itsel.layout import lef
from itsel.layout.gds import LAYERS, write_gds
from itsel.layout.library import cells
from itsel.layout.template import TEMPLATE
from conftest import pending_miss

MUX_PORTS = {"A": "input", "B": "input", "S": "input", "Y": "output"}


def edited(source, target, change):
    layout = kdb.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def clear(name):
    def change(layout, cell):
        cell.shapes(layout.find_layer(*LAYERS[name])).clear()
    return change


def test_mux_abstract(mux_gds):
    text = lef.macro(mux_gds["mux2i_tg_2"], "mux2i_tg_2", MUX_PORTS)
    assert "SIZE 4.140 BY 5.780 ;" in text
    assert "SITE itsel_tall ;" in text
    for pin in ("A", "B", "S", "Y", "VDD", "VSS"):
        assert f"  PIN {pin}\n" in text
    assert "PIN Y\n    DIRECTION OUTPUT ;" in text
    assert "USE POWER ;" in text and "USE GROUND ;" in text
    assert "  OBS\n    LAYER li1 ;" in text and "    LAYER met1 ;" in text


def test_site():
    assert "SIZE 0.460 BY 5.780 ;" in lef.site()


@pytest.mark.parametrize("past", [0.0, 0.005])
def test_signal_pin_at_the_edge_passes_and_one_grid_step_past_fails(tmp_path, library, past):
    drawing = library["mux2i_tg_2"].draw()
    drawing.pins[0].box = (drawing.width - 0.1, 2.0, drawing.width + past, 2.5)
    drawing.rect("li", *drawing.pins[0].box, drawing.pins[0].net)
    gds = write_gds(drawing, tmp_path / "mux2i_tg_2.gds")
    # The moved S pin reaches no gate, so only the abstract is read and not the antenna areas.
    if past:
        with pytest.raises(lef.LefError, match="pin S has li1 .* outside the cell"):
            lef.abstract(gds, "mux2i_tg_2", MUX_PORTS)
    else:
        lef.abstract(gds, "mux2i_tg_2", MUX_PORTS)


def stretch_rail(net, units):
    """Move the outer edge of a met1 rail outwards by a number of database units."""
    def change(layout, cell):
        shapes = cell.shapes(layout.find_layer(*LAYERS["met1"]))
        allowance = round(TEMPLATE.rail_m1_width / 2 / layout.dbu)
        edge = round(TEMPLATE.height / layout.dbu) + allowance if net == "VDD" else -allowance
        rails = [s for s in shapes.each() if (s.box.top if net == "VDD" else s.box.bottom) == edge]
        assert len(rails) == 1, f"{net} rail does not end exactly at its allowance"
        box = rails[0].box
        if net == "VDD":
            shapes.replace(rails[0], kdb.Box(box.left, box.bottom, box.right, box.top + units))
        else:
            shapes.replace(rails[0], kdb.Box(box.left, box.bottom - units, box.right, box.top))
    return change


@pytest.mark.parametrize("net", ["VDD", "VSS"])
@pytest.mark.parametrize("units", [0, 1])
def test_rail_at_its_allowance_passes_and_one_unit_beyond_fails(tmp_path, mux_gds, net, units):
    gds = edited(mux_gds["mux2i_tg_2"], tmp_path / "rail.gds", stretch_rail(net, units))
    if units:
        with pytest.raises(lef.LefError, match=f"pin {net} has met1 .* outside the cell"):
            lef.macro(gds, "mux2i_tg_2", MUX_PORTS)
    else:
        lef.macro(gds, "mux2i_tg_2", MUX_PORTS)


def test_each_rail_has_its_own_use(mux_gds):
    text = lef.macro(mux_gds["mux2i_tg_2"], "mux2i_tg_2", MUX_PORTS)
    for net, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        block = text.split(f"  PIN {net}\n")[1].split(f"  END {net}\n")[0]
        assert f"    USE {use} ;" in block, net


@pytest.mark.parametrize("layer", ["li1", "met1", "boundary"])
def test_missing_layer_fails(tmp_path, mux_gds, layer):
    gds = edited(mux_gds["mux2i_tg_2"], tmp_path / "cut.gds", clear(layer))
    with pytest.raises(lef.LefError):
        lef.macro(gds, "mux2i_tg_2", MUX_PORTS)


def test_missing_label_fails(tmp_path, mux_gds):
    def drop_y(layout, cell):
        shapes = cell.shapes(layout.find_layer(*LAYERS["li1.label"]))
        for shape in list(shapes.each()):
            if shape.text.string == "Y":
                shapes.erase(shape)
    gds = edited(mux_gds["mux2i_tg_2"], tmp_path / "cut.gds", drop_y)
    with pytest.raises(lef.LefError, match="no label for Y"):
        lef.macro(gds, "mux2i_tg_2", MUX_PORTS)


def test_shorted_labels_fail(tmp_path, mux_gds):
    def second_label(layout, cell):
        shapes = cell.shapes(layout.find_layer(*LAYERS["li1.label"]))
        y = next(s.text for s in shapes.each() if s.text.string == "Y")
        shapes.insert(kdb.Text("A", y.trans))
    gds = edited(mux_gds["mux2i_tg_2"], tmp_path / "short.gds", second_label)
    with pytest.raises(lef.LefError, match="shorted"):
        lef.macro(gds, "mux2i_tg_2", MUX_PORTS)


def test_label_of_no_port_fails(tmp_path, mux_gds):
    with pytest.raises(lef.LefError, match="no port"):
        lef.macro(mux_gds["mux2i_tg_2"], "mux2i_tg_2", {"A": "input", "B": "input", "Y": "output"})


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x00\x03" + bytes(range(256)) * 4)
    with pytest.raises(lef.LefError, match="unreadable"):
        lef.macro(gds, "mux2i_tg_2", MUX_PORTS)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError):
        lef.macro(tmp_path / "none.gds", "mux2i_tg_2", MUX_PORTS)


def on_grid(value, pitch, offset):
    steps = (value - offset) / pitch
    return abs(steps - round(steps)) < 1e-6


def grid_points(rect):
    """Points of the kit's li1 grid inside a rectangle."""
    (pitch_x, pitch_y), (offset_x, offset_y) = TEMPLATE.li_grid, TEMPLATE.li_offset
    left, bottom, right, top = rect
    xs = [offset_x + pitch_x * i for i in range(int(right / pitch_x) + 2)]
    ys = [offset_y + pitch_y * i for i in range(int(top / pitch_y) + 2)]
    return [(round(x, 6), round(y, 6)) for x in xs for y in ys
            if left <= x <= right and bottom <= y <= top]


def contact_points(rect, size=0.17):
    """Grid points whose contact-sized square lies inside a rectangle."""
    half = size / 2 - 1e-6
    left, bottom, right, top = rect
    return grid_points((left + half, bottom + half, right - half, top - half))


PINNED = [name for name, cell in cells().items() if cell.ports]


@pytest.mark.parametrize("cell", [pytest.param(name, marks=pending_miss(f"miss:pins:{name}"))
                                  for name in PINNED])
def test_every_signal_pin_holds_a_full_contact_on_the_li1_grid(library, tmp_path, cell):
    ports = dict(library[cell].ports)
    gds = write_gds(library[cell].draw(), tmp_path / f"{cell}.gds")
    _, _, pins, _, scale = lef.abstract(gds, cell, ports)
    for net in ports:
        rects = [(b.left * scale, b.bottom * scale, b.right * scale, b.top * scale)
                 for layer, b in pins[net] if layer == "li1"]
        assert any(contact_points(r) for r in rects), f"{cell} pin {net} holds no full li1 grid contact"


def test_every_logic_and_tie_cell_is_held_to_the_grid(library):
    assert set(PINNED) == {name for name, cell in library.items() if cell.kind in ("logic", "tie")}
    assert {"mux2i_tg_2", "cmp42_2", "tiehl"} <= set(PINNED)


@pytest.mark.parametrize("rect, held", [
    ((0.145, 0.395, 0.345, 1.735), True),
    ((0.15, 0.395, 0.345, 1.735), False),
    ((0.145, 0.425, 0.315, 0.595), True),
    ((0.145, 0.425, 0.315, 0.59), False),
])
def test_a_contact_just_past_the_rectangle_is_not_held(rect, held):
    assert bool(contact_points(rect)) == held


def test_grid_points_of_a_rectangle():
    assert grid_points((2.445, 0.395, 2.615, 0.6)) == [(2.53, 0.51)]
    assert grid_points((0.815, 2.1, 0.985, 2.78)) == []
