import argparse
import sys
from pathlib import Path

NETLIST = Path(__file__).resolve().with_suffix(".v")
MODULE = "adder4x8"
OPERANDS = ("A", "B", "C", "D")
WIDTH = 8
RIPPLE_BITS = range(1, 5)                            # bit 0 is the compressor's own SUM
SELECT_BITS = range(5, 10)
TS_BITS = (6, 8)                                     # the other selected bits use mux2i_tg_2

# KIT CELLS
# The kit's mux2i_2 gives Y = !(S ? A1 : A0) and ours Y = !(S ? A : B), so A goes to A1.
KIT = "sky130_fd_sc_hd__"
KIT_CELLS = {"fa_mirror_2": ("fa_2", {}), "fa_tg_2": ("fa_2", {}), "ha_2": ("ha_2", {}),
             "inv_4": ("inv_4", {}), "buf_8": ("buf_8", {}), "tiehl": ("conb_1", {}),
             "mux2i_tg_2": ("mux2i_2", {"A": "A1", "B": "A0"}),
             "mux2i_ts_2": ("mux2i_2", {"A": "A1", "B": "A0"})}
# cmp42_2 becomes two fa_2, wired as the adder study's kit compressor: the upper one adds
# X2, X3 and X4 into COUT and a partial sum, the lower one adds X1, that sum and CIN.
KIT_COMPRESSOR = (("upper", {"A": "X2", "B": "X3", "CIN": "X4", "SUM": "partial", "COUT": "COUT"}),
                  ("lower", {"A": "X1", "B": "partial", "CIN": "CIN", "SUM": "SUM", "COUT": "CARRY"}))


def instance(cell, name, pins):
    return cell, name, tuple(pins)


def text(cell, name, pins, kit=False):
    """The netlist lines of one instance, of our cells or of the kit's."""
    if kit and cell == "cmp42_2":
        nets = dict(pins, partial=f"{name}_partial")
        lines = [f"  wire {nets['partial']};"]
        for half, wiring in KIT_COMPRESSOR:
            lines += text(KIT + "fa_2", f"{name}_{half}", [(pin, nets[port]) for pin, port in wiring.items()])
        return lines
    if kit:
        cell, names = KIT_CELLS[cell]
        cell, pins = KIT + cell, [(names.get(pin, pin), net) for pin, net in pins]
    connections = ", ".join(f".{pin}({net})" for pin, net in pins)
    return [f"  {cell} {name} ({connections});"]


def compressors():
    # Bit i gives SUM at weight 2^i and CARRY and COUT at 2^(i+1). COUT of bit i enters bit
    # i + 1 as CIN, so CARRY joins the carry word at bit i + 1 and the last COUT at bit 8.
    lines = ["  // COMPRESSORS",
             instance("tiehl", "tie_compress", (("HI", ""), ("LO", "compress_cin")))]
    for bit in range(WIDTH):
        cin = "compress_cin" if bit == 0 else f"compress_cout[{bit - 1}]"
        total = "S[0]" if bit == 0 else f"sum[{bit}]"
        pins = [(f"X{n + 1}", f"{word}[{bit}]") for n, word in enumerate(OPERANDS)]
        pins += [("CIN", cin), ("SUM", total), ("CARRY", f"carry[{bit}]"),
                 ("COUT", f"compress_cout[{bit}]")]
        lines.append(instance("cmp42_2", f"compress_{bit}", pins))
    return lines


def ripple():
    lines = ["", "  // RIPPLE BITS"]
    for bit in RIPPLE_BITS:
        pins = [("A", f"sum[{bit}]"), ("B", f"carry[{bit - 1}]")]
        if bit == RIPPLE_BITS[0]:
            lines.append(instance("ha_2", f"half_{bit}", pins + [("SUM", f"S[{bit}]"),
                                                                 ("COUT", f"ripple[{bit + 1}]")]))
        else:
            pins += [("CIN", f"ripple[{bit}]"), ("SUM", f"S[{bit}]"), ("COUT", f"ripple[{bit + 1}]")]
            lines.append(instance("fa_mirror_2", f"full_{bit}", pins))
    return lines


def shared(bit):
    """The two operands of the chains' full adders at bit: (to B, to A through a buf_8)."""
    # The last full adder takes CARRY and COUT of bit 7, which both weigh 2^8.
    return ("carry[7]", "compress_cout[7]") if bit == 8 else (f"sum[{bit}]", f"carry[{bit - 1}]")


def chain(label):
    # Both chains read the two operands of each bit, so those nets carry two pins each.
    # fa_tg_2's A is its heaviest input (35 fF at tt, against 10 fF on B and 20 fF on CIN):
    # one operand goes to B (two pins, 20 fF), the other through a buf_8 to A (its CARRY or
    # COUT then sees one buf_8 input), and the chain's own carry to CIN. Without the buf_8,
    # the best assignment left 39.6 fF of pins on a net whose driver's tables end at 40 fF.
    # The last full adder's carry out is bit 9.
    lines = []
    for bit in SELECT_BITS[:-1]:
        cin = f"cin_{label}" if bit == SELECT_BITS[0] else f"carry_{label}[{bit}]"
        cout = f"{label}[{bit + 1}]" if bit == 8 else f"carry_{label}[{bit + 1}]"
        pins = [("A", f"shared[{bit}]"), ("B", shared(bit)[0]), ("CIN", cin),
                ("SUM", f"{label}[{bit}]"), ("COUT", cout)]
        lines.append(instance("fa_tg_2", f"{label}_{bit}", pins))
    return lines


def select():
    lines = ["", "  // CARRY SELECT",
             instance("tiehl", "tie_select", (("HI", "cin_one"), ("LO", "cin_zero")))]
    lines += [instance("buf_8", f"share_{bit}", (("A", shared(bit)[1]), ("X", f"shared[{bit}]")))
              for bit in SELECT_BITS[:-1]]
    lines += chain("zero") + chain("one")
    lines.append(instance("buf_8", "select_buffer", (("A", f"ripple[{SELECT_BITS[0]}]"), ("X", "select"))))
    for bit in SELECT_BITS:
        cell = "mux2i_ts_2" if bit in TS_BITS else "mux2i_tg_2"
        pins = (("A", f"one[{bit}]"), ("B", f"zero[{bit}]"), ("S", "select"), ("Y", f"picked_n[{bit}]"))
        lines.append(instance(cell, f"pick_{bit}", pins))
        lines.append(instance("inv_4", f"restore_{bit}", (("A", f"picked_n[{bit}]"), ("Y", f"S[{bit}]"))))
    return lines


def netlist(kit=False):
    first, last = SELECT_BITS[0], SELECT_BITS[-1]
    ports = ", ".join(OPERANDS + ("S",))
    body = []
    for item in [*compressors(), *ripple(), *select()]:
        body += [item] if isinstance(item, str) else text(*item, kit)
    lines = [
        f"// Generated by block/adder4x8.py{' --kit' if kit else ''}. Do not edit this file, "
        "change the generator and run it again.",
        "// Four-operand adder, S = A + B + C + D, from "
        + ("the kit's sky130_fd_sc_hd cells." if kit else "the library's own cells."),
        f"module {MODULE} ({ports});",
        *(f"  input [{WIDTH - 1}:0] {word};" for word in OPERANDS),
        f"  output [{last}:0] S;",
        "",
        "  wire compress_cin;",
        f"  wire [{WIDTH - 1}:1] sum;                            // weight 2^i",
        f"  wire [{WIDTH - 1}:0] carry;                          // weight 2^(i+1)",
        f"  wire [{WIDTH - 1}:0] compress_cout;                  // weight 2^(i+1)",
        f"  wire [{first}:{RIPPLE_BITS[0] + 1}] ripple;",
        "  wire cin_zero, cin_one, select;",
        f"  wire [{last - 1}:{first}] shared;                         // an operand of both chains, buffered",
        f"  wire [{last - 1}:{first + 1}] carry_zero, carry_one;",
        f"  wire [{last}:{first}] zero, one, picked_n;",
        "",
        *body,
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/adder4x8.py")
    parser.add_argument("netlist", nargs="?", help=f"where our version goes (default {NETLIST})")
    parser.add_argument("--kit", metavar="NETLIST", help="write the version of the kit's cells here")
    args = parser.parse_args(argv)
    if args.netlist and args.kit:
        parser.error("give one netlist: ours or, with --kit, the kit's")
    target = Path(args.kit or args.netlist or NETLIST)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(netlist(kit=args.kit is not None))
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
