#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# extra_runs.py   long-dwell P1dB and corner crossings outside CI
# ----------------------------------------------------------------------------

import argparse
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

# shortest bench of each block
BLOCK_BENCHES = (
    ("unit_cell, combiner",  "sparam"),
    ("bias_mirror",          "bias_loop"),
    ("bias_ref",             "startup"),
    ("detector",             "detector"),
    ("vcas_divider",         "p1db"),
    ("supply_bypass",        "supply"),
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


def simulate(config, bench, corner, log):
    # a run folder of its own, so that runs of one bench may go side by side
    out = config.parent / "runs" / f"{bench}_{corner}"
    result = subprocess.run(
        ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
         "--samples", "0", "--out", str(out.relative_to(ROOT))],
        cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(rf"^{bench} {corner}: (.*)$", line)
        if found:
            for pair in found.group(1).split(", "):
                key, _, value = pair.partition("=")
                figures[key.strip()] = value.strip()
    verdicts = [line for line in result.stdout.splitlines() if line.startswith("row ")]
    failed = result.returncode != 0 or not figures
    return figures, verdicts, failed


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

    figures, verdicts, failed = simulate(config, "p1db", corner, folder / f"p1db_{corner}.log")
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
    for (block, bench, name), (figures, verdicts, failed) in zip(runs, results):
        status |= failed
        missed = [line for line in verdicts if " met " not in line and "measured" not in line]
        shown = ", ".join(f"{key}={value}" for key, value in figures.items()
                          if not key.startswith("step_"))
        rows = "failed to run" if failed else ("; ".join(missed) if missed else "all met")
        report.append(f"| {block} | {bench} | {name} | {shown} | {rows} |")
        print(report[-1], flush=True)
    (config.parent / "results.md").write_text("\n".join(report) + "\n")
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
    args = parser.parse_args(argv)

    if args.command == "p1db-long":
        return p1db_long(args.corner)
    return crossings(args.only, args.bench, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
