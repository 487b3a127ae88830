"""Tests of the ring bench's figures."""

import numpy as np
import pytest

from mocrel import measure, oscillator, ringbench


def test_overlap_of_adjacent_bands():
    lows = [500e6, 560e6, 630e6]
    highs = [600e6, 680e6, 700e6]
    result = ringbench.overlaps(lows, highs)
    # 40 MHz over the narrower 100 MHz band, then 50 MHz over the narrower 70 MHz band
    assert result == pytest.approx([40.0, 50.0 / 70.0 * 100.0])


def test_gap_between_bands_is_negative():
    result = ringbench.overlaps([500e6, 620e6], [600e6, 700e6])
    assert result[0] == pytest.approx(-25.0)


def test_band_that_does_not_rise_fails():
    with pytest.raises(measure.MeasurementError, match="does not rise"):
        ringbench.overlaps([500e6, 600e6], [500e6, 700e6])


def test_operating_point_takes_the_band_nearest_its_middle():
    lows = [500e6, 600e6, 630e6]
    highs = [650e6, 700e6, 900e6]
    band, fine = oscillator.operating_point(lows, highs)
    assert band == 1
    assert fine == round(1023 * 40 / 100)


def test_operating_point_fails_without_640():
    with pytest.raises(measure.MeasurementError, match="640"):
        oscillator.operating_point([300e6, 400e6], [390e6, 500e6])


def synthetic_beta(tmp_path, late_factor, early_factor, period=1.5625e-9, shifted=True, name="beta.txt", wobble=0.0):
    """Ring edges that follow each shifted reference edge by the given factor."""
    starts = [20e-9 + k * 8 * period for k in range(ringbench.CYCLES)]
    shifts = [0.0] * ringbench.CYCLES
    if shifted:
        shifts[ringbench.LATE_CYCLE] = ringbench.SHIFT
        shifts[ringbench.EARLY_CYCLE] = -ringbench.SHIFT
    factors = [1.0] * ringbench.CYCLES
    factors[ringbench.LATE_CYCLE] = late_factor
    factors[ringbench.EARLY_CYCLE] = early_factor
    ramp = 40e-12

    # piecewise-linear waveforms with 40 ps edges, sampled every 10 ps
    def square(edges_low_high):
        points_t, points_v = [0.0], [edges_low_high[0][2]]
        for fall, rise, level in edges_low_high[1:]:
            points_t += [fall, fall + ramp, rise, rise + ramp]
            points_v += [1.8 - level, level, level, 1.8 - level]
        return np.array(points_t), np.array(points_v)

    ref_points, ckp_points = [(0, 0, 0.0)], [(0, 0, 1.8)]
    for start, shift, factor in zip(starts, shifts, factors):
        edge = start + shift
        ref_points.append((edge, edge + 4 * period, 1.8))
        # an alternation of the ring's own from cycle to cycle, the same in both runs
        cycle = starts.index(start)
        ring_start = start + factor * shift + 200e-12 + wobble * (-1) ** cycle
        for n in range(8):
            fall = ring_start + n * period
            ckp_points.append((fall, fall + period / 2, 0.0))
    time = np.arange(0, starts[-1] + 9 * period, 10e-12)
    ref = np.interp(time, *square(ref_points))
    ckp = np.interp(time, *square(ckp_points))
    path = tmp_path / name
    with open(path, "w") as handle:
        handle.write("time v(xpath.ckp) v(ref)\n")
        for row in zip(time, ckp, ref):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return path, [s + d for s, d in zip(starts, shifts)]


def beta_pair(tmp_path, late, early, wobble=0.0):
    nominal, _ = synthetic_beta(tmp_path, 1.0, 1.0, shifted=False, name="nominal.txt", wobble=wobble)
    shifted, _ = synthetic_beta(tmp_path, late, early, name="shifted.txt", wobble=wobble)
    return ringbench.beta_from(str(nominal), str(shifted), 1.5625e-9)


def test_beta_known_factors(tmp_path):
    late, early = beta_pair(tmp_path, 0.9, 0.6)
    assert late == pytest.approx(0.9, abs=0.02)
    assert early == pytest.approx(0.6, abs=0.02)


def test_beta_swapped_factors(tmp_path):
    late, early = beta_pair(tmp_path, 0.6, 0.9)
    assert late == pytest.approx(0.6, abs=0.02)
    assert early == pytest.approx(0.9, abs=0.02)


def test_beta_ignores_the_ring_s_own_alternation(tmp_path):
    late, early = beta_pair(tmp_path, 0.95, 0.8, wobble=6e-12)
    assert late == pytest.approx(0.95, abs=0.02)
    assert early == pytest.approx(0.8, abs=0.02)


def test_beta_missing_reference_edge_fails(tmp_path):
    nominal, _ = synthetic_beta(tmp_path, 1.0, 1.0, shifted=False, name="nominal.txt")
    text = open(nominal).read().splitlines()
    # cut the run short, so that the last reference edge is missing
    with open(tmp_path / "short.txt", "w") as handle:
        handle.write("\n".join(text[: len(text) * 8 // 10]) + "\n")
    with pytest.raises(measure.MeasurementError, match="reference edges"):
        ringbench.beta_from(str(tmp_path / "short.txt"), str(nominal), 1.5625e-9)


PERIOD = 1.5625e-9
LAG = 300e-12
DELAY = 120e-12


def synthetic_early_stop(tmp_path, advances, drop_ref=False, free_start=False):
    """Ring restarted on each driven edge; an early case restarts it `advance` ahead of due."""
    grid, times, widths, stop = ringbench.early_stop_edges(PERIOD)
    early = dict(ringbench.EARLY_STOPS)
    by_slot = dict(zip([slot for slot, _ in ringbench.EARLY_STOPS], advances))
    restarts = []
    for driven in times:
        slot = int(np.argmin([abs(driven + early.get(k, 0.0) - due) for k, due in enumerate(grid)]))
        restarts.append(grid[slot] + DELAY + LAG - by_slot.get(slot, 0.0))
    falls = []
    if free_start:
        # a ring that starts at once when run rises, before the first reference edge
        falls += [f for f in ringbench.RUN_AT + 0.2e-9 + PERIOD * np.arange(0, 20) if f < restarts[0] - PERIOD / 4]
    for index, restart in enumerate(restarts):
        end = restarts[index + 1] if index + 1 < len(restarts) else stop
        falls += [f for f in restart + PERIOD * np.arange(0, 20) if f < end - PERIOD / 4]
    ramp = 30e-12
    # ckp falls at each restart and runs low for half a period, then high until the next fall
    points_t, points_v = [0.0, falls[0] - 0.1e-9], [1.8, 1.8]
    for fall, after in zip(falls, falls[1:] + [stop]):
        rise = min(fall + PERIOD / 2, after - 2 * ramp)
        points_t += [fall, fall + ramp, rise, rise + ramp]
        points_v += [1.8, 0.0, 0.0, 1.8]
    ref_t, ref_v = [0.0], [0.0]
    for driven, width in zip(times, widths):
        edge = driven + DELAY
        ref_t += [edge - ramp / 2, edge + ramp / 2, edge + width, edge + width + ramp]
        ref_v += [0.0, 1.8, 1.8, 0.0]
    wave_time = np.arange(0, stop, 5e-12)
    ckp = np.interp(wave_time, points_t, points_v)
    ref = np.interp(wave_time, ref_t, ref_v)
    if drop_ref:
        ref[wave_time > times[-1] - 1e-9] = 0.0
    path = tmp_path / "early_stop.txt"
    with open(path, "w") as handle:
        handle.write("time v(clk_out) v(xpath.ckp) v(ref)\n")
        for row in zip(wave_time, ckp, ckp, ref):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    grid, times, _, _ = ringbench.early_stop_edges(PERIOD)
    return str(path), grid, times


def test_early_stop_known_advance(tmp_path):
    path, grid, times = synthetic_early_stop(tmp_path, [70e-12, 20e-12, 5e-12])
    pulse, advance, before = ringbench.early_stop_from(path, grid, times, PERIOD)
    assert before == 0
    assert advance == pytest.approx(70e-12, abs=3e-12)
    # the high phase before the early restart is cut by the advance
    assert pulse == pytest.approx(100 * (PERIOD / 2 - 70e-12) / PERIOD, abs=0.3)


def test_early_stop_worst_case_last(tmp_path):
    path, grid, times = synthetic_early_stop(tmp_path, [5e-12, 20e-12, 300e-12])
    pulse, advance, _ = ringbench.early_stop_from(path, grid, times, PERIOD)
    assert advance == pytest.approx(300e-12, abs=3e-12)
    assert pulse == pytest.approx(100 * (PERIOD / 2 - 300e-12) / PERIOD, abs=0.3)


def test_early_stop_missing_reference_edge_fails(tmp_path):
    path, grid, times = synthetic_early_stop(tmp_path, [70e-12, 20e-12, 5e-12], drop_ref=True)
    with pytest.raises(measure.MeasurementError, match="reference edges"):
        ringbench.early_stop_from(path, grid, times, PERIOD)


def test_early_stop_counts_edges_of_a_ring_that_did_not_wait(tmp_path):
    path, grid, times = synthetic_early_stop(tmp_path, [70e-12, 20e-12, 5e-12], free_start=True)
    _, _, before = ringbench.early_stop_from(path, grid, times, PERIOD)
    # run rises 3 ns before the first reference edge: a free ring falls once a period in between
    expected = len([f for f in ringbench.RUN_AT + 0.2e-9 + PERIOD * np.arange(20)
                    if f < grid[0] + DELAY])
    assert before == expected and before >= 1


def test_split_fills_one_pass_with_the_fewest_runs():
    points = list(range(10))
    assert oscillator.split(points, 8) == [[0, 1], [2, 3], [4, 5], [6, 7], [8, 9]]
    assert oscillator.split(points, 4) == [[0, 1, 2], [3, 4, 5], [6, 7, 8], [9]]
    assert oscillator.split(points, 1) == [points]
    assert oscillator.split(points[:2], 8) == [[0], [1]]


def test_split_fails_without_points_or_processes():
    with pytest.raises(measure.MeasurementError):
        oscillator.split([], 8)
    with pytest.raises(measure.MeasurementError):
        oscillator.split([1, 2], 0)


def test_swapped_bands_fail():
    # band 1 lies below band 0, which the overlap alone would read as 180 %
    with pytest.raises(measure.MeasurementError, match="bands 0 and 1 are out of order"):
        ringbench.overlaps([560e6, 500e6], [680e6, 600e6])
    with pytest.raises(measure.MeasurementError, match="bands 1 and 2 are out of order"):
        ringbench.overlaps([500e6, 560e6, 540e6], [600e6, 680e6, 700e6])


def test_band_inside_the_one_below_fails():
    with pytest.raises(measure.MeasurementError, match="out of order"):
        ringbench.overlaps([500e6, 520e6], [700e6, 650e6])


def test_least_overlap_in_both_orders():
    # overlaps of 40 % then 60 %, and 60 % then 40 %
    rising = ([500e6, 560e6, 600e6], [600e6, 660e6, 700e6])
    falling = ([500e6, 540e6, 600e6], [600e6, 640e6, 700e6])
    assert ringbench.overlaps(*rising) == pytest.approx([40.0, 60.0])
    assert ringbench.overlaps(*falling) == pytest.approx([60.0, 40.0])
    assert ringbench.least_overlap(*rising) == pytest.approx(40.0)
    assert ringbench.least_overlap(*falling) == pytest.approx(40.0)


def test_lowest_and_highest_in_both_orders():
    assert ringbench.lowest([424.5e6, 460e6]) == 424.5e6
    assert ringbench.lowest([460e6, 424.5e6]) == 424.5e6
    assert ringbench.highest([1200e6, 1318.4e6]) == 1318.4e6
    assert ringbench.highest([1318.4e6, 1200e6]) == 1318.4e6


def test_smaller_beta_in_both_orders():
    assert ringbench.smaller_beta(1.203, 0.988) == 0.988
    assert ringbench.smaller_beta(0.988, 1.203) == 0.988


@pytest.mark.parametrize("pick, values", [
    (ringbench.lowest, []),
    (ringbench.highest, [1e9, float("nan")]),
    (ringbench.lowest, [500e6, "garbled"]),
    (ringbench.highest, None),
])
def test_picks_fail_on_missing_or_garbled_values(pick, values):
    with pytest.raises(measure.MeasurementError):
        pick(values)


def test_smaller_beta_fails_on_nan():
    with pytest.raises(measure.MeasurementError, match="not finite"):
        ringbench.smaller_beta(float("nan"), 0.9)


def test_overlaps_fail_on_unequal_lists():
    with pytest.raises(measure.MeasurementError, match="low and"):
        ringbench.overlaps([500e6, 560e6], [600e6])
