# ----------------------------------------------------------------------------
# logic.py   pa_ctrl testbenches in Icarus
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

from .rf import MeasureError
from .spicedata import run_folder

ROOT    = Path(__file__).resolve().parent.parent
RTL     = ROOT / "rtl" / "pa_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"
TIMEOUT = 300

# testbench, figure, its tally of checks, tally figure, least tally
RUNS = [
    ("pa_ctrl_tb",       "failures",       "checks",  "checks",        5000),
    ("pa_ctrl_reset_tb", "reset_unknowns", "samples", "reset_samples", 10000),
]


def count(text, name, source="bench output"):
    """The one non-negative integer printed as 'name = N'."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if not found:
        raise MeasureError(f"{source}: no line '{name} = N'")
    if len(found) > 1:
        raise MeasureError(f"{source}: '{name}' printed {len(found)} times")
    value = found[0].strip()
    if not value.isdigit():
        raise MeasureError(f"{source}: '{name} = {value}' is not a count")
    return int(value)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not installed")
    return path


def simulate(sources, folder, name, options=("-Wall",)):
    """Compiles the sources with Icarus and returns what vvp printed."""
    folder = Path(folder).resolve()
    image = folder / f"{name}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", *options, "-o", str(image)] + [str(path) for path in sources],
        capture_output=True, text=True, timeout=TIMEOUT)
    (folder / f"{name}.compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise MeasureError(f"{name}: compile failed\n{build.stderr.strip()}")

    try:
        run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                             cwd=folder, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: still running after {TIMEOUT} s") from None
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"{name}: vvp exited with {run.returncode}\n{run.stdout[-2000:]}")
    return run.stdout


def measure(folder, design=None, options=("-Wall",), prefix=""):
    """Both testbenches on the RTL, or on other design sources such as a netlist."""
    design = [RTL] if design is None else list(design)
    figures = {}
    for bench, name, tally, tally_name, least in RUNS:
        text = simulate(design + [BENCHES / f"{bench}.sv"], folder, prefix + bench, options)
        checked = count(text, tally, bench)
        if checked < least:
            raise MeasureError(f"{bench}: {checked} {tally}, at least {least} expected")
        figures[prefix + name] = count(text, name, bench)
        figures[prefix + tally_name] = checked
    return figures


def main():
    # Figures are printed only once both benches have run, so a broken
    # bench never leaves a zero behind.
    try:
        figures = measure(run_folder())
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
