import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from ..char import elmore, spice
from ..layout.library import ROOT
from . import adder_study, block_study, mux_study

MUX_RESULTS = ROOT / "build" / "study" / "results.json"
ADDER_RESULTS = ROOT / "build" / "study" / "adders" / "results.json"
BLOCKS = {"ours": ROOT / "build" / "block", "kit": ROOT / "build" / "block_kit"}
CONFIGS = (ROOT / "signoff" / "itsel.toml", ROOT / "signoff" / "itsel_pvt.toml")
PENDING = ROOT / "signoff" / "pending"
LIB = ROOT / "lib"
# A pvt Liberty file is stale when a later commit changes one of these.
CHARACTERISATION_INPUTS = ("cells", "itsel/char/characteriser.py", "itsel/char/liberty.py", "itsel/char/spice.py",
                           "itsel/layout/draw.py", "itsel/layout/template.py", "itsel/layout/library.py",
                           "signoff/itsel.toml", "signoff/itsel_pvt.toml")
NEAR_FLOOR = 10                                      # leakage within this many floors says little
MUX_LOAD = "20"                                      # fF, the mux bench's larger load
TIE = 0.02                                           # delays closer than this go to energy
MUX_RIVALS = ("mux2i_tg_2", "mux2i_ts_2")              # the verdict's sentence compares these two
HALF_ADDER = "ha_2"
FULL_ADDERS = ("fa_mirror_2", "fa_tg_2", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__fa_2")
HALF_ADDERS = ("ha_2", "sky130_fd_sc_hd__ha_1", "sky130_fd_sc_hd__ha_2")


class StudyError(RuntimeError):
    pass


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None


def ps(value):
    return f"{value * 1e12:.1f}"


def change(a, b):
    return f"{a / b - 1:+.0%}"


# MUX
def mux_figures(entry, cell):
    result = entry["cells"][cell]
    figures = result["loads"][MUX_LOAD]
    data = max((figures[arc]["delay"], arc) for arc in figures if not arc.startswith("s_"))
    select = max((figures[arc]["delay"], arc) for arc in figures if arc.startswith("s_"))
    return {"data": data, "select": select,
            "energy": sum(f["energy"] for f in figures.values()) / len(figures),
            "leakage": sum(result["leakage"].values()) / len(result["leakage"]),
            "area": mux_study.our_area(cell) if cell in mux_study.OURS else mux_study.kit_area(cell)}


def mux_rows(entry):
    rows = []
    for cell in mux_study.OURS + mux_study.KIT:
        f = mux_figures(entry, cell)
        rows.append([cell, f"{ps(f['data'][0])} ({f['data'][1]})", f"{ps(f['select'][0])} ({f['select'][1]})",
                     f"{f['energy'] * 1e15:.2f}", f"{f['leakage'] * 1e9:.3f}", f"{f['area']:.2f}"])
    return rows


def mux_verdict(corner, entry):
    """The mux to tape out at one corner: the faster data path, or the lower energy within 2%."""
    tg, ts = (mux_figures(entry, cell) for cell in MUX_RIVALS)
    if abs(tg["data"][0] - ts["data"][0]) <= TIE * min(tg["data"][0], ts["data"][0]):
        winner = "mux2i_tg_2" if tg["energy"] <= ts["energy"] else "mux2i_ts_2"
        reason = "their worst data delays lie within 2 %, so the lower mean energy decides"
    else:
        winner = "mux2i_tg_2" if tg["data"][0] < ts["data"][0] else "mux2i_ts_2"
        reason = "a mux in a data path is judged by its data inputs"
    text = (f"At {corner}, {winner} is the mux to tape out, because {reason}. mux2i_ts_2's worst data "
            f"delay at {MUX_LOAD} fF is {ps(ts['data'][0])} ps against mux2i_tg_2's {ps(tg['data'][0])} ps "
            f"({change(ts['data'][0], tg['data'][0])}), and it draws {change(ts['energy'], tg['energy'])} "
            "mean energy in the same area.")
    return winner, text


# ADDERS
def adder_rows(entry, names):
    rows = []
    for cell in names:
        result = entry["cells"][cell]
        mean, _ = adder_study.energies(result)
        carry = result["delays"].get("CIN-COUT")
        sum_delay, sum_arc, _ = adder_study.worst(result, ("SUM",))
        cout_delay, cout_arc, _ = adder_study.worst(result, ("COUT",))
        leakage = sum(result["leakage"].values()) / len(result["leakage"])
        rows.append([cell, ps(carry["delay"]) if carry else "none", f"{ps(sum_delay)} ({sum_arc})",
                     f"{ps(cout_delay)} ({cout_arc})", f"{mean * 1e15:.2f}", f"{leakage * 1e9:.3f}",
                     f"{adder_study.area(cell):.2f}"])
    return rows


def half_adder_text(corner, entry):
    ours, kit = (entry["cells"][cell] for cell in (HALF_ADDER, "sky130_fd_sc_hd__ha_2"))
    mine = max(adder_study.worst(ours, (out,))[0] for out in ("SUM", "COUT"))
    theirs = max(adder_study.worst(kit, (out,))[0] for out in ("SUM", "COUT"))
    area = change(adder_study.area(HALF_ADDER), adder_study.area("sky130_fd_sc_hd__ha_2"))
    return (f"At {corner}, {HALF_ADDER} is the half adder to tape out, because it is the only half adder of the "
            f"library. Its worst delay is {ps(mine)} ps against the kit's ha_2's {ps(theirs)} ps "
            f"({change(mine, theirs)}), at {area} area.")


def compressor_rows(entry):
    rows = []
    for cell, result in entry["compressors"].items():
        mean, _ = adder_study.energies(result)
        leakage = sum(result["leakage"].values()) / len(result["leakage"])
        worst = [adder_study.worst(result, (out,)) for out in ("SUM", "CARRY", "COUT")]
        rows.append([cell] + [f"{ps(delay)} ({arc})" for delay, arc, _ in worst]
                    + [f"{mean * 1e15:.2f}", f"{leakage * 1e9:.3f}", f"{adder_study.area(cell):.2f}"])
    return rows


def compressor_text(corner, entry):
    ours, kit = (entry["compressors"][cell] for cell in (adder_study.COMPRESSOR, adder_study.KIT_COMPRESSOR))
    parts = [f"{out} {ps(adder_study.worst(ours, (out,))[0])} ps against {ps(adder_study.worst(kit, (out,))[0])} ps"
             for out in ("SUM", "CARRY", "COUT")]
    return (f"At {corner}, cmp42_2 is the compressor to tape out, because it is the only one of the library "
            f"and the kit has none. Its worst delays beside two of the kit's fa_2 are {', '.join(parts)}, "
            f"at {change(adder_study.energies(ours)[0], adder_study.energies(kit)[0])} mean energy and "
            f"{change(adder_study.area(adder_study.COMPRESSOR), adder_study.area(adder_study.KIT_COMPRESSOR))} area.")


# HAND ARITHMETIC
def hand_rows(entry, textbook):
    rows = []
    for load in sorted(entry["elmore"]["mux2i_tg_2"], key=float):
        for arc in ("a_fall", "a_rise", "b_fall", "b_rise"):
            figures = {}
            for cell in mux_study.OURS:
                rc = entry["cells"][cell]["loads"][load][arc]["delay"]
                only_c = entry["capacitance_only"][cell]["loads"][load][arc]["delay"]
                figures[cell] = (rc, only_c, entry["elmore"][cell][load][arc])
            book = textbook[f"ts_a_{arc.split('_')[1]}"] / textbook[f"tg_a_{arc.split('_')[1]}"]
            (tg_rc, tg_c, tg_e), (ts_rc, ts_c, ts_e) = figures["mux2i_tg_2"], figures["mux2i_ts_2"]
            rows.append([f"{arc.split('_')[0].upper()} to Y {arc.split('_')[1]}", load,
                         ps(tg_rc), ps(tg_e), f"{(tg_rc - tg_c) / tg_rc:.0%}",
                         ps(ts_rc), ps(ts_e), f"{(ts_rc - ts_c) / ts_rc:.0%}",
                         f"{ts_rc / tg_rc:.2f}", f"{book:.2f}"])
    return rows


def parasitic_parts(netlist, params, load):
    """Extracted Elmore delay of each arc, whole and with the wire resistance, the diffusion or
    the wire capacitance taken out: {arc: (whole, without R, without diffusion, without wire C)}."""
    loaded = elmore.read_netlist(mux_study.with_load(Path(netlist).read_text(), load))
    params = {kind: elmore.DeviceParams(values["r_per_um"], values["cj"], values["cjsw"])
              for kind, values in params.items()}
    no_r = elmore.Netlist(loaded.name, loaded.ports, loaded.devices,
                          [elmore.Element(r.name, r.a, r.b, 0.0) for r in loaded.resistors], loaded.capacitors)
    no_diffusion = elmore.Netlist(loaded.name, loaded.ports,
                                  [elmore.Device(d.name, d.kind, d.drain, d.gate, d.source, d.w)
                                   for d in loaded.devices], loaded.resistors, loaded.capacitors)
    no_wire_c = elmore.Netlist(loaded.name, loaded.ports, loaded.devices, loaded.resistors,
                               [c for c in loaded.capacitors if c.name.lower() == "cstudy_load"])
    found = {}
    for arc, (values, changed) in mux_study.ELMORE_ARCS.items():
        transition = elmore.Transition(values, changed)
        found[arc] = tuple(elmore.extracted(variant, "Y", transition, params)[1] * math.log(2)
                           for variant in (loaded, no_r, no_diffusion, no_wire_c))
    return found


def parts_rows(entry, extracted=mux_study.EXTRACTED):
    rows = []
    for cell in mux_study.OURS:
        for load in sorted(entry["elmore"][cell], key=float):
            parts = parasitic_parts(extracted / f"{cell}.spice", entry["devices"], float(load) * 1e-15)
            for arc, (whole, no_r, no_diffusion, no_wire_c) in parts.items():
                rc = entry["cells"][cell]["loads"][load][arc]["delay"]
                rows.append([cell, f"{arc.split('_')[0].upper()} to Y {arc.split('_')[1]}", load, ps(rc),
                             ps(whole), ps(rc - whole), ps(whole - no_r), ps(whole - no_diffusion),
                             ps(whole - no_wire_c)])
    return rows


def hand_summary(entry):
    """Mean ratio of the extracted Elmore delay to ngspice, and the mean resistive share, by cell."""
    found = {}
    for cell in mux_study.OURS:
        ratios, shares = [], []
        for load, arcs in entry["elmore"][cell].items():
            for arc, elmore in arcs.items():
                rc = entry["cells"][cell]["loads"][load][arc]["delay"]
                only_c = entry["capacitance_only"][cell]["loads"][load][arc]["delay"]
                ratios.append(elmore / rc)
                shares.append((rc - only_c) / rc)
        found[cell] = (sum(ratios) / len(ratios), sum(shares) / len(shares))
    return found


# CORNERS
def git(*args):
    try:
        return subprocess.run(["git", *args], cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"git {' '.join(args)} failed: {error}") from None


def configured_corners(configs=CONFIGS):
    """Every corner of the configurations with its Liberty files, in their order."""
    found = {}
    for path in configs:
        try:
            entries = tomllib.loads(Path(path).read_text()).get("corner", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"cannot read {path}: {error}") from None
        for entry in entries:
            if "name" not in entry or "lib" not in entry:
                raise StudyError(f"{path}: a corner without a name or lib")
            found[entry["name"]] = (Path(path).name, entry["lib"])
    return found


def rebuilt_in_ci(config=CONFIGS[0]):
    entries = tomllib.loads(Path(config).read_text()).get("rebuilt", [])
    return {entry["committed"] for entry in entries}


def is_ancestor(commit):
    return subprocess.run(["git", "merge-base", "--is-ancestor", commit, "HEAD"], cwd=ROOT,
                          capture_output=True).returncode == 0


def state_of(relative, first_line, rebuilt):
    """Whether a committed Liberty file still stands for the cells as they are."""
    if git("status", "--porcelain", "--", relative):
        return "not committed"
    if not git("log", "-1", "--format=%h", "--", relative):
        return "not committed"
    if relative in rebuilt:
        return "rebuilt and compared in CI"
    named = re.search(r"\(commit ([0-9a-f]{7,40})[,) ]", first_line)
    if not named:
        return "its run names no commit"
    if not is_ancestor(named.group(1)):
        return f"its run's commit {named.group(1)} is not in this history"
    later = git("log", "--format=%h", f"{named.group(1)}..HEAD", "--", *CHARACTERISATION_INPUTS).split()
    if later:
        return f"older than the cells ({len(later)} later commits change what it was characterised from)"
    return "current"


def corner_rows(configs=CONFIGS, lib=LIB):
    known = spice.known_corners()
    rebuilt = rebuilt_in_ci(configs[0])
    rows, missing, listed = [], [], set()
    for name, (config, libs) in configured_corners(configs).items():
        for relative in libs:
            path = ROOT / relative
            listed.add(path.name)
            if not path.is_file():
                missing.append(f"{name}: {relative} does not exist ({config})")
                continue
            first = path.read_text().split("\n", 1)[0]
            run = re.search(r"\((.*)\)", first)
            state = state_of(relative, first, rebuilt)
            if state not in ("current", "rebuilt and compared in CI"):
                missing.append(f"{name}: {relative} is {state}")
            corner = known.get(name)
            conditions = f"{corner.process}, {corner.vdd:g} V, {corner.temp:g} C" if corner else "unknown"
            rows.append([name, conditions, relative, run.group(1) if run else "not named", state,
                         f"{leakage_of(path):.3g}"])
    for path in sorted(Path(lib).glob("*.lib")):
        if path.name not in listed:
            missing.append(f"{path.name} is in lib/ but no configuration names it")
    return rows, missing


def junctions(configs=CONFIGS):
    """Source and drain junctions of every cell, two for each device of its schematic."""
    found = {}
    for entry in tomllib.loads(Path(configs[0]).read_text()).get("cell", []):
        lines = (ROOT / entry["schematic"]).read_text().splitlines()
        found[entry["name"]] = 2 * sum(1 for line in lines if line[:1].upper() == "M")
    return found


def near_floor(path, vdd, counts):
    """Leakage states of a Liberty file within NEAR_FLOOR of the gmin floor of the cell's junctions."""
    found = []
    text = Path(path).read_text()
    for name, body in re.findall(r'^  cell \("(\w+)"\) \{(.*?)^  \}$', text, re.M | re.S):
        if not counts.get(name):
            continue
        floor = counts[name] * spice.GMIN * vdd * vdd * 1e9
        for when, value in re.findall(r'leakage_power \(\) \{\s*when : "([^"]*)";\s*value : ([-\d.e+]+);', body):
            if float(value) < NEAR_FLOOR * floor:
                found.append((name, when, float(value), floor))
    return found


def leakage_of(path):
    """Mean cell_leakage_power (nW) over the logic cells of a Liberty file."""
    values = [float(v) for v in re.findall(r"cell_leakage_power : ([-\d.e+]+);", Path(path).read_text())]
    if not values:
        raise StudyError(f"{path} has no cell_leakage_power")
    return sum(values) / len(values)


def cells_without_figures(configs=CONFIGS, lib=LIB / "itsel__tt_025C_1v80.lib"):
    """Cells with a stand-in bench in the configuration, and cells with no arc in the Liberty."""
    lines = []
    for path in configs[:1]:
        for entry in tomllib.loads(Path(path).read_text()).get("cell", []):
            if "reason" in entry:
                lines.append(f"{entry['name']}: no delay, energy or logic figures, because {entry['reason']} "
                             f"({entry['bench']}, {Path(path).name})")
    text = Path(lib).read_text()
    for name, body in re.findall(r'^  cell \("(\w+)"\) \{(.*?)^  \}$', text, re.M | re.S):
        if "timing ()" not in body and "pin (" in body and 'direction : "output"' in body:
            lines.append(f"{name}: no delay or energy figures, because its Liberty ({Path(lib).name}) has "
                         "outputs and no arc")
    return lines


def lowest_text(close):
    name, when, value, floor = min(close, key=lambda state: state[2])
    return f", the lowest {name} at {when} with {value:.3g} nW against its floor of {floor:.3g} nW"


def corners_without_studies(results, configs=CONFIGS):
    return [f"{name}: no mux, adder or block study, which run at the specification's corners "
            f"({', '.join(spice.corners())}); {config} characterises and signs it off"
            for name, (config, _) in configured_corners(configs).items() if name not in results["corners"]]


def pending_rows(path=PENDING):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


# REPORT
# A cell that a study runs and the report does not judge would drop out of the verdicts
# without a word, so the report stops instead.
def unjudged(mux_cells=mux_study.OURS, adder_cells=adder_study.OURS):
    judged = (*MUX_RIVALS, *adder_study.RIVALS, HALF_ADDER)
    left = [cell for cell in (*mux_cells, *adder_cells) if cell not in judged]
    if left:
        raise StudyError(f"the studies run {', '.join(left)}, which the report's verdicts do not judge")


def report(mux, adders, blocks, command, commit):
    unjudged()
    corners = [name for name in spice.corners() if name in mux["corners"]]
    if sorted(adders["corners"]) != sorted(mux["corners"]):
        raise StudyError(f"the mux study ran {sorted(mux['corners'])} and the adder study "
                         f"{sorted(adders['corners'])}")
    for label, results in (("mux", mux), ("adder", adders)):
        if results["revision"] != commit:
            raise StudyError(f"the {label} study ran at {results['revision']}, not at {commit}")
    names = ", ".join(f"{n} ({spice.corners()[n].vdd:g} V, {spice.corners()[n].temp:g} C)" for n in corners)
    verdicts = {corner: {"mux": mux_verdict(corner, mux["corners"][corner]),
                         "full": adder_study.verdict(corner, adders["corners"][corner])}
                for corner in corners}
    lines = [
        f".. Generated by `{command}` (itsel/study/report.py) from the study runs under build/; do not edit.",
        "",
        "Itsel study",
        "===========",
        "",
        f"Every figure below comes from one run: commit {commit}, command `{command}`, corners {names}, "
        "unless a section names another. Each cell, ours and the kit's, is simulated on the netlist that "
        "`signoff extract` writes with resistance and capacitance, and again with capacitance only. The "
        "benches, loads and ramps are those of the sources: Mux study, Adder study and Block study, and a "
        "datasheet per cell in doc/datasheets.",
        "",
        "What to tape out",
        "----------------",
        "",
    ]
    rows = [["Mux"] + [verdicts[c]["mux"][0] for c in corners],
            ["Full adder"] + [verdicts[c]["full"][0] for c in corners],
            ["Half adder"] + ["ha_2" for _ in corners],
            ["4:2 compressor"] + ["cmp42_2" for _ in corners]]
    lines += mux_study._table(["Function"] + corners, rows)
    for corner in corners:
        lines += [f"- {verdicts[corner]['mux'][1]}", f"- {verdicts[corner]['full'][1]}",
                  f"- {half_adder_text(corner, adders['corners'][corner])}",
                  f"- {compressor_text(corner, adders['corners'][corner])}"]
    lines.append("")

    for corner in corners:
        title = f"Figures at {corner}"
        lines += [title, "-" * len(title), "",
                  f"Muxes, {MUX_LOAD} fF on Y. Delay is the worst over A and B (data) or S, both edges.", ""]
        lines += mux_study._table(["Cell", "Data to Y (ps)", "S to Y (ps)", "Energy (fJ)", "Leakage (nW)", "Area (um2)"],
                       mux_rows(mux["corners"][corner]))
        lines += ["Full and half adders, 10 fF on every output.", ""]
        lines += mux_study._table(["Cell", "CIN to COUT (ps)", "Worst to SUM (ps)", "Worst to COUT (ps)", "Energy (fJ)",
                        "Leakage (nW)", "Area (um2)"], adder_rows(adders["corners"][corner], FULL_ADDERS + HALF_ADDERS))
        lines += ["4:2 compressors, 10 fF on every output; the kit's is two fa_2.", ""]
        lines += mux_study._table(["Cell", "Worst to SUM (ps)", "Worst to CARRY (ps)", "Worst to COUT (ps)", "Energy (fJ)",
                        "Leakage (nW)", "Area (um2)"], compressor_rows(adders["corners"][corner]))

    lines += ["Hand arithmetic against silicon", "-------------------------------", "",
              "The lecture's Elmore sums come in two modes. The textbook mode walks unit-sized netlists and "
              "gives the tristate form's delay over the strapped form's (TS/TG). The extracted mode walks our "
              "extracted netlists with the corner's measured device parameters and gives a delay in ps. "
              "ngspice runs the same netlists with resistance and capacitance (RC) and with capacitance only; "
              "the R share is the part of the RC delay that the C-only run does not have, which is what the "
              "strap, via and wire resistance cost.", ""]
    for corner in corners:
        entry = mux["corners"][corner]
        lines += [f"At {corner}:", ""]
        lines += mux_study._table(["Arc", "Load (fF)", "TG ngspice (ps)", "TG Elmore (ps)", "TG R share", "TS ngspice (ps)",
                        "TS Elmore (ps)", "TS R share", "TS/TG ngspice", "TS/TG textbook"],
                       hand_rows(entry, mux["textbook"]))
        summary = hand_summary(entry)
        lines += [" ".join(f"For {cell}, the extracted Elmore delay is {ratio:.2f} times ngspice's on average, "
                           f"and resistance takes {share:.0%} of the RC delay." for cell, (ratio, share)
                           in summary.items()), ""]
        lines += [f"What each parasitic adds to the extracted walk at {corner}: the walk again with the wire "
                  "resistance shorted (strap, vias and wires), with no diffusion (AD, AS, PD and PS zeroed), and "
                  "with no wire capacitance (the load kept). Diffusion is the walk's own estimate from the "
                  "corner's measured junction capacitance; the ngspice column is the RC run.", ""]
        lines += mux_study._table(["Cell", "Arc", "Load (fF)", "ngspice (ps)", "Elmore (ps)", "ngspice less Elmore (ps)",
                        "Wire R adds (ps)", "Diffusion adds (ps)", "Wire C adds (ps)"], parts_rows(entry))

    lines += block_section(blocks)
    rows, missing = corner_rows()
    lines += ["Corners", "-------", "",
              "Every corner of signoff/itsel.toml and signoff/itsel_pvt.toml, with the Liberty file that it "
              "names and the run that its first line names. The tt and ss files are rebuilt and compared in "
              "CI. A pvt file is current while no commit after its run changes the cells, the "
              "characteriser or the configurations. The leakage is the mean cell_leakage_power over every "
              "cell of the file.", ""]
    lines += mux_study._table(["Corner", "Conditions", "Liberty", "Run", "State", "Leakage (nW)"], rows)
    known = spice.known_corners()
    counts = junctions()
    for row in rows:
        corner = known.get(row[0])
        if not corner or corner.temp > -40:
            continue
        floor = spice.GMIN * corner.vdd * corner.vdd * 1e9
        close = near_floor(ROOT / row[2], corner.vdd, counts)
        lines.append(f"- At {row[0]}, every simulation holds gmin = {spice.GMIN:g} S across each pn junction, which "
                     f"adds {spice.GMIN * corner.vdd * 1e15:.2g} fA ({floor:.2g} nW) for each junction reversed at "
                     f"{corner.vdd:g} V, up to two for each device. {len(close)} leakage states of this file "
                     f"lie within {NEAR_FLOOR} times their cell's floor (every junction reversed), so they say "
                     "little beyond an upper bound" + (lowest_text(close) if close else "") + ".")
    lines += ["", "Not run", "-------", ""]
    lines += [f"- {line}" for line in missing + cells_without_figures() + corners_without_studies(mux)]
    lines += [f"- {key}: {reason}" for key, reason in pending_rows()]
    lines.append("")
    return "\n".join(lines)


def block_section(blocks):
    ours, kit = blocks["ours"], blocks["kit"]
    rows = []
    for corner in ("tt", "ss"):
        for label, name in (("spef", "with SPEF"), ("ideal", "ideal wires")):
            mine, theirs = ours["sta"][f"{corner}/{label}"], kit["sta"][f"{corner}/{label}"]
            rows.append([f"{corner}, {name}", f"{mine['slack']:.3f}", f"{mine['arrival']:.3f}",
                         f"{theirs['slack']:.3f}", f"{theirs['arrival']:.3f}"])
    return ["Block", "-----", "",
            "adder4x8 adds four 8-bit operands through eight 4:2 compressors and a carry-select final "
            "adder. The same generator wrote it in our cells and in the kit's, and both went through the "
            "OpenROAD flow scripts and OpenSTA against a 6.5 ns virtual clock (Block study).", "",
            *mux_study._table(["Corner", "Our slack (ns)", "Our arrival (ns)", "Kit slack (ns)", "Kit arrival (ns)"], rows),
            f"Our block's cells take {ours['report']['area']:.2f} um2 and the kit's {kit['report']['area']:.2f} um2.",
            ""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsel.study.report")
    parser.add_argument("--output", default=str(ROOT / "doc" / "study.rst"))
    args = parser.parse_args(argv)
    try:
        commit = mux_study.revision()
        blocks = {key: block_study.load(folder) for key, folder in BLOCKS.items()}
        block_study.same_run(blocks, commit)
        text = report(read_json(MUX_RESULTS), read_json(ADDER_RESULTS), blocks, "make study", commit)
    except (StudyError, block_study.StudyError) as error:
        print(f"study report FAILED: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
