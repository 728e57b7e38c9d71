"""The adder study: the adder bench on our adders and the kit's, at every corner."""

import argparse
import json
import sys
from pathlib import Path

from benches import adder_bench
from . import elmore, spice, study
from .library import ROOT, cells

BUILD = ROOT / "build" / "study" / "adders"
REPORT = ROOT / "build" / "signoff" / "itsel" / "report.json"
OURS = ("ha_2", "fa_mirror_2")
KIT = ("sky130_fd_sc_hd__ha_1", "sky130_fd_sc_hd__ha_2", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__fa_2")
PENDING = ROOT / "signoff" / "pending"
PLANNED = ("fa_tg_2",)
KIND = {"ha_2": "ha_2", "fa_mirror_2": "fa_mirror_2", "sky130_fd_sc_hd__ha_1": "ha_2",
        "sky130_fd_sc_hd__ha_2": "ha_2", "sky130_fd_sc_hd__fa_1": "fa_mirror_2",
        "sky130_fd_sc_hd__fa_2": "fa_mirror_2"}


def adder(name):
    """The bench's view of a cell: the function of our cell of the same kind."""
    ours = cells()[KIND[name]]
    return adder_bench.Adder(name, tuple(ours.inputs), dict(ours.function))


def logic_items(report_path=REPORT):
    """signoff's logic items of our adders, as printed: {cell: ['tt/liberty/SUM: 30 steps agree', ...]}."""
    path = Path(report_path)
    if not path.is_file():
        raise RuntimeError(f"{path} is missing: run make (signoff run) before make study")
    checks = json.loads(path.read_text()).get("checks", {})
    if "logic" not in checks:
        raise RuntimeError(f"{path} has no logic check")
    found = {}
    for item in checks["logic"].get("items", []):
        cell, _, rest = item["name"].partition("/")
        if cell in OURS:
            if item.get("status") != "pass":
                raise RuntimeError(f"signoff's logic check failed {item['name']}: {item.get('text')}")
            found.setdefault(cell, []).append(f"{rest}: {item.get('text', '')}")
    for cell in OURS:
        if cell not in found:
            raise RuntimeError(f"{path} has no logic item of {cell}")
    return found


def not_built(path=PENDING):
    """The planned adders that signoff/pending still lists as unbuilt, with its reason."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.partition(" ")
        rows[key] = reason.strip()
    return {cell: rows[f"unbuilt:cell:{cell}"] for cell in PLANNED if f"unbuilt:cell:{cell}" in rows}


def run(corner_names):
    all_corners = spice.corners()
    results = {"revision": study.revision(), "logic": logic_items(), "corners": {}}
    for name in corner_names:
        corner = all_corners[name]
        folder = BUILD / name
        entry = {"cells": {}, "capacitance_only": {}}
        for cell in OURS + KIT:
            rc = study.check_parasitics(study.EXTRACTED / f"{cell}.spice", True)
            capacitance_only = study.check_parasitics(study.CAPACITANCE_ONLY / f"{cell}.spice", False)
            entry["cells"][cell] = adder_bench.measure(cell, rc, adder(cell), corner, folder)
            entry["capacitance_only"][cell] = adder_bench.measure(cell, capacitance_only, adder(cell), corner,
                                                                  folder / "capacitance")
        results["corners"][name] = entry
        print(f"adder study {name}: {len(entry['cells'])} cells run")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    return results


# REPORT
def unapplied(results):
    """Input vectors that a cell's walk left out, by cell and corner."""
    missing = {}
    for corner, entry in results["corners"].items():
        for cell, result in entry["cells"].items():
            width = len(adder(cell).inputs)
            every = {format(code, f"0{width}b") for code in range(2 ** width)}
            left = sorted(every - set(result["applied"]))
            if left:
                missing[(cell, corner)] = left
    return missing


def device_count(cell):
    return len(elmore.load_netlist(study.EXTRACTED / f"{cell}.spice").devices)


def area(cell):
    return study.our_area(cell) if cell in OURS else study.kit_area(cell)


def worst(result, outputs):
    """The largest delay from any input to one of the outputs, with its arc."""
    arcs = [(figure["delay"], arc, figure["edge"]) for arc, figure in result["delays"].items()
            if arc.split("-")[1] in outputs]
    return max(arcs)


def wire_cost(result, capacitance_only):
    shares = [result["delays"][arc]["delay"] / capacitance_only["delays"][arc]["delay"] - 1
              for arc in result["delays"]]
    return sum(shares) / len(shares)


def summary_rows(entry):
    rows = []
    for cell, result in entry["cells"].items():
        energies = [t["energy"] for t in result["transitions"]]
        leakage = sum(result["leakage"].values()) / len(result["leakage"])
        carry = result["delays"].get("CIN-COUT")
        sum_delay, sum_arc, sum_edge = worst(result, ("SUM",))
        cout_delay, cout_arc, cout_edge = worst(result, ("COUT",))
        rows.append([
            cell,
            f"{carry['delay'] * 1e12:.1f} ({carry['edge']})" if carry else "none",
            f"{result['delays']['A-SUM']['delay'] * 1e12:.1f} ({result['delays']['A-SUM']['edge']})",
            f"{sum_delay * 1e12:.1f} ({sum_arc}, {sum_edge})",
            f"{cout_delay * 1e12:.1f} ({cout_arc}, {cout_edge})",
            f"{wire_cost(result, entry['capacitance_only'][cell]) * 100:+.1f}",
            f"{sum(energies) / len(energies) * 1e15:.2f}",
            f"{max(energies) * 1e15:.2f}",
            f"{leakage * 1e9:.3f}",
            f"{area(cell):.2f}",
            str(device_count(cell)),
        ])
    return rows


def report(results, command):
    names = ", ".join(f"{n} ({spice.corners()[n].vdd:g} V, {spice.corners()[n].temp:g} C)"
                      for n in results["corners"])
    lines = [
        f".. Generated by `{command}` (itsel/adder_study.py) from the runs under build/study; do not edit.",
        "",
        "Adder study",
        "===========",
        "",
        f"Every figure below comes from one run: commit {results['revision']}, command `{command}`, "
        f"corners {names}. Every cell, ours and the kit's, is simulated on the netlist that "
        "`signoff extract` writes with resistance and capacitance, and again from a "
        "capacitance-only one for the Wire R column (the mean delay that wire resistance adds "
        "over the cell's arcs).",
        "",
        f"One transient walks every ordered pair of different input vectors once: "
        f"{2 ** 3 * (2 ** 3 - 1)} transitions for a full adder and {2 ** 2 * (2 ** 2 - 1)} for a half "
        f"adder. Inputs are straight ramps of {adder_bench.RAMP * 1e12:g} ps from 0 to 100 %, every "
        f"output carries {adder_bench.LOAD * 1e15:g} fF, and each vector holds for "
        f"{adder_bench.STEP * 1e9:g} ns. Delays are taken from 50 % to 50 % on transitions that "
        "change one input, and the worst over every side state and both edges is given with its "
        "output edge. Energy per vector is the supply energy of one transition, less the "
        "destination vector's leakage, loads included. Leakage is the mean over the input states.",
        "",
        "Our adders use pfet_01v8 where the kit's use pfet_01v8_hvt, so leakage shows the "
        "device choice as much as the topology.",
        "",
    ]
    for name, entry in results["corners"].items():
        title = f"Adders at {name}"
        lines += [title, "-" * len(title), ""]
        header = ["Cell", "CIN to COUT (ps)", "A to SUM (ps)", "Worst to SUM (ps)", "Worst to COUT (ps)",
                  "Wire R (%)", "Energy mean (fJ)", "Energy max (fJ)", "Leakage (nW)", "Area (um2)",
                  "Devices"]
        lines += study._table(header, summary_rows(entry))

    lines += ["Function", "--------", ""]
    missing = unapplied(results)
    if missing:
        lines += ["The walk did not apply every input vector: " + "; ".join(
            f"{cell} at {corner}: {', '.join(vectors)}" for (cell, corner), vectors in missing.items()) + ".", ""]
    else:
        lines += ["The bench compared every cell, ours and the kit's, with its function at the end of "
                  "every window, over every input vector, at every corner above: each output lay within "
                  f"{round(adder_bench.SETTLED * 100)} % of VDD of the rail that the function gives. signoff's "
                  "logic check judges our cells as well, and its report gives a count of steps for each "
                  "output, not the vectors that they were:", ""]
    for cell, items in results["logic"].items():
        lines.append(f"- {cell}: " + "; ".join(items))
    lines.append("")

    lines += ["Not run", "-------", ""]
    lines += [f"- {cell}: {reason} (signoff/pending)." for cell, reason in not_built().items()]
    lines += ["- The ff and temperature corners (`make pvt`).", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsel.adder_study")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--output", default=str(ROOT / "doc" / "adder_study.rst"))
    args = parser.parse_args(argv)
    results = run(args.corners.split(","))
    Path(args.output).write_text(report(results, "make study"))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
