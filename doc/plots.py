#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   datasheet curves from signoff run folders
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import detector, p1db
from measure.rf import MeasureError
from measure.rf import p1db as compression
from measure.spicedata import column, read_table, read_touchstone

STATES = ("off", "a", "b", "both")
NAMES  = {"off": "off", "a": "A", "b": "B", "both": "both"}
STYLES = {"off": "-", "a": "-", "b": "--", "both": "-"}
MARKS  = {"a": "o-", "b": "s--", "both": "^:"}
SIZE   = (6.0, 4.0)
DPI    = 100


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def run_folder(runs, bench, corner):
    """The folder of one bench at one corner, from a whole run or from signoff sim."""
    if runs is not None:
        candidates = [Path(runs) / bench / corner]
    else:
        signoff = ROOT / "build" / "signoff"
        candidates = [signoff / "pa_driver" / "spec" / bench / corner,
                      signoff / f"pa_driver.sim.{bench}" / "spec" / bench / corner]
    for folder in candidates:
        if folder.is_dir():
            return folder
    raise MeasureError(f"no run of {bench} at {corner} in {', '.join(map(str, candidates))}")


# ----------------------------------------------------------------------------
# Reductions
# ----------------------------------------------------------------------------

def sparam_curves(folder):
    """Frequency and S21, S11 in dB of the wide sweep, for each enable state."""
    curves = {}
    for state in STATES:
        network = read_touchstone(folder / f"pa_driver_wide_{state}.s2p")
        curves[state] = (network.f, 20 * np.log10(np.abs(network.s[:, 1, 0])),
                         20 * np.log10(np.abs(network.s[:, 0, 0])))
    return curves


def power_sweep(folder):
    """Available input power and output power at the end of each level of the P1dB sweep."""
    path = folder / "sweep.dat"
    table = read_table(path)
    time = np.real(column(table, "time", path))
    steps, pin, pout = p1db.levels(time, np.real(column(table, "v(level)", path)),
                                   np.real(column(table, "v(rfout)", path)))
    if len(steps) < 2:
        raise MeasureError(f"{path}: {len(steps)} power levels found")
    return pin, pout


def detector_curve(folder, state):
    """Output power and settled DET at the end of each level of one detector state."""
    path = folder / f"det_{state}.dat"
    pout, volts = (np.array(values) for values in detector.levels(path))
    if len(pout) < 2:
        raise MeasureError(f"{path}: {len(pout)} power levels found")
    order = np.argsort(pout)
    return pout[order], volts[order]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py",
                                            "Comment": f"made by doc/plots.py from {shown(source)}"})


def plot_sparam(plt, folder, corner, path):
    curves = sparam_curves(folder)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for state in STATES:
        freq, s21, s11 = curves[state]
        top.semilogx(freq / 1e9, s21, STYLES[state], label=NAMES[state])
        bottom.semilogx(freq / 1e9, s11, STYLES[state], label=NAMES[state])
    top.set_title(f"S21 and S11 in each enable state (sparam, {corner})")
    top.set_ylabel("S21 (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    for axes in (top, bottom):
        axes.axvspan(4.5, 5.5, color="0.9", label="4.5 to 5.5 GHz")
        axes.grid(True, which="both", alpha=0.3)
    top.legend(loc="lower right", ncol=2, fontsize="small")
    save(figure, path, folder)
    plt.close(figure)


def plot_p1db(plt, folder, corner, path):
    pin, pout = power_sweep(folder)
    output_1db, gain_ss = compression(pin, pout)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(pin, pout, "o-", label="output power")
    axes.plot([output_1db - gain_ss + 1], [output_1db], "k*", markersize=12,
              label=f"P1dB {output_1db:.2f} dBm")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("output power (dBm)")
    gain = pout - pin
    gain_axes = axes.twinx()
    gain_axes.plot(pin, gain, "s--", color="tab:red", label="gain")
    gain_axes.set_ylabel("gain (dB)")
    # room under the gain curve for the legend
    gain_axes.set_ylim(gain.min() - 0.6 * np.ptp(gain), gain.max() + 0.1 * np.ptp(gain))
    axes.set_title(f"Output power and gain at 5 GHz, both paths on (p1db, {corner})")
    axes.grid(True, alpha=0.3)
    lines = axes.get_lines() + gain_axes.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], loc="lower right", fontsize="small")
    save(figure, path, folder)
    plt.close(figure)


def plot_detector(plt, folder, corner, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for state in detector.STATES:
        pout, volts = detector_curve(folder, state)
        axes.plot(pout, volts, MARKS[state], label=NAMES[state], markerfacecolor="none")
    axes.axvspan(-12, -2, color="0.9", label="-12 to -2 dBm")
    axes.set_xlabel("output power (dBm)")
    axes.set_ylabel("DET (V)")
    axes.set_title(f"DET against output power at 5 GHz (detector, {corner})")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    save(figure, path, folder)
    plt.close(figure)


PLOTS = {"sparam": plot_sparam, "p1db": plot_p1db, "detector": plot_detector}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet curves from signoff run folders")
    parser.add_argument("--runs", help="the spec folder of a signoff run (default: build/signoff)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args(arguments)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    for bench, plot in PLOTS.items():
        folder = run_folder(options.runs, bench, options.corner)
        path = Path(options.out) / f"{bench}_{options.corner}.png"
        plot(plt, folder, options.corner, path)
        print(f"{shown(path)} from {shown(folder)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"plots: {error}")
