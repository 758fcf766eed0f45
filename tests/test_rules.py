# ----------------------------------------------------------------------------
# test_rules.py   known layouts for the kit rule and DC script
# ----------------------------------------------------------------------------

import json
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


# ----------------------------------------------------------------------------
# DC solve
# ----------------------------------------------------------------------------

M1, M2, VIA1, CONT = (rules.LAYERS[name] for name in ("Metal1", "Metal2", "Via1", "Cont"))
R_M1, R_M2, R_VIA1 = 0.110, 0.088, 9.0     # ohm/sq and ohm/cut, typical


def tap(name, layer, box, current, contacts=False, rppd=None):
    return {"name": name, "layer": layer, "box": list(box), "current_ma": current,
            "contacts": contacts, "rppd_w_um": rppd}


def write_sidecar(path, taps, pins=(), drops=(), exclude=(), cell="top"):
    data = {"cell": cell, "basis": {"cell_ma": 1.0, "rise_pct": 0.0, "note": "test"},
            "taps": taps, "pins": [{"name": name, "layer": layer, "box": list(box)} for name, layer, box in pins],
            "exclude": [{"name": name, "box": list(box)} for name, box in exclude],
            "drops": [{"name": name, "from": list(high), "to": list(low)} for name, high, low in drops],
            "leads": []}
    path.write_text(json.dumps(data))
    return path


def solve(tmp_path, shapes, taps, pins=(), drops=(), exclude=()):
    layout, top = rules.open_top(write_layout(tmp_path / "dc.gds", shapes))
    sidecar = rules.read_sidecar(write_sidecar(tmp_path / "dc.json", taps, pins, drops, exclude))
    return rules.solve_dc(layout, top, sidecar)


def strap(current, width=2.0, length=20.0):
    """Metal2 strap: a load tap at x = 0, the pin and a sense tap at the far end."""
    end = (length - 0.2, 0, length, width)
    taps = [tap("load", "Metal2", (0, 0, 0.2, width), current), tap("far", "Metal2", end, 0.0)]
    return {M2: [(0, 0, length, width)]}, taps, [("gnd", "Metal2", end)], [("strap", ["load"], ["far"])]


def test_straight_strap(tmp_path):
    shapes, taps, pins, drops = strap(2.5)
    solution = solve(tmp_path, shapes, taps, pins, drops)
    # spreading over the 0.2 um tap adds a third of its length
    squares = (19.6 + 0.2 / 3) / 2.0
    assert solution.drops["strap"] == pytest.approx(-2.5 * R_M2 * squares, rel=0.02)
    assert solution.places["Metal2"].margin == pytest.approx(2.0 * 2.0 / 2.5, rel=1e-3)


@pytest.mark.parametrize("cuts", [4, 8])
def test_via_array_carries_its_share_a_cut(tmp_path, cuts):
    columns = [9.7, 10.3] if cuts == 4 else [9.55, 9.85, 10.15, 10.45]
    vias = [(x - 0.095, y - 0.095, x + 0.095, y + 0.095) for x in columns for y in (0.7, 1.3)]
    shapes = {M1: [(0, 0, 10.8, 2)], M2: [(9.2, 0, 20, 2)], VIA1: vias}
    end = (19.8, 0, 20, 2)
    taps = [tap("load", "Metal1", (0, 0, 0.2, 2), 1.6), tap("far", "Metal2", end, 0.0)]
    solution = solve(tmp_path, shapes, taps, [("gnd", "Metal2", end)], [("stack", ["load"], ["far"])])

    assert solution.places["Via1"].margin == pytest.approx(0.4 / (1.6 / cuts), rel=0.02)
    resistance = R_M1 * (10.0 - 0.1) / 2 + R_VIA1 / cuts + R_M2 * (19.8 - 10.0) / 2
    assert solution.drops["stack"] == pytest.approx(-1.6 * resistance, rel=0.03)
    assert solution.places["Metal1"].margin == pytest.approx(2.0 / 1.6, rel=1e-3)


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("into_narrow", [True, False])
def test_least_margin_sits_where_the_strap_narrows(tmp_path, wide_first, into_narrow):
    wide, narrow = (0, 0, 10, 6), (10, 2.5, 20, 3.5)
    wide_end, narrow_end = (0, 0, 0.2, 6), (19.8, 2.5, 20, 3.5)
    load, pin = (wide_end, narrow_end) if into_narrow else (narrow_end, wide_end)
    shapes = {M2: [wide, narrow] if wide_first else [narrow, wide]}
    solution = solve(tmp_path, shapes, [tap("load", "Metal2", load, 1.0)], [("gnd", "Metal2", pin)])
    least = solution.places["Metal2"]
    assert least.margin == pytest.approx(2.0 * 1.0 / 1.0, rel=1e-3)
    assert least.x >= 10.0 - 1e-6


def test_exclude_box_conducts_but_is_not_judged(tmp_path):
    shapes = {M2: [(0, 0, 10, 6), (10, 2.5, 20, 3.5)]}
    taps = [tap("load", "Metal2", (0, 0, 0.2, 6), 1.0)]
    pins = [("gnd", "Metal2", (19.8, 2.5, 20, 3.5))]
    solution = solve(tmp_path, shapes, taps, pins, exclude=[("device", (9.5, 2, 20.5, 4))])
    assert solution.places["Metal2"].x <= 9.5
    assert solution.places["Metal2"].margin > 2.0


KELVIN_SMALL, KELVIN_LARGE = -0.5, -10.0


def kelvin(tmp_path, land):
    """A large current along a shared strap and a small one down its own strap landing at x = land."""
    shapes = {M2: [(-2, 0, 40, 2), (land, 2, land + 1, 22)]}
    taps = [tap("ce", "Metal2", (0, 0, 0.2, 2), KELVIN_LARGE),
            tap("qref", "Metal2", (land, 21.8, land + 1, 22), KELVIN_SMALL)]
    pins = [("gnd", "Metal2", (39.8, 0, 40, 2))]
    return solve(tmp_path, shapes, taps, pins, [("qref_a", ["qref"], ["ce"])]).drops["qref_a"]


def test_kelvin_return_sees_only_its_own_strap(tmp_path):
    # 19.8 squares of own strap, about half a square to turn into the shared
    # one, and 1.6 um of the 2 um stub back to the tap
    own = -KELVIN_SMALL * R_M2 * (19.8 + 0.5 + 0.8)
    assert kelvin(tmp_path, -2.0) == pytest.approx(own, rel=0.05)


def test_shared_return_shows_the_large_current(tmp_path):
    own = -KELVIN_SMALL * R_M2 * 19.8
    shared = -KELVIN_LARGE * R_M2 * (30.5 - 0.1) / 2
    assert kelvin(tmp_path, 30.0) == pytest.approx(own - shared, rel=0.05)


@pytest.mark.parametrize("bar", [False, True])
def test_contacts_and_rppd_under_a_tap(tmp_path, bar):
    # one 1.86 um bar holds the six square cuts that fit along it
    cuts = [(1.7, 0.3, 1.86, 2.16)] if bar else [(0.3 + 0.34 * k, 0.3, 0.46 + 0.34 * k, 0.46) for k in range(6)]
    shapes = {M1: [(0, 0, 4, 4)], CONT: cuts}
    taps = [tap("device", "Metal1", (0, 0, 4, 2.5), 1.5, contacts=True, rppd=1.0)]
    solution = solve(tmp_path, shapes, taps, [("gnd", "Metal1", (0, 3.8, 4, 4))])
    assert solution.places["Cont"].margin == pytest.approx(0.3 * 6 / 1.5, rel=1e-6)
    assert solution.places["rppd"].margin == pytest.approx(1.2 * 1.0 / 1.5, rel=1e-6)


def test_balanced_net_without_pin(tmp_path):
    shapes = {M2: [(0, 0, 20, 2)]}
    taps = [tap("sink", "Metal2", (0, 0, 0.2, 2), 1.0), tap("source", "Metal2", (19.8, 0, 20, 2), -1.0)]
    solution = solve(tmp_path, shapes, taps, drops=[("across", ["source"], ["sink"])])
    assert solution.drops["across"] == pytest.approx(1.0 * R_M2 * (19.6 + 0.4 / 3) / 2, rel=0.02)


def test_dc_inputs_that_cannot_run_fail(tmp_path):
    shapes, taps, pins, drops = strap(1.0)
    gds = write_layout(tmp_path / "s.gds", shapes)
    layout, top = rules.open_top(gds)

    def fails(taps=taps, pins=pins, drops=drops, shapes=None):
        path = write_sidecar(tmp_path / "bad.json", taps, pins, drops)
        with pytest.raises(rules.RuleError):
            target = gds if shapes is None else write_layout(tmp_path / "b.gds", shapes)
            rules.solve_dc(*rules.open_top(target), rules.read_sidecar(path))

    with pytest.raises(rules.RuleError):
        rules.read_sidecar(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "top", "taps": [')
    with pytest.raises(rules.RuleError):
        rules.read_sidecar(garbled)
    garbled.write_text(json.dumps({"cell": "top", "taps": []}))
    with pytest.raises(rules.RuleError):
        rules.read_sidecar(garbled)

    far = taps[1]
    fails(taps=taps + [tap("stray", "Metal2", (30, 0, 31, 2), 0.1)])
    fails(taps=[tap("load", "Metal3", (0, 0, 0.2, 2), 1.0), far])
    fails(drops=[("strap", ["load"], ["nowhere"])])
    fails(pins=[])
    fails(taps=taps + [tap("load", "Metal2", (5, 0, 6, 2), 0.1)])
    fails(shapes={M2: [(0, 0, 20, 2), (0, 3, 20, 5)]},
          taps=[tap("load", "Metal2", (0, 0, 0.2, 5), 1.0), far])
    fails(taps=[tap("load", "Metal2", (0, 0, 0.2, 2), 1.0, contacts=True), far])
    # a drop between two nets, one of them held by no pin
    fails(shapes={M2: [(0, 0, 20, 2), (0, 3, 20, 5)]},
          taps=taps + [tap("a", "Metal2", (0, 3, 1, 5), 1.0), tap("b", "Metal2", (19, 3, 20, 5), -1.0)],
          drops=[("mixed", ["a"], ["load"])])


def test_command_line_prints_the_dc_figures(tmp_path, capsys):
    shapes, taps, pins, _ = strap(2.5)
    shapes.update({rules.ACTIV: TIE + [(10, 10, 12, 11)], rules.PSD: TIE})
    gds = write_layout(tmp_path / "c.gds", shapes)
    drops = [("qref_a", ["load"], ["far"]), ("qref_b", ["far"], ["load"])]
    sidecar = write_sidecar(tmp_path / "c.json", taps, pins, drops)
    assert rules.main([str(gds), "--dc", str(sidecar)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line and not line.startswith("#"))
    assert float(figures["em_margin_min"]) == pytest.approx(1.6, rel=1e-3)
    drop = 2.5 * R_M2 * (19.6 + 0.2 / 3) / 2
    for name in ("qref_offset_a_mv", "qref_offset_b_mv", "qref_offset_max_mv"):
        assert float(figures[name]) == pytest.approx(drop, rel=0.02)

    assert rules.main([str(gds), "--dc", str(tmp_path / "none.json")]) == 1
    write_sidecar(sidecar, taps, pins, drops[:1])
    assert rules.main([str(gds), "--dc", str(sidecar)]) == 1
    write_sidecar(sidecar, taps, pins, drops, cell="other")
    assert rules.main([str(gds), "--dc", str(sidecar)]) == 1
