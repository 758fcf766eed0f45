#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# extra_runs.py   long sweeps and corner crossings outside CI
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "pa_driver.toml"
BUILD  = ROOT / "build" / "extra"

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# The passive corner moves the cell current against the transistor corner.
# Low rppd raises it, so slow transistors with bcs passives run cold at 1.6 V,
# nearest the top of the current window. High rppd lowers it, so fast
# transistors with wcs passives run hot at 1.4 V, where gain and headroom
# are least.
CROSSINGS = {
    "ff_hot_low":   dict(process="ff", vdd=1.4, temp=85,  res="bcs", cap="bcs", hbt="bcs", vddd=1.08),
    "ss_cold_high": dict(process="ss", vdd=1.6, temp=-40, res="wcs", cap="wcs", hbt="wcs", vddd=1.32),
    "ss_bcs_cold":  dict(process="ss", vdd=1.6, temp=-40, res="bcs", cap="bcs", hbt="wcs", vddd=1.32),
    "ff_wcs_hot":   dict(process="ff", vdd=1.4, temp=85,  res="wcs", cap="wcs", hbt="bcs", vddd=1.08),
}

# every short bench, with the blocks that it covers
BLOCK_BENCHES = (
    ("unit_cell, combiner",         "sparam"),
    ("combiner",                    "isolation"),
    ("unit_cell, combiner",         "antiphase"),
    ("bias_mirror",                 "bias_loop"),
    ("bias_mirror, bias_ref",       "dcpower"),
    ("bias_mirror, detector",       "enable_settling"),
    ("bias_ref",                    "startup"),
    ("bias_ref",                    "ref_loops"),
    ("detector",                    "detector"),
    ("vcas_divider",                "p1db"),
    ("supply_bypass",               "supply"),
)

# ----------------------------------------------------------------------------
# Long-dwell P1dB
# ----------------------------------------------------------------------------

LONG_DWELL = "100n"
DWELL_LINE = re.compile(r"^\.param dwell = \S+$", re.M)


def corner_table(crossings):
    lines = []
    for name, corner in crossings.items():
        lines += [
            "",
            "[[corner]]",
            f'name    = "{name}"',
            f'process = "{corner["process"]}"',
            f'vdd     = {corner["vdd"]}',
            f'temp    = {corner["temp"]}',
            f'res     = "{corner["res"]}"',
            f'cap     = "{corner["cap"]}"',
            f'hbt     = "{corner["hbt"]}"',
            f'params  = {{vddd = {corner["vddd"]}}}',
        ]
    return "\n".join(lines) + "\n"


def scratch(name, text):
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    config = folder / "pa_driver.toml"
    config.write_text(f'name = "{name}"\n' + text)
    return folder, config


# a row met, or a reported row measured; "not measured" is a failure
HELD   = re.compile(r"^row \S+, (met|measured)\b")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)=(-?[\d.]+(?:e[-+]?\d+)?)\s*$")


def figure_pairs(text):
    """name=number pairs of a figure line; other text is left out."""
    figures = {}
    for pair in text.split(", "):
        found = FIGURE.match(pair)
        if found:
            figures[found.group(1)] = found.group(2)
    return figures


def simulate(config, bench, corner, log, at=None):
    # a run folder of its own, so that runs of one bench may go side by side
    suffix = f"_{at.replace('=', '_')}" if at else ""
    out = config.parent / "runs" / f"{bench}_{corner}{suffix}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
               "--samples", "0", "--out", str(out.relative_to(ROOT))]
    if at:
        command += ["--at", at]
    with log.open("w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        text = process.stdout.read()
        stream.write(text)
    # wait4 counts the ngspice runs that signoff waits for
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60

    figures = {}
    for line in text.splitlines():
        found = re.match(rf"^{bench} {corner}(?: [^:]*)?: (.*)$", line)
        if found:
            figures.update(figure_pairs(found.group(1)))
    verdicts = [line for line in text.splitlines() if line.startswith("row ")]
    failed = process.returncode != 0 or not figures
    return figures, verdicts, failed, cpu_minutes


def p1db_long(corner):
    deck = (ROOT / "benches" / "p1db.sp").read_text()
    if not DWELL_LINE.search(deck):
        raise SystemExit("benches/p1db.sp holds no '.param dwell = ...' line")
    folder, config = scratch("p1db_long", CONFIG.read_text())
    long_deck = folder / "p1db.sp"
    long_deck.write_text(DWELL_LINE.sub(f".param dwell = {LONG_DWELL}", deck))
    text = config.read_text().replace('deck = "benches/p1db.sp"',
                                      f'deck = "{long_deck.relative_to(ROOT)}"')

    # a sweep some three times longer needs a longer time-out than the bench's
    text, count = re.subn(r'(deck = "[^"]*p1db\.sp"\npost = "[^"]*"\n)minutes = \d+',
                          r'\1minutes = 300', text)
    if count != 1:
        raise SystemExit("the p1db bench holds no minutes setting to lengthen")
    config.write_text(text)

    figures, verdicts, failed, _ = simulate(config, "p1db", corner, folder / f"p1db_{corner}.log")
    print(f"p1db {corner}, {LONG_DWELL} a level")
    for key, value in figures.items():
        print(f"  {key:<16} {value}")
    if failed:
        print(f"p1db-long failed, see {folder}/p1db_{corner}.log")
        return 1
    return 0


def crossings(names, benches, jobs=1):
    _, config = scratch("crossings", CONFIG.read_text() + corner_table(CROSSINGS))
    runs = [(block, bench, name) for block, bench in BLOCK_BENCHES
            if not benches or bench in benches for name in names]

    # each bench and crossing has its own run folder, so they may run side by side
    def run(item):
        _, bench, name = item
        return simulate(config, bench, name, config.parent / f"{bench}_{name}.log")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, runs))

    status = 0
    report = ["| block | bench | crossing | figures | rows |", "|---|---|---|---|---|"]
    for (block, bench, name), (figures, verdicts, failed, _) in zip(runs, results):
        status |= failed
        missed = [line for line in verdicts if not HELD.match(line)]
        shown = ", ".join(f"{key}={value}" for key, value in figures.items()
                          if not key.startswith("step_"))
        rows = "failed to run" if failed else ("; ".join(missed) if missed else "all met")
        report.append(f"| {block} | {bench} | {name} | {shown} | {rows} |")
        print(report[-1], flush=True)
    (config.parent / "results.md").write_text("\n".join(report) + "\n")
    return status


# ----------------------------------------------------------------------------
# Rugged drive at the slow corners
# ----------------------------------------------------------------------------

RUGGED_CORNERS = ("ss_cold", "ss_hot")
RUGGED_AT      = "vdd=1.6"
RUGGED_RECORD  = ROOT / "doc" / "records" / "rugged_slow.md"
STOP_LINE      = re.compile(r"Timestep too small.*")

# ngspice prints this once when a self-heating iteration goes astray and then
# cuts the step; the run may still reach its end, which the measurement checks.
WARNING_LINE   = re.compile(r"The temperature limiting function received NaN.*")


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with local changes" if dirty else "")


def rugged_reduction(folder):
    """Figures of the loads that ran whole, and the reason for any that did not.

    signoff voids a run whose ngspice stopped and then prints no figure, so
    the measurement is read again on the records that the run left.
    """
    runs = list(folder.glob("spec/rugged/*"))
    if len(runs) != 1:
        return {}, [f"{len(runs)} run folders under {folder}/spec/rugged"], []
    environment = dict(os.environ, SIGNOFF_DIR=str(runs[0]))
    result = subprocess.run([sys.executable, "-m", "measure.rugged"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = value.strip()
    faults = [line for line in result.stderr.splitlines() if line.strip()]
    if result.returncode != 0 and not faults:
        faults.append(f"the rugged measurement exited with {result.returncode}")
    warnings = []
    log = runs[0] / "run.log"
    if log.is_file():
        text = log.read_text(errors="replace")
        faults += sorted(set(STOP_LINE.findall(text)))
        warnings += sorted(set(WARNING_LINE.findall(text)))
    return figures, faults, warnings


def rugged_slow(corners, jobs=2):
    folder, config = scratch("rugged_slow", CONFIG.read_text())
    revision = commit()

    def run(corner):
        log = folder / f"rugged_{corner}.log"
        figures, verdicts, failed, cpu = simulate(config, "rugged", corner, log, at=RUGGED_AT)
        out = folder / "runs" / f"rugged_{corner}_{RUGGED_AT.replace('=', '_')}"
        reread, faults, warnings = rugged_reduction(out)
        # signoff's summary line shortens a long list, so the reread is whole
        return reread or figures, verdicts, failed or bool(faults), cpu, faults, warnings

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, corners))

    names = []
    for figures, *_ in results:
        names += [name for name in figures if name not in names]
    lines = [
        "# Rugged drive at the slow corners",
        "",
        f"The rugged bench ran at {' and '.join(corners)} with VCC at 1.6 V (`make rugged-slow`, "
        f"commit {revision}, on the extracted core). A load whose transient stopped has no "
        "figure, and its stop is listed below the table.",
        "",
        "The figures of each run are given in the next table.",
        "",
        "| figure | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(figures.get(name, "") for figures, *_ in results) + " |")
    lines.append("| CPU minutes | " + " | ".join(f"{cpu:.1f}" for _, _, _, cpu, _, _ in results) + " |")
    lines += ["", "## Failures", ""]
    status = 0
    for corner, (_, verdicts, failed, _, faults, _) in zip(corners, results):
        status |= failed
        missed = [line for line in verdicts if not HELD.match(line)]
        if not failed and not missed:
            lines.append(f"- {corner}: none.")
        for line in faults + missed:
            lines.append(f"- {corner}: {line}")
    lines += ["", "## Warnings", ""]
    for corner, (_, _, failed, _, _, warnings) in zip(corners, results):
        if not warnings:
            lines.append(f"- {corner}: none.")
        after = "" if failed else " The run went on to the end of every load."
        for line in warnings:
            lines.append(f"- {corner}: {line}{after}")
    RUGGED_RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="runs outside CI")
    sub = parser.add_subparsers(dest="command", required=True)
    long_parser = sub.add_parser("p1db-long", help="P1dB sweep at 100 ns a level")
    long_parser.add_argument("--corner", default="ss_cold")
    cross_parser = sub.add_parser("crossings", help="each block's shortest bench at the crossings")
    cross_parser.add_argument("--only", nargs="*", default=list(CROSSINGS), choices=list(CROSSINGS))
    cross_parser.add_argument("--bench", nargs="*", default=[])
    cross_parser.add_argument("--jobs", type=int, default=1, help="runs side by side")
    rugged_parser = sub.add_parser("rugged-slow", help="rugged bench at the slow corners, 1.6 V")
    rugged_parser.add_argument("--corner", nargs="*", default=list(RUGGED_CORNERS))
    rugged_parser.add_argument("--jobs", type=int, default=2, help="runs side by side")
    args = parser.parse_args(argv)

    if args.command == "p1db-long":
        return p1db_long(args.corner)
    if args.command == "rugged-slow":
        return rugged_slow(args.corner, args.jobs)
    return crossings(args.only, args.bench, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
