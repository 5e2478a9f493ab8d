# ==============================================================================
# core.py : layout of the Bhasel core, opamp and CMFB
# ==============================================================================
import json
import os
import subprocess
import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Device sizes, as in circuit/ota.spice and circuit/cmfb.spice
# ------------------------------------------------------------------------------
#          name     type    drain       gate     source      w      l     ng
MOS = [
    ("XM0",   "pmos", "tail",     "vbp",   "vdd",      114,   1,    12),
    ("XM1p",  "pmos", "fn",       "gp",    "tail",     160,   0.3,  16),
    ("XM1n",  "pmos", "fp",       "gn",    "tail",     160,   0.3,  16),
    ("XMkp",  "pmos", "fp",       "v2",    "tail",     20,    0.3,  2),
    ("XMkn",  "pmos", "fn",       "v2",    "tail",     20,    0.3,  2),
    ("XM3p",  "nmos", "fp",       "vbn",   "vss",      74.4,  1,    8),
    ("XM3n",  "nmos", "fn",       "vbn",   "vss",      74.4,  1,    8),
    ("XM5p",  "nmos", "op",       "vbnc",  "fp",       20,    0.5,  4),
    ("XM5n",  "nmos", "on",       "vbnc",  "fn",       20,    0.5,  4),
    ("XM6p",  "pmos", "op",       "vbp",   "vdd",      25.5,  1,    3),
    ("XM6n",  "pmos", "on",       "vbp",   "vdd",      25.5,  1,    3),
    ("XMjt",  "nmos", "jt",       "vbn",   "vss",      9.3,   1,    1),
    ("XMja",  "nmos", "vinj",     "vcmfb", "jt",       30,    1,    4),
    ("XMjb",  "nmos", "jd",       "vcmb",  "jt",       30,    1,    4),
    ("XMdd",  "pmos", "jd",       "jd",    "vdd",      12,    1,    2),
    ("XMd",   "pmos", "vinj",     "vinj",  "vdd",      12,    1,    2),
    ("XM4p",  "pmos", "fp",       "vinj",  "vdd",      42,    1,    8),
    ("XM4n",  "pmos", "fn",       "vinj",  "vdd",      42,    1,    8),
    ("XM7p",  "pmos", "outp",     "op",    "vdd",      90,    0.3,  9),
    ("XM7n",  "pmos", "outn",     "on",    "vdd",      90,    0.3,  9),
    ("XM8p",  "nmos", "outp",     "g8p",   "vss",      27.9,  1,    3),
    ("XM8n",  "nmos", "outn",     "g8n",   "vss",      27.9,  1,    3),
    ("XMbp",  "nmos", "g8p",      "vdd",   "vbn",      0.15,  6,     1),
    ("XMbn",  "nmos", "g8n",      "vdd",   "vbn",      0.15,  6,     1),
    ("XSgp",  "nmos", "g8p",      "pr",    "vbn",      4,     0.13, 1),
    ("XSgn",  "nmos", "g8n",      "pr",    "vbn",      4,     0.13, 1),
    ("XMr0",  "pmos", "tail_ref", "vbp",   "rs",       9.5,   1,    1),
    ("XMr1",  "pmos", "rs",       "vbp",   "vdd",      9.5,   1,    1),
    ("XMrp",  "pmos", "fr",       "vss",   "tail_ref", 6.67,  0.3,  1),
    ("XMrn",  "pmos", "fr",       "vss",   "tail_ref", 6.67,  0.3,  1),
    ("XMrd",  "nmos", "fr",       "fr",    "vss",      10,    1,    1),
    ("XS1n",  "nmos", "st",       "ph1",   "tail",     4,     1,    1),
    ("XS1p",  "pmos", "st",       "ph1b",  "tail",     4,     0.3,  1),
    ("XS2n",  "nmos", "st",       "ph2",   "tail_ref", 4,     1,    1),
    ("XS2p",  "pmos", "st",       "ph2b",  "tail_ref", 4,     0.3,  1),
    ("XS3n",  "nmos", "sb",       "ph1",   "vcmfb",    2,     0.13, 1),
    ("XS3p",  "pmos", "sb",       "ph1b",  "vcmfb",    4,     0.13, 1),
    ("XS4n",  "nmos", "sb",       "ph2",   "vcmb",     2,     0.13, 1),
    ("XS4p",  "pmos", "sb",       "ph2b",  "vcmb",     4,     0.13, 1),
    ("XSop",  "pmos", "op",       "prb",   "on",       20,    0.13, 2),
]

#          name     top     bottom   w = l
CAPS = [
    ("XCcp",  "op",   "zp",    51.6),
    ("XCcn",  "on",   "zn",    51.6),
    ("XCcm",  "tail", "vcmfb", 25.8),
    ("XCs",   "st",   "sb",    36.5),
    ("XCbp",  "g8p",  "op",    18.3),
    ("XCbn",  "g8n",  "on",    18.3),
]

#          name     ends             w     l
RESISTORS = [
    ("XRzp",  ("zp", "outp"),  2,    5.4),
    ("XRzn",  ("zn", "outn"),  2,    5.4),
]

PORTS = ["vdd", "vss", "gp", "gn", "outp", "outn", "tail", "tail_ref", "vcmb", "vbp",
         "vbn", "vbnc", "v2", "ph1", "ph1b", "ph2", "ph2b", "prb", "pr"]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The PMOS row lies above a routing channel and the NMOS row, resistors and
# capacitors below it. Gates face the channel. Each net has one Metal4 rail in
# the channel, reached by Metal3 straps from the PMOS row and Metal5 straps
# from the NMOS row, so no two straps ever cross.
PMOS_ROW = ["XM7p", "XM6p", "XM4p", "XMkp", "pair", "replica", "XMr0", "XMr1", "XM0",
            "XMkn", "XM4n", "XM6n", "XM7n", "XMd", "XMdd", "XS1p", "XS2p", "XS3p", "XS4p", "XSop"]
NMOS_ROW = ["XM8p", "XM3p", "XM5p", "XRzp", "XMjt", "XMja", "XMjb", "XMrd", "XM5n", "XM3n",
            "XM8n", "XRzn", "XS1n", "XS2n", "XS3n", "XS4n", "XMbp", "XMbn", "XSgp", "XSgn",
            "XCcp", "XCcn", "XCbp", "XCbn", "XCcm", "XCs"]

# Common-centroid order of the input pair in two-finger units, A for XM1p
PAIR_ORDER = "ABBA"

GAP         = 1.4       # between blocks
STRAP_PITCH = 0.9
STRAP_WIDTH = 0.3
BUS_PITCH   = 0.7
BUS_WIDTH   = 0.3
RAIL_WIDTH  = 0.3
RAIL_SPACE  = 0.5
SUPPLY_RAIL = 1.2
TAP_HEIGHT  = 0.6
VIA         = 0.19
PAD         = 0.4       # Metal2 to Metal5 landing, 0.16 um2 against the 0.144 um2 minimum
M1_PAD      = 0.29

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"


# ==============================================================================
# Kit PCells, made by KLayout
# ==============================================================================
def make_pcells(spec_path, out_path):
    """Runs inside `klayout -zz`, one PCell at a time."""
    import pya
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    holder = layout.create_cell("pcells")
    for name, device, params in json.loads(Path(spec_path).read_text()):
        cell = layout.create_cell(device, "SG13_dev", params)
        cell.name = name
        holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    # KLayout writes no library proxy that nothing places
    layout.write(out_path)


def pcell_name(device, params):
    text = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    return f"{device}_{text}".replace(".", "p")


def run_klayout(specs):
    BUILD.mkdir(parents=True, exist_ok=True)
    spec_path, out_path = BUILD / "pcells.json", BUILD / "pcells.gds"
    spec_path.write_text(json.dumps(specs, indent=1))
    out_path.unlink(missing_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"))
    result = subprocess.run(["klayout", "-zz", "-r", __file__, "-rd", f"pcell_spec={spec_path}",
                             "-rd", f"pcell_out={out_path}"], env=env, capture_output=True, text=True)
    if result.returncode or not out_path.exists():
        sys.exit(f"core.py: KLayout made no PCells\n{result.stdout}\n{result.stderr}")
    return out_path


# ==============================================================================
# Drawing
# ==============================================================================
class Drawing:
    def __init__(self, gdstk, layers):
        self.gdstk = gdstk
        self.layers = layers
        self.cell = gdstk.Cell("core")
        self.straps = {}

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = self.layers[layer]
        self.cell.add(self.gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                           layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, x, y):
        """Via from Metal<lower> to the metal above it, with landings on both."""
        self.square(f"Via{lower}.drawing", x, y, VIA)
        self.square(f"Metal{lower}.drawing", x, y, M1_PAD if lower == 1 else PAD)
        self.square(f"Metal{lower + 1}.drawing", x, y, PAD)

    def stack(self, lower, upper, x, y):
        for level in range(lower, upper):
            self.via(level, x, y)

    def strap(self, net, x, y, metal):
        """A strap from (x, y) to the net's rail, drawn once the rails are placed."""
        self.straps.setdefault(net, []).append((x, y, metal))


def rail_width(net):
    return SUPPLY_RAIL if net in ("vdd", "vss") else RAIL_WIDTH


def mos_blocks():
    table = {row[0]: row for row in MOS}
    blocks = {}
    for name, device, drain, gate, source, w, l, ng in MOS:
        columns = [source if index % 2 == 0 else drain for index in range(ng + 1)]
        blocks[name] = dict(device=device, finger=w / ng, l=l, columns=columns, gates=[gate] * ng)

    # Input pair, two-finger units in common-centroid order, one dummy at each end
    _, device, drain_a, gate_a, tail, w, l, ng = table["XM1p"]
    _, _, drain_b, gate_b, _, _, _, _ = table["XM1n"]
    units = (PAIR_ORDER * ng)[:ng]
    columns, gates = [tail, tail], [tail]
    for unit in units:
        drain, gate = (drain_a, gate_a) if unit == "A" else (drain_b, gate_b)
        columns += [drain, tail]
        gates += [gate, gate]
    blocks["pair"] = dict(device=device, finger=w / ng, l=l, columns=columns + [tail], gates=gates + [tail])

    # Replica pair, sharing the pair's row and direction, with its own dummies
    _, device, drain, gate, source, w, l, ng = table["XMrp"]
    blocks["replica"] = dict(device=device, finger=w / ng, l=l,
                             columns=[source, source, drain, source, source],
                             gates=[source, gate, gate, source])
    for name in ("XM1p", "XM1n", "XMrp", "XMrn"):
        del blocks[name]
    return blocks


def pcell_params(block):
    ng = len(block["gates"])
    return {"w": f"{round(block['finger'] * ng, 3)}u", "l": f"{block['l']}u", "ng": str(ng)}


def geometry(cell, layers):
    """Finger columns, gate centres, active width and height of a MOS PCell."""
    def boxes(layer):
        number, datatype = layers[layer]
        found = {}
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == (number, datatype):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found[round((x0 + x1) / 2, 3)] = (x0, y0, x1, y1)
        return found
    active = max(boxes("Activ.drawing").values(), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    columns = sorted(x for x, b in boxes("Metal1.drawing").items() if b[1] <= active[1] + 0.01)
    gates = sorted(boxes("GatPoly.drawing"))
    return columns, gates, active


# ------------------------------------------------------------------------------
# One MOS block
# ------------------------------------------------------------------------------
# Local frame: active from y = 0 to the finger width, gates and gate lines below
# (toward the channel), source and drain buses above. The NMOS row mirrors it.
def draw_mos(drawing, block, reference, x0, y0, flip, metal):
    gdstk = drawing.gdstk
    columns, gates, active = geometry(reference, drawing.layers)
    finger = active[3] - active[1]
    if len(columns) != len(block["columns"]) or len(gates) != len(block["gates"]):
        sys.exit(f"core.py: PCell {reference.name} has {len(columns)} columns and {len(gates)} gates")
    sign = -1 if flip else 1
    offset = 0.45
    buses = list(dict.fromkeys(block["columns"]))
    lines = list(dict.fromkeys(block["gates"]))
    terminals = [(net, finger + 0.6 + index * BUS_PITCH) for index, net in enumerate(buses)]
    terminals += [(net, -1.25 - index * BUS_PITCH) for index, net in enumerate(lines)]
    width = max(active[2] - active[0] + 2 * offset, len(terminals) * STRAP_PITCH + 0.2)

    def box(layer, xa, ya, xb, yb):
        drawing.box(layer, x0 + xa, y0 + sign * ya, x0 + xb, y0 + sign * yb)

    drawing.cell.add(gdstk.Reference(reference, (x0 + offset, y0), x_reflection=flip))

    # Source and drain columns up to their buses
    for x, net in zip(columns, block["columns"]):
        x += offset
        y = finger + 0.6 + buses.index(net) * BUS_PITCH
        box("Metal1.drawing", x - 0.08, finger - 0.1, x + 0.08, y)
        box("Metal1.drawing", x - M1_PAD / 2, y - M1_PAD / 2, x + M1_PAD / 2, y + M1_PAD / 2)
        box("Via1.drawing", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    # Gate contacts and drops to the gate lines
    l = block["l"]
    head = max(l, 0.3)
    for x, net in zip(gates, block["gates"]):
        x += offset
        y = -1.25 - lines.index(net) * BUS_PITCH
        box("GatPoly.drawing", x - l / 2, -0.3, x + l / 2, -0.1)
        box("GatPoly.drawing", x - head / 2, -0.62, x + head / 2, -0.3)
        box("Cont.drawing", x - 0.08, -0.54, x + 0.08, -0.38)
        box("Metal1.drawing", x - M1_PAD / 2, y - M1_PAD / 2, x + M1_PAD / 2, -0.33)
        box("Via1.drawing", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    # Buses, gate lines and the straps that leave them
    for index, (net, y) in enumerate(terminals):
        box("Metal2.drawing", 0, y - BUS_WIDTH / 2, width, y + BUS_WIDTH / 2)
        x = 0.45 + index * STRAP_PITCH
        drawing.stack(2, metal, x0 + x, y0 + sign * y)
        drawing.strap(net, x0 + x, y0 + sign * y, metal)
    top = finger + 0.6 + (len(buses) - 1) * BUS_PITCH + BUS_WIDTH / 2
    bottom = -1.25 - (len(lines) - 1) * BUS_PITCH - BUS_WIDTH / 2
    return width, top, bottom


def draw_resistor(drawing, reference, ends, x0, y0, length):
    """rppd standing in the NMOS row, one head toward the channel."""
    gdstk = drawing.gdstk
    drawing.cell.add(gdstk.Reference(reference, (x0 + 0.45, y0), x_reflection=True))
    for x, y, net in ((0.95, -0.28, ends[0]), (1.95, length + 0.28, ends[1])):
        drawing.stack(1, 5, x0 + x, y0 - y)
        drawing.strap(net, x0 + x, y0 - y, 5)
    return 2.9, length + 0.43, -0.43


def draw_cap(drawing, reference, top_net, bottom_net, x0, plate_top, side, channel):
    """cap_cmim hanging below the channel; its top plate rises on TopMetal1."""
    gdstk = drawing.gdstk
    x0 += 1.0  # wide plate, 0.6 um from any strap beside it
    drawing.cell.add(gdstk.Reference(reference, (x0 + 0.6, plate_top - 0.6 - side)))
    plate_x = x0 + 0.6
    drawing.box("Metal5.drawing", plate_x + 1.5, plate_top - 1, plate_x + 2.1, channel + 0.8)
    drawing.strap(bottom_net, plate_x + 1.8, channel + 0.5, 5)
    pad_x, pad_y = plate_x + 6, channel + 0.6
    drawing.box("TopMetal1.drawing", pad_x - 0.9, plate_top - 0.6 - 1.5, pad_x + 0.9, pad_y + 0.7)
    drawing.square("TopVia1.drawing", pad_x, pad_y, 0.42)
    drawing.square("Metal5.drawing", pad_x, pad_y, 0.62)
    drawing.strap(top_net, pad_x, pad_y, 5)
    return side + 2.2


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------
def draw_tap_strip(drawing, x0, x1, y, well):
    drawing.box("Activ.drawing", x0, y, x1, y + TAP_HEIGHT)
    if not well:
        drawing.box("pSD.drawing", x0 - 0.03, y - 0.03, x1 + 0.03, y + TAP_HEIGHT + 0.03)
    drawing.box("Metal1.drawing", x0 + 0.02, y + 0.1, x1 - 0.02, y + TAP_HEIGHT - 0.1)
    count = int((x1 - x0 - 0.3) / 0.5)
    start = (x0 + x1) / 2 - (count - 1) * 0.25
    for index in range(count):
        drawing.square("Cont.drawing", start + index * 0.5, y + TAP_HEIGHT / 2, 0.16)


# ==============================================================================
# Rows and channel
# ==============================================================================
def span(straps):
    xs = [strap[0] for strap in straps]
    return min(xs) - 0.4, max(xs) + 0.4


def channel(straps, top):
    """Rail centres by net, supplies on their own tracks at the edges, the rest packed left to right."""
    spans = {net: span(found) for net, found in straps.items()}
    tracks = []
    for net in sorted(set(spans) - {"vdd", "vss"}, key=lambda net: spans[net][0]):
        track = next((track for track in tracks if spans[track[-1]][1] + RAIL_SPACE + 0.1 < spans[net][0]), None)
        if track is None:
            tracks.append(track := [])
        track.append(net)
    rail_y, edge = {}, top - 0.6
    for track in [["vdd"]] + tracks + [["vss"]]:
        width = max(rail_width(net) for net in track)
        for net in track:
            rail_y[net] = edge - width / 2
        edge -= width + RAIL_SPACE
    return rail_y, edge + RAIL_SPACE - 0.6


def draw_rows(drawing, blocks, cells, names, caps, resistors, channel_bottom):
    """Both rows, their taps and the capacitors, the NMOS row hanging below channel_bottom.
    Returns the top of the channel, which the PMOS row alone sets."""
    # PMOS row, active bottom at y = 0
    x, tops, bottoms = 1.5, [], []
    for name in PMOS_ROW:
        width, top, bottom = draw_mos(drawing, blocks[name], cells[names[name]], x, 0, False, 3)
        x, tops, bottoms = x + width + GAP, tops + [top], bottoms + [bottom]
    pmos_end = x - GAP + 1.5
    pmos_top = max(tops) + 0.8
    channel_top = min(bottoms) - 1.0

    # NMOS row, active top one gate line below the channel, then the capacitors
    nmos_y = channel_bottom - 2.3
    x, lows = 1.5, []
    for name in NMOS_ROW:
        if name in caps:
            top, bottom, side = caps[name]
            width = draw_cap(drawing, cells[names[name]], top, bottom, x, channel_bottom - 0.5, side, channel_bottom)
        elif name in resistors:
            ends, _, length = resistors[name]
            width, low, _ = draw_resistor(drawing, cells[names[name]], ends, x, nmos_y, length)
            nmos_end, lows = x + width + 1.5, lows + [low]
        else:
            width, low, _ = draw_mos(drawing, blocks[name], cells[names[name]], x, nmos_y, True, 5)
            nmos_end, lows = x + width + 1.5, lows + [low]
        x += width + GAP
    nmos_bottom = nmos_y - max(lows) - 0.8

    # Taps, n-well and their straps at both row ends
    draw_tap_strip(drawing, 0.2, pmos_end - 0.2, pmos_top, True)
    drawing.box("NWell.drawing", -0.2, channel_top + 0.6, pmos_end + 0.2, pmos_top + TAP_HEIGHT + 0.4)
    draw_tap_strip(drawing, 0.2, nmos_end - 0.2, nmos_bottom - TAP_HEIGHT, False)
    for x in (0.6, pmos_end - 0.6):
        drawing.stack(1, 3, x, pmos_top + TAP_HEIGHT / 2)
        drawing.strap("vdd", x, pmos_top + TAP_HEIGHT / 2, 3)
    for x in (0.6, nmos_end - 0.6):
        drawing.stack(1, 5, x, nmos_bottom - TAP_HEIGHT / 2)
        drawing.strap("vss", x, nmos_bottom - TAP_HEIGHT / 2, 5)
    return channel_top


# ==============================================================================
# Core
# ==============================================================================
def build(gds_path):
    import gdstk
    sys.path.insert(0, str(ROOT / "layout"))
    import rules
    layers = rules.kit_layers()

    blocks = mos_blocks()
    specs, names = [], {}
    for name, block in blocks.items():
        params = pcell_params(block)
        names[name] = pcell_name(block["device"], params)
        specs.append((names[name], block["device"], params))
    for name, ends, w, l in RESISTORS:
        params = {"w": f"{w}u", "l": f"{l}u"}
        names[name] = pcell_name("rppd", params)
        specs.append((names[name], "rppd", params))
    for name, top, bottom, side in CAPS:
        params = {"w": f"{side}u", "l": f"{side}u"}
        names[name] = pcell_name("cmim", params)
        specs.append((names[name], "cmim", params))
    specs = list({spec[0]: spec for spec in specs}.values())
    made = gdstk.read_gds(str(run_klayout(specs)))
    cells = {cell.name: cell for cell in made.cells}

    drawing = Drawing(gdstk, layers)
    library = gdstk.Library("bhasel")
    for spec in specs:
        library.add(cells[spec[0]])

    # Rails share a track where their spans leave room; a dry run finds the spans
    caps = {name: rest for name, *rest in CAPS}
    resistors = {name: rest for name, *rest in RESISTORS}
    trial = Drawing(gdstk, layers)
    channel_top = draw_rows(trial, blocks, cells, names, caps, resistors, 0)
    rail_y, channel_bottom = channel(trial.straps, channel_top)
    draw_rows(drawing, blocks, cells, names, caps, resistors, channel_bottom)

    # Straps and rails
    for net, straps in drawing.straps.items():
        y = rail_y[net]
        for sx, sy, metal in straps:
            drawing.box(f"Metal{metal}.drawing", sx - STRAP_WIDTH / 2, sy, sx + STRAP_WIDTH / 2, y)
            drawing.via(3 if metal == 3 else 4, sx, y)
        (left, right), half = span(straps), rail_width(net) / 2
        drawing.box("Metal4.drawing", left, y - half, right, y + half)
        if net in PORTS:
            drawing.box("Metal4.pin", left, y - half, right, y + half)
            number, datatype = layers["Metal4.text"]
            drawing.cell.add(gdstk.Label(net, ((left + right) / 2, y), layer=number, texttype=datatype))
    missing = set(PORTS) - set(drawing.straps)
    if missing:
        sys.exit(f"core.py: ports with no rail: {sorted(missing)}")

    library.add(drawing.cell)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds_path))
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"core: {x1 - x0:.1f} um x {y1 - y0:.1f} um, {gds_path.relative_to(ROOT)}")
    return rules.main([str(gds_path)])


# KLayout runs this file too, with pcell_spec and pcell_out set by its -rd options
if "pcell_spec" in globals():
    make_pcells(pcell_spec, pcell_out)  # noqa: F821
elif __name__ == "__main__":
    sys.exit(build(BUILD / "core.gds"))
