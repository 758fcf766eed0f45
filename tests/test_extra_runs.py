# ----------------------------------------------------------------------------
# test_extra_runs.py   scratch configurations for runs outside CI
# ----------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import extra_runs  # noqa: E402


def test_crossing_corners_parse():
    corners = tomllib.loads(extra_runs.corner_table(extra_runs.CROSSINGS))["corner"]
    by_name = {corner["name"]: corner for corner in corners}
    assert set(by_name) == set(extra_runs.CROSSINGS)
    assert by_name["ff_hot_low"]["vdd"] == 1.4 and by_name["ff_hot_low"]["temp"] == 85
    assert by_name["ss_cold_high"]["vdd"] == 1.6 and by_name["ss_cold_high"]["temp"] == -40
    assert (by_name["ss_bcs_cold"]["hbt"], by_name["ss_bcs_cold"]["res"]) == ("wcs", "bcs")
    assert (by_name["ss_bcs_cold"]["vdd"], by_name["ss_bcs_cold"]["temp"]) == (1.6, -40)
    assert (by_name["ff_wcs_hot"]["hbt"], by_name["ff_wcs_hot"]["cap"]) == ("bcs", "wcs")
    assert (by_name["ff_wcs_hot"]["vdd"], by_name["ff_wcs_hot"]["temp"]) == (1.4, 85)


def test_crossings_lie_outside_the_locked_corners():
    locked = tomllib.loads((ROOT / "signoff" / "pa_driver.limits.toml").read_text())["corner"]
    seen = {(c["process"], c["vdd"], c["temp"], c.get("res"), c.get("hbt")) for c in locked}
    for corner in extra_runs.CROSSINGS.values():
        key = (corner["process"], corner["vdd"], corner["temp"], corner["res"], corner["hbt"])
        assert key not in seen


def test_p1db_deck_has_one_dwell_line():
    deck = (ROOT / "benches" / "p1db.sp").read_text()
    assert len(extra_runs.DWELL_LINE.findall(deck)) == 1
    longer = extra_runs.DWELL_LINE.sub(".param dwell = 100n", deck)
    assert ".param dwell = 100n" in longer and ".param dwell = 30n" not in longer


def test_crossings_run_every_short_bench():
    config = tomllib.loads((ROOT / "signoff" / "pa_driver.toml").read_text())
    benches = {bench["name"] for bench in config["bench"]}
    listed = [bench for _, bench in extra_runs.BLOCK_BENCHES]
    assert len(listed) == len(set(listed))
    assert set(listed) <= benches
    assert {"isolation", "ref_loops", "antiphase", "enable_settling", "dcpower"} <= set(listed)
    covered = {block.strip() for blocks, _ in extra_runs.BLOCK_BENCHES for block in blocks.split(",")}
    assert covered == {"unit_cell", "combiner", "bias_mirror", "bias_ref", "detector",
                       "vcas_divider", "supply_bypass"}


def test_figure_pairs_keep_only_numbers():
    line = "ngspice: TRAN:  Timestep too small; time = 1.4e-07, pm_deg=82.6, gain_db=-7.2, n=2, x=nan"
    assert extra_runs.figure_pairs(line) == {"pm_deg": "82.6", "gain_db": "-7.2", "n": "2"}


def test_rugged_slow_target_runs_the_slow_corners_at_1v6():
    makefile = (ROOT / "Makefile").read_text()
    assert "design/extra_runs.py rugged-slow" in makefile
    assert extra_runs.RUGGED_CORNERS == ("ss_cold", "ss_hot")
    assert extra_runs.RUGGED_AT == "vdd=1.6"
    assert extra_runs.RUGGED_RECORD.parent == ROOT / "doc" / "records"


def test_rugged_reduction_reports_a_missing_run(tmp_path):
    figures, faults, warnings = extra_runs.rugged_reduction(tmp_path)
    assert figures == {} and faults and warnings == []


def test_verdicts_that_hold():
    assert extra_runs.HELD.match("row ref_pm, met on the schematic: 84 deg (at least 45) at tt")
    assert extra_runs.HELD.match("row det_offset, measured on the schematic: 0.49 V (no limit) at tt")
    assert not extra_runs.HELD.match("row rugged_vce_cb_a, not measured: 1 of 1 runs gave no value")
    assert not extra_runs.HELD.match("row p1db, missed on the schematic: 4.1 dBm (at least 5) at ss_hot")


def test_rugged_reduction_parts_stops_from_warnings(tmp_path):
    run = tmp_path / "spec" / "rugged" / "tt_vdd_1.6"
    run.mkdir(parents=True)
    (run / "run.log").write_text("The temperature limiting function received NaN.\n"
                                 "doAnalyses: TRAN:  Timestep too small; time = 2e-08\n")
    _, faults, warnings = extra_runs.rugged_reduction(tmp_path)
    assert any("Timestep too small" in line for line in faults)
    assert not any("NaN" in line for line in faults)
    assert warnings == ["The temperature limiting function received NaN."]
