"""Tests of the make targets' judgement of a signoff sim log."""

import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TOOL = os.path.join(ROOT, "tools", "simreport")


def report(tmp_path, case, corner="tt", plot=True):
    log = os.path.join(CASES, case) if case else str(tmp_path / "missing.txt")
    source = tmp_path / "lock.png"
    if plot:
        source.write_bytes(b"plot")
    copy = tmp_path / "lock_copy.png"
    done = subprocess.run([TOOL, "lock", corner, log, str(source), str(copy)], capture_output=True, text=True)
    return done.returncode, done.stdout, copy


def test_open_rows_are_listed_and_the_plot_kept(tmp_path):
    code, output, copy = report(tmp_path, "simlog_lock_open.txt")
    print(output)
    assert code == 0
    assert copy.read_bytes() == b"plot"
    listed = output.split("rows missed or not measured at tt:\n")[1].splitlines()
    assert listed == ["  dj (missed)", "  agreement (not measured)"]


def test_every_row_met(tmp_path):
    code, output, _ = report(tmp_path, "simlog_lock_met.txt")
    assert code == 0
    assert "every row of the bench is met at tt" in output


def test_failed_bench_fails(tmp_path):
    code, output, copy = report(tmp_path, "simlog_lock_failed.txt")
    assert code == 1
    assert "the bench failed" in output
    assert not copy.exists()


def test_timed_out_bench_fails(tmp_path):
    code, output, _ = report(tmp_path, "simlog_lock_timeout.txt", corner="ff")
    assert code == 1
    assert "the bench failed at ff" in output


def test_missing_log_fails(tmp_path):
    code, output, _ = report(tmp_path, None)
    assert code == 1
    assert "no log" in output


def test_log_of_another_corner_fails(tmp_path):
    code, output, _ = report(tmp_path, "simlog_lock_met.txt", corner="ss")
    assert code == 1
    assert "no figures of lock at ss" in output


def test_missing_plot_fails(tmp_path):
    code, output, _ = report(tmp_path, "simlog_lock_met.txt", plot=False)
    assert code == 1
    assert "left no plot" in output


@pytest.mark.parametrize("case", ["wrdata_empty.txt"])
def test_empty_log_fails(tmp_path, case):
    code, _, _ = report(tmp_path, case)
    assert code == 1
