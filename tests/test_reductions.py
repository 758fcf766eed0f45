# ----------------------------------------------------------------------------
# test_reductions.py   known answers for the P1dB and DC power reductions
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import dcpower
from measure.p1db import levels
from measure.rf import MeasureError, dbm_from_peak, p1db, peak_from_dbm
from tests.test_measure import write_table


def figures_of(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# ----------------------------------------------------------------------------
# P1dB of a synthetic power sweep
# ----------------------------------------------------------------------------

SWEEP = (-30, -25, -20, -17, -15, -14, -13, -12, -11, -10, -9, -8, -7, -6)
DWELL = 6e-9
EDGE  = 0.1e-9


def compressing_gain(pin, gain_ss=22.0, knee=-14.0, slope=0.6):
    # flat to the knee, then slope dB of gain lost for every dB of drive
    return gain_ss - slope * np.clip(pin - knee, 0, None)


def sweep_record(step=2e-12, phase=0.3, **law):
    time = np.arange(0, len(SWEEP) * DWELL + step / 2, step)
    level = np.full(time.shape, float(SWEEP[0]))
    for index, value in enumerate(SWEEP[1:], start=1):
        level[time >= index * DWELL + EDGE] = value
    out = peak_from_dbm(level + compressing_gain(level, **law)) * np.sin(2 * np.pi * 5e9 * time + phase)
    return time, level, out


@pytest.mark.parametrize("law, pin_1db", [
    (dict(), -14.0 + 1 / 0.6),
    (dict(gain_ss=18.0, knee=-11.0, slope=0.4), -11.0 + 1 / 0.4),
])
def test_p1db_of_a_synthetic_record(law, pin_1db):
    time, level, out = sweep_record(**law)
    steps, pin, pout = levels(time, level, out)
    gain_ss = law.get("gain_ss", 22.0)
    assert len(steps) == len(SWEEP)
    assert list(pin) == list(SWEEP)
    assert pout[0] == pytest.approx(SWEEP[0] + gain_ss, abs=0.01)
    output_p1db, gain = p1db(pin, pout)
    assert gain == pytest.approx(gain_ss, abs=0.01)
    assert output_p1db == pytest.approx(pin_1db + gain_ss - 1, abs=0.02)


def test_plateaus_end_where_each_level_ends():
    time, level, out = sweep_record()
    steps, _, _ = levels(time, level, out)
    ends = np.array([end for _, end, _ in steps])
    assert ends[:-1] == pytest.approx(np.arange(1, len(SWEEP)) * DWELL + EDGE, abs=3e-12)
    starts = np.array([start for start, _, _ in steps])
    assert starts[1:] == pytest.approx(np.arange(1, len(SWEEP)) * DWELL + EDGE, abs=3e-12)


def test_output_power_is_read_at_the_end_of_each_level():
    # a gain that sags within each level is read at its settled end
    time, level, out = sweep_record()
    into_level = np.mod(time - EDGE, DWELL)
    sag = 1 - 0.1 * np.exp(-into_level / 0.5e-9)
    _, _, pout = levels(time, level, out * sag)
    assert pout[5] == pytest.approx(SWEEP[5] + 22.0, abs=0.01)


def test_p1db_of_a_sweep_that_never_compresses_fails():
    time, level, out = sweep_record(knee=0.0)
    _, pin, pout = levels(time, level, out)
    with pytest.raises(MeasureError):
        p1db(pin, pout)


# ----------------------------------------------------------------------------
# DC power of a synthetic record
# ----------------------------------------------------------------------------

def dcpower_record(path, ic_a=14e-3, ic_b=13e-3, stop=600e-9, drop=None):
    time = np.arange(0, stop + 0.25e-9, 0.5e-9)
    # currents fall a few ns after the enables drop at 300 ns
    on = (time >= 20e-9) & (time < 305e-9)
    icc = np.where(on, ic_a + ic_b + 2.5e-3, 0.7e-3)
    pcc = 1.5 * icc
    current_a = np.where(on, ic_a, 1e-6)
    current_b = np.where(on, ic_b, 3e-6)
    det = np.where(on, 0.45, 0.48)
    columns = {"time": time, "pcc": pcc, "icc": icc, "ic_a": current_a, "ic_b": current_b,
               "v(det)": det}
    if drop:
        columns.pop(drop)
    write_table(path, list(columns), np.column_stack(list(columns.values())))


def test_dcpower_known_answers(tmp_path, capsys):
    dcpower_record(tmp_path / "dcpower.dat")
    dcpower.measure(tmp_path)
    figures = figures_of(capsys)
    assert float(figures["pdc_mw"]) == pytest.approx(1.5 * 29.5, abs=1e-3)
    assert float(figures["ic_a_ma"]) == pytest.approx(14.0, abs=1e-4)
    assert float(figures["ic_b_ma"]) == pytest.approx(13.0, abs=1e-4)
    assert float(figures["ic_low_ma"]) == pytest.approx(13.0, abs=1e-4)
    assert float(figures["ic_high_ma"]) == pytest.approx(14.0, abs=1e-4)
    assert float(figures["ic_imbalance_pct"]) == pytest.approx(100 / 13.5, abs=1e-3)
    assert figures["cells_in_window"] == "2"
    assert float(figures["poff_mw"]) == pytest.approx(1.05, abs=1e-3)
    assert float(figures["ic_a_off_ua"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["ic_b_off_ua"]) == pytest.approx(3.0, abs=1e-3)
    assert float(figures["det_offset_v"]) == pytest.approx(0.48, abs=1e-4)
    assert float(figures["det_on_v"]) == pytest.approx(0.45, abs=1e-4)


@pytest.mark.parametrize("ic_a, ic_b, count, sign", [
    (13e-3, 14e-3, 2, -1),
    (10e-3, 14e-3, 1, -1),
    (14e-3, 10e-3, 1, 1),
    (17e-3, 14e-3, 1, 1),
    (14e-3, 17e-3, 1, -1),
    (11.6e-3, 16.4e-3, 2, -1),
    (9e-3, 18e-3, 0, -1),
])
def test_dcpower_counts_the_cells_in_their_window(tmp_path, capsys, ic_a, ic_b, count, sign):
    dcpower_record(tmp_path / "dcpower.dat", ic_a=ic_a, ic_b=ic_b)
    dcpower.measure(tmp_path)
    figures = figures_of(capsys)
    assert figures["cells_in_window"] == str(count)
    assert np.sign(float(figures["ic_imbalance_pct"])) == sign


@pytest.mark.parametrize("ic_a, ic_b", [(12.2e-3, 15.6e-3), (15.6e-3, 12.2e-3)])
def test_dcpower_lower_and_higher_cell_in_either_order(tmp_path, capsys, ic_a, ic_b):
    dcpower_record(tmp_path / "dcpower.dat", ic_a=ic_a, ic_b=ic_b)
    dcpower.measure(tmp_path)
    figures = figures_of(capsys)
    assert float(figures["ic_low_ma"]) == pytest.approx(12.2, abs=1e-4)
    assert float(figures["ic_high_ma"]) == pytest.approx(15.6, abs=1e-4)


@pytest.mark.parametrize("currents", [(), (14e-3, np.nan), (np.inf, 13e-3)])
def test_dcpower_extremes_refuse_missing_or_garbled_currents(currents):
    with pytest.raises(MeasureError):
        dcpower.extremes(*currents)


def test_dcpower_dead_bias_has_no_cells_in_the_window(tmp_path, capsys):
    dcpower_record(tmp_path / "dcpower.dat", ic_a=0.0, ic_b=0.0)
    try:
        dcpower.measure(tmp_path)
    except MeasureError:
        pass
    figures = figures_of(capsys)
    assert figures["cells_in_window"] == "0"
    assert float(figures["pdc_mw"]) < 5


@pytest.mark.parametrize("fault", ["short", "ic_b", "v(det)"])
def test_dcpower_refuses_a_short_or_incomplete_record(tmp_path, fault):
    if fault == "short":
        dcpower_record(tmp_path / "dcpower.dat", stop=400e-9)
    else:
        dcpower_record(tmp_path / "dcpower.dat", drop=fault)
    with pytest.raises(MeasureError):
        dcpower.measure(tmp_path)


def test_dcpower_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        dcpower.measure(tmp_path)


def test_power_of_the_synthetic_tone_is_exact():
    assert dbm_from_peak(peak_from_dbm(8.667)) == pytest.approx(8.667, abs=1e-9)
