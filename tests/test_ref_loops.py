# ----------------------------------------------------------------------------
# test_ref_loops.py   known answers for bias_ref's broken-loop gain
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import ref_loops
from measure.rf import MeasureError
from tests.test_measure import write_table

ROOT = Path(__file__).resolve().parents[1]


def figures_of(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def two_pole(freq, dc_gain, first, second):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_answer(dc_gain, first, second):
    """Crossover and phase margin of the two-pole loop, solved on a fine grid."""
    freq = np.geomspace(1, 1e11, 2_000_001)
    magnitude = np.abs(two_pole(freq, dc_gain, first, second))
    index = int(np.argmin(np.abs(magnitude - 1)))
    phase = np.degrees(np.angle(two_pole(freq[index], dc_gain, first, second)))
    return freq[index], 180 + phase


FREQ = np.geomspace(100, 20e9, 167)


# ----------------------------------------------------------------------------
# Injection
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [0.2, 1.0, 5.0])
def test_tian_gives_the_loaded_loop_gain(ratio):
    # driver of gain A and output impedance Zo into a load Zl: T = A Zl / (Zl + Zo)
    gain = two_pole(FREQ, 30.0, 1e6, 1e9)
    tv = gain + ratio
    ti = (1 + gain) / ratio
    assert np.allclose(ref_loops.tian(tv, ti), gain / (1 + ratio), rtol=1e-9)


def test_tian_reduces_to_voltage_injection_at_a_gate():
    gain = two_pole(FREQ, 30.0, 1e6, 1e9)
    assert np.allclose(ref_loops.tian(gain, 1e12), gain, rtol=1e-9)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("second", [30e6, 100e6, 1e9])
def test_phase_margin_of_a_two_pole_loop(second):
    dc_db, dc_phase, crossover, margin = ref_loops.loop_figures(FREQ, two_pole(FREQ, 30.0, 1e6, second))
    expected_crossover, expected_margin = two_pole_answer(30.0, 1e6, second)
    assert dc_db == pytest.approx(20 * np.log10(30.0), abs=0.01)
    assert dc_phase == pytest.approx(0.0, abs=0.1)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_phase_margin_falls_as_the_second_pole_comes_in():
    margins = [ref_loops.loop_figures(FREQ, two_pole(FREQ, 30.0, 1e6, second))[3]
               for second in (1e9, 100e6, 15e6)]
    assert margins[0] > margins[1] > margins[2]
    assert margins[2] < 45 < margins[0]


def test_positive_feedback_under_unity_has_no_crossover():
    gain = -two_pole(FREQ, 0.42, 50e6, 2e9)
    dc_db, dc_phase, crossover, margin = ref_loops.loop_figures(FREQ, gain)
    assert dc_db == pytest.approx(20 * np.log10(0.42), abs=0.01)
    assert abs(dc_phase) == pytest.approx(180.0, abs=0.1)
    assert crossover is None and margin is None


def test_loop_figures_refuse_bad_sweeps():
    gain = two_pole(FREQ, 30.0, 1e6, 1e9)
    with pytest.raises(MeasureError):
        ref_loops.loop_figures(FREQ[::-1], gain)
    with pytest.raises(MeasureError):
        ref_loops.loop_figures(FREQ, np.where(FREQ > 1e6, np.nan, gain))
    with pytest.raises(MeasureError):
        ref_loops.loop_figures(FREQ[:5], gain[:5])
    with pytest.raises(MeasureError):
        ref_loops.loop_figures(FREQ, -two_pole(FREQ, 2.0, 1e6, 1e9))
    with pytest.raises(MeasureError):
        ref_loops.loop_figures(FREQ, two_pole(FREQ, 1e12, 1, 1e12))


# ----------------------------------------------------------------------------
# Netlist breaks
# ----------------------------------------------------------------------------

def test_breaks_move_only_the_two_gates():
    text = (ROOT / "circuits" / "bias_ref.spice").read_text()
    broken = ref_loops.break_loops(text)
    lines = {line.split()[0]: line.split() for line in broken.splitlines()
             if line.strip() and not line.startswith("*") and not line.startswith(".")}
    assert lines["xp1"][:5] == ["xp1", "ngate", "pgate_gm", "vcc", "vcc"]
    assert lines["xn6"][:5] == ["xn6", "drive", "vgs_servo", "gnd", "gnd"]
    assert lines["vbreak_gm"][1:3] == ["pgate_gm", "pgate"]
    assert lines["vbreak_servo"][1:3] == ["vgs_servo", "vgs"]
    assert lines["xp2"][2] == "pgate" and lines["xn7"][3] == "vgs"
    assert broken.index("vbreak_servo") < broken.index(".ends bias_ref")


def test_breaks_refuse_a_changed_circuit():
    text = (ROOT / "circuits" / "bias_ref.spice").read_text()
    with pytest.raises(MeasureError):
        ref_loops.break_loops(text.replace(".subckt bias_ref", ".subckt other_ref"))
    with pytest.raises(MeasureError):
        ref_loops.break_loops(text.replace("xp1   ngate  pgate", "xp1   ngate  ngate"))


# ----------------------------------------------------------------------------
# Reduction of a run
# ----------------------------------------------------------------------------

def injection_files(folder, loop, gain, ratio=0.5):
    tv = gain + ratio
    ti = (1 + gain) / ratio
    for name, values in (("tv", tv), ("ti", ti)):
        write_table(folder / f"{name}_{loop}.dat", ["frequency", name, name],
                    [(f, v.real, v.imag) for f, v in zip(FREQ, values)])


def run_files(folder, servo_second, gm_second=2e9, nbias=1.05):
    write_table(folder / "op.dat", ["nbias"], [(nbias,)])
    injection_files(folder, "gm", -two_pole(FREQ, 0.42 * 1.5, 50e6, gm_second))
    injection_files(folder, "servo", two_pole(FREQ, 30.0 * 1.5, 1e6, servo_second))


@pytest.mark.parametrize("second", [1e9, 15e6])
def test_reduce_reports_the_servo_margin(tmp_path, capsys, second):
    run_files(tmp_path, second)
    ref_loops.reduce(tmp_path)
    figures = figures_of(capsys)
    _, expected = two_pole_answer(30.0, 1e6, second)
    assert float(figures["servo_pm_deg"]) == pytest.approx(expected, abs=0.5)
    assert float(figures["pm_deg"]) == pytest.approx(expected, abs=0.5)
    assert float(figures["gm_peak_gain_db"]) == pytest.approx(20 * np.log10(0.42), abs=0.05)
    assert "gm_pm_deg" not in figures


def test_reduce_takes_the_worse_loop_in_either_place(tmp_path, capsys):
    run_files(tmp_path, 1e9)
    # the gm loop given a crossover with less margin than the servo's
    injection_files(tmp_path, "gm", two_pole(FREQ, 30.0 * 1.5, 1e6, 15e6))
    ref_loops.reduce(tmp_path)
    figures = figures_of(capsys)
    assert float(figures["pm_deg"]) == pytest.approx(float(figures["gm_pm_deg"]), abs=0.05)
    assert float(figures["pm_deg"]) < float(figures["servo_pm_deg"])


def test_reduce_refuses_a_dead_reference_and_a_missing_run(tmp_path):
    run_files(tmp_path, 1e9, nbias=0.0)
    with pytest.raises(MeasureError):
        ref_loops.reduce(tmp_path)
    run_files(tmp_path, 1e9)
    (tmp_path / "ti_servo.dat").unlink()
    with pytest.raises(MeasureError):
        ref_loops.reduce(tmp_path)
