#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py   stock OpenROAD flow and corner timing of pa_ctrl
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import flow, logic  # noqa: E402
from measure.rf import MeasureError  # noqa: E402

FLOW_FILES  = ROOT / "flow"
CONFIG      = FLOW_FILES / "config.mk"
SDC         = FLOW_FILES / "pa_ctrl.sdc"
TIMING      = FLOW_FILES / "timing.tcl"
DRC         = FLOW_FILES / "drc.tcl"
CORNERS     = ("slow", "fast")
CORES       = "2"
FLOW_LIMIT  = 40 * 60
STA_LIMIT   = 300
CELL_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise MeasureError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(home)


def make(work, targets, log):
    # abc can hang under a long TMPDIR, so the flow gets /tmp
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=CORES)
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}"] + targets
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=work, env=env, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=FLOW_LIMIT)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"flow still running after {FLOW_LIMIT} s, see {log}") from None
    if result.returncode != 0:
        raise MeasureError(f"flow failed with {result.returncode}, see {log}")


def platform_value(work, name):
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["make", "-s", "-f", str(flow_home() / "Makefile"),
                             f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"print-{name}"],
                            cwd=work, env=env, capture_output=True, text=True, timeout=120)
    prefix = f"{name}: "
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1 or not lines[0][len(prefix):].strip():
        raise MeasureError(f"no value of {name} from the flow's platform")
    return lines[0][len(prefix):].split()


def final_drc(odb, report):
    openroad = shutil.which("openroad")
    if openroad is None:
        raise MeasureError("openroad is not installed")
    if report.exists():
        report.unlink()
    env = dict(os.environ, DRC_ODB=str(odb), DRC_REPORT=str(report))
    result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(DRC)], env=env,
                            capture_output=True, text=True, timeout=STA_LIMIT)
    (report.parent / "drc.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "drc_checked = 1" not in result.stdout:
        raise MeasureError("the rule check of the final database did not finish, see drc.log")
    return flow.drc_report_violations(flow.read_text(report))


def corner_timing(corner, libraries, netlist, spef, report):
    sta = shutil.which("sta")
    if sta is None:
        raise MeasureError("sta is not installed")
    env = dict(os.environ, TIMING_LIBS=" ".join(libraries), TIMING_NETLIST=str(netlist),
               TIMING_SPEF=str(spef), TIMING_SDC=str(SDC))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(TIMING)], env=env,
                            capture_output=True, text=True, timeout=STA_LIMIT)
    report.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise MeasureError(f"timing at the {corner} corner failed, see {report}")
    text = report.read_text()
    return (flow.corner_slack(text, "setup", report.name),
            flow.corner_slack(text, "hold", report.name))


def netlist_benches(netlist, folder):
    """The RTL's testbenches on the routed netlist with the kit's cell models."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT is not set")
    models = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    sources = [models / name for name in CELL_MODELS]
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{source}: missing")
    # The cell models clock their registers through the delayed nets of
    # $setuphold, which Icarus drives only with -gspecify.
    figures = logic.measure(folder, sources + [netlist], options=("-gspecify",), prefix="netlist_")
    if figures["netlist_failures"] or figures["netlist_reset_unknowns"]:
        raise MeasureError(f"the routed netlist fails the RTL's testbenches: {figures}")
    return figures


def run(out):
    out = Path(out).resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    start = time.monotonic()

    # stock flow
    make(work, ["finish"], out / "flow.log")
    results = work / "results" / "ihp-sg13g2" / "pa_ctrl" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "pa_ctrl" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "pa_ctrl" / "base"
    for name in ("6_final.odb", "6_final.v", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise MeasureError(f"the flow left no {name}")
    minutes = (time.monotonic() - start) / 60

    # routing violations, as the router left them and in the final database
    routed = flow.route_violations(flow.read_text(logs / "5_2_route.log"), "5_2_route.log")
    marked = flow.drc_report_violations(flow.read_text(reports / "5_route_drc.rpt"))
    if marked != routed:
        raise MeasureError(f"the router counted {routed} violations and reported {marked}")
    violations = final_drc(results / "6_final.odb", out / "final_drc.rpt")

    # routed netlist with the RTL's port order
    netlist = flow.order_ports(flow.read_text(results / "6_final.v"), source="6_final.v")
    (out / "pa_ctrl.v").write_text(netlist)

    # the netlist must behave as the RTL
    gates = out / "netlist_benches"
    gates.mkdir(exist_ok=True)
    netlist_figures = netlist_benches(out / "pa_ctrl.v", gates)

    # slack at each corner, one Liberty set at a time
    figures = {"drc_violations": violations, "route_violations": routed}
    for corner in CORNERS:
        libraries = platform_value(work, f"{corner.upper()}_LIB_FILES")
        setup, hold = corner_timing(corner, libraries, out / "pa_ctrl.v", results / "6_final.spef",
                                    out / f"timing_{corner}.rpt")
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures.update(netlist_figures)
    figures["flow_minutes"] = minutes
    return figures


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not target:
        print("usage: run.py FOLDER (or SIGNOFF_DIR set)", file=sys.stderr)
        sys.exit(2)
    try:
        figures = run(target)
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
