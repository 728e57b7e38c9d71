import ast

import pytest

from conftest import ROOT

PARTS = ("layout", "char", "study")


def imported_parts(path, source=None):
    """The parts of itsel that a module imports, absolute or relative."""
    package = path.relative_to(ROOT).with_suffix("").parts[:-1]
    found = set()
    for node in ast.walk(ast.parse(path.read_text() if source is None else source)):
        if isinstance(node, ast.ImportFrom):
            base = list(package[:len(package) - node.level + 1]) if node.level else []
            names = base + (node.module.split(".") if node.module else [])
            targets = [names + [alias.name] for alias in node.names]
        elif isinstance(node, ast.Import):
            targets = [alias.name.split(".") for alias in node.names]
        else:
            continue
        found |= {target[1] for target in targets if len(target) > 1 and target[0] == "itsel" and target[1] in PARTS}
    return found


def higher(path, part, source=None):
    return sorted(imported_parts(path, source) - set(PARTS[:PARTS.index(part) + 1]))


@pytest.mark.parametrize("part", PARTS)
def test_no_part_imports_one_above_it(part):
    modules = sorted((ROOT / "itsel" / part).glob("*.py"))
    assert modules
    assert {str(path.relative_to(ROOT)): higher(path, part) for path in modules if higher(path, part)} == {}


def test_cells_and_signoff_benches_stay_below_the_study():
    paths = [*(ROOT / "cells").glob("*/*.py"), *(ROOT / "benches").glob("*.py")]
    assert {str(path.relative_to(ROOT)): sorted(imported_parts(path) & {"study"}) for path in paths
            if "study" in imported_parts(path)} == {}
    assert all(imported_parts(path) <= {"layout"} for path in (ROOT / "cells").glob("*/*.py"))


@pytest.mark.parametrize("source, part, found", [
    ("from ..study import report\n", "char", ["study"]),
    ("from ..char.spice import Corner\n", "layout", ["char"]),
    ("import itsel.study.datasheet\n", "layout", ["study"]),
    ("from itsel import char\n", "layout", ["char"]),
    ("from . import spice\nfrom ..layout import lef\n", "char", []),
])
def test_an_import_from_above_is_found(source, part, found):
    assert higher(ROOT / "itsel" / part / "probe.py", part, source) == found
