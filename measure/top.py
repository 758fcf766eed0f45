# ----------------------------------------------------------------------------
# top.py   gain and supply ripple of the whole circuit
# ----------------------------------------------------------------------------

import numpy as np

from .report import figure, main
from .rf import dbm_from_peak, tone_amplitude
from .spicedata import column, read_table

F0      = 5e9
PERIODS = 20


def measure(folder):
    path = folder / "top.dat"
    table = read_table(path)
    time = np.real(column(table, "time", path))
    source = np.real(column(table, "v(source)", path))
    out = np.real(column(table, "v(rfout)", path))
    vcc = np.real(column(table, "v(vcc)", path))

    # available power of the open-circuit source into 50 ohm
    available = dbm_from_peak(tone_amplitude(time, source, F0, PERIODS) / 2)
    delivered = dbm_from_peak(tone_amplitude(time, out, F0, PERIODS))
    figure("pin_dbm", float(available))
    figure("pout_dbm", float(delivered))
    figure("gain_db", float(delivered - available))

    # 5 GHz ripple on on-chip VCC
    figure("vcc_ripple_mv", 2e3 * tone_amplitude(time, vcc, F0, PERIODS), 2)


if __name__ == "__main__":
    main(measure)
