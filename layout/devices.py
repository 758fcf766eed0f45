# ----------------------------------------------------------------------------
# devices.py   layout helpers for the kit's PCells
# ----------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sizing

# Every coordinate here is in dbu (1 nm); um() converts from microns.
DBU = 0.001

LAYERS = {
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "pSD":          (14, 0),
    "NWell":        (31, 0),
    "ThickGateOx":  (44, 0),
    "Metal1":       (8, 0),
    "Via1":         (19, 0),
    "Metal2":       (10, 0),
    "Via2":         (29, 0),
    "Metal3":       (30, 0),
    "Via3":         (49, 0),
    "Metal4":       (50, 0),
    "Via4":         (66, 0),
    "Metal5":       (67, 0),
    "TopVia1":      (125, 0),
    "TopMetal1":    (126, 0),
    "TopVia2":      (133, 0),
    "TopMetal2":    (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# ----------------------------------------------------------------------------
# Via rules
# ----------------------------------------------------------------------------

# name            size   space  enclosure  (um)
VIA_RULES = {
    "Via1":    (0.19, 0.29, 0.10),
    "Via2":    (0.19, 0.29, 0.10),
    "Via3":    (0.19, 0.29, 0.10),
    "Via4":    (0.19, 0.29, 0.10),
    "TopVia1": (0.42, 0.42, 0.42),
    "TopVia2": (0.90, 1.06, 0.50),
}

VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# least drawn width of each metal, um
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2,
             "Metal5": 0.2, "TopMetal1": 1.64, "TopMetal2": 2.0}


def um(value):
    return int(round(value / DBU))


def snap(value, grid=5):
    """Round dbu up to the 5 nm drawing grid."""
    return -(-value // grid) * grid


def box(x1, y1, x2, y2):
    """A box from corners in um."""
    return db.Box(um(x1), um(y1), um(x2), um(y2))


# ----------------------------------------------------------------------------
# Layout and cells
# ----------------------------------------------------------------------------

def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = DBU
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("library SG13_dev is not loaded; run klayout with "
                           "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    return layout


def layer(layout, name, text=False):
    number, datatype = LAYERS[name]
    return layout.layer(number, 25 if text else datatype)


def device(layout, name, **params):
    """A PCell variant of SG13_dev with the schematic's parameters.

    Lengths go in as strings ("2u"), counts as integers (Nx=10).
    """
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise ValueError(f"no PCell {name} in SG13_dev")
    return cell


def fixed_cell(layout, name):
    """A fixed cell from the kit's sg13g2_pr.gds, for a PCell the deck refuses."""
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref",
                        "sg13g2_pr", "gds", "sg13g2_pr.gds")
    source = db.Layout()
    source.read(path)
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    """Place child at (x, y) dbu; rotation in degrees, mirror about the x axis first."""
    trans = db.Trans(rotation // 90, mirror, x, y)
    return parent.insert(db.CellInstArray(child.cell_index(), trans))


def shapes(instance, name):
    """Merged boxes of an instance on a layer, in its parent's coordinates."""
    layout = instance.cell.layout()
    region = db.Region(layout.cell(instance.cell_index).begin_shapes_rec(layer(layout, name)))
    region.transform(instance.trans)
    return sorted((polygon.bbox() for polygon in region.merged().each()),
                  key=lambda b: (b.bottom, b.left))


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def rect(cell, name, area):
    cell.shapes(layer(cell.layout(), name)).insert(area)
    return area


def label(cell, text, name, x, y):
    """A net label on a metal's text layer, which names the net under it."""
    cell.shapes(layer(cell.layout(), name, text=True)).insert(db.Text(text, db.Trans(x, y)))


def label_pins(cell, pins):
    """Label each pin box at its centre with its port name."""
    for port, (metal, area) in pins.items():
        label(cell, port, metal, area.center().x, area.center().y)


def write_block(layout, root, name):
    """Write a standalone block to build/gds/NAME.gds under root."""
    folder = os.path.join(root, "build", "gds")
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, f"{name}.gds"))


def via_array(cell, name, area):
    """Fill area with cuts of one via layer, centred; area is the cut region plus enclosure."""
    size, space, enclosure = (um(v) for v in VIA_RULES[name])
    inner = area.enlarged(-enclosure, -enclosure)
    if inner.width() < size or inner.height() < size:
        raise ValueError(f"{name} does not fit in {area}")
    pitch = size + space
    columns = (inner.width() - size) // pitch + 1
    rows = (inner.height() - size) // pitch + 1
    x0 = snap(inner.left + (inner.width() - (columns - 1) * pitch - size) // 2)
    y0 = snap(inner.bottom + (inner.height() - (rows - 1) * pitch - size) // 2)
    target = cell.shapes(layer(cell.layout(), name))

    # Cuts that would crowd an earlier array are left out, so stacks may overlap.
    existing = db.Region(target).sized(space - 1)
    cuts = db.Region()
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            cuts.insert(db.Box(x, y, x + size, y + size))
    for polygon in cuts.not_interacting(existing).each():
        target.insert(polygon)


def via_stack(cell, area, bottom, top):
    """Metal on every level from bottom to top over area, with full via arrays between."""
    low = METALS.index(bottom)
    high = METALS.index(top)
    if low > high:
        low, high = high, low
    for level in range(low, high + 1):
        rect(cell, METALS[level], area)
    for level in range(low, high):
        via_array(cell, VIAS[level], area)
    return area


def strap_width(current_ma, metal="Metal2"):
    """Strap width in dbu for a DC current on one metal, on the 5 nm grid."""
    need = max(MIN_WIDTH[metal], sizing.width_for(current_ma, metal))
    return snap(math.ceil(round(need / DBU, 3)))


# ----------------------------------------------------------------------------
# Substrate and well ties
# ----------------------------------------------------------------------------

def tap_row(cell, x, y, length, kind="ptap1", vertical=False, width=0.78):
    """A row of ptap1 (substrate) or ntap1 (well) from (x, y) dbu; returns its Metal1 box.

    An ntap1 is made at least 1 um wide, because a narrower one fails NBL.a.
    """
    if kind == "ntap1":
        width = max(width, 1.0)
    long_side = f"{length * DBU:.3f}u"
    short_side = f"{width:.3f}u"
    if vertical:
        tap = device(cell.layout(), kind, w=short_side, l=long_side)
    else:
        tap = device(cell.layout(), kind, w=long_side, l=short_side)
    instance = place(cell, tap, x, y)
    return shapes(instance, "Metal1")[0]


# ----------------------------------------------------------------------------
# Wired MOS
# ----------------------------------------------------------------------------

# The kit's MOS PCells leave every finger apart. mos() joins them: a poly gate
# bar with a Metal1 bar over it above the channel, the source strips down to
# a Metal1 bus below, and the drain strips up on Metal2 to a bus above the
# gate bar. Gate tabs stick out beyond both ends of the active.
GATE_BAR = (0.25, 0.61)     # contact row of the poly bar above the active top
GATE_M1  = (0.28, 0.58)
TAB      = (0.28, 0.95)     # gate tab rows, 0.4 to 1.3 um beyond the active
DRAIN    = (1.25, 1.75)     # Metal2 drain bus above the active top
SOURCE   = (-1.3, -0.8)     # Metal1 source bus below the active


def mos(cell, kind, x, y, w, l, ng, thick=False):
    """Place a MOS PCell at (x, y) dbu and wire its fingers; returns its terminals.

    w is the total width in um. The result maps "gate_left", "gate_right"
    (Metal1 tabs), "source" (Metal1 bus), "drain" (Metal2 bus) and "active"
    to boxes in the parent's dbu.
    """
    layout = cell.layout()
    pcell = device(layout, kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    instance = place(cell, pcell, x, y)
    active = shapes(instance, "Activ")[0]
    strips = sorted(shapes(instance, "Metal1"), key=lambda b: b.left)
    polys = sorted(shapes(instance, "GatPoly"), key=lambda b: b.left)
    if len(strips) != ng + 1 or len(polys) != ng:
        raise RuntimeError(f"{kind} ng={ng}: {len(strips)} strips, {len(polys)} fingers")
    top = active.top

    def rows(span):
        return top + um(span[0]), top + um(span[1])

    # gate bar
    bar_low, bar_high = rows(GATE_BAR)
    bar_left = min(polys[0].left, polys[0].center().x - um(0.2))
    bar_right = max(polys[-1].right, polys[-1].center().x + um(0.2))
    rect(cell, "GatPoly", db.Box(bar_left, top + um(0.18), bar_right, bar_high))
    cut = um(0.16)
    pitch = um(0.36)
    cut_y = (bar_low + bar_high - cut) // 2
    count = max(1, (bar_right - bar_left - um(0.14)) // pitch)
    start = snap(bar_left + (bar_right - bar_left - (count - 1) * pitch - cut) // 2)
    for index in range(count):
        rect(cell, "Cont", db.Box(start + index * pitch, cut_y, start + index * pitch + cut, cut_y + cut))
    m1_low, m1_high = rows(GATE_M1)
    tab_low, tab_high = rows(TAB)
    rect(cell, "Metal1", db.Box(active.left - um(1.3), m1_low, active.right + um(1.3), m1_high))
    gate_left = rect(cell, "Metal1", db.Box(active.left - um(1.3), tab_low, active.left - um(0.4), tab_high))
    gate_right = rect(cell, "Metal1", db.Box(active.right + um(0.4), tab_low, active.right + um(1.3), tab_high))

    # sources down to the bus
    sources = strips[0::2]
    source_low = active.bottom + um(SOURCE[0])
    source_high = active.bottom + um(SOURCE[1])
    for strip in sources:
        rect(cell, "Metal1", db.Box(strip.left, source_low, strip.right, active.bottom))
    source = rect(cell, "Metal1", db.Box(sources[0].left, source_low, sources[-1].right, source_high))

    # drains up to the Metal2 bus
    drains = strips[1::2]
    drain_low, drain_high = rows(DRAIN)
    size = um(0.19)
    via_pitch = um(0.48)
    for strip in drains:
        wide = db.Box(strip.left - um(0.05), strip.bottom, strip.right + um(0.05), strip.top)
        rect(cell, "Metal1", wide)
        rect(cell, "Metal2", db.Box(wide.left, wide.bottom, wide.right, drain_high))
        cut_x = snap(strip.center().x - size // 2)
        vias = (wide.height() - um(0.2) - size) // via_pitch + 1
        for index in range(vias):
            y0 = snap(wide.bottom + um(0.1) + index * via_pitch)
            rect(cell, "Via1", db.Box(cut_x, y0, cut_x + size, y0 + size))
    drain = rect(cell, "Metal2", db.Box(drains[0].left - um(0.05), drain_low,
                                         drains[-1].right + um(0.05), drain_high))

    # thick oxide over the whole wired device
    if thick:
        rect(cell, "ThickGateOx", db.Box(active.left - um(1.6), source_low - um(0.3),
                                          active.right + um(1.6), drain_high + um(0.3)))

    return {"gate_left": gate_left, "gate_right": gate_right, "source": source,
            "drain": drain, "active": active, "instance": instance}
