"""Tests of the RTL lint."""

import glob
import os

import pytest

from mocrel import rtllint

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return [os.path.join(CASES, name + ".sv")]


def test_rtl_has_no_latch_and_no_second_driver():
    files = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    assert files
    assert rtllint.problems(files, "mocrel_logic") == []


def test_clean_case_passes():
    assert rtllint.problems(case("lint_clean"), "lint_clean") == []


def test_latch_fails_in_both_tools():
    assert any("check -assert" in line for line in rtllint.yosys(case("lint_latch"), "lint_latch"))
    assert any("LATCH" in line for line in rtllint.verilator(case("lint_latch"), "lint_latch"))


def test_second_driver_fails():
    found = rtllint.problems(case("lint_multidriven"), "lint_multidriven")
    assert any("conflicting drivers" in line or "check -assert" in line for line in found)


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(rtllint.LintError, match="yosys is not installed"):
        rtllint.problems(case("lint_clean"), "lint_clean")
