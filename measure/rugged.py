# ----------------------------------------------------------------------------
# rugged.py   CB and rectifier stress at the rugged drive
# ----------------------------------------------------------------------------

import numpy as np

from .p1db import levels, plateaus
from .report import figure, main
from .rf import MeasureError, p1db
from .sparam import CELL_WINDOW
from .spicedata import column, read_table

RUGGED_DBM = -3.0
TOP_DWELL  = 30e-9
SETTLED    = 10e-9
LEVEL_TOL  = 0.01

# load number, name, ramp in dBm available and the record's stop time
LOADS = (
    (0, "z50",  (-27, -23, -19, -17, -15, -13, -11, -9, -7, -5, -3), 210e-9),
    (1, "p0",   (-15, -9, -3), 50e-9),
    (2, "p90",  (-15, -9, -3), 50e-9),
    (3, "p180", (-15, -9, -3), 50e-9),
    (4, "p270", (-15, -9, -3), 50e-9),
)

# stress figures and their columns
STRESS = (
    ("vce_cb_a", "vce_a"),
    ("vce_cb_b", "vce_b"),
    ("veb_rev",  "veb"),
)


def record(folder, number, ramp, stop):
    """Columns of one load's record, refused unless it ran its whole ramp."""
    path = folder / f"rugged_load{number}.dat"
    table = read_table(path)
    time = np.real(column(table, "time", path))
    level = np.real(column(table, "v(level)", path))
    mark = np.real(column(table, "v(mark)", path))

    if np.any(np.abs(mark - number) > 0.01):
        raise MeasureError(f"{path.name}: the record is of load {mark[0]:g}, not {number}")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path.name}: the record ends at {time[-1] * 1e9:.3f} ns "
                           f"of {stop * 1e9:g} ns, at {level[-1]:.2f} dBm")
    # the first point is the operating point, before the tone has moved
    for cell in ("a", "b"):
        current = float(np.real(column(table, f"ic_{cell}", path))[0])
        if not CELL_WINDOW[0] <= current <= CELL_WINDOW[1]:
            raise MeasureError(f"{path.name}: cell {cell} biased at {current * 1e3:.3f} mA, "
                               f"outside {CELL_WINDOW[0] * 1e3:g} to {CELL_WINDOW[1] * 1e3:g} mA")

    steps = plateaus(time, level)
    found = [step[2] for step in steps]
    if len(found) != len(ramp) or np.any(np.abs(np.subtract(found, ramp)) > LEVEL_TOL):
        raise MeasureError(f"{path.name}: levels {found} found, {list(ramp)} expected")
    if steps[-1][1] - steps[-1][0] < TOP_DWELL - 0.2e-9:
        raise MeasureError(f"{path.name}: the top level is held {(steps[-1][1] - steps[-1][0]) * 1e9:.2f} ns")

    columns = {"time": time, "level": level, "rfout": np.real(column(table, "v(rfout)", path))}
    for _, name in STRESS:
        columns[name] = np.real(column(table, name, path))
    return columns


def peaks(columns, stop):
    """Peak of each stress over the whole record and over the settled end of the top level."""
    time = columns["time"]
    settled = (time >= stop - SETTLED) & (time <= stop)
    if settled.sum() < 20:
        raise MeasureError("too few points in the settled part of the top level")
    whole = {figure_name: float(columns[name].max()) for figure_name, name in STRESS}
    tail = {figure_name: float(columns[name][settled].max()) for figure_name, name in STRESS}
    return whole, tail


def compression(columns):
    """Output and input P1dB and small-signal gain of the 50 ohm ramp."""
    _, pin, pout = levels(columns["time"], columns["level"], columns["rfout"])
    output_p1db, gain_ss = p1db(pin, pout)
    return output_p1db, output_p1db - gain_ss + 1.0, gain_ss


def measure(folder):
    # every load is read, and any record missing or cut short fails the run
    records, faults = {}, []
    for number, name, ramp, stop in LOADS:
        try:
            records[name] = record(folder, number, ramp, stop)
        except MeasureError as error:
            faults.append(f"{name}: {error}")

    # margin of the rugged drive over the input P1dB into 50 ohm
    if "z50" in records:
        output_p1db, input_p1db, gain_ss = compression(records["z50"])
        figure("p1db_dbm", output_p1db)
        figure("p1db_in_dbm", input_p1db)
        figure("gain_ss_db", gain_ss)
        figure("margin_db", RUGGED_DBM - input_p1db)

    # peaks for each load, then the worst over loads
    whole_worst, tail_worst = {}, {}
    for number, name, ramp, stop in LOADS:
        if name not in records:
            continue
        whole, tail = peaks(records[name], stop)
        for key in whole:
            figure(f"{key}_{name}_v", whole[key])
            figure(f"{key}_{name}_settled_v", tail[key])
            whole_worst[key] = max(whole_worst.get(key, -np.inf), whole[key])
            tail_worst[key] = max(tail_worst.get(key, -np.inf), tail[key])
    if faults:
        raise MeasureError("; ".join(faults))
    for key in whole_worst:
        figure(f"{key}_peak_v", whole_worst[key])
        figure(f"{key}_settled_peak_v", tail_worst[key])


if __name__ == "__main__":
    main(measure)
