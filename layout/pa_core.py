# ----------------------------------------------------------------------------
# pa_core.py   layout of the drawn PA core
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

OUTPUT = ROOT / "build" / "gds" / "pa_core.gds"
COMBINER = ROOT / "circuits" / "combiner.spice"
DIVIDER = ROOT / "circuits" / "vcas_divider.spice"

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# cut side, cut space, enclosure below, enclosure above (um)
CUT_RULES = {
    "Via1":    (0.19, 0.29, 0.05, 0.05),
    "Via2":    (0.19, 0.29, 0.05, 0.05),
    "Via3":    (0.19, 0.29, 0.05, 0.05),
    "Via4":    (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}

GRID       = 0.005
RF_WIDTH   = 6.0      # TopMetal2 bars of out_a, out_b and common
TM2_SPACE  = 5.0      # wide-line space of TopMetal2 kept everywhere
CAP_GAP    = 6.0      # between neighbouring capacitor slots
TAB_GAP    = 4.0      # between a plate and the bar that its tab reaches
PLATE_EDGE = 0.6      # Metal5 around the MIM in the kit's cmim cell

# capacitor slots, 1.5 times today's area, so a new size redraws in place
SLOT_C1    = 22.0
SLOT_C2    = 22.0
SLOT_C3    = 14.5
SLOT_CDC   = 55.0


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Sizes from the schematic
# ----------------------------------------------------------------------------

SIZE_LINE = re.compile(
    r"^\s*(x\w+)\s+.*?\b(cap_cmim|rppd)\s+w=([\d.]+)u\s+l=([\d.]+)u", re.I)


def read_sizes(path, subckt):
    """w and l in um of every cap_cmim and rppd in one subcircuit."""
    sizes = {}
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside:
            match = SIZE_LINE.match(line)
            if match:
                name = match.group(1).lower()
                if name in sizes:
                    raise ValueError(f"{path}: {name} appears twice")
                sizes[name] = (float(match.group(3)), float(match.group(4)))
    if not sizes:
        raise ValueError(f"{path}: no sized devices in {subckt}")
    return sizes


def need(sizes, names, path):
    missing = [name for name in names if name not in sizes]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.text = {name: layout.layer(pair[0], 25) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                       snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def label(self, name, layer, x, y):
        self.cell.shapes(self.text[layer]).insert(
            pya.DText(name, pya.DTrans(snap(x), snap(y))))

    def place(self, device, params, x, y, rotation=0, mirror=False):
        cell = self.layout.create_cell(device, "SG13_dev", params)
        trans = pya.DCplxTrans(1.0, rotation, mirror, pya.DVector(snap(x), snap(y)))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def cuts(self, layer, x1, y1, x2, y2):
        side, space, below, above = CUT_RULES[layer]
        margin = max(below, above)
        pitch = side + space
        columns = int((x2 - x1 - 2 * margin + space) // pitch)
        rows = int((y2 - y1 - 2 * margin + space) // pitch)
        if columns < 1 or rows < 1:
            raise ValueError(f"{layer} does not fit in {x2 - x1:.2f} x {y2 - y1:.2f} um")
        x0 = snap((x1 + x2 - columns * pitch + space) / 2)
        y0 = snap((y1 + y2 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(layer, x, y, x + side, y + side)

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal on every level from bottom to top over one box, with cuts."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        low = METALS.index(bottom)
        high = METALS.index(top)
        for level in range(low, high + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(low, high):
            self.cuts(CUTS[level], x1, y1, x2, y2)


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

class Cap:
    """A cap_cmim with its MIM box in core coordinates."""

    def __init__(self, canvas, size, x, y):
        self.w, self.l = size
        self.x1, self.y1 = snap(x), snap(y)
        self.x2, self.y2 = self.x1 + self.w, self.y1 + self.l
        canvas.place("cmim", {"w": f"{self.w}u", "l": f"{self.l}u"}, self.x1, self.y1)

    @property
    def xc(self):
        return (self.x1 + self.x2) / 2

    @property
    def yc(self):
        return (self.y1 + self.y2) / 2


def top_tab(canvas, cap, target, x1, x2):
    """Top plate (TopMetal1) carried to a TopMetal2 bar, over x1..x2."""
    ty1, ty2 = target
    if ty2 < cap.y1:
        canvas.box("TopMetal1", x1, ty1, x2, cap.y1 + 1.0)
    else:
        canvas.box("TopMetal1", x1, cap.y2 - 1.0, x2, ty2)
    canvas.stack("TopMetal1", "TopMetal2", x1, ty1, x2, ty2)


def bottom_tab(canvas, cap, target, x1, x2, lowest="TopMetal2"):
    """Bottom plate (Metal5) carried to a bar, over x1..x2."""
    ty1, ty2 = target
    if ty2 < cap.y1:
        canvas.box("Metal5", x1, ty1, x2, cap.y1)
    else:
        canvas.box("Metal5", x1, cap.y2, x2, ty2)
    if lowest == "TopMetal2":
        canvas.stack("Metal5", "TopMetal2", x1, ty1, x2, ty2)
    else:
        canvas.stack(lowest, "Metal5", x1, ty1, x2, ty2)


def side_tab(canvas, cap, target, y1, y2, lowest):
    """Bottom plate (Metal5) carried sideways to a rail below Metal5."""
    tx1, tx2 = target
    if tx2 < cap.x1:
        canvas.box("Metal5", tx1, y1, cap.x1, y2)
    else:
        canvas.box("Metal5", cap.x2, y1, tx2, y2)
    canvas.stack(lowest, "Metal5", tx1, y1, tx2, y2)


# ----------------------------------------------------------------------------
# Combiner
# ----------------------------------------------------------------------------

def slot(size, reserve):
    return max(reserve, *size)


def draw_combiner(canvas, sizes, base):
    """Combiner above the cells' out pins, bars and tabs on TopMetal2."""
    need(sizes, ["xc1a", "xc1b", "xc2", "xc3a", "xc3b", "xcdc", "xriso"], COMBINER)
    ports = {}

    # slots
    slot_c1 = slot(sizes["xc1a"], SLOT_C1)
    slot_c2 = slot(sizes["xc2"], SLOT_C2)
    slot_c3 = slot(sizes["xc3a"], SLOT_C3)
    slot_cdc = slot(sizes["xcdc"], SLOT_CDC)
    row_height = max(slot_c1, slot_c2, slot_c3)

    # out bars and the isolation resistor between them
    riso_w, riso_l = sizes["xriso"]
    inner = max(TM2_SPACE / 2, riso_l / 2 + 1.0)
    bar = (base, base + RF_WIDTH)
    middle = base + RF_WIDTH / 2
    canvas.place("rppd", {"w": f"{riso_w}u", "l": f"{riso_l}u"},
                 riso_l / 2, middle - riso_w / 2, rotation=90)
    pad = max(riso_w - 0.04, 3.0) / 2
    for sign in (-1, 1):
        strip = riso_l / 2 + 0.13
        canvas.box("Metal1", sign * strip, middle - pad, sign * (inner + 3.0), middle + pad)
        canvas.stack("Metal1", "TopMetal2", sign * inner, base, sign * (inner + 3.0), base + RF_WIDTH)

    # capacitor row
    row = base + RF_WIDTH + TAB_GAP + PLATE_EDGE
    common = row + row_height + PLATE_EDGE + TAB_GAP
    common_bar = (common, common + RF_WIDTH)

    c2 = Cap(canvas, sizes["xc2"], -sizes["xc2"][0] / 2, row)
    canvas.box("TopMetal1", c2.x1 + 1.0, base, -inner, c2.y1 + 1.0)
    canvas.box("Metal5", inner, base, c2.x2 - 1.0, c2.y1)

    c3_edge = slot_c2 / 2 + CAP_GAP
    c1_edge = c3_edge + slot_c3 + CAP_GAP
    halves = {}
    for sign, side in ((-1, "a"), (1, "b")):
        w3, l3 = sizes[f"xc3{side}"]
        x3 = -c3_edge - w3 if sign < 0 else c3_edge
        c3 = Cap(canvas, (w3, l3), x3, row)
        top_tab(canvas, c3, bar, c3.x1 + 1.0, c3.x2 - 1.0)
        bottom_tab(canvas, c3, common_bar, c3.x1 + 1.0, c3.x2 - 1.0)

        w1, l1 = sizes[f"xc1{side}"]
        x1 = -c1_edge - w1 if sign < 0 else c1_edge
        c1 = Cap(canvas, (w1, l1), x1, row)
        top_tab(canvas, c1, common_bar, c1.x1 + 1.0, c1.x2 - 1.0)
        halves[side] = c1

    outer = c1_edge + slot_c1
    canvas.box("TopMetal2", -outer, common, outer, common + RF_WIDTH)

    # output DC block on the axis, rfout at the top edge
    cdc_w, cdc_l = sizes["xcdc"]
    cdc = Cap(canvas, (cdc_w, cdc_l), -cdc_w / 2, common + RF_WIDTH + TAB_GAP + PLATE_EDGE)
    reach = min(cdc_w / 2 - 1.0, c3_edge - 2.0)
    top_tab(canvas, cdc, common_bar, -reach, reach)
    top_edge = cdc.y1 + slot_cdc + PLATE_EDGE + TAB_GAP + RF_WIDTH
    rfout = (top_edge - RF_WIDTH, top_edge)
    bottom_tab(canvas, cdc, rfout, -RF_WIDTH, RF_WIDTH)
    ports["rfout"] = ("TopMetal2", 0.0, top_edge - 1.0)

    # common carried to the top edge beside the DC block, one strap a side
    strap = max(slot_cdc, cdc_w) / 2 + CAP_GAP
    for sign in (-1, 1):
        canvas.box("TopMetal2", sign * strap, common, sign * (strap + RF_WIDTH), top_edge)
    ports["common"] = ("TopMetal2", -strap - RF_WIDTH / 2, top_edge - 1.0)

    return {
        "ports": ports,
        "bar": bar,
        "inner": inner,
        "outer": outer,
        "top": top_edge,
        "c1": halves,
    }


# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

RING_WIDTH = 2.0


def draw_ring(canvas, x1, y1, x2, y2):
    """ptap ring on gnd, Metal1 over it."""
    width = RING_WIDTH
    canvas.place("ptap1", {"w": f"{snap(x2 - x1)}u", "l": f"{width}u"}, x1, y1)
    canvas.place("ptap1", {"w": f"{snap(x2 - x1)}u", "l": f"{width}u"}, x1, y2 - width)
    for x in (x1, x2 - width):
        canvas.place("ptap1", {"w": f"{width}u", "l": f"{snap(y2 - y1 - 2 * width)}u"},
                     x, y1 + width)
    for box in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        canvas.box("Metal1", *box)


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

PLACEHOLDER = (140.0, 160.0)
PATH_GAP    = 24.0     # between the two paths, room for the Vcas divider


def placeholder_path(layout):
    cell = layout.create_cell("path_placeholder")
    width, height = PLACEHOLDER
    outline = layout.layer(63, 0)
    cell.shapes(outline).insert(pya.DBox(0, 0, width, height))
    pins = {"out": ("TopMetal2", pya.DBox(width - 20, height - 6, width - 14, height))}
    return cell, pins, {}


def load_path(layout):
    try:
        import path as path_module
    except ImportError:
        return placeholder_path(layout)
    return path_module.path(layout)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def main():
    combiner_sizes = read_sizes(COMBINER, "combiner")

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("pa_core")
    canvas = Canvas(layout, top)

    # paths, A drawn and B mirrored about the axis
    path_cell, pins, probes = load_path(layout)
    bounds = path_cell.dbbox()
    margin = RING_WIDTH + 4.0
    place_a = pya.DCplxTrans(1.0, 0, False, -PATH_GAP / 2 - bounds.right, margin - bounds.bottom)
    place_b = pya.DCplxTrans(1.0, 180, True, PATH_GAP / 2 + bounds.right, margin - bounds.bottom)
    for trans in (place_a, place_b):
        top.insert(pya.DCellInstArray(path_cell.cell_index(), trans))
    path_top = margin + bounds.height()

    # out pins up to the combiner's bars
    base = path_top + TM2_SPACE
    combiner = draw_combiner(canvas, combiner_sizes, base)
    for trans, sign in ((place_a, -1), (place_b, 1)):
        layer, box = pins["out"]
        pin = trans * box
        canvas.stack(layer, "TopMetal2", pin.left, pin.bottom, pin.right, pin.top)
        canvas.box("TopMetal2", pin.left, pin.bottom, pin.right, base + RF_WIDTH)
        bar_end = sign * (combiner["inner"] + 3.0)
        canvas.box("TopMetal2", min(pin.left, bar_end), base,
                   max(pin.right, bar_end), base + RF_WIDTH)

    # substrate ring around everything
    half = max(PATH_GAP / 2 + bounds.width(), combiner["outer"]) + CAP_GAP + RING_WIDTH
    height = combiner["top"] + 4.0
    draw_ring(canvas, -half, 0.0, half, height)

    # C1 halves to the ring
    for side, sign in (("a", -1), ("b", 1)):
        c1 = combiner["c1"][side]
        ring = (-half, -half + RING_WIDTH) if sign < 0 else (half - RING_WIDTH, half)
        side_tab(canvas, c1, ring, c1.y1 + 1.0, c1.y2 - 1.0, "Metal1")

    # out bars to the core's edge
    bar1, bar2 = combiner["bar"]
    canvas.box("TopMetal2", -half, bar1, -combiner["inner"], bar2)
    canvas.box("TopMetal2", combiner["inner"], bar1, half, bar2)

    # port labels
    ports = dict(combiner["ports"])
    ports["out_a"] = ("TopMetal2", -half + 1.0, (bar1 + bar2) / 2)
    ports["out_b"] = ("TopMetal2", half - 1.0, (bar1 + bar2) / 2)
    ports["gnd"] = ("Metal1", 0.0, RING_WIDTH / 2)
    for name, (layer, x, y) in ports.items():
        canvas.label(name, layer, x, y)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"wrote {OUTPUT.relative_to(ROOT)}, {2 * half:.1f} x {height:.1f} um")


if __name__ == "__main__":
    main()
