import klayout.db as kdb
import pytest

from itsel.layout.gds import LAYERS, npc_boxes
from itsel.layout.template import RULES


def region(gds, name):
    layout = kdb.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*LAYERS[name])
    found = kdb.Region()
    if index is not None:
        for shape in layout.top_cell().each_shape(index):
            found.insert(shape.polygon)
    return found


@pytest.mark.parametrize("gap, joined", [(269, True), (270, False)])
def test_npc_pieces_closer_than_the_rule_are_joined(gap, joined):
    a = kdb.Box(0, 0, 370, 370)
    b = kdb.Box(370 + gap, 0, 740 + gap, 370)
    for order in ([a, b], [b, a]):
        assert len(npc_boxes(order, 270)) == (1 if joined else 2)


def test_npc_diagonal_gap_uses_the_euclidean_distance():
    a = kdb.Box(0, 0, 370, 370)
    b = kdb.Box(370 + 190, 370 + 190, 740, 740)
    assert len(npc_boxes([a, b], 270)) == 1
    c = kdb.Box(370 + 191, 370 + 191, 740, 740)
    assert len(npc_boxes([a, c], 270)) == 2


@pytest.mark.parametrize("cell", ["mux2i_tg_2", "mux2i_ts_2"])
def test_every_poly_contact_is_inside_npc(mux_gds, cell):
    contacts = region(mux_gds[cell], "licon") & region(mux_gds[cell], "poly")
    npc = region(mux_gds[cell], "npc")
    grown = contacts.sized(round(RULES.npc_enclosure * 1000))
    assert contacts.count() == 6
    assert (grown - npc).is_empty()


@pytest.mark.parametrize("cell, gates", [("mux2i_tg_2", 10), ("mux2i_ts_2", 10)])
def test_one_gate_per_device(mux_gds, cell, gates):
    diff = region(mux_gds[cell], "diff")
    assert (region(mux_gds[cell], "poly") & diff).merged().count() == gates


def test_taps_are_on_the_tap_layer(mux_gds):
    taps = region(mux_gds["tap"], "tap").merged()
    assert taps.count() == 2
    assert region(mux_gds["tap"], "diff").is_empty()


def test_pair_differs_only_in_the_straps(mux_gds):
    for name in ("poly", "diff", "tap", "nsdm", "psdm", "nwell", "met1", "mcon", "npc"):
        assert (region(mux_gds["mux2i_tg_2"], name) ^ region(mux_gds["mux2i_ts_2"], name)).is_empty(), name
    extra_licon = region(mux_gds["mux2i_tg_2"], "licon") - region(mux_gds["mux2i_ts_2"], "licon")
    assert extra_licon.count() > 0
    assert (region(mux_gds["mux2i_ts_2"], "licon") - region(mux_gds["mux2i_tg_2"], "licon")).is_empty()
    extra_li = region(mux_gds["mux2i_tg_2"], "li1") - region(mux_gds["mux2i_ts_2"], "li1")
    assert extra_li.merged().count() == 2
