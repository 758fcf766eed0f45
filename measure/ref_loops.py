# ----------------------------------------------------------------------------
# ref_loops.py   ringing of bias_ref's two loops after kicks
# ----------------------------------------------------------------------------

import numpy as np

from .report import figure, main
from .rf import MeasureError, phase_margin_from_ring, ring_ratio
from .spicedata import column, read_table

KICKS    = {"gm": (600e-9, "v(xdut.xref.ngate)"), "servo": (1200e-9, "v(xdut.xref.drive)")}
SPAN     = 400e-9
NBIAS    = "v(xdut.nbias)"
LIVE     = 0.5
LEAST_MV = 0.5


def measure(folder):
    path = folder / "ref_loops.dat"
    table = read_table(path)
    time = np.real(column(table, "time", path))
    nbias = np.real(column(table, NBIAS, path))

    # a dead reference has no loop to ring
    first_kick = min(kick for kick, _ in KICKS.values())
    level = float(np.interp(first_kick, time, nbias))
    if level < LIVE:
        raise MeasureError(f"nbias is {level:.3f} V before the kicks, the reference did not start")
    figure("nbias_v", level)

    worst = np.inf
    for loop, (kick, node) in KICKS.items():
        kicked = np.real(column(table, node, path))
        swing, ratio = ring_ratio(time, kicked, kick, SPAN)
        if abs(swing) * 1e3 < LEAST_MV:
            raise MeasureError(f"{loop} kick moved {node} by only {swing * 1e3:.3f} mV")
        _, nbias_ratio = ring_ratio(time, nbias, kick, SPAN)
        ratio = max(ratio, nbias_ratio)
        margin = phase_margin_from_ring(ratio)
        figure(f"{loop}_swing_mv", swing * 1e3, 3)
        figure(f"{loop}_ring_ratio", ratio)
        figure(f"{loop}_pm_deg", margin, 1)
        worst = min(worst, margin)
    figure("pm_deg", worst, 1)


if __name__ == "__main__":
    main(measure)
