from itsel.layout.draw import CellLayout
from itsel.layout.gds import cell_width
from itsel.layout.library import Cell

PORTS = (("A", "input"), ("B", "input"), ("CIN", "input"), ("SUM", "output"), ("COUT", "output"))
FUNCTION = {"SUM": "A ^ B ^ CIN", "COUT": "(A & B) | (A & CIN) | (B & CIN)"}

CORE_WIDTH = 0.84                                    # kit fa_1 core 0.42 um, times the drive of 2

# COLUMNS
# Name, step from the previous column, kind and net, left to right. The carry stage and
# the COUT inverter share one diffusion strip, the sum stage and the SUM inverter another.
# Steps of 0.215 clear a diffusion licon from the gates beside it. Steps of 0.24 and 0.48
# separate gates whose pads sit on neighbouring rows, and 0.42 is an uncontacted node.
# Next to each inverter the wide diffusion jogs down to the core width, which needs 0.475
# between the gates on either side, and the 0.54 step is the diffusion break between the
# strips.
COLUMNS = (
    ("cout", 0.26, "contact", "COUT"),
    ("inv_con", 0.215, "gate", "CON"),
    ("vss_1", 0.215, "contact", "VSS"),
    ("a_1", 0.265, "gate", "A"),
    ("b_1", 0.42, "gate", "B"),
    ("con", 0.24, "contact", "CON"),
    ("cin_1", 0.24, "gate", "CIN"),
    ("c2_1", 0.215, "contact", "C2"),
    ("a_2", 0.215, "gate", "A"),
    ("vss_2", 0.215, "contact", "VSS"),
    ("b_2", 0.215, "gate", "B"),
    ("c2_2", 0.215, "contact", "C2"),
    ("vss_3", 0.54, "contact", "VSS"),
    ("cin_2", 0.215, "gate", "CIN"),
    ("s3_1", 0.24, "contact", "S3"),
    ("b_3", 0.24, "gate", "B"),
    ("vss_4", 0.215, "contact", "VSS"),
    ("a_3", 0.215, "gate", "A"),
    ("s3_2", 0.24, "contact", "S3"),
    ("con_2", 0.24, "gate", "CON"),
    ("sn", 0.215, "contact", "SN"),
    ("cin_3", 0.215, "gate", "CIN"),
    ("b_4", 0.48, "gate", "B"),
    ("a_4", 0.42, "gate", "A"),
    ("vss_5", 0.215, "contact", "VSS"),
    ("inv_sn", 0.265, "gate", "SN"),
    ("sum", 0.215, "contact", "SUM"),
)
EDGE = 0.26                                          # last contact to the cell's right side

# Gate pad rows, counted in tracks above the lowest row. A and the inverter gates keep
# clear of the inverters' 1.3 um n-diffusion, and neighbouring gates never use
# neighbouring rows unless they are 0.48 um apart.
ROWS = {"CIN": 0, "B": 1, "SN": 2, "CON": 3, "A": 4}
WIDE = ("COUT", "SUM")
SHARED = ("CON", "SN", "COUT", "SUM")


def columns():
    x, found = 0.0, {}
    for name, step, kind, net in COLUMNS:
        x = round(x + step, 6)
        found[name] = (x, kind, net)
    return found


def side_nets(net):
    if net == "VSS":
        return "VSS", "VDD"
    if net in SHARED:
        return net, net
    return f"{net}N", f"{net}P"


def grid_pin(cell, net, x, bottom, top):
    """Pin over a contact's li1, widened to take in the nearest li1 grid column."""
    pitch, offset = cell.template.li_grid[0], cell.template.li_offset[0]
    grid = offset + pitch * round((x - offset) / pitch)
    half = cell.rules.li_width / 2
    cell.pin(net, min(x, grid) - half, bottom, max(x, grid) + half, top)


def m1_strap(cell, x, low, high, net, band=None):
    """mcons on the n and p contacts at x, and on the band track if given, joined in met1."""
    r = cell.rules
    for y in (low, high) + ((band,) if band is not None else ()):
        cell.mcon(x, y, net)
    half = r.m1_width / 2 + 0.015
    cell.rect("m1", x - half, low, x + half, high, net)


def m1_link(cell, left, right, y, net):
    cell.mcon(left, y, net)
    cell.mcon(right, y, net)
    half = cell.rules.m1_width / 2 + 0.015
    cell.rect("m1", left, y - half, right, y + half, net)


def draw():
    internal = ("CON", "SN", "C1N", "C1P", "C2N", "C2P", "S1N", "S1P", "S2N", "S2P", "S3N", "S3P")
    cell = CellLayout(name="fa_mirror_2", ports=tuple(p for p, _ in PORTS), internal=internal)
    t, r = cell.template, cell.rules
    c = columns()
    x = {name: value[0] for name, value in c.items()}
    cell.frame(cell_width(x["sum"] + EDGE))

    # ROWS
    n_core = (t.ndiff_bottom, t.ndiff_bottom + CORE_WIDTH)
    p_core = (t.pdiff_top - CORE_WIDTH, t.pdiff_top)
    n_wide = (t.ndiff_bottom, t.ndiff_top)
    p_wide = (t.pdiff_bottom, t.pdiff_top)
    lowest = t.rows(CORE_WIDTH)[0]
    rows = {net: lowest + k * t.track for net, k in ROWS.items()}

    # DIFFUSION
    # The inverters' wide diffusion stops one source length past their gates, which keeps
    # poly spacing to the core gate beyond the jog.
    edge = r.licon / 2 + r.diff_licon_enclosure
    reach = r.gate_length / 2 + r.sd_length
    strips = (
        (x["cout"] - edge, x["inv_con"] + reach, n_wide, p_wide),
        (x["vss_1"] - edge, x["c2_2"] + edge, n_core, p_core),
        (x["vss_3"] - edge, x["vss_5"] + edge, n_core, p_core),
        (x["inv_sn"] - reach, x["sum"] + edge, n_wide, p_wide),
    )
    for left, right, n_row, p_row in strips:
        cell.rect("difftap", left, n_row[0], right, n_row[1])
        cell.rect("difftap", left, p_row[0], right, p_row[1])

    # CONTACTS
    licons = {}
    for name, (position, kind, net) in c.items():
        if kind != "contact":
            continue
        n_net, p_net = side_nets(net)
        n_row, p_row = (n_wide, p_wide) if net in WIDE else (n_core, p_core)
        n_low, n_high = cell.sd_contact(position, *n_row, n_net)
        p_low, p_high = cell.sd_contact(position, *p_row, p_net)
        licons[name] = (cell.licon_stack(*n_row), cell.licon_stack(*p_row))
        if net == "VSS":
            cell.rect("li", position - r.li_width / 2, 0, position + r.li_width / 2, n_low, "VSS")
            cell.rect("li", position - r.li_width / 2, p_high, position + r.li_width / 2,
                      t.height, "VDD")
        if net in WIDE:
            grid_pin(cell, net, position, n_low, n_high)

    # GATES
    for name, (position, kind, net) in c.items():
        if kind == "gate":
            cell.gate(position, cell.nfet_gate_bottom, cell.pfet_gate_top, net)
            cell.poly_contact(position, rows[net], net)

    # TRACKS
    # Every gate lands on its net's li1 track, and the input tracks are the pins.
    for net, row in rows.items():
        ends = [p for p, kind, n in c.values() if n == net and (kind == "gate" or net in ("CON", "SN"))]
        cell.li_track(row, min(ends), max(ends), net, pin=net not in ("CON", "SN"))

    # STRAPS IN MET1
    # The n and p sides of CON, SN and the outputs meet in met1, because the li1 tracks
    # fill the band between the rows. C2 and S3 join their two islands above each rail.
    for name in ("con", "sn", "cout", "sum"):
        net = c[name][2]
        n_licons, p_licons = licons[name]
        m1_strap(cell, x[name], n_licons[-1], p_licons[0], net, rows.get(net))
    for first, second, net in (("c2_1", "c2_2", "C2"), ("s3_1", "s3_2", "S3")):
        n_licons, p_licons = licons[first]
        m1_link(cell, x[first], x[second], n_licons[0], f"{net}N")
        m1_link(cell, x[first], x[second], p_licons[-1], f"{net}P")
    return cell


CELLS = {"fa_mirror_2": Cell(ports=PORTS, function=FUNCTION, draw=draw,
                              kit=("fa", {"A": "A", "B": "B", "CIN": "CIN", "SUM": "SUM", "COUT": "COUT"}))}
