from itsel.layout.draw import CellLayout
from itsel.layout.library import Cell


def draw():
    cell = CellLayout(name="tap", ports=())
    cell.frame(cell.template.site_width)
    return cell


CELLS = {"tap": Cell(ports=(), draw=draw, kind="tap")}
