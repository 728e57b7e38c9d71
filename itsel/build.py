import argparse
import json
import sys
from pathlib import Path

from .char.verilog import verilog
from .layout import lef
from .layout.gds import write_gds
from .layout.library import ROOT, cells

BUILD = ROOT / "build"
LEF_CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}   # every other kind is CORE


def build_layout(names, library):
    (BUILD / "gds").mkdir(parents=True, exist_ok=True)
    (BUILD / "lef").mkdir(parents=True, exist_ok=True)
    (BUILD / "lef" / f"{lef.TEMPLATE.site}.lef").write_text(lef.site())
    for name in names:
        cell = library[name]
        drawing = cell.draw()
        if drawing.name != name:
            raise ValueError(f"{cell.source} draws {drawing.name} for {name}")
        gds = write_gds(drawing, BUILD / "gds" / f"{name}.gds")
        ports = dict(cell.ports)
        cell_class = LEF_CLASSES.get(cell.kind, "CORE")
        lef.write(gds, name, ports, BUILD / "lef" / f"{name}.lef", cell_class)
        print(f"layout {name}: {drawing.width:.2f} x {drawing.template.height:.2f} um")


def build_verilog(names, library, results):
    """Verilog models whose specify delays come from one corner's characterisation."""
    (BUILD / "verilog").mkdir(parents=True, exist_ok=True)
    try:
        data = json.loads(Path(results).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"cannot read the characterisation results {results}: {error}")
    for name in names:
        cell = library[name]
        if name not in data["cells"]:
            raise SystemExit(f"{results} holds no results for {name}")
        (BUILD / "verilog" / f"{name}.v").write_text(verilog(name, cell, cell.source, data))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsel.build")
    parser.add_argument("step", choices=("layout", "verilog"))
    parser.add_argument("cells", nargs="*", help="default: every cell")
    parser.add_argument("--results", default=str(BUILD / "char" / "tt.json"),
                        help="characterisation results that the specify delays come from")
    args = parser.parse_args(argv)
    library = cells()
    names = args.cells or sorted(library)
    unknown = [n for n in names if n not in library]
    if unknown:
        parser.error(f"unknown cells: {', '.join(unknown)}")
    if args.step == "layout":
        build_layout(names, library)
    else:
        build_verilog(names, library, args.results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
