# ----------------------------------------------------------------------------
# dcpower.py   supply power, cell currents and detector offset
# ----------------------------------------------------------------------------

import numpy as np

from .report import figure, main
from .spicedata import column, read_table, MeasureError
from .rf import window_mean
from .sparam import CELL_WINDOW

ON_PHASE  = (250e-9, 300e-9)
OFF_PHASE = (550e-9, 600e-9)


def imbalance(current_a, current_b):
    """Difference of the cell currents, A less B, as a share of their mean."""
    mean = (current_a + current_b) / 2
    if mean <= 0:
        raise MeasureError("cell currents of zero or less have no imbalance")
    return 100 * (current_a - current_b) / mean


def cells_in_window(*currents, window=CELL_WINDOW):
    """Number of enabled cells whose current lies inside the window."""
    low, high = window
    return sum(1 for current in currents if low <= current <= high)


def extremes(*currents):
    """Lower and higher of the enabled cells' currents."""
    values = np.asarray(currents, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("cell currents missing or not finite")
    return values.min(), values.max()


def measure(folder):
    path = folder / "dcpower.dat"
    table = read_table(path)
    time = np.real(column(table, "time", path))
    if time[-1] < OFF_PHASE[1] * (1 - 1e-6):
        raise MeasureError(f"{path.name}: the record ends at {time[-1]:g} s")
    power = np.real(column(table, "pcc", path))
    ic_a = np.real(column(table, "ic_a", path))
    ic_b = np.real(column(table, "ic_b", path))
    det = np.real(column(table, "v(det)", path))

    on_a = window_mean(time, ic_a, *ON_PHASE)
    on_b = window_mean(time, ic_b, *ON_PHASE)
    figure("pdc_mw", window_mean(time, power, *ON_PHASE) * 1e3)
    figure("ic_a_ma", on_a * 1e3)
    figure("ic_b_ma", on_b * 1e3)
    low, high = extremes(on_a, on_b)
    figure("ic_low_ma", low * 1e3)
    figure("ic_high_ma", high * 1e3)
    figure("cells_in_window", cells_in_window(on_a, on_b), 0)
    figure("ic_imbalance_pct", imbalance(on_a, on_b), 3)
    figure("poff_mw", window_mean(time, power, *OFF_PHASE) * 1e3)
    figure("ic_a_off_ua", window_mean(time, ic_a, *OFF_PHASE) * 1e6, 3)
    figure("ic_b_off_ua", window_mean(time, ic_b, *OFF_PHASE) * 1e6, 3)
    figure("det_offset_v", window_mean(time, det, *OFF_PHASE))
    figure("det_on_v", window_mean(time, det, *ON_PHASE))


if __name__ == "__main__":
    main(measure)
