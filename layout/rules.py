#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules.py   kit rules and DC current density of a drawn GDS
# ----------------------------------------------------------------------------

import argparse
import json
import sys
import time
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import klayout.db as db
import scipy.sparse as sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import MatrixRankWarning, splu

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sizing  # noqa: E402
from devices import LAYERS  # noqa: E402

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

# Sheet and cut resistances and the limits come from sizing.py, the kit's
# figures that the layout is drawn to. Lines under 0.36 um (Metal1) or 0.3 um
# (Metal2 to Metal5) are judged per um too, which is stricter than the fixed
# current the process specification allows them.
SHEETS = {metal: (sizing.SHEET_OHM[metal], sizing.LINE_MA_PER_UM[metal])
          for metal in sizing.SHEET_OHM}

# cut           below        above
STACK = {
    "Via1":    ("Metal1",    "Metal2"),
    "Via2":    ("Metal2",    "Metal3"),
    "Via3":    ("Metal3",    "Metal4"),
    "Via4":    ("Metal4",    "Metal5"),
    "TopVia1": ("Metal5",    "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}
CUTS = {cut: (*layers, sizing.CUT_OHM[cut], sizing.CUT_MA[cut]) for cut, layers in STACK.items()}

CONTACT_LIMIT = sizing.CUT_MA["Cont"]
CONT_SIZE     = 0.16    # um, Cnt.a
CONT_SPACE    = 0.18    # um, Cnt.b
RPPD_LIMIT    = sizing.RPPD_MA_PER_UM
MAX_CELL      = 1.0     # um, largest mesh cell
BALANCE       = 1e-3    # mA, a net without a pin must sum to less
RESIDUAL      = 1e-9    # relative residual of an accepted solve

# drops of the sidecar printed as figures
QREF_DROPS = {"qref_a": "qref_offset_a_mv", "qref_b": "qref_offset_b_mv"}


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
# DC sidecar
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Tap:
    name: str
    layer: str
    box: tuple              # um, in the top cell
    current: float          # mA, > 0 drawn out of the net's metal
    contacts: bool
    rppd_width: float       # um, or None


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    box: tuple


@dataclass(frozen=True)
class Drop:
    name: str
    sources: tuple          # tap names, mean voltage taken
    sinks: tuple


@dataclass
class Sidecar:
    cell: str
    basis: dict
    taps: dict
    pins: list
    excludes: list          # (name, box)
    drops: list


def as_box(value):
    x1, y1, x2, y2 = (float(number) for number in value)
    if not x1 < x2 or not y1 < y2:
        raise ValueError(f"box {list(value)} is empty or reversed")
    return (x1, y1, x2, y2)


def as_metal(value):
    if value not in SHEETS:
        raise ValueError(f"layer {value!r} is not a metal of the stack")
    return value


def read_sidecar(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
        taps = {}
        for item in data["taps"]:
            width = item["rppd_w_um"]
            tap = Tap(str(item["name"]), as_metal(item["layer"]), as_box(item["box"]),
                      float(item["current_ma"]), bool(item["contacts"]),
                      None if width is None else float(width))
            if tap.name in taps:
                raise ValueError(f"tap {tap.name} given twice")
            taps[tap.name] = tap
        pins = [Pin(str(item["name"]), as_metal(item["layer"]), as_box(item["box"]))
                for item in data["pins"]]
        excludes = [(str(item["name"]), as_box(item["box"])) for item in data["exclude"]]
        drops = [Drop(str(item["name"]), tuple(item["from"]), tuple(item["to"]))
                 for item in data["drops"]]
        basis = {"cell_ma": float(data["basis"]["cell_ma"]), "rise_pct": float(data["basis"]["rise_pct"])}
        sidecar = Sidecar(str(data["cell"]), basis, taps, pins, excludes, drops)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    except (KeyError, TypeError, ValueError) as error:
        raise RuleError(f"{path}: malformed ({type(error).__name__}: {error})") from None

    if not taps:
        raise RuleError(f"{path}: no taps")
    for drop in drops:
        if not drop.sources or not drop.sinks:
            raise RuleError(f"{path}: drop {drop.name} has an empty side")
        unknown = [name for name in drop.sources + drop.sinks if name not in taps]
        if unknown:
            raise RuleError(f"{path}: drop {drop.name} names unknown taps {', '.join(unknown)}")
    return sidecar


# ----------------------------------------------------------------------------
# Nets of the metal stack
# ----------------------------------------------------------------------------

def extract_nets(layout, top):
    """Connectivity of Metal1 to TopMetal2 through every via; flattens top in place."""
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in [*SHEETS, *CUTS]}
    for name in SHEETS:
        l2n.connect(layers[name])
    for cut, (below, above, _, _) in CUTS.items():
        l2n.connect(layers[cut])
        l2n.connect(layers[below], layers[cut])
        l2n.connect(layers[cut], layers[above])
    l2n.extract_netlist()
    return l2n, layers


def net_under(l2n, layers, layer, box, dbu):
    """The one net whose metal on layer lies in box, or None."""
    area = layers[layer] & db.Region(db.DBox(*box).to_itype(dbu))
    nets = {}
    for polygon in area.each_merged():
        for piece in polygon.decompose_convex():
            points = list(piece.each_point())
            inner = db.DPoint(sum(p.x for p in points) / len(points) * dbu,
                              sum(p.y for p in points) / len(points) * dbu)
            net = l2n.probe_net(layers[layer], inner)
            if net is not None:
                nets[net.cluster_id] = net
    if len(nets) > 1:
        names = ", ".join(sorted(net.expanded_name() for net in nets.values()))
        raise RuleError(f"{layer} in box {list(box)} holds more than one net ({names})")
    return next(iter(nets.values()), None)


# ----------------------------------------------------------------------------
# Mesh
# ----------------------------------------------------------------------------

def grid_lines(values, low, high, largest=MAX_CELL):
    """Sorted lines through values in [low, high], split to cells of at most largest."""
    values = np.asarray(values, dtype=float)
    lines = np.unique(np.round(values[(values >= low) & (values <= high)], 6))
    parts = [lines[:1]]
    for start, stop in zip(lines[:-1], lines[1:]):
        count = int(np.ceil((stop - start) / largest - 1e-9))
        parts.append(np.linspace(start, stop, count + 1)[1:])
    return np.concatenate(parts)


def inside_cells(edges, xs, ys):
    """Cells of the grid whose centre lies inside the polygon of edges (even-odd)."""
    x1, y1, x2, y2 = edges.T
    slanted = y1 != y2
    x1, y1, x2, y2 = x1[slanted], y1[slanted], x2[slanted], y2[slanted]
    low, high = np.minimum(y1, y2), np.maximum(y1, y2)
    centres = (xs[:-1] + xs[1:]) / 2
    inside = np.zeros((len(ys) - 1, len(xs) - 1), dtype=bool)
    for row, y in enumerate((ys[:-1] + ys[1:]) / 2):
        hit = (low < y) & (y < high)
        crossings = np.sort(x1[hit] + (y - y1[hit]) * (x2[hit] - x1[hit]) / (y2[hit] - y1[hit]))
        inside[row] = np.searchsorted(crossings, centres) % 2 == 1
    return inside


@dataclass
class Patch:
    """One merged polygon of one net on one metal, on its own rectilinear grid."""
    net: int
    layer: str
    xs: np.ndarray
    ys: np.ndarray
    nodes: np.ndarray       # node of each cell (row, column), -1 off the metal

    def locate(self, points):
        column = np.searchsorted(self.xs, points[:, 0], side="right") - 1
        row = np.searchsorted(self.ys, points[:, 1], side="right") - 1
        valid = (column >= 0) & (column < len(self.xs) - 1) & (row >= 0) & (row < len(self.ys) - 1)
        found = np.full(len(points), -1)
        found[valid] = self.nodes[row[valid], column[valid]]
        return found

    def overlap(self, box):
        """Nodes under box and the area of each inside it."""
        x1, y1, x2, y2 = box
        width = np.clip(np.minimum(self.xs[1:], x2) - np.maximum(self.xs[:-1], x1), 0, None)
        height = np.clip(np.minimum(self.ys[1:], y2) - np.maximum(self.ys[:-1], y1), 0, None)
        area = height[:, None] * width[None, :]
        chosen = (area > 0) & (self.nodes >= 0)
        return self.nodes[chosen], area[chosen]


@dataclass
class Mesh:
    patches: list = field(default_factory=list)
    count: int = 0
    faces: list = field(default_factory=list)       # layer, node a, node b, siemens, x, y, width
    cuts: list = field(default_factory=list)        # layer, node below, node above, siemens, points

    def add_patch(self, net, layer, polygon, boxes, dbu):
        edges = np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y]
                          for edge in polygon.each_edge()], dtype=float) * dbu
        low, high = edges.min(axis=0), edges.max(axis=0)
        x_low, x_high = min(low[0], low[2]), max(high[0], high[2])
        y_low, y_high = min(low[1], low[3]), max(high[1], high[3])
        xs = grid_lines(np.r_[edges[:, 0], boxes[:, 0], boxes[:, 2]], x_low, x_high)
        ys = grid_lines(np.r_[edges[:, 1], boxes[:, 1], boxes[:, 3]], y_low, y_high)
        inside = inside_cells(edges, xs, ys)

        nodes = np.full(inside.shape, -1)
        nodes[inside] = self.count + np.arange(inside.sum())
        self.count += int(inside.sum())
        patch = Patch(net, layer, xs, ys, nodes)
        self.patches.append(patch)
        dx, dy = np.diff(xs), np.diff(ys)
        cx, cy = (xs[:-1] + xs[1:]) / 2, (ys[:-1] + ys[1:]) / 2

        # faces between neighbours along x, then along y
        sheet = SHEETS[layer][0]
        a, b = nodes[:, :-1], nodes[:, 1:]
        joined = (a >= 0) & (b >= 0)
        rows, columns = np.nonzero(joined)
        conductance = dy[rows] / (sheet * (dx[columns] + dx[columns + 1]) / 2)
        self.faces.append((layer, a[joined], b[joined], conductance, xs[columns + 1], cy[rows], dy[rows]))
        a, b = nodes[:-1, :], nodes[1:, :]
        joined = (a >= 0) & (b >= 0)
        rows, columns = np.nonzero(joined)
        conductance = dx[columns] / (sheet * (dy[rows] + dy[rows + 1]) / 2)
        self.faces.append((layer, a[joined], b[joined], conductance, cx[columns], ys[rows + 1], dx[columns]))

    def add_cuts(self, layer, a, b, points):
        self.cuts.append((layer, a, b, np.full(len(a), 1.0 / CUTS[layer][2]), points))

    def links(self):
        joined = [item[1:4] for item in self.faces + self.cuts]
        return [np.concatenate([part[k] for part in joined]) for k in range(3)]


def find_nodes(patches, points):
    """The node under each point among patches, -1 where none is."""
    found = np.full(len(points), -1)
    for patch in patches:
        missing = found < 0
        if not missing.any():
            break
        found[missing] = patch.locate(points[missing])
    return found


def build_mesh(layout, l2n, layers, nets, boxes):
    """Mesh of every metal of the nets, joined through their via cuts."""
    dbu = layout.dbu
    mesh = Mesh()
    for index, net in enumerate(nets):
        for layer in SHEETS:
            metal = l2n.shapes_of_net(net, layers[layer], True)
            metal.merge()
            for polygon in metal.each():
                mesh.add_patch(index, layer, polygon, boxes, dbu)
    by_layer = {(index, layer): [] for index in range(len(nets)) for layer in SHEETS}
    for patch in mesh.patches:
        by_layer[patch.net, patch.layer].append(patch)

    for index, net in enumerate(nets):
        for cut, (below, above, _, _) in CUTS.items():
            shapes = l2n.shapes_of_net(net, layers[cut], True)
            if shapes.is_empty():
                continue
            points = np.array([[polygon.bbox().center().x, polygon.bbox().center().y]
                               for polygon in shapes.each()], dtype=float) * dbu
            lower = find_nodes(by_layer[index, below], points)
            upper = find_nodes(by_layer[index, above], points)
            stray = (lower < 0) | (upper < 0)
            if stray.any():
                x, y = points[np.argmax(stray)]
                raise RuleError(f"{cut} cut at ({x:.3f}, {y:.3f}) um lies off its {below} or {above}")
            mesh.add_cuts(cut, lower, upper, points)
    return mesh, by_layer


# ----------------------------------------------------------------------------
# DC solve
# ----------------------------------------------------------------------------

@dataclass
class Place:
    margin: float
    layer: str
    x: float
    y: float
    node: int
    about: str


@dataclass
class Solution:
    nodes: int
    nets: int
    cuts: int
    seconds: float
    places: dict            # least margin on each layer, cut and device kind
    tap_volts: dict         # mV
    drops: dict             # mV, signed


def spread(tap, patches):
    nodes, areas = [], []
    for patch in patches:
        found, area = patch.overlap(tap.box)
        nodes.append(found)
        areas.append(area)
    nodes, areas = np.concatenate(nodes), np.concatenate(areas)
    if not len(nodes):
        raise RuleError(f"{tap.name}: no {tap.layer} of its net inside its box")
    return nodes, areas / areas.sum()


def inside_any(boxes, x, y):
    hit = np.zeros(len(x), dtype=bool)
    for x1, y1, x2, y2 in boxes:
        hit |= (x > x1) & (x < x2) & (y > y1) & (y < y2)
    return hit


def contact_cuts(layout, top):
    """Centre and square-cut count of every Cont shape, in um.

    A contact bar counts as the square cuts that would fit along it at the
    kit's size and space, the cautious reading of a limit given per contact.
    """
    index = layout.find_layer(*LAYERS["Cont"])
    if index is None:
        return np.zeros((0, 3))
    rows = []
    for shape in db.Region(top.begin_shapes_rec(index)).each():
        box = shape.bbox()
        length = max(box.width(), box.height()) * layout.dbu
        count = max(1, int(np.floor((length + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-6)))
        rows.append((box.center().x * layout.dbu, box.center().y * layout.dbu, count))
    return np.array(rows, dtype=float).reshape(-1, 3)


def attach(l2n, layers, sidecar, dbu):
    """Nets that hold taps, the net of each tap, and the pins on those nets."""
    nets, index = [], {}
    tap_net = {}
    for tap in sidecar.taps.values():
        net = net_under(l2n, layers, tap.layer, tap.box, dbu)
        if net is None:
            raise RuleError(f"tap {tap.name} lies on no {tap.layer}")
        if net.cluster_id not in index:
            index[net.cluster_id] = len(nets)
            nets.append(net)
        tap_net[tap.name] = index[net.cluster_id]
    pin_net = []
    for pin in sidecar.pins:
        net = net_under(l2n, layers, pin.layer, pin.box, dbu)
        if net is None:
            raise RuleError(f"pin {pin.name} lies on no {pin.layer}")
        if net.cluster_id in index:
            pin_net.append((pin, index[net.cluster_id]))
    return nets, tap_net, pin_net


def solve_nodes(laplacian, injected, free):
    volts = np.zeros(len(injected))
    system = laplacian[free][:, free].tocsc()
    # The system is symmetric and diagonally dominant, so a symmetric ordering
    # without pivoting keeps the fill, time and memory of a sheet of metal low.
    with warnings.catch_warnings():
        warnings.simplefilter("error", MatrixRankWarning)
        try:
            factors = splu(system, permc_spec="MMD_AT_PLUS_A", diag_pivot_thresh=0.0,
                           options={"SymmetricMode": True})
            volts[free] = factors.solve(injected[free])
        except (MatrixRankWarning, RuntimeError) as error:
            raise RuleError(f"DC solve failed ({error})") from None
    residual = np.linalg.norm(system @ volts[free] - injected[free])
    if not np.all(np.isfinite(volts)) or residual > RESIDUAL * max(np.linalg.norm(injected), 1e-12):
        raise RuleError(f"DC solve did not converge (residual {residual:.3g} mA)")
    return volts


def judge(mesh, volts, sidecar, shares, contacts):
    """Least margin on each metal, each cut layer, the contacts and the rppd."""
    places = {}
    def keep(place):
        if place.layer not in places or place.margin < places[place.layer].margin:
            places[place.layer] = place
    excluded = [box for _, box in sidecar.excludes]

    # metal faces
    for layer, a, b, conductance, x, y, width in mesh.faces:
        if not len(a):
            continue
        current = np.abs(conductance * (volts[a] - volts[b]))
        limit = SHEETS[layer][1]
        with np.errstate(divide="ignore"):
            margins = limit * width / current
        margins[inside_any(excluded, x, y)] = np.inf
        worst = int(np.argmin(margins))
        keep(Place(margins[worst], layer, x[worst], y[worst], a[worst],
                   f"{current[worst] / width[worst]:.3f} mA/um against {limit:g}"))

    # via cuts
    for cut, a, b, conductance, points in mesh.cuts:
        current = np.abs(conductance * (volts[a] - volts[b]))
        limit = CUTS[cut][3]
        with np.errstate(divide="ignore"):
            margins = limit / current
        margins[inside_any(excluded, points[:, 0], points[:, 1])] = np.inf
        worst = int(np.argmin(margins))
        keep(Place(margins[worst], cut, points[worst, 0], points[worst, 1], a[worst],
                   f"{current[worst]:.3f} mA a cut against {limit:g}"))

    # contacts and rppd under taps
    for tap in sidecar.taps.values():
        x, y = (tap.box[0] + tap.box[2]) / 2, (tap.box[1] + tap.box[3]) / 2
        node = shares[tap.name][0][0]
        current = abs(tap.current)
        if tap.contacts:
            count = int(contacts[inside_any([tap.box], contacts[:, 0], contacts[:, 1]), 2].sum())
            if not count:
                raise RuleError(f"tap {tap.name} counts contacts, but none lies inside its box")
            margin = CONTACT_LIMIT * count / current if current else np.inf
            keep(Place(margin, "Cont", x, y, node,
                       f"{current / count:.3f} mA a contact over {count} against {CONTACT_LIMIT:g}"))
        if tap.rppd_width is not None:
            margin = RPPD_LIMIT * tap.rppd_width / current if current else np.inf
            keep(Place(margin, "rppd", x, y, node,
                       f"{current / tap.rppd_width:.3f} mA/um against {RPPD_LIMIT:g}"))
    if not any(np.isfinite(place.margin) for place in places.values()):
        raise RuleError("no current flows anywhere judged")
    return places


def solve_dc(layout, top, sidecar):
    """Voltages of every tap net and the least current-density margins."""
    started = time.process_time()
    contacts = contact_cuts(layout, top)
    l2n, layers = extract_nets(layout, top)
    nets, tap_net, pin_net = attach(l2n, layers, sidecar, layout.dbu)
    boxes = np.array([tap.box for tap in sidecar.taps.values()] + [pin.box for pin in sidecar.pins]
                     + [box for _, box in sidecar.excludes], dtype=float)
    mesh, by_layer = build_mesh(layout, l2n, layers, nets, boxes)

    # conductance matrix
    a, b, g = mesh.links()
    adjacency = sparse.coo_matrix((np.r_[g, g], (np.r_[a, b], np.r_[b, a])),
                                  shape=(mesh.count, mesh.count)).tocsr()
    laplacian = (sparse.diags(np.asarray(adjacency.sum(axis=1)).ravel()) - adjacency).tocsr()
    _, component = connected_components(adjacency, directed=False)

    # injections and held nodes
    injected = np.zeros(mesh.count)
    shares, part = {}, {}
    for tap in sidecar.taps.values():
        nodes, weights = spread(tap, by_layer[tap_net[tap.name], tap.layer])
        shares[tap.name] = (nodes, weights)
        part[tap.name] = component[nodes[0]]
        np.add.at(injected, nodes, -tap.current * weights)
    held = np.zeros(mesh.count, dtype=bool)
    for pin, index in pin_net:
        for patch in by_layer[index, pin.layer]:
            held[patch.overlap(pin.box)[0]] = True
    pinned = set(component[held])

    # A net without a pin floats: it must balance, and one tap is taken as 0 V.
    active = set(part.values())
    for floating in active - pinned:
        names = [name for name in sidecar.taps if part[name] == floating]
        balance = injected[component == floating].sum()
        if abs(balance) > BALANCE:
            raise RuleError(f"the net of {', '.join(names)} has no pin and its taps sum to {-balance:.4f} mA")
        held[shares[names[0]][0][0]] = True

    volts = solve_nodes(laplacian, injected, np.isin(component, list(active)) & ~held)
    places = judge(mesh, volts, sidecar, shares, contacts)

    # tap voltages and drops
    tap_volts = {name: float(volts[nodes] @ weights) for name, (nodes, weights) in shares.items()}
    drops = {}
    for drop in sidecar.drops:
        parts = {part[name] for name in drop.sources + drop.sinks}
        if len(parts) > 1 and not parts <= pinned:
            raise RuleError(f"drop {drop.name} spans nets that are not all held by a pin")
        drops[drop.name] = (np.mean([tap_volts[name] for name in drop.sources])
                            - np.mean([tap_volts[name] for name in drop.sinks]))

    # taps on the same net nearest each place
    for place in places.values():
        nearby = [tap for tap in sidecar.taps.values() if part[tap.name] == component[place.node]]
        nearby.sort(key=lambda tap: np.hypot((tap.box[0] + tap.box[2]) / 2 - place.x,
                                             (tap.box[1] + tap.box[3]) / 2 - place.y))
        place.about += ", near " + ", ".join(tap.name for tap in nearby[:3])
    return Solution(mesh.count, len(nets), sum(len(cut[1]) for cut in mesh.cuts),
                    time.process_time() - started, places, tap_volts, drops)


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


def measure(path, netlist=None, dc=None):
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
    if dc is not None:
        measure_dc(path, dc)
    return distance, least


def measure_dc(path, sidecar_path):
    sidecar = read_sidecar(sidecar_path)
    layout, top = open_top(path)
    if sidecar.cell != top.name:
        raise RuleError(f"{sidecar_path}: written for {sidecar.cell}, the layout is {top.name}")
    missing = [name for name in QREF_DROPS if name not in {drop.name for drop in sidecar.drops}]
    if missing:
        raise RuleError(f"{sidecar_path}: no drop {', '.join(missing)}")
    solution = solve_dc(layout, top, sidecar)

    ranked = sorted(solution.places.values(), key=lambda place: place.margin)
    print(f"em_margin_min = {ranked[0].margin:.3f}")
    for place in ranked:
        print(f"# {place.layer}: margin {place.margin:.3f} at ({place.x:.2f}, {place.y:.2f}) um, {place.about}")
    print(f"# currents for {sidecar.basis['cell_ma']:g} mA a cell, {sidecar.basis['rise_pct']:g} % rise under drive")

    for name, figure in QREF_DROPS.items():
        print(f"{figure} = {abs(solution.drops[name]):.4f}")
    print(f"qref_offset_max_mv = {max(abs(solution.drops[name]) for name in QREF_DROPS):.4f}")
    for name, value in solution.drops.items():
        if name not in QREF_DROPS:
            print(f"# drop {name}: {value:.4f} mV")
    for name, value in solution.tap_volts.items():
        print(f"# tap {name}: {value:.4f} mV")
    print(f"# dc mesh of {solution.nets} nets: {solution.nodes} nodes, {solution.cuts} via cuts, "
          f"{solution.seconds:.1f} s of CPU")
    return solution


def main(argv=None):
    parser = argparse.ArgumentParser(description="kit rules and DC current density of a GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--netlist", type=Path, help="extracted netlist of the same cell")
    parser.add_argument("--dc", type=Path, help="sidecar of taps, pins and drops for the DC solve")
    args = parser.parse_args(argv)
    try:
        measure(args.gds, args.netlist, args.dc)
    except RuleError as error:
        print(f"rules failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
