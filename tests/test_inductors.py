# ----------------------------------------------------------------------------
# test_inductors.py   Q and DC resistance of the inductor models
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
MODELS = ROOT / "circuits" / "inductors.spice"
PLACED = ROOT / "circuits" / "output_inductors.spice"
F0     = 5e9


def output_inductors():
    """Instance values of the coil and feed as placed beside the core."""
    text = PLACED.read_text()
    body = re.search(r"\.subckt output_inductors.*?\.ends", text, re.S).group(0)
    coil = re.search(r"coupled_coil\s+(.*)", body).group(1)
    feed = re.search(r"inductor_q10\s+(.*)", body).group(1)
    return coil, feed


def simulate(lines, tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(["inductor model test", f".include {MODELS}"] + lines +
                              [".control", "set num_threads=1", "run", "print all", ".endc", ".end"]))
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    if result.returncode != 0 or "error" in result.stdout.lower():
        pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    values = {}
    for name, value in re.findall(r"^(\S+) = ([-+0-9.eE]+(?:,[-+0-9.eE]+)?)", result.stdout, re.M):
        parts = [float(part) for part in value.split(",")]
        values[name.lower()] = complex(*parts) if len(parts) == 2 else parts[0]
    return values


def impedance_at_f0(instance, tmp_path):
    """Impedance of a two-terminal model at 5 GHz and at DC."""
    values = simulate([f"x1 a 0 {instance}", "i1 0 a dc 0.1 ac 1", f".ac lin 1 {F0} {F0}"], tmp_path)
    z_ac = values["a"]
    values = simulate([f"x1 a 0 {instance}", "i1 0 a dc 0.1", ".op"], tmp_path)
    return z_ac, values["a"] / 0.1


@pytest.mark.parametrize("value", ["1.5n", "2.5n", "3.0n"])
def test_single_spiral_q_and_dc_resistance(tmp_path, value):
    z_ac, r_dc = impedance_at_f0(f"inductor_q10 l={value} rdc=0.4", tmp_path)
    inductance = z_ac.imag / (2 * math.pi * F0)
    assert z_ac.imag / z_ac.real == pytest.approx(10.0, rel=0.01)
    assert inductance == pytest.approx(float(value[:-1]) * 1e-9, rel=0.01)
    assert r_dc == pytest.approx(0.4, rel=0.01)
    assert r_dc < 0.5


def test_placed_feed_drops_little(tmp_path):
    _, feed = output_inductors()
    z_ac, r_dc = impedance_at_f0(f"inductor_q10 {feed}", tmp_path)
    assert z_ac.imag / z_ac.real == pytest.approx(10.0, rel=0.01)
    assert r_dc < 0.5
    assert r_dc * 28e-3 < 30e-3


def test_coupled_coil_windings(tmp_path):
    coil, _ = output_inductors()
    lx = float(re.search(r"lx=([0-9.]+)n", coil).group(1)) * 1e-9
    k = float(re.search(r"k=([0-9.]+)", coil).group(1))

    # winding A driven, winding B open: self impedance and coupled voltage
    values = simulate([f"x1 a b 0 coupled_coil {coil}", "i1 0 a dc 0 ac 1", "rb b 0 1e12",
                       f".ac lin 1 {F0} {F0}"], tmp_path)
    z_self = values["a"]
    z_mutual = values["b"]
    assert z_self.imag / z_self.real == pytest.approx(10.0, rel=0.01)
    assert z_self.imag / (2 * math.pi * F0) == pytest.approx(lx, rel=0.01)
    assert z_mutual.imag / (2 * math.pi * F0) == pytest.approx(k * lx, rel=0.02)

    # each winding's DC resistance alone
    values = simulate([f"x1 a b 0 coupled_coil {coil}", "i1 0 a dc 0.1", "rb b 0 1e12", ".op"],
                      tmp_path)
    assert values["a"] / 0.1 < 0.5


def test_placed_coil_is_the_designed_one():
    import sys
    sys.path.insert(0, str(ROOT / "design"))
    import combiner

    values = combiner.combiner_values(k=combiner.choose_k(combiner.read_sweep())[0])
    coil, feed = output_inductors()
    assert float(re.search(r"lx=([0-9.]+)n", coil).group(1)) == pytest.approx(values.lx * 1e9, abs=5e-4)
    assert float(re.search(r"k=([0-9.]+)", coil).group(1)) == pytest.approx(values.k, abs=1e-6)
    assert float(re.search(r"l=([0-9.]+)n", feed).group(1)) == pytest.approx(values.lfeed * 1e9, abs=5e-4)
    assert float(re.search(r"rdc=([0-9.]+)", feed).group(1)) == pytest.approx(combiner.LFEED_RDC, abs=1e-6)


def placed_cell_resonators():
    body = re.search(r"\.subckt output_inductors.*?\.ends", PLACED.read_text(), re.S).group(0)
    return re.findall(r"^xlc[ab]\s+cell_[ab]\s+lcell_[ab]\s+inductor_q10\s+(.*)$", body, re.M)


def test_placed_cell_resonators_are_the_designed_ones(tmp_path):
    import sys
    sys.path.insert(0, str(ROOT / "design"))
    import combiner

    values = combiner.combiner_values(k=combiner.choose_k(combiner.read_sweep())[0])
    resonators = placed_cell_resonators()
    assert len(resonators) == 2
    for resonator in resonators:
        assert float(re.search(r"l=([0-9.]+)n", resonator).group(1)) == pytest.approx(values.lcell * 1e9, abs=5e-4)
    z_ac, r_dc = impedance_at_f0(f"inductor_q10 {resonators[0]}", tmp_path)
    assert z_ac.imag / z_ac.real == pytest.approx(10.0, rel=0.01)
    assert r_dc < 0.5
