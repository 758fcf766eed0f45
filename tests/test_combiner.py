# ----------------------------------------------------------------------------
# test_combiner.py   combiner equations, sizes and netlist check
# ----------------------------------------------------------------------------

import json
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

W0 = 2 * math.pi * 5e9


def nominal(**change):
    settings = dict(z0=50, f0=5e9, k=0.3, lfeed=3e-9, rcell=50, cp=1.28e-12, cblock=10e-12,
                    leads=())
    settings.update(change)
    return combiner.combiner_values(**settings)


@pytest.mark.parametrize("field, expected", [
    ("q",     1.044),
    ("l",     1.661e-9),
    ("ca",    0.636e-12),
    ("cb",    0.305e-12),
    ("l3",    1.246e-9),
    ("c3",    0.203e-12),
    ("c1",    0.845e-12),
    ("lcell", 0.893e-9),
    ("r",     100.0),
])
def test_match_values(field, expected):
    assert getattr(nominal(), field) == pytest.approx(expected, rel=0.002)


@pytest.mark.parametrize("field, expected", [
    ("lx",         0.958e-9),
    ("m",          0.287e-9),
    ("lsh",        2.907e-9),
    ("cresonator", 0.349e-12),
    ("c2",         0.654e-12),
])
def test_coil_row_at_k_03(field, expected):
    assert getattr(nominal(), field) == pytest.approx(expected, rel=0.002)


def branch_load(values, omega=W0):
    """Lossless even-mode load of one branch, seen from its collector."""
    output = 2 * (values.z0 + 1 / (1j * omega * values.cdc))
    common = 1j * omega * values.c1 / 2 + 1 / (2j * omega * values.lfeed) + 1 / output
    branch = 1 / (1 / (1j * omega * values.l3) + 1j * omega * values.c3)
    return branch + 1 / common


@pytest.mark.parametrize("rcell", [40.0, 50.0])
def test_branch_presents_rcell_at_f0(rcell):
    load = branch_load(nominal(rcell=rcell))
    assert load.real == pytest.approx(rcell, rel=1e-9)
    assert load.imag == pytest.approx(0.0, abs=1e-6)


def test_branch_load_moves_off_f0():
    assert abs(branch_load(nominal(), 0.9 * W0).imag) > 5


@pytest.mark.parametrize("cp", [1.0e-12, 1.28e-12, 1.6e-12])
def test_collector_resonator_cancels_cp_at_f0(cp):
    values = nominal(cp=cp)
    admittance = 1j * W0 * values.cp + 1 / (1j * W0 * values.lcell + 1 / (1j * W0 * values.cblock))
    assert abs(admittance) < 1e-12
    assert values.lcell > 1 / (W0**2 * cp)


def test_collector_shunt_is_low_at_the_harmonic():
    values = nominal()
    omega = 2 * W0
    admittance = 1j * omega * values.cp + 1 / (1j * omega * values.lcell + 1 / (1j * omega * values.cblock))
    assert abs(1 / admittance) < 20


def test_odd_mode_resonates_at_f0():
    values = nominal()
    admittance = 2j * W0 * values.c2 + 1 / (1j * W0 * values.l) + 2 / (1j * W0 * values.lsh)
    assert abs(admittance) < 1e-12


def test_trap_resonates_at_the_second_harmonic():
    values = nominal()
    resonance = 1 / (2 * math.pi * math.sqrt(values.l3 * values.c3))
    assert resonance == pytest.approx(10e9, rel=1e-9)
    assert values.lx + values.m == pytest.approx(values.l3, rel=1e-12)


def test_rcell_above_the_branch_share_raises():
    with pytest.raises(ValueError, match="branch share"):
        nominal(rcell=110.0)


def test_trap_follows_the_design_frequency():
    values = nominal(f0=6e9)
    resonance = 1 / (2 * math.pi * math.sqrt(values.l3 * values.c3))
    assert resonance == pytest.approx(12e9, rel=1e-9)


# ----------------------------------------------------------------------------
# Drawn leads
# ----------------------------------------------------------------------------

LEADS = (("out_a_riser", "out_a", "TopMetal2", 60.0, 6.0), ("out_a_bar", "out_a", "TopMetal2", 20.0, 6.0),
         ("out_b_riser", "out_b", "TopMetal2", 60.0, 6.0), ("out_b_bar", "out_b", "TopMetal2", 20.0, 6.0),
         ("a_tab", "cell_a", "TopMetal2", 15.0, 6.0), ("b_tab", "cell_b", "TopMetal2", 15.0, 6.0),
         ("strap", "common", "TopMetal2", 40.0, 6.0),
         ("a_cb1_riser", "vcas_a", "Metal4", 8.0, 4.0), ("a_cb2_riser", "vcas_a", "Metal4", 8.0, 4.0),
         ("b_cb1_riser", "vcas_b", "Metal4", 8.0, 4.0), ("b_cb2_riser", "vcas_b", "Metal4", 8.0, 4.0))


def test_bar_inductance_known_answer():
    # 1 mm of 7 um by 3 um bar, about 1.16 nH
    assert combiner.bar_inductance(1000, 7, 3) == pytest.approx(1.1601e-9, rel=1e-3)
    assert combiner.bar_inductance(500, 7, 3) < 0.55 * combiner.bar_inductance(1000, 7, 3)


def test_lead_segments_add_per_net():
    totals = combiner.lead_values(LEADS)
    riser = combiner.bar_inductance(60, 6, 3)
    bar = combiner.bar_inductance(20, 6, 3)
    assert totals["out"][0] == pytest.approx(riser + bar, rel=1e-12)
    assert totals["out"][1] == pytest.approx(0.011 * 80 / 6, rel=1e-12)
    assert totals["cell"][0] == pytest.approx(combiner.bar_inductance(15, 6, 3), rel=1e-12)
    assert totals["common"][0] == pytest.approx(combiner.bar_inductance(40, 6, 3), rel=1e-12)
    # two bypass paths side by side
    assert totals["bypass"][0] == pytest.approx(combiner.bar_inductance(8, 4, 0.49) / 2, rel=1e-12)


@pytest.mark.parametrize("side", ["a", "b"])
def test_unequal_sides_raise(side):
    longer = tuple((name, net, layer, length + 5 if net == f"out_{side}" else length, width)
                   for name, net, layer, length, width in LEADS)
    with pytest.raises(ValueError, match="side B"):
        combiner.lead_values(longer)


@pytest.mark.parametrize("lead", [("x", "vcc", "TopMetal2", 10.0, 6.0),
                                  ("x", "common", "Metal9", 10.0, 6.0),
                                  ("x", "common", "TopMetal2", 0.0, 6.0)])
def test_bad_lead_raises(lead):
    with pytest.raises(ValueError):
        combiner.lead_values((lead,))


def test_leads_are_absorbed_in_branch_and_resonator():
    values = nominal(leads=LEADS)
    bare = nominal()
    assert values.lx * (1 + values.k) + values.lead_out + 2 * values.lead_common == pytest.approx(
        bare.l3, rel=1e-12)
    assert values.lcell + values.lead_cell == pytest.approx(bare.lcell, rel=1e-12)
    assert values.lx < bare.lx and values.c2 != bare.c2


def test_split_with_leads_stays_even_and_isolated():
    s = combiner.combiner_sparams(nominal(leads=LEADS), [5e9])[0]
    assert abs(s[0, 2]) == pytest.approx(abs(s[1, 2]), rel=1e-9)
    assert combiner.db(s[0, 1]) < -20
    assert combiner.db(s[2, 2]) < -15


def write_sidecar(path, leads):
    entries = [{"name": name, "net": net, "layer": layer, "length_um": length, "width_um": width}
               for name, net, layer, length, width in leads]
    path.write_text(json.dumps({"cell": "pa_core", "leads": entries}))
    return path


def test_drawn_leads_compare_with_the_model(tmp_path):
    combiner.check_leads(write_sidecar(tmp_path / "dc.json", LEADS), LEADS)
    longer = (("out_a_riser", "out_a", "TopMetal2", 61.0, 6.0),) + LEADS[1:]
    with pytest.raises(ValueError, match="out_a_riser"):
        combiner.check_leads(write_sidecar(tmp_path / "dc.json", longer), LEADS)
    with pytest.raises(ValueError, match="not drawn"):
        combiner.check_leads(write_sidecar(tmp_path / "dc.json", LEADS[:-1]), LEADS)
    with pytest.raises(ValueError, match="not modelled"):
        combiner.check_leads(write_sidecar(tmp_path / "dc.json", LEADS), LEADS[:-1])


def test_missing_or_garbled_sidecar_raises(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        combiner.check_leads(tmp_path / "none.json", LEADS)
    garbled = tmp_path / "dc.json"
    garbled.write_text('{"cell": "pa_core", "leads": [{"name": "out_a_riser"}]}')
    with pytest.raises(ValueError, match="unreadable"):
        combiner.check_leads(garbled, LEADS)


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------

def test_ladder_q_is_10_at_f0():
    omega = 2 * math.pi * 5e9
    z = combiner.ladder_impedance(omega, 1.592e-9, 0.3)
    assert z.imag / omega == pytest.approx(1.592e-9, rel=1e-6)
    assert z.imag / z.real == pytest.approx(10, rel=1e-6)


def test_split_is_even_and_isolated_at_f0():
    values = nominal()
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
    lambda text: text.replace("3.000,", "1.500,", 1),
    lambda text: text.replace("50.000,", "40.000,", 1),
    lambda text: text.replace("1.280,", "1.000,", 1),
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
    {"rcell": 0},
    {"cp": -1e-12},
    {"cblock": float("inf")},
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
