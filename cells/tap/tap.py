"""Well tap: the template's tap strips under both rails, one site wide."""

from itsel.draw import CellLayout
from itsel.library import Cell


def draw():
    cell = CellLayout(name="tap", ports=())
    cell.frame(cell.template.site_width)
    return cell


CELLS = {"tap": Cell(ports=(), draw=draw, kind="tap")}
