# ----------------------------------------------------------------------------
# flow.py   routing and timing reports of the pa_ctrl flow
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from .rf import MeasureError

PORTS = ["clk", "rst_n", "ena", "enb", "test", "en_a", "en_b", "step", "sample"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def route_violations(log_text, source="route log"):
    """Violations left by the detailed router, from its last count."""
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise MeasureError(f"{source}: no count of violations")
    if "Design has unrouted nets" in log_text:
        raise MeasureError(f"{source}: unrouted nets")
    return int(counts[-1])


def drc_report_violations(report_text):
    """Markers in the detailed router's violation report."""
    return len(re.findall(r"^\s*violation type:", report_text, re.M))


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def slack(report_text, check, source="timing report"):
    """The one worst slack that timing.tcl prints for setup or hold."""
    found = re.findall(rf"^{check}_slack = (.*)$", report_text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{source}: {len(found)} lines of {check}_slack, one expected")
    value = found[0].strip()
    if not re.fullmatch(NUMBER, value):
        raise MeasureError(f"{source}: {check}_slack = {value} is not a number")
    # OpenSTA gives a huge slack when nothing is timed
    if abs(float(value)) > 1e6:
        raise MeasureError(f"{source}: no {check} path was timed")
    return float(value)


def path_slacks(report_text, check):
    """Slack of every setup (max) or hold (min) path that report_checks printed."""
    kind = {"setup": "max", "hold": "min"}[check]
    slacks = []
    for block in re.split(r"^Startpoint:", report_text, flags=re.M)[1:]:
        if not re.search(rf"^Path Type: {kind}\s*$", block, re.M):
            continue
        found = re.search(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)", block, re.M)
        if found is None:
            raise MeasureError(f"a {check} path without its slack")
        slacks.append(float(found.group(1)))
    return slacks


def corner_slack(report_text, check, source="timing report"):
    """Worst slack of one check, which must be the worst of the paths listed."""
    if "unconstrained" in report_text.lower():
        raise MeasureError(f"{source}: unconstrained endpoints")
    worst = slack(report_text, check, source)
    paths = path_slacks(report_text, check)
    if not paths:
        raise MeasureError(f"{source}: no {check} path in the report")
    if abs(worst - min(paths)) > 2e-3:
        raise MeasureError(f"{source}: worst {check} slack {worst}, worst path {min(paths)}")
    return worst


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def module_ports(netlist_text, module="pa_ctrl", source="netlist"):
    """Port names of a module header, in order."""
    header = re.search(rf"^\s*module\s+{module}\s*\((.*?)\)\s*;", netlist_text, re.M | re.S)
    if header is None:
        raise MeasureError(f"{source}: no module {module}")
    return [name.strip().lstrip("\\") for name in header.group(1).split(",") if name.strip()]


def order_ports(netlist_text, module="pa_ctrl", source="netlist"):
    """The netlist with its module header listing the ports as the RTL does."""
    ports = module_ports(netlist_text, module, source)
    if sorted(ports) != sorted(PORTS):
        raise MeasureError(f"{source}: ports {ports}, expected {PORTS}")
    header = f"module {module} ({', '.join(PORTS)});"
    return re.sub(rf"^\s*module\s+{module}\s*\(.*?\)\s*;", header, netlist_text, count=1,
                  flags=re.M | re.S)

