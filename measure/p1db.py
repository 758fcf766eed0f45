# ----------------------------------------------------------------------------
# p1db.py   output P1dB, gain and collector swing of the power sweep
# ----------------------------------------------------------------------------

import numpy as np

from .report import figure, main
from .rf import MeasureError, dbm_from_peak, p1db, tone_amplitude
from .spicedata import column, read_table

F0       = 5e9
PERIODS  = 5
MIN_HOLD = 2.5e-9

# cell A probes: CE collector (CB emitter) and CE emitter
CE_COLLECTOR = "v(xdut.xcore.xcella_mid)"
CE_EMITTER   = "v(xdut.xcore.xcella_emit1)"


def plateaus(time, level):
    """Start and end of each constant stretch of the level waveform."""
    edges = np.nonzero(np.abs(np.diff(level)) > 1e-6)[0]
    bounds = []
    start = time[0]
    for index in edges:
        if time[index] - start >= MIN_HOLD:
            bounds.append((start, time[index], float(level[index])))
        start = time[index + 1]
    if time[-1] - start >= MIN_HOLD:
        bounds.append((start, time[-1], float(level[-1])))
    return bounds


def window(time, values, stop):
    inside = (time >= stop - PERIODS / F0) & (time <= stop)
    return values[inside]


def levels(time, level, out):
    """Plateaus of the sweep, with the available and the output power at the end of each."""
    steps = plateaus(time, level)
    pin = np.array([step[2] for step in steps])
    pout = np.array([dbm_from_peak(tone_amplitude(time, out, F0, PERIODS, end=step[1]))
                     for step in steps])
    return steps, pin, pout


def measure(folder):
    path = folder / "sweep.dat"
    table = read_table(path)
    time = np.real(column(table, "time", path))
    level = np.real(column(table, "v(level)", path))
    out = np.real(column(table, "v(rfout)", path))
    out_a = np.real(column(table, "v(xdut.out_a)", path))
    out_b = np.real(column(table, "v(xdut.out_b)", path))
    ce_collector = np.real(column(table, CE_COLLECTOR, path))
    ce_emitter = np.real(column(table, CE_EMITTER, path))

    steps, pin, pout = levels(time, level, out)
    if len(steps) < 6:
        raise MeasureError(f"{path.name}: {len(steps)} power levels found, six or more expected")
    output_p1db, gain_ss = p1db(pin, pout)
    figure("p1db_dbm", output_p1db)
    figure("gain_ss_db", gain_ss)

    # collector peaks at the highest drive
    last = steps[-1][1]
    figure("vc_peak_a_v", float(window(time, out_a, last).max()))
    figure("vc_peak_b_v", float(window(time, out_b, last).max()))

    # trough VCE of cell A at the level nearest the compression point
    input_p1db = output_p1db - gain_ss + 1.0
    nearest = steps[int(np.argmin(abs(pin - input_p1db)))][1]
    vce_ce = window(time, ce_collector - ce_emitter, nearest)
    vce_cb = window(time, out_a - ce_collector, nearest)
    figure("vce_ce_min_v", float(vce_ce.min()))
    figure("vce_cb_min_v", float(vce_cb.min()))


if __name__ == "__main__":
    main(measure)
