import argparse
import json
import math
import re
import sys
from pathlib import Path

from ..char import characteriser, devices, elmore, spice
from ..layout.library import ROOT, cells
from . import adder_bench, mux_study

BUILD = ROOT / "build" / "study" / "adders"
REPORT = ROOT / "build" / "signoff" / "itsel" / "report.json"
OURS = ("ha_2", "fa_mirror_2", "fa_tg_2")
RIVALS = ("fa_mirror_2", "fa_tg_2")                  # the full adders that the verdict chooses from
TIE = 0.02                                           # carry delays closer than this go to energy
KIT = ("sky130_fd_sc_hd__ha_1", "sky130_fd_sc_hd__ha_2", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__fa_2")
PENDING = ROOT / "signoff" / "pending"
PLANNED = ()
COMPRESSOR = "cmp42_2"
KIT_COMPRESSOR = "kit_cmp42"                         # two of the kit's fa_2, wired below
KIT_FULL_ADDER = "sky130_fd_sc_hd__fa_2"
CHAR = ROOT / "build" / "char"
KIND = {"ha_2": "ha_2", "fa_mirror_2": "fa_mirror_2", "fa_tg_2": "fa_tg_2", "sky130_fd_sc_hd__ha_1": "ha_2",
        "sky130_fd_sc_hd__ha_2": "ha_2", "sky130_fd_sc_hd__fa_1": "fa_mirror_2",
        "sky130_fd_sc_hd__fa_2": "fa_mirror_2", COMPRESSOR: COMPRESSOR, KIT_COMPRESSOR: COMPRESSOR}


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
        if cell in OURS + (COMPRESSOR,):
            if item.get("status") != "pass":
                raise RuntimeError(f"signoff's logic check failed {item['name']}: {item.get('text')}")
            found.setdefault(cell, []).append(f"{rest}: {item.get('text', '')}")
    for cell in OURS + (COMPRESSOR,):
        if cell not in found:
            raise RuntimeError(f"{path} has no logic item of {cell}")
    return found


def sampling_notes(report_path=REPORT):
    """signoff's logic notes that speak of sampling, which would mean that some vectors were left out."""
    checks = json.loads(Path(report_path).read_text()).get("checks", {})
    if "logic" not in checks:
        raise RuntimeError(f"{report_path} has no logic check")
    return [note for note in checks["logic"].get("notes", []) if "sampl" in note.lower()]


# KIT COMPRESSOR
# The first fa_2 takes X2, X3 and X4 and gives COUT and a partial sum, and the second
# takes X1, that sum and CIN and gives SUM and CARRY, which is cmp42_2's function.
KIT_WIRING = ({"A": "X2", "B": "X3", "CIN": "X4", "SUM": "partial", "COUT": "COUT"},
              {"A": "X1", "B": "partial", "CIN": "CIN", "SUM": "SUM", "COUT": "CARRY"})
KIT_RAILS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def kit_compressor(netlist, path):
    """A netlist of two extracted fa_2 wired as a 4:2 compressor, written to path."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{KIT_FULL_ADDER}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise RuntimeError(f"no .subckt {KIT_FULL_ADDER} in {netlist}")
    ports = match.group(1).split()
    instances = []
    for number, wiring in enumerate(KIT_WIRING, 1):
        nodes = []
        for port in ports:
            node = wiring.get(port) or KIT_RAILS.get(port.upper())
            if node is None:
                raise RuntimeError(f"{netlist}: port {port} of {KIT_FULL_ADDER} is not wired")
            nodes.append(node)
        if set(wiring) - set(ports):
            raise RuntimeError(f"{netlist}: {KIT_FULL_ADDER} has no port {', '.join(sorted(set(wiring) - set(ports)))}")
        instances.append(f"Xfa{number} {' '.join(nodes)} {KIT_FULL_ADDER}")
    pins = [name for name, _ in cells()[COMPRESSOR].ports]
    lines = [f"* two {KIT_FULL_ADDER} wired as a 4:2 compressor, written by itsel/study/adder_study.py",
             f".include {Path(netlist).resolve()}", f".subckt {KIT_COMPRESSOR} {' '.join(pins)} VDD VSS",
             *instances, ".ends", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return Path(path)


def char_counts(corner, folder=CHAR):
    """Transients that the characteriser ran for the compressor at one corner."""
    path = Path(folder) / f"{corner}.json"
    if not path.is_file():
        raise RuntimeError(f"{path} is missing: run make liberty before make study")
    counts = json.loads(path.read_text()).get("transients", {})
    if COMPRESSOR not in counts:
        raise RuntimeError(f"{path} gives no transient count of {COMPRESSOR}")
    return counts[COMPRESSOR]


def not_built(path=PENDING, planned=PLANNED):
    """The planned adders that signoff/pending still lists as unbuilt, with its reason."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.partition(" ")
        rows[key] = reason.strip()
    return {cell: rows[f"unbuilt:cell:{cell}"] for cell in planned if f"unbuilt:cell:{cell}" in rows}


# CARRY STAGE OF FA_TG_2
# With A high and B low, P is high and COUT follows CIN through CINN's inverter, the
# COUT mux's pass gate and the output inverter.
CARRY_STATE = {"A": 1, "B": 0}
STAGE_RAMP = 5e-12                                   # 0 to 100 %, near a step for the walk
INVERTER_INPUTS = ("ys", "yc")


def carry_stage(path, params, leave_out=None):
    """ln 2 times the first moment at YC for each edge of CIN, the output inverters cut off.

    The walk covers one stage, so the output inverters are taken out and their gates put
    back on YS and YC as capacitors of the corner's measured gate capacitance. leave_out
    ("nfet" or "pfet") also takes out the COUT mux's device of that kind from CINN to YC.
    """
    netlist = elmore.load_netlist(path)
    kept, gates = [], {}
    for device in netlist.devices:
        net = elmore.net_of(device.gate)
        ends = {elmore.net_of(device.drain), elmore.net_of(device.source)}
        if net in INVERTER_INPUTS:
            gates[device.gate] = gates.get(device.gate, 0.0) + params[device.kind].cg * device.w * 0.15
        elif device.kind == leave_out and ends == {"cinn", "yc"}:
            continue
        else:
            kept.append(device)
    if set(elmore.net_of(node) for node in gates) != set(INVERTER_INPUTS):
        raise RuntimeError(f"{path}: no output inverter on {' and '.join(INVERTER_INPUTS)}")
    netlist.devices = kept
    netlist.capacitors += [elmore.Element(f"Cgate_{node}", node, "vss", value) for node, value in gates.items()]
    netlist.ports.append("yc")
    found = {}
    for value, edge in ((1, "fall"), (0, "rise")):
        direction, moment = elmore.extracted(netlist, "YC", elmore.Transition({**CARRY_STATE, "CIN": value}, "CIN"),
                                             params)
        if direction != edge:
            raise RuntimeError(f"{path}: YC goes {direction} where CIN {'rises' if value else 'falls'}")
        found[edge] = math.log(2) * moment
    return found


def carry_delays(path, corner, folder):
    """ngspice's CIN to YC and CIN to COUT delays for each edge of YC, from a near step."""
    vdd, half = corner.vdd, corner.vdd / 2
    start, stop = 1e-9, 4e-9
    lines = [f"* fa_tg_2 carry stage at {corner.name}", spice.header(corner), f".include {Path(path).resolve()}",
             f"Vdd vdd 0 {vdd}", f"Va a 0 {CARRY_STATE['A'] * vdd}", f"Vb b 0 {CARRY_STATE['B'] * vdd}",
             f"Vcin cin 0 pwl(0 0 {start:g} 0 {start + STAGE_RAMP:g} {vdd} {stop:g} {vdd} "
             f"{stop + STAGE_RAMP:g} 0)",
             "Xdut a b cin sum cout vdd 0 fa_tg_2",
             f"Csum sum 0 {adder_bench.LOAD:g}", f"Ccout cout 0 {adder_bench.LOAD:g}",
             ".control", "set num_threads=1", "tran 0.5p 7n"]
    names = []
    for edge, into, at in (("fall", "rise", start), ("rise", "fall", stop)):
        out_edge = "rise" if edge == "fall" else "fall"
        lines += [f"meas tran yc_{edge} trig v(cin) val={half:g} {into}=1 td={at - 1e-12:g} "
                  f"targ v(xdut.yc) val={half:g} {edge}=1 td={at - 1e-12:g}",
                  f"meas tran cout_{out_edge} trig v(cin) val={half:g} {into}=1 td={at - 1e-12:g} "
                  f"targ v(cout) val={half:g} {out_edge}=1 td={at - 1e-12:g}"]
        names += [f"yc_{edge}", f"cout_{out_edge}"]
    lines += [spice.echo(n) for n in names] + [".endc", ".end", ""]
    return spice.figures(spice.run("\n".join(lines), folder, "carry_stage"), names)


def run(corner_names):
    all_corners = spice.corners()
    results = {"revision": mux_study.revision(), "logic": logic_items(), "sampling": sampling_notes(), "corners": {}}
    for name in corner_names:
        corner = all_corners[name]
        folder = BUILD / name
        entry = {"cells": {}, "capacitance_only": {}}
        for cell in OURS + KIT:
            rc = mux_study.check_parasitics(mux_study.EXTRACTED / f"{cell}.spice", True)
            capacitance_only = mux_study.check_parasitics(mux_study.CAPACITANCE_ONLY / f"{cell}.spice", False)
            entry["cells"][cell] = adder_bench.measure(cell, rc, adder(cell), corner, folder)
            entry["capacitance_only"][cell] = adder_bench.measure(cell, capacitance_only, adder(cell), corner,
                                                                  folder / "capacitance")
        params = devices.measure(corner, folder / "devices")
        path = mux_study.EXTRACTED / "fa_tg_2.spice"
        entry["carry_stage"] = {"elmore": carry_stage(path, params),
                                "weak_left_out": {"rise": carry_stage(path, params, "nfet")["rise"],
                                                  "fall": carry_stage(path, params, "pfet")["fall"]},
                                "ngspice": carry_delays(path, corner, folder)}
        kit = kit_compressor(mux_study.EXTRACTED / f"{KIT_FULL_ADDER}.spice", BUILD / f"{KIT_COMPRESSOR}.spice")
        ours = mux_study.check_parasitics(mux_study.EXTRACTED / f"{COMPRESSOR}.spice", True)
        entry["compressors"] = {COMPRESSOR: adder_bench.measure(COMPRESSOR, ours, adder(COMPRESSOR), corner, folder),
                                KIT_COMPRESSOR: adder_bench.measure(KIT_COMPRESSOR, kit, adder(KIT_COMPRESSOR),
                                                                    corner, folder)}
        entry["char_transients"] = char_counts(name)
        results["corners"][name] = entry
        print(f"adder study {name}: {len(entry['cells']) + 2} cells run")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    return results


# REPORT
def unapplied(results):
    """Input vectors that a cell's walk left out, by cell and corner."""
    missing = {}
    for corner, entry in results["corners"].items():
        for cell, result in {**entry["cells"], **entry.get("compressors", {})}.items():
            width = len(adder(cell).inputs)
            every = {format(code, f"0{width}b") for code in range(2 ** width)}
            left = sorted(every - set(result["applied"]))
            if left:
                missing[(cell, corner)] = left
    return missing


def device_count(cell):
    if cell == KIT_COMPRESSOR:
        return 2 * device_count(KIT_FULL_ADDER)
    return len(elmore.load_netlist(mux_study.EXTRACTED / f"{cell}.spice").devices)


def area(cell):
    if cell == KIT_COMPRESSOR:
        return 2 * mux_study.kit_area(KIT_FULL_ADDER)
    return mux_study.our_area(cell) if cell in OURS + (COMPRESSOR,) else mux_study.kit_area(cell)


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
        mean, largest = energies(result)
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
            f"{mean * 1e15:.2f}",
            f"{largest * 1e15:.2f}",
            f"{leakage * 1e9:.3f}",
            f"{area(cell):.2f}",
            str(device_count(cell)),
        ])
    return rows


def verdict(name, entry):
    """The full adder to tape out at one corner, and why, from the figures of the two rivals."""
    figures = {}
    for cell in RIVALS:
        result = entry["cells"][cell]
        figures[cell] = {"carry": result["delays"]["CIN-COUT"]["delay"],
                         "sum": worst(result, ("SUM",))[0],
                         "energy": energies(result)[0], "area": area(cell)}
    mirror, gates = (figures[cell] for cell in RIVALS)
    if abs(gates["carry"] - mirror["carry"]) <= TIE * min(gates["carry"], mirror["carry"]):
        winner = min(RIVALS, key=lambda cell: figures[cell]["energy"])
        reason = "their carry delays lie within 2 %, so the lower mean energy decides"
    else:
        winner = min(RIVALS, key=lambda cell: figures[cell]["carry"])
        reason = "a carry chain lives on CIN to COUT"

    def change(key):
        return f"{gates[key] / mirror[key] - 1:+.0%}"

    text = (f"At {name}, {winner} is the adder to tape out, because {reason}. fa_tg_2's CIN to COUT "
            f"delay is {gates['carry'] * 1e12:.0f} ps against fa_mirror_2's {mirror['carry'] * 1e12:.0f} ps "
            f"({change('carry')}), and its worst delay to SUM {gates['sum'] * 1e12:.0f} ps against "
            f"{mirror['sum'] * 1e12:.0f} ps ({change('sum')}). It draws {change('energy')} mean energy per "
            f"vector and takes {change('area')} area.")
    return winner, text


# COMPRESSOR REPORT
def energies(result):
    values = [transition["energy"] for transition in result["transitions"]]
    return sum(values) / len(values), max(values)


def compressor_rows(entry):
    rows = []
    for cell, result in entry["compressors"].items():
        mean, largest = energies(result)
        leakage = sum(result["leakage"].values()) / len(result["leakage"])
        carry = result["delays"].get("CIN-COUT")
        row = [cell, f"{carry['delay'] * 1e12:.1f} ({carry['edge']})" if carry else "none",
               f"{result['delays']['X4-COUT']['delay'] * 1e12:.1f} ({result['delays']['X4-COUT']['edge']})"]
        for out in ("SUM", "CARRY", "COUT"):
            delay, arc, edge = worst(result, (out,))
            row.append(f"{delay * 1e12:.1f} ({arc}, {edge})")
        row += [f"{mean * 1e15:.2f}", f"{largest * 1e15:.2f}", f"{leakage * 1e9:.3f}", f"{area(cell):.2f}",
                str(device_count(cell))]
        rows.append(row)
    return rows


def arc_rows(results):
    """Worst delay from each input to each output, one column a cell and corner."""
    columns = [(corner, cell) for corner, entry in results["corners"].items() for cell in entry["compressors"]]
    pins = cells()[COMPRESSOR]
    rows = []
    for pin in pins.inputs:
        for out in pins.outputs:
            row = [f"{pin} to {out}"]
            for corner, cell in columns:
                figure = results["corners"][corner]["compressors"][cell]["delays"].get(f"{pin}-{out}")
                row.append(f"{figure['delay'] * 1e12:.1f} ({figure['edge']})" if figure else "none")
            rows.append(row)
    return [f"{cell} at {corner} (ps)" for corner, cell in columns], rows


def gains(name, entry):
    """How cmp42_2 compares with the two fa_2 at one corner, from the worst delays, energy and area."""
    ours, kit = (entry["compressors"][cell] for cell in (COMPRESSOR, KIT_COMPRESSOR))

    def change(a, b):
        return f"{a / b - 1:+.0%}"

    parts = []
    for out in ("SUM", "CARRY", "COUT"):
        parts.append(f"{out} {worst(ours, (out,))[0] * 1e12:.0f} ps against {worst(kit, (out,))[0] * 1e12:.0f} ps "
                     f"({change(worst(ours, (out,))[0], worst(kit, (out,))[0])})")
    return (f"At {name}, cmp42_2's worst delays are " + ", ".join(parts) + ". It draws "
            f"{change(energies(ours)[0], energies(kit)[0])} mean energy per transition and takes "
            f"{change(area(COMPRESSOR), area(KIT_COMPRESSOR))} area.")


def compressor_section(results):
    width = len(cells()[COMPRESSOR].inputs)
    cube = width * 2 ** width
    lines = ["4:2 compressor", "--------------", "",
             "cmp42_2 is drawn in the styles that the studies chose: transmission-gate XORs and muxes, as in "
             "mux2i_tg_2 and fa_tg_2. COUT is maj(X2, X3, X4) and does not depend on CIN, so a row of "
             "compressors has no carry ripple. The kit has no 4:2 compressor, so two of its fa_2 stand in, "
             "extracted with resistance and capacitance and wired as the first takes X2, X3 and X4 and gives "
             "COUT, and the second takes X1, the first's sum and CIN and gives SUM and CARRY.",
             "",
             f"With {width} inputs the walk of every ordered pair would take {2 ** width * (2 ** width - 1)} "
             f"windows, so the bench walks each of the {cube} single-input transitions once instead, which "
             f"applies all {2 ** width} vectors and gives every delay over every side state. It then applies "
             f"{adder_bench.SAMPLED} vectors drawn at random (Python's random.Random, seed {adder_bench.SEED}), "
             "each different from the one before it. Energy per transition is the mean and maximum over all "
             f"{cube + adder_bench.SAMPLED} transitions, sampled ones included. Load, ramp and window are those "
             "of the adders above.",
             ""]
    for name, entry in results["corners"].items():
        title = f"Compressors at {name}"
        lines += [title, "-" * len(title), ""]
        header = ["Cell", "CIN to COUT (ps)", "X4 to COUT (ps)", "Worst to SUM (ps)", "Worst to CARRY (ps)",
                  "Worst to COUT (ps)", "Energy mean (fJ)", "Energy max (fJ)", "Leakage (nW)", "Area (um2)",
                  "Devices"]
        lines += mux_study._table(header, compressor_rows(entry))
        lines += [gains(name, entry), "",
                  f"Our characteriser ran {entry['char_transients']} transients for cmp42_2's Liberty at {name}, "
                  f"within its budget of {characteriser.CELL_BUDGETS[COMPRESSOR]} a corner.", ""]
    header, rows = arc_rows(results)
    lines += ["Worst delay of each arc", "-----------------------", "",
              "The worst delay from each input to each output, over every side state and both edges, with the "
              "output's edge. The kit's COUT and CARRY come from separate fa_2 cells.", ""]
    lines += mux_study._table(["Arc"] + header, rows)
    return lines


def report(results, command):
    names = ", ".join(f"{n} ({spice.corners()[n].vdd:g} V, {spice.corners()[n].temp:g} C)"
                      for n in results["corners"])
    lines = [
        f".. Generated by `{command}` (itsel/study/adder_study.py) from the runs under build/study; do not edit.",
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
        "destination vector's leakage, loads included. Leakage is the VDD pin's, the mean over the input "
        "states, and leaves out what a high pass-gate input draws from its driver.",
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
        lines += mux_study._table(header, summary_rows(entry))

    lines += ["Verdict", "-------", ""]
    for name, entry in results["corners"].items():
        lines += [verdict(name, entry)[1], ""]

    lines += ["Carry stage of fa_tg_2 by hand and by ngspice", "---------------------------------------------", "",
              "With A high and B low, COUT follows CIN through CINN's inverter, the COUT mux's pass gate and "
              "the output inverter. The Elmore walk's extracted mode takes the stage up to YC, the output "
              "inverter's input, with that inverter's gates as capacitors of the measured gate capacitance, "
              f"and ngspice drives CIN with a {STAGE_RAMP * 1e12:g} ps ramp. Delays are in ps.", ""]
    header = ["Corner", "YC edge", "Elmore", "Elmore, weak pass device out", "ngspice CIN to YC",
              "Elmore / ngspice", "ngspice CIN to COUT"]
    rows, wide = [], []
    for name, entry in results["corners"].items():
        stage = entry["carry_stage"]
        for edge, out_edge in (("fall", "rise"), ("rise", "fall")):
            ratio = stage["elmore"][edge] / stage["ngspice"][f"yc_{edge}"]
            rows.append([name, edge, f"{stage['elmore'][edge] * 1e12:.1f}",
                         f"{stage['weak_left_out'][edge] * 1e12:.1f}",
                         f"{stage['ngspice'][f'yc_{edge}'] * 1e12:.1f}", f"{ratio:.2f}",
                         f"{stage['ngspice'][f'cout_{out_edge}'] * 1e12:.1f}"])
            if abs(ratio - 1) > 0.3:
                wide.append((name, edge, ratio, stage))
    lines += mux_study._table(header, rows)
    for name, edge, ratio, stage in wide:
        share = ((stage["weak_left_out"][edge] - stage["elmore"][edge])
                 / (stage["ngspice"][f"yc_{edge}"] - stage["elmore"][edge]))
        device, limit = ("nfet", "rises past VDD less its threshold") if edge == "rise" else \
            ("pfet", "falls below its threshold")
        lines += [f"At {name} the walk is {abs(1 - ratio):.0%} off ngspice on the {edge} of YC. It takes every "
                  "conducting device at the effective resistance that one device shows over a full swing, "
                  f"while the pass {device} from CINN to YC stops conducting as YC {limit}. Leaving that "
                  f"{device} out of the walk closes {share:.0%} of the gap. The rest was not traced.", ""]

    lines += compressor_section(results)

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
    if results["sampling"]:
        lines += ["signoff's logic check noted that it sampled: " + "; ".join(results["sampling"]) + ". The adder "
                  "bench's walk is therefore what shows that every vector of cmp42_2 was applied.", ""]
    else:
        lines += ["signoff's logic check noted no sampling, and it samples only cells far wider than cmp42_2, so "
                  "its steps passed through every vector of cmp42_2 as well as the adder bench's walk did. Its "
                  "report still gives counts, not the vectors.", ""]
    lines += ["Not run", "-------", ""]
    lines += [f"- {cell}: {reason} (signoff/pending)." for cell, reason in not_built().items()]
    lines += ["- The ff and temperature corners (`make pvt`).", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsel.study.adder_study")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--output", default=str(ROOT / "doc" / "adder_study.rst"))
    args = parser.parse_args(argv)
    results = run(args.corners.split(","))
    Path(args.output).write_text(report(results, "make study"))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
