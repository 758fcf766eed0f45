# ----------------------------------------------------------------------------
# test_rules.py   known layouts for the substrate-tie and spacing script
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402


def write_layout(path, shapes):
    """shapes: (layer, datatype) -> list of boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


TIE = [(0, 0, 1, 1)]


def tie_layout(path, n_active):
    return write_layout(path, {rules.ACTIV: TIE + n_active, rules.PSD: TIE,
                               rules.METALS["Metal1"]: [(0, 0, 1, 1)]})


def test_tie_distance_of_a_known_layout(tmp_path, capsys):
    # the far corners of the N+ bar lie 11 um from the tie's right edge
    rules.measure(tie_layout(tmp_path / "t.gds", [(10, 0, 12, 1)]))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line and not line.startswith("#"))
    assert float(figures["tie_distance_max_um"]) == pytest.approx(11.0, abs=0.01)


def test_tie_distance_ignores_active_inside_a_well(tmp_path):
    path = write_layout(tmp_path / "t.gds", {rules.ACTIV: TIE + [(10, 0, 12, 1), (40, 0, 42, 1)],
                                             rules.PSD: TIE, rules.NWELL: [(39, -1, 43, 2)]})
    layout, top = rules.open_top(path)
    distance, _ = rules.tie_distance(layout, top)
    assert distance == pytest.approx(11.0, abs=0.01)


def test_tie_distance_finds_the_far_bar_in_either_order(tmp_path):
    near, far = (5, 0, 6, 1), (30, 0, 31, 1)
    for order in ([near, far], [far, near]):
        layout, top = rules.open_top(tie_layout(tmp_path / "t.gds", order))
        distance, where = rules.tie_distance(layout, top)
        assert distance == pytest.approx(30.0, abs=0.01)
        assert where[0] == pytest.approx(31.0, abs=0.01)


def test_tie_distance_refuses_a_layout_without_ties(tmp_path):
    path = write_layout(tmp_path / "t.gds", {rules.ACTIV: [(10, 0, 12, 1)]})
    layout, top = rules.open_top(path)
    with pytest.raises(rules.RuleError):
        rules.tie_distance(layout, top)


RULE = next(rule for rule in rules.WIDE_RULES if rule.name == "M2.e")
METAL2 = rules.METALS["Metal2"]


@pytest.mark.parametrize("wide_first", [True, False])
def test_spacing_violation_in_both_orders(tmp_path, wide_first):
    wide, narrow = (0, 0, 1, 5), (1.2, 0, 1.4, 5)
    if not wide_first:
        wide, narrow = (0.4, 0, 1.4, 5), (0, 0, 0.2, 5)
    layout, top = rules.open_top(write_layout(tmp_path / "t.gds", {METAL2: [wide, narrow]}))
    margin, _ = rules.spacing_margin(layout, top, RULE)
    assert margin == pytest.approx(0.20 - 0.24, abs=1e-3)


def test_spacing_between_two_wide_lines(tmp_path):
    layout, top = rules.open_top(write_layout(tmp_path / "t.gds", {METAL2: [(0, 0, 1, 5), (1.2, 0, 2.2, 5)]}))
    margin, _ = rules.spacing_margin(layout, top, RULE)
    assert margin == pytest.approx(0.20 - 0.24, abs=1e-3)


def test_spacing_ignores_a_short_run_and_narrow_pairs(tmp_path):
    # 0.5 um of parallel run is under the rule's 1 um
    short = write_layout(tmp_path / "s.gds", {METAL2: [(0, 0, 1, 5), (1.2, 4.5, 1.4, 6)]})
    layout, top = rules.open_top(short)
    margin, place = rules.spacing_margin(layout, top, RULE)
    assert place is None and margin == pytest.approx(rules.SEARCH)

    narrow = write_layout(tmp_path / "n.gds", {METAL2: [(0, 0, 0.3, 5), (0.5, 0, 0.8, 5)]})
    layout, top = rules.open_top(narrow)
    assert rules.spacing_margin(layout, top, RULE) is None


def test_spacing_margin_of_a_clean_pair(tmp_path):
    layout, top = rules.open_top(write_layout(tmp_path / "t.gds", {METAL2: [(0, 0, 1, 5), (1.5, 0, 1.7, 5)]}))
    margin, _ = rules.spacing_margin(layout, top, RULE)
    assert margin == pytest.approx(0.5 - 0.24, abs=1e-3)


def test_missing_and_empty_layouts_fail(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.measure(tmp_path / "none.gds")
    empty = write_layout(tmp_path / "e.gds", {})
    with pytest.raises(rules.RuleError):
        rules.measure(empty)
    garbled = tmp_path / "g.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(rules.RuleError):
        rules.measure(garbled)
    assert rules.main([str(tmp_path / "none.gds")]) == 1


def test_netlist_must_hold_the_measured_cell(tmp_path, capsys):
    path = tie_layout(tmp_path / "t.gds", [(10, 0, 12, 1)])
    netlist = tmp_path / "top.spice"
    netlist.write_text("* extracted\n.subckt top a b\n.ends top\n")
    rules.measure(path, netlist)
    assert "tie_distance_max_um" in capsys.readouterr().out

    netlist.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(rules.RuleError):
        rules.measure(path, netlist)
    with pytest.raises(rules.RuleError):
        rules.measure(path, tmp_path / "none.spice")
