"""Supply current and rail capacitance of a cell with no logic, every other port held low.

The capacitance is the charge that a 1 ns ramp of VDD draws, over the swing. A missing
or shorted rail shows in one figure or the other, where the current alone reads zero
for any cell without devices.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURES = ("supply_na", "rail_cap_ff")


def deck(header, netlist, cell, ports, vdd):
    nodes = " ".join(p.lower() for p in ports)
    sources = [f"Vsupply vdd 0 pwl(0 0 1n {vdd})"]
    sources += [f"V{p.lower()} {p.lower()} 0 0" for p in ports if p not in ("VDD",)]
    return "\n".join([
        f"* {cell} supply current",
        f".include {header}",
        f".include {netlist}",
        *sources,
        f"Xcell {nodes} {cell}",
        ".control",
        "tran 10p 3n",
        "let supply_na = abs(i(Vsupply)[length(i(Vsupply)) - 1]) * 1e9",
        "meas tran charge integ i(Vsupply) from=0 to=2n",
        f"let rail_cap_ff = -charge / {vdd} * 1e15",
        "echo \"supply_na = $&supply_na\"",
        "echo \"rail_cap_ff = $&rail_cap_ff\"",
        ".endc",
        ".end",
        "",
    ])


def parse(output):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"expected one {name} line from ngspice, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{name} is {found[0]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is {found[0]}")
        values[name] = value
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ports", required=True, help="port order of the subcircuit, VDD among them")
    args = parser.parse_args(argv)
    ports = args.ports.split()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, folder = os.environ["SIGNOFF_VDD"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"supply_current: {missing} is not set", file=sys.stderr)
        return 1
    path = folder / f"{args.cell}_supply.sp"
    path.write_text(deck(header, netlist, args.cell, ports, vdd))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=folder, timeout=600)
    try:
        if run.returncode:
            raise ValueError(f"ngspice exited with {run.returncode}: {run.stderr.strip()[-300:]}")
        values = parse(run.stdout)
    except ValueError as error:
        print(f"supply_current: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
