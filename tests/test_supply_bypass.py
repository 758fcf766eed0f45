# ----------------------------------------------------------------------------
# test_supply_bypass.py   schematic reading of the bypass layout script
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import supply_bypass  # noqa: E402

BANK = """
.subckt supply_bypass vcc gnd
xcu1  vcc   gnd   cap_cmim w=10u l=10u
xrd1  vcc   vd1   gnd  rppd w=4.5u l=0.5u
xcd1  vd1   gnd   cap_cmim w=10u l=10u
xrd2  vcc   vd2   gnd  rppd w=3u l=0.6u
xcd2  vd2   gnd   cap_cmim w=10u l=10u
.ends supply_bypass
"""


def test_bank_of_the_schematic():
    undamped, damped = supply_bypass.read_bank()
    assert undamped == [(63.25, 63.25)] * 4
    assert damped == [((63.25, 63.25), (4.5, 0.5))] * 8


def test_each_damped_plate_keeps_its_own_resistor(tmp_path):
    path = tmp_path / "bank.spice"
    path.write_text(BANK)
    undamped, damped = supply_bypass.read_bank(path)
    assert undamped == [(10.0, 10.0)]
    assert damped == [((10.0, 10.0), (4.5, 0.5)), ((10.0, 10.0), (3.0, 0.6))]


def test_a_plate_without_its_resistor_fails(tmp_path):
    path = tmp_path / "bank.spice"
    path.write_text(BANK.replace("xrd2  vcc   vd2   gnd  rppd w=3u l=0.6u\n", ""))
    with pytest.raises(ValueError):
        supply_bypass.read_bank(path)


def test_plates_of_two_sizes_fail(tmp_path):
    path = tmp_path / "bank.spice"
    path.write_text(BANK.replace("xcd2  vd2   gnd   cap_cmim w=10u l=10u", "xcd2  vd2   gnd   cap_cmim w=12u l=12u"))
    with pytest.raises(ValueError):
        supply_bypass.read_bank(path)
