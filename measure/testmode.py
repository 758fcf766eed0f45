# ----------------------------------------------------------------------------
# testmode.py   detector readings of the test-mode pass
# ----------------------------------------------------------------------------

import numpy as np

from .report import figure, main
from .rf import MeasureError, dbm_from_peak, tone_amplitude, window_mean
from .spicedata import column, read_table

F0      = 5e9
PERIODS = 10
STATES  = ("off", "a", "b", "both")

# DET falls with output power, so the tester expects off highest, A and B
# under it and both lowest. A lone path gives about 6 dB less output than
# both, at about -9 dBm, and the detector bench's least slope is 13.4 mV/dB.
# Both then lies some 80 mV under A and B, and A and B lie at least 40 mV
# under the off reading, since -9 dBm is 3 dB into the detector's range. The
# margin is the least fall that the detector must give in one 2 dB step.
MARGIN = 0.025


# ----------------------------------------------------------------------------
# Sample strobes
# ----------------------------------------------------------------------------

def strobes(time, sample, least_swing=0.5):
    """Start and stop of every SAMPLE pulse that lies whole inside the record."""
    time = np.asarray(time, dtype=float)
    sample = np.asarray(sample, dtype=float)
    if time.size < 2 or time.shape != sample.shape:
        raise MeasureError("sample: too few points")
    low, high = float(sample.min()), float(sample.max())
    if high - low < least_swing:
        raise MeasureError(f"sample: SAMPLE swings {high - low:.3f} V and never pulses")
    above = sample > (low + high) / 2
    edges = np.nonzero(np.diff(above.astype(int)))[0]
    rises = [index for index in edges if not above[index]]
    falls = [index for index in edges if above[index]]
    pulses = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            pulses.append((float(time[rise + 1]), float(time[later[0]])))
    return pulses


def state_code(time, step1, step0, moment):
    """STEP[1:0] at one moment, read against the middle of each bit's swing."""
    bits = []
    for values in (step1, step0):
        values = np.asarray(values, dtype=float)
        middle = (values.min() + values.max()) / 2
        bits.append(int(np.interp(moment, time, values) > middle))
    return 2 * bits[0] + bits[1]


# ----------------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------------

def order_errors(det, margin=MARGIN):
    """States whose DET, less the off reading, does not rank as the tester expects."""
    for state in STATES:
        if state not in det or not np.isfinite(det[state]):
            raise MeasureError(f"ranking: no reading for state {state}")
    errors = 0
    for state in ("a", "b"):
        if det[state] - det["off"] > -margin:
            errors += 1
    if det["both"] - min(det["a"], det["b"]) > -margin:
        errors += 1
    return errors


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def readings(time, det, sample, step1, step0):
    """DET averaged over the first SAMPLE pulse of each state, in the order of the pass."""
    pulses = strobes(time, sample)
    if len(pulses) != len(STATES):
        raise MeasureError(f"sample: {len(pulses)} SAMPLE pulses, {len(STATES)} expected")
    found = {}
    for (start, stop), expected in zip(pulses, range(len(STATES))):
        code = state_code(time, step1, step0, (start + stop) / 2)
        if code != expected:
            raise MeasureError(f"sample: STEP reads {code} at the pulse of {STATES[expected]}")
        found[STATES[expected]] = (start, stop, window_mean(time, det, start, stop))
    return found


def measure(folder):
    path = folder / "testmode.dat"
    table = read_table(path)
    time = np.real(column(table, "time", path))
    det = np.real(column(table, "v(det)", path))
    out = np.real(column(table, "v(rfout)", path))
    sample = np.real(column(table, "v(sample)", path))
    step1 = np.real(column(table, "v(step1)", path))
    step0 = np.real(column(table, "v(step0)", path))

    found = readings(time, det, sample, step1, step0)
    volts = {state: found[state][2] for state in STATES}
    for state in STATES:
        figure(f"det_{state}_v", volts[state])
    for state in STATES[1:]:
        figure(f"det_{state}_less_off_v", volts[state] - volts["off"])

    # output power at each strobe
    for state in STATES[1:]:
        start, stop, _ = found[state]
        figure(f"pout_{state}_dbm", float(dbm_from_peak(tone_amplitude(time, out, F0, PERIODS, end=stop))), 2)

    print(f"order_errors = {order_errors(volts)}")


if __name__ == "__main__":
    main(measure)
