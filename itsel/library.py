"""The cell families under cells/ and what each declares."""

import dataclasses
import importlib.util
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"


@dataclass(frozen=True)
class Cell:
    ports: tuple                                     # (name, direction) in schematic order
    draw: object
    function: dict = field(default_factory=dict)     # output -> expression in ! & | ^ and parentheses
    kind: str = "logic"                              # logic, tie, tap or fill
    source: str = ""                                 # family source, set when loaded

    @property
    def inputs(self):
        return [name for name, direction in self.ports if direction == "input"]

    @property
    def outputs(self):
        return [name for name, direction in self.ports if direction == "output"]


def load_family(path):
    spec = importlib.util.spec_from_file_location(f"itsel_family_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not isinstance(getattr(module, "CELLS", None), dict):
        raise ValueError(f"{path} declares no CELLS")
    return module


def cells(root=CELLS_DIR):
    """Every cell of every family, by name."""
    root = Path(root)
    found = {}
    for path in sorted(Path(root).glob("*/*.py")):
        if path.stem != path.parent.name:
            continue
        for name, cell in load_family(path).CELLS.items():
            if name in found:
                raise ValueError(f"cell {name} is declared twice")
            found[name] = dataclasses.replace(cell, source=str(path.relative_to(root.parent)))
    if not found:
        raise ValueError(f"no cell families under {root}")
    return found
