"""Tests of the lock bench's open-loop trim figure and its lock figures."""

import numpy as np
import pytest

from mocrel import lockbench, measure

T_REF = 12.5e-9
T_RING = T_REF / 8
RAMP = 40e-12


def piecewise(times, high_spans, low=0.0, high=1.8):
    """A logic waveform high over each (start, stop) span, with 40 ps edges."""
    points_t, points_v = [0.0], [low]
    for start, stop in high_spans:
        points_t += [start, start + RAMP, stop, stop + RAMP]
        points_v += [low, high, high, low]
    return np.interp(times, points_t, points_v)


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def trim_run(path, zero_charge, zero_sampler, cycles=11, span=60e-12, window="v(xloop.sel_pfd)", pump_sign=1):
    """Open-loop run whose error ramps from +span to -span, with known zero points."""
    time = np.arange(0, cycles * T_REF, 5e-12)
    # held for three cycles, then ramped, as the bench's deck does
    errors = np.concatenate([np.full(3, span), np.linspace(span, -span, cycles - 3)])
    opened = np.arange(cycles) * T_REF + 2e-9
    refd_edges = opened + 0.8e-9
    fbp_edges = refd_edges + errors
    sel = piecewise(time, [(o, o + T_RING) for o in opened])
    refd = piecewise(time, [(r, r + T_REF / 2) for r in refd_edges])
    fbp = piecewise(time, [(f, f + T_RING / 2) for f in fbp_edges])
    # pump steps 1 mV for each 10 ps of error beyond its zero, at the window
    steps = pump_sign * (errors - zero_charge) / 10e-12 * 1e-3
    vc = np.full_like(time, 0.9)
    for k, o in enumerate(opened):
        vc[time >= o + 1e-9] += steps[k]
    early = np.zeros_like(time)
    for k, o in enumerate(opened):
        if errors[k] < zero_sampler:
            early[(time >= o + 1.5e-9) & (time < o + T_REF + 1.5e-9)] = 1.8
    write(path, ["v(refd)", "v(fbp)", window, "v(vc)", "v(early)"], [time, refd, fbp, sel, vc, early])
    return errors


AFTER = 2e-9 + 2.5 * T_REF


def test_pump_zero_known_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "trim.txt"
    errors = trim_run(path, zero_charge=8e-12, zero_sampler=-3e-12, span=15e-12)
    zero, slope, (low, high), (seen, early) = lockbench.pump_zero(str(path), AFTER)
    assert zero == pytest.approx(8e-12, abs=0.1e-12)
    # the run's pump steps 1 mV for each 10 ps of error
    assert slope == pytest.approx(1e-3 / 10e-12, rel=1e-3)
    assert (low, high) == (pytest.approx(-15e-12, abs=0.1e-12), pytest.approx(errors[3], abs=0.1e-12))
    # the sampler reads the ring early in the windows below its zero
    np.testing.assert_array_equal(early, seen < -3e-12)


def test_pump_zero_other_sign(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "trim.txt"
    trim_run(path, zero_charge=-8e-12, zero_sampler=5e-12, span=15e-12)
    zero, _, _, _ = lockbench.pump_zero(str(path), AFTER)
    assert zero == pytest.approx(-8e-12, abs=0.1e-12)


def test_pump_zero_of_a_pump_with_its_sign_swapped_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "trim.txt"
    trim_run(path, zero_charge=0.0, zero_sampler=0.0, span=15e-12, pump_sign=-1)
    with pytest.raises(measure.MeasurementError, match="does not rise"):
        lockbench.pump_zero(str(path), AFTER)


def test_sampler_zero_from_two_ramps_set_off(tmp_path, monkeypatch):
    # two 5-window ramps of +-24 ps, set off by +-3 ps as the bench's, read the zero to 3 ps
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for truth in (-3.3e-12, 6.1e-12):
        seen, early = [], []
        for name, offset in (("a", 3e-12), ("b", -3e-12)):
            path = tmp_path / f"{name}.txt"
            trim_run(path, zero_charge=offset, zero_sampler=truth - offset, cycles=8, span=24e-12)
            _, _, _, (errors, sampled) = lockbench.pump_zero(str(path), AFTER)
            seen.append(errors + offset)
            early.append(sampled)
        assert lockbench.sampler_flip(np.concatenate(seen), np.concatenate(early)) == pytest.approx(truth, abs=3.01e-12)


def test_trim_ramps_are_set_off_by_a_quarter_step():
    first, second = lockbench.trim_ramps(-20e-12)
    step = 2 * lockbench.TRIM_SPAN / (lockbench.TRIM_WINDOWS - 1)
    np.testing.assert_allclose(first - second, step / 2, rtol=1e-9)
    np.testing.assert_allclose((first + second) / 2, lockbench.trim_errors(-20e-12, lockbench.TRIM_SPAN,
                                                                           lockbench.TRIM_WINDOWS), atol=1e-18)


def test_sampler_flip_needs_a_monotonic_sign():
    errors = np.array([-4e-12, -2e-12, 0.0, 2e-12, 4e-12])
    assert lockbench.sampler_flip(errors, np.array([True, True, False, False, False])) == pytest.approx(-1e-12)
    # the same windows in the other order
    assert lockbench.sampler_flip(errors[::-1], np.array([False, False, False, True, True])) == pytest.approx(-1e-12)
    with pytest.raises(measure.MeasurementError, match="not monotonic"):
        lockbench.sampler_flip(errors, np.array([True, False, True, False, False]))
    # a sampler whose sign is swapped, late below the zero
    with pytest.raises(measure.MeasurementError, match="not monotonic"):
        lockbench.sampler_flip(errors, np.array([False, False, True, True, True]))


ARM_AT = 2e-9 + 4 * T_REF - T_REF / 2


def lock_run(path, tie_edge=None, tie=0.0, duty=0.5, cycles=24, errors=None):
    """Core run: ideal 640 MHz output, one output edge moved, window errors given (zero by
    default); the windows before ARM_AT are the unarmed ones."""
    time = np.arange(0, cycles * T_REF, 5e-12)
    starts = np.arange(int(cycles * 8)) * T_RING + 1e-9
    if tie_edge is not None:
        starts[tie_edge] += tie
    clk = piecewise(time, [(s, s + duty * T_RING) for s in starts])
    opened = np.arange(cycles) * T_REF + 2e-9
    errors = np.zeros(cycles) if errors is None else np.asarray(errors)
    sel = piecewise(time, [(o, o + T_RING) for o in opened])
    refd = piecewise(time, [(o + 0.8e-9, o + 0.8e-9 + T_REF / 2) for o in opened])
    fbp = piecewise(time, [(o + 0.8e-9 + e, o + 0.8e-9 + e + T_RING / 2) for o, e in zip(opened, errors)])
    vc = np.interp(time, [0, ARM_AT, cycles * T_REF], [0.9, 0.9, 0.86])
    vmid = np.full_like(time, 0.899)
    current = np.full_like(time, -5e-3)
    # the ring's reference 0.5 ns into each window, sel falling 1.2 ns after it, clk80 rising 5 ns after it
    ref = piecewise(time, [(o + 0.5e-9, o + 0.5e-9 + T_REF / 2) for o in opened])
    sel_div = piecewise(time, [(o, o + 1.7e-9) for o in opened])
    clk80 = piecewise(time, [(o + 5.5e-9, o + 5.5e-9 + T_REF / 2) for o in opened])
    write(path, ["v(clk_out)", "v(xcore.refd)", "v(xcore.fbp)", "v(xcore.xloop.sel_wide)", "v(xcore.vc)",
                 "v(xcore.vmid)", "i(vsup)", "v(ref)", "v(xcore.sel)", "v(clk80)"],
          [time, clk, refd, fbp, sel, vc, vmid, current, ref, sel_div, clk80])


def test_lock_figures_of_a_clean_clock(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    lock_run(path)
    figures = lockbench.analyse(str(path), ARM_AT)
    assert figures["locked"] == 1
    assert figures["jitter"] < 0.5e-12
    assert figures["power"] == pytest.approx(9e-3, rel=1e-3)
    assert np.min(figures["duty"]) == pytest.approx(50.0, abs=0.5)


def test_lock_figures_see_one_moved_edge(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    # edge 170 lies in the held windows
    lock_run(path, tie_edge=170, tie=20e-12)
    figures = lockbench.analyse(str(path), ARM_AT)
    assert figures["jitter"] == pytest.approx(20e-12, abs=1e-12)


def test_lock_figures_ignore_an_edge_before_the_held_windows(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    # edge 60 lies in the eighth window, before the last eight
    lock_run(path, tie_edge=60, tie=20e-12)
    assert lockbench.analyse(str(path), ARM_AT)["jitter"] < 0.5e-12


def test_lock_figures_see_duty(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    lock_run(path, duty=0.45)
    figures = lockbench.analyse(str(path), ARM_AT)
    assert np.max(figures["duty"]) == pytest.approx(45.0, abs=0.5)


def test_trim_code_zeroes_the_offset():
    # -2 ps a step, +4 ps at -5: zero at -3
    trim, residual = lockbench.trim_code([(-5, 4e-12), (5, -16e-12)])
    assert trim == -3
    assert residual == pytest.approx(0.0, abs=1e-15)


def test_trim_code_either_order():
    trim, residual = lockbench.trim_code([(5, -16e-12), (-5, 4e-12)])
    assert trim == -3
    assert residual == pytest.approx(0.0, abs=1e-15)


def test_trim_code_rounds_and_reports_the_residual():
    # zero at +2.25: code 2 leaves +0.5 ps
    trim, residual = lockbench.trim_code([(-5, 14.5e-12), (5, -5.5e-12)])
    assert trim == 2
    assert residual == pytest.approx(0.5e-12, abs=1e-15)


def test_trim_code_clamps_to_its_range():
    trim, residual = lockbench.trim_code([(-5, 80e-12), (5, 60e-12)])
    assert trim == lockbench.TRIM_RANGE[1]
    assert residual > 0


def test_trim_code_wrong_direction_fails():
    with pytest.raises(measure.MeasurementError, match="right way"):
        lockbench.trim_code([(-5, -4e-12), (5, 16e-12)])


def test_trim_code_needs_two_codes():
    with pytest.raises(measure.MeasurementError, match="two"):
        lockbench.trim_code([(-5, 4e-12)])


def test_pump_zero_garbled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "trim.txt"
    trim_run(path, zero_charge=0.0, zero_sampler=0.0)
    path.write_text(path.read_text().replace("v(vc)", "v(vq)"))
    with pytest.raises(Exception, match="v\\(vc\\)"):
        lockbench.pump_zero(str(path), AFTER)


def test_pump_zero_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(Exception, match="trim.txt"):
        lockbench.pump_zero(str(tmp_path / "trim.txt"), AFTER)


def test_measured_shift_of_the_replicas(tmp_path):
    path = tmp_path / "trim.txt"
    errors = trim_run(path, zero_charge=0.0, zero_sampler=0.0)
    # the detector's windows are those of the deck's armed cycles, from the second on; the run
    # above sets fbp 0 ps off the errors, so errors set 7 ps early read 7 ps late
    assert lockbench.measured_shift(str(path), np.concatenate([[0.0], errors - 7e-12])) == pytest.approx(7e-12, abs=0.2e-12)
    assert lockbench.measured_shift(str(path), np.concatenate([[0.0], errors + 5e-12])) == pytest.approx(-5e-12, abs=0.2e-12)
    replica = tmp_path / "replica.txt"
    trim_run(replica, zero_charge=0.0, zero_sampler=0.0, window="v(sel)")
    assert lockbench.measured_shift(str(replica), np.concatenate([[0.0], errors - 7e-12]),
                                    "v(sel)") == pytest.approx(7e-12, abs=0.2e-12)


def test_error_per_volt_known_answer():
    # 640 to 650 MHz over 80 mV: eight periods shrink by 8 * 24.04 ps
    gain = lockbench.error_per_volt(640e6, 650e6, 0.86, 0.94)
    assert gain == pytest.approx(-8 * (1 / 640e6 - 1 / 650e6) / 0.08, rel=1e-9)
    assert gain == pytest.approx(-2.404e-9, rel=1e-3)


def test_error_per_volt_fails_for_a_ring_that_slows():
    with pytest.raises(measure.MeasurementError, match="speed up"):
        lockbench.error_per_volt(650e6, 640e6, 0.86, 0.94)


def test_error_per_volt_fails_for_levels_out_of_order():
    with pytest.raises(measure.MeasurementError, match="order"):
        lockbench.error_per_volt(640e6, 650e6, 0.94, 0.86)


def test_trim_errors_ramp_down_through_the_centre():
    errors = lockbench.trim_errors(2e-12, 10e-12, 5)
    np.testing.assert_allclose(errors[:lockbench.TRIM_LEAD], [12e-12] * lockbench.TRIM_LEAD)
    np.testing.assert_allclose(errors[lockbench.TRIM_LEAD:], [12e-12, 7e-12, 2e-12, -3e-12, -8e-12])


def test_trim_body_sets_xp_off_the_reference_by_the_error(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    errors = [0.0, 10e-12, -20e-12, 0.0, 5e-12]
    body, start = lockbench.trim_body(-3, errors, {"o": 0.9, "s": 0.9})
    assert ".param trim=-3" in body
    line = next(line for line in body.splitlines() if line.startswith("v_xp "))
    values = [float(word) for word in line[line.index("(") + 1:line.rindex(")")].replace("{vdd}", "1").split()]
    times, levels = values[0::2], values[1::2]
    falls = [times[k] for k in range(1, len(times)) if levels[k - 1] == 1 and levels[k] == 0]
    # the first fall of each reference cycle lies XP_LAG + error after its reference edge
    for cycle, error in enumerate(errors):
        ref = lockbench.TRIM_START + cycle * 12.5e-9
        assert falls[8 * cycle] == pytest.approx(ref + lockbench.XP_LAG + error + lockbench.TRIM_EDGE, abs=1e-15)
    assert start == pytest.approx(lockbench.TRIM_START + lockbench.TRIM_LEAD * 12.5e-9 - 6.25e-9)
    assert "v(xloop.xcp.o)=0.90000" in body


def test_preset_points_cover_the_preset_bands_at_both_ends(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    points = lockbench.preset_points()
    assert points == [(1, 0, 0.9), (1, 1023, 0.9), (2, 0, 0.9), (2, 1023, 0.9)]
    assert lockbench.preset_points([3]) == [(3, 0, 0.9), (3, 1023, 0.9)]


def test_preset_level_follows_the_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert lockbench.preset_level() == pytest.approx(0.855, abs=1e-12)
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    assert [point[2] for point in lockbench.preset_points()] == [pytest.approx(0.945, abs=1e-12)] * 4


def test_next_band_known_answers():
    # 640 MHz reached: no more bands
    assert lockbench.next_band({1: (590e6, 793e6), 2: (700e6, 884e6)}) is None
    # both bands too fast: the band below; both too slow: the band above, given in either order
    assert lockbench.next_band({1: (650e6, 850e6), 2: (750e6, 950e6)}) == 0
    assert lockbench.next_band({2: (520e6, 630e6), 1: (450e6, 560e6)}) == 3
    # past the lowest band there is none to add
    with pytest.raises(measure.MeasurementError, match="no band"):
        lockbench.next_band({0: (650e6, 850e6), 1: (750e6, 950e6)})
    with pytest.raises(measure.MeasurementError, match="between"):
        lockbench.next_band({1: (500e6, 630e6), 2: (650e6, 850e6)})


def test_measured_shift_with_another_edge_in_the_window_fails(tmp_path):
    path = tmp_path / "trim.txt"
    errors = trim_run(path, zero_charge=0.0, zero_sampler=0.0)
    with pytest.raises(measure.MeasurementError, match="another edge"):
        lockbench.measured_shift(str(path), np.concatenate([[0.0], errors + 1.3e-9]))


def test_lock_figures_read_the_start_and_the_held_error(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    # three unarmed windows at -100, -110 and -105 ps (median -105), then settling to +3 ps
    errors = [-300e-12, -100e-12, -110e-12, -105e-12] + list(-100e-12 * 0.8 ** np.arange(1, 9)) + [3e-12] * 12
    lock_run(path, errors=errors)
    figures = lockbench.analyse(str(path), ARM_AT)
    assert figures["start_error"] == pytest.approx(-105e-12, abs=0.5e-12)
    assert figures["held_error"] == pytest.approx(3e-12, abs=0.5e-12)
    assert figures["locked"] == 1
    # armed windows: -80, -64, -51.2, -41, -32.8, -26.2, -21, -16.8 ps, then +3 ps from the ninth
    assert figures["settled"] == 8
    assert figures["vc_start"] == pytest.approx(0.9, abs=1e-4)
    assert figures["vmid_start"] == pytest.approx(0.899, abs=1e-4)


def test_lock_figures_slow_start_is_positive(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    errors = [0.0, 60e-12, 70e-12, 60e-12] + [0.0] * 20
    lock_run(path, errors=errors)
    assert lockbench.analyse(str(path), ARM_AT)["start_error"] == pytest.approx(60e-12, abs=0.5e-12)


def test_lock_figures_unlocked_when_one_held_window_is_out(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    errors = [-100e-12] * 4 + [0.0] * 17 + [-12e-12] + [0.0] * 2
    lock_run(path, errors=errors)
    assert lockbench.analyse(str(path), ARM_AT)["locked"] == 0


def test_lock_figures_fail_when_the_start_lost_the_reference(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    # the third unarmed window's ring edge falls outside its window
    errors = [0.0, 0.0, 2 * T_RING, 0.0] + [0.0] * 20
    lock_run(path, errors=errors)
    with pytest.raises(measure.MeasurementError, match="unarmed"):
        lockbench.analyse(str(path), ARM_AT)


def test_settle_windows_known_answers():
    # 100 ps to 2.5 ps at g = 0.146: ln 40 / -ln 0.854 = 23.4, so 24
    assert lockbench.settle_windows(0.146) == 24
    # twice the gain, about half the windows: ln 40 / -ln 0.708 = 10.70, so 11
    assert lockbench.settle_windows(0.292) == 11
    assert lockbench.settle_windows(0.106, 100e-12, 10e-12) == 21


def test_settle_windows_bounded_and_checked():
    assert lockbench.settle_windows(0.9) == lockbench.SETTLE_RANGE[0]
    assert lockbench.settle_windows(0.01) == lockbench.SETTLE_RANGE[1]
    with pytest.raises(measure.MeasurementError, match="outside"):
        lockbench.settle_windows(-0.1)
    with pytest.raises(measure.MeasurementError, match="exceed"):
        lockbench.settle_windows(0.1, 5e-12, 10e-12)


def test_loop_gain_known_answer():
    # 0.05 mV a ps of error and -2.9 ps a mV: g = 0.145
    assert lockbench.loop_gain(0.05e-3 / 1e-12, -2.9e-12 / 1e-3) == pytest.approx(0.145, rel=1e-9)


def test_loop_gain_fails_on_either_wrong_sign():
    with pytest.raises(measure.MeasurementError, match="pump"):
        lockbench.loop_gain(-0.05e-3 / 1e-12, -2.9e-12 / 1e-3)
    with pytest.raises(measure.MeasurementError, match="speed up"):
        lockbench.loop_gain(0.05e-3 / 1e-12, 2.9e-12 / 1e-3)


def test_arm_time_lies_between_reference_edges():
    first = lockbench.REF_START + 2 * T_REF
    assert lockbench.arm_time() == pytest.approx(first + lockbench.UNARMED * T_REF - T_REF / 2, abs=1e-15)


def test_lock_figures_read_the_divider_timing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    lock_run(path)
    figures = lockbench.analyse(str(path), ARM_AT)
    # 40 ps edges cross mid-supply 20 ps in, on both the reference and the later edge
    assert figures["sel_close"] == pytest.approx(1.2e-9, abs=1e-12)
    assert figures["clk_rise"] == pytest.approx(5.0e-9, abs=1e-12)


def test_edge_lag_needs_a_following_edge():
    time = np.arange(0, 40e-9, 5e-12)
    ref = piecewise(time, [(2e-9, 8e-9), (14.5e-9, 20e-9)])
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError, match="follows"):
        lockbench.edge_lag(time, ref, flat, "fall", 0.0)


def test_lock_body_resets_with_en_after_a_settled_operating_point(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    body, arm_at = lockbench.lock_body(1, 656, -9, {"o": 0.9, "s": 0.9}, 16)
    # en starts high, so that the operating point holds a settled bias, and is low from 1 to 16 ns
    assert "v_en en_src 0 pwl(0 {vdd} 1.0000e-09 {vdd} 1.0500e-09 0 1.6000e-08 0 1.6050e-08 {vdd})" in body
    # the detector is armed and vc released at the same instant
    assert f"v_cp_en cp_en_src 0 pwl(0 {{0*vdd}} {arm_at:.6e}" in body
    assert f"v_preset preset_src 0 pwl(0 {{1*vdd}} {arm_at:.6e}" in body


def test_held_mean_skips_a_lost_window_and_fails_with_none():
    assert lockbench.held_mean(np.array([2e-12, np.nan, 4e-12])) == pytest.approx(3e-12, abs=1e-18)
    with pytest.raises(measure.MeasurementError, match="both edges"):
        lockbench.held_mean(np.array([np.nan, np.nan]))


def test_trim_replica_and_lock_decks_take_the_fine_step(monkeypatch):
    # 100 steps a period of the 640 MHz output: 15.6 ps, not the 31 ps that put the pump's step
    # 10 % high on the trim deck
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    trim, _ = lockbench.trim_body(-3, [0.0, 5e-12, 0.0, 0.0], {"o": 0.9, "s": 0.9})
    replica, _ = lockbench.replica_body([0.0, 5e-12, 0.0, 0.0])
    lock, _ = lockbench.lock_body(1, 600, -8, {"o": 0.9, "s": 0.9}, 8)
    for body in (trim, replica, lock):
        steps = [line.split()[1] for line in body.splitlines() if line.startswith(".tran ")]
        assert steps == ["15.6p"]


def test_replica_deck_has_the_replicas_alone_with_the_trim_decks_sources(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    body, start = lockbench.replica_body([0.0, 5e-12, 0.0, 0.0])
    instances = [line.split()[-1] for line in body.splitlines() if line.startswith("x")]
    # the replicas and the kit buffer of cp_en, which the replicas do not see
    assert [name for name in instances if not name.startswith("sky130_fd_sc_hd__")] == ["replica"]
    assert "cdet_refd refd 0 14f" in body
    trim, trim_start = lockbench.trim_body(-3, [0.0, 5e-12, 0.0, 0.0], {"o": 0.9, "s": 0.9})
    assert start == trim_start
    assert [line for line in body.splitlines() if line.startswith("v_xp ")] == \
        [line for line in trim.splitlines() if line.startswith("v_xp ")]


def test_pump_step_at_the_trim_code_between_the_two_codes():
    codes = lockbench.TRIM_CODES
    middle = (codes[0] + codes[1]) / 2
    assert lockbench.pump_step_at(middle, [4.0e7, 5.0e7]) == pytest.approx(4.5e7)
    assert lockbench.pump_step_at(codes[0], [4.0e7, 5.0e7]) == pytest.approx(4.0e7)
    assert lockbench.pump_step_at(codes[1], [5.0e7, 4.0e7]) == pytest.approx(4.0e7)
