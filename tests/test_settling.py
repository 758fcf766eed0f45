# ----------------------------------------------------------------------------
# test_settling.py   known answers for the loop and enable settling benches
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import enable_settling, ref_loops
from measure.rf import MeasureError, phase_margin_from_ring, ring_ratio
from tests.test_measure import write_table


def figures_of(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# ----------------------------------------------------------------------------
# Ringing
# ----------------------------------------------------------------------------

def second_order(time, kick, zeta, frequency=100e6, amplitude=5e-3):
    after = np.clip(time - kick, 0, None)
    omega = 2 * np.pi * frequency
    damped = omega * np.sqrt(1 - zeta**2)
    return amplitude * np.exp(-zeta * omega * after) * np.sin(damped * after)


@pytest.mark.parametrize("zeta", [0.1, 0.3, 0.6])
def test_ring_ratio_of_a_second_order_loop(zeta):
    time = np.linspace(0, 200e-9, 200001)
    values = 1.0 + second_order(time, 100e-9, zeta)
    swing, ratio = ring_ratio(time, values, 100e-9, 90e-9)
    assert swing > 0
    assert ratio == pytest.approx(np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2)), rel=0.02)


def test_ring_ratio_follows_a_negative_kick():
    time = np.linspace(0, 200e-9, 200001)
    values = 1.0 - second_order(time, 100e-9, 0.3)
    swing, ratio = ring_ratio(time, values, 100e-9, 90e-9)
    assert swing < 0
    assert ratio == pytest.approx(np.exp(-np.pi * 0.3 / np.sqrt(1 - 0.09)), rel=0.02)


def test_ring_ratio_refuses_a_flat_record_and_a_short_one():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasureError):
        ring_ratio(time, np.ones(time.shape), 100e-9, 90e-9)
    with pytest.raises(MeasureError):
        ring_ratio(time, np.ones(time.shape), 100e-9, 150e-9)


def test_phase_margin_of_known_damping():
    # zeta 0.42 is the textbook 45 degree loop, and an overdamped one sits at the floor
    ratio = np.exp(-np.pi * 0.4214 / np.sqrt(1 - 0.4214**2))
    assert phase_margin_from_ring(ratio) == pytest.approx(45.0, abs=0.3)
    assert phase_margin_from_ring(0.0) == pytest.approx(74.9, abs=0.1)
    assert phase_margin_from_ring(0.6) < phase_margin_from_ring(0.1)
    with pytest.raises(MeasureError):
        phase_margin_from_ring(1.2)


# ----------------------------------------------------------------------------
# bias_ref loops
# ----------------------------------------------------------------------------

def ref_record(path, gm_zeta, servo_zeta, nbias=1.05):
    time = np.linspace(0, 1800e-9, 180001)
    gm_kick, _ = ref_loops.KICKS["gm"]
    servo_kick, _ = ref_loops.KICKS["servo"]
    ngate = 0.645 + second_order(time, gm_kick, gm_zeta)
    drive = 0.641 + second_order(time, servo_kick, servo_zeta)
    level = (np.full(time.shape, nbias) + 0.1 * second_order(time, gm_kick, gm_zeta)
             + 0.1 * second_order(time, servo_kick, servo_zeta))
    write_table(path, ["time", "v(xdut.nbias)", "v(xdut.xref.ngate)", "v(xdut.xref.drive)"],
                list(zip(time, level, ngate, drive)))


@pytest.mark.parametrize("ringing", ["gm", "servo"])
def test_ref_loops_takes_the_worse_loop(tmp_path, capsys, ringing):
    zetas = {"gm": 0.9, "servo": 0.9}
    zetas[ringing] = 0.2
    ref_record(tmp_path / "ref_loops.dat", zetas["gm"], zetas["servo"])
    ref_loops.measure(tmp_path)
    figures = figures_of(capsys)
    ratio = np.exp(-np.pi * 0.2 / np.sqrt(1 - 0.04))
    assert float(figures[f"{ringing}_ring_ratio"]) == pytest.approx(ratio, rel=0.03)
    assert float(figures["pm_deg"]) == pytest.approx(phase_margin_from_ring(ratio), abs=0.5)
    assert float(figures["pm_deg"]) < 30


def test_ref_loops_refuses_a_dead_reference(tmp_path):
    ref_record(tmp_path / "ref_loops.dat", 0.9, 0.9, nbias=0.0)
    with pytest.raises(MeasureError):
        ref_loops.measure(tmp_path)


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
