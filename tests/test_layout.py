# ----------------------------------------------------------------------------
# test_layout.py   grid, via and strap helpers of the layout
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import devices as dv


LAYOUTS = []


def empty_cell():
    layout = db.Layout()
    layout.dbu = dv.DBU
    LAYOUTS.append(layout)      # a cell lives only as long as its layout
    return layout.create_cell("test")


def cuts(cell, name):
    return [shape.bbox() for shape in cell.shapes(dv.layer(cell.layout(), name)).each()]


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

def test_um_and_snap():
    assert dv.um(1.675) == 1675
    assert dv.um(-0.43) == -430
    assert dv.snap(1001) == 1005
    assert dv.snap(1005) == 1005
    assert dv.snap(-1003) == -1000


# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

def test_via_array_fills_and_encloses():
    cell = empty_cell()
    area = dv.box(0.0, 0.0, 1.5, 0.4)
    dv.via_array(cell, "Via1", area)
    boxes = cuts(cell, "Via1")
    assert len(boxes) == 3
    for cut in boxes:
        assert cut.width() == 190 and cut.height() == 190
        assert cut.left >= 100 and cut.right <= 1400
        assert cut.left % 5 == 0 and cut.bottom % 5 == 0
    lefts = sorted(cut.left for cut in boxes)
    assert lefts[1] - lefts[0] == 480


def test_via_array_refuses_a_narrow_area():
    cell = empty_cell()
    with pytest.raises(ValueError):
        dv.via_array(cell, "Via1", dv.box(0.0, 0.0, 2.0, 0.3))
    with pytest.raises(KeyError):
        dv.via_array(cell, "Via9", dv.box(0.0, 0.0, 2.0, 2.0))


def test_overlapping_stacks_keep_their_spacing():
    cell = empty_cell()
    dv.via_array(cell, "Via2", dv.box(0.0, 0.0, 2.0, 2.0))
    first = len(cuts(cell, "Via2"))
    dv.via_array(cell, "Via2", dv.box(0.7, 0.0, 2.7, 2.0))
    region = db.Region(cell.shapes(dv.layer(cell.layout(), "Via2")))
    assert len(cuts(cell, "Via2")) > first
    assert region.space_check(290).is_empty()


def test_via_stack_draws_every_level_in_either_order():
    for bottom, top in (("Metal1", "Metal4"), ("Metal4", "Metal1")):
        cell = empty_cell()
        dv.via_stack(cell, dv.box(0.0, 0.0, 1.0, 1.0), bottom, top)
        for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
            assert len(cuts(cell, metal)) == 1
        for via in ("Via1", "Via2", "Via3"):
            assert len(cuts(cell, via)) == 4
        assert cuts(cell, "Metal5") == [] and cuts(cell, "Via4") == []


# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------

def test_strap_width_follows_the_kit_limits():
    assert dv.strap_width(7.0) == 3500
    assert dv.strap_width(7.0, "Metal1") == 7000
    assert dv.strap_width(24.0, "TopMetal1") == 1640
    assert dv.strap_width(24.0, "TopMetal2") == 2000
    assert dv.strap_width(0.1) == 200
    assert dv.strap_width(0.301, "Metal2") % 5 == 0
