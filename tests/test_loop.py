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
