from itsel.layout.draw import CellLayout
from itsel.layout.gds import cell_width
from itsel.layout.library import Cell

# TOPOLOGY
# The pfet from VDD gives HI and takes its gate from LO, and the nfet to VSS gives LO and
# takes its gate from HI. Once either output moves to its rail the other follows, and the
# only DC solution is HI = 1 and LO = 0, since the off junctions pull both nets that way.
# The devices take the template's full rows (nfet 1.3 um, pfet 2.0 um); they only hold
# gates, and narrower ones would not save a site.
PORTS = (("HI", "output"), ("LO", "output"))
FUNCTION = {"HI": "1", "LO": "0"}

# COLUMNS
# The nfet takes the left three columns of the n row and the pfet the right three of the p
# row, so that each gate can run into the band between the rows beside the other device.
STEPS = 4


def draw():
    cell = CellLayout(name="tiehl", ports=tuple(p for p, _ in PORTS))
    t, r = cell.template, cell.rules
    step = r.contacted_half_pitch
    edge = r.licon / 2 + r.diff_licon_enclosure
    width = cell_width(STEPS * step + 2 * (edge + r.diff_space / 2))
    cell.frame(width)
    start = (width - STEPS * step) / 2
    x = [round(start + i * step, 6) for i in range(STEPS + 1)]
    low, _, high = t.rows()
    half_li = r.li_width / 2

    # DIFFUSION
    cell.rect("difftap", x[0] - edge, t.ndiff_bottom, x[2] + edge, t.ndiff_top)
    cell.rect("difftap", x[2] - edge, t.pdiff_bottom, x[4] + edge, t.pdiff_top)
    cell.supply_contact(x[0], "n")
    cell.supply_contact(x[4], "p")

    # NFET TO LO, GATE HI
    cell.gate(x[1], cell.nfet_gate_bottom, high, "HI")
    cell.poly_pad(x[1], high, "HI")
    _, lo_top = cell.sd_contact(x[2], t.ndiff_bottom, t.ndiff_top, "LO")

    # PFET TO HI, GATE LO
    cell.gate(x[3], low, cell.pfet_gate_top, "LO")
    cell.poly_pad(x[3], low, "LO")
    hi_bottom, _ = cell.sd_contact(x[2], t.pdiff_bottom, t.pdiff_top, "HI")

    # OUTPUTS
    # Each drain contact reaches the other device's pad in li1, LO on row L and HI on row U,
    # through a block as tall as the pad's landing, so that no notch is left beside it.
    cell.rect("li", x[2] - half_li, lo_top, x[2] + half_li, low, "LO")
    cell.rect("li", x[2] - half_li, low - r.li_width, x[3] + half_li, low + r.li_width, "LO")
    cell.rect("li", x[2] - half_li, high, x[2] + half_li, hi_bottom, "HI")
    cell.rect("li", x[1] - half_li, high - r.li_width, x[2] + half_li, high + r.li_width, "HI")
    cell.pin("LO", x[2] - half_li, t.ndiff_top - 0.1, x[2] + half_li, low + r.li_width)
    cell.pin("HI", x[2] - half_li, high - r.li_width, x[2] + half_li, t.pdiff_bottom + 0.1)
    return cell


CELLS = {"tiehl": Cell(ports=PORTS, function=FUNCTION, draw=draw, kind="tie")}
