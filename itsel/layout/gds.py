import klayout.db as kdb
from c4m.pdk.sky130.pdkmaster import gds_layers
from pdkmaster.io.klayout import export2db

from .template import TEMPLATE, snap

DBU = 0.001
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li1": (67, 20), "li1.pin": (67, 16), "li1.label": (67, 5),
    "mcon": (67, 44), "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5),
    "boundary": (235, 4),
}
PIN_LAYERS = {"li": "li1", "m1": "met1"}


def _region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def _replace(layout, cell, name, region):
    index = layout.layer(*LAYERS[name])
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def _box(*coords):
    return kdb.Box(*(round(v / DBU) for v in coords))


def to_klayout(drawing):
    """The cell as a KLayout layout on the kit's GDS layers."""
    t, r = TEMPLATE, TEMPLATE.rules
    layout = export2db(drawing.layout, gds_layers=gds_layers, cell_name=drawing.name)
    layout.dbu = DBU
    cell = layout.cell(drawing.name)
    width, height = drawing.width, t.height

    # TAP FROM DIFFUSION
    # Diffusion under the implant of the opposite device type is a tap: psdm outside the nwell, nsdm in it.
    difftap = _region(layout, cell, "diff")
    nwell = _region(layout, cell, "nwell")
    taps = (difftap & _region(layout, cell, "psdm")) - nwell
    taps += difftap & _region(layout, cell, "nsdm") & nwell
    _replace(layout, cell, "diff", difftap - taps)
    _replace(layout, cell, "tap", taps.merged())

    # NPC OVER POLY CONTACTS
    # Contacts whose npc would come closer than npc.2 allows share one rectangle.
    grow = round(r.npc_enclosure / DBU)
    contacts = _region(layout, cell, "licon") & _region(layout, cell, "poly")
    npc = kdb.Region()
    for box in npc_boxes([p.bbox().enlarged(grow, grow) for p in contacts.each()],
                         round(r.npc_space / DBU)):
        npc.insert(box)
    _replace(layout, cell, "npc", npc)

    # MET1 RAILS
    met1 = cell.shapes(layout.layer(*LAYERS["met1"]))
    mcon = cell.shapes(layout.layer(*LAYERS["mcon"]))
    half = t.rail_m1_width / 2
    for net, y in (("VSS", 0.0), ("VDD", height)):
        rail = _box(0, y - half, width, y + half)
        met1.insert(rail)
        cell.shapes(layout.layer(*LAYERS["met1.pin"])).insert(rail)
        cell.shapes(layout.layer(*LAYERS["met1.label"])).insert(
            kdb.Text(net, kdb.Trans(rail.center().x, rail.center().y)))
        for x in drawing.site_centers():
            mcon.insert(_box(x - r.mcon / 2, y - r.mcon / 2, x + r.mcon / 2, y + r.mcon / 2))

    # PINS AND BOUNDARY
    for pin in drawing.pins:
        layer = PIN_LAYERS[pin.layer]
        box = _box(*pin.box)
        cell.shapes(layout.layer(*LAYERS[f"{layer}.pin"])).insert(box)
        cell.shapes(layout.layer(*LAYERS[f"{layer}.label"])).insert(
            kdb.Text(pin.net, kdb.Trans(box.center().x, box.center().y)))
    cell.shapes(layout.layer(*LAYERS["boundary"])).insert(_box(0, 0, width, height))

    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in LAYERS.values():
            raise ValueError(f"{drawing.name}: shapes on unexpected layer {info}")
    return layout


def npc_boxes(boxes, space):
    """Merge boxes into their bounding boxes until every pair is at least space apart."""
    boxes = list(boxes)
    merged = True
    while merged:
        merged = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                a, b = boxes[i], boxes[j]
                dx = max(a.left - b.right, b.left - a.right, 0)
                dy = max(a.bottom - b.top, b.bottom - a.top, 0)
                if dx * dx + dy * dy < space * space:
                    boxes[i] = a + b
                    del boxes[j]
                    merged = True
                    break
            if merged:
                break
    return boxes


def write_gds(drawing, path):
    layout = to_klayout(drawing)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


def cell_width(content_width):
    """Width of a cell that holds content_width, in whole sites."""
    return snap(TEMPLATE.sites(content_width)[1])
