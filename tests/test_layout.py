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


# ----------------------------------------------------------------------------
# Drawn core and its DC sidecar
# ----------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]
LAYER_NUMBERS = {name: dv.LAYERS[name] for name in dv.METALS}


@pytest.fixture(scope="module")
def drawn_core(tmp_path_factory):
    """The core drawn afresh into a scratch folder, with its sidecar."""
    import json
    import os
    import subprocess

    folder = tmp_path_factory.mktemp("core")
    gds = folder / "pa_core.gds"
    environment = dict(os.environ, PA_CORE_GDS=str(gds),
                       KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pa_core.py")],
                         env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(gds))
    sidecar = json.loads(gds.with_suffix(".dc.json").read_text())
    return layout, layout.top_cell(), sidecar


def metal(layout, top, name):
    index = layout.find_layer(*LAYER_NUMBERS[name])
    return db.Region(top.begin_shapes_rec(index)).merged()


def um_box(values):
    return db.Box(*(dv.um(value) for value in values))


def test_sidecar_basis_follows_sizing(drawn_core):
    import sizing
    _, _, sidecar = drawn_core
    assert sidecar["cell"] == "pa_core"
    assert sidecar["basis"]["cell_ma"] == pytest.approx(sizing.CELL_MA, abs=1e-3)
    assert sidecar["basis"]["rise_pct"] == sizing.RISE_PCT
    assert sizing.CELL_MA == pytest.approx(23.9, abs=0.05)


def test_every_tap_pin_and_lead_is_well_formed(drawn_core):
    layout, top, sidecar = drawn_core
    names = [tap["name"] for tap in sidecar["taps"]]
    assert len(names) == len(set(names))
    for tap in sidecar["taps"]:
        assert set(tap) == {"name", "layer", "box", "current_ma", "contacts", "rppd_w_um"}
        x1, y1, x2, y2 = tap["box"]
        assert x2 > x1 and y2 > y1, tap["name"]
        covered = metal(layout, top, tap["layer"]) & db.Region(um_box(tap["box"]))
        assert covered.area() >= 0.9 * um_box(tap["box"]).area(), f"{tap['name']} is off its metal"
        if tap["rppd_w_um"] is not None:
            assert abs(tap["current_ma"]) / tap["rppd_w_um"] <= 1.2, tap["name"]
    for lead in sidecar["leads"]:
        assert lead["length_um"] > 0 and lead["width_um"] > 0, lead["name"]


def test_pins_are_wide_top_metal_at_the_edge(drawn_core):
    import sizing
    layout, top, sidecar = drawn_core
    edge = metal(layout, top, "Metal1").bbox().to_dtype(dv.DBU)
    pins = {}
    for pin in sidecar["pins"]:
        pins.setdefault(pin["name"], []).append(pin)
        assert pin["layer"] in ("TopMetal1", "TopMetal2")
        covered = metal(layout, top, pin["layer"]) & db.Region(um_box(pin["box"]))
        assert covered.area() == um_box(pin["box"]).area(), pin["name"]
        x1, y1, x2, y2 = pin["box"]
        assert min(abs(x1 - edge.left), abs(x2 - edge.right), abs(y1 - edge.bottom),
                   abs(y2 - edge.top)) < 0.01, f"{pin['name']} is not at the core's edge"
    assert {"gnd", "vcc", "out_a", "out_b"} <= set(pins)

    # each pin alone carries the whole of its net
    ground = -sum(tap["current_ma"] for tap in sidecar["taps"] if tap["current_ma"] < 0
                  and tap["name"].endswith(("ground",)))
    supply = sum(tap["current_ma"] for tap in sidecar["taps"] if tap["name"].endswith("vcc"))
    for name, current in (("gnd", ground), ("vcc", supply)):
        for pin in pins[name]:
            x1, y1, x2, y2 = pin["box"]
            span = max(x2 - x1, y2 - y1)
            assert span * sizing.LINE_MA_PER_UM[pin["layer"]] >= current, name


def test_inner_nets_balance(drawn_core):
    _, _, sidecar = drawn_core
    current = {tap["name"]: tap["current_ma"] for tap in sidecar["taps"]}
    for side in "ab":
        for k in (1, 2):
            emitter = [f"{side}_ce{k}_emitter", f"{side}_re{k}_low_emitter", f"{side}_re{k}_high_emitter"]
            assert sum(current[name] for name in emitter) == pytest.approx(0, abs=1e-3)
            assert current[f"{side}_ce{k}_ground"] == pytest.approx(current[f"{side}_ce{k}_emitter"], abs=1e-3)
            qref = [f"{side}_qref{k}_emitter", f"{side}_qref{k}_emitter_res"]
            assert sum(current[name] for name in qref) == pytest.approx(0, abs=1e-3)
        mid = [f"{side}_{device}{k}_{terminal}" for k in (1, 2)
               for device, terminal in (("ce", "collector"), ("cb", "emitter"))]
        assert sum(current[name] for name in mid) == pytest.approx(0, abs=1e-3)
    vcas = [name for name in current if "cb" in name and name.endswith("_base")]
    vcas += ["divider_vcas_top", "divider_vcas_bottom"]
    assert sum(current[name] for name in vcas) == pytest.approx(0, abs=1e-3)


def test_kelvin_drops_name_real_taps(drawn_core):
    _, _, sidecar = drawn_core
    names = {tap["name"] for tap in sidecar["taps"]}
    assert [drop["name"] for drop in sidecar["drops"]] == ["qref_a", "qref_b"]
    for drop in sidecar["drops"]:
        assert len(drop["from"]) == 2 and len(drop["to"]) == 2
        assert set(drop["from"]) | set(drop["to"]) <= names


def test_kelvin_strap_carries_no_other_ground(drawn_core):
    # The Qref ground heads and the CE ground strip are one net only through
    # the Kelvin strap, so the strap touches no ground metal but those.
    layout, top, sidecar = drawn_core
    taps = {tap["name"]: tap for tap in sidecar["taps"]}
    for side in "ab":
        start = um_box(taps[f"{side}_qref1_ground"]["box"])
        layers = [metal(layout, top, name) for name in ("Metal1", "Metal2", "Metal3")]
        vias = [db.Region(top.begin_shapes_rec(layout.find_layer(*dv.LAYERS[name]))).merged()
                for name in ("Via1", "Via2")]
        reached = [region.interacting(db.Region(start)) for region in layers]
        for _ in range(6):
            reached[1] = layers[1].interacting(reached[0] & vias[0]) + layers[1].interacting(reached[2] & vias[1]) + reached[1]
            reached[0] = layers[0].interacting(reached[1] & vias[0]) + reached[0]
            reached[2] = layers[2].interacting(reached[1] & vias[1]) + reached[2]
            reached = [region.merged() for region in reached]
        ground = um_box(taps[f"{side}_ce1_ground"]["box"])
        mirror_bus = um_box(taps[f"{side}_mirror_ground"]["box"])
        assert not (reached[0] & db.Region(ground)).is_empty()
        for region in reached:
            assert (region & db.Region(mirror_bus)).is_empty()

        # the only way up to the Metal4 ground sheet is through the cell's
        # own ground islands, inside the span of its emitter ground strip
        via3 = db.Region(top.begin_shapes_rec(layout.find_layer(*dv.LAYERS["Via3"])))
        strip = db.Region(db.Box(ground.left, ground.bottom - dv.um(2.0), ground.right, ground.top + dv.um(2.0)))
        assert not (via3 & reached[2]).is_empty()
        assert (via3 & reached[2] - strip).is_empty()


# ----------------------------------------------------------------------------
# RF leads, landings and labels
# ----------------------------------------------------------------------------

LEAD_NETS = {"out_a", "out_b", "cell_a", "cell_b", "common", "vcas_a", "vcas_b"}

# longest lead from the last capacitor tab to a landing, um
LEAD_LIMITS = {"out": 40.0, "cell": 20.0, "common": 30.0}


def other_side(name):
    swap = {"a": "b", "b": "a"}
    return "_".join(swap.get(word, word) for word in name.split("_"))


def test_leads_cover_every_net_and_mirror(drawn_core):
    _, _, sidecar = drawn_core
    leads = {lead["name"]: lead for lead in sidecar["leads"]}
    assert len(leads) == len(sidecar["leads"])
    for lead in leads.values():
        assert set(lead) == {"name", "net", "layer", "length_um", "width_um"}
        assert lead["layer"] in dv.METALS, lead["name"]
    assert {lead["net"] for lead in leads.values()} == LEAD_NETS
    for name, lead in leads.items():
        twin = leads[other_side(name)]
        assert twin["net"] == other_side(lead["net"])
        for key in ("layer", "length_um", "width_um"):
            assert twin[key] == lead[key], name


def test_leads_are_short(drawn_core):
    _, _, sidecar = drawn_core
    totals = {}
    for lead in sidecar["leads"]:
        # the riser lies between the capacitor tabs and is modelled, not judged
        if not lead["name"].endswith("_riser"):
            totals[lead["net"]] = totals.get(lead["net"], 0.0) + lead["length_um"]
    for net, total in totals.items():
        kind = net.split("_")[0]
        if kind in LEAD_LIMITS:
            assert total <= LEAD_LIMITS[kind], net

    # each CB base reaches its bypass within 10 um
    paths = {}
    for lead in sidecar["leads"]:
        if lead["net"].startswith("vcas"):
            base = "_".join(lead["name"].split("_")[:2])
            paths[base] = paths.get(base, 0.0) + lead["length_um"]
    assert sorted(paths) == ["a_cb1", "a_cb2", "b_cb1", "b_cb2"]
    assert max(paths.values()) <= 10.0


def labels(layout, top):
    found = {}
    for name in dv.METALS:
        index = layout.find_layer(dv.LAYERS[name][0], 25)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((name, shape.text.trans.disp))
    return found


def test_ports_and_landings_are_labelled(drawn_core):
    layout, top, sidecar = drawn_core
    found = labels(layout, top)
    for port in ("in_a", "in_b", "out_a", "out_b", "common", "rfout", "ena", "enb", "nbias", "vcc", "gnd"):
        assert port in found, port
    for pin in sidecar["pins"]:
        if pin["name"] in ("out_a", "out_b", "common"):
            area = um_box(pin["box"])
            assert any(layer == pin["layer"] and area.contains(point)
                       for layer, point in found[pin["name"]]), pin
    assert len([pin for pin in sidecar["pins"] if pin["name"] == "out_a"]) == 2
