"""Tests of the detector window's margin."""

import numpy as np
import pytest

from mocrel import measure, window

LEVEL = 0.9


def pulses(wave_time, spans):
    """0 to 1.8 V pulses over the listed (start, end) spans, with 20 ps ramps."""
    points_t, points_v = [0.0], [0.0]
    for start, end in spans:
        points_t += [start - 10e-12, start + 10e-12, end - 10e-12, end + 10e-12]
        points_v += [0.0, 1.8, 1.8, 0.0]
    return np.interp(wave_time, points_t, points_v)


def signals(first, second, drop_dn=False, open_window=False):
    """Two reference edges at 10 and 22.5 ns; first and second give (up end, dn end, window close)
    in ns after each edge."""
    wave_time = np.arange(0, 30e-9, 2e-12)
    edges = [10e-9, 22.5e-9]
    ref = pulses(wave_time, [(edge, edge + 6e-9) for edge in edges])
    up = pulses(wave_time, [(edge + 0.3e-9, edge + case[0] * 1e-9) for edge, case in zip(edges, (first, second))])
    dn = pulses(wave_time, [(edge + 0.35e-9, edge + case[1] * 1e-9) for edge, case in zip(edges, (first, second))])
    if drop_dn:
        dn = np.zeros_like(wave_time)
    close = [edge + case[2] * 1e-9 for edge, case in zip(edges, (first, second))]
    sel = pulses(wave_time, [(edge - 1.5e-9, end if not open_window else edge + 5e-9) for edge, end in zip(edges, close)])
    return wave_time, ref, sel, up, dn


def test_known_margins_in_either_order():
    found = window.margins(*signals((0.5, 0.6, 1.1), (0.8, 0.7, 0.75)), LEVEL)
    assert [edge for edge, _ in found] == pytest.approx([10e-9, 22.5e-9], abs=20e-12)
    # the later pulse ends at 0.6 ns, the window closes at 1.1 ns; then a pulse runs past the window
    assert [margin for _, margin in found] == pytest.approx([0.5e-9, -0.05e-9], abs=5e-12)
    found = window.margins(*signals((0.8, 0.7, 0.75), (0.5, 0.6, 1.1)), LEVEL)
    assert [margin for _, margin in found] == pytest.approx([-0.05e-9, 0.5e-9], abs=5e-12)


def test_missing_pulse_fails():
    with pytest.raises(measure.MeasurementError, match="no dn pulse"):
        window.margins(*signals((0.5, 0.6, 1.1), (0.5, 0.6, 1.1), drop_dn=True), LEVEL)


def test_window_that_stays_open_fails():
    with pytest.raises(measure.MeasurementError, match="does not close"):
        window.margins(*signals((0.5, 0.6, 1.1), (0.5, 0.6, 1.1), open_window=True), LEVEL)


def test_no_reference_fails():
    wave_time, _, sel, up, dn = signals((0.5, 0.6, 1.1), (0.5, 0.6, 1.1))
    with pytest.raises(measure.MeasurementError, match="no reference"):
        window.margins(wave_time, np.zeros_like(wave_time), sel, up, dn, LEVEL)


def test_armed_period_ignores_the_windows():
    # eight falls a window, 1.6 ns apart, then a window held 1.2 ns longer
    falls = []
    time = 20e-9
    for _ in range(3):
        falls += [time + index * 1.6e-9 for index in range(8)]
        time = falls[-1] + 2.8e-9
    wave_time = np.arange(0, falls[-1] + 2e-9, 2e-12)
    ckp = pulses(wave_time, [(fall - 0.8e-9, fall) for fall in falls])
    assert window.armed_period(wave_time, ckp, 19e-9, LEVEL) == pytest.approx(1.6e-9, abs=5e-12)


def test_armed_period_needs_a_running_ring():
    wave_time = np.arange(0, 40e-9, 2e-12)
    ckp = pulses(wave_time, [(20e-9, 21e-9), (22e-9, 23e-9)])
    with pytest.raises(measure.MeasurementError, match="ring edges"):
        window.armed_period(wave_time, ckp, 19e-9, LEVEL)
