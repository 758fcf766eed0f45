# ----------------------------------------------------------------------------
# test_tables.py   datasheet tables from a run's values
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("tables", ROOT / "doc" / "tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)


def full_values(tmp_path):
    lines = ["row,where,value,unit,netlist"]
    for index, (row, *_rest) in enumerate(tables.ROWS):
        for number, corner in enumerate(tables.CORNERS):
            where = f"{corner} vdd=1.6" if row.startswith("vc_peak") else corner
            lines.append(f"{row},{where},{index + number / 10},x,schematic")
    for row, *_rest in tables.SPREADS:
        for sample in range(1, 9):
            lines.append(f"{row},tt sample {sample},{sample},x,schematic")
    for row, *_rest in tables.LOGIC:
        lines.append(f"{row},tt,0,x,schematic")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_corner_values_land_in_their_columns(tmp_path):
    values = tables.read_values(full_values(tmp_path))
    text = tables.tables(values, "abc1234")
    s21 = next(line for line in text.splitlines() if line.startswith("| S21 at 5 GHz"))
    assert s21.split("|")[3:7] == [" 0.00 ", " 0.10 ", " 0.20 ", " 0.30 "]
    assert "commit abc1234" in text


def test_supply_variant_reads_as_its_corner(tmp_path):
    values = tables.read_values(full_values(tmp_path))
    index = [row for row, *_rest in tables.ROWS].index("vc_peak_a")
    assert values["vc_peak_a"]["ss_hot"] == pytest.approx(index + 0.2)


def test_spread_takes_least_and_largest_in_either_order(tmp_path):
    path = full_values(tmp_path)
    for order in (lambda items: items, lambda items: items[::-1]):
        lines = path.read_text().splitlines()
        head, body = lines[0], order(lines[1:])
        path.write_text("\n".join([head] + body) + "\n")
        text = tables.tables(tables.read_values(path), "x")
        row = next(line for line in text.splitlines() if line.startswith("| S21 at 5 GHz (dB) |"))
        assert row == "| S21 at 5 GHz (dB) | 1.00 | 8.00 |"


def test_missing_file_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21,tt,twelve,dB,schematic\n")
    with pytest.raises(tables.TableError):
        tables.read_values(path)


def test_missing_row_fails(tmp_path):
    path = full_values(tmp_path)
    kept = [line for line in path.read_text().splitlines() if not line.startswith("p1db,")]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(tables.TableError):
        tables.tables(tables.read_values(path), "x")


def test_splice_needs_one_marker_pair():
    text = f"head\n{tables.START}\nold\n{tables.END}\ntail\n"
    assert tables.splice(text, "new\n") == f"head\n{tables.START}\nnew\n{tables.END}\ntail\n"
    with pytest.raises(tables.TableError):
        tables.splice("no markers\n", "new\n")
