"""Tests of the per-cycle loop error."""

import numpy as np
import pytest

from mocrel import loop, measure

PERIOD = 12.5e-9


def windows(count):
    opened = np.arange(count) * PERIOD + 5e-9
    return opened, opened + 1.6e-9


def test_slow_ring_is_positive():
    opened, closed = windows(4)
    refd = opened + 0.8e-9
    fbp = refd + 30e-12
    _, errors = loop.cycle_errors(refd, fbp, opened, closed)
    assert np.allclose(errors, 30e-12, atol=1e-15)


def test_fast_ring_is_negative_and_other_fbp_edges_ignored():
    opened, closed = windows(3)
    refd = opened + 0.8e-9
    fbp = np.sort(np.concatenate([refd - 45e-12, opened - 0.7e-9, closed + 0.7e-9]))
    _, errors = loop.cycle_errors(refd, fbp, opened, closed)
    assert np.allclose(errors, -45e-12, atol=1e-15)


def test_missing_reference_gives_nan():
    opened, closed = windows(3)
    refd = (opened + 0.8e-9)[[0, 2]]
    fbp = opened + 0.8e-9
    _, errors = loop.cycle_errors(refd, fbp, opened, closed)
    assert np.isnan(errors[1]) and errors[0] == pytest.approx(0.0, abs=1e-15)


def test_no_edges_fails():
    opened, closed = windows(2)
    with pytest.raises(measure.MeasurementError, match="no refd"):
        loop.cycle_errors([], opened, opened, closed)


def square(wave_time, starts, width):
    """Logic waveform high for `width` from each start, with 20 ps edges."""
    points_t, points_v = [0.0], [0.0]
    for start in starts:
        points_t += [start, start + 20e-12, start + width, start + width + 20e-12]
        points_v += [0.0, 1.8, 1.8, 0.0]
    return np.interp(wave_time, points_t, points_v)


def test_window_errors_from_waveforms_both_signs():
    wave_time = np.arange(0, 40e-9, 2e-12)
    opened = np.array([2e-9, 14.5e-9, 27e-9])
    refd_edges = opened + 0.8e-9
    fbp_edges = refd_edges + np.array([25e-12, -40e-12, 0.0])
    times, errors = loop.window_errors(
        wave_time, square(wave_time, refd_edges, 6e-9), square(wave_time, fbp_edges, 0.7e-9),
        square(wave_time, opened, 1.5e-9))
    assert np.allclose(times, opened + 10e-12, atol=1e-13)
    assert np.allclose(errors, [25e-12, -40e-12, 0.0], atol=0.5e-12)
