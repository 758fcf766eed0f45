# ----------------------------------------------------------------------------
# test_plots.py   known answers for the datasheet curve reductions
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.rf import MeasureError, peak_from_dbm
from measure.spicedata import write_touchstone

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def stepped(levels, hold, output, det=None, points_per_ns=400):
    """A level staircase with a 5 GHz tone whose output follows each level."""
    count = int(round(hold * 1e9 * points_per_ns))
    rows = []
    for index, level in enumerate(levels):
        amplitude = peak_from_dbm(output(level))
        for t in (index * count + np.arange(count)) * 1e-9 / points_per_ns:
            row = [t, level, amplitude * np.sin(2 * np.pi * 5e9 * t)]
            rows.append(row + ([det(output(level))] if det else []))
    return rows


# ----------------------------------------------------------------------------
# S-parameters
# ----------------------------------------------------------------------------

def test_sparam_curves_in_db(tmp_path):
    freq = np.geomspace(0.1e9, 20e9, 50)
    for index, state in enumerate(plots.STATES):
        s21 = np.full(freq.shape, 10 ** ((index * 5 - 20) / 20), dtype=complex)
        s11 = np.full(freq.shape, -0.1 * (index + 1), dtype=complex)
        write_touchstone(tmp_path / f"pa_driver_wide_{state}.s2p", freq, s11, 0.01 * s11, s21, s11)
    curves = plots.sparam_curves(tmp_path)
    for index, state in enumerate(plots.STATES):
        got_freq, s21_db, s11_db = curves[state]
        assert got_freq == pytest.approx(freq, rel=1e-6)
        assert s21_db == pytest.approx(np.full(freq.shape, index * 5 - 20.0), abs=1e-6)
        assert s11_db == pytest.approx(np.full(freq.shape, 20 * np.log10(0.1 * (index + 1))), abs=1e-6)


def test_sparam_curves_refuse_a_missing_state(tmp_path):
    freq = np.geomspace(0.1e9, 20e9, 10)
    ones = np.ones(freq.shape, dtype=complex)
    for state in plots.STATES[:3]:
        write_touchstone(tmp_path / f"pa_driver_wide_{state}.s2p", freq, ones, ones, ones, ones)
    with pytest.raises(MeasureError):
        plots.sparam_curves(tmp_path)


# ----------------------------------------------------------------------------
# Power sweep
# ----------------------------------------------------------------------------

def test_power_sweep_known_gain(tmp_path):
    levels = [-30.0, -25.0, -20.0, -15.0]
    rows = stepped(levels, 5e-9, lambda level: level + 22.0)
    write_table(tmp_path / "sweep.dat", ["time", "v(level)", "v(rfout)"], rows)
    pin, pout = plots.power_sweep(tmp_path)
    assert pin == pytest.approx(levels)
    assert pout - pin == pytest.approx(np.full(4, 22.0), abs=0.02)


def test_power_sweep_refuses_a_flat_record(tmp_path):
    write_table(tmp_path / "sweep.dat", ["time", "v(level)", "v(rfout)"], stepped([-20.0], 5e-9, lambda x: x))
    with pytest.raises(MeasureError):
        plots.power_sweep(tmp_path)


def test_power_sweep_refuses_a_missing_column(tmp_path):
    rows = [row[:2] for row in stepped([-30.0, -20.0], 5e-9, lambda x: x)]
    write_table(tmp_path / "sweep.dat", ["time", "v(level)"], rows)
    with pytest.raises(MeasureError):
        plots.power_sweep(tmp_path)


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

def test_detector_curve_known_slope_and_order(tmp_path):
    # levels in falling order, so the curve must come back sorted by power
    levels = [-1.0, -5.0, -9.0, -13.0]
    rows = stepped(levels, 25e-9, lambda level: level, det=lambda pout: 0.30 - 0.015 * (pout + 5))
    write_table(tmp_path / "det_a.dat", ["time", "v(level)", "v(rfout)", "v(det)"], rows)
    pout, volts = plots.detector_curve(tmp_path, "a")
    assert pout == pytest.approx([-13.0, -9.0, -5.0, -1.0], abs=0.02)
    assert volts == pytest.approx([0.42, 0.36, 0.30, 0.24], abs=1e-6)


def test_detector_curve_refuses_a_missing_state(tmp_path):
    with pytest.raises(MeasureError):
        plots.detector_curve(tmp_path, "both")


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def test_run_folder_of_a_whole_run(tmp_path):
    (tmp_path / "p1db" / "ss_cold").mkdir(parents=True)
    assert plots.run_folder(tmp_path, "p1db", "ss_cold") == tmp_path / "p1db" / "ss_cold"
    with pytest.raises(MeasureError):
        plots.run_folder(tmp_path, "p1db", "tt")
