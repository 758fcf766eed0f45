# ----------------------------------------------------------------------------
# test_run_times.py   bench run times from run folders
# ----------------------------------------------------------------------------

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("run_times", ROOT / "doc" / "run_times.py")
run_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_times)


def make_run(folder, start, stop, last="post.log"):
    folder.mkdir(parents=True)
    first = folder / "cells.spice"
    final = folder / last
    first.write_text("x")
    final.write_text("x")
    os.utime(first, (start, start))
    os.utime(final, (stop, stop))


def test_run_spans_first_to_last_file(tmp_path):
    make_run(tmp_path / "run", 1000.0, 1150.0)
    assert run_times.run_seconds(tmp_path / "run") == pytest.approx(150.0)


def test_benches_sum_and_longest_in_both_orders(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "p1db" / "tt", 0.0, 120.0)
    make_run(spec / "p1db" / "ss_hot", 0.0, 240.0)
    make_run(spec / "sparam" / "tt", 0.0, 30.0)
    make_run(spec / "sparam" / "ff_cold", 0.0, 90.0)
    times = run_times.bench_times(spec)
    text = run_times.record({"pa_driver": times}, "abc1234", 4.0)
    assert "| p1db | 2 | 6.0 | 3.0 | ss_hot | 4.0 |" in text
    assert "| sparam | 2 | 2.0 | 1.0 | ff_cold | 1.5 |" in text
    assert "against 8.0 minutes of runs" in text
    assert "commit abc1234" in text


def test_cpu_time_of_zero_fails(tmp_path):
    make_run(tmp_path / "spec" / "p1db" / "tt", 0.0, 60.0)
    times = run_times.bench_times(tmp_path / "spec")
    with pytest.raises(run_times.TimeError):
        run_times.record({"pa_driver": times}, "abc1234", 0.0)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(run_times.TimeError):
        run_times.bench_times(tmp_path / "nothing")


def test_run_without_its_last_file_fails(tmp_path):
    make_run(tmp_path / "run", 0.0, 10.0, last="sweep.dat")
    with pytest.raises(run_times.TimeError):
        run_times.run_seconds(tmp_path / "run")
