from itsel.layout.draw import CellLayout
from itsel.layout.gds import cell_width
from itsel.layout.library import Cell

# FINGERS
# Every finger is nfet 1.3 um and pfet 2.0 um, the kit's _1 widths (0.65 um, 1.0 um) times
# the drive of 2, so inv_4 takes two fingers and the output stage of buf_8 four.
#
# buf_8's first stage has two fingers, the drive of 4. With an ideal ramp at A its delay
# only shrinks as the first stage grows, so it was sized with A driven by a 1.3/2.0 um
# inverter (the output stage of the adder cells that drive the select net) and X loaded
# with 70 fF, five S pins of mux2i_tg_2 at 10 fF each and 20 fF of wire. The sweep ran in
# ngspice on the kit's models at the specification's corners, one device a finger, with
# 0.14 um of source and drain per um of width and a 50 ps input slew. Mean of both edges
# (ps):
#
#   first stage fingers       1      2      3      4
#   tt, A to X            117.4   95.5   90.0   88.4
#   tt, driver in to X    149.4  136.9  140.0  146.8
#   ss, A to X            163.2  134.2  128.0  126.9
#   ss, driver in to X    203.3  185.3  189.8  199.4
#
# Past two fingers the stage's own input capacitance slows the driver by more than it
# gains, and at 20 fF the order is the same.
STAGES = {
    "inv_4": (("A", "Y", 2),),
    "buf_8": (("A", "N", 2), ("N", "X", 4)),
}
PORTS = {"inv_4": (("A", "input"), ("Y", "output")), "buf_8": (("A", "input"), ("X", "output"))}
FUNCTION = {"inv_4": {"Y": "!A"}, "buf_8": {"X": "A"}}
KIT = {"inv_4": ("inv", {"A": "A", "Y": "Y"}), "buf_8": ("buf", {"A": "A", "X": "X"})}

PIN_LEFT = 0.145                                     # holds a contact on the li1 grid column at 0.23


def draw(name):
    stages = STAGES[name]
    ports = tuple(p for p, _ in PORTS[name])
    internal = tuple(output for _, output, _ in stages if output not in ports)
    cell = CellLayout(name=name, ports=ports, internal=internal)
    t, r = cell.template, cell.rules
    fingers = sum(count for _, _, count in stages)
    step = r.contacted_half_pitch
    edge = r.licon / 2 + r.diff_licon_enclosure + r.diff_space / 2
    width = cell_width(2 * fingers * step + 2 * edge)
    cell.frame(width)
    start = (width - 2 * fingers * step) / 2
    x = [round(start + i * step, 6) for i in range(2 * fingers + 1)]
    mid = t.row_m
    bottom, top = cell.nfet_gate_bottom, cell.pfet_gate_top
    half_li = r.li_width / 2
    cell.diffusion(x[0], x[-1])

    # STAGES
    # Contacts alternate between the rails and the stage's output, so neighbouring stages
    # share a supply contact.
    first = 0
    outputs = {}
    for stage, (source, output, count) in enumerate(stages):
        columns = x[first:first + 2 * count + 1]
        for index, column in enumerate(columns):
            if index % 4 == 0:
                cell.supply_contact(column, "n")
                cell.supply_contact(column, "p")
            elif index % 2 == 0:
                cell.signal_contacts(column, output)
            else:
                cell.gate(column, bottom, top, source)
        gates = columns[1::2]
        cell.rect("poly", gates[0] - r.gate_length / 2, mid - r.poly_width / 2,
                  gates[-1] + r.gate_length / 2, mid + r.poly_width / 2, source)
        outputs[output] = columns[2::4]
        if stage == 0:
            # The pad keeps its npc half of npc.2 away from the cell's side.
            pad = max(columns[0], r.licon / 2 + r.npc_enclosure + r.npc_space / 2)
            cell.poly_pad(pad, mid, source, reach=gates[0])
            cell.pin(source, PIN_LEFT, mid - t.track, pad + half_li, mid + t.track)
        else:
            # The pad sits on the stage's middle supply column, clear of its output straps,
            # and the previous stage's output reaches it in met1 over the straps between.
            # Its poly takes in both neighbouring gates, which would otherwise leave a notch.
            middle = len(columns) // 2
            pad = columns[middle]
            cell.poly_pad(pad, mid, source, reach=columns[middle - 1])
            cell.poly_pad(pad, mid, source, reach=columns[middle + 1])
            drain = outputs[source][0]
            cell.mcon(drain, mid, source)
            cell.mcon(pad, mid, source)
            wire = r.m1_width / 2 + 0.015
            cell.rect("m1", drain - wire, mid - wire, pad + wire, mid + wire, source)
        first += 2 * count

    # OUTPUT
    output_net = ports[-1]
    straps = outputs[output_net]
    if len(straps) > 1:
        cell.li_track(t.row_u, straps[0], straps[-1], output_net)
    cell.pin(output_net, straps[0] - half_li, t.ndiff_top - 0.1, straps[0] + half_li,
             t.pdiff_bottom + 0.1)
    return cell


CELLS = {name: Cell(ports=PORTS[name], function=FUNCTION[name], draw=lambda name=name: draw(name), kit=KIT[name])
         for name in STAGES}
