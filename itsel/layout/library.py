import argparse
import dataclasses
import importlib.util
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS_DIR = ROOT / "cells"
# signoff needs the library's cells in its configuration, so [library] cells there is the
# one list, and everything else reads it through names().
CONFIG = ROOT / "signoff" / "itsel.toml"
KINDS = ("logic", "tie", "tap", "fill")


class LibraryError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    ports: tuple                                     # (name, direction) in schematic order
    draw: object
    function: dict = field(default_factory=dict)     # output -> expression in ! & | ^ and parentheses
    kind: str = "logic"                              # logic, tie, tap or fill
    kit: tuple = ()                                  # the kit's function, and our pins by the kit's names
    source: str = ""                                 # family source, set when loaded

    @property
    def inputs(self):
        return [name for name, direction in self.ports if direction == "input"]

    @property
    def outputs(self):
        return [name for name, direction in self.ports if direction == "output"]


def configuration(config=CONFIG):
    try:
        return tomllib.loads(Path(config).read_text())
    except OSError as error:
        raise LibraryError(f"cannot read {config}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{config}: {error}") from None


def names(config=CONFIG):
    """The library's cells, in the order that the configuration lists them."""
    try:
        listed = configuration(config)["library"]["cells"]
    except (KeyError, TypeError):
        raise LibraryError(f"{config} has no [library] cells") from None
    if not isinstance(listed, list) or not listed or not all(isinstance(name, str) and name for name in listed):
        raise LibraryError(f"{config}: [library] cells must be a list of cell names")
    twice = sorted({name for name in listed if listed.count(name) > 1})
    if twice:
        raise LibraryError(f"{config}: [library] cells names {', '.join(twice)} more than once")
    return listed


def entries(config=CONFIG):
    """The configuration's [[cell]] entries, by name."""
    return {entry.get("name"): entry for entry in configuration(config).get("cell", [])}


def load_family(path):
    spec = importlib.util.spec_from_file_location(f"itsel_family_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not isinstance(getattr(module, "CELLS", None), dict):
        raise LibraryError(f"{path} declares no CELLS")
    return module


def cells(root=CELLS_DIR, config=CONFIG):
    """Every cell of every family, by name, after checking the families against the list."""
    root = Path(root)
    listed = names(config)
    found = {}
    for path in sorted(root.glob("*/*.py")):
        if path.stem != path.parent.name:
            continue
        for name, cell in load_family(path).CELLS.items():
            if name in found:
                raise LibraryError(f"cell {name} is declared twice")
            if cell.kind not in KINDS:
                raise LibraryError(f"{name}: kind {cell.kind!r} is none of {', '.join(KINDS)}")
            found[name] = dataclasses.replace(cell, source=str(path.relative_to(root.parent)))
    if not found:
        raise LibraryError(f"no cell families under {root}")
    unlisted = [name for name in found if name not in listed]
    if unlisted:
        raise LibraryError(f"{', '.join(unlisted)} declared under {root} but not in [library] cells of {config}")
    missing = [name for name in listed if name not in found]
    if missing:
        raise LibraryError(f"{config} lists {', '.join(missing)}, which no family under {root} declares")
    return found


# block/flow.sh reads the list and the fillers here.
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsel.layout.library")
    parser.add_argument("--kind", choices=KINDS, help="only cells of this kind, which loads the families")
    args = parser.parse_args(argv)
    try:
        listed = names()
        if args.kind:
            library = cells()
            listed = [name for name in listed if library[name].kind == args.kind]
    except LibraryError as error:
        print(f"library: {error}", file=sys.stderr)
        return 1
    print(" ".join(listed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
