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
    band, fine = ringbench.operating_point(lows, highs)
    assert band == 1
    assert fine == round(1023 * 40 / 100)


def test_operating_point_fails_without_640():
    with pytest.raises(measure.MeasurementError, match="640"):
        ringbench.operating_point([300e6, 400e6], [390e6, 500e6])


def synthetic_beta(tmp_path, late_factor, early_factor, period=1.5625e-9):
    """Ring edges that follow each shifted reference edge by the given factor."""
    starts = [20e-9 + k * 8 * period for k in range(ringbench.CYCLES)]
    shifts = [0.0] * ringbench.CYCLES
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
        ring_start = start + factor * shift + 200e-12
        for n in range(8):
            fall = ring_start + n * period
            ckp_points.append((fall, fall + period / 2, 0.0))
    time = np.arange(0, starts[-1] + 9 * period, 10e-12)
    ref = np.interp(time, *square(ref_points))
    ckp = np.interp(time, *square(ckp_points))
    path = tmp_path / "beta.txt"
    with open(path, "w") as handle:
        handle.write("time v(ckp) v(ref)\n")
        for row in zip(time, ckp, ref):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return path, [s + d for s, d in zip(starts, shifts)]


def test_beta_known_factors(tmp_path):
    path, times = synthetic_beta(tmp_path, 0.9, 0.6)
    late, early = ringbench.beta_from(str(path), times, 1.5625e-9)
    assert late == pytest.approx(0.9, abs=0.02)
    assert early == pytest.approx(0.6, abs=0.02)


def test_beta_swapped_factors(tmp_path):
    path, times = synthetic_beta(tmp_path, 0.6, 0.9)
    late, early = ringbench.beta_from(str(path), times, 1.5625e-9)
    assert late == pytest.approx(0.6, abs=0.02)
    assert early == pytest.approx(0.9, abs=0.02)


def test_beta_missing_reference_edge_fails(tmp_path):
    path, times = synthetic_beta(tmp_path, 1.0, 1.0)
    with pytest.raises(measure.MeasurementError, match="reference edges"):
        ringbench.beta_from(str(path), times + [times[-1] + 12.5e-9], 1.5625e-9)
