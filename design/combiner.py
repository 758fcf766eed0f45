#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# combiner.py   lumped Wilkinson combiner values and cap_cmim sizes
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import sizing  # noqa: E402

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

Z0            = 50.0
F0            = 5e9
BAND          = (4.5e9, 5.5e9)
CAP_SPREAD    = (0.9, 1.0, 1.1)
BAND_POINTS   = 41

# coupling rule, judged on the isolation bench at its worst corner
ISOLATION_FLOOR = 11.0        # dB, 1 dB over the limit, for extraction
K_FLOOR         = 0.30
K_GRID          = np.round(np.arange(0.30, 0.701, 0.05), 2)
CORNERS         = ("tt", "ss_cold", "ss_hot", "ff_cold")

# inductor models, as in circuits/inductors.spice
Q             = 10.0
COIL_RDC      = 0.3
LFEED         = 3.0e-9
LFEED_RDC     = 0.3
LCELL_RDC     = 0.3

# cell load line
# Each branch and the common shunt form an L-match from the branch's share of
# the output down to RCELL. The collector resonator's loss and the cell's own
# output conductance take the collector to 37 to 44 ohm over the corners.
RCELL         = 50.0          # ohm, the network's part at each collector
CP            = 1.28e-12      # collector shunt with the cell and wiring loads
CBLOCK        = 10e-12        # DC block at the ground end of Lcell

# A shunt capacitance at the collector alone makes the match a low-pass pi,
# and the gain then peaks near 2 GHz. Lcell resonates the collector shunt at
# f0, so the match is band-pass and the shunt still shorts 10 GHz. Lcell
# returns to ground through its own block, because its tank current through
# the VCC bypass would put RF on the supply.

# cap_cmim, from the kit's capacitors_mod.lib
CMIM_AREA     = 1.5e-15       # F/um^2
CMIM_EDGE     = 40e-18        # F/um
CMIM_GRID     = 0.05          # um

# Cdc, 0.1 dB at the band's low edge into 50 ohm, with margin
CDC_LOSS_DB   = 0.1
CDC_MARGIN    = 1.3

# rppd isolation resistor, 100 ohm at tt from a probe run
RISO_W        = 4.0           # um
RISO_L        = 1.27          # um

# Drawn RF leads of the core, as layout/pa_core.py draws them and lists them
# in build/gds/pa_core.dc.json: (name, net, layer, length um, width um). Each
# runs from the last capacitor tab on a bar to where an off-core inductor
# lands, so the model puts it in series there: out_a and out_b to the coil's
# ends, cell_a and cell_b to each Lcell, common to the coil's common end and
# Lfeed. The CB-base bypass leads (vcas_a, vcas_b) lie inside the core.
LEADS = (
    ("out_a_top",     "out_a",  "TopMetal2", 11.0,  6.0),
    ("cell_a_tab",    "cell_a", "TopMetal2",  8.6,  6.0),
    ("out_a_riser",   "out_a",  "TopMetal2", 31.3,  6.0),
    ("cell_a_riser",  "cell_a", "TopMetal2", 31.3,  6.0),
    ("out_b_top",     "out_b",  "TopMetal2", 11.0,  6.0),
    ("cell_b_tab",    "cell_b", "TopMetal2",  8.6,  6.0),
    ("out_b_riser",   "out_b",  "TopMetal2", 31.3,  6.0),
    ("cell_b_riser",  "cell_b", "TopMetal2", 31.3,  6.0),
    ("common_tab",    "common", "TopMetal2",  3.0,  6.0),
    ("a_cb1_riser",   "vcas_a", "Metal2",     6.2,  1.9),
    ("a_cb1_stack",   "vcas_a", "Metal3",     3.75, 1.9),
    ("a_cb2_riser",   "vcas_a", "Metal2",     6.2,  1.9),
    ("a_cb2_stack",   "vcas_a", "Metal3",     3.75, 1.9),
    ("b_cb1_riser",   "vcas_b", "Metal2",     6.2,  1.9),
    ("b_cb1_stack",   "vcas_b", "Metal3",     3.75, 1.9),
    ("b_cb2_riser",   "vcas_b", "Metal2",     6.2,  1.9),
    ("b_cb2_stack",   "vcas_b", "Metal3",     3.75, 1.9),
)
LEAD_ROLES = {"out_a": ("out", "a"), "out_b": ("out", "b"), "cell_a": ("cell", "a"),
              "cell_b": ("cell", "b"), "common": ("common", None),
              "vcas_a": ("bypass", "a"), "vcas_b": ("bypass", "b")}
CB_BYPASS = 2 * 1.2e-12       # xcb1 and xcb2 of a cell, 28 um cap_cmim each

# metal thickness (um) from the kit's KLayout cross-section for EM; sheet
# resistances are those that the layout is drawn to
METAL_THICKNESS = {"Metal1": 0.42, "Metal2": 0.49, "Metal3": 0.49, "Metal4": 0.49,
                   "Metal5": 0.49, "TopMetal1": 2.0, "TopMetal2": 3.0}
METAL_SHEET     = sizing.SHEET_OHM
MU0             = 4e-7 * math.pi

# Loads of the nodal model. The wiring is the extracted core's (signoff
# extract of pa_core), so it is not written into the netlist, and the drawn
# C1 and the collector shunts give way to it.
COLLECTOR_LOAD = 49e-15       # one cell's CB pair, from an .ac run
PORT_WIRE      = 67e-15
COMMON_WIRE    = 62e-15
PORT_LOAD      = COLLECTOR_LOAD + PORT_WIRE

ROOT             = Path(__file__).resolve().parent.parent
DEFAULT_NETLIST  = ROOT / "circuits" / "combiner.spice"
DEFAULT_COIL     = ROOT / "circuits" / "output_inductors.spice"
SWEEP_TABLE      = ROOT / "design" / "coupling_sweep.csv"
SWEEP_FOLDER     = ROOT / "build" / "ksweep"
CONFIG           = ROOT / "signoff" / "pa_driver.toml"


# ----------------------------------------------------------------------------
# Drawn leads
# ----------------------------------------------------------------------------

def bar_inductance(length, width, thickness):
    """Self inductance in H of a straight bar (Rosa), sizes in um.

    L = mu0 l / (2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l]
    """
    check_positive(length=length, width=width, thickness=thickness)
    section = width + thickness
    return (MU0 * length * 1e-6 / (2 * math.pi)
            * (math.log(2 * length / section) + 0.5 + 0.2235 * section / length))


def lead_values(leads=LEADS):
    """Series inductance (H) and resistance (ohm) of each kind of lead.

    A segment's path is its name less the last word (out_a_top and
    out_a_riser are one path). Segments of a path add in series, with no
    mutual inductance between them, and the paths of one net in parallel.
    The model is symmetric, so side B must repeat side A.
    """
    paths = {}
    for name, net, layer, length, width in leads:
        if net not in LEAD_ROLES:
            raise ValueError(f"lead {name} on net {net}, which the model does not hold")
        if layer not in METAL_THICKNESS:
            raise ValueError(f"lead {name} on {layer}, which has no thickness here")
        path = paths.setdefault(net, {}).setdefault(name.rsplit("_", 1)[0], [0.0, 0.0])
        path[0] += bar_inductance(length, width, METAL_THICKNESS[layer])
        path[1] += METAL_SHEET[layer] * length / width
    sides = {}
    for net, found in paths.items():
        sides[LEAD_ROLES[net]] = [1 / sum(1 / path[index] for path in found.values())
                                  for index in (0, 1)]
    values = {}
    for role in ("out", "cell", "common", "bypass"):
        side_a = sides.get((role, "a"), sides.get((role, None), [0.0, 0.0]))
        side_b = sides.get((role, "b"), side_a)
        if any(abs(x - y) > 1e-6 * max(abs(x), abs(y), 1e-15) for x, y in zip(side_a, side_b)):
            raise ValueError(f"the {role} leads of side B differ from side A's")
        values[role] = tuple(side_a)
    return values


def check_leads(path, leads=LEADS, tolerance=0.01):
    """The leads listed beside the drawn core must be the ones modelled here."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing; run make layout")
    try:
        drawn = json.loads(path.read_text())["leads"]
        found = {entry["name"]: (entry["net"], entry["layer"], float(entry["length_um"]),
                                 float(entry["width_um"])) for entry in drawn}
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: unreadable leads ({error})") from None
    wanted = {name: (net, layer, length, width) for name, net, layer, length, width in leads}
    errors = [f"{name} is drawn but not modelled" for name in sorted(set(found) - set(wanted))]
    errors += [f"{name} is modelled but not drawn" for name in sorted(set(wanted) - set(found))]
    for name in sorted(set(found) & set(wanted)):
        got, want = found[name], wanted[name]
        if got[:2] != want[:2] or any(abs(a - b) > tolerance for a, b in zip(got[2:], want[2:])):
            errors.append(f"{name} is drawn as {got}, modelled as {want}")
    if errors:
        raise ValueError("; ".join(errors))


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

@dataclass
class Combiner:
    z0: float
    f0: float
    k: float
    lfeed: float
    r: float
    ca: float
    cb: float
    l: float
    l3: float
    c3: float
    lx: float
    m: float
    lsh: float
    cresonator: float
    c2: float
    c1: float
    cdc: float
    rcell: float
    q: float
    cp: float
    lcell: float
    cblock: float
    lead_out: float = 0.0
    rlead_out: float = 0.0
    lead_cell: float = 0.0
    rlead_cell: float = 0.0
    lead_common: float = 0.0
    rlead_common: float = 0.0


def check_positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite number, got {value!r}")


def cdc_value(z0=Z0, f_low=BAND[0], loss_db=CDC_LOSS_DB, margin=CDC_MARGIN):
    check_positive(z0=z0, f_low=f_low, loss_db=loss_db, margin=margin)

    # series reactance between two z0 ports for the given loss
    reactance = 2 * z0 * math.sqrt(10 ** (loss_db / 10) - 1)
    return margin / (2 * math.pi * f_low * reactance)


def combiner_values(z0=Z0, f0=F0, k=0.3, lfeed=LFEED, rcell=RCELL, cp=CP, cblock=CBLOCK,
                    leads=LEADS):
    check_positive(z0=z0, f0=f0, k=k, lfeed=lfeed, rcell=rcell, cp=cp, cblock=cblock)
    if k >= 1:
        raise ValueError(f"k must be below 1, got {k}")

    # output through Cdc, as a parallel pair at common
    w0 = 2 * math.pi * f0
    cdc = cdc_value(z0)
    output = 1 / (z0 + 1 / (1j * w0 * cdc))
    share = 2 / output.real
    if share <= rcell:
        raise ValueError(f"rcell {rcell} ohm is not below the branch share {share:.1f} ohm")

    # L-match of each branch, series L and shunt C at common
    q = math.sqrt(share / rcell - 1)
    l = q * rcell / w0
    ca = 2 * q / (w0 * share)
    cb = 1 / (2 * w0**2 * l)
    l3 = 0.75 * l
    c3 = 1 / (4 * w0**2 * l3)

    # delta non-inverting coil behind the drawn leads
    # The out lead adds to each branch in both modes and the common lead, which
    # carries both branches' even-mode current, adds twice in even mode only.
    # The windings give way to both, so the branch stays l3 in even mode.
    (lead_out, rlead_out), (lead_cell, rlead_cell), (lead_common, rlead_common) = (
        lead_values(leads)[net] for net in ("out", "cell", "common"))
    lx = (l3 - lead_out - 2 * lead_common) / (1 + k)
    if lx <= 0:
        raise ValueError(f"the drawn leads ({(lead_out + 2 * lead_common) * 1e9:.3f} nH) "
                         f"take up the whole branch of {l3 * 1e9:.3f} nH")
    m = k * lx

    # odd mode: 2 C2 + C3 resonates the winding's lx - m and the out lead,
    # where the common node is a virtual ground
    odd = lx - m + lead_out
    lsh = 2 * l3 * odd / (l3 - odd)
    cresonator = 1 / (w0**2 * lsh)

    # Lfeed and the output's own susceptance absorbed at common
    c1 = ca - output.imag / w0 + 1 / (w0**2 * (lfeed + lead_common))

    # collector resonator, Lcell and its own lead in series with its block
    # against cp
    lcell = (1 / cp + 1 / cblock) / w0**2 - lead_cell
    if lcell <= 0:
        raise ValueError(f"the Lcell lead of {lead_cell * 1e9:.3f} nH leaves no Lcell")

    return Combiner(
        z0=z0, f0=f0, k=k, lfeed=lfeed, r=2 * z0,
        ca=ca, cb=cb, l=l, l3=l3, c3=c3,
        lx=lx, m=m, lsh=lsh, cresonator=cresonator, c2=cb + cresonator,
        c1=c1, cdc=cdc, rcell=rcell, q=q, cp=cp, lcell=lcell, cblock=cblock,
        lead_out=lead_out, rlead_out=rlead_out, lead_cell=lead_cell, rlead_cell=rlead_cell,
        lead_common=lead_common,
        rlead_common=rlead_common,
    )


# ----------------------------------------------------------------------------
# Nodal model
# ----------------------------------------------------------------------------

def ladder_parts(l, rdc, q=Q, f0=F0):
    w0 = 2 * math.pi * f0
    rac = (w0 * l / q - rdc) / 0.8
    if rac <= 0:
        raise ValueError(f"rdc {rdc} leaves no AC resistance for l {l}")
    lbyp = 2 * rac / w0
    return l - lbyp / 5, rac, lbyp


def ladder_impedance(omega, l, rdc, q=Q, f0=F0):
    lser, rac, lbyp = ladder_parts(l, rdc, q, f0)
    bypass = 1j * omega * lbyp
    return 1j * omega * lser + rdc + rac * bypass / (rac + bypass)


def combiner_sparams(values, freqs, cap_scale=1.0, riso=None, port_load=0.0,
                     common_load=0.0, coil_rdc=COIL_RDC, feed_rdc=LFEED_RDC,
                     cell_rdc=LCELL_RDC):
    """S matrix (ports out_a, out_b, rfout) of the combiner with the Q 10 coil."""
    riso = values.r if riso is None else riso
    z0 = values.z0
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    sparams = np.empty((freqs.size, 3, 3), dtype=complex)

    # nodes: 0 out_a, 1 out_b, 2 common, 3 rfout on the core; 4 and 5 where
    # the coil ends land, 6 and 7 where Lcell does, 8 where the coil's common
    # end and Lfeed do, each merged with its core node where no lead is drawn
    lands = (4, 5) if values.lead_out or values.rlead_out else (0, 1)
    cells = (6, 7) if values.lead_cell or values.rlead_cell else (0, 1)
    common_land = 8 if values.lead_common or values.rlead_common else 2
    inner = [2] + sorted({node for node in (*lands, *cells, common_land) if node > 3})
    for index, f in enumerate(freqs):
        omega = 2 * math.pi * f
        y = np.zeros((9, 9), dtype=complex)

        def branch(n1, n2, admittance):
            y[n1, n1] += admittance
            if n2 is not None:
                y[n2, n2] += admittance
                y[n1, n2] -= admittance
                y[n2, n1] -= admittance

        def cap(n1, n2, c):
            branch(n1, n2, 1j * omega * c * cap_scale)

        # drawn leads
        if lands != (0, 1):
            lead = 1j * omega * values.lead_out + values.rlead_out
            branch(0, 4, 1 / lead)
            branch(1, 5, 1 / lead)
        if cells != (0, 1):
            lead = 1j * omega * values.lead_cell + values.rlead_cell
            branch(0, 6, 1 / lead)
            branch(1, 7, 1 / lead)
        if common_land != 2:
            branch(2, common_land, 1 / (1j * omega * values.lead_common + values.rlead_common))

        # coupled coil, mutual only on the series part
        winding = ladder_impedance(omega, values.lx, coil_rdc)
        mutual = 1j * omega * values.m
        ycoil = np.linalg.inv(np.array([[winding, mutual], [mutual, winding]]))
        for row, node_row in enumerate(lands):
            for col, node_col in enumerate(lands):
                admittance = ycoil[row, col]
                y[node_row, node_col] += admittance
                y[node_row, common_land] -= admittance
                y[common_land, node_col] -= admittance
                y[common_land, common_land] += admittance

        cap(0, 2, values.c3)
        cap(1, 2, values.c3)
        cap(0, 1, values.c2)
        branch(0, 1, 1 / riso)
        cap(2, None, values.c1)
        branch(common_land, None, 1 / ladder_impedance(omega, values.lfeed, feed_rdc))
        cap(2, 3, values.cdc)

        # collector shunt and resonator
        block = 1 / (1j * omega * values.cblock * cap_scale)
        for node, land in zip((0, 1), cells):
            cap(node, None, values.cp)
            branch(land, None, 1 / (ladder_impedance(omega, values.lcell, cell_rdc) + block))

        # wire and device loads are fixed, so they do not follow cap_scale
        for node, load in ((0, port_load), (1, port_load), (2, common_load)):
            branch(node, None, 1j * omega * load)

        # fold out the inner nodes
        ports = [0, 1, 3]
        yp = y[np.ix_(ports, ports)]
        yc = y[np.ix_(ports, inner)]
        yr = y[np.ix_(inner, ports)]
        yport = yp - yc @ np.linalg.solve(y[np.ix_(inner, inner)], yr)

        identity = np.eye(3)
        sparams[index] = (identity - z0 * yport) @ np.linalg.inv(identity + z0 * yport)

    return sparams


def db(value):
    return 20 * np.log10(np.abs(value))


def drawn_values(values):
    """Values as drawn, less the loads that the core already puts there."""
    return dataclasses.replace(values, cp=values.cp - PORT_LOAD,
                               c1=values.c1 - COMMON_WIRE)


def least_isolation(values, cap_scales=CAP_SPREAD, points=BAND_POINTS):
    freqs = np.linspace(BAND[0], BAND[1], points)
    drawn = drawn_values(values)
    worst = math.inf
    for scale in cap_scales:
        s = combiner_sparams(drawn, freqs, cap_scale=scale,
                             port_load=PORT_LOAD, common_load=COMMON_WIRE)
        worst = min(worst, float(np.min(-db(s[:, 0, 1]))))
    return worst


def model_table(grid=K_GRID, lfeed=LFEED):
    """Nodal-model isolation against k, nominal and at the cap corners."""
    table = []
    for k in grid:
        values = combiner_values(k=float(k), lfeed=lfeed)
        table.append((float(k), least_isolation(values, (1.0,)), least_isolation(values)))
    return table


def choose_k(sweep, floor=ISOLATION_FLOOR, k_floor=K_FLOOR):
    """Largest k of the bench sweep whose worst corner keeps the floor.

    sweep maps k to {corner: least isolation in dB}. When k_floor itself
    misses, k stays at k_floor and the rule says so.
    """
    if not sweep:
        raise ValueError("the coupling sweep is empty")
    worst = {}
    for k, corners in sweep.items():
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            raise ValueError(f"k {k:.2f} lacks corners {', '.join(missing)}")
        worst[k] = min(corners[corner] for corner in CORNERS)
    if k_floor not in worst:
        raise ValueError(f"the coupling sweep lacks k = {k_floor:.2f}")
    passing = [k for k, value in worst.items() if k >= k_floor and value >= floor]
    if not passing:
        return k_floor, f"k = {k_floor:.2f} misses {floor:g} dB, kept at the floor of the grid"
    return max(passing), f"largest k with {floor:g} dB or more at the worst corner"


# ----------------------------------------------------------------------------
# Coupling sweep on the isolation bench
# ----------------------------------------------------------------------------

SWEEP_HEADER = ("# coupling_sweep.csv   isolation bench against coil coupling\n"
                "# Typed out by design/combiner.py --sweep-k from signoff sim runs of the\n"
                "# isolation bench, least isolation over 4.5 to 5.5 GHz in dB.\n")


SWEEP_DESIGN = ("k", "lfeed_nh", "rcell_ohm", "cp_pf")


def design_columns(lfeed=LFEED, rcell=RCELL, cp=CP):
    return (lfeed * 1e9, rcell, cp * 1e12)


def read_sweep(path=SWEEP_TABLE, lfeed=LFEED, rcell=RCELL, cp=CP):
    """Bench isolation against k from the committed sweep table."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing; run combiner.py --sweep-k")
    rows = [line.split(",") for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if len(rows) < 2:
        raise ValueError(f"{path} holds no rows")
    header = [name.strip() for name in rows[0]]
    fixed = len(SWEEP_DESIGN)
    if tuple(header[:fixed]) != SWEEP_DESIGN or sorted(header[fixed:]) != sorted(CORNERS):
        raise ValueError(f"{path}: unexpected header {header}")
    wanted = design_columns(lfeed, rcell, cp)
    sweep = {}
    for row in rows[1:]:
        if len(row) != len(header):
            raise ValueError(f"{path}: row {row} does not match the header")
        try:
            numbers = [float(value) for value in row]
        except ValueError:
            raise ValueError(f"{path}: unparsed row {row}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise ValueError(f"{path}: row {row} holds nan or inf")
        if any(abs(got - want) > 1e-6 for got, want in zip(numbers[1:fixed], wanted)):
            raise ValueError(f"{path}: swept with Lfeed {numbers[1]} nH, rcell {numbers[2]} "
                             f"ohm and cp {numbers[3]} pF, the design differs; run "
                             f"combiner.py --sweep-k again")
        sweep[round(numbers[0], 2)] = dict(zip(header[fixed:], numbers[fixed:]))
    return sweep


def write_sweep(sweep, path=SWEEP_TABLE, lfeed=LFEED, rcell=RCELL, cp=CP):
    design = ",".join(f"{value:.3f}" for value in design_columns(lfeed, rcell, cp))
    lines = [SWEEP_HEADER.rstrip("\n"), ",".join(SWEEP_DESIGN + CORNERS)]
    for k in sorted(sweep):
        lines.append(f"{k:.2f},{design}," +
                     ",".join(f"{sweep[k][corner]:.2f}" for corner in CORNERS))
    Path(path).write_text("\n".join(lines) + "\n")


def scratch_config(folder):
    """A copy of the sign-off configuration that reads the cells from folder."""
    text = CONFIG.read_text()
    relative = folder.relative_to(ROOT)
    text = text.replace('schematic = "circuits/{cell}.spice"',
                        f'schematic = "{relative}/{{cell}}.spice"')
    text = text.replace('"circuits/output_inductors.spice"',
                        f'"{relative}/output_inductors.spice"')
    text = text.replace('layout     = "build/gds/pa_core.gds"',
                        f'layout     = "{relative}/pa_core.gds"')
    if f"{relative}/pa_core.gds" not in text:
        raise ValueError("the configuration no longer draws pa_core from build/gds/pa_core.gds")
    if f"{relative}/output_inductors.spice" not in text:
        raise ValueError("the configuration no longer lists circuits/output_inductors.spice")
    return f'name = "ksweep"\n' + text


def bench_isolation(k, corners=CORNERS):
    """Run the isolation bench at each corner with the combiner for k."""
    folder = SWEEP_FOLDER / f"k{k:.2f}"
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT / "circuits", folder)
    values = combiner_values(k=k)
    (folder / "combiner.spice").write_text(netlist(values))
    (folder / "output_inductors.spice").write_text(coil_netlist(values))
    config = folder / "pa_driver.toml"
    config.write_text(scratch_config(folder))

    # the core drawn again around the trial combiner
    environment = dict(os.environ, PA_CORE_COMBINER=str(folder / "combiner.spice"),
                       PA_CORE_GDS=str(folder / "pa_core.gds"),
                       KLAYOUT_PATH=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                                        / "ihp-sg13g2" / "libs.tech" / "klayout"))
    drawn = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pa_core.py")],
                           cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    if drawn.returncode != 0 or not (folder / "pa_core.gds").is_file():
        raise RuntimeError(f"the core was not drawn for k {k:.2f}: {drawn.stderr[-500:]}")

    figures = {}
    for corner in corners:
        result = subprocess.run(
            ["signoff", "sim", str(config.relative_to(ROOT)), "isolation",
             "--corner", corner, "--samples", "0"],
            cwd=ROOT, capture_output=True, text=True, timeout=1800)
        (folder / f"isolation_{corner}.log").write_text(result.stdout + result.stderr)
        found = re.search(r"iso_min_db=([-+0-9.]+)", result.stdout)
        if result.returncode != 0 or not found:
            raise RuntimeError(f"isolation bench failed at k {k:.2f}, {corner}; "
                               f"see {folder}/isolation_{corner}.log")
        figures[corner] = float(found.group(1))
        print(f"k {k:.2f}  {corner:<8} {figures[corner]:6.2f} dB", flush=True)
    return figures


def sweep_k(grid=K_GRID):
    """Bench sweep over the grid, stopped one step past the chosen k."""
    sweep = {}
    for k in grid:
        k = float(k)
        sweep[round(k, 2)] = bench_isolation(k)
        if min(sweep[round(k, 2)].values()) < ISOLATION_FLOOR and len(sweep) > 1:
            break
    return sweep


# ----------------------------------------------------------------------------
# cap_cmim sizes
# ----------------------------------------------------------------------------

def cmim_value(w, l):
    check_positive(w=w, l=l)
    return CMIM_AREA * w * l + CMIM_EDGE * 2 * (w + l)


def cmim_side(c, grid=CMIM_GRID):
    """Side of a square cap_cmim in um, on the grid."""
    check_positive(c=c, grid=grid)
    a, b = CMIM_AREA, 4 * CMIM_EDGE
    side = (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)
    return max(grid, round(side / grid) * grid)


@dataclass
class Device:
    name: str
    plus: str
    minus: str
    value: float
    reason: str


def devices(values):
    values = drawn_values(values)
    half = values.c1 / 2
    return [
        Device("xc1a", "common", "gnd", half,
               "half of C1, match shunt with Lfeed absorbed"),
        Device("xc1b", "common", "gnd", half,
               "other half, mirrored about the axis"),
        Device("xc2", "out_a", "out_b", values.c2,
               "CB plus the coil resonator"),
        Device("xc3a", "out_a", "common", values.c3,
               "trap with the branch L3 at 10 GHz"),
        Device("xc3b", "out_b", "common", values.c3,
               "trap with the branch L3 at 10 GHz"),
        Device("xcdc", "common", "rfout", values.cdc,
               "DC block, under 0.1 dB at 4.5 GHz"),
        Device("xcpa", "out_a", "gnd", values.cp,
               "collector shunt, less the port load"),
        Device("xcpb", "out_b", "gnd", values.cp,
               "collector shunt, less the port load"),
    ]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def netlist(values):
    lines = [
        "* " + "-" * 76,
        "* combiner.spice   Wilkinson capacitors and isolation resistor",
        "* " + "-" * 76,
        "*",
        "* This file is typed out by design/combiner.py. Change the script and",
        "* write it again. The values hold only with coupled_coil",
        f"* lx={values.lx * 1e9:.3f}n k={values.k:.2f}, an inductor_q10 Lfeed of "
        f"l={values.lfeed * 1e9:.3f}n at common",
        f"* and Lcell of l={values.lcell * 1e9:.3f}n at each collector, as "
        "output_inductors.spice has them.",
        "* Wire loads come from the extracted core and are left out here.",
        "",
        ".subckt combiner common out_a out_b rfout gnd",
        "",
    ]

    groups = (("* collector shunt", ("xcpa", "xcpb")),
              ("* shunt at the common port", ("xc1a", "xc1b")),
              ("* odd-mode resonator", ("xc2",)),
              ("* second-harmonic trap", ("xc3a", "xc3b")),
              ("* output DC block", ("xcdc",)))
    by_name = {device.name: device for device in devices(values)}
    for label, names in groups:
        lines.append(label)
        for name in names:
            device = by_name[name]
            side = cmim_side(device.value)
            left = f"{name:<5} {device.plus:<6} {device.minus:<6} cap_cmim w={side:.2f}u l={side:.2f}u"
            femto = cmim_value(side, side) * 1e15
            lines.append(f"{left:<52} ; {femto:6.1f} fF, {device.reason}")
        lines.append("")

    lines.append("* isolation")
    left = f"xriso out_a  out_b  gnd rppd w={RISO_W:.2f}u l={RISO_L:.2f}u"
    lines.append(f"{left:<52} ; 2 Z0, 100 ohm at tt")
    lines.append("")

    lines.append(".ends combiner")
    return "\n".join(lines) + "\n"


def lead_lines(leads=LEADS):
    """Comment lines that give each drawn lead's segments and the formula."""
    lines = [
        "* drawn leads, in series from the core to where the inductors land",
        "* Each segment is a straight bar of its drawn length l and width w, with",
        "* the metal's thickness t: L = mu0 l / (2 pi) [ln(2 l / (w + t)) + 1/2",
        "* + 0.2235 (w + t) / l], R = sheet resistance x l / w.",
    ]
    for name, net, layer, length, width in leads:
        inductance = bar_inductance(length, width, METAL_THICKNESS[layer])
        resistance = METAL_SHEET[layer] * length / width
        lines.append(f"*   {name:<16} {net:<7} {layer:<10} {length:6.1f} x {width:5.1f} um"
                     f"  {inductance * 1e12:6.1f} pH  {resistance:6.3f} ohm")
    bypass = lead_values(leads)["bypass"][0]
    if bypass:
        resonance = 1 / (2 * math.pi * math.sqrt(bypass * CB_BYPASS)) / 1e9
        lines += [
            "* The CB-base bypass leads join two parts of one extracted net inside",
            "* the core, so no element here holds them. With a cell's 2.4 pF of",
            f"* bypass they resonate at {resonance:.0f} GHz, "
            + ("above the 20 GHz of the sweeps." if resonance > 20
               else "inside the sweeps, where the extracted core misses it."),
        ]
    return lines


def coil_netlist(values):
    side = cmim_side(values.cblock)
    block = cmim_value(side, side)
    reactance = 1 / (2 * math.pi * values.f0 * block)
    lines = [
        "* " + "-" * 76,
        "* output_inductors.spice   combiner coil, supply feed and cell resonators",
        "* " + "-" * 76,
        "*",
        "* This file is typed out by design/combiner.py together with",
        "* combiner.spice. Change the script and write both again.",
        "",
        ".subckt output_inductors out_a out_b common vcc gnd",
        "",
        *lead_lines(),
        f"llda   out_a  leada         {values.lead_out * 1e12:.2f}p",
        f"rlda   leada  land_a        {values.rlead_out:.4f}",
        f"lldb   out_b  leadb         {values.lead_out * 1e12:.2f}p",
        f"rldb   leadb  land_b        {values.rlead_out:.4f}",
        f"llca   out_a  leadca        {values.lead_cell * 1e12:.2f}p",
        f"rlca   leadca cell_a        {values.rlead_cell:.4f}",
        f"llcb   out_b  leadcb        {values.lead_cell * 1e12:.2f}p",
        f"rlcb   leadcb cell_b        {values.rlead_cell:.4f}",
        f"lldc   common leadc         {values.lead_common * 1e12:.2f}p",
        f"rldc   leadc  land_c        {values.rlead_common:.4f}",
        "",
        "* combiner coil and supply feed",
        f"xcoil  land_a land_b land_c coupled_coil lx={values.lx * 1e9:.3f}n "
        f"k={values.k:.2f} rdc={COIL_RDC:g}",
        f"xfeed  land_c vcc           inductor_q10 l={values.lfeed * 1e9:.3f}n "
        f"rdc={LFEED_RDC:g}",
        "",
        "* collector resonators",
        "* Each Lcell resonates its collector shunt at f0 through its own block to",
        "* gnd. A return through VCC would put the tank current on the supply.",
        f"xlca   cell_a lcell_a       inductor_q10 l={values.lcell * 1e9:.3f}n "
        f"rdc={LCELL_RDC:g}",
        f"xlcb   cell_b lcell_b       inductor_q10 l={values.lcell * 1e9:.3f}n "
        f"rdc={LCELL_RDC:g}",
        f"xcka   lcell_a gnd          cap_cmim w={side:.2f}u l={side:.2f}u"
        f"    ; {block * 1e12:.2f} pF, {reactance:.1f} ohm at f0",
        f"xckb   lcell_b gnd          cap_cmim w={side:.2f}u l={side:.2f}u",
        "",
        ".ends output_inductors",
    ]
    return "\n".join(lines) + "\n"


DEVICE_LINE = re.compile(
    r"^\s*(x\w+)\s+(\w+)\s+(\w+)\s+cap_cmim\s+w=([0-9.eE+-]+)u\s+l=([0-9.eE+-]+)u",
    re.IGNORECASE)


def parse_netlist(text):
    """cap_cmim instances of the combiner subcircuit, as name -> (w, l) in um."""
    if ".subckt combiner" not in text.lower():
        raise ValueError("no combiner subcircuit in the netlist")
    found = {}
    for line in text.splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            name = match.group(1).lower()
            if name in found:
                raise ValueError(f"{name} appears twice")
            found[name] = (float(match.group(4)), float(match.group(5)))
    return found


def check_netlist(text, values, tolerance=0.02):
    found = parse_netlist(text)
    errors = []
    for device in devices(values):
        if device.name not in found:
            errors.append(f"{device.name} is missing")
            continue
        actual = cmim_value(*found[device.name])
        if abs(actual / device.value - 1) > tolerance:
            errors.append(f"{device.name} is {actual * 1e15:.1f} fF, "
                          f"wants {device.value * 1e15:.1f} fF")
    if errors:
        raise ValueError("; ".join(errors))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(values, rule, table, sweep):
    rows = [
        ("k",          values.k,               ""),
        ("R",          values.r,               "ohm"),
        ("L",          values.l * 1e9,         "nH"),
        ("L3",         values.l3 * 1e9,        "nH"),
        ("C3",         values.c3 * 1e12,       "pF"),
        ("CA",         values.ca * 1e12,       "pF"),
        ("CB",         values.cb * 1e12,       "pF"),
        ("Lx",         values.lx * 1e9,        "nH"),
        ("M",          values.m * 1e9,         "nH"),
        ("Lsh",        values.lsh * 1e9,       "nH"),
        ("Cresonator", values.cresonator * 1e12, "pF"),
        ("C2",         values.c2 * 1e12,       "pF"),
        ("Lfeed",      values.lfeed * 1e9,     "nH"),
        ("C1",         values.c1 * 1e12,       "pF"),
        ("Rcell",      values.rcell,           "ohm"),
        ("Q",          values.q,               ""),
        ("Cp",         values.cp * 1e12,       "pF"),
        ("Lcell",      values.lcell * 1e9,     "nH"),
        ("Cblock",     values.cblock * 1e12,   "pF"),
        ("Cdc",        values.cdc * 1e12,      "pF"),
    ]
    out = ["value        number  unit"]
    out += [f"{name:<12} {number:7.3f}  {unit}" for name, number, unit in rows]

    out += ["", "k      nodal model (dB)       isolation bench (dB)",
            "       nominal  cap corners   " + "  ".join(f"{c:>7}" for c in CORNERS) + "    worst"]
    for k, nominal, spread in table:
        line = f"{k:4.2f}   {nominal:7.2f}  {spread:11.2f}   "
        if round(k, 2) in sweep:
            corners = sweep[round(k, 2)]
            line += "  ".join(f"{corners[c]:7.2f}" for c in CORNERS)
            line += f"  {min(corners.values()):7.2f}"
        else:
            line += "  ".join(f"{'-':>7}" for _ in CORNERS)
        out.append(line)
    out += [f"k = {values.k:.2f}, {rule}"]

    out += ["", "device  wanted (fF)  w = l (um)  drawn (fF)"]
    for device in devices(values):
        side = cmim_side(device.value)
        out.append(f"{device.name:<7} {device.value * 1e15:11.1f}  {side:10.2f}"
                   f"  {cmim_value(side, side) * 1e15:10.1f}")

    freqs = np.array([BAND[0], F0, BAND[1], 2 * F0])
    s = combiner_sparams(drawn_values(values), freqs,
                         port_load=PORT_LOAD, common_load=COMMON_WIRE)
    out += ["", "f (GHz)  iso (dB)  s31 (dB)  s11 (dB)  s33 (dB)"]
    for index, f in enumerate(freqs):
        out.append(f"{f / 1e9:7.1f}  {-db(s[index, 0, 1]):8.2f}  {db(s[index, 2, 0]):8.2f}"
                   f"  {db(s[index, 0, 0]):8.2f}  {db(s[index, 2, 2]):8.2f}")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="lumped Wilkinson combiner values")
    parser.add_argument("--sweep-k", action="store_true",
                        help="run the isolation bench over k and rewrite the sweep table")
    parser.add_argument("--write", action="store_true",
                        help="type out combiner.spice and output_inductors.spice")
    parser.add_argument("--check", nargs="?", const=DEFAULT_NETLIST, type=Path,
                        help="check the cap_cmim sizes of a netlist")
    parser.add_argument("--check-leads", type=Path, metavar="SIDECAR",
                        help="check the modelled leads against the drawn core's list")
    args = parser.parse_args(argv)

    if args.check_leads:
        check_leads(args.check_leads)
        print(f"{args.check_leads}: the drawn leads are the modelled ones")
        return 0

    if args.sweep_k:
        write_sweep(sweep_k())
        print(f"wrote {SWEEP_TABLE}")

    sweep = read_sweep()
    k, rule = choose_k(sweep)
    values = combiner_values(k=k)
    print(report(values, rule, model_table(), sweep))

    if args.write:
        DEFAULT_NETLIST.write_text(netlist(values))
        DEFAULT_COIL.write_text(coil_netlist(values))
        print(f"\nwrote {DEFAULT_NETLIST} and {DEFAULT_COIL}")
    if args.check:
        check_netlist(args.check.read_text(), values)
        print(f"\n{args.check} matches within 2 %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
