# ----------------------------------------------------------------------------
# pa_core.py   layout of the drawn PA core
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import devices as dv
import sizing
import unit_cell

# A coupling sweep draws trial combiners to scratch files through these two.
OUTPUT = Path(os.environ.get("PA_CORE_GDS", ROOT / "build" / "gds" / "pa_core.gds"))
SIDECAR = OUTPUT.with_suffix(".dc.json")
COMBINER = Path(os.environ.get("PA_CORE_COMBINER", ROOT / "circuits" / "combiner.spice"))
DIVIDER = ROOT / "circuits" / "vcas_divider.spice"

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------

RF_WIDTH    = 6.0      # TopMetal2 bars of out_a, out_b and common
TM2_SPACE   = 5.0      # wide-line space of TopMetal2, kept everywhere
CAP_GAP     = 6.0      # between neighbouring capacitors
TAB_GAP     = 4.0      # between a plate and the bar that its tab reaches
PLATE_EDGE  = 0.6      # Metal5 around the MIM in the kit's cmim cell
RING_WIDTH  = 2.0
BUS_WIDTH   = 2.5
BUS_PITCH   = 4.5
TRUNK       = 3.0      # Metal3 trunks in the side channels
TRUNK_PITCH = 5.0
PIN_ZONE    = 3.0      # beside a path, where its pins change layer
VCAS_FEED   = (6.0, 8.0)   # each cell's vcas feed, off the axis
VCC_PIN     = 8.0      # TopMetal2 vcc pin at the bottom edge
VCC_STUB    = 26.0     # vcc pin from the west path's outer edge

# pins of the path
EDGE_NETS   = ("vcc", "nbias", "en", "gnd")
BUS_NETS    = ("vcc", "nbias", "vcas")
TRUNK_NETS  = ("vcc", "nbias")


def snap(value):
    """Nearest point of the 5 nm drawing grid, in um."""
    return round(value * 200) / 200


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
    """The helpers of devices.py in um, on one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        dv.rect(self.cell, layer, dv.box(x1, y1, x2, y2))
        return pya.DBox(x1, y1, x2, y2)

    def label(self, name, layer, x, y):
        dv.label(self.cell, name, layer, dv.um(snap(x)), dv.um(snap(y)))

    def place(self, device, params, x, y, rotation=0):
        cell = dv.device(self.layout, device, **params)
        dv.place(self.cell, cell, dv.um(snap(x)), dv.um(snap(y)), rotation)
        return cell

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal on every level from bottom to top over one box, with cuts."""
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        dv.via_stack(self.cell, dv.box(x1, y1, x2, y2), bottom, top)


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


def top_tab(canvas, cap, target, x1, x2):
    """Top plate (TopMetal1) carried to a TopMetal2 bar, over x1..x2."""
    ty1, ty2 = target
    if ty2 < cap.y1:
        canvas.box("TopMetal1", x1, ty1, x2, cap.y1 + 1.0)
    else:
        canvas.box("TopMetal1", x1, cap.y2 - 1.0, x2, ty2)
    canvas.stack("TopMetal1", "TopMetal2", x1, ty1, x2, ty2)


def bottom_tab(canvas, cap, target, x1, x2):
    """Bottom plate (Metal5) carried to a TopMetal2 bar, over x1..x2."""
    ty1, ty2 = target
    if ty2 < cap.y1:
        canvas.box("Metal5", x1, ty1, x2, cap.y1)
    else:
        canvas.box("Metal5", x1, cap.y2, x2, ty2)
    canvas.stack("Metal5", "TopMetal2", x1, ty1, x2, ty2)


# ----------------------------------------------------------------------------
# Combiner
# ----------------------------------------------------------------------------

def lead(name, net, length, width, layer="TopMetal2"):
    return {"name": name, "net": net, "layer": layer,
            "length_um": round(length, 3), "width_um": round(width, 3)}


def path_gap(sizes):
    """Space between the two paths, which holds Cdc, C2 and Riso between the out straps."""
    clear = max(sizes["xcdc"][0] / 2 + PLATE_EDGE + 1.0,
                sizes["xc2"][0] / 2 + PLATE_EDGE + TAB_GAP)
    return 2 * math.ceil(clear + RF_WIDTH)


def draw_combiner(canvas, sizes, base, gap):
    """Combiner over the cells, its bars and landings on TopMetal2.

    Cdc hangs from the common bar, which is the top edge, with C2 and Riso
    under it between the out straps, so the row between the bars holds only
    C1 and C3 and the risers stay short. Each Cp hangs from the top of its
    riser, where the coil end and the Lcell land.
    """
    need(sizes, ["xc1a", "xc1b", "xc2", "xc3a", "xc3b", "xcdc", "xcpa", "xcpb", "xriso"], COMBINER)
    ports = {}
    strap = (gap / 2 - RF_WIDTH, gap / 2)

    # rows, bottom to top
    bar = (base, base + RF_WIDTH)
    row = base + RF_WIDTH + TAB_GAP + PLATE_EDGE
    height = max(sizes[name][1] for name in ("xc1a", "xc1b", "xc3a", "xc3b"))
    common = row + height + PLATE_EDGE + TAB_GAP
    common_bar = (common, common + RF_WIDTH)
    top_edge = common + RF_WIDTH
    hang = common - TAB_GAP - PLATE_EDGE

    # output DC block on the axis, rfout under the common bar to the top edge
    cdc_w, cdc_l = sizes["xcdc"]
    cdc = Cap(canvas, (cdc_w, cdc_l), -cdc_w / 2, hang - cdc_l)
    top_tab(canvas, cdc, common_bar, -cdc_w / 2 + 1.0, cdc_w / 2 - 1.0)
    canvas.box("Metal5", -RF_WIDTH / 2, cdc.y2, RF_WIDTH / 2, top_edge)
    ports["rfout"] = ("Metal5", 0.0, top_edge - 1.0)
    ports["common"] = ("TopMetal2", 0.0, top_edge - 1.0)

    # C2 under Cdc, a plate to each out strap
    c2_w, c2_l = sizes["xc2"]
    c2_top = cdc.y1 - 2 * PLATE_EDGE - 1.0
    c2 = Cap(canvas, (c2_w, c2_l), -c2_w / 2, c2_top - c2_l)
    # The tabs stop 1 um inside the straps, because cbias's plate (gnd) comes
    # up to the paths' inner edges on Metal5.
    low, high = c2.y1 + 1.0, c2.y2 - 1.0
    reach = strap[1] - 1.0
    canvas.box("TopMetal1", -reach, low, c2.x1 + 1.0, high)
    canvas.stack("TopMetal1", "TopMetal2", -reach, low, -strap[0], high)
    canvas.box("Metal5", c2.x2, low, reach, high)
    canvas.stack("Metal5", "TopMetal2", strap[0], low, reach, high)

    # isolation resistor under C2, on stubs from the out straps
    riso_w, riso_l = sizes["xriso"]
    riso_bar = c2.y1 - PLATE_EDGE - 1.0 - RF_WIDTH
    middle = riso_bar + RF_WIDTH / 2
    inner = max(TM2_SPACE / 2, riso_l / 2 + 1.0)
    canvas.place("rppd", {"w": f"{riso_w}u", "l": f"{riso_l}u"},
                 riso_l / 2, middle - riso_w / 2, rotation=90)
    pad = max(riso_w - 0.04, 3.0) / 2
    for sign in (-1, 1):
        strip = riso_l / 2 + 0.13
        canvas.box("Metal1", sign * strip, middle - pad, sign * (inner + 3.0), middle + pad)
        canvas.stack("Metal1", "TopMetal2", sign * inner, riso_bar, sign * (inner + 3.0), riso_bar + RF_WIDTH)
        canvas.box("TopMetal2", sign * inner, riso_bar, sign * strap[0], riso_bar + RF_WIDTH)

    # cap row, C1 next to the strap and C3 next to the riser
    d1 = strap[1] + CAP_GAP
    d3 = d1 + max(sizes["xc1a"][0], sizes["xc1b"][0]) + CAP_GAP
    riser = d3 + max(sizes["xc3a"][0], sizes["xc3b"][0]) + TM2_SPACE
    d_cp = riser + RF_WIDTH + TAB_GAP
    halves, shunts, landings, leads, extra = {}, {}, {}, [], []
    for sign, side in ((-1, "a"), (1, "b")):
        name = f"out_{side}"

        def spot(distance, width):
            return -distance - width if sign < 0 else distance

        w1, l1 = sizes[f"xc1{side}"]
        c1 = Cap(canvas, (w1, l1), spot(d1, w1), row)
        top_tab(canvas, c1, common_bar, c1.x1 + 1.0, c1.x2 - 1.0)
        halves[side] = c1

        w3, l3 = sizes[f"xc3{side}"]
        c3 = Cap(canvas, (w3, l3), spot(d3, w3), row)
        top_tab(canvas, c3, bar, c3.x1 + 1.0, c3.x2 - 1.0)
        bottom_tab(canvas, c3, common_bar, c3.x1 + 1.0, c3.x2 - 1.0)

        # collector shunt beside the riser, its top plate up to the top bar
        wp, lp = sizes[f"xcp{side}"]
        cp = Cap(canvas, (wp, lp), spot(d_cp, wp), hang - lp)
        top_tab(canvas, cp, common_bar, cp.x1 + 1.0, cp.x2 - 1.0)
        shunts[side] = cp

        # out bar, riser and top bar; the coil lands on the riser, Lcell past Cp
        far = d_cp + wp + PLATE_EDGE + 1.0 + RF_WIDTH
        canvas.box("TopMetal2", sign * strap[0], bar[0], sign * (riser + RF_WIDTH), bar[1])
        canvas.box("TopMetal2", sign * riser, base, sign * (riser + RF_WIDTH), top_edge)
        canvas.box("TopMetal2", sign * riser, common, sign * far, top_edge)
        coil = pya.DBox(sign * riser, top_edge - 2.0, sign * (riser + RF_WIDTH), top_edge)
        cell = pya.DBox(sign * (far - RF_WIDTH), top_edge - 2.0, sign * far, top_edge)
        landings[name] = [coil, cell]
        ports[name] = ("TopMetal2", coil.center().x, top_edge - 1.0)
        extra.append((name, "TopMetal2", cell.center().x, top_edge - 1.0))

        # leads from the last tab on each bar, along the bar to the landing's
        # centre and up to the edge
        tab_inner = d_cp + 1.0
        tab_outer = d_cp + wp - 1.0
        leads.append(lead(f"{name}_top", name, tab_inner - (riser + RF_WIDTH / 2) + RF_WIDTH / 2, RF_WIDTH))
        leads.append(lead(f"cell_{side}_tab", f"cell_{side}", (far - RF_WIDTH / 2) - tab_outer + RF_WIDTH / 2,
                          RF_WIDTH))

        # The riser, centre to centre of its bars, lies between C2, C3 and the
        # collectors below and Cp, the coil and Lcell above. The model gives
        # both the coil's and Lcell's path all of it, which leaves out the
        # share of their currents in it.
        climb = (common + top_edge) / 2 - (bar[0] + bar[1]) / 2
        leads.append(lead(f"{name}_riser", name, climb, RF_WIDTH))
        leads.append(lead(f"cell_{side}_riser", f"cell_{side}", climb, RF_WIDTH))

    # common bar across the top edge; its landing sits over Cdc's tab
    span = d3 + max(sizes["xc3a"][0], sizes["xc3b"][0])
    canvas.box("TopMetal2", -span, common, span, top_edge)
    landings["common"] = [pya.DBox(-RF_WIDTH / 2, top_edge - 2.0, RF_WIDTH / 2, top_edge)]
    leads.append(lead("common_tab", "common", RF_WIDTH / 2, RF_WIDTH))

    return {
        "landings": landings,
        "leads": leads,
        "ports": ports,
        "labels": extra,
        "bar": bar,
        "strap_bottom": riso_bar,
        "outer": d_cp + max(sizes["xcpa"][0], sizes["xcpb"][0]) + PLATE_EDGE + 1.0 + RF_WIDTH,
        "top": top_edge,
        "c1": halves,
        "cp": shunts,
    }


# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

def draw_ring(canvas, x1, y1, x2, y2):
    """ptap ring on gnd, Metal1 over it."""
    width = RING_WIDTH
    cell = canvas.cell
    length = dv.um(snap(x2 - x1))
    dv.tap_row(cell, dv.um(x1), dv.um(y1), length, width=width)
    dv.tap_row(cell, dv.um(x1), dv.um(y2 - width), length, width=width)
    for x in (x1, x2 - width):
        dv.tap_row(cell, dv.um(x), dv.um(y1 + width), dv.um(snap(y2 - y1 - 2 * width)),
                   vertical=True, width=width)
    for box in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        canvas.box("Metal1", *box)


# ----------------------------------------------------------------------------
# Vcas divider
# ----------------------------------------------------------------------------

def draw_divider(canvas, sizes, y):
    """Both rppd on the axis, rbot under rtop; returns their Metal1 ends."""
    need(sizes, ["xrtop", "xrbot"], DIVIDER)
    bottom_w, bottom_l = sizes["xrbot"]
    top_w, top_l = sizes["xrtop"]
    canvas.place("rppd", {"w": f"{bottom_w}u", "l": f"{bottom_l}u"}, -bottom_w / 2, y)
    y_top = y + bottom_l + 2.5
    canvas.place("rppd", {"w": f"{top_w}u", "l": f"{top_l}u"}, -top_w / 2, y_top)

    # heads are kept 1.6 um apart, a closer pair fails Gat.b
    half = min(bottom_w, top_w) / 2 - 0.02
    joint = canvas.box("Metal1", -half, y + bottom_l + 0.13, half, y_top - 0.13)
    gnd = pya.DBox(-bottom_w / 2 + 0.02, y - 0.43, bottom_w / 2 - 0.02, y - 0.13)
    vcc = pya.DBox(-top_w / 2 + 0.02, y_top + top_l + 0.13, top_w / 2 - 0.02, y_top + top_l + 0.43)

    # DC taps, the top resistor also carrying both cells' CB base current
    bottom_ma = sizing.DIVIDER_MA
    top_ma = bottom_ma + 2 * sizing.CB_BASE_MA
    taps = [
        ("divider_vcc", "Metal1", vcc, top_ma, top_w),
        ("divider_vcas_top", "Metal1", pya.DBox(vcc.left, y_top - 0.43, vcc.right, y_top - 0.13), -top_ma, top_w),
        ("divider_vcas_bottom", "Metal1", pya.DBox(gnd.left, y + bottom_l + 0.13, gnd.right, y + bottom_l + 0.43),
         bottom_ma, bottom_w),
        ("divider_ground", "Metal1", gnd, -bottom_ma, bottom_w),
    ]
    return {"gnd": gnd, "vcas": joint, "vcc": vcc, "taps": taps}


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

def load_path(layout):
    """The cell's path with its pins, probes and DC taps, in um."""
    import path as path_module
    cell, pins, probes, dc = path_module.build(layout)
    dbu = layout.dbu
    pins = {name: (metal, area.to_dtype(dbu)) for name, (metal, area) in pins.items()}
    probes = {name: (metal, point.to_dtype(dbu)) for name, (metal, point) in probes.items()}
    dc = {"taps": [(name, metal, area.to_dtype(dbu), current, width)
                   for name, metal, area, current, width in dc["taps"]],
          "excludes": [(block, name, area.to_dtype(dbu)) for block, name, area in dc["excludes"]]}
    return cell, pins, probes, dc


def path_transforms(cell, pins, y0, gap):
    """A on the west, its in and out edge facing the axis; B is its mirror image.

    The path is flipped upside down when its out pin lies below in, so that out
    is nearer the combiner and the two RF straps never cross.
    """
    bounds = cell.dbbox()
    flip = pins["out"][1].center().y < pins["in"][1].center().y
    shift = y0 + (bounds.top if flip else -bounds.bottom)
    place_a = pya.DCplxTrans(1.0, 0, flip, pya.DVector(-gap / 2 - bounds.right, shift))
    mirror = pya.DCplxTrans(1.0, 180, True, pya.DVector(0, 0))
    return place_a, mirror * place_a


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

PROBE_LABELS = {
    # path probe    label in the top cell, A and B
    "mid":         ("xcella_mid", "xcellb_mid"),
    "emit1":       ("xcella_emit1", None),
    "base1":       ("xcella_base1", "xcellb_base1"),
    "base":        ("xmirra_base", None),
    "qemit1":      ("xmirra_emit1", "xmirrb_emit1"),
    "qemit2":      ("xmirra_emit2", "xmirrb_emit2"),
    "bias":        ("bias_a", "bias_b"),
}


def zone_stack(canvas, layer, target, x1, x2, y1, y2):
    """Change a pin's layer beside the path."""
    if layer != target:
        canvas.stack(layer, target, x1, y1, x2, y2)
    else:
        canvas.box(layer, x1, y1, x2, y2)


def route_side(canvas, pins, trans, sign, frame):
    """in, out and the far-edge pins of one path; sign is -1 for A on the west."""
    half, bus_y, ports = frame["half"], frame["bus_y"], frame["ports"]
    suffix = "a" if sign < 0 else "b"
    corner = trans * frame["bounds"]
    outer = corner.left if sign < 0 else corner.right
    inner = corner.right if sign < 0 else corner.left

    # out up to its bar, in down to the bottom edge
    out = trans * pins["out"][1]
    given = trans * pins["in"][1]
    low = min(out.bottom, frame["strap_bottom"])
    if low - given.top < TM2_SPACE:
        raise ValueError("the path's out strap must end above in by the TopMetal2 space")
    strap = (inner, inner - sign * RF_WIDTH)
    canvas.box("TopMetal2", strap[0], low, strap[1], frame["base"] + RF_WIDTH)
    canvas.box("TopMetal2", strap[0], 0.0, strap[1], given.top)
    for pin in (out, given):
        canvas.box("TopMetal2", pin.center().x, pin.bottom, strap[1], pin.top)
    ports[f"in_{suffix}"] = ("TopMetal2", sum(strap) / 2, 1.0)

    # far-edge pins through the pin zone to trunks, the ring and the edge
    for net in EDGE_NETS:
        layer, area = pins[net][0], trans * pins[net][1]
        near = area.left if sign < 0 else area.right
        if abs(near - outer) > 1.0:
            raise ValueError(f"the path's {net} pin is not on its far edge")
        y1, y2 = area.bottom, area.top
        zone = (outer + sign * 0.5, outer + sign * PIN_ZONE)
        if net != "gnd":
            canvas.box(layer, area.center().x, area.bottom, zone[1], area.top)
        if net in TRUNK_NETS:
            index = BUS_NETS.index(net)
            far = outer + sign * (PIN_ZONE + 1.0 + TRUNK_NETS.index(net) * TRUNK_PITCH)
            trunk = (far, far + sign * TRUNK)
            zone_stack(canvas, layer, "Metal4", zone[0], zone[1], y1, y2)
            canvas.box("Metal4", zone[0], y1, trunk[1], y2)
            canvas.stack("Metal3", "Metal4", trunk[0], y1, trunk[1], y2)
            bus = (bus_y[index], bus_y[index] + BUS_WIDTH)
            canvas.box("Metal3", trunk[0], bus[0], trunk[1], y2)
            canvas.stack("Metal2", "Metal3", trunk[0], bus[0], trunk[1], bus[1])
            frame["trunks"][net].append(trunk)
        elif net == "en":
            zone_stack(canvas, layer, "Metal4", zone[0], zone[1], y1, y2)
            canvas.box("Metal4", zone[0], y1, sign * half, y2)
            ports[f"en{suffix}"] = ("Metal4", sign * (half - 0.5), (y1 + y2) / 2)
        else:
            # gnd leaves on TopMetal2 to a pin at the core's edge, and joins
            # the ring clear of the other pins' straps
            canvas.box(layer, near, y1, sign * half, y2)
            frame["pins"].append(("gnd", layer, sign * half, y1, sign * (half - RING_WIDTH), y2))
            others = [trans * pins[other][1] for other in EDGE_NETS if other != "gnd"]
            low, high = y1, y2
            for area in others:
                if area.top + 1.0 > low and area.bottom - 1.0 < high:
                    if area.center().y < (y1 + y2) / 2:
                        low = max(low, area.top + 1.0)
                    else:
                        high = min(high, area.bottom - 1.0)
            if high - low < 4.0:
                raise ValueError("no room to join the ring to the gnd pin")
            canvas.stack("Metal1", "TopMetal2", sign * half, low, sign * (half - RING_WIDTH), high)

    # vcas from the path's lower edge down to its bus
    layer, area = pins["vcas"][0], trans * pins["vcas"][1]
    if abs(area.bottom - corner.bottom) > 1.0:
        raise ValueError("the path's vcas pin is not on its lower edge")
    index = BUS_NETS.index("vcas")
    bus = (bus_y[index], bus_y[index] + BUS_WIDTH)
    canvas.box(layer, area.left, bus[0], area.right, area.top)
    canvas.stack("Metal2", layer, area.left, bus[0], area.right, bus[1])
    frame["trunks"]["vcas"].append((area.left, area.right))


def main():
    combiner_sizes = read_sizes(COMBINER, "combiner")
    divider_sizes = read_sizes(DIVIDER, "vcas_divider")

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("pa_core")
    canvas = Canvas(layout, top)

    # paths over the bias buses
    path_cell, pins, probes, path_dc = load_path(layout)
    bus_y = [RING_WIDTH + 2.0 + index * BUS_PITCH for index in range(len(BUS_NETS))]
    y0 = bus_y[-1] + BUS_WIDTH + 4.0
    gap = path_gap(combiner_sizes)
    place_a, place_b = path_transforms(path_cell, pins, y0, gap)
    for trans in (place_a, place_b):
        top.insert(pya.DCellInstArray(path_cell.cell_index(), trans))
    bounds = path_cell.dbbox()
    corner = place_a * bounds

    # combiner over the paths
    base = corner.top + TM2_SPACE
    combiner = draw_combiner(canvas, combiner_sizes, base, gap)
    channel = PIN_ZONE + 1.0 + len(TRUNK_NETS) * TRUNK_PITCH + 1.0
    half = max(-corner.left + channel, combiner["outer"] + CAP_GAP) + RING_WIDTH
    height = combiner["top"]

    # paths routed
    frame = {"half": half, "bus_y": bus_y, "ports": dict(combiner["ports"]), "pins": [],
             "bounds": bounds, "base": base, "strap_bottom": combiner["strap_bottom"],
             "trunks": {net: [] for net in BUS_NETS}}
    route_side(canvas, pins, place_a, -1, frame)
    route_side(canvas, pins, place_b, 1, frame)
    ports = frame["ports"]

    # bias buses between the two side channels; vcas in two halves, one a cell
    for index, net in enumerate(BUS_NETS):
        west, east = frame["trunks"][net]
        y = bus_y[index]
        if net == "vcas":
            canvas.box("Metal2", min(west), y, -VCAS_FEED[0], y + BUS_WIDTH)
            canvas.box("Metal2", VCAS_FEED[0], y, max(east), y + BUS_WIDTH)
        else:
            canvas.box("Metal2", min(west), y, max(east), y + BUS_WIDTH)

    # Vcas divider on the axis, with a feed of its own to each cell's half of
    # the vcas bus, so the CB bases share no resistive node
    ends = draw_divider(canvas, divider_sizes, y0 + 2.0)
    gnd, vcas, vcc = ends["gnd"], ends["vcas"], ends["vcc"]
    canvas.box("Metal1", gnd.left, 0.0, gnd.right, gnd.top)
    vcas_bus = bus_y[BUS_NETS.index("vcas")]
    canvas.box("Metal1", -VCAS_FEED[1], vcas.bottom, VCAS_FEED[1], vcas.top)
    for sign in (-1, 1):
        x1, x2 = sorted((sign * VCAS_FEED[0], sign * VCAS_FEED[1]))
        canvas.stack("Metal1", "Metal3", x1, vcas.bottom, x2, vcas.top)
        canvas.box("Metal3", x1, vcas_bus, x2, vcas.top)
        canvas.stack("Metal2", "Metal3", x1, vcas_bus, x2, vcas_bus + BUS_WIDTH)
    canvas.box("Metal1", -4.0, vcc.bottom, vcc.right, vcc.top + 1.2)
    canvas.stack("Metal1", "Metal3", -4.0, vcc.bottom, -2.0, vcc.top + 1.2)
    vcc_bus = bus_y[BUS_NETS.index("vcc")]
    canvas.box("Metal3", -4.0, vcc_bus, -2.0, vcc.top + 1.2)
    canvas.stack("Metal2", "Metal3", -4.0, vcc_bus, -2.0, vcc_bus + BUS_WIDTH)

    # vcc pin on TopMetal2 at the bottom edge, nbias down to it on Metal3
    stub = corner.left + VCC_STUB
    canvas.box("TopMetal2", stub - VCC_PIN / 2, 0.0, stub + VCC_PIN / 2, vcc_bus + BUS_WIDTH)
    canvas.stack("Metal2", "TopMetal2", stub - VCC_PIN / 2, vcc_bus, stub + VCC_PIN / 2, vcc_bus + BUS_WIDTH)
    ports["vcc"] = ("TopMetal2", stub, 1.0)
    frame["pins"].append(("vcc", "TopMetal2", stub - VCC_PIN / 2, 0.0, stub + VCC_PIN / 2, 2.0))
    nbias_bus = bus_y[BUS_NETS.index("nbias")]
    stub += VCC_PIN / 2 + TRUNK_PITCH
    canvas.stack("Metal2", "Metal3", stub, nbias_bus, stub + 2.0, nbias_bus + BUS_WIDTH)
    canvas.box("Metal3", stub, 0.0, stub + 2.0, nbias_bus + BUS_WIDTH)
    ports["nbias"] = ("Metal3", stub + 1.0, 1.0)

    # substrate ring around everything, a tie only; gnd has its own pins
    draw_ring(canvas, -half, 0.0, half, height)

    # C1 halves and collector shunts down to the paths' ground buses, under
    # the out bars
    for side, trans in (("a", place_a), ("b", place_b)):
        sheet = trans * pins["gnd_bus"][1]
        for name in ("c1", "cp"):
            cap = combiner[name][side]
            if cap.x1 < sheet.left or cap.x2 > sheet.right:
                raise ValueError(f"{name} does not lie over the path's ground sheet")
            canvas.box("Metal5", cap.x1 + 1.0, sheet.bottom, cap.x2 - 1.0, cap.y1)

    # labels, ports and the probed inner nets
    for name, (layer, x, y) in ports.items():
        canvas.label(name, layer, x, y)
    for name, layer, x, y in combiner["labels"]:
        canvas.label(name, layer, x, y)
    for name, layer, x1, y1, x2, y2 in frame["pins"]:
        if name == "gnd":
            canvas.label(name, layer, (x1 + x2) / 2, (y1 + y2) / 2)
    for probe, names in PROBE_LABELS.items():
        if probe not in probes:
            raise ValueError(f"the path has no probe {probe}")
        layer, point = probes[probe]
        for name, trans in zip(names, (place_a, place_b)):
            if name:
                spot = trans * point
                canvas.label(name, layer, spot.x, spot.y)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    sidecar = dc_sidecar(path_dc, (place_a, place_b), ends["taps"], frame["pins"], combiner)
    SIDECAR.write_text(json.dumps(sidecar, indent=1) + "\n")
    print(f"wrote {OUTPUT}, {2 * half:.1f} x {height:.1f} um")


# ----------------------------------------------------------------------------
# DC sidecar for the rules script
# ----------------------------------------------------------------------------

def rounded(area):
    return [round(value, 3) for value in (area.left, area.bottom, area.right, area.top)]


def dc_sidecar(path_dc, transforms, divider_taps, pins, combiner):
    """Taps, pins, device areas, Kelvin drops and RF leads in core um."""
    taps = []
    excludes = []
    for side, trans in zip("ab", transforms):
        for name, metal, area, current, width in path_dc["taps"]:
            taps.append({"name": f"{side}_{name}", "layer": metal, "box": rounded(trans * area),
                         "current_ma": round(current, 4), "contacts": False, "rppd_w_um": width})
        for block, name, area in path_dc["excludes"]:
            excludes.append({"name": f"x{block}{side}_{name}", "box": rounded(trans * area)})
    for name, metal, area, current, width in divider_taps:
        taps.append({"name": name, "layer": metal, "box": rounded(area),
                     "current_ma": round(current, 4), "contacts": False, "rppd_w_um": width})

    pin_list = [{"name": name, "layer": layer, "box": rounded(pya.DBox(x1, y1, x2, y2))}
                for name, layer, x1, y1, x2, y2 in pins]
    pin_list += [{"name": name, "layer": "TopMetal2", "box": rounded(area)}
                 for name, areas in combiner["landings"].items() for area in areas]

    # each CB base has its own path to the bypass sheet; the two run in parallel
    leads = list(combiner["leads"])
    for side in "ab":
        for base in (1, 2):
            for segment, layer, length, width in unit_cell.CB_BYPASS_LEADS:
                leads.append(lead(f"{side}_cb{base}_{segment}", f"vcas_{side}", length, width, layer=layer))

    drops = [{"name": f"qref_{side}",
              "from": [f"{side}_qref1_ground", f"{side}_qref2_ground"],
              "to": [f"{side}_ce1_ground", f"{side}_ce2_ground"]} for side in "ab"]
    return {"cell": "pa_core", "basis": sizing.basis(), "taps": taps, "pins": pin_list,
            "exclude": excludes, "drops": drops, "leads": leads}


if __name__ == "__main__":
    main()
