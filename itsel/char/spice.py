import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..layout.library import CONFIG, ROOT, LibraryError, configuration

LIMITS = ROOT / "signoff" / "itsel.limits.toml"
PVT = ROOT / "signoff" / "itsel_pvt.toml"
# Decks print their results as "@ name = value", apart from what meas prints itself.
FIGURE = re.compile(r"^@ ([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", re.MULTILINE)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """The corners that the locked specification names, in its order."""
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners of {path}: {error}") from None
    entries = [c for c in entries if "process" in c]
    if not entries:
        raise SpiceError(f"{path} names no corner")
    for entry in entries:
        missing = [key for key in ("name", "vdd", "temp") if key not in entry]
        if missing:
            raise SpiceError(f"{path}: corner {entry.get('name', '?')} has no {', '.join(missing)}")
    return {c["name"]: Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
            for c in entries}


def known_corners():
    """The specification's corners and the pvt corners that `make pvt` runs."""
    found = corners()
    for name, corner in corners(PVT).items():
        if name in found:
            raise SpiceError(f"{PVT} names corner {name} again")
        found[name] = corner
    return found


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"no model library at {path}")
    return path


def model_section(process):
    """The lines of the kit's .lib section for a process corner, with absolute include paths.

    The section is inlined because ngspice takes several seconds longer to load the same
    models through .lib than through their includes.
    """
    library = model_library()
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif words[:2] == [".endl", process]:
            return lines
        elif inside and words and words[0].lower() == ".include":
            lines.append(f".include {library.parent / words[1]}")
        elif inside and words and not line.startswith("*"):
            lines.append(line)
    raise SpiceError(f"{library} has no complete .lib {process} section")


def gmin(path=CONFIG):
    """The gmin of [spice] options in the configuration, which signoff's runs use as well."""
    try:
        options = configuration(path)["spice"]["options"]
    except (LibraryError, KeyError, TypeError) as error:
        raise SpiceError(f"cannot read [spice] options of {path}: {error}") from None
    found = re.findall(r"(?:^|\s)gmin=(\S+)", options) if isinstance(options, str) else []
    if len(found) != 1:
        raise SpiceError(f"[spice] options of {path} must set gmin once: {options!r}")
    try:
        value = float(found[0])
    except ValueError:
        raise SpiceError(f"[spice] options of {path}: gmin={found[0]} is no number") from None
    if value <= 0:
        raise SpiceError(f"[spice] options of {path}: gmin must be above zero")
    return value


GMIN = gmin()


def header(corner, seed=1, solver="klu"):
    # KLU gave the same figures to the last printed digit on fa_mirror_2 and ran a third faster.
    return "\n".join([
        *model_section(corner.process),
        f".option seed={seed} gmin={GMIN:g}",
        *([f".options {solver}"] if solver else []),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "",
    ])


def run(deck, folder, name, timeout=1800):
    """Run one batch deck in its own folder on one thread; any error fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice ran past {timeout} s") from None
    (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SpiceError(f"{path}: ngspice exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    check(done.stdout + done.stderr, path)
    return done.stdout


# ngspice goes on past a line that it drops with a warning, so a warning fails the run too.
TROUBLE = re.compile(r"\berror\b|warning|failed|singular|aborted", re.IGNORECASE)

# BSIM4's parameter check prints these for bins of the kit's models: Eta0 for the
# pfet_01v8_hvt bin at 0.42 um in the ss corner (sky130_fd_sc_hd__ha_1), and Pdibl1, Pdibl2
# and the A2 clamp in the ff corner at -40 C. The model code itself applies the clamp, in
# signoff's runs as in ours, and the negative values are simulated as they are.
NUMBER = r"-?[0-9.]+(e-?[0-9]+)?"
MODEL_NOTICE = re.compile(rf"Warning: (Eta0|Pdibl1|Pdibl2) = -[0-9.]+(e-?[0-9]+)? is negative\."
                          rf"|Warning: A2 = {NUMBER} is larger than 1\. A2 is set to 1 and A1 is set to 0\.")


def check(output, where):
    """Raise on any ngspice error, warning or failed measure in the output."""
    bad = [line.strip() for line in output.splitlines()
           if TROUBLE.search(line) and not MODEL_NOTICE.fullmatch(line.strip())]
    if bad:
        raise SpiceError(f"{where}: {'; '.join(bad[:3])}")


def echo(name):
    """The control line that prints a vector for figures()."""
    return f'echo "@ {name} = $&{name}"'


def figures(output, names):
    """Values printed by echo(); every name must appear once and be finite."""
    found = {}
    for match in FIGURE.finditer(output):
        name, value = match.groups()
        if name in names:
            if name in found:
                raise SpiceError(f"{name} is printed twice")
            found[name] = value
    values = {}
    for name in names:
        if name not in found:
            raise SpiceError(f"{name} is missing from the output")
        try:
            value = float(found[name])
        except ValueError:
            raise SpiceError(f"{name} is {found[name]!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{name} is {found[name]}")
        values[name] = value
    return values
