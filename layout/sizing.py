# ----------------------------------------------------------------------------
# sizing.py   current basis and density limits of the drawn core
# ----------------------------------------------------------------------------

import math

# ----------------------------------------------------------------------------
# Basis (mA)
# ----------------------------------------------------------------------------

CELL_WINDOW_MA  = 16.5     # top of the cell current window
NOMINAL_CELL_MA = 14.0     # cell current the mirror ratio is set for
RISE_PCT        = 45.0     # rise of the mean collector current under drive (p1db ic_rise_pct, ff_cold)

CELL_MA   = CELL_WINDOW_MA * (1 + RISE_PCT / 100)
DEVICE_MA = CELL_MA / 2    # each CE and CB device of a cell

# Mirror branches at 14 mA a cell, scaled to the window's top. The drive rise
# is a collector effect of the cells and leaves the mirror alone.
MIRROR_SCALE  = CELL_WINDOW_MA / NOMINAL_CELL_MA
QREF_MA       = 0.70 * MIRROR_SCALE       # each of xq1 and xq2
MIRROR_VCC_MA = (0.10 + 1.40 + 0.14 + 0.06) * MIRROR_SCALE    # xp1, xp2, xp3, xn3
MIRROR_GND_MA = MIRROR_VCC_MA - 2 * QREF_MA

# The CB base current is taken at a current gain of 100, which lies below the
# npn13G2's gain at these currents, so the vcas straps are not undersized.
CB_BASE_MA = CELL_MA / 100

# Divider at 1.6 V, 90 ohm over 4.5 kohm
DIVIDER_MA = 1.6 / 4590.0 * 1000

# ----------------------------------------------------------------------------
# Kit limits at 105 C (process specification section 2.15, resistor table)
# ----------------------------------------------------------------------------

# metal       mA/um
LINE_MA_PER_UM = {
    "Metal1":     1.0,
    "Metal2":     2.0,
    "Metal3":     2.0,
    "Metal4":     2.0,
    "Metal5":     2.0,
    "TopMetal1": 15.0,
    "TopMetal2": 16.0,
}

# cut         mA a cut
CUT_MA = {
    "Cont":     0.3,
    "Via1":     0.4,
    "Via2":     0.4,
    "Via3":     0.4,
    "Via4":     0.4,
    "TopVia1":  1.4,
    "TopVia2": 10.0,
}

RPPD_MA_PER_UM = 1.2

# ----------------------------------------------------------------------------
# Kit resistances (typical values of the kit's Magic extraction rules)
# ----------------------------------------------------------------------------

# metal       ohm/sq
SHEET_OHM = {
    "Metal1":    0.110,
    "Metal2":    0.088,
    "Metal3":    0.088,
    "Metal4":    0.088,
    "Metal5":    0.088,
    "TopMetal1": 0.018,
    "TopMetal2": 0.011,
}

# cut         ohm a cut
CUT_OHM = {
    "Via1":     9.0,
    "Via2":     9.0,
    "Via3":     9.0,
    "Via4":     9.0,
    "TopVia1":  2.2,
    "TopVia2":  1.1,
}


def width_for(current_ma, metal):
    """Least strap width in um on one metal for a DC current."""
    return abs(current_ma) / LINE_MA_PER_UM[metal]


def cuts_for(current_ma, cut):
    """Least number of cuts of one kind for a DC current."""
    return math.ceil(abs(current_ma) / CUT_MA[cut] - 1e-9)


def basis():
    """The basis as the sidecar states it."""
    return {"cell_ma": round(CELL_MA, 3), "rise_pct": RISE_PCT,
            "note": f"{CELL_WINDOW_MA:g} mA a cell raised by {RISE_PCT:g} % of drive rise; "
                    f"Qref pair {2 * QREF_MA:.2f} mA, mirror vcc {MIRROR_VCC_MA:.2f} mA, "
                    f"divider {DIVIDER_MA:.2f} mA; limits at 105 C"}
