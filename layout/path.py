# ----------------------------------------------------------------------------
# path.py   one drive path, unit_cell with its own bias_mirror
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bias_mirror
import devices as dv
import unit_cell
from devices import box, um

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The mirror sits west of the cell with Qref level with the CE pair, so the
# two share temperature. in and out leave on the east edge, which faces the
# combiner; vcc, gnd, nbias and en leave on the west edge, vcas on the north.
GAP       = 3.0                                            # mirror to cell
CELL_X    = bias_mirror.WIDTH + GAP
MIRROR_Y  = unit_cell.Y_CE - bias_mirror.Q_ORIGIN[1]
TOP       = max(unit_cell.TOP_EDGE, MIRROR_Y + bias_mirror.HEIGHT)
BOTTOM    = -1.5
KELVIN_REACH = 1.3                                         # strap's east end in the cell, clear of its emitter


def shifted(entry, dx, dy):
    metal, shape = entry
    return metal, shape.moved(um(dx), um(dy))


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build(layout, name="path", labels=False):
    """Draw one path; returns (cell, pins, probes, dc).

    pins maps in, out, vcas, nbias, en, vcc and gnd to (metal, box in dbu) on
    the cell's edge, and gnd_bus to the Metal5 bus along its south edge.
    probes maps mid, emit1, emit2, base1, base2 (of the cell), base (of the
    mirror) and bias to (metal, point in dbu) on metal of that net only. dc
    holds the DC taps (name, metal, box, mA, rppd width) and the kit's device
    areas (block, name, box) in dbu.
    """
    cell = layout.create_cell(name)
    unit, unit_pins, unit_probes, unit_dc = unit_cell.build(layout, labels=False)
    mirror, mirror_pins, mirror_probes, mirror_dc = bias_mirror.build(layout, labels=False)
    dv.place(cell, unit, um(CELL_X), 0)
    dv.place(cell, mirror, 0, um(MIRROR_Y))
    east = CELL_X + unit_cell.X_CBIAS + 53.2

    # ground sheet under the mirror, joined to the cell's bus
    dv.via_stack(cell, box(0.0, BOTTOM, CELL_X - 0.5, -0.2), "Metal3", "Metal5")
    for metal in ("Metal3", "Metal4", "Metal5"):
        dv.rect(cell, metal, box(CELL_X - 1.0, BOTTOM, CELL_X + 2.0, -0.2))
    dv.rect(cell, "Metal3", box(0.0, BOTTOM, bias_mirror.WIDTH, MIRROR_Y + 1.3))

    # bias from the mirror down the gap into xriso
    _, bias_out = shifted(mirror_pins["bias"], 0, MIRROR_Y)
    _, bias_in = shifted(unit_pins["bias"], CELL_X, 0)
    x0 = bias_mirror.WIDTH + 0.5
    dv.rect(cell, "Metal4", dv.db.Box(bias_out.left, bias_out.bottom, um(x0 + 1.0), bias_out.top))
    dv.rect(cell, "Metal4", dv.db.Box(um(x0), bias_in.bottom, um(x0 + 1.0), bias_out.top))
    dv.via_stack(cell, dv.db.Box(um(x0), bias_in.bottom, um(x0 + 1.0), bias_in.top), "Metal2", "Metal4")
    dv.rect(cell, "Metal2", dv.db.Box(um(x0), bias_in.bottom, bias_in.right, bias_in.top))

    # Kelvin strap from the Qref resistors across the gap to the west end of
    # the cell's first emitter ground, as tall as the mirror's Metal3 part
    low = MIRROR_Y + bias_mirror.KELVIN[0]
    high = MIRROR_Y + bias_mirror.KELVIN_TOP
    for metal in ("Metal2", "Metal3"):
        dv.rect(cell, metal, box(bias_mirror.WIDTH - 1.0, low, CELL_X + KELVIN_REACH, high))
    dv.via_array(cell, "Via2", box(bias_mirror.WIDTH + 0.5, low, CELL_X + KELVIN_REACH, high))

    # ground sheet on TopMetal2 over the mirror and the cell's CE pairs
    _, sheet = shifted(unit_pins["ground"], CELL_X, 0)
    dv.via_stack(cell, sheet, "TopMetal1", "TopMetal2")
    ground = dv.rect(cell, "TopMetal2", dv.db.Box(0, um(BOTTOM), sheet.right, sheet.top))

    # vcas riser up to the north edge
    _, vcas = shifted(unit_pins["vcas"], CELL_X, 0)
    dv.rect(cell, "Metal4", dv.db.Box(vcas.left, vcas.bottom, vcas.right, um(TOP)))

    pins = {
        "in":    shifted(unit_pins["in"], CELL_X, 0),
        "out":   shifted(unit_pins["out"], CELL_X, 0),
        "vcas":  ("Metal4", dv.db.Box(vcas.left, um(TOP - 2.0), vcas.right, um(TOP))),
        "nbias": shifted(mirror_pins["nbias"], 0, MIRROR_Y),
        "en":    shifted(mirror_pins["en"], 0, MIRROR_Y),
        "vcc":   shifted(mirror_pins["vcc"], 0, MIRROR_Y),
        "gnd":   ("TopMetal2", dv.db.Box(0, ground.bottom, um(2.0), ground.top)),
        "gnd_bus": ("Metal5", box(0.0, BOTTOM, east, -0.2)),
    }
    probes = {net: (metal, point + dv.db.Vector(um(CELL_X), 0))
              for net, (metal, point) in unit_probes.items()}
    for net, probe in (("base", "base"), ("bias", "bias"), ("emit1", "qemit1"), ("emit2", "qemit2")):
        metal, point = mirror_probes[net]
        probes[probe] = (metal, point + dv.db.Vector(0, um(MIRROR_Y)))

    dc = {"taps": [], "excludes": []}
    for block, offset, part in (("cell", (CELL_X, 0.0), unit_dc), ("mirr", (0.0, MIRROR_Y), mirror_dc)):
        move = dv.db.Vector(um(offset[0]), um(offset[1]))
        dc["taps"] += [(tap, metal, area.moved(move), current, width)
                       for tap, metal, area, current, width in part["taps"]]
        dc["excludes"] += [(block, device, area.moved(move)) for device, area in part["excludes"]]

    if labels:
        dv.label_pins(cell, {port: pin for port, pin in pins.items() if port != "gnd_bus"})
    return cell, pins, probes, dc


# ----------------------------------------------------------------------------
# Standalone
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    layout = dv.new_layout()
    build(layout, labels=True)
    dv.write_block(layout, ROOT, "path")
