# ----------------------------------------------------------------------------
# test_logic.py   pa_ctrl testbench runner and flow reports
# ----------------------------------------------------------------------------

import pytest

from measure import flow, logic
from measure.rf import MeasureError

STUB_MODULE = "module pa_ctrl_stub; endmodule\n"


def bench(tmp_path, name, body):
    path = tmp_path / f"{name}.sv"
    path.write_text(f"module {name}; initial begin\n{body}\nend endmodule\n")
    return path


# ----------------------------------------------------------------------------
# Counts in the bench output
# ----------------------------------------------------------------------------

def test_count_reads_each_figure():
    text = "FAIL 20 ns: cycle\nchecks = 7490\nfailures = 3\n"
    assert logic.count(text, "failures") == 3
    assert logic.count(text, "checks") == 7490


def test_count_refuses_a_missing_line():
    with pytest.raises(MeasureError):
        logic.count("checks = 7490\n", "failures")
    with pytest.raises(MeasureError):
        logic.count("", "reset_unknowns")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 1.5",
                                  "failures =", "failures = 2 3"])
def test_count_refuses_a_garbled_value(line):
    with pytest.raises(MeasureError):
        logic.count(f"checks = 10\n{line}\n", "failures")


def test_count_refuses_a_repeated_line():
    with pytest.raises(MeasureError):
        logic.count("failures = 0\nfailures = 4\n", "failures")


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def test_simulate_returns_what_the_bench_prints(tmp_path):
    source = bench(tmp_path, "known", '$display("checks = 12"); $display("failures = 2");')
    text = logic.simulate([source], tmp_path, "known")
    assert logic.count(text, "failures") == 2
    assert logic.count(text, "checks") == 12


def test_simulate_refuses_a_compile_error(tmp_path):
    source = bench(tmp_path, "broken", '$display("failures = 0") oops;')
    with pytest.raises(MeasureError, match="compile"):
        logic.simulate([source], tmp_path, "broken")


def test_simulate_refuses_a_fatal_stop(tmp_path):
    source = bench(tmp_path, "fatal", '$display("failures = 0"); $fatal(1);')
    with pytest.raises(MeasureError, match="exited"):
        logic.simulate([source], tmp_path, "fatal")


def test_simulate_refuses_a_missing_source(tmp_path):
    with pytest.raises(MeasureError):
        logic.simulate([tmp_path / "absent.sv"], tmp_path, "absent")


# ----------------------------------------------------------------------------
# Whole measurement
# ----------------------------------------------------------------------------

def stub_benches(monkeypatch, tmp_path, checks):
    rtl = tmp_path / "stub.sv"
    rtl.write_text(STUB_MODULE)
    bench(tmp_path, "pa_ctrl_tb", f'$display("checks = {checks}"); $display("failures = 0");')
    bench(tmp_path, "pa_ctrl_reset_tb",
          '$display("samples = 20000"); $display("reset_unknowns = 5");')
    monkeypatch.setattr(logic, "RTL", rtl)
    monkeypatch.setattr(logic, "BENCHES", tmp_path)


def test_measure_reports_both_figures(monkeypatch, tmp_path):
    stub_benches(monkeypatch, tmp_path, 6000)
    figures = logic.measure(tmp_path)
    assert figures["failures"] == 0
    assert figures["reset_unknowns"] == 5
    assert figures["checks"] == 6000
    assert figures["reset_samples"] == 20000


def test_measure_refuses_a_bench_with_too_few_checks(monkeypatch, tmp_path):
    stub_benches(monkeypatch, tmp_path, 40)
    with pytest.raises(MeasureError, match="checks"):
        logic.measure(tmp_path)


def test_main_prints_no_figure_when_a_bench_breaks(monkeypatch, tmp_path, capsys):
    stub_benches(monkeypatch, tmp_path, 6000)
    bench(tmp_path, "pa_ctrl_reset_tb", '$display("reset_unknowns = 0"); $fatal(1);')
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Routing reports
# ----------------------------------------------------------------------------

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = {first}.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
"""

MARKER = """violation type: Short
\tsrcs: net:_03_ net:_06_
\tbbox = (43.5750, 85.1150) - (43.7850, 85.4050) on Layer Metal1
"""


def test_route_violations_take_the_last_iteration():
    assert flow.route_violations(ROUTE_LOG.format(first=6, last=0)) == 0
    assert flow.route_violations(ROUTE_LOG.format(first=0, last=6)) == 6


def test_route_violations_refuse_a_log_without_a_count():
    with pytest.raises(MeasureError):
        flow.route_violations("[INFO DRT-0194] Start detail routing.\n")


def test_route_violations_refuse_unrouted_nets():
    with pytest.raises(MeasureError):
        flow.route_violations(ROUTE_LOG.format(first=3, last=0) + "Design has unrouted nets.\n")


def test_drc_report_counts_markers():
    assert flow.drc_report_violations("") == 0
    assert flow.drc_report_violations(MARKER * 3) == 3


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow.read_text(tmp_path / "5_route_drc.rpt")


# ----------------------------------------------------------------------------
# Timing reports
# ----------------------------------------------------------------------------

def timing_path(kind, slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: test_meta (rising edge-triggered flip-flop clocked by clk)
Endpoint: test_sync (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: {kind}

---------------------------------------------------------------------------
                              0.339   data required time
                             -0.448   data arrival time
---------------------------------------------------------------------------
                             {slack:7.3f}   slack ({state})

"""


def timing_report(setup_paths, hold_paths, setup, hold):
    paths = [timing_path("max", value) for value in setup_paths]
    paths += [timing_path("min", value) for value in hold_paths]
    return "".join(paths) + f"setup_slack = {setup}\nhold_slack = {hold}\n"


@pytest.mark.parametrize("order", [1, -1])
def test_corner_slack_is_the_worst_path(order):
    text = timing_report([14.912, 3.5][::order], [0.609, 0.109][::order], "3.5000", "0.1090")
    assert flow.corner_slack(text, "setup") == pytest.approx(3.5)
    assert flow.corner_slack(text, "hold") == pytest.approx(0.109)


def test_corner_slack_keeps_its_sign():
    text = timing_report([2.0, -0.25], [0.3], "-0.2500", "0.3000")
    assert flow.corner_slack(text, "setup") == pytest.approx(-0.25)


def test_corner_slack_refuses_a_worst_slack_not_in_the_paths():
    text = timing_report([14.912, 3.5], [0.609], "14.9120", "0.6090")
    with pytest.raises(MeasureError):
        flow.corner_slack(text, "setup")


@pytest.mark.parametrize("line", ["setup_slack = nan", "setup_slack = 1e+30", "setup_slack = ",
                                  "setup_slack = 3.5 ns"])
def test_corner_slack_refuses_a_garbled_slack(line):
    text = timing_report([3.5], [0.6], "3.5", "0.6").replace("setup_slack = 3.5", line)
    with pytest.raises(MeasureError):
        flow.corner_slack(text, "setup")


def test_corner_slack_refuses_a_missing_slack_or_path():
    with pytest.raises(MeasureError):
        flow.corner_slack(timing_report([3.5], [0.6], "3.5", "0.6").replace("hold_slack", "x"),
                          "hold")
    with pytest.raises(MeasureError):
        flow.corner_slack(timing_report([3.5], [], "3.5", "0.6"), "hold")


def test_corner_slack_refuses_unconstrained_endpoints():
    text = "Warning: There are 2 unconstrained endpoints.\n" + timing_report([3.5], [0.6], "3.5",
                                                                             "0.6")
    with pytest.raises(MeasureError):
        flow.corner_slack(text, "setup")


# ----------------------------------------------------------------------------
# Routed netlist
# ----------------------------------------------------------------------------

NETLIST = """module pa_ctrl (clk, en_a, en_b, ena, enb, rst_n, sample, step, test);
 input clk;
 sg13g2_buf_1 input1 (.A(clk), .X(net1));
endmodule
"""


def test_ports_follow_the_rtl_order():
    ordered = flow.order_ports(NETLIST)
    assert flow.module_ports(ordered) == flow.PORTS
    assert "sg13g2_buf_1 input1" in ordered


def test_ports_refuse_a_missing_port_or_module():
    with pytest.raises(MeasureError):
        flow.order_ports(NETLIST.replace(" sample,", ""))
    with pytest.raises(MeasureError):
        flow.order_ports(NETLIST.replace("module pa_ctrl", "module other"))
