# ----------------------------------------------------------------------------
# test_testmode.py   known answers for the test-mode reduction
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import testmode
from measure.rf import MeasureError, peak_from_dbm

ROOT    = Path(__file__).resolve().parents[1]
HEADER  = ["time", "v(det)", "v(rfout)", "v(sample)", "v(step1)", "v(step0)"]
VDDD    = 1.2
DWELL   = 320e-9
START   = 330e-9


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures_of(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def record(det, pout, codes=(0, 1, 2, 3), pulses=4):
    """A pass as the bench writes it: one state a dwell, SAMPLE in its last 20 ns.

    Time steps are 1 ns, and 2.5 ps over the last 30 ns of each dwell, where
    the tone is read.
    """
    stop = START + 4 * DWELL + 10e-9
    dense = [START + (state + 1) * DWELL + np.arange(-30e-9, 5e-9, 2.5e-12) for state in range(4)]
    time = np.unique(np.round(np.concatenate([np.arange(0, stop, 1e-9), *dense, [stop]]), 15))
    index = np.clip(((time - START) // DWELL).astype(int), -1, 3)
    inside = index >= 0
    state = np.where(inside, index, 0)

    levels = np.array([det[name] for name in testmode.STATES])
    det_wave = np.where(inside, levels[state], levels[0])
    power = np.array([pout.get(name, -60.0) for name in testmode.STATES])
    amplitude = np.where(inside, peak_from_dbm(power[state]), 0.0)
    rfout = amplitude * np.sin(2 * np.pi * 5e9 * time)

    code = np.where(inside, np.array(codes)[state], 0)
    step1 = VDDD * (code // 2)
    step0 = VDDD * (code % 2)
    phase = time - START - state * DWELL
    sample = VDDD * (inside & (phase >= DWELL - 20e-9) & (phase < DWELL) & (state < pulses))
    return zip(time, det_wave, rfout, sample, step1, step0)


KNOWN_DET  = {"off": 0.490, "a": 0.400, "b": 0.410, "both": 0.300}
KNOWN_POUT = {"a": -9.0, "b": -9.2, "both": -3.0}


# ----------------------------------------------------------------------------
# Whole reduction
# ----------------------------------------------------------------------------

def test_known_pass(tmp_path, capsys):
    write_table(tmp_path / "testmode.dat", HEADER, record(KNOWN_DET, KNOWN_POUT))
    testmode.measure(tmp_path)
    figures = figures_of(capsys)
    assert figures["det_off_v"] == pytest.approx(0.490, abs=1e-4)
    assert figures["det_a_v"] == pytest.approx(0.400, abs=1e-4)
    assert figures["det_b_v"] == pytest.approx(0.410, abs=1e-4)
    assert figures["det_both_v"] == pytest.approx(0.300, abs=1e-4)
    assert figures["det_a_less_off_v"] == pytest.approx(-0.090, abs=1e-4)
    assert figures["det_both_less_off_v"] == pytest.approx(-0.190, abs=1e-4)
    assert figures["pout_b_dbm"] == pytest.approx(-9.2, abs=0.02)
    assert figures["pout_both_dbm"] == pytest.approx(-3.0, abs=0.02)
    assert figures["order_errors"] == 0


def test_dead_path_counts_in_the_pass(tmp_path, capsys):
    dead = dict(KNOWN_DET, b=0.488)
    write_table(tmp_path / "testmode.dat", HEADER, record(dead, KNOWN_POUT))
    testmode.measure(tmp_path)
    assert figures_of(capsys)["order_errors"] == 1


# ----------------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------------

def test_ranking_of_a_good_pass():
    assert testmode.order_errors(KNOWN_DET) == 0


@pytest.mark.parametrize("state", ["a", "b"])
def test_ranking_finds_a_single_path_at_the_off_level(state):
    det = dict(KNOWN_DET, **{state: KNOWN_DET["off"] - 0.010})
    assert testmode.order_errors(det) == 1


@pytest.mark.parametrize("state", ["a", "b"])
def test_ranking_finds_a_reading_above_off(state):
    det = dict(KNOWN_DET, **{state: KNOWN_DET["off"] + 0.090})
    assert testmode.order_errors(det) == 1


@pytest.mark.parametrize("a, b", [(0.400, 0.430), (0.430, 0.400)])
def test_ranking_holds_both_under_the_stronger_path(a, b):
    assert testmode.order_errors({"off": 0.49, "a": a, "b": b, "both": 0.39}) == 1
    assert testmode.order_errors({"off": 0.49, "a": a, "b": b, "both": 0.36}) == 0


def test_ranking_margin_is_the_detector_step():
    assert testmode.MARGIN == pytest.approx(0.025)
    assert testmode.order_errors({"off": 0.49, "a": 0.475, "b": 0.40, "both": 0.30}) == 1
    assert testmode.order_errors({"off": 0.49, "a": 0.455, "b": 0.40, "both": 0.30}) == 0


def test_ranking_counts_every_state():
    assert testmode.order_errors({"off": 0.30, "a": 0.40, "b": 0.41, "both": 0.49}) == 3


def test_ranking_refuses_a_missing_state():
    with pytest.raises(MeasureError):
        testmode.order_errors({"off": 0.49, "a": 0.40, "both": 0.30})
    with pytest.raises(MeasureError):
        testmode.order_errors(dict(KNOWN_DET, both=float("nan")))


# ----------------------------------------------------------------------------
# Missing and garbled runs
# ----------------------------------------------------------------------------

def test_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        testmode.measure(tmp_path)


def test_refuses_a_short_pass(tmp_path):
    write_table(tmp_path / "testmode.dat", HEADER, record(KNOWN_DET, KNOWN_POUT, pulses=3))
    with pytest.raises(MeasureError):
        testmode.measure(tmp_path)


def test_refuses_a_wrong_step_code(tmp_path):
    write_table(tmp_path / "testmode.dat", HEADER,
                record(KNOWN_DET, KNOWN_POUT, codes=(0, 2, 1, 3)))
    with pytest.raises(MeasureError):
        testmode.measure(tmp_path)


def test_refuses_a_silent_sample(tmp_path):
    write_table(tmp_path / "testmode.dat", HEADER, record(KNOWN_DET, KNOWN_POUT, pulses=0))
    with pytest.raises(MeasureError):
        testmode.measure(tmp_path)


def test_refuses_a_record_without_step(tmp_path):
    rows = [row[:5] for row in record(KNOWN_DET, KNOWN_POUT)]
    write_table(tmp_path / "testmode.dat", HEADER[:5], rows)
    with pytest.raises(MeasureError):
        testmode.measure(tmp_path)


def test_refuses_a_garbled_row(tmp_path):
    path = tmp_path / "testmode.dat"
    write_table(path, HEADER, record(KNOWN_DET, KNOWN_POUT))
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        testmode.measure(tmp_path)


def test_entry_point_fails_on_an_empty_run(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.testmode"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "order_errors" not in result.stdout
