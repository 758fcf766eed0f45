# ----------------------------------------------------------------------------
# test_settling.py   known answers for the loop and enable settling benches
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import enable_settling
from measure.rf import MeasureError
from tests.test_measure import write_table


def figures_of(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# ----------------------------------------------------------------------------
# Enable steps
# ----------------------------------------------------------------------------

def enable_record(path, tau_current=30e-9, tau_det=40e-9, on=14e-3, dead_cell=None):
    time = np.arange(0, 2000.01e-9, 2.5e-12)
    currents = {"ic_a": np.zeros(time.shape), "ic_b": np.zeros(time.shape)}
    det = np.full(time.shape, 0.49)
    det_level = {(False, False): 0.49, (True, False): 0.39, (False, True): 0.39, (True, True): 0.21}
    previous = (False, False)
    for _, step, enabled in enable_settling.STEPS:
        after = time >= step
        rise = 1 - np.exp(-(time[after] - step) / tau_current)
        for name, was, now in zip(("ic_a", "ic_b"), previous, enabled):
            if name == dead_cell:
                continue
            start, end = on * was, on * now
            currents[name][after] = start + (end - start) * rise
        start, end = det_level[previous], det_level[enabled]
        det[after] = start + (end - start) * (1 - np.exp(-(time[after] - step) / tau_det))
        previous = enabled

    # a 5 GHz tone rides on every current, as the coil current carries it
    tone = 5e-3 * np.sin(2 * np.pi * 5e9 * time)
    write_table(path, ["time", "ic_a", "ic_b", "v(det)"],
                list(zip(time, currents["ic_a"] + tone, currents["ic_b"] - tone, det)))


def test_enable_settling_of_known_time_constants(tmp_path, capsys):
    enable_record(tmp_path / "enable_settling.dat", tau_current=30e-9, tau_det=40e-9)
    enable_settling.measure(tmp_path)
    figures = figures_of(capsys)

    # a full step settles to 2 % in ln(50) tau, and DET's 280 mV step to 3 mV in ln(93) tau
    assert float(figures["ic_settle_a_ns"]) == pytest.approx(30 * np.log(50), abs=2)
    assert float(figures["det_settle_both_ns"]) == pytest.approx(40 * np.log(180 / 3), abs=2)
    assert float(figures["settle_ns"]) == pytest.approx(40 * np.log(280 / 3), abs=2)
    assert float(figures["det_both_v"]) == pytest.approx(0.21, abs=1e-3)


def test_enable_settling_takes_the_slower_signal(tmp_path, capsys):
    enable_record(tmp_path / "enable_settling.dat", tau_current=60e-9, tau_det=10e-9)
    enable_settling.measure(tmp_path)
    figures = figures_of(capsys)

    # 350 ns is under six time constants, so the final mean still moves the band a little
    assert float(figures["settle_ns"]) == pytest.approx(60 * np.log(50), abs=8)
    assert float(figures["det_settle_a_ns"]) < 60


def test_enable_settling_refuses_a_dead_cell(tmp_path):
    enable_record(tmp_path / "enable_settling.dat", dead_cell="ic_b")
    with pytest.raises(MeasureError):
        enable_settling.measure(tmp_path)


# ----------------------------------------------------------------------------
# Cell current imbalance
# ----------------------------------------------------------------------------

def test_imbalance_keeps_its_sign_in_both_orders():
    from measure.dcpower import imbalance

    assert imbalance(14.7e-3, 14.0e-3) == pytest.approx(100 * 0.7 / 14.35)
    assert imbalance(14.0e-3, 14.7e-3) == pytest.approx(-100 * 0.7 / 14.35)
    with pytest.raises(MeasureError):
        imbalance(0.0, 0.0)
