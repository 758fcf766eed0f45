# ----------------------------------------------------------------------------
# p1db.py   output P1dB, gain and collector swing of the power sweep
# ----------------------------------------------------------------------------

import numpy as np

from .report import figure, main
from .rf import MeasureError, dbm_from_peak, p1db, tone_amplitude
from .spicedata import column, read_table

F0         = 5e9
PERIODS    = 5
MIN_HOLD   = 2.5e-9
TARGET_DBM = 5.0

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


# ----------------------------------------------------------------------------
# Reductions
# ----------------------------------------------------------------------------

def at_output(pout, values, target=TARGET_DBM):
    """values interpolated to the output power target, between the levels either side."""
    pout = np.asarray(pout, dtype=float)
    values = np.asarray(values, dtype=float)
    if pout.shape != values.shape or pout.size < 2:
        raise MeasureError("at_output: output powers and values differ in shape")
    if not (np.all(np.isfinite(pout)) and np.all(np.isfinite(values))):
        raise MeasureError("at_output: data holds nan or inf")
    for index in range(pout.size - 1):
        low, high = pout[index], pout[index + 1]
        if low <= target <= high and high > low:
            share = (target - low) / (high - low)
            return float(values[index] + share * (values[index + 1] - values[index]))
    raise MeasureError(f"the sweep does not cross {target:g} dBm output")


def harmonic_dbc(time, volts, end, harmonic=2):
    """A harmonic of the collector swing relative to its fundamental, in dBc."""
    fundamental = tone_amplitude(time, volts, F0, PERIODS, end=end)
    other = tone_amplitude(time, volts, F0, PERIODS, harmonic=harmonic, end=end)
    if fundamental <= 0 or other <= 0:
        raise MeasureError("harmonic: a tone of zero amplitude")
    return float(20 * np.log10(other / fundamental))


def current_rise(first, top):
    """Largest rise of the mean cell current from the first level to the top, in %."""
    first = np.asarray(first, dtype=float)
    top = np.asarray(top, dtype=float)
    if first.shape != top.shape or first.size == 0:
        raise MeasureError("current rise: cells differ in count")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(top))):
        raise MeasureError("current rise: data holds nan or inf")
    if np.any(first <= 0):
        raise MeasureError("current rise: a cell carries no current at the first level")
    return float(np.max((top / first - 1) * 100))


def mean_current(time, current, stop):
    """Mean over the whole periods of the tone window that ends at stop."""
    grid = stop - PERIODS / F0 + (np.arange(PERIODS * 64) + 0.5) / (64 * F0)
    return float(np.mean(np.interp(grid, time, current)))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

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
    currents = [np.real(column(table, name, path)) for name in ("ic_a", "ic_b")]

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

    # trough VCE of cell A at each level
    ends = [step[1] for step in steps]
    vce_ce = np.array([window(time, ce_collector - ce_emitter, end).min() for end in ends])
    vce_cb = np.array([window(time, out_a - ce_collector, end).min() for end in ends])

    # at the level nearest the compression point
    input_p1db = output_p1db - gain_ss + 1.0
    nearest = int(np.argmin(abs(pin - input_p1db)))
    figure("vce_ce_min_v", float(vce_ce[nearest]))
    figure("vce_cb_min_v", float(vce_cb[nearest]))

    # at 5 dBm output, between the levels either side
    figure("vce_ce_5dbm_v", at_output(pout, vce_ce))
    figure("vce_cb_5dbm_v", at_output(pout, vce_cb))

    # second harmonic at the collector
    figure("hd2_coll_top_dbc", harmonic_dbc(time, out_a, last))
    near_target = ends[int(np.argmin(abs(pout - TARGET_DBM)))]
    figure("hd2_coll_5dbm_dbc", harmonic_dbc(time, out_a, near_target))

    # mean collector current at the highest drive against the first level
    first = [mean_current(time, current, ends[0]) for current in currents]
    top = [mean_current(time, current, last) for current in currents]
    figure("ic_rise_pct", current_rise(first, top), 2)


if __name__ == "__main__":
    main(measure)
