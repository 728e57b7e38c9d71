from itsel.layout.draw import CellLayout, draw_columns, grid_column, grid_pin, wire
from itsel.layout.gds import cell_width
from itsel.layout.library import Cell

# TOPOLOGY
# Q = X3 ? X4N : X4 and R = X2 ? X1N : X1, RN restores R, T = Q ? RN : R, and then
# YS = T ? CIN : CINN, YC = T ? CINN : X1N and YO = Q ? X2N : X4N, with SUM = !YS,
# CARRY = !YC and COUT = !YO. The longest pass chain, X1 through R to T, is two
# transmission gates, and T and Q drive only gates. Every device has the mux pair's
# widths, nfet 1.3 um and pfet 2.0 um.
PORTS = (("X1", "input"), ("X2", "input"), ("X3", "input"), ("X4", "input"), ("CIN", "input"),
         ("SUM", "output"), ("CARRY", "output"), ("COUT", "output"))
FUNCTION = {
    "SUM": "X1 ^ X2 ^ X3 ^ X4 ^ CIN",
    "CARRY": "((X1 ^ X2 ^ X3 ^ X4) & CIN) | (!(X1 ^ X2 ^ X3 ^ X4) & X1)",
    "COUT": "((X3 ^ X4) & X2) | (!(X3 ^ X4) & X4)",
}

# COLUMNS
# Name and step from the previous column, in nine diffusion strips. From SUM to the X1N
# inverter the columns are the full adder's, with T in place of P. A step of 0.52 is a diffusion break, and pass gates
# keep 0.23 to their output and 0.46 to their data contacts. The R pad sits on L left of
# its gate, and the 0.43 step keeps its li1 clear of the n contact below it. The 0.655
# break puts the X3 pad and the pins beyond it on the li1 grid.
COLUMNS = (
    ("sum", 0.26), ("ys_gate", 0.23), ("rail_1", 0.35), ("cin_gate", 0.35), ("cinn_out", 0.23),
    ("tn", 0.52), ("t_gate", 0.23), ("rail_2", 0.23),
    ("cin", 0.52), ("s1", 0.46), ("ys", 0.23), ("s2", 0.23), ("cinn", 0.46),
    ("c1", 0.46), ("yc", 0.23), ("c2", 0.23), ("x1n", 0.46),
    ("r1", 0.46), ("r", 0.23), ("r2", 0.23), ("x1", 0.46),
    ("x2n", 0.52), ("x2_gate", 0.23), ("rail_3", 0.23), ("x1_gate", 0.6), ("x1n_out", 0.23),
    ("carry", 0.52), ("yc_gate", 0.23), ("rail_4", 0.215), ("r_gate", 0.43), ("rn", 0.23),
    ("t1", 0.46), ("t", 0.23), ("t2", 0.23), ("r_out", 0.46),
    ("qn", 0.52), ("q_gate", 0.23), ("rail_5", 0.23),
    ("x2n_in", 0.655), ("o1", 0.46), ("yo", 0.23), ("o2", 0.23), ("x4n", 0.46),
    ("q1", 0.46), ("q", 0.23), ("q2", 0.23), ("x4", 0.46),
    ("x3n", 0.52), ("x3_gate", 0.23), ("rail_6", 0.23), ("x4_gate", 0.6), ("x4n_out", 0.23),
    ("rail_7", 0.52), ("yo_gate", 0.215), ("cout", 0.23),
)
STRIPS = (("sum", "cinn_out"), ("tn", "rail_2"), ("cin", "x1"), ("x2n", "x1n_out"),
          ("carry", "r_out"), ("qn", "rail_5"), ("x2n_in", "x4"), ("x3n", "x4n_out"),
          ("rail_7", "cout"))
EDGE = 0.26                                          # last contact to the cell's right side

SIGNALS = {
    "sum": "SUM", "cinn_out": "CINN", "tn": "TN", "cin": "CIN", "ys": "YS", "cinn": "CINN",
    "yc": "YC", "x1n": "X1N", "r": "R", "x1": "X1", "x2n": "X2N", "x1n_out": "X1N",
    "carry": "CARRY", "rn": "RN", "t": "T", "r_out": "R", "qn": "QN", "x2n_in": "X2N",
    "yo": "YO", "x4n": "X4N", "q": "Q", "x4": "X4", "x3n": "X3N", "x4n_out": "X4N",
    "cout": "COUT",
}
RAILS = ("rail_1", "rail_2", "rail_3", "rail_4", "rail_5", "rail_6", "rail_7")
FULL_GATES = {"ys_gate": "YS", "cin_gate": "CIN", "t_gate": "T", "x2_gate": "X2",
              "x1_gate": "X1", "yc_gate": "YC", "r_gate": "R", "q_gate": "Q",
              "x3_gate": "X3", "x4_gate": "X4", "yo_gate": "YO"}

# PASS GATES
# Nfet and pfet gate of each transmission gate. The select net runs on the row M and its
# complement lands on a pad, at U left of the gate or at L right of it, as in the full
# adder. Every mux has its data on the outside, so the rule holds for all six.
PASS_GATES = {
    "s1": ("T", "TN"), "s2": ("TN", "T"), "c1": ("T", "TN"), "c2": ("TN", "T"),
    "r1": ("X2", "X2N"), "r2": ("X2N", "X2"),
    "t1": ("Q", "QN"), "t2": ("QN", "Q"), "o1": ("Q", "QN"), "o2": ("QN", "Q"),
    "q1": ("X3", "X3N"), "q2": ("X3N", "X3"),
}
SELECT_ROWS = {"T": ("t_gate", "c2"), "X2": ("r1", "rail_3"), "Q": ("t1", "o2"), "X3": ("q1", "rail_6")}
COMPLEMENTS = {"TN": "tn", "X2N": "x2n", "QN": "qn", "X3N": "x3n"}
PAD_OFFSET = 0.11

# MET1 TRACKS
# T, Q and R leave their contacts under the n diffusion, and the rest run over the p
# diffusion. Where a track passes over another net's drop, it lies above that net's track.
N_LOW = 0.525                                        # T and Q
N_HIGH = 0.895                                       # R
P_TRACKS = {"X1": 3.9, "X4": 3.9, "CIN": 4.3, "X1N": 4.3, "X4N": 4.3,
            "YS": 4.7, "YC": 4.7, "YO": 4.7, "CINN": 5.1, "X2N": 5.1}


def columns():
    x, found = 0.0, {}
    for name, step in COLUMNS:
        x = round(x + step, 6)
        found[name] = x
    return found


def draw():
    internal = ("CINN", "TN", "T", "YS", "YC", "X1N", "X2N", "R", "RN", "Q", "QN", "X3N",
                "X4N", "YO")
    cell = CellLayout(name="cmp42_2", ports=tuple(p for p, _ in PORTS), internal=internal)
    t, r = cell.template, cell.rules
    x = columns()
    cell.frame(cell_width(x["cout"] + EDGE))
    low, mid, high = t.rows()
    half_li = r.li_width / 2

    pads = draw_columns(cell, x, STRIPS, SIGNALS, RAILS, FULL_GATES, PASS_GATES, SELECT_ROWS, PAD_OFFSET)

    # SELECT ROWS
    row = r.poly_width / 2
    for net, (first, last) in SELECT_ROWS.items():
        right = x[last] + r.gate_length / 2 if last in PASS_GATES else x[last]
        cell.rect("poly", x[first] - r.gate_length / 2, mid - row, right, mid + row, net)

    # SELECT PADS AND PINS
    # T and Q land on a pad over their inverter's supply column. The X2 and X3 pads sit
    # on the li1 grid column nearest their supply column and are the pins.
    cell.poly_pad(x["rail_2"], mid, "T", reach=x["t_gate"])
    cell.poly_pad(x["rail_5"], mid, "Q", reach=x["q_gate"])
    for net, rail, gate in (("X2", "rail_3", "x2_gate"), ("X3", "rail_6", "x3_gate")):
        pad = grid_column(cell, x[rail])
        cell.poly_pad(pad, mid, net, reach=x[gate])
        cell.pin(net, pad - half_li, mid - t.track, pad + half_li, mid + t.track)

    # INVERTER PADS
    gate_pads = {
        "YS": (x["ys_gate"] + PAD_OFFSET, high, "ys_gate"),
        "CIN": (x["cin_gate"] - PAD_OFFSET, high, "cin_gate"),
        "X1": (x["x1_gate"] - PAD_OFFSET, high, "x1_gate"),
        "YC": (x["yc_gate"] + PAD_OFFSET, high, "yc_gate"),
        "R": (x["r_gate"] - PAD_OFFSET, low, "r_gate"),
        "X4": (x["x4_gate"] - PAD_OFFSET, high, "x4_gate"),
        "YO": (x["yo_gate"] - PAD_OFFSET, high, "yo_gate"),
    }
    for net, (pad_x, pad_y, gate) in gate_pads.items():
        cell.poly_pad(pad_x, pad_y, net, reach=x[gate])

    # SELECT COMPLEMENTS IN MET1
    # Each complement leaves its inverter's output on U and runs along U over its pass
    # gates, dropping to the pads on L. One TN inverter serves both T muxes, and the QN
    # inverter sits between its two muxes and feeds them in both directions.
    for pad in pads.values():
        cell.mcon(*pad)
    for net, source in COMPLEMENTS.items():
        own = [pad for pad in pads.values() if pad[2] == net]
        cell.mcon(x[source], high, net)
        span = [pad_x for pad_x, _, _ in own] + [x[source]]
        wire(cell, net, min(span), high, max(span), high)
        for pad_x, pad_y, _ in own:
            if pad_y == low:
                wire(cell, net, pad_x, low, pad_x, high)

    # T, Q AND R UNDER THE N DIFFUSION
    for net, contact, rail in (("T", "t", "rail_2"), ("Q", "q", "rail_5")):
        cell.mcon(x[rail], mid, net)
        cell.mcon(x[contact], N_LOW, net)
        wire(cell, net, x[rail], N_LOW, x[rail], mid)
        wire(cell, net, x[rail], N_LOW, x[contact], N_LOW)
    r_pad = gate_pads["R"][0]
    cell.mcon(r_pad, low, "R")
    cell.mcon(x["r"], N_HIGH, "R")
    cell.mcon(x["r_out"], N_HIGH, "R")
    wire(cell, "R", x["r"], N_HIGH, x["r_out"], N_HIGH)
    wire(cell, "R", r_pad, N_HIGH, r_pad, low)

    # TRACKS OVER THE P DIFFUSION
    for net, contact in (("X1", "x1"), ("CIN", "cin"), ("YS", "ys"), ("YC", "yc"),
                         ("X4", "x4"), ("YO", "yo")):
        pad_x, pad_y, _ = gate_pads[net]
        y = P_TRACKS[net]
        cell.mcon(pad_x, pad_y, net)
        cell.mcon(x[contact], y, net)
        wire(cell, net, pad_x, pad_y, pad_x, y)
        wire(cell, net, pad_x, y, x[contact], y)
    for net, first, second in (("X1N", "x1n", "x1n_out"), ("CINN", "cinn_out", "cinn"),
                               ("X4N", "x4n", "x4n_out"), ("X2N", "x2n", "x2n_in")):
        y = P_TRACKS[net]
        cell.mcon(x[first], y, net)
        cell.mcon(x[second], y, net)
        wire(cell, net, x[first], y, x[second], y)

    # PINS
    for net, name in (("SUM", "sum"), ("CARRY", "carry"), ("COUT", "cout"), ("CIN", "cin"),
                      ("X1", "x1"), ("X4", "x4")):
        grid_pin(cell, net, x[name], t.ndiff_bottom, t.ndiff_top)
    return cell


CELLS = {"cmp42_2": Cell(ports=PORTS, function=FUNCTION, draw=draw)}
