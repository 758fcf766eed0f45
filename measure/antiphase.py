# ----------------------------------------------------------------------------
# antiphase.py   decay of the difference mode after opposite kicks
# ----------------------------------------------------------------------------

import numpy as np

from .report import figure, main
from .rf import MeasureError, window_mean
from .sparam import CELL_WINDOW
from .spicedata import column, read_table

KICK  = 5e-9
EARLY = (KICK + 0.2e-9, KICK + 1.2e-9)
LATE  = (KICK + 6.5e-9, KICK + 7.5e-9)


def swing(time, values, span):
    inside = (time >= span[0]) & (time <= span[1])
    if inside.sum() < 10:
        raise MeasureError(f"window {span[0]:g} to {span[1]:g} s holds too few points")
    part = values[inside]
    return float(part.max() - part.min())


def measure(folder):
    path = folder / "antiphase.dat"
    table = read_table(path)
    time = np.real(column(table, "time", path))

    # a kick into unbiased cells proves nothing
    for cell in ("a", "b"):
        current = window_mean(time, np.real(column(table, f"ic_{cell}", path)), KICK - 1.5e-9, KICK)
        if not CELL_WINDOW[0] <= current <= CELL_WINDOW[1]:
            raise MeasureError(f"cell {cell} carries {current * 1e3:.3f} mA before the kick")
        figure(f"ic_{cell}_ma", current * 1e3)

    worst = 0.0
    for name in ("diff_out", "diff_base"):
        values = np.real(column(table, name, path))
        early = swing(time, values, EARLY)
        if early <= 1e-6:
            raise MeasureError(f"{name}: the kick left no difference to follow")
        ratio = swing(time, values, LATE) / early
        figure(f"{name}_early_mv", early * 1e3, 3)
        figure(f"{name}_ratio", ratio)
        worst = max(worst, ratio)
    figure("decay_ratio", worst)


if __name__ == "__main__":
    main(measure)
