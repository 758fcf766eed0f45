#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_times.py   run time of each bench from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "records" / "bench_cpu.md"

# files that a run writes last, after its simulation and reduction
LAST_FILES = ("post.log", "command.log", "run.log")


class TimeError(Exception):
    pass


def run_seconds(folder):
    """Seconds from a run folder's first written file to its last."""
    files = [path for path in folder.iterdir() if path.is_file()]
    if not files:
        raise TimeError(f"{folder} holds no files")
    if not any(path.name in LAST_FILES for path in files):
        raise TimeError(f"{folder} holds none of {', '.join(LAST_FILES)}")
    times = [path.stat().st_mtime for path in files]
    return max(times) - min(times)


def bench_times(spec):
    """Seconds of every run, by bench and run folder name."""
    if not spec.is_dir():
        raise TimeError(f"{spec} is missing")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = {run.name: run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()}
        if runs:
            times[bench.name] = runs
    if not times:
        raise TimeError(f"{spec} holds no bench runs")
    return times


def record(configs, commit, cpu_minutes):
    if not cpu_minutes > 0:
        raise TimeError(f"the run's CPU time must be positive, got {cpu_minutes}")
    wall = sum(sum(runs.values()) for times in configs.values() for runs in times.values()) / 60
    if wall <= 0:
        raise TimeError("the runs add up to no time")
    share = cpu_minutes / wall
    lines = ["# Run time of each bench",
             "",
             f"Typed out by doc/run_times.py from the whole sign-off run of .ci/run at commit {commit}. "
             "Each ngspice run has one thread. The minutes of a run are the time from the first to the "
             "last file of its run folder, read while the machine's cores were shared with other runs, "
             f"so they overstate its CPU time. .ci/run measured {cpu_minutes:.1f} CPU-minutes for the "
             f"whole run, against {wall:.1f} minutes of runs, and the CPU column shares that figure out "
             "in proportion to the runs' minutes. That figure also holds the tests, the layout, the flow "
             "and the planted faults, so the column is an upper estimate, not a measurement of each run. "
             "Runs with samples are the mismatch samples at tt.",
             ""]
    for name, times in configs.items():
        lines += [f"## {name}", "",
                  "| bench | runs | minutes of runs | CPU-minutes, estimated | longest run | its minutes |",
                  "|---|---|---|---|---|---|"]
        for bench, runs in times.items():
            minutes = sum(runs.values()) / 60
            longest = max(runs, key=runs.get)
            lines.append(f"| {bench} | {len(runs)} | {minutes:.1f} | {minutes * share:.1f} | "
                         f"{longest} | {runs[longest] / 60:.1f} |")
        lines.append("")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="record the run time of each bench")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--configs", nargs="+", default=["pa_core", "pa_driver"])
    parser.add_argument("--commit", required=True, help="commit of the run")
    parser.add_argument("--cpu-minutes", type=float, required=True,
                        help="CPU time of the whole run, as .ci/run prints it")
    parser.add_argument("--output", type=Path, default=RECORD)
    args = parser.parse_args(argv)
    try:
        configs = {name: bench_times(args.build / name / "spec") for name in args.configs}
        text = record(configs, args.commit, args.cpu_minutes)
    except TimeError as error:
        print(f"run_times.py: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
