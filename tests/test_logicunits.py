"""Known answers of the logic's gain rule and rate counter, in Icarus."""

import os

import pytest

from mocrel import logicbench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "tests", "cases", "logic_units_tb.sv")

# code boundaries of the pump's gain code, in 64ths of its unit current
BOUNDARIES = (38, 46, 54, 65, 77, 92, 109)


def rule(step, target):
    """Gain code and failure by the loop-gain calibration rule."""
    if step <= 0:
        return 3, 1
    return sum(1 for boundary in BOUNDARIES if step * boundary < target), 0


@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("units"))
    image = logicbench.build(folder, logicbench.RTL, BENCH, "logic_units_tb", "units")
    return logicbench.simulate(folder, image, "units")


def rows(lines, kind):
    found = [line.split()[1:] for line in lines if line.startswith(kind + " ")]
    assert found, f"no '{kind}' lines"
    return found


def test_gain_code_follows_the_rule_at_every_step(lines):
    found = rows(lines, "gain")
    assert len(found) == 3 * 404
    for step, target, code, fail in found:
        assert (int(code), int(fail)) == rule(int(step), int(target)), (step, target)


def test_gain_code_known_answers():
    # at tt a step of 78 counts needs about 1.3 times the unit current, code 5 (84/64)
    assert rule(78, 6500) == (5, 0)
    assert rule(99, 6500) == (4, 0)
    assert rule(0, 6500) == (3, 1)
    assert rule(-5, 6500) == (3, 1)
    assert rule(1, 6500) == (7, 0)


@pytest.mark.parametrize("ratio", [0.9, 1.0, 1.1])
@pytest.mark.parametrize("window", [256, 4096])
def test_rate_counter_counts_clk80_over_the_window(lines, ratio, window):
    counts = {(float(r), int(w)): int(n) for r, w, n in rows(lines, "rate")}
    assert counts[(ratio, window)] == pytest.approx(window * ratio, abs=1)
