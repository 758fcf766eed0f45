# ----------------------------------------------------------------------------
# ref_loops.py   broken-loop gain of bias_ref's two loops
# ----------------------------------------------------------------------------

import re

import numpy as np

from .model import environment, run_ngspice, transistor_deck
from .report import figure, main
from .rf import MeasureError
from .spicedata import column, read_table

NETLIST = "cells_broken.spice"
LIVE    = 0.5
SWEEP   = "dec 20 100 20g"

# Each loop is broken at the gate of the one device that closes it, which
# sees every path of the loop: xp1 for the constant-gm loop (the start-up
# device xn5 also drives pgate) and xn6 for the Vgs/R servo.
LOOPS = (
    ("gm",    "xp1", "pgate"),
    ("servo", "xn6", "vgs"),
)


# ----------------------------------------------------------------------------
# Netlist with the breaks
# ----------------------------------------------------------------------------

def break_loops(text, loops=LOOPS):
    """bias_ref with a zero-volt source between each loop's gate and its net."""
    found = re.search(r"^\.subckt\s+bias_ref\b.*?^\.ends\b[^\n]*$", text, re.I | re.M | re.S)
    if not found:
        raise MeasureError("the netlist holds no .subckt bias_ref")
    lines = found.group(0).splitlines()
    for loop, device, net in loops:
        hits = [index for index, line in enumerate(lines)
                if line.split() and line.split()[0].lower() == device]
        if len(hits) != 1:
            raise MeasureError(f"bias_ref holds {len(hits)} devices named {device}, one expected")
        tokens = lines[hits[0]].split()
        if tokens[2].lower() != net:
            raise MeasureError(f"{device} has its gate on {tokens[2]}, not on {net}")
        tokens[2] = f"{net}_{loop}"
        lines[hits[0]] = " ".join(tokens)
        lines.insert(-1, f"vbreak_{loop} {net}_{loop} {net} dc 0 ac 0")
    return text[:found.start()] + "\n".join(lines) + text[found.end():]


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def tian(tv, ti):
    """Loop gain from voltage and current injection at one break."""
    return (tv * ti - 1) / (tv + ti + 2)


def loop_figures(freq, gain):
    """DC loop gain and phase, crossover and phase margin of a loop gain.

    The phase is unwrapped from the lowest frequency, where a negative-feedback
    loop sits at 0 degrees and a positive-feedback loop at 180 degrees. The
    margin is the angle from -1 where the gain falls through unity, the least
    where it falls more than once. A loop that never reaches unity has no
    crossover and no margin (None).
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 10 or freq.shape != gain.shape:
        raise MeasureError("loop gain: too few points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasureError("loop gain: nan or inf in the sweep")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("loop gain: frequency does not rise")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    dc_db, dc_phase = float(magnitude[0]), float(phase[0])
    if abs(dc_phase) > 90 and dc_db > 0:
        raise MeasureError(f"loop gain: {dc_db:.1f} dB of positive feedback at the lowest frequency")

    if magnitude[-1] >= 0:
        raise MeasureError("loop gain: still above unity at the top of the sweep")
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if falls.size == 0:
        return dc_db, dc_phase, None, None

    # every fall through unity, the least margin of them judged
    crossings = []
    for index in falls:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_freq = np.log10(freq[index]) + share * np.log10(freq[index + 1] / freq[index])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((float(180 - abs(crossing_phase)), float(10 ** log_freq)))
    margin, crossover = min(crossings)
    return dc_db, dc_phase, crossover, margin


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def deck(header, netlist):
    runs = []
    for loop, _, net in LOOPS:
        source = f"v.xdut.xref.vbreak_{loop}"
        runs.append(f"""
* {loop} loop, voltage injection, then current injection
alter {source} acmag=1
ac {SWEEP}
let tv = -v(xdut.xref.{net}) / v(xdut.xref.{net}_{loop})
wrdata tv_{loop}.dat tv
alter {source} acmag=0
alter iinject_{loop} acmag=1
ac {SWEEP}
let iy = -i({source})
let ti = (1 - iy) / iy
wrdata ti_{loop}.dat ti
alter iinject_{loop} acmag=0
""")
    injections = "\n".join(f"iinject_{loop} 0 xdut.xref.{net} dc 0 ac 0" for loop, _, net in LOOPS)
    return transistor_deck("ref_loops run, broken-loop gain of bias_ref", header, netlist, f"""
* 50 ohm termination, no RF
rin    rfin    0       50

* current injection at the driven side of each break
{injections}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
op
let nbias = v(xdut.nbias)
wrdata op.dat nbias
{''.join(runs)}
.endc
""")


def read_injection(path, name):
    table = read_table(path)
    freq = np.real(column(table, "frequency", path))
    values = column(table, name, path)
    if not np.iscomplexobj(values):
        raise MeasureError(f"{path.name}: {name} is not complex")
    return freq, values


def read_loop(folder, loop):
    freq, tv = read_injection(folder / f"tv_{loop}.dat", "tv")
    freq_i, ti = read_injection(folder / f"ti_{loop}.dat", "ti")
    if freq.shape != freq_i.shape or np.any(np.abs(freq - freq_i) > 1e-6 * freq):
        raise MeasureError(f"{loop}: the two injections were swept differently")
    return freq, tian(tv, ti)


def reduce(folder):
    # a dead reference has no loop gain worth reading
    nbias = float(np.real(column(read_table(folder / "op.dat"), "nbias", "op.dat"))[0])
    if nbias < LIVE:
        raise MeasureError(f"nbias is {nbias:.3f} V at the operating point, the reference did not start")
    figure("nbias_v", nbias)

    margins = {}
    for loop, _, _ in LOOPS:
        freq, gain = read_loop(folder, loop)
        dc_db, dc_phase, crossover, margin = loop_figures(freq, gain)
        figure(f"{loop}_dc_gain_db", dc_db, 2)
        figure(f"{loop}_dc_phase_deg", round(dc_phase, 1) + 0.0, 1)
        figure(f"{loop}_peak_gain_db", float(20 * np.log10(np.abs(gain).max())), 2)
        if crossover is not None:
            figure(f"{loop}_crossover_mhz", crossover / 1e6, 2)
            figure(f"{loop}_pm_deg", margin, 1)
            margins[loop] = margin
    if not margins:
        raise MeasureError("neither loop reaches unity gain, so no phase margin was read")
    figure("pm_deg", min(margins.values()), 1)


def measure(folder):
    header, netlist, _ = environment()
    (folder / NETLIST).write_text(break_loops(netlist.read_text()))
    run_ngspice(folder, "ref_loops", deck(header, (folder / NETLIST).resolve()))
    reduce(folder)


if __name__ == "__main__":
    main(measure)
