# ----------------------------------------------------------------------------
# bias_mirror.py   layout of the beta-helper mirror with enable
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

# The hv PMOS sources stand in one row of 100 um fingers in a vcc well on the
# west, with well-tie columns between them. xp2 is drawn as two halves of 15
# fingers, so that no P+ lies over 20 um from a tie. xn3 stands beside the row
# with 80 um fingers and its own substrate-tie column. The rest of the NMOS,
# the Qref pair and the resistors form a column on the east, with the Qref
# pair low on the east edge to sit beside the cell's CE pair.
X_ACT    = 4.3                   # west end of the PMOS actives
Y_PMOS   = 5.0                   # PMOS active bottoms
P_FINGER = 100.0                 # hv PMOS finger width
TIE_GAP  = 1.5                   # active to a well-tie column
X_XN3    = 71.8                  # xn3 active west end
Y_XN3    = 16.5
X_EAST   = 84.5                  # west edge of the east column
WIDTH    = X_EAST + 31.0
HEIGHT   = Y_PMOS + P_FINGER + 4.2
Y_UPPER  = 8.0                   # lift of xp4 and the pull-down over xs1

# Qref pair over its emitter resistors; the resistors' ground heads face the
# Kelvin strap that leaves on the east edge.
Q_X      = (X_EAST + 20.6, X_EAST + 28.0)   # xq1 and xq2 npn13G2 origins
Q_Y      = 8.5
RE_Y     = 2.45                  # xre1 and xre2 origins, ground heads low
KELVIN   = (1.6, 3.25)           # Metal2 and Metal3 strap to the cell's emitter ground
KELVIN_TOP = 10.1                # its Metal3 over the Qref pair, under xq1's collector stack
XRB_X    = X_EAST + 11.0         # xrb, upright, base head low and bias head under the bias strap
XRB_Y    = 6.2
Q_ORIGIN = (Q_X[0], Q_Y)


def tab_stack(cell, tab, top):
    return dv.via_stack(cell, tab, "Metal1", top)


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build(layout, name="bias_mirror", labels=True):
    """Draw bias_mirror; returns (cell, pins, probes) like unit_cell.build."""
    cell = layout.create_cell(name)
    xe = X_EAST
    up = Y_UPPER
    probes = {}
    taps = []
    excludes = []

    # ------------------------------------------------------------------------
    # PMOS row
    # ------------------------------------------------------------------------

    pmos = {}
    columns = []
    x = X_ACT
    for device_name, ng in (("xp1", 2), ("xp3", 3), ("xp2", 15), ("xp2b", 15)):
        pmos[device_name] = dv.mos(cell, "pmosHV", um(x), um(Y_PMOS), P_FINGER * ng, 1, ng)
        active = pmos[device_name]["active"]
        column = active.right * dv.DBU + TIE_GAP
        columns.append(column)
        x = column + 1.0 + TIE_GAP
    row_end = columns[-1] + 1.0
    top = Y_PMOS + P_FINGER

    # Every P+ point must lie within 20 um of a well tie (LU.a), so the ties
    # run up the full finger height between the devices.
    for column in columns:
        dv.tap_row(cell, um(column), um(Y_PMOS - 1.65), um(top - 0.2 - Y_PMOS + 1.65),
                   kind="ntap1", vertical=True, width=1.0)

    # gate tabs joined across the tie columns
    for west, east in (("xp1", "xp3"), ("xp3", "xp2"), ("xp2", "xp2b")):
        left, right = pmos[west]["gate_right"], pmos[east]["gate_left"]
        dv.rect(cell, "Metal1", db_box(left.left, left.bottom, right.right, right.top))

    # well ties and the vcc source bus
    dv.tap_row(cell, um(X_ACT), um(Y_PMOS - 2.9), um(row_end - X_ACT), kind="ntap1", width=1.0)
    dv.rect(cell, "Metal1", box(X_ACT, Y_PMOS - 2.0, row_end, Y_PMOS - 1.2))
    dv.via_stack(cell, box(X_ACT, Y_PMOS - 2.9, row_end, Y_PMOS - 1.3), "Metal1", "Metal2")
    dv.rect(cell, "Metal1", box(0.2, Y_PMOS - 1.3, X_ACT + 0.3, Y_PMOS - 0.8))

    top_tap = top + 2.2
    dv.tap_row(cell, um(X_ACT), um(top_tap), um(row_end - X_ACT), kind="ntap1", width=1.0)
    dv.rect(cell, "Metal1", box(0.2, top_tap + 0.03, X_ACT + 0.3, top_tap + 0.97))
    dv.via_stack(cell, box(0.2, Y_PMOS - 2.9, 1.7, top_tap + 0.97), "Metal1", "Metal2")
    dv.rect(cell, "NWell", box(2.8, 1.4, row_end + 1.0, top_tap + 1.7))
    dv.rect(cell, "ThickGateOx", box(2.8, 1.4, xe - 2.5, top_tap + 1.7))

    # xp1 is diode connected at its east tab
    xp1 = pmos["xp1"]
    tab = xp1["gate_right"]
    drain_bus = xp1["drain"]
    dv.rect(cell, "Metal1", db_box(tab.left, tab.bottom, tab.right, drain_bus.top))
    dv.rect(cell, "Metal2", db_box(drain_bus.right - 10, drain_bus.bottom, tab.right, drain_bus.top))
    dv.via_array(cell, "Via1", db_box(tab.left, drain_bus.bottom, tab.right, drain_bus.top))

    # ref riser on Metal5 east of xn3, both xp2 halves on one drain bus
    bus = pmos["xp2"]["drain"]
    dv.rect(cell, "Metal2", db_box(bus.left, bus.bottom, pmos["xp2b"]["drain"].right, bus.top))
    bus = pmos["xp2b"]["drain"]
    dv.rect(cell, "Metal2", db_box(bus.right - 10, bus.bottom, um(xe - 2.0), bus.top))
    dv.via_stack(cell, db_box(um(xe - 3.0), bus.bottom, um(xe - 2.0), bus.top), "Metal2", "Metal5")
    dv.rect(cell, "Metal5", db_box(um(xe - 3.0), um(26.25), um(xe - 2.0), bus.top))

    # bias from xp3 over the top tap to the bias riser
    bus = pmos["xp3"]["drain"]
    dv.via_stack(cell, bus, "Metal2", "Metal3")
    dv.rect(cell, "Metal3", db_box(bus.left, bus.bottom, bus.left + um(1.0), um(top_tap + 2.0)))
    dv.rect(cell, "Metal3", db_box(bus.left, um(top_tap + 1.3), um(xe), um(top_tap + 2.0)))
    dv.rect(cell, "Metal3", box(xe - 1.0, 11.0, xe, top_tap + 2.0))

    # ------------------------------------------------------------------------
    # Helper follower xn3
    # ------------------------------------------------------------------------

    xn3 = dv.mos(cell, "nmosHV", um(X_XN3), um(Y_XN3), 160, 1, 2, thick=True)
    active = xn3["active"]
    tie = active.right * dv.DBU + 2.0
    dv.tap_row(cell, um(tie), um(1.8), um(active.top * dv.DBU - 1.8), vertical=True)
    dv.rect(cell, "Metal1", box(tie, 1.0, tie + 0.78, 2.0))

    # ref to xn3's gate
    tab = xn3["gate_right"]
    tab_stack(cell, tab, "Metal5")
    dv.rect(cell, "Metal5", db_box(tab.left, tab.bottom, um(xe - 2.0), tab.top))

    # vcc to xn3's drain from the east tie column
    bus = xn3["drain"]
    dv.rect(cell, "Metal2", db_box(um(columns[-1]), bus.bottom, bus.right, bus.top))
    dv.via_array(cell, "Via1", db_box(um(columns[-1]), bus.bottom, um(columns[-1] + 1.0), bus.top))

    # mid from xn3's source east to the mid riser
    source = xn3["source"]
    dv.via_stack(cell, source, "Metal1", "Metal2")
    dv.rect(cell, "Metal2", db_box(source.left, source.bottom, um(xe + 26.9), source.top))
    dv.via_stack(cell, db_box(um(xe + 26.0), source.bottom, um(xe + 26.9), source.top), "Metal2", "Metal3")
    dv.rect(cell, "Metal3", db_box(um(xe + 26.0), source.bottom, um(xe + 26.9), um(52.95 + up)))
    probes["mid"] = ("Metal3", box(xe + 26.0, 20.0, xe + 26.9, 21.0).center())

    # ------------------------------------------------------------------------
    # Ground, Qref and its resistors
    # ------------------------------------------------------------------------

    ground_bus = dv.via_stack(cell, box(0.0, 0.0, WIDTH, 1.3), "Metal1", "Metal3")
    dv.tap_row(cell, 0, um(0.25), um(WIDTH))
    dv.via_stack(cell, box(xe + 29.8, 13.3, WIDTH - 0.2, 64.8 + up), "Metal1", "Metal2")
    dv.via_stack(cell, box(xe + 0.9, 0.0, xe + 2.1, 14.0), "Metal1", "Metal2")

    xre = dv.device(layout, "rppd", w="6u", l="1.05u")
    npn = dv.device(layout, "npn13G2", Nx=1)
    qy = Q_Y
    kelvin = dv.via_stack(cell, box(Q_X[0] - 3.0, KELVIN[0], WIDTH, KELVIN[1]), "Metal2", "Metal3")
    dv.rect(cell, "Metal3", box(Q_X[0] - 3.0, KELVIN[0], WIDTH, KELVIN_TOP))
    for index, qx in enumerate(Q_X, start=1):
        dv.place(cell, npn, um(qx), um(qy))
        dv.place(cell, xre, um(qx - 3.0), um(RE_Y))

        # ground head down into the Kelvin strap, which touches no other ground
        ground = box(qx - 2.98, RE_Y - 0.43, qx + 2.98, RE_Y - 0.13)
        dv.via_stack(cell, box(qx - 2.98, KELVIN[0] + 0.15, qx + 2.98, RE_Y - 0.13), "Metal1", "Metal2")
        taps.append((f"qref{index}_ground", "Metal1", ground, -sizing.QREF_MA, 6.0))

        # emitter down to the resistor's upper head on Metal2
        head = box(qx - 2.98, RE_Y + 1.18, qx + 2.98, RE_Y + 1.48)
        dv.rect(cell, "Metal1", box(qx - 2.98, RE_Y + 1.1, qx + 2.98, RE_Y + 1.8))
        dv.via_stack(cell, box(qx - 0.925, RE_Y + 1.1, qx + 0.925, RE_Y + 1.8), "Metal1", "Metal2")
        emit = dv.rect(cell, "Metal2", box(qx - 0.925, RE_Y + 1.1, qx + 0.925, qy + 0.77))
        taps.append((f"qref{index}_emitter_res", "Metal1", head, sizing.QREF_MA, 6.0))
        taps.append((f"qref{index}_emitter", "Metal2",
                     box(qx - 0.925, qy - 0.785, qx + 0.925, qy + 0.77), -sizing.QREF_MA, None))
        probes[f"emit{index}"] = ("Metal2", emit.center())

        # base rail down to the base strap
        dv.rect(cell, "Metal1", box(qx - 0.975, XRB_Y - 0.43, qx + 0.975, qy - 1.02))
        excludes.append((f"xq{index}", box(qx - 3.35, qy - 3.33, qx + 3.35, qy + 3.78)))

    # base strap west to xrb, whose bias head sits under the bias strap
    xrb = dv.device(layout, "rppd", w="2u", l="22.5u")
    dv.place(cell, xrb, um(XRB_X), um(XRB_Y))
    base = dv.rect(cell, "Metal1", box(XRB_X + 0.02, XRB_Y - 0.43, Q_X[1] + 0.975, XRB_Y - 0.13))
    probes["base"] = ("Metal1", base.center())
    top_head = XRB_Y + 22.5
    dv.via_stack(cell, box(XRB_X + 0.02, top_head + 0.13, XRB_X + 1.98, 29.3), "Metal1", "Metal4")

    # collectors joined, ref up on Metal4 from xq1
    qx = Q_X[0]
    dv.rect(cell, "Metal1", box(Q_X[0] - 0.925, qy + 1.02, Q_X[1] + 0.925, qy + 2.9))
    dv.via_stack(cell, box(qx - 0.925, qy + 1.9, qx + 0.925, qy + 2.9), "Metal1", "Metal4")
    dv.rect(cell, "Metal4", box(qx - 0.925, qy + 1.9, qx + 0.925, 27.45))

    # substrate ties of the east column, parted around xrb and joined on Metal2
    dv.tap_row(cell, um(xe), um(13.3), um(XRB_X - 0.7 - xe))
    dv.tap_row(cell, um(XRB_X + 2.7), um(13.3), um(WIDTH - XRB_X - 2.7))
    dv.via_stack(cell, box(XRB_X - 1.9, 13.39, XRB_X - 0.8, 13.99), "Metal1", "Metal2")
    dv.via_stack(cell, box(XRB_X + 2.8, 13.39, XRB_X + 3.9, 13.99), "Metal1", "Metal2")
    dv.rect(cell, "Metal2", box(XRB_X - 1.9, 13.39, XRB_X + 3.9, 13.99))
    dv.tap_row(cell, um(xe), um(14.3), um(41.0 - 14.3), vertical=True)
    dv.rect(cell, "Metal1", box(xe + 0.14, 13.39, xe + 0.64, 14.5))
    dv.rect(cell, "pSD", box(xe - 0.03, 14.0, xe + 0.81, 14.4))
    dv.tap_row(cell, um(xe), um(64.0 + up), um(31.0))

    # ------------------------------------------------------------------------
    # NMOS
    # ------------------------------------------------------------------------

    xn1 = dv.mos(cell, "nmosHV", um(xe + 3.0), um(31.0), 20, 2, 10, thick=True)
    xs1 = dv.mos(cell, "nmos", um(xe + 3.0), um(37.5), 8, 0.13, 1)
    xs2 = dv.mos(cell, "nmos", um(xe + 8.0), um(37.5), 2, 0.13, 1)
    xn2 = dv.mos(cell, "nmosHV", um(xe + 13.0), um(37.5), 2, 2, 1, thick=True)

    # one thick-oxide area over xn1 and xn2, which may not sit closer than 0.86
    dv.rect(cell, "ThickGateOx", box(xe + 11.4, 34.8, xe + 18.6, 36.1))

    # ref from the riser east to Qref's collector
    dv.rect(cell, "Metal4", box(xe - 3.0, 26.25, qx + 0.925, 27.45))
    dv.via_stack(cell, box(xe - 3.0, 26.25, xe - 2.0, 27.45), "Metal4", "Metal5")

    # reference hold capacitor over the NMOS
    xcc = dv.device(layout, "cmim", w="18u", l="18u")
    dv.place(cell, xcc, um(xe + 2.1), um(13.4))
    # The ref stack to the hold capacitor's top plate stands east of its
    # Metal5 plate, which is ground.
    dv.rect(cell, "Metal4", box(qx - 0.925, 19.0, xe + 23.4, 20.8))
    dv.via_stack(cell, box(xe + 21.6, 19.0, xe + 23.4, 20.8), "Metal4", "TopMetal1")
    dv.rect(cell, "TopMetal1", box(xe + 19.0, 19.0, xe + 23.4, 20.8))
    dv.via_stack(cell, box(xe + 5.0, 13.39, xe + 10.0, 13.99), "Metal1", "Metal5")

    # sw1 between xn1 and xs1
    source = xn1["source"]
    dv.rect(cell, "Metal1", db_box(um(xe + 1.0), source.bottom, source.left + 10, source.top))
    dv.via_stack(cell, db_box(um(xe + 1.0), source.bottom, um(xe + 2.0), source.top), "Metal1", "Metal3")
    bus = xs1["drain"]
    dv.rect(cell, "Metal3", db_box(um(xe + 1.0), source.bottom, um(xe + 2.0), bus.top))
    dv.via_stack(cell, db_box(um(xe + 1.0), bus.bottom, bus.right, bus.top), "Metal2", "Metal3")

    # nbias to xn1's gate
    tab = xn1["gate_right"]
    tab_stack(cell, tab, "Metal4")
    dv.rect(cell, "Metal4", db_box(tab.left, tab.bottom, um(xe + 29.4), tab.top))
    dv.via_stack(cell, db_box(um(xe + 28.6), tab.bottom, um(xe + 29.4), tab.top), "Metal4", "Metal5")

    # prog from xn1's drain to the PMOS gates
    bus = xn1["drain"]
    dv.via_stack(cell, db_box(bus.left, bus.bottom, bus.left + um(1.5), bus.top), "Metal2", "Metal4")
    tab = pmos["xp2b"]["gate_right"]
    dv.rect(cell, "Metal4", db_box(tab.left, bus.bottom, bus.left + um(1.5), bus.top))
    tab_stack(cell, tab, "Metal4")
    dv.rect(cell, "Metal4", db_box(tab.left, bus.bottom, tab.right, tab.top))

    # enable switches share en, and the sources go to the west tie
    east_tab, west_tab = xs1["gate_right"], xs2["gate_left"]
    dv.rect(cell, "Metal1", db_box(east_tab.left, east_tab.bottom, west_tab.right, east_tab.top))
    dv.rect(cell, "Metal1", db_box(west_tab.left, west_tab.bottom, west_tab.right, east_tab.top))
    tab = xs2["gate_right"]
    tab_stack(cell, tab, "Metal5")
    dv.rect(cell, "Metal5", db_box(tab.left, tab.bottom, um(xe + 28.0), tab.top))
    dv.rect(cell, "Metal1", db_box(um(xe + 0.14), xs1["source"].bottom, xs2["source"].right, xs1["source"].top))

    # nbias to xn2's gate
    tab = xn2["gate_right"]
    tab_stack(cell, tab, "Metal4")
    dv.rect(cell, "Metal4", db_box(tab.left, tab.bottom, um(xe + 29.4), tab.top))
    dv.via_stack(cell, db_box(um(xe + 28.6), tab.bottom, um(xe + 29.4), tab.top), "Metal4", "Metal5")

    # sw2 between xn2 and xs2
    source = xn2["source"]
    bus = xs2["drain"]
    dv.rect(cell, "Metal1", db_box(um(xe + 10.5), source.bottom, source.left + 10, source.top))
    dv.via_stack(cell, db_box(um(xe + 10.5), source.bottom, um(xe + 11.5), source.top), "Metal1", "Metal2")
    dv.rect(cell, "Metal2", db_box(um(xe + 10.5), source.bottom, um(xe + 11.5), bus.top))
    dv.rect(cell, "Metal2", db_box(bus.left, bus.bottom, um(xe + 11.5), bus.top))

    # mid to xn2's drain
    bus = xn2["drain"]
    dv.rect(cell, "Metal2", db_box(bus.left, bus.bottom, um(xe + 17.0), bus.top))
    dv.via_stack(cell, db_box(um(xe + 15.6), bus.bottom, um(xe + 17.0), bus.top), "Metal2", "Metal3")
    dv.rect(cell, "Metal3", db_box(um(xe + 15.6), bus.bottom, um(xe + 26.9), bus.top))

    # nbias and en down the east side and west along the bottom
    dv.rect(cell, "Metal5", box(xe + 28.6, 0.1, xe + 29.4, 40.45))
    dv.rect(cell, "Metal5", box(xe + 27.2, 1.5, xe + 28.0, 40.45))
    dv.via_stack(cell, box(xe + 28.6, 0.1, xe + 29.4, 1.0), "Metal4", "Metal5")
    dv.via_stack(cell, box(xe + 27.2, 1.5, xe + 28.0, 2.4), "Metal4", "Metal5")
    dv.rect(cell, "Metal4", box(0.0, 0.1, xe + 29.4, 1.0))
    dv.rect(cell, "Metal4", box(0.0, 1.5, xe + 28.0, 2.4))

    # ------------------------------------------------------------------------
    # Follower PMOS in its own bias well
    # ------------------------------------------------------------------------

    xp4 = dv.mos(cell, "pmos", um(xe + 4.0), um(46.0 + up), 24, 0.5, 4)
    dv.tap_row(cell, um(xe + 4.0), um(43.1 + up), um(3.82), kind="ntap1", width=1.0)
    dv.rect(cell, "NWell", box(xe + 1.8, 42.6 + up, xe + 10.5, 53.2 + up))
    dv.rect(cell, "Metal1", box(xe + 4.0, 43.9 + up, xe + 7.82, 44.8 + up))
    dv.via_stack(cell, box(xe + 4.2, 43.2 + up, xe + 7.6, 44.0 + up), "Metal1", "Metal3")
    dv.rect(cell, "Metal3", box(xe - 1.0, 43.2 + up, xe + 7.6, 44.0 + up))

    tab = xp4["gate_right"]
    tab_stack(cell, tab, "Metal3")
    dv.rect(cell, "Metal3", db_box(tab.left, tab.bottom, um(xe + 26.9), tab.top))
    bus = xp4["drain"]
    dv.rect(cell, "Metal2", db_box(bus.left, bus.bottom, um(WIDTH - 0.2), bus.top))

    # pull-down, four segments in series
    xrpd = dv.device(layout, "rppd", w="0.5u", l="24.5u", NumberOfSegments=4)
    dv.place(cell, xrpd, um(xe + 2.5), um(63.0 + up), rotation=270)
    dv.rect(cell, "Metal1", box(xe + 0.5, 56.52 + up, xe + 2.37, 56.98 + up))
    dv.via_stack(cell, box(xe + 0.5, 56.5 + up, xe + 1.5, 57.0 + up), "Metal1", "Metal3")
    dv.rect(cell, "Metal3", box(xe - 1.0, 56.5 + up, xe + 1.5, 57.0 + up))
    dv.rect(cell, "Metal1", box(xe + 2.07, 62.52 + up, xe + 2.37, 64.2 + up))

    # bias out to the east edge on Metal4
    dv.via_stack(cell, box(xe - 1.0, 28.6, xe, 29.3), "Metal3", "Metal4")
    dv.rect(cell, "Metal4", box(xe - 1.0, 28.6, WIDTH, 29.3))
    probes["bias"] = ("Metal3", box(xe - 1.0, 36.0, xe, 37.0).center())

    # DC taps of the mirror as a whole, and the kit's device metal
    taps.append(("mirror_ground", "Metal3", ground_bus, -sizing.MIRROR_GND_MA, None))
    taps.append(("mirror_vcc", "Metal2", box(0.2, 40.0, 1.7, 42.0), sizing.MIRROR_VCC_MA, None))
    for name, device in (("xp1", pmos["xp1"]), ("xp3", pmos["xp3"]), ("xp2", pmos["xp2"]),
                         ("xp2b", pmos["xp2b"]), ("xn3", xn3), ("xn1", xn1), ("xn2", xn2),
                         ("xs1", xs1), ("xs2", xs2), ("xp4", xp4)):
        excludes.append((name, device["active"].enlarged(um(0.5), um(0.5))))

    pins = {
        "nbias": ("Metal4", box(0.0, 0.1, 2.0, 1.0)),
        "en":    ("Metal4", box(0.0, 1.5, 2.0, 2.4)),
        "bias":  ("Metal4", box(WIDTH - 1.0, 28.6, WIDTH, 29.3)),
        "vcc":   ("Metal2", box(0.2, 40.0, 1.7, 42.0)),
        "gnd":   ("Metal3", box(0.0, 0.0, 2.0, 1.3)),
    }
    if labels:
        dv.label_pins(cell, pins)
    return cell, pins, probes, {"taps": taps, "excludes": excludes}


def db_box(x1, y1, x2, y2):
    return dv.db.Box(x1, y1, x2, y2)


# ----------------------------------------------------------------------------
# Standalone
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    layout = dv.new_layout()
    build(layout)
    dv.write_block(layout, ROOT, "bias_mirror")
