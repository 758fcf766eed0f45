# ----------------------------------------------------------------------------
# detector.py   detector slope over 2 dB steps of output power
# ----------------------------------------------------------------------------

import numpy as np

from .p1db import plateaus
from .report import figure, main
from .rf import MeasureError, dbm_from_peak, detector_steps, tone_amplitude, window_mean
from .spicedata import column, read_table

F0      = 5e9
PERIODS = 5
AVERAGE = 10e-9
STATES  = ("a", "b", "both")
STEP_DB = 2.0


def levels(path):
    """Output power and settled DET at the end of each level of one state's record."""
    table = read_table(path)
    time = np.real(column(table, "time", path))
    level = np.real(column(table, "v(level)", path))
    out = np.real(column(table, "v(rfout)", path))
    det = np.real(column(table, "v(det)", path))

    steps = plateaus(time, level)
    pout = [dbm_from_peak(tone_amplitude(time, out, F0, PERIODS, end=stop))
            for _, stop, _ in steps]
    volts = [window_mean(time, det, stop - AVERAGE, stop) for _, stop, _ in steps]
    return pout, volts


def measure(folder):
    for state in STATES:
        path = folder / f"det_{state}.dat"
        pout, volts = levels(path)
        if len(pout) < 4:
            raise MeasureError(f"{path.name}: {len(pout)} levels found")

        grid, values, slopes = detector_steps(pout, volts, step=STEP_DB)
        for low, slope in zip(grid[:-1], slopes):
            figure(f"step_{state}_m{-int(round(low))}_mv_db", float(slope), 2)
        figure(f"det_{state}_at_m12dbm_v", float(values[0]))
        figure(f"det_{state}_at_m2dbm_v", float(values[-1]))
        figure(f"least_step_{state}_mv", float(slopes.min() * STEP_DB), 1)
        figure(f"slope_{state}_mv_db", float(slopes.min()), 2)


if __name__ == "__main__":
    main(measure)
