import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from ..char import devices, elmore, spice
from ..char.run import revision                       # noqa: F401, the studies' import
from ..layout.lef import abstract
from ..layout.library import ROOT, cells
from . import mux_bench

BUILD = ROOT / "build" / "study"
EXTRACTED = ROOT / "build" / "extracted"
LECTURE = ROOT / "cells" / "mux2i"
OURS = ("mux2i_tg_2", "mux2i_ts_2")
CAPACITANCE_ONLY = BUILD / "capacitance"             # every cell extracted with capacitance only
KIT = ("sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__mux2i_2")
ELMORE_ARCS = {                                      # arc: (final input values, changed input)
    "a_fall": ({"A": 1, "B": 0, "S": 1}, "A"),
    "a_rise": ({"A": 0, "B": 0, "S": 1}, "A"),
    "b_rise": ({"A": 0, "B": 0, "S": 0}, "B"),
    "b_fall": ({"A": 0, "B": 1, "S": 0}, "B"),
}


def kit_lef():
    return Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A") / \
        "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"


def kit_area(cell, lef=None):
    lef = Path(lef or kit_lef())
    text = lef.read_text()
    macro = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}$", text, re.M | re.S)
    size = macro and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise RuntimeError(f"no SIZE for {cell} in {lef}")
    return float(size.group(1)) * float(size.group(2))


def our_area(cell):
    """The cell's area from its built GDS, read as the LEF writer and the characteriser read it."""
    width, height, *_ = abstract(ROOT / "build" / "gds" / f"{cell}.gds", cell, dict(cells()[cell].ports))
    return width * height


def devices_of(path):
    """The device models, widths and counts of a netlist, as 'pfet_01v8_hvt 1 (x5), ...'."""
    found = {}
    for match in re.finditer(r"sky130_fd_pr__(\w+)\s.*?\bw=([\d.]+)", Path(path).read_text()):
        key = (match.group(1), float(match.group(2)))
        found[key] = found.get(key, 0) + 1
    if not found:
        raise RuntimeError(f"no kit device in {path}")
    return ", ".join(f"{model} {width:g} (x{count})"
                     for (model, width), count in sorted(found.items(), reverse=True))


def check_parasitics(path, resistors):
    """The netlist holds resistors exactly when an RC extraction is expected."""
    found = bool(elmore.load_netlist(path).resistors)
    if found != resistors:
        kind = "an RC" if resistors else "a capacitance-only"
        raise RuntimeError(f"{path} is not {kind} extraction")
    return path


def with_load(text, load):
    """The netlist with a load capacitor from Y to VSS added to its subcircuit."""
    lines = text.splitlines()
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise elmore.NetlistError("expected one .ends")
    lines.insert(ends[0], f"Cstudy_load Y VSS {load:.6g}")
    return "\n".join(lines) + "\n"


def predictions(path, corner_params, load):
    text = with_load(Path(path).read_text(), load)
    netlist = elmore.read_netlist(text)
    found = {}
    for arc, (values, changed) in ELMORE_ARCS.items():
        edge, moment = elmore.extracted(netlist, "Y", elmore.Transition(values, changed), corner_params)
        if edge != arc.split("_")[1]:
            raise RuntimeError(f"{netlist.name} {arc}: the walk found Y going {edge}")
        found[arc] = math.log(2) * moment
    return found


def textbook():
    found = {}
    for form in ("tg", "ts"):
        netlist = elmore.read_netlist((LECTURE / f"lecture_{form}_unit.spice").read_text())
        for arc in ("a_fall", "a_rise"):
            values, changed = ELMORE_ARCS[arc]
            edge, units = elmore.textbook(netlist, "Y", elmore.Transition(values, changed))
            found[f"{form}_{arc}"] = units
    return found


def run(corner_names):
    all_corners = spice.corners()
    results = {"revision": revision(), "textbook": textbook(), "corners": {}}
    for name in corner_names:
        corner = all_corners[name]
        folder = BUILD / name
        params = devices.measure(corner, folder)
        entry = {"devices": {k: vars(v) for k, v in params.items()}, "cells": {},
                 "capacitance_only": {}, "elmore": {}}
        for cell in OURS + KIT:
            rc = check_parasitics(EXTRACTED / f"{cell}.spice", True)
            capacitance_only = check_parasitics(CAPACITANCE_ONLY / f"{cell}.spice", False)
            entry["cells"][cell] = mux_bench.measure(cell, rc, corner, folder)
            entry["capacitance_only"][cell] = mux_bench.measure(cell, capacitance_only, corner,
                                                                folder / "capacitance")
        for cell in OURS:
            entry["elmore"][cell] = {f"{load * 1e15:g}": predictions(EXTRACTED / f"{cell}.spice", params, load)
                                     for load in mux_bench.LOADS}
        results["corners"][name] = entry
        print(f"study {name}: {len(entry['cells'])} cells run")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    return results


# REPORT
def _ps(value):
    return f"{value * 1e12:.1f}"


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def wire_cost(rc, capacitance_only):
    """Mean delay added by wire resistance over the arcs, as a fraction of the C-only delay."""
    shares = [rc[arc]["delay"] / capacitance_only[arc]["delay"] - 1 for arc in rc]
    return sum(shares) / len(shares)


def report(results, command):
    corners = results["corners"]
    names = ", ".join(f"{n} ({spice.corners()[n].vdd:g} V, {spice.corners()[n].temp:g} C)"
                      for n in corners)
    lines = [
        f".. Generated by `{command}` (itsel/study/mux_study.py) from the runs under build/study; do not edit.",
        "",
        "Mux study",
        "=========",
        "",
        f"Every figure below comes from one run: commit {results['revision']}, command "
        f"`{command}`, corners {names}. Our cells and the kit's are simulated on the "
        "netlists that `signoff extract` writes with resistance and capacitance (the kit's "
        "through [[cell]] entries with parasitics = \"rc\" in signoff/study.toml). Every cell "
        "is run a second time from a capacitance-only extraction, and the Wire R column gives "
        "the mean delay that the wire resistance adds over the six arcs.",
        "",
        f"Each input is a straight ramp of {mux_bench.RAMP * 1e12:g} ps from 0 to 100 %, "
        "and delays are taken at 50 % of VDD. Energy is the mean over the six transitions of "
        "the charge drawn from VDD times VDD, less leakage and, where Y rises, less the "
        "load's C V^2. Leakage is the mean over the eight input states. The kit names A1 "
        "and A0 what we call A and B.",
        "",
        "Our cells use pfet_01v8, as the requirements set, where the kit's use "
        "pfet_01v8_hvt, which leaks far less and drives less per micron. The leakage column "
        "therefore shows the device choice as much as the topology, and the Devices column "
        "gives each cell's models and widths (um).",
        "",
    ]
    arcs = mux_bench.ARCS
    for name, entry in corners.items():
        lines += [f"Delay, energy and leakage at {name}", "-" * (31 + len(name)), ""]
        header = ["Cell", "Load (fF)"] + [f"{a.split('_')[0].upper()} to Y {a.split('_')[1]} (ps)"
                                         for a in arcs] + ["Wire R (%)", "Energy (fJ)", "Leakage (nW)",
                                                           "Area (um2)", "Devices"]
        rows = []
        for cell, result in entry["cells"].items():
            area = our_area(cell) if cell in OURS else kit_area(cell)
            devices = devices_of(EXTRACTED / f"{cell}.spice")
            leak = sum(result["leakage"].values()) / len(result["leakage"])
            for load, figures in result["loads"].items():
                energy = sum(f["energy"] for f in figures.values()) / len(figures)
                cost = wire_cost(figures, entry["capacitance_only"][cell]["loads"][load])
                rows.append([cell, load] + [_ps(figures[a]["delay"]) for a in arcs]
                            + [f"{cost * 100:+.1f}", f"{energy * 1e15:.2f}", f"{leak * 1e9:.3f}",
                               f"{area:.2f}", devices])
        lines += _table(header, rows)

    lines += ["Elmore predictions", "------------------", "",
              "The textbook mode walks the lecture's unit-sized netlists (widths 4, 4, 2, 2) and "
              "gives delays in RC, so it is compared by the ratio of the tristate form to the "
              "strapped form. The extracted mode walks the netlists above with the load added "
              "and the measured device parameters of the corner, and its first moment times "
              "ln 2 is compared with ngspice's 50 % delay.", ""]
    book = results["textbook"]
    for name, entry in corners.items():
        header = ["Arc", "Load (fF)", "ngspice TG (ps)", "ngspice TS (ps)", "ngspice TS/TG",
                  "textbook TS/TG", "extracted TG (ps)", "extracted TS (ps)"]
        rows = []
        for load in entry["elmore"]["mux2i_tg_2"]:
            for arc in ELMORE_ARCS:
                tg = entry["cells"]["mux2i_tg_2"]["loads"][load][arc]["delay"]
                ts = entry["cells"]["mux2i_ts_2"]["loads"][load][arc]["delay"]
                book_arc = "a_" + arc.split("_")[1]
                ratio = book[f"ts_{book_arc}"] / book[f"tg_{book_arc}"]
                rows.append([f"{arc.split('_')[0].upper()} to Y {arc.split('_')[1]}", load, _ps(tg),
                             _ps(ts), f"{ts / tg:.2f}", f"{ratio:.2f}",
                             _ps(entry["elmore"]["mux2i_tg_2"][load][arc]),
                             _ps(entry["elmore"]["mux2i_ts_2"][load][arc])])
        lines += [f"At {name}:", ""] + _table(header, rows)
    lines += ["Not run", "-------", "",
              "- The ff and temperature corners (`make pvt`).",
              "- Elmore predictions for the kit's cells, whose hvt pfets have no measured "
              "parameters here, and for S, whose transition passes through the select "
              "inverter first.",
              "- Our topologies with the kit's hvt pfets, which would part the device choice "
              "from the topology.",
              ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsel.study.mux_study")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--output", default=str(ROOT / "doc" / "mux_study.rst"))
    args = parser.parse_args(argv)
    results = run(args.corners.split(","))
    Path(args.output).write_text(report(results, "make study"))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
