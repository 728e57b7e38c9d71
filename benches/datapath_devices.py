import argparse
import os
import sys

from itsel.char.elmore import NetlistError, load_netlist, net_of


def datapath_devices(netlist, select_net):
    """Devices with no source or drain on the select inverter's output."""
    if not netlist.devices:
        raise NetlistError("no MOSFET in the netlist")
    select = [d for d in netlist.devices if select_net.lower() in (net_of(d.drain), net_of(d.source))]
    if not select:
        raise NetlistError(f"no device drives {select_net}")
    return len(netlist.devices) - len(select)


def main(argv=None):
    parser = argparse.ArgumentParser(description="MOSFETs of an extracted cell outside its select inverter")
    parser.add_argument("--select", required=True, help="output net of the select inverter")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    if not args.netlist:
        parser.error("no netlist given and SIGNOFF_NETLIST is not set")
    try:
        count = datapath_devices(load_netlist(args.netlist), args.select)
    except NetlistError as error:
        print(f"datapath_devices: {error}", file=sys.stderr)
        return 1
    print(f"datapath_devices = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
