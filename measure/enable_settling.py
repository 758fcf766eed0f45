# ----------------------------------------------------------------------------
# enable_settling.py   cell current and DET settling after enable steps
# ----------------------------------------------------------------------------

import numpy as np

from .report import figure, main
from .rf import MeasureError
from .sparam import CELL_OFF, CELL_WINDOW
from .spicedata import column, read_table

PERIOD    = 200e-12
GRID      = 5e-12
STATE     = 400e-9
FINAL     = 50e-9
START     = 320e-9
STEPS     = (("a", 400e-9, (True, False)), ("b", 800e-9, (False, True)),
             ("both", 1200e-9, (True, True)), ("off", 1600e-9, (False, False)))
IC_SHARE  = 0.02
DET_BAND  = 3e-3


def smooth(time, values, start, stop):
    """Mean over one tone period, so the RF falls out and the envelope stays."""
    grid = np.arange(start, stop, GRID)
    samples = np.interp(grid, time, values)
    width = int(round(PERIOD / GRID))
    kernel = np.ones(width) / width
    return grid[width - 1:], np.convolve(samples, kernel, mode="valid")


def settle(time, values, step, band):
    """Time from the step until values stay within band of the state's final mean."""
    inside = (time >= step) & (time < step + STATE)
    final_window = inside & (time >= step + STATE - FINAL)
    if inside.sum() < 100 or final_window.sum() < 10:
        raise MeasureError(f"state from {step * 1e9:.0f} ns holds too few points")
    final = float(values[final_window].mean())
    outside = np.nonzero(inside & (np.abs(values - final) > band))[0]
    if outside.size == 0:
        return 0.0, final
    return float(time[outside[-1]] + GRID - step), final


def measure(folder):
    path = folder / "enable_settling.dat"
    table = read_table(path)
    time = np.real(column(table, "time", path))
    stop = STEPS[-1][1] + STATE
    if time[0] > START or time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path.name}: the record does not span {START:g} to {stop:g} s")

    signals = {}
    for name in ("ic_a", "ic_b", "v(det)"):
        grid, signals[name] = smooth(time, np.real(column(table, name, path)), START, stop)

    # each cell's on current, from the state with both paths on
    both_step = dict((state, step) for state, step, _ in STEPS)["both"]
    window = (grid >= both_step + STATE - FINAL) & (grid < both_step + STATE)
    on_current = {name: float(signals[name][window].mean()) for name in ("ic_a", "ic_b")}

    worst = 0.0
    for state, step, enabled in STEPS:
        ic_time = 0.0
        for name, on in zip(("ic_a", "ic_b"), enabled):
            taken, final = settle(grid, signals[name], step, IC_SHARE * on_current[name])
            if on and not CELL_WINDOW[0] <= final <= CELL_WINDOW[1]:
                raise MeasureError(f"{name} in state {state} settles at {final * 1e3:.3f} mA, "
                                   f"outside the cell window")
            if not on and abs(final) > CELL_OFF:
                raise MeasureError(f"{name} in state {state} is off but carries {final * 1e3:.3f} mA")
            ic_time = max(ic_time, taken)
        det_time, det_final = settle(grid, signals["v(det)"], step, DET_BAND)
        figure(f"ic_settle_{state}_ns", ic_time * 1e9, 1)
        figure(f"det_settle_{state}_ns", det_time * 1e9, 1)
        figure(f"det_{state}_v", det_final)
        worst = max(worst, ic_time, det_time)
    figure("settle_ns", worst * 1e9, 1)


if __name__ == "__main__":
    main(measure)
