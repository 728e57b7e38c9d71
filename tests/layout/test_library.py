import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, ROOT
from itsel.layout import library as loader

LIBRARY_CASES = CASES / "library"


# THE ONE LIST
def test_the_list_keeps_the_configuration_order():
    config = tomllib.loads((ROOT / "signoff" / "itsel.toml").read_text())
    assert loader.names() == config["library"]["cells"]
    assert loader.names(LIBRARY_CASES / "order.toml") == ["tap", "inv_4", "fill_1"]


@pytest.mark.parametrize("case, message", [
    ("duplicate.toml", "names inv_4 more than once"),
    ("empty.toml", "must be a list of cell names"),
    ("not_names.toml", "must be a list of cell names"),
    ("no_cells.toml", "has no \\[library\\] cells"),
    ("garbled.toml", "garbled.toml: "),
    ("missing.toml", "cannot read"),
])
def test_a_bad_list_fails(case, message):
    with pytest.raises(loader.LibraryError, match=message):
        loader.names(LIBRARY_CASES / case)


def test_every_listed_cell_is_declared_and_no_other(library):
    assert list(library) != [] and set(library) == set(loader.names())


def family(root, name, cells):
    folder = root / name
    folder.mkdir(parents=True)
    entries = ", ".join(f'"{cell}": Cell(ports=(), draw=None, kind="{kind}")' for cell, kind in cells)
    (folder / f"{name}.py").write_text(f"from itsel.layout.library import Cell\n\nCELLS = {{{entries}}}\n")


def config(path, cells):
    path.write_text("[library]\ncells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]\n")
    return path


def test_a_family_and_its_list_load(tmp_path):
    family(tmp_path / "cells", "fill", [("fill_1", "fill"), ("fill_2", "fill")])
    found = loader.cells(tmp_path / "cells", config(tmp_path / "lib.toml", ["fill_2", "fill_1"]))
    assert set(found) == {"fill_1", "fill_2"} and found["fill_1"].source == "cells/fill/fill.py"


def test_a_declared_cell_missing_from_the_list_fails(tmp_path):
    family(tmp_path / "cells", "fill", [("fill_1", "fill"), ("fill_2", "fill")])
    with pytest.raises(loader.LibraryError, match="fill_2 declared under .* but not in \\[library\\] cells"):
        loader.cells(tmp_path / "cells", config(tmp_path / "lib.toml", ["fill_1"]))


def test_a_listed_cell_that_no_family_declares_fails(tmp_path):
    family(tmp_path / "cells", "fill", [("fill_1", "fill")])
    with pytest.raises(loader.LibraryError, match="lists fill_8, which no family"):
        loader.cells(tmp_path / "cells", config(tmp_path / "lib.toml", ["fill_1", "fill_8"]))


def test_an_unknown_kind_fails(tmp_path):
    family(tmp_path / "cells", "fill", [("fill_1", "filler")])
    with pytest.raises(loader.LibraryError, match="kind 'filler' is none of"):
        loader.cells(tmp_path / "cells", config(tmp_path / "lib.toml", ["fill_1"]))


# WHAT THE FLOW READS
def command(*args):
    return subprocess.run([sys.executable, "-m", "itsel.layout.library", *args], cwd=ROOT, capture_output=True,
                          text=True)


def test_the_flow_reads_the_list_and_the_fillers(library):
    assert command().stdout.split() == loader.names()
    fillers = command("--kind", "fill").stdout.split()
    assert fillers == [name for name in loader.names() if library[name].kind == "fill"]
    assert fillers == ["fill_1", "fill_2", "fill_4"]


@pytest.mark.parametrize("cells, fillers, message", [
    ("", "fill_1", "ITSEL_CELLS is empty"),
    ("inv_4 fill_1", "", "ITSEL_FILL_CELLS is empty"),
])
def test_the_platform_refuses_an_empty_list(cells, fillers, message):
    done = subprocess.run(["make", "-f", "block/platform.mk", f"ITSEL_CELLS={cells}", f"ITSEL_FILL_CELLS={fillers}"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and message in done.stderr


def test_the_platform_takes_the_list_that_it_is_given():
    done = subprocess.run(["make", "-f", "block/platform.mk", "ITSEL_CELLS=inv_4 fill_1", "ITSEL_FILL_CELLS=fill_1",
                           "-p"], cwd=ROOT, capture_output=True, text=True)
    assert "GDS_FILES = " in done.stdout and "is empty" not in done.stderr
    assert "FILL_CELLS = $(ITSEL_FILL_CELLS)" in done.stdout


def test_the_cell_entries_come_by_name():
    found = loader.entries()
    assert found["tap"]["bench"] == "tap_leakage" and found["mux2i_tg_2"]["ports"] == "A B S Y VDD VSS"
    assert set(found) == set(loader.names())


@pytest.mark.parametrize("case, message", [("garbled.toml", "garbled.toml: "), ("missing.toml", "cannot read")])
def test_cell_entries_of_a_bad_configuration_fail(case, message):
    with pytest.raises(loader.LibraryError, match=message):
        loader.entries(LIBRARY_CASES / case)
