"""The study report, doc/study.rst, from the mux, adder, compressor and block runs of `make study`."""

import argparse
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import adder_study, spice, study
from .library import ROOT

MUX_RESULTS = ROOT / "build" / "study" / "results.json"
ADDER_RESULTS = ROOT / "build" / "study" / "adders" / "results.json"
BLOCKS = {"ours": ROOT / "build" / "block", "kit": ROOT / "build" / "block_kit"}
CONFIGS = (ROOT / "signoff" / "itsel.toml", ROOT / "signoff" / "itsel_pvt.toml")
PENDING = ROOT / "signoff" / "pending"
LIB = ROOT / "lib"
CELL_SOURCES = ("cells",)                            # a Liberty file older than these is stale
MUX_LOAD = "20"                                      # fF, the mux bench's larger load
TIE = 0.02                                           # delays closer than this go to energy
GMIN = 1e-15                                         # S, every simulation's [spice] line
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
            "area": study.our_area(cell) if cell in study.OURS else study.kit_area(cell)}


def mux_rows(entry):
    rows = []
    for cell in study.OURS + study.KIT:
        f = mux_figures(entry, cell)
        rows.append([cell, f"{ps(f['data'][0])} ({f['data'][1]})", f"{ps(f['select'][0])} ({f['select'][1]})",
                     f"{f['energy'] * 1e15:.2f}", f"{f['leakage'] * 1e9:.3f}", f"{f['area']:.2f}"])
    return rows


def mux_verdict(corner, entry):
    """The mux to tape out at one corner: the faster data path, or the lower energy within 2%."""
    tg, ts = (mux_figures(entry, cell) for cell in study.OURS)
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
    ours, kit = (entry["cells"][cell] for cell in ("ha_2", "sky130_fd_sc_hd__ha_2"))
    mine = max(adder_study.worst(ours, (out,))[0] for out in ("SUM", "COUT"))
    theirs = max(adder_study.worst(kit, (out,))[0] for out in ("SUM", "COUT"))
    return (f"At {corner}, ha_2 is the half adder to tape out, because it is the only half adder of the "
            f"library. Its worst delay is {ps(mine)} ps against the kit's ha_2's {ps(theirs)} ps "
            f"({change(mine, theirs)}), at {change(adder_study.area('ha_2'), adder_study.area('sky130_fd_sc_hd__ha_2'))} "
            "area.")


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
            for cell in study.OURS:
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


def hand_summary(entry):
    """Mean ratio of the extracted Elmore delay to ngspice, and the mean resistive share, by cell."""
    found = {}
    for cell in study.OURS:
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


def corner_rows(configs=CONFIGS, lib=LIB):
    known = spice.known_corners()
    cells_time = int(git("log", "-1", "--format=%ct", "--", *CELL_SOURCES) or 0)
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
            commit = git("log", "-1", "--format=%h %ct", "--", str(path.relative_to(ROOT)))
            if not commit:
                state, shown = "not committed", "none"
            else:
                shown, stamp = commit.split()
                state = "older than the cells" if int(stamp) < cells_time else "current"
            if state != "current":
                missing.append(f"{name}: {relative} is {state}")
            corner = known.get(name)
            conditions = f"{corner.process}, {corner.vdd:g} V, {corner.temp:g} C" if corner else "unknown"
            rows.append([name, conditions, relative, run.group(1) if run else "not named", shown, state,
                         f"{leakage_of(path):.3g}"])
    for path in sorted(Path(lib).glob("*.lib")):
        if path.name not in listed:
            missing.append(f"{path.name} is in lib/ but no configuration names it")
    return rows, missing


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


def pending_rows(path=PENDING):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


# REPORT
def table(header, rows):
    return study._table(header, rows)


def report(mux, adders, blocks, command, commit):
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
        f".. Generated by `{command}` (itsel/study_doc.py) from the study runs under build/; do not edit.",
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
    lines += table(["Function"] + corners, rows)
    for corner in corners:
        lines += [f"- {verdicts[corner]['mux'][1]}", f"- {verdicts[corner]['full'][1]}",
                  f"- {half_adder_text(corner, adders['corners'][corner])}",
                  f"- {compressor_text(corner, adders['corners'][corner])}"]
    lines.append("")

    for corner in corners:
        title = f"Figures at {corner}"
        lines += [title, "-" * len(title), "",
                  f"Muxes, {MUX_LOAD} fF on Y. Delay is the worst over A and B (data) or S, both edges.", ""]
        lines += table(["Cell", "Data to Y (ps)", "S to Y (ps)", "Energy (fJ)", "Leakage (nW)", "Area (um2)"],
                       mux_rows(mux["corners"][corner]))
        lines += ["Full and half adders, 10 fF on every output.", ""]
        lines += table(["Cell", "CIN to COUT (ps)", "Worst to SUM (ps)", "Worst to COUT (ps)", "Energy (fJ)",
                        "Leakage (nW)", "Area (um2)"], adder_rows(adders["corners"][corner], FULL_ADDERS + HALF_ADDERS))
        lines += ["4:2 compressors, 10 fF on every output; the kit's is two fa_2.", ""]
        lines += table(["Cell", "Worst to SUM (ps)", "Worst to CARRY (ps)", "Worst to COUT (ps)", "Energy (fJ)",
                        "Leakage (nW)", "Area (um2)"], compressor_rows(adders["corners"][corner]))

    lines += ["Hand arithmetic against silicon", "-------------------------------", "",
              "The lecture's Elmore sums come in two modes. The textbook mode walks unit-sized netlists and "
              "gives the tristate form's delay over the strapped form's (TS/TG). The extracted mode walks our "
              "extracted netlists with the corner's measured device parameters and gives a delay in ps. "
              "ngspice runs the same netlists with resistance and capacitance (RC) and with capacitance only; "
              "the R share is the part of the RC delay that the C-only run does not have, which is what the "
              "strap, via and wire resistance cost. Diffusion capacitance is in both extractions and in the "
              "extracted walk, so these rows cannot part it from the rest.", ""]
    for corner in corners:
        entry = mux["corners"][corner]
        lines += [f"At {corner}:", ""]
        lines += table(["Arc", "Load (fF)", "TG ngspice (ps)", "TG Elmore (ps)", "TG R share", "TS ngspice (ps)",
                        "TS Elmore (ps)", "TS R share", "TS/TG ngspice", "TS/TG textbook"],
                       hand_rows(entry, mux["textbook"]))
        summary = hand_summary(entry)
        lines += [" ".join(f"For {cell}, the extracted Elmore delay is {ratio:.2f} times ngspice's on average, "
                           f"and resistance takes {share:.0%} of the RC delay." for cell, (ratio, share)
                           in summary.items()), ""]

    lines += block_section(blocks)
    rows, missing = corner_rows()
    lines += ["Corners", "-------", "",
              "Every corner of signoff/itsel.toml and signoff/itsel_pvt.toml, with the Liberty file that it "
              "names, the run that its first line names and the last commit that changed it. A file older "
              "than the last change to the cells' sources is marked. The leakage is the mean "
              "cell_leakage_power over every cell of the file.", ""]
    lines += table(["Corner", "Conditions", "Liberty", "Run", "Commit", "State", "Leakage (nW)"], rows)
    cold = [row for row in rows if spice.known_corners().get(row[0]) and spice.known_corners()[row[0]].temp <= -40]
    for row in cold:
        vdd = spice.known_corners()[row[0]].vdd
        lines.append(f"- At {row[0]}, every simulation holds gmin = {GMIN:g} S from each node to ground, which "
                     f"draws {GMIN * vdd * vdd * 1e9:.2g} nW at a node held at {vdd:g} V. A state that leaks "
                     "tens of fA is raised by about a third, so leakage figures near that floor say little.")
    lines += ["", "Not run", "-------", ""]
    lines += [f"- {line}" for line in missing + cells_without_figures()]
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
            *table(["Corner", "Our slack (ns)", "Our arrival (ns)", "Kit slack (ns)", "Kit arrival (ns)"], rows),
            f"Our block's cells take {ours['report']['area']:.2f} um2 and the kit's {kit['report']['area']:.2f} um2.",
            ""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsel.study_doc")
    parser.add_argument("--output", default=str(ROOT / "doc" / "study.rst"))
    args = parser.parse_args(argv)
    try:
        blocks = {key: {"report": read_json(folder / "report.json"), "sta": read_json(folder / "sta.json")}
                  for key, folder in BLOCKS.items()}
        text = report(read_json(MUX_RESULTS), read_json(ADDER_RESULTS), blocks, "make study", study.revision())
    except StudyError as error:
        print(f"study report FAILED: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
