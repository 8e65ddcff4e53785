#-------------------------------------------------------------------------------
# test_bench_time.py  Known answers for the bench CPU-time table
#-------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "char"))

CASES = Path(__file__).resolve().parent / "cases"

import bench_time
from sahrix import cpu_time


#-------------------------------------------------------------------------------
# Sums
#-------------------------------------------------------------------------------

def test_bench_sums_every_run_folder():
    times = bench_time.bench_times(CASES / "bench_time_good")
    assert times["march"] == (2, 2, pytest.approx(1800.6))
    assert times["offset"] == (2, 3, pytest.approx(180.0))


def test_table_gives_minutes_and_total():
    lines = bench_time.table([CASES / "bench_time_good"])
    assert lines[1].split() == ["bench_time_good/march", "2", "2", "30.0"]
    assert lines[2].split() == ["bench_time_good/offset", "2", "3", "3.0"]
    assert lines[-1].split() == ["total", "4", "5", "33.0"]


def test_log_that_ngspice_did_not_write_is_left_out():
    assert bench_time.log_seconds(CASES / "bench_time_good/spec/offset/tt_sample_1/command.log") is None
    assert bench_time.log_seconds(CASES / "bench_time_good/spec/march/tt/run.log") == pytest.approx(600.0)


#-------------------------------------------------------------------------------
# Inputs that must fail
#-------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [("bench_time_missing", "0 CPU time lines"),
                                           ("bench_time_garbled", "garbled"),
                                           ("bench_time_twice", "2 CPU time lines"),
                                           ("bench_time_no_ngspice", "no ngspice log"),
                                           ("bench_time_empty", "no bench folder")])
def test_bad_folder_fails(case, message):
    with pytest.raises(bench_time.TimeError, match=message):
        bench_time.bench_times(CASES / case)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(bench_time.TimeError):
        bench_time.bench_times(tmp_path / "absent")


def test_command_line_fails_on_a_bad_folder(capsys):
    assert bench_time.main(["bench_time.py", str(CASES / "bench_time_missing")]) == 1
    assert "bench_time:" in capsys.readouterr().err


#-------------------------------------------------------------------------------
# CPU time of the calling process
#-------------------------------------------------------------------------------

def test_process_without_ngspice_above_fails():
    with pytest.raises(OSError, match="no ngspice"):
        cpu_time.ngspice_seconds(os.getpid())


def test_printed_line_is_the_one_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: test\n" + cpu_time.line(75.256) + "\n")
    assert bench_time.log_seconds(log) == pytest.approx(75.26)
