# ==============================================================================
# rules.py : latch-up tie distance and wide-metal spacing on a GDS
# ==============================================================================
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Rules, from the kit's design rules (LU.b, M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
# ------------------------------------------------------------------------------
TIE_REACH = 20.0

#               metals                                           wider than  run above  space
WIDE_SPACING = [
    (("Metal1",),                                                0.3,        1.0,       0.22),
    (("Metal1",),                                                10.0,       10.0,      0.6),
    (("Metal2", "Metal3", "Metal4", "Metal5"),                   0.39,       1.0,       0.24),
    (("Metal2", "Metal3", "Metal4", "Metal5"),                   10.0,       10.0,      0.6),
    (("TopMetal2",),                                             5.0,        50.0,      5.0),
]

EPSILON = 0.0005
PRECISION = 1e-5      # gdstk rounds boolean and offset results to 1 nm unless told


def kit_layers(path=None):
    """Layer name (Metal1.drawing) to (layer, datatype), from the kit's layer table."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuntimeError("PDK_ROOT is not set, so the kit's layer table can't be read")
        path = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].strip().split("/")
            layers[name.strip()] = (int(layer), int(datatype))
    for needed in ("Activ.drawing", "pSD.drawing", "NWell.drawing", "Metal1.drawing", "TopMetal2.drawing"):
        if needed not in layers:
            raise RuntimeError(f"the kit's layer table has no {needed}")
    return layers


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
def flat_polygons(path):
    """Every polygon of the single top cell, flattened, by (layer, datatype)."""
    if not Path(path).is_file():
        raise RuntimeError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise RuntimeError(f"{path}: not a readable GDS ({error})") from None
    tops = [cell for cell in library.top_level() if cell.name != "$$$CONTEXT_INFO$$$"]
    if len(tops) != 1:
        raise RuntimeError(f"{path}: {len(tops)} top cells, expected one")
    shapes = {}
    for polygon in tops[0].get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return tops[0].name, shapes


def boolean(first, second, operation):
    return gdstk.boolean(first, second, operation, precision=PRECISION)


def merged(polygons):
    return boolean(polygons, [], "or") if polygons else []


def opened(polygons, width):
    """The parts of the shapes wider than width, a square of that size rolled inside."""
    shrunk = gdstk.offset(polygons, -(width / 2 + EPSILON), join="miter", use_union=True, precision=PRECISION)
    return gdstk.offset(shrunk, width / 2 + EPSILON, join="miter", use_union=True,
                        precision=PRECISION) if shrunk else []


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def tie_distance(shapes, layers):
    """Spots of N+ active outside the n-well more than 20 um from a substrate tie."""
    def get(name):
        return shapes.get(layers[name], [])
    active, implant, well = merged(get("Activ.drawing")), merged(get("pSD.drawing")), merged(get("NWell.drawing"))
    outside = boolean(active, well, "not") if active else []
    n_plus = boolean(outside, implant, "not") if outside else []
    ties = boolean(outside, implant, "and") if outside and implant else []
    if not n_plus:
        return []
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=1e-4, use_union=True,
                         precision=PRECISION) if ties else []
    far = boolean(n_plus, reach, "not") if reach else n_plus
    faults = []
    for polygon in far:
        if polygon.area() > 1e-6:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            faults.append(f"LU.b: N+ active at ({x0:.2f}, {y0:.2f})..({x1:.2f}, {y1:.2f}) is more than "
                          f"{TIE_REACH:g} um from a substrate tie")
    return faults


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def edges(polygon):
    """Axis-parallel edges of a polygon, each with its outward normal."""
    points = [tuple(point) for point in polygon.points]
    for index, start in enumerate(points):
        end = points[(index + 1) % len(points)]
        horizontal, vertical = abs(start[1] - end[1]) < 1e-9, abs(start[0] - end[0]) < 1e-9
        if horizontal == vertical:
            continue  # Manhattan layouts only; a 45-degree edge is left to the kit's deck
        middle = ((start[0] + end[0]) / 2, (start[1] + end[1]) / 2)
        normal = (0, 1) if horizontal else (1, 0)
        if gdstk.inside([(middle[0] + normal[0] * 1e-3, middle[1] + normal[1] * 1e-3)], [polygon])[0]:
            normal = (-normal[0], -normal[1])
        yield start, end, normal


def strip(start, end, normal, near, far):
    """Rectangle beside an edge, from near to far along its outward normal."""
    corners = [(x + normal[0] * depth, y + normal[1] * depth) for x, y in (start, end) for depth in (near, far)]
    xs, ys = [corner[0] for corner in corners], [corner[1] for corner in corners]
    return gdstk.rectangle((min(xs), min(ys)), (max(xs), max(ys)))


def wide_spacing(shapes, layers, metal, width, run, space):
    """Spots where metal lies closer than space beside a line wider than width, over a run above run."""
    metal_shapes = merged(shapes.get(layers[f"{metal}.drawing"], []))
    faults = []
    for wide in opened(metal_shapes, width):
        for start, end, normal in edges(wide):
            horizontal = normal[0] == 0
            # Only the parts of the edge that border empty space, not the rest of the same shape
            for piece in boolean(strip(start, end, normal, 0, 0.002), metal_shapes, "not"):
                (px0, py0), (px1, py1) = piece.bounding_box()
                edge = ((px0, start[1]), (px1, start[1])) if horizontal else ((start[0], py0), (start[0], py1))
                for near in boolean(strip(*edge, normal, 0.002, space - EPSILON), metal_shapes, "and"):
                    (nx0, ny0), (nx1, ny1) = near.bounding_box()
                    along = nx1 - nx0 if horizontal else ny1 - ny0
                    if along <= run + EPSILON:
                        continue
                    gap = min(abs(ny0 - start[1]), abs(ny1 - start[1])) if horizontal else \
                        min(abs(nx0 - start[0]), abs(nx1 - start[0]))
                    faults.append(f"{metal} wide spacing: {gap:.3f} um beside a line wider than {width:g} um "
                                  f"over a {along:.2f} um run at ({nx0:.2f}, {ny0:.2f}), needs {space:g} um")
    return faults


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def check(path, layers=None):
    layers = layers or kit_layers()
    _, shapes = flat_polygons(path)
    faults = tie_distance(shapes, layers)
    for metals, width, run, space in WIDE_SPACING:
        for metal in metals:
            faults += wide_spacing(shapes, layers, metal, width, run, space)
    return faults


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 layout/rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        faults = check(argv[0])
    except RuntimeError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(f"rules: {fault}")
    print(f"rules: {argv[0]}: {len(faults)} violations of LU.b and wide-metal spacing")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
