"""Counts the MOSFETs of an extracted cell that are not part of its select inverter."""

import argparse
import os
import sys

MOS_MODELS = ("nfet_01v8", "pfet_01v8")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def devices(text):
    """(name, model, drain, gate, source) of each MOSFET; any line not understood is an error."""
    found, subcircuits = [], 0
    for number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            subcircuits += 1
        elif head in (".ends", ".end"):
            continue
        elif head[0] in "rc" and len(words) >= 4:
            continue
        elif head[0] in "xm" and len(words) >= 6:
            model = words[5].lower()
            if not model.endswith(MOS_MODELS):
                raise NetlistError(f"line {number}: {words[5]} is no MOSFET of the kit")
            found.append((words[0], model, words[1], words[2], words[3]))
        else:
            raise NetlistError(f"line {number}: cannot read {line!r}")
    if subcircuits != 1:
        raise NetlistError(f"expected one .subckt, found {subcircuits}")
    if not found:
        raise NetlistError("no MOSFET in the netlist")
    return found


def on_net(node, net):
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def datapath_devices(text, select_net):
    """Devices with no source or drain on the select inverter's output."""
    mosfets = devices(text)
    select = [d for d in mosfets if on_net(d[2], select_net) or on_net(d[4], select_net)]
    if not select:
        raise NetlistError(f"no device drives {select_net}")
    return len(mosfets) - len(select)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--select", required=True, help="output net of the select inverter")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    if not args.netlist:
        parser.error("no netlist given and SIGNOFF_NETLIST is not set")
    try:
        with open(args.netlist) as handle:
            count = datapath_devices(handle.read(), args.select)
    except (OSError, NetlistError) as error:
        print(f"datapath_devices: {error}", file=sys.stderr)
        return 1
    print(f"datapath_devices = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
