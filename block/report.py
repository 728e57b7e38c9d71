import argparse
import functools
import json
import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from itsel.char.netlist import NetlistError, read          # noqa: E402
from itsel.char.run import revision                       # noqa: E402
from itsel.layout.library import cells                     # noqa: E402

FLOW = ROOT / "build" / "block"
WRITTEN = ROOT / "block" / "adder4x8.v"
TAP = "tap"
KIT_FLOW = ROOT / "build" / "block_kit"
KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_ASIDE = (KIT_TAP, *(f"sky130_fd_sc_hd__fill_{width}" for width in (1, 2, 4, 8)))
STAGES = "sky130hd/adder4x8/base"
AREA_TOLERANCE = 0.01                                # um2, between our sum and the flow's
REMOVED = re.compile(r"^Removed (\d+) unused instances and (\d+) unused nets\.$", re.M)
NO_SETUP_REPAIR = "[INFO RSZ-0098] No setup violations found"
REPAIR_HEADER = re.compile(r"^Iteration \| +Area +\| +Resized \| +Buffers \| +Nets repaired \| +Remaining$", re.M)
REPAIR_FINAL = re.compile(r"^ +final \| +([+-]?\d+\.\d)% \| +(\d+) \| +(\d+) \| +(\d+) \| +(\d+)$", re.M)
ANTENNA = re.compile(r"^\[INFO ANT-000([12])\] Found (\d+) (pin|net) violations\.$", re.M)
DIEAREA = re.compile(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;$", re.M)
UNITS = re.compile(r"^UNITS DISTANCE MICRONS (\d+) ;$", re.M)
ROW = re.compile(r"^ROW \S+ (\S+) (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;$", re.M)
SITE = re.compile(r"^SITE (\S+)$(.*?)^END \1$", re.M | re.S)
CORE_SITE = re.compile(r"^ +CLASS CORE ;$", re.M)
SITE_SIZE = re.compile(r"^ +SIZE ([\d.]+) BY ([\d.]+) ;$", re.M)
MACRO = re.compile(r"^MACRO (\S+)$.*?^  SIZE +([\d.]+) BY +([\d.]+) ;$", re.M | re.S)


# The cells that the flow adds: our taps and fillers, and the kit's.
@functools.cache
def aside():
    return (*(name for name, cell in cells().items() if cell.kind in ("tap", "fill")), *KIT_ASIDE)


class ReportError(RuntimeError):
    pass


def text_of(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def metric(path, key):
    try:
        figures = json.loads(text_of(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if key not in figures or not isinstance(figures[key], (int, float)):
        raise ReportError(f"{path} has no figure {key}")
    return figures[key]


def floorplan_kept(text):
    """The floorplan step removed no instance or net and found no timing to repair."""
    removed = REMOVED.findall(text)
    if len(removed) != 1:
        raise ReportError(f"floorplan log: expected one 'Removed ... unused instances' line, found {len(removed)}")
    instances, nets = map(int, removed[0])
    if instances or nets:
        raise ReportError(f"floorplan removed {instances} instances and {nets} nets")
    if NO_SETUP_REPAIR not in text:
        raise ReportError("floorplan log: the timing repair did not say 'No setup violations found', "
                          "so it may have changed the netlist")
    return "floorplan removed 0 instances and 0 nets and found no setup violation to repair"


def resize_kept(text):
    """repair_design after placement resized no cell and inserted no buffer."""
    if not REPAIR_HEADER.search(text):
        raise ReportError("resize log: no repair_design table")
    final = REPAIR_FINAL.findall(text)
    if len(final) != 1:
        raise ReportError(f"resize log: expected one 'final' row of repair_design, found {len(final)}")
    area, resized, buffers, repaired, _ = final[0]
    if float(area) != 0 or int(resized) or int(buffers) or int(repaired):
        raise ReportError(f"repair_design changed the netlist: area {area}%, {resized} resized, "
                          f"{buffers} buffers, {repaired} nets repaired")
    return "repair_design resized 0 cells and inserted 0 buffers"


def antenna(text):
    """Pin and net violation counts of the last check_antennas in the detailed route log."""
    found = ANTENNA.findall(text)
    if not found:
        raise ReportError("route log: no antenna check result (ANT-0001, ANT-0002)")
    counts = {}
    for code, count, kind in found:
        if (code == "1") != (kind == "pin"):
            raise ReportError(f"route log: unexpected antenna line for {kind} violations")
        counts[kind] = int(count)                     # the last line of each kind stands
    if set(counts) != {"pin", "net"}:
        raise ReportError(f"route log: the antenna check gave only {sorted(counts)} counts")
    return counts


def connections(netlist):
    """Instance name -> (cell, {pin: net}) with open pins left out and taps and fillers aside.

    The ties are compared as well: the flow's tie repair is off, so they stay as written.
    """
    return {instance.name: (instance.cell, {pin: net for pin, net in instance.pins.items() if net is not None})
            for instance in netlist.instances if instance.cell not in aside()}


def netlist_differences(written, final):
    """Each instance or connection in which the final netlist differs from the written one."""
    before, after = connections(written), connections(final)
    found = [f"{name} ({before[name][0]}) is missing" for name in sorted(set(before) - set(after))]
    found += [f"{name} ({after[name][0]}) was added" for name in sorted(set(after) - set(before))]
    for name in sorted(set(before) & set(after)):
        (cell, pins), (new_cell, new_pins) = before[name], after[name]
        if cell != new_cell:
            found.append(f"{name} is {new_cell}, written as {cell}")
        for pin in sorted(set(pins) | set(new_pins)):
            if pins.get(pin) != new_pins.get(pin):
                found.append(f"{name}/{pin} is on {label(new_pins.get(pin))}, written on {label(pins.get(pin))}")
    return found


def label(net):
    if net is None:
        return "no net"
    name, bit = net
    return name if bit is None else f"{name}[{bit}]"


def electrical(path):
    """Max capacitance and max slew violations that the flow's final report counts, which must be none.

    Every net is dont_touch, so repair_design leaves an overloaded net as it is and only
    this count shows it.
    """
    counts = {key: metric(path, f"finish__timing__drv__{key}") for key in ("max_cap", "max_slew")}
    if any(counts.values()):
        raise ReportError(f"the routed block has {counts['max_cap']:g} max capacitance and "
                          f"{counts['max_slew']:g} max slew violations at the flow's corner")
    return counts


def floorplan_sizes(def_text):
    """Die and core rectangles in um, from DIEAREA and the rows of the final DEF."""
    units = UNITS.findall(def_text)
    die = DIEAREA.findall(def_text)
    rows = ROW.findall(def_text)
    if len(units) != 1 or len(die) != 1 or not rows:
        raise ReportError("final DEF: expected UNITS, one DIEAREA and rows")
    scale = int(units[0])
    die = tuple(int(value) / scale for value in die[0])
    left = min(int(x) for _, x, _, _, _ in rows)
    right = max(int(x) + int(count) * int(step) for _, x, _, count, step in rows)
    bottom = min(int(y) for _, _, y, _, _ in rows)
    tops = [int(y) for _, _, y, _, _ in rows]
    return die, (left / scale, bottom / scale, right / scale, max(tops) / scale), {site for site, *_ in rows}


def cell_sizes(lef_text):
    sizes = {name: float(width) * float(height) for name, width, height in MACRO.findall(lef_text)}
    sites = {}
    for name, body in SITE.findall(lef_text):
        size = SITE_SIZE.search(body)
        if size and CORE_SITE.search(body):
            sites[name] = (float(size[1]), float(size[2]))
    if not sizes or not sites:
        raise ReportError("cell LEF: no MACRO or SITE with a SIZE")
    return sizes, sites


def kit_lefs():
    """The kit platform's technology LEF, which holds the unithd site, and its cells' LEF."""
    if not os.environ.get("FLOW_HOME"):
        raise ReportError("FLOW_HOME must name the flow folder of the OpenROAD flow scripts")
    folder = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "lef"
    return [folder / "sky130_fd_sc_hd.tlef", folder / "sky130_fd_sc_hd_merged.lef"]


def kit_summary(flow=KIT_FLOW, seconds=None, threads=None):
    """summary() of the block of the kit's cells. block/flow.sh --kit keeps its netlist in the flow folder."""
    return summary(flow, seconds, threads, Path(flow) / "adder4x8.v", kit_lefs(), KIT_TAP)


def summary(flow=FLOW, seconds=None, threads=None, written=WRITTEN, lefs=None, tap=TAP):
    results = Path(flow) / "results" / STAGES
    logs = Path(flow) / "logs" / STAGES
    reports = Path(flow) / "reports" / STAGES
    kept = [floorplan_kept(text_of(logs / "2_1_floorplan.log")),
            resize_kept(text_of(logs / "3_4_place_resized.log"))]

    try:
        netlist = read(results / "6_final.v")
        differences = netlist_differences(read(written), netlist)
    except NetlistError as error:
        raise ReportError(str(error)) from None
    if differences:
        raise ReportError("the final netlist differs from the written one: " + "; ".join(differences[:10]))
    kept.append(f"the final netlist has the written instances and connections ({len(connections(netlist))} "
                "instances compared, taps and fillers aside)")
    lefs = lefs or [Path(flow) / "platform" / "itsel.lef"]
    sizes, sites = cell_sizes("\n".join(text_of(lef) for lef in lefs))
    counts = Counter(instance.cell for instance in netlist.instances)
    unknown = sorted(set(counts) - set(sizes))
    if unknown:
        raise ReportError(f"final netlist uses cells with no LEF size: {', '.join(unknown)}")
    area = sum(sizes[cell] * count for cell, count in counts.items())
    flow_area = metric(logs / "2_1_floorplan.json", "floorplan__design__instance__area__stdcell")
    if abs(area - flow_area) > AREA_TOLERANCE:
        raise ReportError(f"cell area {area:.2f} um2 from the netlist and LEF differs from the "
                          f"flow's {flow_area:.2f} um2")

    die, core, row_sites = floorplan_sizes(text_of(results / "6_final.def"))
    if len(row_sites) != 1 or next(iter(row_sites)) not in sites:
        raise ReportError(f"final DEF: rows of sites {sorted(row_sites)}, not one of the library's")
    core = core[:3] + (core[3] + sites[next(iter(row_sites))][1],)
    core_area = (core[2] - core[0]) * (core[3] - core[1])
    flow_core = metric(logs / "2_1_floorplan.json", "floorplan__design__core__area")
    if abs(core_area - flow_core) > AREA_TOLERANCE:
        raise ReportError(f"core area {core_area:.2f} um2 from the DEF rows differs from the "
                          f"flow's {flow_core:.2f} um2")
    placed = placed_cells(text_of(results / "6_final.def"))
    taps = placed.get(tap, 0)
    fillers = sum(count for cell, count in placed.items() if cell in aside() and cell != tap)
    drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    loads = electrical(logs / "6_report.json")
    violations = antenna(text_of(logs / "5_2_route.log"))

    lines = [f"# Generated by block/report.py from the flow run in {shown(flow)}. Do not edit.",
             f"instances: {sum(counts.values())} in the netlist, "
             + ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items())),
             f"placed by the flow: {taps} tap, {fillers} fillers",
             f"cell area: {area:.2f} um2 (netlist and LEF; the flow's floorplan figure {flow_area:.2f})",
             f"die: {die[2] - die[0]:.2f} x {die[3] - die[1]:.2f} um = "
             f"{(die[2] - die[0]) * (die[3] - die[1]):.2f} um2",
             f"core: ({core[0]:.2f}, {core[1]:.2f}) to ({core[2]:.2f}, {core[3]:.2f}), "
             f"{core[2] - core[0]:.2f} x {core[3] - core[1]:.2f} um = {core_area:.2f} um2",
             f"utilisation: {area / core_area:.1%} of the core by the netlist's cells, "
             f"{(area + taps * sizes[tap]) / core_area:.1%} with the taps",
             f"detailed route DRC: {drc:g} violations",
             f"max capacitance and max slew at the flow's last step (tt, its parasitics): "
             f"{loads['max_cap']:g} and {loads['max_slew']:g} violations",
             f"antenna check after detailed route: {violations['net']} nets, {violations['pin']} pins"
             + (f" (named in {reports / 'drt_antennas.log'})" if violations["net"] else "")]
    lines += [f"kept: {line}" for line in kept]
    if seconds is not None:
        lines.append(f"flow time: {seconds} s on {threads} threads")
    figures = {"instances": sum(counts.values()), "taps": taps, "fillers": fillers, "area": area,
               "die": [die[2] - die[0], die[3] - die[1]], "core": [core[2] - core[0], core[3] - core[1]],
               "core_area": core_area, "utilisation": area / core_area, "drc": drc, **violations,
               "seconds": seconds, "threads": threads, "revision": revision()}
    return "\n".join(lines) + "\n", figures


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


COMPONENT = re.compile(r"^ *- \S+ (\S+) \+ SOURCE \S+ \+ (?:PLACED|FIXED) ", re.M)


def placed_cells(def_text):
    """Cells that the flow placed (taps and fillers), from the final DEF's components."""
    cells = Counter(COMPONENT.findall(def_text))
    if not cells:
        raise ReportError("final DEF: no placed components")
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/report.py")
    parser.add_argument("--kit", action="store_true", help="read the run of the kit's cells (block/flow.sh --kit)")
    parser.add_argument("--flow", help=f"flow folder (default {shown(FLOW)}, or {shown(KIT_FLOW)} with --kit)")
    parser.add_argument("--seconds", type=int)
    parser.add_argument("--threads", type=int)
    args = parser.parse_args(argv)
    flow = Path(args.flow or (KIT_FLOW if args.kit else FLOW))
    try:
        if args.kit:
            text, figures = kit_summary(flow, args.seconds, args.threads)
        else:
            text, figures = summary(flow, args.seconds, args.threads)
    except ReportError as error:
        print(f"block report FAILED: {error}", file=sys.stderr)
        return 1
    (flow / "report.txt").write_text(text)
    (flow / "report.json").write_text(json.dumps(figures, indent=1) + "\n")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
