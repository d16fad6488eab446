"""LEF abstract of a drawn cell: its size, a pin for each labelled port and obstructions over the rest of the metal."""

import klayout.db as kdb

from kirlo.tech import LAYERS, DBU

LEF_LAYERS = ["li1", "met1", "met2", "met3", "met4", "met5"]


def _um(value):
    return f"{value * DBU:.3f}"


def _rectangles(region):
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            box = part.bbox()
            if part.area() != box.area():
                raise ValueError(f"metal shape that is not Manhattan: {polygon}")
            yield box


def pin_shapes(cell, layout, ports, internal=()):
    """Every labelled metal polygon of each port, by layer: {port: {layer: Region}}. Labels in internal name
    inner nets and are passed over."""
    shapes = {port: {} for port in ports}
    for layer in LEF_LAYERS:
        label = layout.find_layer(*LAYERS[layer + ".label"]) if layer + ".label" in LAYERS else None
        drawing = layout.find_layer(*LAYERS[layer])
        if label is None or drawing is None:
            continue
        metal = kdb.Region(cell.begin_shapes_rec(drawing))
        metal.merge()
        for text in cell.shapes(label).each():
            if not text.is_text():
                continue
            name = text.text.string
            if name in internal:
                continue
            if name not in shapes:
                raise ValueError(f"label {name!r} on {layer} is not a port of {cell.name}")
            point = kdb.Point(text.text.x, text.text.y)
            hit = metal.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            if hit.is_empty():
                raise ValueError(f"label {name!r} on {layer} sits on no {layer}")
            shapes[name].setdefault(layer, kdb.Region()).insert(hit)
    missing = [port for port in ports if not shapes[port]]
    if missing:
        raise ValueError(f"{cell.name}: ports without a labelled shape: {' '.join(missing)}")
    return shapes


def lef_text(layout, cell, ports, uses=None, internal=()):
    uses = uses or {}
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{cell.name} must have its lower-left corner at the origin, not {box.p1}")
    pins = pin_shapes(cell, layout, ports, internal)
    lines = [
        f"# {cell.name}, written by kirlo.views.lef from its drawn cell (make lef)",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for port in ports:
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {uses.get(port, 'SIGNAL')} ;", "    PORT"]
        for layer in LEF_LAYERS:
            if layer in pins[port]:
                lines.append(f"      LAYER {layer} ;")
                for rect in _rectangles(pins[port][layer]):
                    lines.append(f"        RECT {_um(rect.left)} {_um(rect.bottom)} {_um(rect.right)} {_um(rect.top)} ;")
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for layer in LEF_LAYERS:
        index = layout.find_layer(*LAYERS[layer])
        if index is None:
            continue
        rest = kdb.Region(cell.begin_shapes_rec(index))
        for port in ports:
            if layer in pins[port]:
                rest -= pins[port][layer]
        rest.merge()
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {layer} ;")
        for rect in _rectangles(rest):
            lines.append(f"      RECT {_um(rect.left)} {_um(rect.bottom)} {_um(rect.right)} {_um(rect.top)} ;")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(canvas, ports, path, uses=None):
    text = lef_text(canvas.layout, canvas.cell, ports, uses, canvas.internal)
    with open(path, "w") as handle:
        handle.write(text)
    return text
