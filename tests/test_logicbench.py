"""Tests of the logic bench's reset test and its runner."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from mocrel import logicbench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PATCH = os.path.join(CASES, "logic_comp_en_unreset.patch")


@pytest.fixture(scope="module")
def reset_run(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("reset"))
    figures = logicbench.reset_test(folder)
    with open(os.path.join(folder, "reset.log")) as handle:
        return figures, handle.read()


def cycles(log, event):
    match = re.search(rf"^reset test: {re.escape(event)} after (\d+) reference cycles$", log, re.M)
    assert match, f"no '{event}' in the reset test's log"
    return int(match.group(1))


def test_rtl_has_no_unknown_output_after_reset(reset_run):
    figures, _ = reset_run
    assert figures["unknown_outputs"] == 0
    assert figures["reset_cycles_checked"] > 60000


def test_reset_test_reaches_every_mode(reset_run):
    _, log = reset_run
    assert cycles(log, "lock") < 13000
    assert cycles(log, "stby_ack") <= 4
    assert cycles(log, "relock from standby") <= 40
    assert cycles(log, "lor with the reference low") <= 5
    assert cycles(log, "lor with the reference high") <= 5
    assert cycles(log, "lock dropped after a 2 ns phase jump") <= 5
    assert cycles(log, "lock dropped after a band write") <= 5
    assert cycles(log, "lor after en with no reference") <= 8
    assert cycles(log, "lock dropped with the ring 12 % fast") <= 5
    assert cycles(log, "relock after a new search") < 13000
    assert "reset test: state 4 when the reference stops" in log
    assert cycles(log, "lock after standby and a lost reference during calibration") < 16000
    assert cycles(log, "cal_fail with a ring that ignores vc") < 13000
    assert "failed with band 1 fine 748 trim 0 gain 3 cal_fail 1" in log
    assert cycles(log, "cal_fail with a slow ring") < 13000
    assert "reset test: out_en 0 after cal_fail" in log
    assert "failed with band 15 fine 1023" in log


def test_planted_undriven_output_is_counted(tmp_path):
    with open(PATCH) as handle:
        assert handle.readline().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "rtl"), copy / "rtl")
    subprocess.run(["git", "apply", PATCH], cwd=copy, check=True)
    run = tmp_path / "run"
    run.mkdir()
    figures = logicbench.reset_test(str(run), rtl=str(copy / "rtl"))
    assert figures["unknown_outputs"] == 1
    with open(run / "reset.log") as handle:
        assert "reset test: comp_en unknown in" in handle.read()


def test_missing_icarus_fails_without_a_figure(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "mocrel.logicbench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr
    assert "unknown_outputs" not in result.stdout


def test_bench_that_does_not_compile_fails(tmp_path):
    with open(logicbench.RESET_BENCH) as handle:
        text = handle.read()
    broken = tmp_path / "reset_tb.sv"
    broken.write_text(text.replace("endmodule", ""))
    with pytest.raises(logicbench.LogicBenchError, match="does not compile"):
        logicbench.reset_test(str(tmp_path), bench=str(broken))


def test_empty_rtl_folder_fails(tmp_path):
    with pytest.raises(logicbench.LogicBenchError, match="no SystemVerilog files"):
        logicbench.reset_test(str(tmp_path), rtl=str(tmp_path))


def test_summary_gives_its_figures():
    lines = ["reset test: en low", "reset test: 3 unknown outputs in 120 checked cycles"]
    assert logicbench.reset_figures(lines) == {"unknown_outputs": 3, "reset_cycles_checked": 120}


@pytest.mark.parametrize("lines, message", [
    (["reset test: en low"], "0 summary lines"),
    (["reset test: 0 unknown outputs in 10 checked cycles"] * 2, "2 summary lines"),
    (["reset test: none unknown outputs in 10 checked cycles"], "cannot read"),
    (["reset test: 0 unknown outputs in 0 checked cycles"], "checked no cycles"),
])
def test_missing_or_garbled_summary_fails(lines, message):
    with pytest.raises(logicbench.LogicBenchError, match=message):
        logicbench.reset_figures(lines)
