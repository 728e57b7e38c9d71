from itsel.layout.draw import CellLayout
from itsel.layout.gds import cell_width
from itsel.layout.library import Cell

PORTS = (("A", "input"), ("B", "input"), ("S", "input"), ("Y", "output"))
FUNCTION = {"Y": "!((S & A) | (!S & B))"}

# COLUMNS
# Contact columns sit on even indices and gates on odd ones. The wide steps make room
# for the A contacts beside the select gate and for the SN contacts of the pass gates.
STEPS = (0.23, 0.23, 0.69, 0.23, 0.46, 0.23, 0.23, 0.46, 0.23, 0.23)


def columns(width):
    span = sum(STEPS)
    x = (width - span) / 2
    positions = [x]
    for step in STEPS:
        x += step
        positions.append(x)
    return positions


def draw(name, strap):
    internal = ("SN", "N1", "N2") if strap else ("SN", "N1N", "N1P", "N2N", "N2P")
    cell = CellLayout(name=name, ports=tuple(p for p, _ in PORTS), internal=internal)
    t, r = cell.template, cell.rules
    edge = r.licon / 2 + r.diff_licon_enclosure + r.diff_space / 2
    width = cell_width(sum(STEPS) + 2 * edge)
    cell.frame(width)
    c = columns(width)
    low, mid, high = t.rows()
    bottom, top = cell.nfet_gate_bottom, cell.pfet_gate_top
    half_li = r.li_width / 2

    cell.diffusion(c[0], c[10])

    # SELECT INVERTER
    cell.signal_contacts(c[0], "SN")
    cell.gate(c[1], bottom, top, "S")
    cell.supply_contact(c[2], "n")
    cell.supply_contact(c[2], "p")

    # S ROW AND PIN
    # The pad sits 0.02 um left of its column to keep poly spacing to the A pads.
    cell.rect("poly", c[1] - r.gate_length / 2, mid - r.poly_width / 2,
              c[7] + r.gate_length / 2, mid + r.poly_width / 2, "S")
    s_pad = c[2] - 0.02
    cell.poly_pad(s_pad, mid, "S")
    cell.pin("S", s_pad - half_li, mid - t.track, s_pad + half_li, mid + t.track)

    # A INVERTER
    # The A gate is split so that the S row can pass between its two contacts.
    a_pad = c[3] - 0.23
    cell.gate(c[3], bottom, low, "A")
    cell.gate(c[3], high, top, "A")
    cell.poly_pad(a_pad, low, "A", reach=c[3])
    cell.poly_pad(a_pad, high, "A", reach=c[3])
    cell.pin("A", a_pad - half_li, low - r.li_width, a_pad + half_li, high + r.li_width)
    if strap:
        cell.signal_contacts(c[4], "N1")

    # PASS GATES AND Y
    cell.gate(c[5], bottom, mid, "S")
    cell.gate(c[5], high, top, "SN")
    cell.gate(c[7], bottom, low, "SN")
    cell.gate(c[7], mid, top, "S")
    sn_high, sn_low = c[5] - 0.11, c[7] + 0.11
    cell.poly_pad(sn_high, high, "SN", reach=c[5])
    cell.poly_pad(sn_low, low, "SN", reach=c[7])
    cell.signal_contacts(c[6], "Y")
    cell.pin("Y", c[6] - half_li, t.ndiff_top - 0.1, c[6] + half_li, t.pdiff_bottom + 0.1)

    # B INVERTER
    if strap:
        cell.signal_contacts(c[8], "N2")
    cell.gate(c[9], bottom, top, "B")
    cell.rect("poly", c[9] - r.gate_length / 2, mid - r.poly_width / 2, c[10], mid + r.poly_width / 2, "B")
    cell.poly_pad(c[10], mid, "B", reach=c[9])
    cell.pin("B", c[10] - half_li, mid - t.track, c[10] + half_li, mid + t.track)
    cell.supply_contact(c[10], "n")
    cell.supply_contact(c[10], "p")

    # SN IN MET1
    # SN crosses the N1 strap and Y in met1 to reach the pass gates' contacts.
    cell.mcon(c[0], high, "SN")
    cell.mcon(sn_high, high, "SN")
    cell.mcon(sn_low, low, "SN")
    wire = r.m1_width / 2 + 0.015
    cell.rect("m1", c[0], high - wire, sn_low + wire, high + wire, "SN")
    cell.rect("m1", sn_low - wire, low, sn_low + wire, high + wire, "SN")
    return cell


# The kit's mux2i passes A1 when S is high, which is our A.
KIT = ("mux2i", {"A1": "A", "A0": "B", "S": "S", "Y": "Y"})

CELLS = {
    "mux2i_tg_2": Cell(ports=PORTS, function=FUNCTION, draw=lambda: draw("mux2i_tg_2", True), kit=KIT),
    "mux2i_ts_2": Cell(ports=PORTS, function=FUNCTION, draw=lambda: draw("mux2i_ts_2", False), kit=KIT),
}
