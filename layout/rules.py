#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules.py   substrate-tie distance and wide-line spacing on a GDS
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and limits
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_DISTANCE = 20.0     # um, LU.b
SAMPLE_PITCH = 0.25     # um, grid over each N+ area


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width: float        # um, a line wider than this is wide
    run: float          # um, parallel run above this counts
    space: float        # um, least space beside such a line


METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

WIDE_RULES = [WideRule("M1.e", METALS["Metal1"], 0.30, 1.0, 0.22),
              WideRule("M1.f", METALS["Metal1"], 10.0, 10.0, 0.60)]
for number, metal in enumerate(("Metal2", "Metal3", "Metal4", "Metal5"), start=2):
    WIDE_RULES += [WideRule(f"M{number}.e", METALS[metal], 0.39, 1.0, 0.24),
                   WideRule(f"M{number}.f", METALS[metal], 10.0, 10.0, 0.60)]
WIDE_RULES.append(WideRule("TM2.bR", METALS["TopMetal2"], 5.0, 50.0, 5.0))

SEARCH = 2.0            # um past each space where neighbours are looked for


class RuleError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def open_top(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    if tops[0].bbox().empty():
        raise RuleError(f"{path}: the top cell is empty")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


# ----------------------------------------------------------------------------
# LU.b, N+ active outside a well to the nearest substrate tie
# ----------------------------------------------------------------------------

def sample_points(polygons, pitch):
    """Vertices, edge points and an inner grid of each polygon, in its own units."""
    points = []
    for polygon in polygons:
        hull = [(point.x, point.y) for point in polygon.each_point_hull()]
        for (x0, y0), (x1, y1) in zip(hull, hull[1:] + hull[:1]):
            count = max(1, int(np.ceil(np.hypot(x1 - x0, y1 - y0) / pitch)))
            for share in np.arange(count) / count:
                points.append((x0 + share * (x1 - x0), y0 + share * (y1 - y0)))
        box = polygon.bbox()
        for x in np.arange(box.left + pitch / 2, box.right, pitch):
            for y in np.arange(box.bottom + pitch / 2, box.top, pitch):
                if polygon.inside(db.Point(int(round(x)), int(round(y)))):
                    points.append((x, y))
    return np.array(points, dtype=float).reshape(-1, 2)


def distance_to_edges(points, edges):
    """Distance from each point to the nearest of the edges, all in um."""
    start, end = edges[:, 0:2], edges[:, 2:4]
    span = end - start
    length2 = np.maximum((span**2).sum(axis=1), 1e-12)
    nearest = np.full(len(points), np.inf)
    for chunk in range(0, len(points), 2000):
        part = points[chunk:chunk + 2000, None, :]
        share = np.clip(((part - start) * span).sum(axis=2) / length2, 0, 1)
        foot = start + share[..., None] * span
        nearest[chunk:chunk + 2000] = np.sqrt(((part - foot)**2).sum(axis=2)).min(axis=1)
    return nearest


def tie_distance(layout, top, pitch=SAMPLE_PITCH):
    """Largest distance from any part of N+ active outside a well to a substrate tie."""
    chip = db.Region(top.bbox())
    pwell = chip - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL)
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    n_active = (activ - (psd + region(layout, top, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    if n_active.is_empty():
        raise RuleError("no N+ active outside a well: nothing to measure")
    if ties.is_empty():
        raise RuleError("no substrate tie in the layout")

    scale = layout.dbu
    points = sample_points(n_active.each(), pitch / scale) * scale
    edges = np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y]
                      for edge in ties.edges().each()], dtype=float) * scale
    distances = distance_to_edges(points, edges)
    worst = int(np.argmax(distances))
    return float(distances[worst]), tuple(points[worst])


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def spacing_margin(layout, top, rule):
    """Least space beside a wide line less the rule's space, with its place."""
    metal = region(layout, top, rule.layer)
    if metal.is_empty():
        return None
    half = int(round(rule.width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None

    search = int(round((rule.space + SEARCH) / layout.dbu))
    run = int(round(rule.run / layout.dbu)) + 1
    # Unshielded, because the wide part lies inside the metal and its own
    # edges would otherwise shield every pair of wide lines.
    pairs = metal.separation_check(wide, search, False, db.Region.Projection, None, run, None, False)
    if pairs.is_empty():
        return SEARCH, None
    least = min(pairs.each(), key=lambda pair: pair.distance())
    place = least.bbox().center()
    return (least.distance() * layout.dbu - rule.space,
            (place.x * layout.dbu, place.y * layout.dbu))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def check_netlist(path, name):
    """The netlist signed off must hold the subcircuit of the layout measured here."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: missing")
    for line in path.read_text().splitlines():
        words = line.lower().split()
        if len(words) > 1 and words[0] == ".subckt" and words[1] == name.lower():
            return
    raise RuleError(f"{path}: no subcircuit {name}, so the layout is not this circuit's")


def measure(path, netlist=None):
    layout, top = open_top(path)
    if netlist is not None:
        check_netlist(netlist, top.name)
    distance, where = tie_distance(layout, top)
    print(f"tie_distance_max_um = {distance:.3f}")
    print(f"# farthest N+ point at ({where[0]:.2f}, {where[1]:.2f}) um, limit {TIE_DISTANCE:g} um")

    least = None
    for rule in WIDE_RULES:
        result = spacing_margin(layout, top, rule)
        if result is None:
            print(f"# {rule.name}: no line over {rule.width:g} um")
            continue
        margin, place = result
        if place is None:
            print(f"# {rule.name}: no neighbour within {rule.space + SEARCH:g} um of a wide line")
        else:
            print(f"# {rule.name}: margin {margin:.3f} um at ({place[0]:.2f}, {place[1]:.2f}) um")
        least = margin if least is None else min(least, margin)
    if least is None:
        raise RuleError("no wide line on any metal: nothing to measure")
    print(f"spacing_margin_min_um = {least:.3f}")
    return distance, least


def main(argv=None):
    parser = argparse.ArgumentParser(description="substrate-tie distance and wide-line spacing")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--netlist", type=Path, help="extracted netlist of the same cell")
    args = parser.parse_args(argv)
    try:
        measure(args.gds, args.netlist)
    except RuleError as error:
        print(f"rules failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
