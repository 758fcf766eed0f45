# ----------------------------------------------------------------------------
# unit_cell.py   layout of the npn13G2 cascode gain cell
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices as dv
import sizing
from devices import box, um

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

# The CE devices sit in two columns on the west edge, each CE under its own CB
# and over its own emitter resistor. The caps fill the rest: cb right above
# the band, where each CB base rises into it, cin above cb, cbias to the east.
COLUMN     = 24.0      # pitch of the two device columns
NPN_X      = 3.35      # npn13G2 origin from its column's west edge
Y_RES_LOW  = 2.52      # lower emitter resistor half (mirrored)
Y_RES_HIGH = 3.74      # upper emitter resistor half
Y_CE       = 8.6       # npn13G2 origins
Y_CB       = 16.1
Y_TAP_TOP  = 20.3
Y_BAND     = 21.8      # ballast resistors and bias feed
CB_STACK   = (22.7, 24.35)  # each CB base's stack up to TopMetal1, clear of biasf
Y_CB_CAPS  = 24.65     # CB-base bypass row, its Metal5 0.3 um over the stacks
Y_CIN      = Y_CB_CAPS + 30.7    # input caps, a row above
X_CIN      = 3.0
TOP_EDGE   = Y_CIN + 32.2
X_CBIAS    = 73.0
X_DAMP     = 50.0
GROUND_TOP = 12.4      # ground sheet over the CE pair, Metal4 to TopMetal1
OUT_LOW    = 13.0      # out sheet over the CB pair, Metal3 to Metal5
OUT_TM1    = 14.1      # and its TopMetal1, a TopMetal1 space above the ground
ISLANDS    = 5         # ground islands in each emitter sheet
ISLAND     = 2.0
HEAD_SPACE = 0.27      # Metal2 and Metal3 ground band to the emitter head rows
EMIT_LOW   = 0.1       # emitter sheet bottom, clear of the ground bus

# CB base to its bypass caps, one path a base: the Metal2 riser from the base
# contact to the band, then the stack and TopMetal1 sheet to the MIM edge
CB_BYPASS_LEADS = [
    # segment  layer     length                                width
    ("riser",  "Metal2", (Y_BAND - 0.3) - (Y_CB - 0.8),         1.9),
    ("stack",  "Metal3", (Y_CB_CAPS + 0.6) - (Y_BAND - 0.3),    1.9),
]

# npn13G2 Nx=10 rails in its own coordinates
BASE_RAIL  = (-1.26, -1.02)
EMIT_STRIP = (-0.785, 0.77)
COLL_RAIL  = (1.02, 1.46)
CORE_X     = (-0.925, 17.575)


def npn_rect(x0, y0, x1, y1, dx, dy):
    return box(x0 + dx, y0 + dy, x1 + dx, y1 + dy)


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build(layout, name="unit_cell", labels=True):
    """Draw unit_cell; returns (cell, pins, probes).

    pins maps a port to (metal, box in dbu) on the cell's edge, probes an inner
    net to (metal, point in dbu).
    """
    cell = layout.create_cell(name)
    taps = []
    excludes = []
    npn = dv.device(layout, "npn13G2", Nx=10)
    re_half = dv.device(layout, "rppd", w="20u", l="0.61u")
    ballast = dv.device(layout, "rppd", w="2u", l="1.27u")
    damp_r = dv.device(layout, "rppd", w="1u", l="0.89u")
    cin = dv.device(layout, "cmim", w="31u", l="31u")
    cbias = dv.device(layout, "cmim", w="52u", l="52u")
    cb = dv.device(layout, "cmim", w="28u", l="28u")
    cd = dv.device(layout, "cmim", w="5.75u", l="5.75u")
    probes = {}

    # device columns
    width = 2 * COLUMN - 0.65
    for k in range(2):
        west = k * COLUMN
        nx = west + NPN_X
        dv.place(cell, npn, um(nx), um(Y_CE))
        dv.place(cell, npn, um(nx), um(Y_CB))
        # Each 40u emitter resistor is two parallel 20u halves, which fit under
        # the npn13G2; LVS merges them back.
        dv.place(cell, re_half, um(west + 1.675), um(Y_RES_HIGH))
        dv.place(cell, re_half, um(west + 1.675), um(Y_RES_LOW), mirror=True)
        core = (nx + CORE_X[0], nx + CORE_X[1])
        contacts = (west + 1.8, west + 21.55)

        # Emitter resistor ground between the halves. It rises through
        # islands in the emitter sheet to the ground sheet above, and column
        # A's west end takes the mirror's Kelvin strap.
        gnd_strip = box(contacts[0], Y_RES_LOW + 0.13, contacts[1], Y_RES_HIGH - 0.13)
        dv.via_stack(cell, gnd_strip, "Metal1", "Metal2")
        band = ground_band()
        dv.rect(cell, "Metal2", box(contacts[0], band[0], contacts[1], band[1]))
        if k == 0:
            dv.rect(cell, "Metal2", box(west + 0.1, band[0], contacts[0] + 0.1, band[1]))

        # The islands fill the Metal2 band, four via rows high, because the
        # via drop of the islands carries each cell's whole emitter current.
        pitch = (contacts[1] - contacts[0]) / ISLANDS
        islands = dv.db.Region()
        for index in range(ISLANDS):
            x = contacts[0] + (index + 0.5) * pitch - ISLAND / 2
            island = box(x, band[0], x + ISLAND, band[1])
            dv.via_stack(cell, island, "Metal2", "Metal4")
            islands.insert(island)

        # emitter sheet on Metal3, cleared around the islands
        dv.via_stack(cell, box(contacts[0], Y_RES_LOW - 1.09, contacts[1], Y_RES_LOW - 0.69), "Metal1", "Metal3")
        dv.via_stack(cell, box(contacts[0], Y_RES_HIGH + 0.69, contacts[1], Y_RES_HIGH + 1.09), "Metal1", "Metal3")
        emit_strip = npn_rect(CORE_X[0], EMIT_STRIP[0], CORE_X[1], EMIT_STRIP[1], nx, Y_CE)
        dv.via_stack(cell, emit_strip, "Metal2", "Metal3")
        # The sheet reaches down to the ground bus's space, so the lower head
        # row is fed along its length and not only through the island gaps.
        emit_sheet = box(contacts[0], EMIT_LOW, contacts[1], Y_CE + EMIT_STRIP[1])
        sheet = dv.db.Region(emit_sheet) - islands.sized(um(0.3))
        emit_label = box(contacts[0], Y_RES_LOW - 1.09, contacts[1], Y_CE + EMIT_STRIP[1]).center()
        metal3 = cell.shapes(dv.layer(layout, "Metal3"))
        for polygon in sheet.each():
            metal3.insert(polygon)

        # DC taps of the column
        device = sizing.DEVICE_MA
        heads = (west + 1.695, west + 21.655)
        taps += [
            (f"ce{k + 1}_emitter", "Metal3", emit_strip, -device, None),
            (f"re{k + 1}_low_emitter", "Metal1", box(heads[0], Y_RES_LOW - 1.04, heads[1], Y_RES_LOW - 0.74), device / 2, 20.0),
            (f"re{k + 1}_high_emitter", "Metal1", box(heads[0], Y_RES_HIGH + 0.74, heads[1], Y_RES_HIGH + 1.04), device / 2, 20.0),
            (f"ce{k + 1}_ground", "Metal1", box(heads[0], Y_RES_LOW + 0.13, heads[1], Y_RES_HIGH - 0.13), -device, 40.0),
            (f"ce{k + 1}_collector", "Metal3", box(core[0], Y_CE + 1.9, core[1], Y_CE + 3.3), device, None),
            (f"cb{k + 1}_emitter", "Metal3", npn_rect(CORE_X[0], EMIT_STRIP[0], CORE_X[1], EMIT_STRIP[1], nx, Y_CB), -device, None),
            (f"cb{k + 1}_collector", "Metal3", box(core[0], Y_CB + 1.9, core[1], Y_CB + 3.6), device, None),
        ]
        excludes += [(f"xqe{k + 1}", box(nx - 3.35, Y_CE - 3.33, nx + 20.0, Y_CE + 3.78)),
                     (f"xqc{k + 1}", box(nx - 3.35, Y_CB - 3.33, nx + 20.0, Y_CB + 3.78))]

        # collector to CB emitter on Metal3
        dv.rect(cell, "Metal1", box(core[0], Y_CE + COLL_RAIL[0], core[1], Y_CE + 3.3))
        dv.via_stack(cell, box(core[0], Y_CE + 1.9, core[1], Y_CE + 3.3), "Metal1", "Metal3")
        dv.via_stack(cell, npn_rect(CORE_X[0], EMIT_STRIP[0], CORE_X[1], EMIT_STRIP[1], nx, Y_CB), "Metal2", "Metal3")
        mid_sheet = box(core[0], Y_CE + 1.9, core[1], Y_CB + EMIT_STRIP[1])
        dv.rect(cell, "Metal3", mid_sheet)

        # CB collector to the out sheet
        dv.rect(cell, "Metal1", box(core[0], Y_CB + COLL_RAIL[0], core[1], Y_CB + 3.6))
        dv.via_stack(cell, box(core[0], Y_CB + 1.9, core[1], Y_CB + 3.6), "Metal1", "Metal3")

        # CE base east, CB base west, both up on Metal2
        base_x = (nx + 17.9, nx + 19.8)
        dv.rect(cell, "Metal1", box(core[0], Y_CE + BASE_RAIL[0], base_x[1], Y_CE + BASE_RAIL[1]))
        dv.rect(cell, "Metal1", box(base_x[0], Y_CE - 1.5, base_x[1], Y_CE - 0.8))
        dv.via_array(cell, "Via1", box(base_x[0], Y_CE - 1.5, base_x[1], Y_CE - 0.8))
        dv.rect(cell, "Metal2", box(base_x[0], Y_CE - 1.5, base_x[1], Y_CIN + 2.0))
        vcas_x = (nx - 3.2, nx - 1.3)
        dv.rect(cell, "Metal1", box(vcas_x[0], Y_CB + BASE_RAIL[0], core[1], Y_CB + BASE_RAIL[1]))
        dv.rect(cell, "Metal1", box(vcas_x[0], Y_CB - 1.5, vcas_x[1], Y_CB - 0.8))
        dv.via_array(cell, "Via1", box(vcas_x[0], Y_CB - 1.5, vcas_x[1], Y_CB - 0.8))
        taps.append((f"cb{k + 1}_base", "Metal2", box(vcas_x[0], Y_CB - 1.5, vcas_x[1], Y_CB - 0.8),
                     sizing.CB_BASE_MA / 2, None))
        dv.rect(cell, "Metal2", box(vcas_x[0], Y_CB - 1.5, vcas_x[1], Y_BAND - 0.3))
        dv.via_stack(cell, box(vcas_x[0], Y_BAND - 1.2, vcas_x[1], Y_BAND - 0.3), "Metal2", "Metal3")

        # straight up into the bypass sheet; Metal4 starts above the biasf line
        dv.rect(cell, "Metal3", box(vcas_x[0], Y_BAND - 1.2, vcas_x[1], CB_STACK[1]))
        dv.via_stack(cell, box(vcas_x[0], CB_STACK[0], vcas_x[1], CB_STACK[1]), "Metal3", "TopMetal1")

        probes[f"emit{k + 1}"] = ("Metal3", emit_label)
        probes[f"base{k + 1}"] = ("Metal2", box(base_x[0], Y_CE, base_x[1], Y_CB).center())
        if k == 0:
            probes["mid"] = ("Metal3", mid_sheet.center())

    # the two columns share mid
    dv.rect(cell, "Metal3", box(NPN_X + CORE_X[1], Y_CE + 2.5, COLUMN + NPN_X + CORE_X[0], Y_CB))

    # out sheet across both CB collectors, widened over the CB pair on Metal4
    # to TopMetal1, then up to TopMetal2
    east = X_CBIAS + 53.2
    out_west = NPN_X + CORE_X[0]
    dv.via_stack(cell, box(out_west, Y_CB + 1.9, X_DAMP + 6.0, Y_CB + 3.6), "Metal3", "TopMetal1")
    dv.via_stack(cell, box(out_west, OUT_LOW, X_DAMP + 6.0, Y_CB + 3.6), "Metal4", "Metal5")
    dv.via_stack(cell, box(out_west, OUT_TM1, X_DAMP + 6.0, Y_CB + 3.6), "Metal5", "TopMetal1")

    # ground sheet over both CE pairs
    ground = box(contacts_west(0), -1.5, contacts_west(1) + 19.95, GROUND_TOP)
    dv.via_stack(cell, ground, "Metal4", "TopMetal1")
    dv.via_stack(cell, box(X_DAMP, Y_CB, X_DAMP + 6.0, Y_CB + 3.6), "Metal3", "TopMetal2")
    dv.rect(cell, "TopMetal2", box(X_DAMP, Y_CB, east, Y_CB + 3.6))

    # output damping
    dv.place(cell, damp_r, um(X_DAMP + 5.0), um(7.0))
    dv.place(cell, cd, um(X_DAMP + 10.0), um(5.0))
    dv.via_stack(cell, box(X_DAMP + 5.02, 8.0, X_DAMP + 5.98, 8.5), "Metal1", "Metal3")
    dv.rect(cell, "Metal3", box(X_DAMP + 5.02, 8.0, X_DAMP + 5.98, Y_CB))
    dv.rect(cell, "Metal1", box(X_DAMP + 5.02, 6.57, X_DAMP + 8.0, 6.9))
    dv.via_stack(cell, box(X_DAMP + 6.3, 5.2, X_DAMP + 8.0, 6.9), "Metal1", "TopMetal1")
    dv.rect(cell, "TopMetal1", box(X_DAMP + 6.3, 5.2, X_DAMP + 11.0, 6.9))
    dv.rect(cell, "Metal5", box(X_DAMP + 10.0, -1.5, X_DAMP + 16.0, 4.6))

    # ground bus and substrate ties
    dv.tap_row(cell, um(0.0), um(-1.2), um(width))
    dv.tap_row(cell, um(0.0), um(Y_TAP_TOP), um(width))
    dv.via_stack(cell, box(0.0, -1.5, east, -0.2), "Metal1", "Metal5")
    dv.rect(cell, "Metal5", box(X_CBIAS, -1.5, east, 0.6))
    gnd_pin = box(0.0, -1.5, 2.0, -0.2)

    # vcas strap and the west feed, which the path carries on to its edge
    dv.rect(cell, "Metal3", box(0.0, Y_BAND - 1.2, COLUMN + NPN_X - 1.3, Y_BAND - 0.3))
    dv.via_stack(cell, box(0.2, Y_BAND - 1.2, 2.0, Y_BAND - 0.3), "Metal3", "Metal4")
    dv.rect(cell, "Metal4", box(0.2, Y_BAND - 1.2, 2.0, CB_STACK[1]))
    vcas_pin = box(0.2, Y_BAND - 1.2, 2.0, Y_BAND + 1.0)

    # CB-base bypass over both CB bases, top plates on one TopMetal1 sheet
    dv.place(cell, cb, um(X_CIN + 0.6), um(Y_CB_CAPS + 0.6))
    dv.place(cell, cb, um(X_CIN + 31.8), um(Y_CB_CAPS + 0.6))
    dv.rect(cell, "TopMetal1", box(0.2, CB_STACK[0], X_CIN + 59.8, Y_CB_CAPS + 2.1))
    dv.rect(cell, "TopMetal1", box(X_CIN + 28.0, Y_CB_CAPS + 10.0, X_CIN + 32.6, Y_CB_CAPS + 15.0))

    # bottom plates joined and laid onto cbias's, which sits on the ground bus
    dv.rect(cell, "Metal5", box(X_CIN + 29.0, Y_CB_CAPS + 1.0, X_CIN + 31.6, Y_CB_CAPS + 28.0))
    dv.rect(cell, "Metal5", box(X_CIN + 60.0, Y_CB_CAPS + 1.0, X_CBIAS + 2.0, 52.0))

    # ballast, isolation resistor and the biasf feed on Metal4
    biasf_y = (Y_BAND + 0.13, Y_BAND + 0.53)
    for x_res, x_base in ((3.5, None), (18.5, NPN_X + 17.9), (42.5, COLUMN + NPN_X + 17.9)):
        dv.place(cell, ballast, um(x_res), um(Y_BAND + 0.61))
        dv.via_stack(cell, box(x_res + 0.02, biasf_y[0], x_res + 1.98, biasf_y[1]), "Metal1", "Metal4")
        if x_base is not None:
            dv.rect(cell, "Metal1", box(x_res + 0.02, Y_BAND + 1.96, x_base + 1.9, Y_BAND + 2.36))
            dv.via_array(cell, "Via1", box(x_base, Y_BAND + 1.96, x_base + 1.9, Y_BAND + 2.36))
    dv.rect(cell, "Metal4", box(3.52, biasf_y[0], X_CBIAS - 1.3, biasf_y[1]))
    dv.via_stack(cell, box(X_CBIAS - 3.0, Y_BAND - 0.3, X_CBIAS - 1.3, Y_BAND + 1.4), "Metal4", "TopMetal1")
    dv.rect(cell, "TopMetal1", box(X_CBIAS - 3.0, Y_BAND - 0.3, X_CBIAS + 3.0, Y_BAND + 1.4))
    dv.place(cell, cbias, um(X_CBIAS + 0.6), um(0.6))

    # bias from the west edge into xriso
    dv.via_stack(cell, box(3.52, Y_BAND + 1.96, 5.48, Y_BAND + 2.36), "Metal1", "Metal2")
    dv.rect(cell, "Metal2", box(0.0, Y_BAND + 1.76, 5.48, Y_BAND + 2.56))

    # input caps, one per base, top plates joined and taken east on TopMetal2
    for k in range(2):
        dv.place(cell, cin, um(X_CIN + 0.6 + k * 34.2), um(Y_CIN + 0.6))
        base_x = k * COLUMN + NPN_X + 17.9
        dv.via_stack(cell, box(base_x, Y_CIN + 0.5, base_x + 1.9, Y_CIN + 2.0), "Metal2", "Metal5")
    dv.rect(cell, "TopMetal1", box(X_CIN + 31.0, Y_CIN + 12.0, X_CIN + 35.5, Y_CIN + 20.0))
    dv.via_stack(cell, box(X_CIN + 60.0, Y_CIN + 12.0, X_CIN + 64.0, Y_CIN + 16.0), "TopMetal1", "TopMetal2")
    dv.rect(cell, "TopMetal2", box(X_CIN + 60.0, Y_CIN + 12.0, east, Y_CIN + 16.0))

    pins = {
        "ground": ("TopMetal1", ground),
        "in":   ("TopMetal2", box(east - 2.0, Y_CIN + 12.0, east, Y_CIN + 16.0)),
        "out":  ("TopMetal2", box(east - 2.0, Y_CB, east, Y_CB + 3.6)),
        "bias": ("Metal2", box(0.0, Y_BAND + 1.76, 2.0, Y_BAND + 2.56)),
        "vcas": ("Metal4", vcas_pin),
        "gnd":  ("Metal3", gnd_pin),
    }
    if labels:
        dv.label_pins(cell, {port: pin for port, pin in pins.items() if port != "ground"})
    return cell, pins, probes, {"taps": taps, "excludes": excludes}


def contacts_west(k):
    return k * COLUMN + 1.8


def ground_band():
    """Metal2 and Metal3 of the emitter ground between the head rows, in um."""
    return (Y_RES_LOW - 0.69 + HEAD_SPACE, Y_RES_HIGH + 0.69 - HEAD_SPACE)


# ----------------------------------------------------------------------------
# Standalone
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    layout = dv.new_layout()
    build(layout)
    dv.write_block(layout, ROOT, "unit_cell")
