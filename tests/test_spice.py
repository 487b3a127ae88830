"""Tests of the deck runner's checks on ngspice's log."""

import os
import subprocess
import sys

import pytest

from mocrel import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def deck(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_rc_step_gives_its_known_value(tmp_path):
    result = spice.run(deck("spice_rc.sp"), str(tmp_path), "rc", expect=["v_tau"])
    # 1 - exp(-1) at one time constant
    assert result["v_tau"] == pytest.approx(0.6321, abs=2e-3)


def test_rc_step_under_hsa_gives_the_same_value(tmp_path):
    result = spice.run(deck("spice_rc.sp"), str(tmp_path), "rc", expect=["v_tau"], hsa=True)
    assert result["v_tau"] == pytest.approx(0.6321, abs=2e-3)
    with open(result.log) as handle:
        assert "Compatibility modes selected: hs a" in handle.read()


def test_deck_includes_the_core_after_the_cells(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.include /kit/sky130_fd_sc_hd.spice\n")
    text = spice.deck("t", str(header), "/cells.spice", "r1 a 0 1")
    lines = text.splitlines()
    assert lines.index(".include /cells.spice") + 1 == lines.index(f".include {spice.core_file()}")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(spice.SpiceError, match="mocrel_core.sp: no such file"):
        spice.core_file()


@pytest.mark.parametrize("case, message", [
    ("spice_ic_misspelt.sp", "IC on non-existent node - bb"),
    ("spice_measure_used.sp", "t_never"),
    ("spice_measure_control.sp", "t_never"),
])
def test_deck_that_ngspice_passes_with_a_warning_fails(tmp_path, case, message):
    # each deck also prints v_tau, so only the check of the log can void it
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(deck(case), str(tmp_path), "case", expect=["v_tau"])


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no value printed for v_other"):
        spice.run(deck("spice_rc.sp"), str(tmp_path), "rc", expect=["v_other"])


def test_warning_alone_in_a_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning : IC on non-existent node - xring.ap, ignored\nv_tau = 0.632\n")
    with pytest.raises(spice.SpiceError, match="non-existent"):
        spice._result(0, str(log), 1.0, expect=["v_tau"])


def test_measure_that_a_search_expects_to_fail_passes(tmp_path):
    result = spice.run(deck("spice_measure_search.sp"), str(tmp_path), "search", expect=["levels_reached", "v_tau"])
    # 1 - exp(-3) = 0.95 reaches 0.8 but not 0.97 or 1.2 within three time constants
    assert result["levels_reached"] == 4
    assert result["v_tau"] == pytest.approx(0.6321, abs=2e-3)


def test_search_fails_once_its_measure_is_not_listed(tmp_path):
    text = deck("spice_measure_search.sp").replace("* may_fail: t_cross\n", "")
    with pytest.raises(spice.SpiceError, match="t_cross"):
        spice.run(text, str(tmp_path), "search")


def test_listed_measure_used_without_a_preset_still_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="Undefined parameter"):
        spice.run(deck("spice_measure_used_listed.sp"), str(tmp_path), "listed", expect=["v_tau"])


def test_may_fail_names_are_read_from_the_deck():
    assert spice.may_fail_in("* title\n* may_fail: T_Up t_down\n*may_fail: x\nr1 a 0 1k\n") == {"t_up", "t_down", "x"}
    assert spice.may_fail_in("* title\nr1 a 0 1k\n") == set()


def check_logs(log, deck_path=os.path.join(CASES, "spice_rc.sp")):
    return subprocess.run([sys.executable, "-m", "mocrel.spice", deck_path, log], cwd=ROOT,
                          capture_output=True, text=True)


def test_log_check_passes_a_clean_log(tmp_path):
    log = tmp_path / "clean.log"
    log.write_text("Warning: Dynamic gmin stepping failed\nv_tau = 0.632\n")
    assert check_logs(str(log)).returncode == 0


def test_log_check_fails_a_misspelt_initial_condition(tmp_path):
    log = tmp_path / "ic.log"
    log.write_text("Warning : IC on non-existent node - bb, ignored\n   Please check line .ic v(bb)=0.5\n")
    done = check_logs(str(log))
    assert done.returncode == 1
    assert "non-existent node - bb" in done.stderr


def test_log_check_fails_a_missing_log(tmp_path):
    done = check_logs(str(tmp_path / "absent.log"))
    assert done.returncode == 1
    assert "absent.log" in done.stderr


def simdeck(case):
    return subprocess.run([os.path.join(ROOT, "tools", "simdeck"), os.path.join(CASES, case), "tt"],
                          capture_output=True, text=True)


def test_block_runner_gives_the_known_value():
    done = simdeck("spice_rc.sp")
    assert done.returncode == 0, done.stdout + done.stderr
    value = float(done.stdout.split("v_tau")[1].split("=")[1].split()[0])
    assert value == pytest.approx(0.6321, abs=2e-3)


def test_block_runner_fails_a_misspelt_initial_condition():
    done = simdeck("spice_ic_misspelt.sp")
    assert done.returncode == 1
    assert "IC on non-existent node - bb" in done.stderr
