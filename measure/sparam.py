# ----------------------------------------------------------------------------
# sparam.py   S21, flatness, S11 and mu of the four enable states
# ----------------------------------------------------------------------------

import numpy as np

from .report import figure, main
from .rf import MeasureError, at_frequency, band, mu_factor
from .spicedata import column, read_table, write_touchstone

STATES      = {"off": (False, False), "a": (True, False), "b": (False, True), "both": (True, True)}
CELL_WINDOW = (11.5e-3, 16.5e-3)
CELL_OFF    = 0.1e-3
F0          = 5e9
F_LOW       = 2.5e9
BAND        = (4.5e9, 5.5e9)
ACTIVE      = (1e9, 20e9)


def check_bias(path, enabled):
    """The .sp analysis linearises the bias point, so hold it to the cell window."""
    table = read_table(path)
    currents = {}
    for cell, on in zip(("a", "b"), enabled):
        current = float(np.real(column(table, f"ic_{cell}", path))[0])
        if on and not CELL_WINDOW[0] <= current <= CELL_WINDOW[1]:
            raise MeasureError(f"{path.name}: cell {cell} on at {current * 1e3:.3f} mA, "
                               f"outside {CELL_WINDOW[0] * 1e3} to {CELL_WINDOW[1] * 1e3} mA")
        if not on and abs(current) > CELL_OFF:
            raise MeasureError(f"{path.name}: cell {cell} off but carries {current * 1e3:.3f} mA")
        currents[cell] = current
    return currents


def sweep(folder, kind, state):
    path = folder / f"sp_{kind}_{state}.dat"
    table = read_table(path)
    freq = np.real(column(table, "frequency", path))
    s = [column(table, name, path) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")]
    if any(not np.iscomplexobj(x) for x in s):
        raise MeasureError(f"{path.name}: S-parameters are not complex")
    write_touchstone(folder / f"pa_driver_{kind}_{state}.s2p", freq, *s)
    return freq, s


def least(freq, values, low=None, high=None, reach=0.03):
    """Least value and its frequency, over the whole sweep or low to high."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.shape != values.shape or freq.size == 0:
        raise MeasureError("least: frequency and values differ in shape")
    if low is not None:
        # A log sweep steps past its stop, so its last point may fall one
        # step short of the edge.
        inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
        if inside.sum() < 2 or freq[inside][0] > low * (1 + reach) \
                or freq[inside][-1] < high * (1 - reach):
            raise MeasureError(f"the sweep does not reach both edges of {low:g} to {high:g} Hz")
        freq, values = freq[inside], values[inside]
    index = int(np.argmin(values))
    return float(values[index]), float(freq[index])


def merged(first, second):
    """Two sweeps as one, sorted by frequency."""
    freq = np.concatenate((first[0], second[0]))
    values = np.concatenate((first[1], second[1]))
    order = np.argsort(freq, kind="stable")
    return freq[order], values[order]


def collector_impedance(path, target):
    """Even-mode impedance of the two collectors, V over the 1 A injected into each."""
    table = read_table(path)
    freq = np.real(column(table, "frequency", path))
    volts = [column(table, name, path) for name in ("v(xdut.out_a)", "v(xdut.out_b)")]
    if any(not np.iscomplexobj(v) for v in volts):
        raise MeasureError(f"{path.name}: collector voltages are not complex")
    if freq.size != 1 or not np.isclose(freq[0], target, rtol=1e-6):
        raise MeasureError(f"{path.name}: one point at {target:g} Hz expected")
    return complex((volts[0][0] + volts[1][0]) / 2)


def measure(folder):
    for state, enabled in STATES.items():
        currents = check_bias(folder / f"op_{state}.dat", enabled)
        for cell, current in currents.items():
            figure(f"ic_{cell}_{state}_ma", current * 1e3)

        freq, s = sweep(folder, "wide", state)
        band_freq, band_s = sweep(folder, "band", state)
        mu_freq, mu = merged((freq, mu_factor(*s)), (band_freq, mu_factor(*band_s)))
        value, where = least(mu_freq, mu)
        figure(f"mu_{state}", value)
        figure(f"mu_{state}_ghz", where / 1e9, 3)
        value, where = least(mu_freq, mu, *ACTIVE)
        figure(f"mu_active_{state}", value)
        figure(f"mu_active_{state}_ghz", where / 1e9, 3)

        if state == "both":
            gain_freq, gain_db = merged((freq, 20 * np.log10(abs(s[2]))),
                                        (band_freq, 20 * np.log10(abs(band_s[2]))))
            _, where = least(gain_freq, -gain_db)
            figure("s21_peak_ghz", where / 1e9, 3)
            figure("s21_2g5_db", at_frequency(gain_freq, gain_db, F_LOW))

            s21_db = 20 * np.log10(abs(band_s[2]))
            s11_db = 20 * np.log10(abs(band_s[0]))
            figure("s21_db", at_frequency(band_freq, s21_db, F0))
            inside = band(band_freq, s21_db, *BAND)
            figure("s21_flat_db", float(inside.max() - inside.min()))
            figure("s11_max_db", float(band(band_freq, s11_db, *BAND).max()))

            fundamental = collector_impedance(folder / "zcoll_5g.dat", F0)
            harmonic = collector_impedance(folder / "zcoll_10g.dat", 2 * F0)
            figure("z_coll_5g_re_ohm", fundamental.real)
            figure("z_coll_5g_im_ohm", fundamental.imag)
            figure("z_coll_10g_mag_ohm", abs(harmonic))


if __name__ == "__main__":
    main(measure)
