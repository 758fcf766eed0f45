# ----------------------------------------------------------------------------
# test_rugged.py   known answers for the rugged bench
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from measure import rugged
from measure.rf import MeasureError, peak_from_dbm
from tests.test_measure import write_table

ROOT  = Path(__file__).resolve().parents[1]
STEP  = 5e-12
EDGE  = 0.1e-9
HEAD  = ["time", "v(level)", "v(rfout)", "vce_a", "vce_b", "veb", "ic_a", "ic_b", "v(mark)"]

# dwell of each level, as the deck holds them
DWELLS = {
    "z50": (10e-9, 10e-9) + (20e-9,) * 8 + (30e-9,),
    "p0":  (10e-9, 10e-9, 30e-9),
}


def figures_of(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def gain_db(pin):
    # 20 dB, then 0.5 dB less for every dB past -15 dBm: input P1dB -13 dBm
    return 20.0 - 0.5 * np.clip(pin + 15.0, 0, None)


def level_wave(time, ramp, dwells):
    level = np.full(time.shape, float(ramp[0]))
    start = 0.0
    for index, (value, dwell) in enumerate(zip(ramp, dwells)):
        if index:
            level[time >= start + EDGE] = value
        start += dwell
    return level


def write_load(folder, number, peaks, stop_at=None, mark=None, ramp=None, dwells=None,
               bias=(14.1e-3, 13.9e-3)):
    """One load's record with its peaks: (whole, settled) for each stress column."""
    _, name, deck_ramp, stop = rugged.LOADS[number]
    ramp = deck_ramp if ramp is None else ramp
    dwells = dwells or DWELLS["z50" if number == 0 else "p0"]
    time = np.arange(0, (stop_at or stop) + STEP / 2, STEP)
    level = level_wave(time, ramp, dwells[-len(ramp):] if len(ramp) <= len(dwells) else dwells)
    out = peak_from_dbm(level + gain_db(level)) * np.sin(2 * np.pi * 5e9 * time)

    columns = [time, level, out]
    early = int(np.argmin(np.abs(time - 4e-9)))
    late = int(np.argmin(np.abs(time - (stop - 4e-9))))
    for key in ("vce_a", "vce_b", "veb"):
        whole, settled = peaks[key]
        values = 1.0 + 0.2 * np.sin(2 * np.pi * 5e9 * time)
        if early < time.size:
            values[early] = whole
        if late < time.size:
            values[late] = settled
        columns.append(values)
    # bias at the operating point, then the mean current rising under drive
    for current in bias:
        columns.append(np.where(time > 0, 1.2 * current, current))
    columns.append(np.full(time.shape, float(number if mark is None else mark)))
    write_table(folder / f"rugged_load{number}.dat", HEAD, np.column_stack(columns))


def plain_peaks(scale=1.0):
    return {"vce_a": (3.0 * scale, 2.8 * scale), "vce_b": (2.9 * scale, 2.7 * scale),
            "veb": (1.2 * scale, 1.1 * scale)}


def write_all(folder, special=None):
    for number in range(len(rugged.LOADS)):
        write_load(folder, number, (special or {}).get(number, plain_peaks()))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_margin_over_the_input_p1db(tmp_path, capsys):
    write_all(tmp_path)
    rugged.measure(tmp_path)
    figures = figures_of(capsys)
    assert float(figures["gain_ss_db"]) == pytest.approx(20.0, abs=0.02)
    assert float(figures["p1db_in_dbm"]) == pytest.approx(-13.0, abs=0.05)
    assert float(figures["p1db_dbm"]) == pytest.approx(6.0, abs=0.05)
    assert float(figures["margin_db"]) == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("worst_a, worst_b", [(2, 4), (4, 2), (0, 1)])
def test_worst_load_in_either_order(tmp_path, capsys, worst_a, worst_b):
    special = {worst_a: dict(plain_peaks(), vce_a=(3.7, 3.5)),
               worst_b: dict(plain_peaks(), vce_b=(3.6, 3.4), veb=(1.9, 1.8))}
    if worst_a == worst_b:
        special = {worst_a: dict(special[worst_a], vce_b=(3.6, 3.4), veb=(1.9, 1.8))}
    write_all(tmp_path, special)
    rugged.measure(tmp_path)
    figures = figures_of(capsys)
    name_a = rugged.LOADS[worst_a][1]
    name_b = rugged.LOADS[worst_b][1]
    assert float(figures[f"vce_cb_a_{name_a}_v"]) == pytest.approx(3.7, abs=1e-4)
    assert float(figures["vce_cb_a_peak_v"]) == pytest.approx(3.7, abs=1e-4)
    assert float(figures["vce_cb_a_settled_peak_v"]) == pytest.approx(3.5, abs=1e-4)
    assert float(figures["vce_cb_b_peak_v"]) == pytest.approx(3.6, abs=1e-4)
    assert float(figures["veb_rev_peak_v"]) == pytest.approx(1.9, abs=1e-4)
    assert float(figures[f"veb_rev_{name_b}_settled_v"]) == pytest.approx(1.8, abs=1e-4)


def test_early_spike_counts_only_in_the_whole_record(tmp_path, capsys):
    write_all(tmp_path, {3: {"vce_a": (3.9, 1.1), "vce_b": (1.1, 3.3), "veb": (0.5, 0.7)}})
    rugged.measure(tmp_path)
    figures = figures_of(capsys)
    assert float(figures["vce_cb_a_p180_v"]) == pytest.approx(3.9, abs=1e-4)
    assert float(figures["vce_cb_a_p180_settled_v"]) == pytest.approx(1.2, abs=1e-3)
    assert float(figures["vce_cb_b_p180_v"]) == pytest.approx(3.3, abs=1e-4)
    assert float(figures["vce_cb_b_p180_settled_v"]) == pytest.approx(3.3, abs=1e-4)
    assert float(figures["vce_cb_a_peak_v"]) == pytest.approx(3.9, abs=1e-4)
    assert float(figures["vce_cb_a_settled_peak_v"]) == pytest.approx(2.8, abs=1e-4)


# ----------------------------------------------------------------------------
# Runs that stopped
# ----------------------------------------------------------------------------

def test_missing_load_fails_after_the_others_print(tmp_path, capsys):
    write_all(tmp_path)
    (tmp_path / "rugged_load3.dat").unlink()
    with pytest.raises(MeasureError, match="p180"):
        rugged.measure(tmp_path)
    figures = figures_of(capsys)
    assert "vce_cb_a_p90_v" in figures and "vce_cb_a_peak_v" not in figures


def test_record_that_ends_early_fails(tmp_path):
    write_all(tmp_path)
    write_load(tmp_path, 4, plain_peaks(), stop_at=36e-9)
    with pytest.raises(MeasureError, match="ends at 36"):
        rugged.measure(tmp_path)


def test_fifty_ohm_record_that_ends_early_fails(tmp_path):
    write_all(tmp_path)
    write_load(tmp_path, 0, plain_peaks(), stop_at=140e-9)
    with pytest.raises(MeasureError, match="z50"):
        rugged.measure(tmp_path)


def test_stale_record_of_another_load_fails(tmp_path):
    write_all(tmp_path)
    write_load(tmp_path, 2, plain_peaks(), mark=1)
    with pytest.raises(MeasureError, match="load 1"):
        rugged.measure(tmp_path)


def test_wrong_ramp_fails(tmp_path):
    write_all(tmp_path)
    write_load(tmp_path, 1, plain_peaks(), ramp=(-15, -9, -5))
    with pytest.raises(MeasureError, match="levels"):
        rugged.measure(tmp_path)


def test_short_top_level_fails(tmp_path):
    write_all(tmp_path)
    write_load(tmp_path, 3, plain_peaks(), dwells=(10e-9, 25e-9, 15e-9))
    with pytest.raises(MeasureError, match="top level"):
        rugged.measure(tmp_path)


@pytest.mark.parametrize("bias", [(0.0, 14e-3), (14e-3, 0.0), (14e-3, 18e-3), (10e-3, 14e-3)])
def test_cells_outside_their_window_fail(tmp_path, bias):
    write_all(tmp_path)
    write_load(tmp_path, 2, plain_peaks(), bias=bias)
    with pytest.raises(MeasureError, match="biased at"):
        rugged.measure(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "rugged_load2.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        rugged.measure(tmp_path)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_values(deck, name):
    found = re.search(rf"^compose {name}\s+values\s+(.*)$", deck, re.M)
    assert found, name
    return [float(value) for value in found.group(1).split()]


def pwl_points(deck, source):
    found = re.search(rf"^{source}\s.*?pwl\((.*?)\)", deck, re.M | re.S)
    assert found, source
    text = found.group(1).replace("\n+", " ")
    values = [float(value.replace("n", "e-9")) for value in text.split()]
    return list(zip(values[0::2], values[1::2]))


def test_deck_matches_the_loads_and_ramps():
    deck = (ROOT / "benches" / "rugged.sp").read_text()
    z0 = deck_values(deck, "z0s")
    rend = deck_values(deck, "rends")
    delay = deck_values(deck, "tds")
    dense = deck_values(deck, "denses")
    stops = deck_values(deck, "stops")
    assert [number for number, *_ in rugged.LOADS] == list(range(5))
    assert stops == pytest.approx([stop for *_, stop in rugged.LOADS])
    assert dense == [1, 0, 0, 0, 0]

    # 50 ohm; 100 ohm at 0 degrees (matched line); then 25, 50 and 75 ps of 50 ohm line
    assert (z0[0], rend[0]) == (50, 50) and (z0[1], rend[1]) == (100, 100)
    assert z0[2:] == [50, 50, 50] and rend[2:] == [100, 100, 100]
    assert [round(value * 5e9 * 2 * 360) for value in delay[2:]] == [90, 180, 270]

    for source, number in (("vdense", 0), ("vshort", 1)):
        points = pwl_points(deck, source)
        levels = [points[0][1]] + [value for (_, before), (_, value) in zip(points, points[1:])
                                   if value != before]
        assert levels == list(rugged.LOADS[number][2])
        assert points[-1][0] == pytest.approx(rugged.LOADS[number][3])
        top = [time for time, value in points if value == rugged.RUGGED_DBM]
        assert top[-1] - top[0] == pytest.approx(rugged.TOP_DWELL, abs=0.11e-9)
