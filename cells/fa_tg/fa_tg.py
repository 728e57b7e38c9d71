from itsel.layout.draw import CellLayout, draw_columns, grid_column, grid_pin, wire
from itsel.layout.gds import cell_width
from itsel.layout.library import Cell

# TOPOLOGY
# P = B ? AN : A, YS = P ? CIN : CINN and YC = P ? CINN : AN, each mux with its own
# select inverter (BN, PN1 and PN2), and SUM = !YS, COUT = !YC. Every pass chain is one
# transmission gate between restoring stages and P drives only gates, so no buffer is
# needed. Every device has the mux pair's widths, nfet 1.3 um and pfet 2.0 um, which for
# the output inverters is also the drive convention, so no width differs.
PORTS = (("A", "input"), ("B", "input"), ("CIN", "input"), ("SUM", "output"), ("COUT", "output"))
FUNCTION = {"SUM": "A ^ B ^ CIN", "COUT": "(A & B) | (A & CIN) | (B & CIN)"}

# COLUMNS
# Name and step from the previous column, in five diffusion strips. A step of 0.52 is a
# diffusion break. The pass gates keep the mux pair's spacing, 0.23 to the shared output
# and 0.46 to the data contacts, which leaves room for the offset select pads. The 0.35
# steps keep the YS and CIN pads, both at U, a pad's width and poly spacing apart, and
# 0.6 does the same for the A pad and the B pad on the row below.
COLUMNS = (
    ("sum", 0.26), ("sum_gate", 0.23), ("rail_1", 0.35), ("cin_gate", 0.35), ("cinn_out", 0.23),
    ("pn1", 0.52), ("pn1_gate", 0.23), ("rail_2", 0.23), ("pn2_gate", 0.23), ("pn2", 0.23),
    ("cin", 0.52), ("s1", 0.46), ("ys", 0.23), ("s2", 0.23), ("cinn", 0.46),
    ("c1", 0.46), ("yc", 0.23), ("c2", 0.23), ("an", 0.46),
    ("x2", 0.46), ("p", 0.23), ("x1", 0.23), ("a", 0.46),
    ("bn", 0.52), ("b_gate", 0.23), ("rail_3", 0.23), ("a_gate", 0.6), ("an_out", 0.23),
    ("rail_4", 0.52), ("cout_gate", 0.215), ("cout", 0.23),
)
STRIPS = (("sum", "cinn_out"), ("pn1", "pn2"), ("cin", "a"), ("bn", "an_out"), ("rail_4", "cout"))
EDGE = 0.26                                          # last contact to the cell's right side

SIGNALS = {
    "sum": "SUM", "cinn_out": "CINN", "pn1": "PN1", "pn2": "PN2", "cin": "CIN", "ys": "YS",
    "cinn": "CINN", "yc": "YC", "an": "AN", "p": "P", "a": "A", "bn": "BN", "an_out": "AN",
    "cout": "COUT",
}
RAILS = ("rail_1", "rail_2", "rail_3", "rail_4")
FULL_GATES = {"sum_gate": "YS", "cin_gate": "CIN", "pn1_gate": "P", "pn2_gate": "P",
              "b_gate": "B", "a_gate": "A", "cout_gate": "YC"}

# PASS GATES
# Nfet and pfet gate of each transmission gate. The select net (P or B) runs on the row M
# and its complement lands on a pad, at U left of the gate or at L right of it, which
# keeps the pad 0.46 um from the data contact and clear of the output strap.
PASS_GATES = {
    "s1": ("P", "PN1"), "s2": ("PN1", "P"),
    "c1": ("P", "PN2"), "c2": ("PN2", "P"),
    "x2": ("B", "BN"), "x1": ("BN", "B"),
}
SELECTS = ("P", "B")
PAD_OFFSET = 0.11

# MET1 TRACKS
# Nets that join distant columns leave the band between the rows in met1 and run over
# the diffusion rows.
N_LOW = 0.525                                        # P
N_HIGH = 0.895                                       # PN2
P_TRACKS = {"A": 3.9, "CIN": 4.3, "AN": 4.3, "YS": 4.7, "YC": 4.7, "CINN": 5.1}


def columns():
    x, found = 0.0, {}
    for name, step in COLUMNS:
        x = round(x + step, 6)
        found[name] = x
    return found


def draw():
    internal = ("AN", "BN", "CINN", "P", "PN1", "PN2", "YS", "YC")
    cell = CellLayout(name="fa_tg_2", ports=tuple(p for p, _ in PORTS), internal=internal)
    t, r = cell.template, cell.rules
    x = columns()
    cell.frame(cell_width(x["cout"] + EDGE))
    low, mid, high = t.rows()
    half_li = r.li_width / 2

    pads = draw_columns(cell, x, STRIPS, SIGNALS, RAILS, FULL_GATES, PASS_GATES, SELECTS, PAD_OFFSET)

    # SELECT ROWS
    # P runs in poly along M from both select inverters to the four P gates of the muxes,
    # and B from the XOR's pass gates to the B inverter and its pad.
    row = r.poly_width / 2
    cell.rect("poly", x["pn1_gate"] - r.gate_length / 2, mid - row,
              x["c2"] + r.gate_length / 2, mid + row, "P")
    cell.rect("poly", x["x2"] - r.gate_length / 2, mid - row, x["rail_3"], mid + row, "B")

    # P PAD
    # The pad joins both select inverter gates, so that no notch is left between them.
    cell.rect("poly", x["pn1_gate"] - r.gate_length / 2, mid - r.pad_height / 2,
              x["pn2_gate"] + r.gate_length / 2, mid + r.pad_height / 2, "P")
    cell.poly_pad(x["rail_2"], mid, "P")

    # INPUT AND INVERTER PADS
    # The B pad sits on the li1 grid column nearest its supply column, 0.01 um to the right.
    b_pad = grid_column(cell, x["rail_3"])
    cell.poly_pad(b_pad, mid, "B", reach=x["b_gate"])
    cell.pin("B", b_pad - half_li, mid - t.track, b_pad + half_li, mid + t.track)
    gate_pads = {
        "YS": (x["sum_gate"] + PAD_OFFSET, high),
        "CIN": (x["cin_gate"] - PAD_OFFSET, high),
        "A": (x["a_gate"] - PAD_OFFSET, high),
        "YC": (x["cout_gate"] - PAD_OFFSET, high),
    }
    reach = {"YS": "sum_gate", "CIN": "cin_gate", "A": "a_gate", "YC": "cout_gate"}
    for net, (pad_x, pad_y) in gate_pads.items():
        cell.poly_pad(pad_x, pad_y, net, reach=x[reach[net]])

    # SELECT COMPLEMENTS IN MET1
    # PN1 and BN cross their mux's output strap at U and drop to the nfet pad, as SN does in
    # the mux pair. PN2 comes in under the pass gates from the n row.
    for pad in pads.values():
        cell.mcon(*pad)
    cell.mcon(x["pn1"], high, "PN1")
    wire(cell, "PN1", x["pn1"], high, pads["s2"][0], high)
    wire(cell, "PN1", pads["s2"][0], low, pads["s2"][0], high)
    cell.mcon(x["bn"], high, "BN")
    wire(cell, "BN", pads["x2"][0], high, x["bn"], high)
    wire(cell, "BN", pads["x1"][0], low, pads["x1"][0], high)
    cell.mcon(x["pn2"], N_HIGH, "PN2")
    wire(cell, "PN2", x["pn2"], N_HIGH, pads["c2"][0], N_HIGH)
    wire(cell, "PN2", pads["c2"][0], N_HIGH, pads["c2"][0], high)
    wire(cell, "PN2", pads["c1"][0], high, pads["c2"][0], high)

    # P IN MET1
    cell.mcon(x["rail_2"], mid, "P")
    cell.mcon(x["p"], N_LOW, "P")
    wire(cell, "P", x["rail_2"], N_LOW, x["rail_2"], mid)
    wire(cell, "P", x["rail_2"], N_LOW, x["p"], N_LOW)

    # TRACKS OVER THE P DIFFUSION
    # A, CIN, YS and YC rise from their gate pad to a track and land on their contact's
    # li1. Where a track passes over another net's drop, it lies above that net's track.
    for net, contact in (("A", "a"), ("CIN", "cin"), ("YS", "ys"), ("YC", "yc")):
        pad_x, pad_y = gate_pads[net]
        y = P_TRACKS[net]
        cell.mcon(pad_x, pad_y, net)
        cell.mcon(x[contact], y, net)
        wire(cell, net, pad_x, pad_y, pad_x, y)
        wire(cell, net, pad_x, y, x[contact], y)
    for net, first, second in (("AN", "an", "an_out"), ("CINN", "cinn_out", "cinn")):
        y = P_TRACKS[net]
        cell.mcon(x[first], y, net)
        cell.mcon(x[second], y, net)
        wire(cell, net, x[first], y, x[second], y)

    # PINS
    for net, name in (("SUM", "sum"), ("COUT", "cout"), ("CIN", "cin"), ("A", "a")):
        grid_pin(cell, net, x[name], t.ndiff_bottom, t.ndiff_top)
    return cell


CELLS = {"fa_tg_2": Cell(ports=PORTS, function=FUNCTION, draw=draw,
                          kit=("fa", {"A": "A", "B": "B", "CIN": "CIN", "SUM": "SUM", "COUT": "COUT"}))}
