# ----------------------------------------------------------------------------
# supply_bypass.py   layout of the damped VCC bypass bank
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices as dv
from devices import box, um

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "supply_bypass.spice"
OUTPUT = ROOT / "build" / "gds" / "supply_bypass.gds"

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------

# Three rows of four plates: the undamped bank on top, the damped plates below
# with each rppd in the channel above its own plate. Bottom plates share a
# Metal5 sheet a row, joined to the gnd strap on the west; top plates reach
# the vcc strap of their channel on TopMetal2, joined on the east.
COLUMNS    = 4
PLATE_EDGE = 0.6       # Metal5 around the MIM in the kit's cmim cell
PLATE_GAP  = 3.0       # MIM to MIM within a row
CHANNEL    = 11.0      # between the Metal5 sheets of two rows
STRAP      = 10.0      # gnd and vcc side straps
STRAP_GAP  = 6.0       # side strap to the nearest plate sheet
TAB        = 6.0       # TopMetal1 tab from a top plate
RAIL       = 6.0       # TopMetal2 vcc rail in a channel
RAIL_LIFT  = 2.5       # rail above the sheet below it
STACK      = 4.0       # side of the via stacks beside an rppd
RES_GAP    = 2.0       # stack to rppd head

# Sizing: the bank carries no DC, only the RF current of the feed and the
# supply current that passes from the pad to the core along its straps, at
# most 60 mA. TopMetal2 takes 16 mA/um, so the 10 um straps and 6 um rails
# hold it with margin, and each TopVia2 cut carries 10 mA.


def snap(value):
    return round(value * 200) / 200


# ----------------------------------------------------------------------------
# Sizes from the schematic
# ----------------------------------------------------------------------------

DEVICE_LINE = re.compile(
    r"^\s*(x\w+)\s+(\w+)\s+(\w+)\s+.*?\b(cap_cmim|rppd)\s+w=([\d.]+)u\s+l=([\d.]+)u", re.I)


def read_bank(path=SCHEMATIC):
    """Plates and damping resistors of supply_bypass, from its schematic.

    Returns (undamped, damped): undamped lists plate sizes, damped lists
    (plate size, resistor size) for each plate behind its own rppd.
    """
    undamped, plates, resistors = [], {}, {}
    for line in Path(path).read_text().splitlines():
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        first, second, kind = (word.lower() for word in match.group(2, 3, 4))
        size = (float(match.group(5)), float(match.group(6)))
        if kind == "rppd":
            resistors[second] = size
        elif first == "vcc":
            undamped.append(size)
        else:
            plates[first] = size
    damped = [(plates[node], size) for node, size in resistors.items() if node in plates]
    if len(damped) != len(plates) or not undamped or not damped:
        raise ValueError(f"{path}: plates and damping resistors do not pair up")
    if len(set(undamped) | {plate for plate, _ in damped}) != 1:
        raise ValueError(f"{path}: plates of more than one size")
    return undamped, damped


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build(layout, name="supply_bypass"):
    undamped, damped = read_bank()
    side = undamped[0][0]
    if undamped[0][0] != undamped[0][1]:
        raise ValueError("the plates must be square")
    rows = [[None] * len(undamped)]
    for index in range(0, len(damped), COLUMNS):
        rows.append([resistor for _, resistor in damped[index:index + COLUMNS]])
    if any(len(row) > COLUMNS for row in rows):
        raise ValueError("more plates in a row than the floor plan holds")

    cell = layout.create_cell(name)
    plate = dv.device(layout, "cmim", w=f"{side}u", l=f"{side}u")
    pitch_x = side + 2 * PLATE_EDGE + PLATE_GAP
    pitch_y = side + 2 * PLATE_EDGE + CHANNEL
    width = (COLUMNS - 1) * pitch_x + side
    west = -PLATE_EDGE - STRAP_GAP - STRAP
    east = width + PLATE_EDGE + STRAP_GAP + STRAP
    top = (len(rows) - 1) * pitch_y + side + PLATE_EDGE + CHANNEL

    def rect(layer, x1, y1, x2, y2):
        return dv.rect(cell, layer, box(snap(x1), snap(y1), snap(x2), snap(y2)))

    def stack(bottom, upper, x1, y1, x2, y2):
        dv.via_stack(cell, box(snap(x1), snap(y1), snap(x2), snap(y2)), bottom, upper)

    # rows from the bottom up, the undamped row last so it sits on top
    rows = rows[1:] + rows[:1]
    for row_index, row in enumerate(rows):
        y0 = row_index * pitch_y
        rail = (y0 + side + PLATE_EDGE + RAIL_LIFT, y0 + side + PLATE_EDGE + RAIL_LIFT + RAIL)

        # bottom plates on one Metal5 sheet, out to the gnd strap
        rect("Metal5", west + STRAP / 2, y0 - PLATE_EDGE, width + PLATE_EDGE, y0 + side + PLATE_EDGE)

        # vcc rail over the channel above, out to the vcc strap
        rect("TopMetal2", -PLATE_EDGE, rail[0], east - STRAP / 2, rail[1])

        for column, resistor in enumerate(row):
            x0 = column * pitch_x
            dv.place(cell, plate, um(x0), um(y0))
            tab = (x0 + 2.0, x0 + 2.0 + TAB)
            if resistor is None:
                # top plate straight up to the rail
                rect("TopMetal1", tab[0], y0 + side - 1.0, tab[1], rail[1])
                stack("TopMetal1", "TopMetal2", tab[0], rail[0], tab[1], rail[1])
                continue

            # top plate to its rppd, rppd to the rail
            # The rppd lies across the channel with its heads west and east, the
            # plate's stack west of it and the rail's stack east.
            res_w, res_l = resistor
            body_y = rail[0] + (RAIL - res_w) / 2
            res_x = tab[1] + RES_GAP + 0.93
            rppd = dv.device(layout, "rppd", w=f"{res_w}u", l=f"{res_l}u")
            dv.place(cell, rppd, um(snap(res_x)), um(snap(body_y)), rotation=90)
            head_west = (res_x - res_l - 0.43, res_x - res_l - 0.13)
            head_east = (res_x + 0.13, res_x + 0.43)

            plate_stack = (tab[0], tab[1])
            rect("TopMetal1", tab[0], y0 + side - 1.0, tab[1], rail[0] + STACK)
            stack("Metal1", "TopMetal1", plate_stack[0], rail[0], plate_stack[1], rail[0] + STACK)
            rect("Metal1", plate_stack[1] - 0.5, body_y + 0.02, head_west[1], body_y + res_w - 0.02)

            rail_stack = (head_east[1] + RES_GAP, head_east[1] + RES_GAP + STACK)
            rect("Metal1", head_east[0], body_y + 0.02, rail_stack[0] + 0.5, body_y + res_w - 0.02)
            stack("Metal1", "TopMetal2", rail_stack[0], rail[0], rail_stack[1], rail[1])

    # gnd strap on the west: Metal5 sheets up to TopMetal2, substrate ties under it
    stack("Metal1", "TopMetal2", west, -PLATE_EDGE, west + STRAP, top)
    dv.tap_row(cell, um(snap(west + 1.0)), um(snap(-PLATE_EDGE + 1.0)),
               um(snap(top + PLATE_EDGE - 2.0)), vertical=True, width=2.0)

    # vcc strap on the east, joining the rails
    rect("TopMetal2", east - STRAP, -PLATE_EDGE, east, top)

    pins = {
        "gnd": ("TopMetal2", box(snap(west), snap(-PLATE_EDGE), snap(west + STRAP), snap(top))),
        "vcc": ("TopMetal2", box(snap(east - STRAP), snap(-PLATE_EDGE), snap(east), snap(top))),
    }
    dv.label_pins(cell, pins)
    return cell, pins


def main():
    layout = dv.new_layout()
    cell, _ = build(layout)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    bounds = cell.dbbox()
    print(f"wrote {OUTPUT}, {bounds.width():.1f} x {bounds.height():.1f} um")


if __name__ == "__main__":
    main()
