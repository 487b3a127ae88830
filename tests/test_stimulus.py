"""Tests of the bench's logic stimuli."""

import pytest

from mocrel import stimulus


def pwl_points(text):
    line = text.splitlines()[0]
    values = line[line.index("(") + 1:line.rindex(")")].replace("{vdd}", "1").split()
    return [float(value) for value in values[0::2]], [float(value) for value in values[1::2]]


def test_logic_edges_follow_the_listed_times():
    times, levels = pwl_points(stimulus.logic_edges("xp", [1e-9, 3e-9], [2e-9, 4e-9], edge=50e-12))
    assert levels == [0, 0, 1, 1, 0, 0, 1, 1, 0]
    assert times[1:] == pytest.approx([1e-9, 1.05e-9, 2e-9, 2.05e-9, 3e-9, 3.05e-9, 4e-9, 4.05e-9])


def test_logic_edges_drive_the_pin_through_a_kit_cell():
    text = stimulus.logic_edges("sel", [1e-9], [2e-9])
    assert text.splitlines()[1] == f"x_sel sel_src 0 0 vdrv vdrv sel {stimulus.BUFFER}"


@pytest.mark.parametrize("rises, falls", [
    ([1e-9, 3e-9], [2e-9]),          # a rise without its fall
    ([2e-9], [1e-9]),                # a fall first
    ([1e-9, 1.5e-9], [2e-9, 3e-9]),  # two rises in a row
    ([1e-9], [1.02e-9]),             # closer than an edge
    ([], []),
])
def test_logic_edges_garbled_times_fail(rises, falls):
    with pytest.raises(ValueError):
        stimulus.logic_edges("xp", rises, falls, edge=50e-12)


def test_logic_edges_without_a_driver_put_the_source_on_the_pin():
    text = stimulus.logic_edges("ref", [1e-9], [2e-9], driver=None)
    assert text.startswith("v_ref ref 0 pwl(")
    assert "\n" not in text
