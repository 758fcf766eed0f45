# ----------------------------------------------------------------------------
# test_combiner.py   combiner equations, sizes and netlist check
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import combiner  # noqa: E402

NETLIST = ROOT / "circuits" / "combiner.spice"
COIL    = ROOT / "circuits" / "output_inductors.spice"


def designed():
    k, _ = combiner.choose_k(combiner.read_sweep())
    return combiner.combiner_values(k=k)


# ----------------------------------------------------------------------------
# Known answers at 5 GHz and 50 ohm
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("field, expected", [
    ("l",  1.592e-9),
    ("ca", 0.637e-12),
    ("cb", 0.318e-12),
    ("l3", 1.194e-9),
    ("c3", 0.212e-12),
    ("r",  100.0),
])
def test_wilkinson_values(field, expected):
    values = combiner.combiner_values(z0=50, f0=5e9, k=0.3)
    assert getattr(values, field) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("field, expected", [
    ("lx",         0.918e-9),
    ("m",          0.276e-9),
    ("lsh",        2.786e-9),
    ("cresonator", 0.364e-12),
    ("c2",         0.682e-12),
])
def test_coil_row_at_k_03(field, expected):
    values = combiner.combiner_values(z0=50, f0=5e9, k=0.3)
    assert getattr(values, field) == pytest.approx(expected, rel=0.01)


def test_feed_resonates_with_c1_above_the_band():
    values = combiner.combiner_values(z0=50, f0=5e9, k=0.3, lfeed=1.5e-9, f_tank=6.3e9)
    assert values.c1 == pytest.approx(0.4254e-12, rel=1e-3)
    resonance = 1 / (2 * math.pi * math.sqrt(values.lfeed * values.c1))
    assert resonance == pytest.approx(6.3e9, rel=1e-9)


def test_values_scale_with_frequency():
    low = combiner.combiner_values(f0=5e9)
    high = combiner.combiner_values(f0=10e9)
    assert high.l == pytest.approx(low.l / 2, rel=1e-9)
    assert high.c3 == pytest.approx(low.c3 / 2, rel=1e-9)


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

def test_ladder_q_is_10_at_f0():
    omega = 2 * math.pi * 5e9
    z = combiner.ladder_impedance(omega, 1.592e-9, 0.3)
    assert z.imag / omega == pytest.approx(1.592e-9, rel=1e-6)
    assert z.imag / z.real == pytest.approx(10, rel=1e-6)


def test_split_is_even_and_isolated_at_f0():
    # Lfeed absorbed at f0, C1 = CA + 1/(w0^2 Lfeed): the classic lumped Wilkinson
    w0 = 2 * math.pi * 5e9
    lfeed = 1.5e-9
    c1 = 1 / (w0 * 50) + 1 / (w0**2 * lfeed)
    values = combiner.combiner_values(k=0.3, lfeed=lfeed,
                                      f_tank=1 / (2 * math.pi * math.sqrt(lfeed * c1)))
    s = combiner.combiner_sparams(values, [5e9])[0]
    assert abs(s[0, 2]) == pytest.approx(abs(s[1, 2]), rel=1e-9)
    assert np.allclose(s, s.T)
    assert combiner.db(s[0, 1]) < -20


def test_isolation_falls_with_k():
    low = combiner.least_isolation(combiner.combiner_values(k=0.1))
    high = combiner.least_isolation(combiner.combiner_values(k=0.5))
    assert low > high


def bench(*worst_by_k):
    """A coupling sweep whose worst corner moves between the corners."""
    sweep = {}
    for index, (k, worst) in enumerate(worst_by_k):
        corners = {corner: worst + 1.5 for corner in combiner.CORNERS}
        corners[combiner.CORNERS[index % len(combiner.CORNERS)]] = worst
        sweep[k] = corners
    return sweep


def test_chosen_k_is_the_largest_that_passes():
    k, rule = combiner.choose_k(bench((0.3, 12.5), (0.35, 11.8), (0.4, 11.1), (0.45, 10.6)))
    assert k == 0.4
    assert "largest" in rule


@pytest.mark.parametrize("corner", combiner.CORNERS)
def test_chosen_k_reads_every_corner(corner):
    sweep = {k: {name: 12.0 for name in combiner.CORNERS} for k in (0.3, 0.35, 0.4)}
    sweep[0.4][corner] = 10.9
    assert combiner.choose_k(sweep)[0] == 0.35
    sweep[0.35][corner] = 10.9
    assert combiner.choose_k(sweep)[0] == 0.3


def test_k_stays_at_the_floor_when_it_misses():
    k, rule = combiner.choose_k(bench((0.3, 10.5), (0.35, 10.1)))
    assert k == 0.3
    assert "misses" in rule


def test_sweep_without_a_corner_raises():
    sweep = bench((0.3, 12.0), (0.35, 11.5))
    del sweep[0.35]["ss_hot"]
    with pytest.raises(ValueError, match="ss_hot"):
        combiner.choose_k(sweep)


def test_committed_sweep_gives_the_placed_k():
    sweep = combiner.read_sweep()
    k, _ = combiner.choose_k(sweep)
    assert min(sweep[k].values()) >= combiner.ISOLATION_FLOOR or k == combiner.K_FLOOR
    above = [value for value in sweep if value > k]
    assert above, "the sweep must hold the step above the chosen k"
    assert min(sweep[min(above)].values()) < combiner.ISOLATION_FLOOR


def test_sweep_table_round_trip(tmp_path):
    path = tmp_path / "sweep.csv"
    sweep = bench((0.3, 12.25), (0.35, 10.75))
    combiner.write_sweep(sweep, path)
    assert combiner.read_sweep(path) == sweep


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("1.500,", "3.000,", 1),
    lambda text: text.replace("8.200,", "5.000,", 1),
    lambda text: text.replace("12.25", "twelve"),
    lambda text: text.replace("ss_hot", "ss_warm"),
    lambda text: text.replace("12.25", "nan"),
    lambda text: "\n".join(text.splitlines()[:3]),
])
def test_stale_or_garbled_sweep_raises(tmp_path, edit):
    path = tmp_path / "sweep.csv"
    combiner.write_sweep(bench((0.3, 12.25), (0.35, 10.75)), path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(ValueError):
        combiner.read_sweep(path)


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(ValueError):
        combiner.read_sweep(tmp_path / "none.csv")


# ----------------------------------------------------------------------------
# cap_cmim sizes and the netlist
# ----------------------------------------------------------------------------

def test_cmim_value_known_answer():
    assert combiner.cmim_value(10, 10) == pytest.approx(150e-15 + 1.6e-15, rel=1e-9)


def test_cmim_side_round_trip():
    for c in (0.2e-12, 0.5e-12, 3e-12):
        side = combiner.cmim_side(c)
        assert combiner.cmim_value(side, side) == pytest.approx(c, rel=0.01)


def test_netlist_sizes_match():
    values = designed()
    found = combiner.parse_netlist(NETLIST.read_text())
    for device in combiner.devices(values):
        actual = combiner.cmim_value(*found[device.name])
        assert actual == pytest.approx(device.value, rel=0.02), device.name


def test_netlist_is_what_the_script_writes():
    values = designed()
    assert NETLIST.read_text() == combiner.netlist(values)
    assert COIL.read_text() == combiner.coil_netlist(values)


def test_netlist_carries_no_wire_loads():
    assert "cparasitic" not in NETLIST.read_text()


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kwargs", [
    {"f0": -5e9},
    {"f0": 0},
    {"z0": float("nan")},
    {"k": 0},
    {"k": 1.2},
    {"lfeed": -1e-9},
    {"f_tank": 0},
    {"f0": "5e9"},
])
def test_bad_values_raise(kwargs):
    with pytest.raises(ValueError):
        combiner.combiner_values(**kwargs)


def test_missing_capacitor_raises():
    values = designed()
    text = "\n".join(line for line in NETLIST.read_text().splitlines()
                     if not line.startswith("xc3b"))
    with pytest.raises(ValueError, match="xc3b"):
        combiner.check_netlist(text, values)


def test_wrong_size_raises():
    values = designed()
    text = NETLIST.read_text().replace("xc2   out_a  out_b  cap_cmim w=",
                                       "xc2   out_a  out_b  cap_cmim w=2")
    with pytest.raises(ValueError, match="xc2"):
        combiner.check_netlist(text, values)


def test_garbled_netlist_raises():
    with pytest.raises(ValueError):
        combiner.parse_netlist("this is not a netlist\n")
    with pytest.raises(ValueError):
        combiner.check_netlist(".subckt combiner a b c d e\n.ends\n",
                               combiner.combiner_values())
