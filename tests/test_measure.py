# ----------------------------------------------------------------------------
# test_measure.py   known answers for the bench measurements
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import antiphase, detector, isolation, p1db as p1db_bench, sparam, startup, top
from measure.rf import (MeasureError, detector_steps, dbm_from_peak, mu_factor, p1db,
                        peak_from_dbm, settle_time, tone_amplitude, window_mean)
from measure.spicedata import read_table

ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Power and tones
# ----------------------------------------------------------------------------

def test_power_of_known_tones():
    assert dbm_from_peak(np.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert dbm_from_peak(1.0) == pytest.approx(10.0, abs=1e-9)
    assert peak_from_dbm(-2.0) == pytest.approx(0.2512, abs=1e-4)
    assert peak_from_dbm(-12.0) == pytest.approx(0.0794, abs=1e-4)


def test_power_refuses_zero_amplitude():
    with pytest.raises(MeasureError):
        dbm_from_peak(0.0)


def uneven_time(stop, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def test_tone_amplitude_separates_harmonics():
    time = uneven_time(4e-9, 8000)
    volts = 0.5 + 0.3 * np.sin(2 * np.pi * 5e9 * time + 0.4) + 0.1 * np.cos(2 * np.pi * 10e9 * time)
    assert tone_amplitude(time, volts, 5e9, 10) == pytest.approx(0.3, rel=2e-3)
    assert tone_amplitude(time, volts, 5e9, 10, harmonic=2) == pytest.approx(0.1, rel=5e-3)


def test_tone_amplitude_window_inside_record():
    time = np.linspace(0, 1e-9, 500)
    volts = np.sin(2 * np.pi * 5e9 * time)
    with pytest.raises(MeasureError):
        tone_amplitude(time, volts, 5e9, 10)


def test_tone_amplitude_refuses_garbled_record():
    time = np.linspace(0, 2e-9, 500)
    volts = np.sin(2 * np.pi * 5e9 * time)
    volts[100] = np.nan
    with pytest.raises(MeasureError):
        tone_amplitude(time, volts, 5e9, 5)
    with pytest.raises(MeasureError):
        tone_amplitude(time[::-1], volts, 5e9, 5)


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def compressing_sweep(pin):
    # 15 dB of gain, then 0.5 dB less gain for every dB past -10 dBm in
    gain = 15.0 - 0.5 * np.clip(pin + 10.0, 0, None)
    return pin + gain


def test_p1db_known_answer():
    pin = np.arange(-24.0, 1.0, 1.0)
    output_p1db, gain_ss = p1db(pin, compressing_sweep(pin))
    assert gain_ss == pytest.approx(15.0, abs=1e-9)
    assert output_p1db == pytest.approx(-8.0 + 14.0, abs=1e-9)


def test_p1db_interpolates_between_points():
    pin = np.array([-24.0, -20.0, -16.0, -12.0, -9.5, -7.0, -4.0])
    output_p1db, _ = p1db(pin, compressing_sweep(pin))
    assert output_p1db == pytest.approx(6.0, abs=0.3)


def test_p1db_refuses_bad_sweeps():
    pin = np.arange(-24.0, -10.0, 1.0)
    with pytest.raises(MeasureError):
        p1db(pin, pin + 15.0)
    with pytest.raises(MeasureError):
        p1db(pin[::-1], compressing_sweep(pin[::-1]))
    with pytest.raises(MeasureError):
        p1db(pin, np.full_like(pin, np.nan))


# ----------------------------------------------------------------------------
# Power sweep reductions
# ----------------------------------------------------------------------------

def test_value_at_5_dbm_output_is_interpolated():
    pout = np.array([-1.0, 3.0, 4.0, 6.0, 8.0])
    troughs = np.array([0.60, 0.50, 0.45, 0.35, 0.20])
    assert p1db_bench.at_output(pout, troughs) == pytest.approx(0.40, abs=1e-12)
    assert p1db_bench.at_output(pout, troughs, 3.5) == pytest.approx(0.475, abs=1e-12)


def test_value_at_5_dbm_output_needs_a_crossing():
    with pytest.raises(MeasureError):
        p1db_bench.at_output(np.array([0.0, 2.0, 4.5]), np.array([0.5, 0.4, 0.3]))
    with pytest.raises(MeasureError):
        p1db_bench.at_output(np.array([0.0, 6.0]), np.array([0.5, np.nan]))
    with pytest.raises(MeasureError):
        p1db_bench.at_output(np.array([0.0, 6.0]), np.array([0.5]))


@pytest.mark.parametrize("ratio, expected", [(0.1, -20.0), (0.05, -26.0206), (0.5, -6.0206)])
def test_collector_second_harmonic(ratio, expected):
    time = uneven_time(4e-9, 20000)
    volts = 1.5 + 0.8 * np.sin(2 * np.pi * 5e9 * time) \
        + 0.8 * ratio * np.cos(2 * np.pi * 10e9 * time)
    assert p1db_bench.harmonic_dbc(time, volts, 4e-9) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("first, top", [([10e-3, 12e-3], [11e-3, 12.6e-3]),
                                        ([12e-3, 10e-3], [12.6e-3, 11e-3])])
def test_current_rise_takes_the_larger_cell(first, top):
    assert p1db_bench.current_rise(first, top) == pytest.approx(10.0, abs=1e-9)


def test_current_rise_can_be_a_fall():
    assert p1db_bench.current_rise([10e-3, 10e-3], [9e-3, 9.5e-3]) == pytest.approx(-5.0)


def test_current_rise_refuses_bad_input():
    with pytest.raises(MeasureError):
        p1db_bench.current_rise([0.0, 10e-3], [11e-3, 11e-3])
    with pytest.raises(MeasureError):
        p1db_bench.current_rise([10e-3], [11e-3, 11e-3])
    with pytest.raises(MeasureError):
        p1db_bench.current_rise([10e-3, np.nan], [11e-3, 11e-3])


def test_mean_current_removes_the_tone():
    time = uneven_time(6e-9, 20000)
    current = 14e-3 + 9e-3 * np.sin(2 * np.pi * 5e9 * time + 0.3)
    assert p1db_bench.mean_current(time, current, 6e-9) == pytest.approx(14e-3, rel=1e-3)


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

def test_mu_known_answers():
    assert mu_factor(0.5, 0.0, 2.0, 0.3) == pytest.approx(0.75 / 0.225)
    assert mu_factor(0.5, 0.2, 2.0, 0.3) == pytest.approx(0.75 / 0.825)
    assert mu_factor(1.2, 0.0, 2.0, 0.3) < 1


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def s_table(path, freq, s11, s12, s21, s22):
    header = ["frequency"] + [name for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2") for _ in (0, 1)]
    rows = []
    for index, f in enumerate(freq):
        row = [f]
        for s in (s11, s12, s21, s22):
            value = complex(np.broadcast_to(s, freq.shape)[index])
            row += [value.real, value.imag]
        rows.append(row)
    write_table(path, header, rows)


def linear_gain_db(freq):
    return 15 + (freq - 5e9) / 1e9


def collector_table(path, freq, volts_a, volts_b):
    header = ["frequency", "v(xdut.out_a)", "v(xdut.out_a)", "v(xdut.out_b)", "v(xdut.out_b)"]
    write_table(path, header, [[freq, volts_a.real, volts_a.imag, volts_b.real, volts_b.imag]])


def sparam_folder(folder, mu_dip_state=None, currents=None, gain_db=linear_gain_db,
                  s12_of=None, z5=(38 - 2j, 42 + 2j), z10=(4 - 11j, 6 - 13j)):
    currents = currents or {}
    collector_table(folder / "zcoll_5g.dat", 5e9, *z5)
    collector_table(folder / "zcoll_10g.dat", 10e9, *z10)
    for state, (on_a, on_b) in sparam.STATES.items():
        ic_a, ic_b = currents.get(state, (14e-3 if on_a else 1e-9, 14e-3 if on_b else 1e-9))
        write_table(folder / f"op_{state}.dat", ["a", "ic_a", "ic_b", "icc"], [[0, ic_a, ic_b, 30e-3]])
        wide = np.geomspace(1e8, 2e10, 231)[:-1]
        for kind, freq in (("wide", wide), ("band", np.linspace(4.5e9, 5.5e9, 11))):
            gain = 10 ** (gain_db(freq) / 20)
            s12 = np.full(freq.shape, 0.01 + 0j)
            if state == mu_dip_state and kind == "wide":
                s12 = np.where(freq > 1e10, 0.5, 0.01) + 0j
            if s12_of is not None:
                s12 = s12_of(state, freq) + 0j
            s_table(folder / f"sp_{kind}_{state}.dat", freq, 0.2 + 0j, s12, gain + 0j, 0.3 + 0j)


def figures_of(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_sparam_figures(tmp_path, capsys):
    sparam_folder(tmp_path)
    sparam.measure(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["s21_db"]) == pytest.approx(15.0, abs=1e-3)
    assert float(figures["s21_flat_db"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["s11_max_db"]) == pytest.approx(20 * np.log10(0.2), abs=1e-3)
    assert (tmp_path / "pa_driver_band_both.s2p").is_file()


def test_sparam_collector_impedance(tmp_path, capsys):
    sparam_folder(tmp_path)
    sparam.measure(tmp_path)
    figures = figures_of(capsys)
    assert figures["z_coll_5g_re_ohm"] == pytest.approx(40.0, abs=1e-3)
    assert figures["z_coll_5g_im_ohm"] == pytest.approx(0.0, abs=1e-3)
    assert figures["z_coll_10g_mag_ohm"] == pytest.approx(13.0, abs=1e-3)


@pytest.mark.parametrize("name, freq", [("zcoll_5g.dat", 10e9), ("zcoll_10g.dat", 5e9)])
def test_sparam_collector_impedance_at_the_wrong_frequency(tmp_path, name, freq):
    sparam_folder(tmp_path)
    collector_table(tmp_path / name, freq, 40 + 0j, 40 + 0j)
    with pytest.raises(MeasureError):
        sparam.measure(tmp_path)


def test_sparam_refuses_a_missing_collector_run(tmp_path):
    sparam_folder(tmp_path)
    (tmp_path / "zcoll_10g.dat").unlink()
    with pytest.raises(MeasureError):
        sparam.measure(tmp_path)


@pytest.mark.parametrize("worst", ["a", "b"])
def test_sparam_picks_the_unstable_state(tmp_path, capsys, worst):
    sparam_folder(tmp_path, mu_dip_state=worst)
    sparam.measure(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    other = "b" if worst == "a" else "a"
    assert float(figures[f"mu_{worst}"]) < 1 < float(figures[f"mu_{other}"])


def test_sparam_gain_peak_and_low_band(tmp_path, capsys):
    # 20 dB peak at 5.2 GHz, 2 dB down for every GHz away from it
    sparam_folder(tmp_path, gain_db=lambda freq: 20 - 2 * abs(freq - 5.2e9) / 1e9)
    sparam.measure(tmp_path)
    figures = figures_of(capsys)
    assert figures["s21_peak_ghz"] == pytest.approx(5.2, abs=0.06)
    assert figures["s21_2g5_db"] == pytest.approx(20 - 2 * 2.7, abs=0.05)


def test_sparam_gain_peak_below_the_band(tmp_path, capsys):
    sparam_folder(tmp_path, gain_db=lambda freq: 22 - 3 * abs(np.log2(freq / 2.2e9)))
    sparam.measure(tmp_path)
    figures = figures_of(capsys)
    assert figures["s21_peak_ghz"] == pytest.approx(2.2, abs=0.03)
    assert figures["s21_2g5_db"] == pytest.approx(22 - 3 * np.log2(2.5 / 2.2), abs=0.05)


def dip(state_of_dip, low_freq, high_freq):
    """s12 that puts the least mu of one state at low_freq and, above 1 GHz, at high_freq."""
    def s12_of(state, freq):
        s12 = np.full(freq.shape, 0.01)
        if state == state_of_dip:
            s12 = s12 + 0.6 * np.exp(-((np.log(freq / low_freq)) / 0.05) ** 2)
            s12 = s12 + 0.15 * np.exp(-((np.log(freq / high_freq)) / 0.05) ** 2)
        return s12
    return s12_of


@pytest.mark.parametrize("state, other", [("a", "b"), ("b", "a")])
def test_sparam_mu_minimum_and_active_minimum(tmp_path, capsys, state, other):
    wide = np.geomspace(1e8, 2e10, 231)
    low, high = wide[60], wide[200]
    sparam_folder(tmp_path, s12_of=dip(state, low, high))
    sparam.measure(tmp_path)
    figures = figures_of(capsys)
    assert figures[f"mu_{state}_ghz"] == pytest.approx(low / 1e9, rel=1e-3)
    assert figures[f"mu_active_{state}_ghz"] == pytest.approx(high / 1e9, rel=1e-3)
    assert figures[f"mu_{state}"] < figures[f"mu_active_{state}"] < figures[f"mu_active_{other}"]
    assert figures[f"mu_active_{other}"] == pytest.approx(figures[f"mu_{other}"])


def test_sparam_active_mu_needs_the_whole_range(tmp_path):
    sparam_folder(tmp_path)
    for state in sparam.STATES:
        path = tmp_path / f"sp_wide_{state}.dat"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:150]) + "\n")
    with pytest.raises(MeasureError):
        sparam.measure(tmp_path)


def test_least_refuses_mismatched_input():
    with pytest.raises(MeasureError):
        sparam.least(np.array([1e9, 2e9]), np.array([1.0]))
    value, where = sparam.least(np.array([1e9, 2e9, 3e9]), np.array([1.2, 1.1, 1.3]))
    assert (value, where) == (1.1, 2e9)


@pytest.mark.parametrize("state, currents", [
    ("a", (9e-3, 1e-9)),      # enabled cell under the window
    ("b", (1e-9, 17e-3)),     # enabled cell over the window
    ("a", (14e-3, 5e-3)),     # disabled cell still on
    ("b", (5e-3, 14e-3)),
])
def test_sparam_refuses_a_wrong_bias_point(tmp_path, state, currents):
    sparam_folder(tmp_path, currents={state: currents})
    with pytest.raises(MeasureError):
        sparam.measure(tmp_path)


@pytest.mark.parametrize("forward, reverse", [(0.1, 0.2), (0.2, 0.1)])
def test_isolation_takes_the_worse_direction(tmp_path, capsys, forward, reverse):
    freq = np.linspace(4.5e9, 5.5e9, 11)
    s_table(tmp_path / "iso.dat", freq, 0.1 + 0j, reverse + 0j, forward + 0j, 0.1 + 0j)
    isolation.measure(tmp_path)
    value = float(capsys.readouterr().out.split(" = ")[1])
    assert value == pytest.approx(-20 * np.log10(0.2), abs=1e-3)


def test_isolation_refuses_a_short_sweep(tmp_path):
    freq = np.linspace(4.6e9, 5.5e9, 11)
    s_table(tmp_path / "iso.dat", freq, 0.1 + 0j, 0.1 + 0j, 0.1 + 0j, 0.1 + 0j)
    with pytest.raises(MeasureError):
        isolation.measure(tmp_path)


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

def test_detector_known_slope():
    pout = np.arange(-13.0, 0.0, 2.0)
    det = 0.45 - 0.02 * (pout + 13.0)
    grid, values, slopes = detector_steps(pout, det)
    assert list(grid) == [-12, -10, -8, -6, -4, -2]
    assert values[0] == pytest.approx(0.43)
    assert np.allclose(slopes, 20.0)


@pytest.mark.parametrize("flat_step", [0, 4])
def test_detector_least_step_in_either_place(flat_step):
    grid = np.arange(-12.0, -1.0, 2.0)
    falls = np.full(5, 0.05)
    falls[flat_step] = 0.01
    det = 0.45 - np.concatenate(([0.0], np.cumsum(falls)))
    _, _, slopes = detector_steps(grid, det)
    assert slopes.min() == pytest.approx(5.0)
    assert int(np.argmin(slopes)) == flat_step


def test_detector_rising_output_gives_negative_slope():
    pout = np.arange(-12.0, -1.0, 2.0)
    _, _, slopes = detector_steps(pout, 0.2 + 0.01 * (pout + 12))
    assert np.allclose(slopes, -10.0)


def test_detector_refuses_short_range():
    with pytest.raises(MeasureError):
        detector_steps(np.array([-10.0, -8.0, -6.0]), np.array([0.4, 0.35, 0.3]))


# ----------------------------------------------------------------------------
# Settling and windows
# ----------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    current = 30e-3 * (1 - np.exp(-time / 1e-6))
    assert settle_time(time, current, 0.05, final=30e-3) == pytest.approx(np.log(20) * 1e-6, rel=1e-3)


def test_settle_time_refuses_an_unsettled_end():
    time = np.linspace(0, 1e-6, 100)
    current = np.full(time.shape, 30e-3)
    current[90:99] = 10e-3
    assert settle_time(time, current) == pytest.approx(time[-1])
    with pytest.raises(MeasureError):
        settle_time(time, current, final=20e-3)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1.0, 11)
    assert window_mean(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        window_mean(time, time, 0.5, 1.5)


def test_startup_reports_a_dead_reference(tmp_path, capsys):
    time = np.linspace(0, 4e-6, 401)
    write_table(tmp_path / "startup.dat", ["time", "icc"], [[t, 0.2e-3] for t in time])
    startup.measure(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["settle_us"]) == 99.0


def test_startup_settles_a_live_reference(tmp_path, capsys):
    time = np.linspace(0, 4e-6, 4001)
    current = 30e-3 * np.clip(time / 1e-6, 0, 1)
    write_table(tmp_path / "startup.dat", ["time", "icc"], list(zip(time, current)))
    startup.measure(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["settle_us"]) == pytest.approx(0.95, abs=2e-3)


# ----------------------------------------------------------------------------
# Tables and entry points
# ----------------------------------------------------------------------------

def test_table_merges_complex_columns(tmp_path):
    path = tmp_path / "t.dat"
    write_table(path, ["frequency", "s_2_1", "s_2_1"], [[1e9, 0.5, -0.5], [2e9, 0.25, 0.0]])
    table = read_table(path)
    assert table["s_2_1"][0] == pytest.approx(0.5 - 0.5j)


@pytest.mark.parametrize("text", ["", "time v(det)\n", "time v(det)\n0 0.4\n1e-9 abc\n",
                                  "time v(det)\n0 0.4 0.1\n", "time v(det)\n0 nan\n1 0.4\n"])
def test_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "t.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


@pytest.mark.parametrize("module", ["sparam", "p1db", "isolation", "detector", "dcpower",
                                    "top", "startup", "antiphase", "enable_settling", "ref_loops"])
def test_entry_point_fails_on_an_empty_run(tmp_path, module):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", f"measure.{module}"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def detector_record(path, falls, dwell=70e-9, tau=0.0):
    """One state's record: 2 dB levels from -12 dBm, DET falling by each entry of falls."""
    targets = np.arange(-12.0, -12.0 + 2.0 * (len(falls) + 1), 2.0)
    finals = 0.45 - np.concatenate(([0.0], np.cumsum(falls)))
    rows = []
    previous = finals[0]
    for index, (target, final) in enumerate(zip(targets, finals)):
        amplitude = peak_from_dbm(target)
        start = index * dwell
        for t in np.linspace(start, start + dwell, int(dwell / 10e-12) + 1)[:-1]:
            settle = np.exp(-(t - start) / tau) if tau > 0 else 0.0
            det = final + (previous - final) * settle
            rows.append([t, target, amplitude * np.sin(2 * np.pi * 5e9 * t), det])
        previous = final
    write_table(path, ["time", "v(level)", "v(rfout)", "v(det)"], rows)


def test_detector_module_on_synthetic_runs(tmp_path, capsys):
    for state in detector.STATES:
        detector_record(tmp_path / f"det_{state}.dat", [0.04] * 5)
    detector.measure(tmp_path)
    figures = figures_of(capsys)
    for state in detector.STATES:
        assert figures[f"slope_{state}_mv_db"] == pytest.approx(20.0, abs=0.3)
        assert figures[f"least_step_{state}_mv"] == pytest.approx(40.0, abs=0.6)
        assert figures[f"step_{state}_m6_mv_db"] == pytest.approx(20.0, abs=0.3)
        assert figures[f"det_{state}_at_m12dbm_v"] == pytest.approx(0.45, abs=0.003)
        assert figures[f"det_{state}_at_m2dbm_v"] == pytest.approx(0.25, abs=0.003)


@pytest.mark.parametrize("weak", [0, 4])
def test_detector_least_step_names_the_weak_step_of_each_state(tmp_path, capsys, weak):
    # rising falls, one state with a weak step at the low or the high end
    falls = {"a": [0.025, 0.03, 0.04, 0.05, 0.06],
             "b": [0.025, 0.03, 0.04, 0.05, 0.06],
             "both": [0.035, 0.04, 0.05, 0.06, 0.07]}
    falls["b"][weak] = 0.01
    for state, values in falls.items():
        detector_record(tmp_path / f"det_{state}.dat", values)
    detector.measure(tmp_path)
    figures = figures_of(capsys)
    assert figures["least_step_b_mv"] == pytest.approx(10.0, abs=1.0)
    assert figures[f"step_b_m{12 - 2 * weak}_mv_db"] == pytest.approx(5.0, abs=0.5)
    assert figures["least_step_a_mv"] == pytest.approx(25.0, abs=1.0)
    assert figures["least_step_both_mv"] == pytest.approx(35.0, abs=1.0)
    assert figures["slope_b_mv_db"] == pytest.approx(0.5 * figures["least_step_b_mv"], abs=0.05)


def test_detector_reads_a_level_settled_in_five_time_constants(tmp_path, capsys):
    # 11 ns hold time constant, 70 ns levels: the reading is within 1 mV of the final
    for state in detector.STATES:
        detector_record(tmp_path / f"det_{state}.dat", [0.1] * 5, tau=11e-9)
    detector.measure(tmp_path)
    figures = figures_of(capsys)
    for state in detector.STATES:
        assert figures[f"least_step_{state}_mv"] == pytest.approx(100.0, abs=1.0)


def test_detector_refuses_a_missing_state(tmp_path):
    for state in ("a", "both"):
        detector_record(tmp_path / f"det_{state}.dat", [0.04] * 5)
    with pytest.raises(MeasureError):
        detector.measure(tmp_path)


# ----------------------------------------------------------------------------
# Whole circuit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ripple", [0.004, 0.04])
def test_top_gain_and_supply_ripple(tmp_path, capsys, ripple):
    time = np.linspace(300e-9, 310e-9, 20001)
    tone = np.sin(2 * np.pi * 5e9 * time)
    source = 2 * peak_from_dbm(-20.0) * tone
    out = peak_from_dbm(2.5) * np.cos(2 * np.pi * 5e9 * time)
    vcc = 1.5 - 0.002 * (time - 300e-9) / 10e-9 + ripple * tone
    write_table(tmp_path / "top.dat", ["time", "v(source)", "v(rfout)", "v(det)", "v(vcc)"],
                [row for row in zip(time, source, out, np.full(time.shape, 0.3), vcc)])
    top.measure(tmp_path)
    figures = figures_of(capsys)
    assert figures["gain_db"] == pytest.approx(22.5, abs=0.01)
    assert figures["vcc_ripple_mv"] == pytest.approx(2e3 * ripple, rel=0.01)


def test_top_refuses_a_record_without_vcc(tmp_path):
    time = np.linspace(300e-9, 310e-9, 2001)
    tone = np.sin(2 * np.pi * 5e9 * time)
    write_table(tmp_path / "top.dat", ["time", "v(source)", "v(rfout)", "v(det)"],
                [row for row in zip(time, tone, tone, tone)])
    with pytest.raises(MeasureError):
        top.measure(tmp_path)


# ----------------------------------------------------------------------------
# Antiphase kick
# ----------------------------------------------------------------------------

def ringing(time, tau):
    after = np.clip(time - antiphase.KICK, 0, None)
    return 0.01 * np.exp(-after / tau) * np.sin(2 * np.pi * 8e9 * after)


@pytest.mark.parametrize("growing", ["diff_out", "diff_base"])
def test_antiphase_takes_the_worse_difference(tmp_path, capsys, growing):
    time = np.linspace(antiphase.KICK - 2e-9, antiphase.KICK + 8e-9, 20001)
    decaying = ringing(time, 1e-9)
    rising = ringing(time, -20e-9)
    columns = {"diff_out": decaying, "diff_base": decaying}
    columns[growing] = rising
    bias = np.full(time.shape, 14e-3)
    write_table(tmp_path / "antiphase.dat", ["time", "diff_out", "diff_base", "ic_a", "ic_b"],
                list(zip(time, columns["diff_out"], columns["diff_base"], bias, bias)))
    antiphase.measure(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = np.exp(6.3e-9 / 20e-9)
    assert float(figures["decay_ratio"]) == pytest.approx(expected, rel=0.05)
    calm = "diff_base" if growing == "diff_out" else "diff_out"
    assert float(figures[f"{calm}_ratio"]) == pytest.approx(np.exp(-6.3), rel=0.2)


def test_antiphase_refuses_a_missing_kick(tmp_path):
    time = np.linspace(antiphase.KICK - 2e-9, antiphase.KICK + 8e-9, 2001)
    write_table(tmp_path / "antiphase.dat", ["time", "diff_out", "diff_base", "ic_a", "ic_b"],
                [[t, 0.0, 0.0, 14e-3, 14e-3] for t in time])
    with pytest.raises(MeasureError):
        antiphase.measure(tmp_path)


@pytest.mark.parametrize("dead", ["a", "b"])
def test_antiphase_refuses_unbiased_cells(tmp_path, dead):
    time = np.linspace(antiphase.KICK - 2e-9, antiphase.KICK + 8e-9, 2001)
    ring = ringing(time, 1e-9)
    currents = {"a": 14e-3, "b": 14e-3}
    currents[dead] = 0.2e-3
    write_table(tmp_path / "antiphase.dat", ["time", "diff_out", "diff_base", "ic_a", "ic_b"],
                [[t, r, r, currents["a"], currents["b"]] for t, r in zip(time, ring)])
    with pytest.raises(MeasureError):
        antiphase.measure(tmp_path)
