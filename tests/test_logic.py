# ----------------------------------------------------------------------------
# test_logic.py   Icarus runner of the pa_ctrl testbenches
# ----------------------------------------------------------------------------

import pytest

from measure import logic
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
