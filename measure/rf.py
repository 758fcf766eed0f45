# ----------------------------------------------------------------------------
# rf.py   RF figures from simulated data
# ----------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


def _finite(name, *arrays):
    for array in arrays:
        if array.size == 0:
            raise MeasureError(f"{name}: no data")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: data holds nan or inf")


# ----------------------------------------------------------------------------
# Power and tones
# ----------------------------------------------------------------------------

def dbm_from_peak(volts_peak, ohms=50.0):
    volts_peak = np.asarray(volts_peak, dtype=float)
    if np.any(volts_peak <= 0):
        raise MeasureError("a tone of zero or negative amplitude has no power")
    return 10 * np.log10(volts_peak**2 / (2 * ohms) / 1e-3)


def peak_from_dbm(dbm, ohms=50.0):
    return np.sqrt(2 * ohms * 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


def tone_amplitude(time, volts, freq, periods, harmonic=1, end=None):
    """Peak amplitude at harmonic x freq over whole periods ending at end."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    _finite("tone", time, volts)
    if time.shape != volts.shape or time.ndim != 1:
        raise MeasureError("tone: time and voltage differ in shape")
    if freq <= 0 or periods < 1:
        raise MeasureError("tone: frequency and period count must be positive")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("tone: time is not increasing")

    stop = time[-1] if end is None else end
    start = stop - periods / freq
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError("tone: window lies outside the record")

    # resample uniformly, 64 points a period of the highest harmonic asked
    count = int(periods * 64 * max(harmonic, 1))
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, time, volts)
    phase = np.exp(-2j * np.pi * harmonic * freq * grid)
    return float(2 * abs(np.mean(samples * phase)))


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def p1db(pin_dbm, pout_dbm, small_signal_points=2):
    """Output 1 dB compression point and small-signal gain of a power sweep."""
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    _finite("p1db", pin, pout)
    if pin.shape != pout.shape or pin.size < small_signal_points + 2:
        raise MeasureError("p1db: too few sweep points")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("p1db: input power does not rise through the sweep")

    gain = pout - pin
    gain_ss = float(np.mean(gain[:small_signal_points]))
    drop = gain_ss - gain
    beyond = np.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        raise MeasureError("p1db: the sweep never compresses by 1 dB")
    last = beyond[0]
    if last < small_signal_points:
        raise MeasureError("p1db: compressed already in the small-signal points")

    # interpolate between the points either side of 1 dB of drop
    first = last - 1
    share = (1.0 - drop[first]) / (drop[last] - drop[first])
    pin_1db = pin[first] + share * (pin[last] - pin[first])
    return float(pin_1db + gain_ss - 1.0), gain_ss


# ----------------------------------------------------------------------------
# Two-port stability
# ----------------------------------------------------------------------------

def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu at the input: above 1 means unconditionally stable."""
    s11, s12, s21, s22 = (np.asarray(x, dtype=complex) for x in (s11, s12, s21, s22))
    for x in (s11, s12, s21, s22):
        if x.size == 0 or not np.all(np.isfinite(x)):
            raise MeasureError("mu: S-parameters hold no data, nan or inf")
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def band(freq, values, low, high):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasureError(f"band {low:g} to {high:g} Hz holds fewer than two points")
    if freq[inside][0] > low * (1 + 1e-6) or freq[inside][-1] < high * (1 - 1e-6):
        raise MeasureError(f"the sweep does not reach both edges of {low:g} to {high:g} Hz")
    return values[inside]


def at_frequency(freq, values, target):
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep")
    return float(np.interp(target, freq, np.asarray(values, dtype=float)))


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

def detector_steps(pout_dbm, det_volts, low=-12.0, high=-2.0, step=2.0):
    """Fall of DET in each step of output power, as mV/dB, DET falling with power."""
    pout = np.asarray(pout_dbm, dtype=float)
    det = np.asarray(det_volts, dtype=float)
    _finite("detector", pout, det)
    if pout.shape != det.shape or pout.size < 2:
        raise MeasureError("detector: too few levels")
    order = np.argsort(pout)
    pout, det = pout[order], det[order]
    if np.any(np.diff(pout) <= 0):
        raise MeasureError("detector: two levels give the same output power")
    if pout[0] > low + 0.25 or pout[-1] < high - 0.25:
        raise MeasureError(f"detector: levels {pout[0]:.2f} to {pout[-1]:.2f} dBm "
                           f"do not cover {low:g} to {high:g} dBm")

    # the ends may miss the grid by a quarter dB: extend the end steps linearly
    grid = np.arange(low, high + step / 2, step)
    values = np.interp(grid, pout, det)
    for index, point in enumerate(grid):
        if point < pout[0]:
            values[index] = det[0] + (point - pout[0]) * (det[1] - det[0]) / (pout[1] - pout[0])
        elif point > pout[-1]:
            values[index] = det[-1] + (point - pout[-1]) * (det[-1] - det[-2]) / (pout[-1] - pout[-2])
    slopes = -np.diff(values) / step * 1e3
    return grid, values, slopes


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_time(time, values, tolerance=0.05, final=None):
    """First time after which values stay within tolerance of the final value."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    _finite("settle", time, values)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("settle: too few points")
    target = values[-1] if final is None else final
    if target == 0:
        raise MeasureError("settle: a final value of zero has no relative band")
    outside = np.nonzero(abs(values - target) > tolerance * abs(target))[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        raise MeasureError("settle: the record ends outside the band")
    return float(time[outside[-1] + 1])


def window_mean(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    _finite("window", time, values)
    if not (time[0] <= start < stop <= time[-1] + 1e-15):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, values)))
