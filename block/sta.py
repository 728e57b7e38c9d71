import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from itsel.char.netlist import NetlistError, read        # noqa: E402
from itsel.char.timing import (AGREE, TimingError, electrical, path_from_tables, read_liberty,  # noqa: E402
                          read_report, worst_slack)

FLOW = ROOT / "build" / "block"
CORNERS = {"tt": ROOT / "lib" / "itsel__tt_025C_1v80.lib", "ss": ROOT / "lib" / "itsel__ss_100C_1v60.lib"}
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nokit")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
KIT_CORNERS = {"tt": KIT_LIB / "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": KIT_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib"}
KIT_FLOW = ROOT / "build" / "block_kit"
SDC = ROOT / "block" / "adder4x8.sdc"
SCRIPT = ROOT / "block" / "sta.tcl"
WRITTEN = ROOT / "block" / "adder4x8.v"
TIMEOUT = 300                                        # s
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$", re.M)


def run_sta(liberty, netlist, spef, report, sta=None):
    """Runs block/sta.tcl and keeps OpenSTA's output in report."""
    sta = sta or shutil.which("sta")
    if sta is None:
        raise TimingError("sta (OpenSTA) is not on PATH, so the block cannot be timed")
    for path in (liberty, netlist, SDC) + ((spef,) if spef else ()):
        if not Path(path).is_file():
            raise TimingError(f"{path} does not exist")
    env = dict(os.environ, ITSEL_LIB=str(liberty), ITSEL_NETLIST=str(netlist), ITSEL_SDC=str(SDC),
               ITSEL_SPEF=str(spef or ""))
    try:
        run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=env,
                             capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TimingError(f"OpenSTA did not finish in {TIMEOUT} s") from None
    text = run.stdout + run.stderr
    Path(report).write_text(text)
    errors = [line for line in text.splitlines() if line.startswith(("Error", "[ERROR"))]
    if run.returncode != 0 or errors:
        raise TimingError(f"OpenSTA failed on {report}: " + (errors[0] if errors else f"exit {run.returncode}"))
    return text


def open_pins(netlist):
    return {f"{i.name}/{pin}" for i in netlist.instances for pin, net in i.pins.items() if net is None}


def unannotated(text, allowed, where):
    """Drivers that the SPEF left without parasitics; only pins on no net may be among them."""
    found = UNANNOTATED.findall(text)
    if len(found) != 1:
        raise TimingError(f"{where}: no report of unannotated drivers")
    count = int(found[0])
    lines = text[text.index("unannotated drivers."):].splitlines()[1:1 + count]
    names = {line.strip() for line in lines}
    if len(names) != count or not names <= allowed:
        raise TimingError(f"{where}: drivers with no parasitics: {', '.join(sorted(names - allowed)) or lines}")
    return sorted(names)


def judge(text, cells, where, allowed=None):
    """Path, slack, electrical checks and, where cells holds tables, the second calculation."""
    path = read_report(text, where)
    slack = worst_slack(text, where)
    if abs(slack - path.slack) > 1e-4:
        raise TimingError(f"{where}: worst slack {slack} differs from the path's {path.slack}")
    figures = {"slack": slack, "arrival": path.arrival, "required": path.required,
               "startpoint": path.startpoint, "endpoint": path.endpoint,
               "wires": sum(stage.wire for stage in path.stages) + path.output_wire,
               "electrical": {check: dict(zip(("pin", "limit", "value", "slack"), row))
                              for check, row in electrical(text, where).items()},
               "unannotated": None if allowed is None else unannotated(text, allowed, where)}
    if cells is None:
        figures["stages"] = [stage_row(stage, None) for stage in path.stages]
        return figures
    arrival, rows, outside, apart = path_from_tables(path, cells)
    wires = figures["wires"]
    reported = path.arrival - path.input_delay - wires
    tables = arrival - path.input_delay - wires
    if reported <= 0 or abs(tables - reported) > AGREE * reported:
        raise TimingError(f"{where}: the path's cells take {reported:.4f} ns in the report and "
                          f"{tables:.4f} ns from the Liberty tables, more than {AGREE:.0%} apart")
    if apart:
        raise TimingError(f"{where}: the Liberty tables and the report differ by more than {AGREE:.0%} "
                          f"at {', '.join(apart)}")
    if outside:
        raise TimingError(f"{where}: slews or loads outside the Liberty tables at {', '.join(outside)}")
    figures.update({"cells_reported": reported, "cells_tables": tables,
                    "stages": [stage_row(stage, delay) for stage, delay in rows]})
    return figures


def stage_row(stage, tables):
    return {"instance": stage.instance, "cell": stage.cell, "from": stage.input_pin + stage.input_edge,
            "to": stage.output_pin + stage.output_edge, "delay": stage.delay, "tables": tables,
            "slew": stage.input_slew, "load": stage.load, "wire": stage.wire}


def lines_of(corner, label, figures):
    lines = [f"{corner} {label}: worst setup slack {figures['slack']:.4f} ns, data arrival "
             f"{figures['arrival']:.4f} ns, from {figures['startpoint']} to {figures['endpoint']}"]
    if "cells_tables" in figures:
        lines.append(f"  cells {figures['cells_reported']:.4f} ns in the report, {figures['cells_tables']:.4f} ns "
                     f"from the Liberty tables ({figures['cells_tables'] / figures['cells_reported'] - 1:+.2%}); "
                     f"wires {figures['wires'] * 1000:.1f} ps")
    for stage in figures["stages"]:
        tables = "" if stage["tables"] is None else f", tables {stage['tables']:.4f} ns"
        lines.append(f"  {stage['instance']} ({stage['cell']}) {stage['from']} to {stage['to']}: "
                     f"{stage['delay']:.4f} ns{tables}, at {stage['slew'] * 1000:.1f} ps and "
                     f"{stage['load'] * 1000:.2f} fF")
    for check, row in figures["electrical"].items():
        lines.append(f"  {check}: worst {row['pin']} {row['value']:.4f} of {row['limit']:.4f}, "
                     f"slack {row['slack']:.4f}")
    return lines


def time_block(flow, corners, written, tables=True):
    """Reports of every corner with and without SPEF, and their figures by 'corner/spef|ideal'."""
    netlist, spef = flow / "6_final.v", flow / "6_final.spef"      # block/flow.sh copies both
    summary = [f"# Generated by block/sta.py from OpenSTA runs on {flow.name}. Do not edit.",
               f"# SDC {SDC.relative_to(ROOT)}; SPEF from the flow's last step; ideal wires: no SPEF"]
    results = {}
    allowed = open_pins(read(written))
    for corner, liberty in corners.items():
        cells = read_liberty(liberty) if tables else None
        for label, parasitics, name in (("spef", spef, f"sta.{corner}.rpt"),
                                        ("ideal", None, f"sta.{corner}.ideal.rpt")):
            text = run_sta(liberty, netlist, parasitics, flow / name)
            figures = judge(text, cells, str(flow / name), allowed if parasitics else None)
            results[f"{corner}/{label}"] = figures
            summary += lines_of(corner, "with SPEF" if parasitics else "ideal wires", figures)
    return results, summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/sta.py")
    parser.add_argument("--kit", action="store_true",
                        help="the block in the kit's cells (build/block_kit) with the kit's Liberty")
    parser.add_argument("--flow")
    args = parser.parse_args(argv)
    flow = Path(args.flow or (KIT_FLOW if args.kit else FLOW))
    try:
        # The kit's Liberty holds arcs that our reader was not written for, so the kit's
        # block gets OpenSTA's figures without the second calculation.
        results, summary = time_block(flow, KIT_CORNERS if args.kit else CORNERS,
                                      flow / "adder4x8.v" if args.kit else WRITTEN, tables=not args.kit)
    except (TimingError, NetlistError) as error:
        print(f"block timing FAILED: {error}", file=sys.stderr)
        return 1
    (flow / "sta.json").write_text(json.dumps(results, indent=1) + "\n")
    (flow / "sta.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
