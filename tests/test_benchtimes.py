"""Tests of CI's table of bench times."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import benchtimes  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_each_run_gets_its_own_times():
    found = benchtimes.runs(os.path.join(CASES, "signoff_times"))
    print(found)
    # wall and CPU printed in either order stay apart
    assert found == [("lock/ff", None, None), ("lock/tt", 3707.0, 2650.0), ("ring/tt", 900.0, 1200.0)]


def test_total_counts_only_printed_times():
    lines = benchtimes.table(benchtimes.runs(os.path.join(CASES, "signoff_times")))
    assert "none" in lines[1] and "failed or was stopped" in lines[1]
    assert lines[-1].split()[2] == "3850"
    assert "1 runs without a time" in lines[-1]


def test_garbled_time_fails():
    with pytest.raises(benchtimes.TimesError, match="37o7"):
        benchtimes.runs(os.path.join(CASES, "signoff_times_garbled"))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(benchtimes.TimesError, match="no such sign-off folder"):
        benchtimes.runs(str(tmp_path / "absent"))


def test_command_line_fails_on_a_missing_folder(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "benchtimes.py"), str(tmp_path / "absent")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such sign-off folder" in done.stderr


def test_folder_without_benches_says_so(tmp_path):
    lines = benchtimes.table(benchtimes.runs(str(tmp_path)))
    assert "no bench runs" in lines
