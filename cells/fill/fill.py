from itsel.layout.draw import CellLayout
from itsel.layout.library import Cell

SITES = (1, 2, 4)


def draw(sites):
    cell = CellLayout(name=f"fill_{sites}", ports=())
    cell.frame(sites * cell.template.site_width)
    return cell


CELLS = {f"fill_{sites}": Cell(ports=(), draw=lambda sites=sites: draw(sites), kind="fill")
         for sites in SITES}
