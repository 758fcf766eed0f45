# ----------------------------------------------------------------------------
# test_model.py   fit and check of the Verilog-A model
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.rf import MeasureError, peak_from_dbm

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import curves  # noqa: E402

TT = {"gain_db": 22.96, "phase_deg": 116.3, "f_ref": 5e9, "f0": 5.02e9, "q": 1.0,
      "op1db_dbm": 9.2, "smoothness": 2.3, "hd2_dbc": -55.0}


# ----------------------------------------------------------------------------
# Resonator fit
# ----------------------------------------------------------------------------

def band_pass(freq, f0, q, peak):
    return peak / (1 + 1j * q * (freq / f0 - f0 / freq))


@pytest.mark.parametrize("f0, q", [(5.2e9, 1.3), (4.6e9, 0.7)])
def test_resonator_fit_known_answer(f0, q):
    freq = np.linspace(1e9, 10e9, 91)
    fitted_f0, fitted_q = model.resonator_fit(freq, band_pass(freq, f0, q, 14.0))
    assert fitted_f0 == pytest.approx(f0, rel=1e-6)
    assert fitted_q == pytest.approx(q, rel=1e-6)


def test_resonator_fit_uses_its_band_only():
    freq = np.linspace(1e9, 10e9, 91)
    s21 = band_pass(freq, 5e9, 1.0, 14.0)
    s21[freq > 8.5e9] *= 0.01
    fitted_f0, fitted_q = model.resonator_fit(freq, s21, 2e9, 8e9)
    assert (fitted_f0, fitted_q) == (pytest.approx(5e9, rel=1e-6), pytest.approx(1.0, rel=1e-6))


def test_resonator_gain_is_unity_at_centre():
    assert model.resonator_gain(5e9, 5e9, 2.0) == pytest.approx(1.0)
    assert model.resonator_gain(2.5e9, 5e9, 1.0) == pytest.approx(1 / np.sqrt(1 + 1.5**2))


def test_resonator_fit_refuses_bad_input():
    freq = np.linspace(1e9, 10e9, 91)
    notch = 1 - band_pass(freq, 5e9, 1.0, 0.9)
    with pytest.raises(MeasureError):
        model.resonator_fit(freq, notch)
    s21 = band_pass(freq, 5e9, 1.0, 14.0)
    s21[40] = np.nan
    with pytest.raises(MeasureError):
        model.resonator_fit(freq, s21)
    with pytest.raises(MeasureError):
        model.resonator_fit(freq[:3], s21[:3])
    with pytest.raises(MeasureError):
        model.resonator_fit(freq, s21[:-1])


# ----------------------------------------------------------------------------
# Compression law
# ----------------------------------------------------------------------------

def test_rapp_known_answers():
    # smoothness 1: 3 dB down where the linear output meets asat
    assert model.rapp_drop_db(10.0, 10.0, 1.0) == pytest.approx(10 * np.log10(2))
    assert model.rapp_drop_db(-30.0, 10.0, 2.0) < 1e-5
    assert model.rapp_op1db(10.0, 1.0) == pytest.approx(10 + 10 * np.log10(10**0.1 - 1) - 1)
    assert model.rapp_op1db(10.0, 1.0) == pytest.approx(3.1317, abs=1e-4)


@pytest.mark.parametrize("smoothness", [0.8, 2.0, 5.0])
def test_rapp_p1db_is_one_db_down(smoothness):
    asat = model.rapp_asat(9.0, smoothness)
    assert model.rapp_op1db(asat, smoothness) == pytest.approx(9.0)
    assert model.rapp_drop_db(10.0, asat, smoothness) == pytest.approx(1.0)
    assert asat > 9.0


def test_rapp_linear_output_inverts_the_law():
    asat = model.rapp_asat(9.0, 2.0)
    assert model.rapp_linear_dbm(9.0, asat, 2.0) == pytest.approx(10.0)
    linear = model.rapp_linear_dbm(0.0, asat, 2.0)
    assert linear - model.rapp_drop_db(linear, asat, 2.0) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError):
        model.rapp_linear_dbm(asat + 0.5, asat, 2.0)


@pytest.mark.parametrize("smoothness", [1.2, 2.5, 4.0])
def test_smoothness_fit_known_answer(smoothness):
    linear = np.array([0.0, 7.0, 9.0, 10.0, 11.0, 12.5])
    drop = model.rapp_drop_db(linear, model.rapp_asat(9.0, smoothness), smoothness)
    fitted, rms = model.fit_smoothness(linear, drop, 9.0)
    assert fitted == pytest.approx(smoothness, rel=0.006)
    assert rms < 0.01


def test_smoothness_fit_refuses_bad_input():
    linear = np.array([0.0, 7.0, 9.0, 10.0])
    drop = model.rapp_drop_db(linear, model.rapp_asat(9.0, 2.0), 2.0)
    with pytest.raises(MeasureError):
        model.fit_smoothness(linear, drop[:-1], 9.0)
    with pytest.raises(MeasureError):
        model.fit_smoothness(linear, np.where(linear > 8, np.nan, drop), 9.0)
    # a hard limiter wants more smoothness than the search holds
    hard = np.clip(linear - 10.0, 0.0, None)
    with pytest.raises(MeasureError):
        model.fit_smoothness(linear, hard + np.array([0, 0, 0, 1.0]), 9.0)


def test_hd2_referred_to_0dbm():
    assert model.hd2_at_0dbm(-50.0, -5.0) == pytest.approx(-45.0)
    assert model.hd2_at_0dbm(-40.0, 3.0) == pytest.approx(-43.0)


# ----------------------------------------------------------------------------
# Sweep reduction
# ----------------------------------------------------------------------------

def stepped_tone(pins, gain_db, hd2_dbc, dwell=10e-9, drift_db=(), freq=5e9):
    """Output of an amplifier with the given gain and HD2, level by level."""
    time = np.linspace(0, dwell * len(pins), int(len(pins) * dwell / 1e-12) + 1)
    level = np.full(time.shape, float(pins[-1]))
    out = np.zeros(time.shape)
    for index, pin in enumerate(pins):
        inside = (time >= index * dwell) & (time < (index + 1) * dwell)
        level[inside] = pin
        drift = drift_db[index] if index < len(drift_db) else 0.0
        # gain moves linearly through the level by drift dB
        share = (time[inside] - index * dwell) / dwell
        pout = pin + gain_db + drift * share
        peak = peak_from_dbm(pout)
        second = peak * 10 ** ((hd2_dbc + pout) / 20)
        out[inside] = (peak * np.cos(2 * np.pi * freq * time[inside])
                       + second * np.cos(4 * np.pi * freq * time[inside]))
    out[-1] = out[-2]
    return time, level, out


def test_sweep_levels_known_answer():
    time, level, out = stepped_tone([-30.0, -20.0], 20.0, -50.0)
    rows = model.sweep_levels(time, level, out)
    assert rows[:, 0] == pytest.approx([-30.0, -20.0])
    assert rows[:, 1] == pytest.approx([-10.0, 0.0], abs=1e-3)
    # HD2 of the model law: -50 dBc at 0 dBm, 10 dB lower at -10 dBm
    assert rows[:, 2] == pytest.approx([-60.0, -50.0], abs=0.05)
    assert np.abs(rows[:, 3]).max() < 1e-3


def test_sweep_levels_see_a_drifting_gain():
    # 0.3 dB over the level, 0.1 dB in its last third, either sign
    time, level, out = stepped_tone([-30.0, -20.0], 20.0, -50.0, drift_db=(0.0, -0.3))
    rows = model.sweep_levels(time, level, out)
    assert rows[1, 3] == pytest.approx(-0.1, abs=0.01)


@pytest.mark.parametrize("changes, worst", [
    ([0.01, -0.03], -0.03),
    ([-0.03, 0.01], -0.03),
    ([0.02, -0.01], 0.02),
    ([-0.01, 0.02], 0.02),
])
def test_worst_settling_either_order(changes, worst):
    rows = np.array([[0.0, 0.0, -50.0, change] for change in changes])
    assert model.worst_settling(rows) == worst


def test_sweep_levels_refuse_a_garbled_record():
    time, level, out = stepped_tone([-30.0, -20.0], 20.0, -50.0)
    out[5000] = np.nan
    with pytest.raises(MeasureError):
        model.sweep_levels(time, level, out)
    with pytest.raises(MeasureError):
        model.sweep_levels(time[:100], level[:100], out[:100])


# ----------------------------------------------------------------------------
# Decks, logs and cards
# ----------------------------------------------------------------------------

def test_level_pwl_steps():
    text, stop = model.level_pwl([-30.0, -20.0], [10e-9, 20e-9])
    points = [tuple(float(word) for word in line.split()[1:]) for line in text.splitlines()]
    assert stop == pytest.approx(30e-9)
    assert points == [(0.0, -30.0), (10e-9, -30.0), (10.1e-9, -20.0), (30e-9, -20.0)]
    with pytest.raises(MeasureError):
        model.level_pwl([-30.0], [10e-9, 20e-9])
    with pytest.raises(MeasureError):
        model.level_pwl([-30.0], [0.1e-9])


def test_spice_faults_in_a_log():
    clean = ("OSDI(debug) n.xdut.x7.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
             "Note: Simulation executed from .control section\n")
    assert model.spice_faults(clean) == []
    for line in ("Error: no such vector v(rfout)", "doAnalyses: TRAN:  Timestep too small",
                 "tran simulation(s) aborted", "Error on line 12 :"):
        assert model.spice_faults(clean + line + "\n")


def test_run_ngspice_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(MeasureError):
        model.run_ngspice(tmp_path, "broken", "broken deck\nr1 a 0 {missing}\n.op\n.end\n")


def test_model_card_round_trip():
    card = model.model_card("pa_driver_tt", TT)
    assert card.startswith(".model pa_driver_tt pa_driver ")
    read = model.read_cards("* fitted at tt\n" + card + "\n")
    assert set(read) == {"pa_driver_tt"}
    assert read["pa_driver_tt"] == pytest.approx(TT, rel=1e-5)


@pytest.mark.parametrize("text", [
    "* nothing\n",
    ".model pa_driver_tt pa_driver gain_db=22.9\n",
    ".model pa_driver_tt pa_driver " + " ".join(f"{key}=x" for key in model.PARAMETERS) + "\n",
    ".model pa_driver_tt other " + " ".join(f"{key}=1" for key in model.PARAMETERS) + "\n",
    ".model pa_driver_tt pa_driver " + " ".join(f"{key}=1" for key in model.PARAMETERS) + " gain=3\n",
])
def test_read_cards_refuses_garbled_text(text):
    with pytest.raises(MeasureError):
        model.read_cards(text)


def test_model_card_needs_every_parameter():
    partial = dict(TT)
    del partial["hd2_dbc"]
    with pytest.raises(MeasureError):
        model.model_card("pa_driver_tt", partial)


def test_bench_needs_the_signoff_netlist(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        model.measure(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(MeasureError):
        model.measure(tmp_path)


# ----------------------------------------------------------------------------
# Compiled model
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, model.compile_model(folder)


def run_model(compiled, parameters, pins, freq=5e9, dwell=10e-9):
    folder, osdi = compiled
    card = model.model_card("pa_driver_test", parameters)
    model.run_ngspice(folder, "test", model.model_deck(osdi, card, pins, [dwell] * len(pins), freq=freq))
    table = model.read_table(folder / "model.dat")
    return model.sweep_levels(table["time"], table["v(level)"], table["v(rfout)"], freq=freq,
                              periods=int(freq * 2e-9))


def test_compiled_model_gain_p1db_and_hd2(compiled):
    parameters = dict(TT)
    asat = model.rapp_asat(TT["op1db_dbm"], TT["smoothness"])
    pins = [-20.0 - TT["gain_db"], TT["op1db_dbm"] + 1 - TT["gain_db"],
            model.rapp_linear_dbm(0.0, asat, TT["smoothness"]) - TT["gain_db"]]
    rows = run_model(compiled, parameters, pins)
    assert rows[0, 1] - rows[0, 0] == pytest.approx(TT["gain_db"], abs=0.01)
    assert rows[1, 1] == pytest.approx(TT["op1db_dbm"], abs=0.01)
    assert rows[2, 1] == pytest.approx(0.0, abs=0.01)
    assert rows[2, 2] == pytest.approx(TT["hd2_dbc"], abs=0.1)


def test_compiled_model_check_matches_its_card(compiled, tmp_path):
    folder, osdi = compiled
    card = model.model_card("pa_driver_test", TT)
    gain, hd2, pout = model.check_model(folder, osdi, card, TT)
    assert gain == pytest.approx(TT["gain_db"], abs=0.01)
    assert hd2 == pytest.approx(TT["hd2_dbc"], abs=0.1)
    assert pout == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("freq", [2.5e9, 7e9])
def test_compiled_model_follows_its_resonator(compiled, freq):
    rows = run_model(compiled, TT, [-40.0], freq=freq)
    expected = TT["gain_db"] + 20 * np.log10(model.resonator_gain(freq, TT["f0"], TT["q"])
                                             / model.resonator_gain(5e9, TT["f0"], TT["q"]))
    assert rows[0, 1] - rows[0, 0] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("phase", [116.3, -30.0, -170.0, 60.0])
def test_compiled_model_phase_at_5ghz(compiled, phase):
    folder, osdi = compiled
    parameters = dict(TT, phase_deg=phase)
    card = model.model_card("pa_driver_test", parameters)
    model.run_ngspice(folder, "phase", model.model_deck(osdi, card, [-40.0], [10e-9], data="phase.dat"))
    table = model.read_table(folder / "phase.dat")
    time = table["time"]
    grid = np.linspace(8e-9, 10e-9, 20001)
    tone = np.exp(-2j * np.pi * 5e9 * grid)
    out = np.mean(np.interp(grid, time, table["v(rfout)"]) * tone)
    # the source is a sine, so the input tone is -90 degrees from a cosine
    measured = np.degrees(np.angle(out)) + 90
    assert (measured - phase + 180) % 360 - 180 == pytest.approx(0.0, abs=0.5)


# ----------------------------------------------------------------------------
# Model curves
# ----------------------------------------------------------------------------

def test_power_levels_span_the_sweep():
    levels = curves.power_levels(dict(TT, gain_db=20.0, op1db_dbm=9.0))
    assert levels[0] == pytest.approx(-40.0)
    assert levels[-1] == pytest.approx(-7.0)
    assert np.diff(levels) == pytest.approx(np.ones(len(levels) - 1))
    with pytest.raises(MeasureError):
        curves.power_levels(dict(TT, gain_db=20.0, op1db_dbm=-23.0))


def test_transistor_gain_from_the_ac_sweep(tmp_path):
    freq = np.linspace(1e9, 10e9, 91)
    s21 = 10 ** ((10 + freq / 1e9) / 20) * np.exp(1j * freq / 1e9)
    lines = ["frequency s21 s21"] + [f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(freq, s21)]
    (tmp_path / "ac.dat").write_text("\n".join(lines) + "\n")
    gain = curves.transistor_gain(tmp_path, np.array([2.5e9, 7.25e9]))
    assert gain == pytest.approx([12.5, 17.25], abs=1e-6)
    with pytest.raises(MeasureError):
        curves.transistor_gain(tmp_path, np.array([0.5e9, 5e9]))


def test_corner_cards_keep_failures():
    results = [{"corner": "tt", "name": "pa_driver_tt", "parameters": TT},
               {"corner": "ss_hot", "failed": "block run: time-out"}]
    text = curves.corner_cards(results, "abc1234")
    assert "abc1234" in text and "Generated" in text
    assert set(model.read_cards(text)) == {"pa_driver_tt"}
    assert "* ss_hot: no card, block run: time-out" in text


def test_record_lists_failed_corners():
    results = [{"corner": "ss_cold", "failed": "model curves: openvaf failed", "minutes": 2.5}]
    text = curves.record(results, "abc1234")
    assert "- ss_cold: model curves: openvaf failed" in text
    assert "Every corner ran" not in text


def test_cpu_time_line():
    found = curves.CPU_TIME.search("model tt: x=1\ncpu_seconds 190.5 1.2 wall 201.0\n")
    assert (float(found[1]), float(found[2]), float(found[3])) == (190.5, 1.2, 201.0)
