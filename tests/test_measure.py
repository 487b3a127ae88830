"""Measurement tests"""

import numpy as np
import pytest

from mocrel.measure import (MeasurementError, average_power, duty_cycles, duty_range, edges,
                            lock_reached, locked, peak_to_peak, periods, reference_period, tie,
                            tie_to_reference, transition_times, worst)

VDD = 1.8
PERIOD = 1 / 640e6
STEP = PERIOD / 200
PS = 1e-12


def sampled(cycles, offset=0.0):
    return offset + np.arange(cycles * 200) * STEP


def trapezoid_clock(t, rises, falls, edge=50 * PS):
    """PWL clock whose mid-level crossings are exactly the given rises and falls."""
    corners = [(t[0], 0.0)]
    for rise, fall in zip(rises, falls):
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                    (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    corners.append((t[-1], 0.0))
    times, levels = zip(*corners)
    return np.interp(t, times, levels)


# edges

def test_edges_of_smooth_640_mhz_clock():
    t = sampled(16)
    delay = 3.1 * PS
    v = VDD / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * (t - delay) / PERIOD)))
    rises = edges(t, v, VDD / 2, "rise")
    falls = edges(t, v, VDD / 2, "fall")

    # check the first rise is skipped because the trace starts inside the band
    np.testing.assert_allclose(rises, delay + PERIOD * np.arange(1, 16), rtol=0, atol=0.1 * PS)
    np.testing.assert_allclose(falls, delay + PERIOD * (np.arange(16) + 0.5), rtol=0, atol=0.1 * PS)


def test_edges_between_samples_are_interpolated():
    t = sampled(4, offset=1 * PS)
    rises = np.array([0.3, 1.3, 2.3]) * PERIOD + 2.6 * PS
    v = trapezoid_clock(t, rises, rises + PERIOD / 2)
    np.testing.assert_allclose(edges(t, v, VDD / 2, "rise"), rises, rtol=0, atol=0.01 * PS)


def test_hysteresis_ignores_a_glitch_at_the_level():
    t = np.linspace(0, 8e-9, 8001)
    v = np.interp(t, [0, 1e-9, 2e-9, 2.5e-9, 3.5e-9, 6e-9, 7e-9, 8e-9],
                  [0, 0, 0.95, 0.85, 1.8, 1.8, 0, 0])
    rise = 2.5e-9 + 0.05 / 0.95 * 1e-9
    np.testing.assert_allclose(edges(t, v, 0.9, "rise"), [rise], rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(edges(t, v, 0.9, "fall"), [6.5e-9], rtol=0, atol=0.01 * PS)

    # check the same trace without a band gives the glitch edges
    assert edges(t, v, 0.9, "rise", hysteresis=0).size == 2
    assert edges(t, v, 0.9, "fall", hysteresis=0).size == 2


def test_hysteresis_works_for_falling_edges():
    t = np.linspace(0, 8e-9, 8001)
    v = VDD - np.interp(t, [0, 1e-9, 2e-9, 2.5e-9, 3.5e-9, 8e-9],
                        [0, 0, 0.95, 0.85, 1.8, 1.8])
    fall = 2.5e-9 + 0.05 / 0.95 * 1e-9
    np.testing.assert_allclose(edges(t, v, 0.9, "fall"), [fall], rtol=0, atol=0.01 * PS)
    assert edges(t, v, 0.9, "rise").size == 0


def test_edges_rejects_bad_direction():
    with pytest.raises(MeasurementError, match="direction must be 'rise' or 'fall'"):
        edges([0, 1], [0, 1], 0.5, "up")


def test_edges_rejects_unequal_lengths():
    with pytest.raises(MeasurementError, match="unequal lengths: t 3, v 2"):
        edges([0, 1, 2], [0, 1], 0.5, "rise")


def test_edges_rejects_one_sample():
    with pytest.raises(MeasurementError, match="t has 1 samples, needs at least 2"):
        edges([0], [0], 0.5, "rise")


@pytest.mark.parametrize("v, message", [
    (None, r"v is missing"),
    ([], r"v has 0 samples"),
    ([0, np.nan, 1], r"v\[1\] is nan"),
    (["0", "high", "1"], r"v is not a numeric series"),
])
def test_edges_rejects_garbled_input(v, message):
    with pytest.raises(MeasurementError, match=message):
        edges([0, 1, 2], v, 0.5, "rise")


def test_edges_rejects_time_that_stalls():
    with pytest.raises(MeasurementError, match=r"t does not increase at index 2"):
        edges([0, 1, 1, 2], [0, 0, 1, 1], 0.5, "rise")


# periods and time-interval error

def test_periods():
    times = 5 * PS + PERIOD * np.arange(10)
    np.testing.assert_allclose(periods(times), PERIOD, rtol=1e-9)


def test_tie_of_one_late_edge_against_given_clock():
    times = PERIOD * np.arange(32)
    times[16] += 20 * PS
    errors = tie(times, period=PERIOD, start=0.0)
    assert peak_to_peak(errors) == pytest.approx(20 * PS, abs=0.01 * PS)
    assert errors[16] == pytest.approx(20 * PS, abs=0.01 * PS)
    assert np.max(np.abs(np.delete(errors, 16))) < 0.01 * PS


def test_tie_of_one_late_edge_against_fitted_clock():
    times = 40 * PS + PERIOD * (1 + 2e-4) * np.arange(32)
    times[16] += 20 * PS
    errors = tie(times)
    assert peak_to_peak(errors) == pytest.approx(20 * PS, abs=0.5 * PS)
    assert worst(errors, "max")[1] == 16
    assert errors[16] > 15 * PS


def test_tie_removes_frequency_offset():
    # pattern is orthogonal to a line over 32 edges, so the fit leaves it whole
    pattern = 5 * PS * np.tile([1.0, -1.0, -1.0, 1.0], 8)
    times = 40 * PS + PERIOD * (1 + 2e-4) * np.arange(32) + pattern
    np.testing.assert_allclose(tie(times), pattern, rtol=0, atol=0.01 * PS)


def test_tie_fits_start_for_given_period():
    times = 7 * PS + PERIOD * np.arange(10)
    times[3] += 20 * PS
    errors = tie(times, period=PERIOD)
    assert peak_to_peak(errors) == pytest.approx(20 * PS, abs=0.01 * PS)
    assert errors[3] == pytest.approx(18 * PS, abs=0.01 * PS)


def test_tie_fits_period_for_given_start():
    times = PERIOD * 1.001 * np.arange(10)
    np.testing.assert_allclose(tie(times, start=0.0), 0, atol=1e-3 * PS)


def test_tie_from_sampled_clock_with_one_late_edge():
    t = sampled(32, offset=0.7 * PS)
    rises = (np.arange(32) + 0.25) * PERIOD
    rises[10] += 20 * PS
    v = trapezoid_clock(t, rises, rises + PERIOD / 2 + np.where(np.arange(32) == 10, -20 * PS, 0))
    errors = tie(edges(t, v, VDD / 2, "rise"))
    assert errors.size == 32
    assert peak_to_peak(errors) == pytest.approx(20 * PS, abs=0.5 * PS)
    assert worst(errors, "max") == (pytest.approx(errors[10]), 10)
    assert errors[10] > 0


@pytest.mark.parametrize("call, message", [
    (lambda: tie([1e-9]), r"times has 1 samples, needs at least 2"),
    (lambda: tie([0, 1e-9], period=0), r"period must be positive"),
    (lambda: tie([0, 2e-9, 1e-9]), r"times does not increase at index 2"),
    (lambda: periods([0, np.inf]), r"times\[1\] is inf"),
    (lambda: peak_to_peak([]), r"values has 0 samples"),
    (lambda: peak_to_peak([1, np.nan]), r"values\[1\] is nan"),
])
def test_timing_rejects_garbled_input(call, message):
    with pytest.raises(MeasurementError, match=message):
        call()


# duty cycle

def pulse_train(high_share, cycles=8):
    t = sampled(cycles, offset=1.3 * PS)
    rises = (np.arange(cycles) + 0.1) * PERIOD
    return t, trapezoid_clock(t, rises, rises + high_share * PERIOD)


def test_duty_of_quarter_pulse_train():
    t, v = pulse_train(0.25)
    duty = duty_cycles(t, v, VDD / 2)
    assert duty.size == 7
    np.testing.assert_allclose(duty, 25, atol=0.01)


def test_duty_of_inverted_quarter_pulse_train():
    t, v = pulse_train(0.25)
    duty = duty_cycles(t, VDD - v, VDD / 2)
    assert duty.size == 7
    np.testing.assert_allclose(duty, 75, atol=0.01)


def test_duty_of_three_quarter_pulse_train():
    t, v = pulse_train(0.75)
    np.testing.assert_allclose(duty_cycles(t, v, VDD / 2), 75, atol=0.01)
    np.testing.assert_allclose(duty_cycles(t, VDD - v, VDD / 2), 25, atol=0.01)


def test_duty_needs_a_whole_period():
    t = sampled(1)
    v = trapezoid_clock(t, [0.2 * PERIOD], [0.7 * PERIOD])
    with pytest.raises(MeasurementError, match=r"whole period, found 1 rising edge"):
        duty_cycles(t, v, VDD / 2)


def test_duty_rejects_nan():
    t, v = pulse_train(0.5)
    v[100] = np.nan
    with pytest.raises(MeasurementError, match=r"v\[100\] is nan"):
        duty_cycles(t, v, VDD / 2)


# lock

def test_lock_of_decaying_error():
    # e[k] = -200 ps * 0.81**k first reaches 10 ps at k = 15
    errors = -200 * PS * 0.81 ** np.arange(48)
    assert lock_reached(errors, 10 * PS, 16) == 15
    assert locked(errors, 10 * PS, 16) == 1


def test_lock_skips_a_short_dip():
    errors = np.full(40, 30 * PS)
    errors[5:10] = 2 * PS
    errors[20:] = -4 * PS
    assert lock_reached(errors, 5 * PS, 8) == 20
    assert locked(errors, 5 * PS, 8) == 1


def test_lock_of_error_that_never_settles():
    errors = 30 * PS * (-1.0) ** np.arange(64)
    errors[::7] = 1 * PS
    assert lock_reached(errors, 10 * PS, 4) is None
    assert locked(errors, 10 * PS, 4) == 0


def test_lock_lost_in_the_last_cycle():
    errors = np.zeros(32)
    errors[-1] = -12 * PS
    assert lock_reached(errors, 10 * PS, 16) == 0
    assert locked(errors, 10 * PS, 16) == 0


def test_lock_tolerance_is_inclusive():
    errors = np.array([20, 10, -10, 10]) * PS
    assert lock_reached(errors, 10 * PS, 3) == 1


def test_lock_on_too_few_cycles():
    assert lock_reached([0.0, 0.0], 10 * PS, 4) is None
    with pytest.raises(MeasurementError, match=r"errors has 2 cycles, fewer than hold = 4"):
        locked([0.0, 0.0], 10 * PS, 4)


@pytest.mark.parametrize("errors, tolerance, hold, message", [
    ([], 1e-11, 2, r"errors has 0 samples"),
    ([0, np.nan], 1e-11, 1, r"errors\[1\] is nan"),
    ([0, 0], -1e-11, 1, r"tolerance must be positive"),
    ([0, 0], np.nan, 1, r"tolerance is nan"),
    ([0, 0], 1e-11, 0, r"hold must be a positive whole number"),
    ([0, 0], 1e-11, 1.5, r"hold must be a positive whole number"),
])
def test_lock_rejects_garbled_input(errors, tolerance, hold, message):
    for check in (lock_reached, locked):
        with pytest.raises(MeasurementError, match=message):
            check(errors, tolerance, hold)


# power

def test_power_of_known_current():
    t = sampled(10)
    t = np.append(t, 10 * PERIOD)
    branch = -(5e-3 + 2e-3 * np.sin(2 * np.pi * t / PERIOD))

    # check ngspice's negative branch current is passed with its sign turned
    power = average_power(t, -branch, VDD, 0, 10 * PERIOD)
    assert power == pytest.approx(9e-3, rel=1e-6)


def test_power_of_ramp_between_samples():
    t = np.linspace(0, 10e-9, 11)
    current = 1e-3 * t / 1e-9
    power = average_power(t, current, VDD, 2.5e-9, 6.5e-9)
    assert power == pytest.approx(VDD * 4.5e-3, rel=1e-12)


def test_power_with_supply_waveform():
    t = np.linspace(0, 4e-9, 5)
    vdd = np.array([1.8, 1.8, 1.7, 1.7, 1.7])
    current = np.full(5, 2e-3)
    power = average_power(t, current, vdd, 0, 4e-9)
    assert power == pytest.approx((1.8 + 1.75 + 1.7 + 1.7) / 4 * 2e-3, rel=1e-12)


@pytest.mark.parametrize("start, stop, message", [
    (-1e-9, 2e-9, r"lies outside the data"),
    (1e-9, 5e-9, r"lies outside the data"),
    (2e-9, 2e-9, r"empty interval"),
    (3e-9, 2e-9, r"empty interval"),
    (np.nan, 2e-9, r"t_start is nan"),
])
def test_power_rejects_bad_interval(start, stop, message):
    t = np.linspace(0, 4e-9, 5)
    with pytest.raises(MeasurementError, match=message):
        average_power(t, np.ones(5), VDD, start, stop)


@pytest.mark.parametrize("current, vdd, message", [
    (None, VDD, r"i_supply is missing"),
    (np.ones(4), VDD, r"unequal lengths: t 5, i_supply 4"),
    ([1, 1, np.nan, 1, 1], VDD, r"i_supply\[2\] is nan"),
    (np.ones(5), np.nan, r"vdd is nan"),
    (np.ones(5), -VDD, r"vdd must be positive"),
    (np.ones(5), np.ones(3), r"unequal lengths: t 5, vdd 3"),
])
def test_power_rejects_garbled_input(current, vdd, message):
    t = np.linspace(0, 4e-9, 5)
    with pytest.raises(MeasurementError, match=message):
        average_power(t, current, vdd, 0, 4e-9)


# worst

@pytest.mark.parametrize("values, mode, expected", [
    ([3.0, 7.0], "max", (7.0, 1)),
    ([7.0, 3.0], "max", (7.0, 0)),
    ([3.0, 7.0], "min", (3.0, 0)),
    ([7.0, 3.0], "min", (3.0, 1)),
    ([-2.0, -5.0, 4.0], "min", (-5.0, 1)),
    ([-2.0, -5.0, 4.0], "max", (4.0, 2)),
])
def test_worst_in_both_orders(values, mode, expected):
    assert worst(values, mode) == expected


def test_worst_picks_first_of_equal_values():
    assert worst([2.0, 7.0, 7.0], "max") == (7.0, 1)
    assert worst([5.0, 1.0, 1.0], "min") == (1.0, 1)


@pytest.mark.parametrize("values, mode, message", [
    ([], "max", r"values has 0 samples"),
    (None, "min", r"values is missing"),
    ([1.0, np.nan], "max", r"values\[1\] is nan"),
    ([1.0, 2.0], "largest", r"mode must be 'max' or 'min'"),
])
def test_worst_rejects_garbled_input(values, mode, message):
    with pytest.raises(MeasurementError, match=message):
        worst(values, mode)


# the reference's own grid

def test_reference_period_of_a_reference_off_nominal():
    reference = 3e-9 + np.arange(6) * 12.6e-9
    assert reference_period(reference) == pytest.approx(12.6e-9, abs=1e-18)


def test_tie_to_reference_of_a_ring_restarted_each_reference_period():
    # a ring 1 % slow, restarted at every reference edge: the mean of its periods over whole
    # reference periods is exactly the reference's eighth, but its edges walk off the grid
    reference = 1e-9 + np.arange(4) * 12.5e-9
    edges_ = np.concatenate([r + 0.2e-9 + np.arange(8) * PERIOD * 1.01 for r in reference])
    assert np.mean(periods(edges_[:25])) == pytest.approx(12.5e-9 / 8, abs=0.1 * PS)
    assert peak_to_peak(tie_to_reference(edges_, reference, 8)) == pytest.approx(7 * 0.01 * PERIOD, abs=0.01 * PS)
    # a clock fitted to its own edges sees the same walk
    assert peak_to_peak(tie(edges_)) > 90 * PS


def test_tie_to_reference_of_a_free_ring_off_frequency():
    # a ring that runs 0.1 % fast without realignment drifts 100 ps from the reference's grid
    # over 64 edges, though against its own fitted period it is clean
    reference = 1e-9 + np.arange(9) * 12.5e-9
    edges_ = 1.2e-9 + np.arange(64) * PERIOD * 0.999
    assert peak_to_peak(tie(edges_)) < 0.01 * PS
    assert peak_to_peak(tie_to_reference(edges_, reference, 8)) == pytest.approx(63 * 0.001 * PERIOD, abs=0.01 * PS)


def test_tie_to_reference_rejects_bad_input():
    reference = np.arange(4) * 12.5e-9
    with pytest.raises(MeasurementError, match="ratio"):
        tie_to_reference([1e-9, 2e-9], reference, 0)
    with pytest.raises(MeasurementError, match="ratio"):
        tie_to_reference([1e-9, 2e-9], reference, 8.0)
    with pytest.raises(MeasurementError, match="times has 1 samples"):
        tie_to_reference([1e-9, 2e-9], [5e-9], 8)
    with pytest.raises(MeasurementError, match="does not increase"):
        tie_to_reference([1e-9, 2e-9], reference[::-1], 8)


# edge times

def test_transition_times_of_known_edges():
    t = np.linspace(0, 20e-9, 20001)
    # a 100 ps rise and a 300 ps fall, twice
    v = np.interp(t, [0, 2e-9, 2.1e-9, 6e-9, 6.3e-9, 12e-9, 12.1e-9, 16e-9, 16.3e-9],
                  [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0])
    np.testing.assert_allclose(transition_times(t, v, 0.18, 1.62, "rise"), [80 * PS] * 2, atol=0.05 * PS)
    np.testing.assert_allclose(transition_times(t, v, 0.18, 1.62, "fall"), [240 * PS] * 2, atol=0.05 * PS)


def test_transition_times_of_an_edge_that_stops_short():
    t = np.linspace(0, 10e-9, 10001)
    # the fall stops at half the supply, so only the rise is whole
    v = np.interp(t, [0, 2e-9, 2.2e-9, 6e-9, 6.1e-9], [0, 0, VDD, VDD, VDD / 2])
    np.testing.assert_allclose(transition_times(t, v, 0.18, 1.62, "rise"), [160 * PS], atol=0.05 * PS)
    assert transition_times(t, v, 0.18, 1.62, "fall").size == 0


def test_transition_times_reject_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError, match="above low"):
        transition_times(t, t, 1.62, 0.18, "rise")
    with pytest.raises(MeasurementError, match="direction"):
        transition_times(t, t, 0.18, 1.62, "up")
    with pytest.raises(MeasurementError, match="v\\[3\\] is nan"):
        transition_times(t, np.where(np.arange(11) == 3, np.nan, t), 0.18, 1.62, "rise")


# duty range

@pytest.mark.parametrize("duties", [[49.2, 51.7, 50.1], [50.1, 51.7, 49.2], [51.7, 49.2, 50.1]])
def test_duty_range_in_any_order(duties):
    assert duty_range(duties) == (49.2, 51.7)


def test_duty_range_rejects_garbled_input():
    with pytest.raises(MeasurementError, match="values has 0 samples"):
        duty_range([])
    with pytest.raises(MeasurementError, match="values\\[1\\] is nan"):
        duty_range([50.0, np.nan])
