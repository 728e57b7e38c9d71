import argparse
import functools
import itertools
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .characteriser import RAMP_SHARE, CharError, dut, evaluate, outputs_of
from .timing import TimingError, parse, table_of, whens_of
from ..layout.library import CONFIG, ROOT, LibraryError, cells as library_cells, configuration

EXTRACTED = ROOT / "build" / "extracted"
BUILD = ROOT / "build" / "settling"

# BENCH
START = 100e-12                                      # operating point to the ramp's start
TAIL = 2e-9                                          # after the ramp's end
STEP = 1e-12
SETTLED_RAIL = 0.01                                  # of VDD, the output at the end
CHUNK = 16                                           # instances a deck

# The requirements' allowance for a Liberty table against a fresh simulation.
ALLOWED_SHARE = 0.05
ALLOWED_SECONDS = 2e-12

COVERS = {"positive_unate": {("rise", "rise"), ("fall", "fall")},
          "negative_unate": {("rise", "fall"), ("fall", "rise")},
          "non_unate": {("rise", "rise"), ("fall", "fall"), ("rise", "fall"), ("fall", "rise")}}
CASE_KEYS = {"cell", "corner", "pin", "edge", "state", "slew_ps", "load_ff", "output"}


class SettlingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    cell: str
    corner: str
    pin: str
    edge: str                                        # of the related pin
    state: tuple                                     # (pin, level) of every other input
    slew: float                                      # 20 to 80 %, s
    load: float                                      # on every output, F
    output: str

    @property
    def stimulus(self):
        """The case without its output, which one instance of the cell serves."""
        return (self.cell, self.corner, self.pin, self.edge, self.state, self.slew, self.load)

    @property
    def name(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.state)
        return (f"{self.cell}/{self.corner}/{self.pin}_{self.edge}/{side}/"
                f"{self.slew * 1e12:g}ps/{self.load * 1e15:g}fF/{self.output}")


# CASES
def read_cases(path, library=None, corners=None):
    """The cases of a TOML file, each checked against the cell's pins and the known corners."""
    path = Path(path)
    try:
        entries = tomllib.loads(path.read_text()).get("case")
    except OSError as error:
        raise SettlingError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SettlingError(f"{path}: {error}") from None
    if not isinstance(entries, list) or not entries:
        raise SettlingError(f"{path} holds no [[case]]")
    library = library if library is not None else library_cells()
    corners = corners if corners is not None else spice.known_corners()
    cases = []
    for number, entry in enumerate(entries, 1):
        where = f"{path} case {number}"
        if not isinstance(entry, dict) or set(entry) != CASE_KEYS:
            raise SettlingError(f"{where}: needs exactly the keys {', '.join(sorted(CASE_KEYS))}")
        cell = library.get(entry["cell"])
        if cell is None or not cell.function:
            raise SettlingError(f"{where}: {entry['cell']!r} is no logic cell of the library")
        if entry["corner"] not in corners:
            raise SettlingError(f"{where}: unknown corner {entry['corner']!r}")
        if entry["pin"] not in cell.inputs:
            raise SettlingError(f"{where}: {entry['pin']!r} is no input of {entry['cell']}")
        if entry["edge"] not in ("rise", "fall"):
            raise SettlingError(f"{where}: edge must be rise or fall, not {entry['edge']!r}")
        state = entry["state"]
        others = [pin for pin in cell.inputs if pin != entry["pin"]]
        if not isinstance(state, dict) or sorted(state) != sorted(others) \
                or any(state[pin] not in (0, 1) or isinstance(state[pin], bool) for pin in state):
            raise SettlingError(f"{where}: state must set each of {', '.join(others)} to 0 or 1")
        if entry["output"] not in cell.outputs:
            raise SettlingError(f"{where}: {entry['output']!r} is no output of {entry['cell']}")
        for key in ("slew_ps", "load_ff"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise SettlingError(f"{where}: {key} must be a number above 0")
        cases.append(Case(entry["cell"], entry["corner"], entry["pin"], entry["edge"],
                          tuple((pin, state[pin]) for pin in others), entry["slew_ps"] * 1e-12,
                          entry["load_ff"] * 1e-15, entry["output"]))
    return cases


# DECK
def ramp_times(case):
    """Start, 50 % and end of the related pin's straight ramp."""
    full = case.slew / RAMP_SHARE
    return START, START + full / 2, START + full


def deck(cell, name, netlist, corner, cases):
    """One transient with an instance of the cell for each case, every node named by its case.

    Every output of every instance is written out, in the order of the cases and the cell's outputs.
    """
    vdd = corner.vdd
    lines = [f"* settling of {name} at {corner.name}", spice.header(corner),
             f".include {Path(netlist).resolve()}", f"Vdd vdd 0 {vdd:g}"]
    stop = 0
    for index, case in enumerate(cases):
        begin, _, end = ramp_times(case)
        low, high = (0, vdd) if case.edge == "rise" else (vdd, 0)
        node = {pin: f"c{index}_{pin.lower()}" for pin in cell.inputs + cell.outputs}
        lines.append(f"V{index}_{case.pin.lower()} {node[case.pin]} 0 "
                     f"pwl(0 {low:g} {begin:.6g} {low:g} {end:.6g} {high:g})")
        lines += [f"V{index}_{pin.lower()} {node[pin]} 0 dc {level * vdd:g}" for pin, level in case.state]
        try:
            lines.append(dut(cell, name, netlist, prefix=f"c{index}_", instance=f"X{index}"))
        except CharError as error:
            raise SettlingError(str(error)) from None
        lines += [f"C{index}_{out.lower()} {node[out]} 0 {case.load:.6g}" for out in cell.outputs]
        stop = max(stop, end + TAIL)
    probes = " ".join(f"v(c{index}_{out.lower()})" for index in range(len(cases)) for out in cell.outputs)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}", f"wrdata waves.txt {probes}", ".endc", ".end", ""]
    return "\n".join(lines)


# WAVES
def read_waves(path, count):
    """Time and each probe's voltage, from wrdata with one scale and vector names."""
    try:
        rows = Path(path).read_text().splitlines()
    except OSError as error:
        raise SettlingError(f"cannot read {path}: {error.strerror}") from None
    if len(rows) < 3 or len(rows[0].split()) != count + 1:
        raise SettlingError(f"{path}: expected a header and rows of {count + 1} columns")
    times, waves = [], [[] for _ in range(count)]
    for number, row in enumerate(rows[1:], 2):
        try:
            values = [float(word) for word in row.split()]
        except ValueError:
            raise SettlingError(f"{path} line {number}: cannot read {row[:60]!r}") from None
        if len(values) != count + 1:
            raise SettlingError(f"{path} line {number}: {len(values)} columns, expected {count + 1}")
        if times and values[0] <= times[-1]:
            raise SettlingError(f"{path} line {number}: time does not increase")
        times.append(values[0])
        for wave, value in zip(waves, values[1:]):
            wave.append(value)
    return times, waves


def crossings(times, values, level):
    """(time, 'rise' or 'fall') of each crossing of level, linear between samples."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            found.append((times[k - 1] + share * (times[k] - times[k - 1]), "rise" if after >= 0 else "fall"))
    return found


def last_crossing(case, times, values, vdd, final, output=None):
    """An output's last 50 % crossing after the related pin's 50 %, as (delay, edge), or None.

    The output must end within SETTLED_RAIL of the level that the function gives.
    """
    output = output or case.output
    if abs(values[-1] - final * vdd) > SETTLED_RAIL * vdd:
        raise SettlingError(f"{case.name}: {output} ends at {values[-1]:.4g} V, not at {final * vdd:g} V")
    _, middle, _ = ramp_times(case)
    found = crossings(times, values, vdd / 2)
    if not found:
        return None
    time, edge = found[-1]
    return time - middle, edge


# LIBERTY
def liberty_of(corner, config=CONFIG):
    """The one Liberty file that the configuration gives the corner."""
    try:
        entries = configuration(config).get("corner", [])
    except LibraryError as error:
        raise SettlingError(str(error)) from None
    files = [entry.get("lib") for entry in entries if entry.get("name") == corner]
    if len(files) != 1 or not isinstance(files[0], list) or len(files[0]) != 1:
        raise SettlingError(f"{config} must give corner {corner} exactly one Liberty file")
    return ROOT / files[0][0]


# A sweep asks for hundreds of arcs of one file, so each file is parsed once.
@functools.lru_cache(maxsize=None)
def library_of(path):
    try:
        return parse(Path(path).read_text(), str(path))
    except OSError as error:
        raise SettlingError(f"cannot read {path}: {error.strerror}") from None
    except TimingError as error:
        raise SettlingError(str(error)) from None


def arcs_of(path, cell, output, pin):
    """[(when or None, timing_sense, {cell_rise, cell_fall: Table})] of each timing group from pin to output."""
    library = library_of(str(path))
    where = f"{path}: {cell}/{output} from {pin}"
    groups = [group for group in library.groups if group.kind == "cell" and group.name == cell]
    if len(groups) != 1:
        raise SettlingError(f"{path} holds {len(groups)} cells {cell}")
    timings = [timing for out in groups[0].groups if out.kind == "pin" and out.name == output
               for timing in out.groups if timing.kind == "timing" and timing.attributes.get("related_pin") == pin]
    found = []
    try:
        for timing, when in zip(timings, whens_of(timings, where)):
            sense = timing.attributes.get("timing_sense")
            if sense not in COVERS:
                raise SettlingError(f"{where}: timing_sense {sense!r}")
            tables = {group.kind: table_of(group, f"{where} {group.kind}") for group in timing.groups
                      if group.kind in ("cell_rise", "cell_fall")}
            found.append((when, sense, tables))
    except TimingError as error:
        raise SettlingError(str(error)) from None
    return found


# JUDGEMENT
def judge(case, crossing, arcs):
    """(passed, text): an arc that holds in the case's state covers the output's last edge, and its table is not short of it."""
    if crossing is None:
        return False, f"{case.output} never crosses 50 %, so the case has nothing to bound"
    delay, edge = crossing
    text = f"{case.output} last crosses 50 % ({edge}) {delay * 1e12:.1f} ps after {case.pin}"
    try:
        holding = [(sense, tables) for when, sense, tables in arcs
                if when is None or evaluate(when, dict(case.state))]
    except ValueError as error:
        raise SettlingError(f"{case.name}: {error}") from None
    if not holding:
        return False, f"{text}; the Liberty has no arc from {case.pin} to {case.output} in this state"
    slew, load = case.slew * 1e9, case.load * 1e12
    stated = []
    for sense, tables in holding:
        table = tables.get(f"cell_{edge}")
        if table is None:
            raise SettlingError(f"{case.name}: an arc has no cell_{edge}")
        if not table.holds(slew, load):
            raise SettlingError(f"{case.name}: {slew:g} ns, {load:g} pF lies outside the table")
        if (case.edge, edge) in COVERS[sense]:
            stated.append(table.at(slew, load) * 1e-9)
    if not stated:
        senses = " and ".join(sorted({sense for sense, _ in holding}))
        return False, f"{text}; the arc is {senses}, which has no {case.output} {edge} after {case.pin} {case.edge}s"
    text += f"; cell_{edge} gives {max(stated) * 1e12:.1f} ps ({max(stated) / delay - 1:+.1%})"
    return max(stated) >= delay - max(ALLOWED_SHARE * delay, ALLOWED_SECONDS), text


# RUN
def run_deck(cell, name, corner, stimuli, netlists, folder):
    """{stimulus: {output: (delay, edge) or None}} of one deck."""
    netlist = Path(netlists) / f"{name}.spice"
    if not netlist.is_file():
        raise SettlingError(f"{netlist} is missing; run make extract")
    try:
        spice.run(deck(cell, name, netlist, corner, stimuli), folder, "settling")
    except spice.SpiceError as error:
        raise SettlingError(str(error)) from None
    times, waves = read_waves(Path(folder) / "waves.txt", len(stimuli) * len(cell.outputs))
    found = {}
    for number, case in enumerate(stimuli):
        levels = outputs_of(cell, {**dict(case.state), case.pin: int(case.edge == "rise")})
        found[case.stimulus] = {out: last_crossing(case, times, waves[number * len(cell.outputs) + k], corner.vdd,
                                                   levels[out], out)
                                for k, out in enumerate(cell.outputs)}
    return found


def simulate(cases, folder=BUILD, library=None, netlists=EXTRACTED, workers=None):
    """{case: (delay, edge) or None}: the cases of a cell and corner share a transient, CHUNK instances each."""
    library = library if library is not None else library_cells()
    corners = spice.known_corners()
    stimuli = {}
    for case in cases:
        stimuli.setdefault(case.stimulus, case)
    decks = {}
    for case in stimuli.values():
        decks.setdefault((case.cell, case.corner), []).append(case)
    runs = [(name, corner, members[start:start + CHUNK]) for (name, corner), members in decks.items()
            for start in range(0, len(members), CHUNK)]
    workers = workers or int(os.environ.get("ITSEL_JOBS") or len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=min(workers, len(runs))) as pool:
        done = [pool.submit(run_deck, library[name], name, corners[corner], members, netlists,
                            Path(folder) / f"{name}_{corner}_{number}")
                for number, (name, corner, members) in enumerate(runs)]
        found = {}
        for run in done:
            found.update(run.result())
    return {case: found[case.stimulus][case.output] for case in cases}


def sweep(cell, name, corner, slew, load):
    """A case for every related pin, side state, edge and output of a cell at one table point."""
    cases = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            for edge in ("rise", "fall"):
                cases += [Case(name, corner, pin, edge, tuple(zip(others, bits)), slew, load, out)
                          for out in cell.outputs]
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsel.char.settling")
    parser.add_argument("cases", type=Path, nargs="?", help="a TOML file of [[case]] entries")
    parser.add_argument("--sweep", metavar="CELL", help="every pin, side state, edge and output of CELL instead")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--slew-ps", type=float, default=50.0)
    parser.add_argument("--load-ff", type=float, default=4.5)
    args = parser.parse_args(argv)
    if bool(args.cases) == bool(args.sweep):
        parser.error("give a case file or --sweep CELL")
    library = library_cells()
    if args.sweep:
        if args.sweep not in library or not library[args.sweep].function:
            parser.error(f"{args.sweep} is no logic cell of the library")
        cases = sweep(library[args.sweep], args.sweep, args.corner, args.slew_ps * 1e-12, args.load_ff * 1e-15)
    else:
        cases = read_cases(args.cases, library)
    found = simulate(cases, library=library)
    failed = quiet = 0
    for case in cases:
        # In a sweep, a held output that never crosses 50 % has nothing to bound.
        if args.sweep and found[case] is None:
            quiet += 1
            continue
        arcs = arcs_of(liberty_of(case.corner), case.cell, case.output, case.pin)
        passed, text = judge(case, found[case], arcs)
        failed += not passed
        print(f"{'pass' if passed else 'FAIL'} {case.name}: {text}")
    print(f"settling: {len(cases) - failed - quiet} of {len(cases) - quiet} cases pass"
          + (f", {quiet} held outputs never cross 50 %" if quiet else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
