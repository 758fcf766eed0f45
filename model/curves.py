#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# curves.py   model curves and corner cards, outside CI
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model                                   # noqa: E402
from measure.rf import MeasureError, p1db                   # noqa: E402
from measure.spicedata import column, read_table            # noqa: E402

CONFIG      = ROOT / "signoff" / "pa_driver.toml"
LIMITS      = ROOT / "signoff" / "pa_driver.limits.toml"
BUILD       = ROOT / "build" / "extra" / "model_curves"
CORNER_FILE = ROOT / "model" / "corners.inc"
RECORD      = ROOT / "doc" / "records" / "model_curves.md"
CURVE_FILE  = ROOT / "doc" / "records" / "model_curves.csv"

START_DBM   = -20.0
STEP_DB     = 1.0
PAST_P1DB   = 3.0
POWER_DWELL = 5e-9
FREQUENCIES = np.arange(1.0, 10.01, 0.5) * 1e9
TONE_DWELL  = 5e-9
TONE_SPAN   = 2e-9
CPU_TIME    = re.compile(r"^cpu_seconds (\S+) (\S+) wall (\S+)$", re.M)


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def corner_names():
    return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    if not head:
        raise SystemExit("git gives no commit for the record")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no",
                              "model/pa_driver.va", "measure", "circuits", "signoff"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if changed:
        branch = subprocess.run(["git", "branch", "--show-current"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip()
        return f"working tree on branch {branch} (from {head})"
    return head


def block_run(corner):
    """The model bench at one corner, in a run folder of its own."""
    out = BUILD / "runs" / corner
    script = ('TIMEFORMAT="cpu_seconds %U %S wall %R"; time signoff sim '
              f'{CONFIG.relative_to(ROOT)} model --corner {corner} --samples 0 '
              f'--out {out.relative_to(ROOT)}')
    done = subprocess.run(["bash", "-c", script], cwd=ROOT, capture_output=True, text=True)
    (BUILD / f"model_{corner}.log").write_text(done.stdout + done.stderr)
    timing = CPU_TIME.search(done.stderr)
    minutes = (float(timing[1]) + float(timing[2])) / 60 if timing else float("nan")
    folder = out / "spec" / "model" / corner
    figures = {}
    for line in done.stdout.splitlines():
        found = re.match(rf"^model {corner}: (.*)$", line)
        if found:
            for pair in found[1].split(", "):
                key, _, value = pair.partition("=")
                figures[key.strip()] = value.strip()
    if done.returncode != 0 or "gain_error_db" not in figures:
        lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        reason = lines[-1] if lines else f"exit status {done.returncode}"
        return {"corner": corner, "failed": f"block run: {reason}", "minutes": minutes}
    return {"corner": corner, "folder": folder, "figures": figures, "minutes": minutes}


# ----------------------------------------------------------------------------
# Model sweeps
# ----------------------------------------------------------------------------

def power_levels(parameters, start=START_DBM, step=STEP_DB, past=PAST_P1DB):
    """Available input powers from start dBm output to past dB beyond the input P1dB."""
    gain = parameters["gain_db"]
    first = start - gain
    last = parameters["op1db_dbm"] + 1 - gain + past
    if last <= first + 2 * step:
        raise MeasureError("power sweep: P1dB lies under the start of the sweep")
    return list(np.arange(first, last + step / 2, step))


def model_run(folder, osdi, card, name, pins, dwell, freq=model.F_REF, periods=10):
    data = f"{name}.dat"
    model.run_ngspice(folder, name, model.model_deck(osdi, card, pins, [dwell] * len(pins),
                                                     freq=freq, data=data))
    path = folder / data
    table = read_table(path)
    return model.sweep_levels(np.real(column(table, "time", path)),
                              np.real(column(table, "v(level)", path)),
                              np.real(column(table, "v(rfout)", path)), freq=freq, periods=periods)


def model_curves(folder, osdi, card, parameters, transistor_levels):
    power = model_run(folder, osdi, card, "power", power_levels(parameters), POWER_DWELL)
    output_p1db, _ = p1db(power[:, 0], power[:, 1], small_signal_points=2)
    beside = model_run(folder, osdi, card, "beside", list(transistor_levels[:, 0]), POWER_DWELL)

    tones = []
    for freq in FREQUENCIES:
        rows = model_run(folder, osdi, card, f"tone_{freq / 1e9:.1f}g",
                         [START_DBM - parameters["gain_db"]], TONE_DWELL, freq=freq,
                         periods=max(2, int(round(freq * TONE_SPAN))))
        tones.append(rows[0, 1] - rows[0, 0])
    return power, output_p1db, beside, np.array(tones)


def transistor_gain(folder, frequencies=FREQUENCIES):
    path = folder / "ac.dat"
    table = read_table(path)
    freq = np.real(column(table, "frequency", path))
    gain = 20 * np.log10(np.abs(column(table, "s21", path)))
    if frequencies.min() < freq.min() * (1 - 1e-9) or frequencies.max() > freq.max() * (1 + 1e-9):
        raise MeasureError(f"{path}: the AC sweep does not cover the model's frequencies")
    return np.interp(frequencies, freq, gain)


def corner_result(run, osdi, sweeps):
    if "failed" in run:
        return run
    folder = run["folder"]
    try:
        cards = model.read_cards((folder / model.CARD_FILE).read_text())
        if len(cards) != 1:
            raise MeasureError(f"{folder / model.CARD_FILE}: {len(cards)} cards, one expected")
        (name, parameters), = cards.items()
        levels = np.loadtxt(folder / model.LEVEL_FILE, skiprows=1, ndmin=2)
        if levels.shape[1] != 4 or not np.all(np.isfinite(levels)):
            raise MeasureError(f"{folder / model.LEVEL_FILE}: garbled")
        card = model.model_card(name, parameters)
        power, output_p1db, beside, tones = model_curves(sweeps, osdi, card, parameters, levels)
        transistor = transistor_gain(folder)
    except (MeasureError, OSError, ValueError) as error:
        return dict(run, failed=f"model curves: {error}")
    return dict(run, name=name, parameters=parameters, levels=levels, power=power,
                model_p1db=output_p1db, beside=beside, tones=tones, transistor=transistor)


# ----------------------------------------------------------------------------
# Record and corner cards
# ----------------------------------------------------------------------------

def corner_cards(results, commit):
    lines = [
        "* " + "-" * 76,
        "* corners.inc   fitted model cards of the PA driver, one a corner",
        "* " + "-" * 76,
        "* Generated by model/curves.py (make model-curves) from the model bench's",
        f"* block runs at {commit}. Do not edit by hand.",
        "",
    ]
    for result in results:
        if "failed" in result:
            lines.append(f"* {result['corner']}: no card, {result['failed']}")
        else:
            lines.append(model.model_card(result["name"], result["parameters"]))
    return "\n".join(lines) + "\n"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def record(results, commit):
    good = [result for result in results if "failed" not in result]
    parts = [
        "# Model curves",
        "",
        f"Generated by model/curves.py (`make model-curves`) at {commit}. Each corner runs the "
        "model bench on the extracted core, then sweeps its fitted model in ngspice. The model's "
        "power sweep runs from -20 dBm output to 3 dB of drive past the input P1dB, and its "
        "frequency sweep is a -20 dBm output tone from 1 to 10 GHz. Full curves are in "
        "model_curves.csv.",
        "",
        "## 1. Fitted parameters",
        "",
        "The parameters of each corner and the bench's own figures are listed below.",
        "",
    ]
    rows = []
    for result in results:
        if "failed" in result:
            rows.append([result["corner"], f"failed: {result['failed']}"] + [""] * 9
                        + [f"{result['minutes']:.1f}"])
            continue
        values, figures = result["parameters"], result["figures"]
        rows.append([result["corner"], f"{values['gain_db']:.3f}", f"{values['phase_deg']:.1f}",
                     f"{values['f0'] / 1e9:.3f}", f"{values['q']:.3f}", f"{values['op1db_dbm']:.2f}",
                     f"{values['smoothness']:.2f}", f"{values['hd2_dbc']:.1f}",
                     figures["s21_db"], figures["gain_error_db"], figures["hd2_dbc"],
                     f"{result['minutes']:.1f}"])
    parts += [table(["corner", "gain (dB)", "phase (deg)", "f0 (GHz)", "q", "OP1dB (dBm)",
                     "smoothness", "HD2 fit (dBc)", "AC S21 (dB)", "gain error (dB)",
                     "model HD2 (dBc)", "CPU (min)"], rows), ""]

    parts += ["## 2. Compression against the transistors", "",
              "The model's output at the drive levels of the bench's transistor sweep is "
              "compared below, with the P1dB that the model's own sweep gives.", ""]
    for result in good:
        rows = [[f"{pin:.2f}", f"{pout:.3f}", f"{model_pout:.3f}", f"{model_pout - pout:+.3f}",
                 f"{hd2:.1f}", f"{model_hd2:.1f}"]
                for (pin, pout, hd2, _), (_, model_pout, model_hd2, _)
                in zip(result["levels"], result["beside"])]
        parts += [f"{result['corner']}: model P1dB {result['model_p1db']:.2f} dBm from its sweep, "
                  f"fitted {result['parameters']['op1db_dbm']:.2f} dBm, saturated output "
                  f"{result['power'][-1, 1]:.2f} dBm at the top of the sweep.", "",
                  table(["input (dBm)", "transistors (dBm)", "model (dBm)", "difference (dB)",
                         "transistor HD2 (dBc)", "model HD2 (dBc)"], rows), ""]

    parts += ["## 3. Gain against frequency", "",
              "The model's gain from its transient tone and the transistors' AC S21 are "
              "listed below in dB.", ""]
    header = ["frequency (GHz)"]
    for result in good:
        header += [f"{result['corner']} S21", f"{result['corner']} model"]
    rows = []
    for index, freq in enumerate(FREQUENCIES):
        row = [f"{freq / 1e9:.1f}"]
        for result in good:
            row += [f"{result['transistor'][index]:.2f}", f"{result['tones'][index]:.2f}"]
        rows.append(row)
    parts += [table(header, rows), ""]

    failed = [result for result in results if "failed" in result]
    parts += ["## 4. Failures", ""]
    if failed:
        parts += ["The corners below gave no curves."] + [""] + [
            f"- {result['corner']}: {result['failed']}" for result in failed]
    else:
        parts += ["Every corner ran."]
    return "\n".join(parts) + "\n"


def curves_csv(results, commit):
    lines = ["commit,corner,sweep,x,transistor_db,model_db,model_hd2_dbc"]
    for result in results:
        if "failed" in result:
            lines.append(f"{commit},{result['corner']},failed,,,,")
            continue
        corner = result["corner"]
        for pin, pout, hd2, _ in result["power"]:
            lines.append(f"{commit},{corner},power_dbm_in,{pin:.3f},,{pout:.4f},{hd2:.2f}")
        for (pin, pout, _, _), (_, model_pout, model_hd2, _) in zip(result["levels"], result["beside"]):
            lines.append(f"{commit},{corner},transistor_levels_dbm_in,{pin:.3f},{pout:.4f},"
                         f"{model_pout:.4f},{model_hd2:.2f}")
        for freq, s21, gain in zip(FREQUENCIES, result["transistor"], result["tones"]):
            lines.append(f"{commit},{corner},gain_ghz,{freq / 1e9:.2f},{s21:.4f},{gain:.4f},")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="model curves and corner cards")
    parser.add_argument("--corners", nargs="*", default=None)
    parser.add_argument("--jobs", type=int, default=2, help="block runs side by side")
    args = parser.parse_args(argv)

    corners = args.corners or corner_names()
    commit = commit_name()
    BUILD.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(block_run, corners))

    try:
        osdi = model.compile_model(BUILD)
    except MeasureError as error:
        runs = [dict(run, failed=f"openvaf: {error}") for run in runs]
        osdi = None
    results = []
    for run in runs:
        sweeps = BUILD / "sweeps" / run["corner"]
        sweeps.mkdir(parents=True, exist_ok=True)
        results.append(corner_result(run, osdi, sweeps) if osdi else run)
        print(f"{run['corner']}: {results[-1].get('failed', 'curves written')}", flush=True)

    CORNER_FILE.write_text(corner_cards(results, commit))
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(record(results, commit))
    CURVE_FILE.write_text(curves_csv(results, commit))
    return int(any("failed" in result for result in results))


if __name__ == "__main__":
    sys.exit(main())
