from pathlib import Path

import klayout.db as kdb

from .gds import LAYERS
from .template import TEMPLATE

ROUTING = ("li1", "met1")
CONDUCTORS = ("diff", "poly", "licon", "li1", "mcon", "met1")
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


class LefError(ValueError):
    pass


def _fmt(value):
    return f"{value:.3f}"


def read_gds(path, name):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: unreadable GDS ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{path}: no cell {name}")
    return layout, cell


def _shapes(layout, cell, layer, required=True):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        if required:
            raise LefError(f"{cell.name}: no shapes on {layer} {LAYERS[layer]}")
        return []
    return [s for s in cell.each_shape(index)]


def _components(boxes, vias):
    """Connected groups of (layer, box), joining touching boxes and boxes tied by an mcon."""
    parent = list(range(len(boxes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def join(i, j):
        parent[find(i)] = find(j)

    for i, (layer_i, box_i) in enumerate(boxes):
        for j in range(i + 1, len(boxes)):
            layer_j, box_j = boxes[j]
            if layer_i == layer_j and box_i.touches(box_j):
                join(i, j)
    for via in vias:
        tied = [i for i, (_, box) in enumerate(boxes) if box.overlaps(via)]
        for i in tied[1:]:
            join(tied[0], i)
    groups = {}
    for i in range(len(boxes)):
        groups.setdefault(find(i), []).append(i)
    return list(groups.values())


def _label_points(layout, cell):
    points = {}
    for layer in ROUTING:
        index = layout.find_layer(*LAYERS[f"{layer}.label"])
        if index is None:
            continue
        for shape in cell.each_shape(index):
            if shape.is_text():
                points.setdefault(shape.text.string, []).append((layer, shape.text.trans.disp))
    return points


def abstract(gds, name, ports):
    """Pins and obstructions of one cell; ports maps each signal pin to its direction."""
    layout, cell = read_gds(gds, name)
    boundary = _shapes(layout, cell, "boundary")
    if len(boundary) != 1:
        raise LefError(f"{name}: needs exactly one boundary shape, found {len(boundary)}")
    box = boundary[0].box
    scale = layout.dbu
    width, height = box.width() * scale, box.height() * scale
    if abs(height - TEMPLATE.height) > 1e-6:
        raise LefError(f"{name}: height {height} is not the template's {TEMPLATE.height}")

    boxes = []
    for layer in ROUTING:
        for shape in _shapes(layout, cell, layer):
            if not shape.is_box():
                raise LefError(f"{name}: {layer} shape {shape} is not a rectangle")
            boxes.append((layer, shape.box))
    vias = [s.box for s in _shapes(layout, cell, "mcon")]

    labels = _label_points(layout, cell)
    wanted = set(ports) | set(SUPPLY_USE)
    missing = wanted - set(labels)
    if missing:
        raise LefError(f"{name}: no label for {', '.join(sorted(missing))}")
    unknown = set(labels) - wanted
    if unknown:
        raise LefError(f"{name}: labels {', '.join(sorted(unknown))} are no port")

    pins, obstructions = {}, []
    for group in _components(boxes, vias):
        nets = {net for net, points in labels.items() for layer, point in points
                for i in group if boxes[i][0] == layer and boxes[i][1].contains(point)}
        if len(nets) > 1:
            raise LefError(f"{name}: {', '.join(sorted(nets))} are shorted")
        target = pins.setdefault(nets.pop(), []) if nets else obstructions
        target.extend(boxes[i] for i in group)
    for net in wanted - set(pins):
        raise LefError(f"{name}: label {net} is on no {' or '.join(ROUTING)} shape")

    inside = kdb.Box(box.left, box.bottom, box.right, box.top)
    rail = round(TEMPLATE.rail_m1_width / 2 / scale)
    for net, shapes in pins.items():
        limit = inside.enlarged(0, rail) if net in SUPPLY_USE else inside
        for layer, shape in shapes:
            if not limit.contains(shape.p1) or not limit.contains(shape.p2):
                raise LefError(f"{name}: pin {net} has {layer} {shape} outside the cell")
    return width, height, pins, obstructions, scale


def antenna(gds, name, ports):
    """Gate and diffusion area in um^2 that each signal pin reaches through the drawn layers."""
    layout, cell = read_gds(gds, name)
    extraction = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    # CONNECTIVITY
    # Absent layers are created empty, because make_layer given no index reads the
    # layout's first layer.
    layers = {n: extraction.make_layer(layout.layer(*LAYERS[n]), n) for n in CONDUCTORS}
    gates = layers["poly"] & layers["diff"]
    islands = layers["diff"] - layers["poly"]
    extraction.register(islands, "islands")
    stack = [islands, layers["poly"], layers["licon"], layers["li1"], layers["mcon"], layers["met1"]]
    for region in stack:
        extraction.connect(region)
    extraction.connect(islands, layers["licon"])
    for lower, upper in zip(stack[1:], stack[2:]):
        extraction.connect(lower, upper)
    extraction.extract_netlist()

    # NET OF EACH LABEL
    owners, nets = {}, {}
    for text, points in _label_points(layout, cell).items():
        for layer, point in points:
            net = extraction.probe_net(layers[layer], point)
            if net is None:
                raise LefError(f"{name}: label {text} is on no {layer} shape")
            owners.setdefault(net.cluster_id, set()).add(text)
            if text in ports:
                nets.setdefault(text, {})[net.cluster_id] = net
    for texts in owners.values():
        if len(texts) > 1:
            raise LefError(f"{name}: {', '.join(sorted(texts))} are shorted")

    # AREAS
    unit = layout.dbu ** 2
    areas = {}
    for pin, direction in ports.items():
        found = list(nets.get(pin, {}).values())
        if not found:
            raise LefError(f"{name}: no label for {pin}")
        if len(found) > 1:
            raise LefError(f"{name}: labels of {pin} sit on {len(found)} unconnected shapes")
        net = found[0]
        gate = (gates & extraction.shapes_of_net(net, layers["poly"], True)).area() * unit
        diffusion = extraction.shapes_of_net(net, islands, True).area() * unit
        if direction == "output" and not diffusion:
            raise LefError(f"{name}: output {pin} reaches no diffusion")
        if not gate and not diffusion:
            raise LefError(f"{name}: pin {pin} reaches no gate or diffusion")
        areas[pin] = (round(gate, 6), round(diffusion, 6))
    return areas


def _antenna_lines(gate, diffusion):
    lines = []
    if gate:
        lines.append(f"    ANTENNAGATEAREA {gate:.6f} ;")
    if diffusion:
        lines.append(f"    ANTENNADIFFAREA {diffusion:.6f} ;")
    return lines


def macro(gds, name, ports, cell_class="CORE"):
    width, height, pins, obstructions, scale = abstract(gds, name, ports)
    areas = antenna(gds, name, ports)
    lines = [
        "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
        f"MACRO {name}",
        f"  CLASS {cell_class} ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {_fmt(width)} BY {_fmt(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {TEMPLATE.site} ;",
    ]
    order = [p for p in ports] + list(SUPPLY_USE)
    for net in order:
        if net in SUPPLY_USE:
            lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {SUPPLY_USE[net]} ;",
                      "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"  PIN {net}", f"    DIRECTION {DIRECTIONS[ports[net]]} ;", "    USE SIGNAL ;"]
            lines += _antenna_lines(*areas[net])
        lines.append("    PORT")
        lines += _geometry(pins[net], scale, "      ")
        lines += ["    END", f"  END {net}"]
    if obstructions:
        lines.append("  OBS")
        lines += _geometry(obstructions, scale, "    ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _rectangles(boxes):
    """Non-overlapping rectangles that cover the union of the boxes."""
    region = kdb.Region()
    for box in boxes:
        region.insert(box)
    rects = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"shape {piece} is not Manhattan")
            box = piece.bbox()
            rects.append((box.left, box.bottom, box.right, box.top))
    return sorted(rects)


def _geometry(shapes, scale, indent):
    lines = []
    for layer in ROUTING:
        rects = _rectangles(s for lay, s in shapes if lay == layer)
        if rects:
            lines.append(f"{indent}LAYER {layer} ;")
            lines += [f"{indent}  RECT {' '.join(_fmt(v * scale) for v in r)} ;" for r in rects]
    return lines


def site():
    t = TEMPLATE
    return "\n".join([
        "VERSION 5.7 ;",
        f"SITE {t.site}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_fmt(t.site_width)} BY {_fmt(t.height)} ;",
        f"END {t.site}",
        "",
        "END LIBRARY",
        "",
    ])


def write(gds, name, ports, path, cell_class="CORE"):
    Path(path).write_text(macro(gds, name, ports, cell_class))
    return path
