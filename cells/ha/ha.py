from itsel.layout.draw import CellLayout
from itsel.layout.gds import cell_width
from itsel.layout.library import Cell

# TOPOLOGY
# A NAND2 of A and B drives the COUT inverter and the NAND input of an OAI21, which gives
# XNOR = !(NAND & (A | B)) for the SUM inverter. Reusing the NAND that COUT needs leaves
# SUM one complex gate and an inverter away, and every node is driven by a static stage.
PORTS = (("A", "input"), ("B", "input"), ("SUM", "output"), ("COUT", "output"))
FUNCTION = {"SUM": "A ^ B", "COUT": "A & B"}

CORE_WIDTH = 0.84                                    # kit ha_1 core devices 0.42 um, times the drive of 2

# COLUMNS
# Contact and gate columns from left to right. The pull-down network has six odd nodes
# (COUT, SUM, NAND, XNOR, N2 and VSS), so the n row takes three islands and two breaks,
# and those set the width. The wider step before the A gate holds the diffusion jog, and the
# one after the OAI's B gate keeps the B pad clear of the XNOR strap.
COLUMNS = (
    ("cout", 0.0), ("g_cout", 0.215), ("rail_left", 0.215), ("g_a", 0.33), ("nand_p", 0.215),
    ("g_b", 0.215), ("nand_vdd", 0.215), ("n2", 0.52), ("g_a_oai", 0.215), ("vss_oai", 0.215),
    ("g_b_oai", 0.215), ("n2_xnor", 0.34), ("g_nand_oai", 0.215), ("xnor_vdd", 0.215),
    ("rail_right", 0.52), ("g_sum", 0.215), ("sum", 0.215),
)

# PAD ROWS
A_ROW = 2.21                                         # A pads and their wire, on the li1 grid
B_ROW = 2.89                                         # B pads and their wire, the highest poly contact row
NAND_INV_ROW = 2.80
NAND_OAI_ROW = 1.955
XNOR_ROW = 2.43
N2_ROW = 1.53
NAND_METAL_ROW = 3.90
COUT_ROW = 2.21
SUM_ROW = 2.89
PAD_OFFSET = 0.125                                   # pad beside its gate, clear of a neighbouring strap


def columns(width):
    span = sum(step for _, step in COLUMNS)
    x = (width - span) / 2
    positions = {}
    for name, step in COLUMNS:
        x += step
        positions[name] = round(x, 6)
    return positions


def draw(name="ha_2"):
    cell = CellLayout(name=name, ports=tuple(p for p, _ in PORTS),
                      internal=("NAND", "XNOR", "N1", "N2", "P1"))
    t, r = cell.template, cell.rules
    edge = r.licon / 2 + r.diff_licon_enclosure
    span = sum(step for _, step in COLUMNS)
    width = cell_width(span + 2 * (edge + r.diff_space / 2))
    cell.frame(width)
    c = columns(width)
    half_li = r.li_width / 2

    n_core_top = t.ndiff_bottom + CORE_WIDTH
    p_core_bottom = t.pdiff_top - CORE_WIDTH

    # DIFFUSION
    # Inverter devices fill their rows and core devices sit against the rail side. Each
    # jog lies on a supply contact, which spans the inverter's full width.
    left, right = c["cout"] - edge, c["sum"] + edge
    cell.rect("difftap", left, t.ndiff_bottom, c["nand_vdd"] + edge, n_core_top)
    cell.rect("difftap", left, t.ndiff_bottom, c["rail_left"] + edge, t.ndiff_top)
    cell.rect("difftap", c["n2"] - edge, t.ndiff_bottom, c["xnor_vdd"] + edge, n_core_top)
    cell.rect("difftap", c["rail_right"] - edge, t.ndiff_bottom, right, t.ndiff_top)
    cell.rect("difftap", left, p_core_bottom, right, t.pdiff_top)
    cell.rect("difftap", left, t.pdiff_bottom, c["rail_left"] + edge, t.pdiff_top)
    cell.rect("difftap", c["rail_right"] - edge, t.pdiff_bottom, right, t.pdiff_top)

    # GATES
    bottom, top = cell.nfet_gate_bottom, cell.pfet_gate_top
    for column, net in (("g_cout", "NAND"), ("g_a", "A"), ("g_b", "B"), ("g_a_oai", "A"),
                        ("g_b_oai", "B"), ("g_nand_oai", "NAND"), ("g_sum", "XNOR")):
        cell.gate(c[column], bottom, top, net)

    # SUPPLY CONTACTS
    for column in ("rail_left", "rail_right"):
        cell.supply_contact(c[column], "n")
        cell.supply_contact(c[column], "p")
    rail_contact(cell, c["vss_oai"], "n", n_core_top)
    rail_contact(cell, c["nand_vdd"], "p", p_core_bottom)
    rail_contact(cell, c["xnor_vdd"], "p", p_core_bottom)

    # OUTPUTS
    for net in ("COUT", "SUM"):
        cell.signal_contacts(c[net.lower()], net)
    # Each output pin is a stub beside its strap that holds a point of the kit's li1
    # grid by itself, because the LEF writer keeps the strap as one rectangle.
    cell.pin("COUT", c["cout"] + half_li, COUT_ROW - r.li_width, c["cout"] + 0.415,
             COUT_ROW + r.li_width)
    cell.pin("SUM", c["sum"] - 0.39, SUM_ROW - 0.09, c["sum"] - half_li, SUM_ROW + 0.09)

    # A AND B
    cell.poly_pad(c["g_a"], A_ROW, "A")
    cell.poly_pad(c["g_a_oai"], A_ROW, "A")
    cell.pin("A", c["g_a"] - half_li, A_ROW - half_li, c["g_a_oai"] + half_li, A_ROW + half_li)
    cell.poly_pad(c["g_b"], B_ROW, "B")
    cell.poly_pad(c["g_b_oai"], B_ROW, "B")
    cell.pin("B", c["g_b"] - half_li, B_ROW - half_li, c["g_b_oai"] + half_li, B_ROW + half_li)

    # N2
    # N2 is joined above the VSS contact that lies between its two contacts.
    for column in ("n2", "n2_xnor"):
        _, high = cell.sd_contact(c[column], t.ndiff_bottom, n_core_top, "N2")
        cell.rect("li", c[column] - half_li, high, c[column] + half_li, N2_ROW + half_li, "N2")
    cell.rect("li", c["n2"] - half_li, N2_ROW - half_li, c["n2_xnor"] + half_li,
              N2_ROW + half_li, "N2")

    # XNOR
    # XNOR runs from its p contact past the OAI's NAND gate to the SUM gate.
    xnor_p_bottom, _ = cell.sd_contact(c["n2_xnor"], p_core_bottom, t.pdiff_top, "XNOR")
    _, n_top = cell.sd_contact(c["xnor_vdd"], t.ndiff_bottom, n_core_top, "XNOR")
    xnor_pad = c["g_sum"] - PAD_OFFSET
    cell.poly_pad(xnor_pad, XNOR_ROW, "XNOR", reach=c["g_sum"])
    cell.rect("li", c["n2_xnor"] - half_li, XNOR_ROW - half_li, c["n2_xnor"] + half_li,
              xnor_p_bottom, "XNOR")
    cell.rect("li", c["n2_xnor"] - half_li, XNOR_ROW - half_li, xnor_pad + half_li,
              XNOR_ROW + half_li, "XNOR")
    cell.rect("li", c["xnor_vdd"] - half_li, n_top, c["xnor_vdd"] + half_li, XNOR_ROW + half_li, "XNOR")

    # NAND
    # NAND joins its contacts and both of its gates in met1, because in li1 it would
    # have to cross the A wire.
    cell.sd_contact(c["nand_vdd"], t.ndiff_bottom, n_core_top, "NAND")
    cell.sd_contact(c["nand_p"], p_core_bottom, t.pdiff_top, "NAND")
    inv_pad = c["g_cout"] + PAD_OFFSET
    oai_pad = c["g_nand_oai"] - PAD_OFFSET
    cell.poly_pad(inv_pad, NAND_INV_ROW, "NAND", reach=c["g_cout"])
    cell.poly_pad(oai_pad, NAND_OAI_ROW, "NAND", reach=c["g_nand_oai"])
    drops = ((inv_pad, NAND_INV_ROW), (c["nand_p"], (p_core_bottom + t.pdiff_top) / 2),
             (c["nand_vdd"], (t.ndiff_bottom + n_core_top) / 2), (oai_pad, NAND_OAI_ROW))
    wire = r.m1_width / 2 + 0.015
    for x, y in drops:
        cell.mcon(x, y, "NAND")
        cell.rect("m1", x - wire, min(y, NAND_METAL_ROW), x + wire, max(y, NAND_METAL_ROW), "NAND")
    cell.rect("m1", inv_pad - wire, NAND_METAL_ROW - wire, oai_pad + wire, NAND_METAL_ROW + wire,
              "NAND")
    return cell


def rail_contact(cell, x, row, edge):
    """Supply contact on a core device, which covers only the rail side of its row."""
    t, half_li = cell.template, cell.rules.li_width / 2
    if row == "n":
        low, _ = cell.sd_contact(x, t.ndiff_bottom, edge, "VSS")
        cell.rect("li", x - half_li, 0, x + half_li, low, "VSS")
    else:
        _, high = cell.sd_contact(x, edge, t.pdiff_top, "VDD")
        cell.rect("li", x - half_li, high, x + half_li, t.height, "VDD")


CELLS = {"ha_2": Cell(ports=PORTS, function=FUNCTION, draw=draw,
                     kit=("ha", {"A": "A", "B": "B", "SUM": "SUM", "COUT": "COUT"}))}
