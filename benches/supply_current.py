import argparse
import os
import sys
from pathlib import Path

from itsel.char import spice

FIGURES = ("supply_na", "rail_cap_ff")


def deck(header, netlist, cell, ports, vdd):
    nodes = " ".join(p.lower() for p in ports)
    sources = [f"Vsupply vdd 0 dc {vdd} pwl(0 0 1n {vdd})"]
    sources += [f"V{p.lower()} {p.lower()} 0 0" for p in ports if p != "VDD"]
    return "\n".join([
        f"* {cell} supply current",
        f".include {header}",
        f".include {netlist}",
        *sources,
        f"Xcell {nodes} {cell}",
        ".control",
        "tran 10p 3n",
        "meas tran charge integ i(Vsupply) from=0 to=2n",
        f"let rail_cap_ff = -charge / {vdd} * 1e15",
        spice.echo("rail_cap_ff"),
        # The current is read at the operating point, because at the transient's end the
        # integration leaves about 1e-19 A in a cell with no device.
        "op",
        "let supply_na = abs(i(Vsupply)) * 1e9",
        spice.echo("supply_na"),
        ".endc",
        ".end",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply current and rail capacitance of a cell with no logic")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ports", required=True, help="port order of the subcircuit, VDD among them")
    args = parser.parse_args(argv)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, folder = os.environ["SIGNOFF_VDD"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"supply_current: {missing} is not set", file=sys.stderr)
        return 1
    try:
        output = spice.run(deck(header, netlist, args.cell, args.ports.split(), vdd), folder,
                           f"{args.cell}_supply")
        values = spice.figures(output, FIGURES)
    except spice.SpiceError as error:
        print(f"supply_current: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
