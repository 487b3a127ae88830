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


def edge_wave(times, rises, falls, high, rise=RAMP, fall=RAMP):
    """A logic waveform that starts low and crosses half of high at each listed rise and fall,
    with linear edges of the given 0 to 100 % times."""
    points_t, points_v = [0.0], [0.0]
    for up, down in zip(rises, falls):
        points_t += [up - rise / 2, up + rise / 2, down - fall / 2, down + fall / 2]
        points_v += [0.0, high, high, 0.0]
    return np.interp(times, points_t, points_v)


def lock_run(path, tie_edge=None, tie=0.0, duty=0.5, cycles=24, errors=None, vdd=1.8, missed=(),
             offset=0.0, clock_edges=(RAMP, RAMP), pulse_end=150e-12):
    """Core run: a 640 MHz output restarted at each reference edge, its periods stretched by
    offset, one output edge moved by tie; window errors given (zero by default); seen left low
    after the reference edges of the windows listed in missed. The windows before ARM_AT are the
    unarmed ones."""
    time = np.arange(0, cycles * T_REF, 5e-12)
    opened = np.arange(cycles) * T_REF + 2e-9
    errors = np.zeros(cycles) if errors is None else np.asarray(errors)

    # output clock, realigned once a reference period
    starts = np.concatenate([o - 1e-9 + np.arange(8) * T_RING * (1 + offset) for o in opened])
    if tie_edge is not None:
        starts[tie_edge] += tie
    clk = edge_wave(time, starts, starts + duty * T_RING * (1 + offset), vdd, *clock_edges)

    # detector window and inputs, and the detector's pulses ending pulse_end after the later edge
    refd_at = opened + 0.8e-9
    fbp_at = refd_at + errors
    sel = edge_wave(time, opened, opened + T_RING, vdd)
    refd = edge_wave(time, refd_at, refd_at + T_REF / 2, vdd)
    fbp = edge_wave(time, fbp_at, fbp_at + T_RING / 2, vdd)
    ends = np.maximum(refd_at, fbp_at) + pulse_end
    up = edge_wave(time, refd_at, ends, vdd)
    dn = edge_wave(time, fbp_at, ends, vdd)

    # the reference at the pin and at the ring, sel falling 1.2 ns after it, clk80 rising 5 ns
    # after it, the ring's own edge (xp falling) 0.55 ns after sel rises
    ref_at = opened + 0.5e-9
    ref_in = edge_wave(time, ref_at, ref_at + T_REF / 2, vdd, 200e-12, 200e-12)
    ref = edge_wave(time, ref_at, ref_at + T_REF / 2, vdd)
    sel_div = edge_wave(time, opened, opened + 1.7e-9, vdd, 60e-12, 80e-12)
    clk80 = edge_wave(time, opened + 5.5e-9, opened + 5.5e-9 + T_REF / 2, vdd, 100e-12, 120e-12)
    xp_falls = np.concatenate([o + 0.55e-9 + np.arange(8) * T_RING for o in opened])
    xp = edge_wave(time, xp_falls - T_RING / 2, xp_falls, vdd, 70e-12, 90e-12)

    # seen rises after each held reference edge and falls as the next window opens
    held = [k for k in range(cycles) if k not in missed]
    seen = edge_wave(time, ref_at[held] + 0.3e-9, np.append(opened[1:], cycles * T_REF + 1e-9)[held], vdd)

    vc = np.interp(time, [0, ARM_AT, cycles * T_REF], [0.9, 0.9, 0.86])
    vmid = np.full_like(time, 0.899)
    current = np.full_like(time, -5e-3)
    write(path, lockbench.LOCK_VECTORS,
          [time, clk, refd, fbp, sel, vc, vmid, current, ref, sel_div, clk80, xp, seen, sel, up, dn, ref_in])


def test_lock_figures_of_a_clean_clock(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    lock_run(path)
    figures = lockbench.analyse(str(path), ARM_AT)
    assert figures["locked"] == 1
    assert figures["jitter"] < 0.5e-12
    assert figures["power"] == pytest.approx(9e-3, rel=1e-3)
    assert figures["duty_min"] == pytest.approx(50.0, abs=0.05)
    assert figures["seen_all"] and figures["consecutive"] and figures["first_held"] == 0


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
    assert figures["duty_max"] == pytest.approx(45.0, abs=0.05)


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


def test_measured_shift_of_the_replicas(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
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


TIMING = {"sel_lead": 1.1e-9, "sel_close": 0.45e-9, "clk_rise": 5.4e-9, "ref_edge": 40e-12, "xp_rise_edge": 480e-12,
          "xp_fall_edge": 440e-12, "sel_rise_edge": 100e-12, "sel_fall_edge": 70e-12, "clk_rise_edge": 300e-12,
          "clk_fall_edge": 180e-12}


def source_edges(body, pin):
    """Mid-supply rises and falls of a pin's source in a deck, and its ramps' times."""
    line = next(line for line in body.splitlines() if line.startswith(f"v_{pin} "))
    values = [float(word) for word in line[line.index("(") + 1:line.rindex(")")].replace("{vdd}", "1").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rises = [(times[k - 1] + times[k]) / 2 for k in range(1, len(times)) if levels[k - 1] == 0 and levels[k] == 1]
    falls = [(times[k - 1] + times[k]) / 2 for k in range(1, len(times)) if levels[k - 1] == 1 and levels[k] == 0]
    ramps = {(levels[k - 1], levels[k]): times[k] - times[k - 1] for k in range(1, len(times))
             if levels[k - 1] != levels[k]}
    return np.array(rises), np.array(falls), ramps


def test_trim_body_sets_xp_off_the_reference_by_the_error(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    errors = [0.0, 10e-12, -20e-12, 0.0, 5e-12]
    body, start = lockbench.trim_body(-3, 5, errors, {"o": 0.9, "s": 0.9}, TIMING)
    assert ".param trim=-3" in body
    references, _, _ = source_edges(body, "ref")
    _, falls, _ = source_edges(body, "xp")
    # the first fall of each reference cycle lies XP_LAG + error after its reference edge
    for cycle, error in enumerate(errors):
        assert references[cycle] == pytest.approx(lockbench.TRIM_START + cycle * 12.5e-9, abs=1e-15)
        assert falls[8 * cycle] == pytest.approx(references[cycle] + lockbench.XP_LAG + error, abs=1e-15)
    assert start == pytest.approx(lockbench.TRIM_START + lockbench.TRIM_LEAD * 12.5e-9 - 6.25e-9)
    assert "v(xloop.xcp.o)=0.90000" in body


def test_trim_body_copies_the_cores_timing_through_a_source_impedance(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    errors = [0.0, 10e-12, -20e-12, 0.0, 5e-12]
    body, _ = lockbench.trim_body(-3, 5, errors, {"o": 0.9, "s": 0.9}, TIMING)
    references, _, _ = source_edges(body, "ref")
    sel_rises, sel_falls, sel_ramps = source_edges(body, "sel")
    _, xp_falls, xp_ramps = source_edges(body, "xp")
    clock_rises, clock_falls, clock_ramps = source_edges(body, "clk80")
    np.testing.assert_allclose(xp_falls[::8] - sel_rises, TIMING["sel_lead"], atol=1e-15)
    np.testing.assert_allclose(sel_falls - references, TIMING["sel_close"], atol=1e-15)
    np.testing.assert_allclose(clock_rises - references, TIMING["clk_rise"], atol=1e-15)
    np.testing.assert_allclose(clock_falls - clock_rises, 6.25e-9, atol=1e-15)
    # each linear ramp's 10 to 90 % time is the core's
    assert 0.8 * sel_ramps[(0, 1)] == pytest.approx(TIMING["sel_rise_edge"], abs=1e-16)
    assert 0.8 * sel_ramps[(1, 0)] == pytest.approx(TIMING["sel_fall_edge"], abs=1e-16)
    assert 0.8 * xp_ramps[(1, 0)] == pytest.approx(TIMING["xp_fall_edge"], abs=1e-16)
    assert 0.8 * clock_ramps[(0, 1)] == pytest.approx(TIMING["clk_rise_edge"], abs=1e-16)
    for pin in ("ref", "xp", "sel", "clk80"):
        assert f"r_{pin} {pin}_src {pin} {lockbench.SOURCE_OHMS}" in body


def test_driven_node_rejects_edges_that_overlap():
    with pytest.raises(measure.MeasurementError, match="overlap"):
        lockbench.driven_node("xp", [1e-9], [1.3e-9], 400e-12, 400e-12)
    with pytest.raises(measure.MeasurementError, match="overlap"):
        lockbench.driven_node("xp", [1e-9, 3e-9], [2e-9], 40e-12, 40e-12)


def test_core_timing_at_an_unknown_corner_fails():
    with pytest.raises(measure.MeasurementError, match="nokit"):
        lockbench.core_timing_at("nokit")
    for corner in ("tt", "ss", "ff"):
        assert set(lockbench.core_timing_at(corner)) == set(TIMING)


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


def test_measured_shift_with_another_edge_in_the_window_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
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
    timing = figures["timing"]
    assert timing["sel_close"] == pytest.approx(1.2e-9, abs=1e-12)
    assert timing["clk_rise"] == pytest.approx(5.0e-9, abs=1e-12)
    assert timing["sel_lead"] == pytest.approx(0.55e-9, abs=1e-12)
    # linear edges: 10 to 90 % is 0.8 of the whole edge
    expected = {"ref_edge": 40e-12, "sel_rise_edge": 60e-12, "sel_fall_edge": 80e-12, "clk_rise_edge": 100e-12,
                "clk_fall_edge": 120e-12, "xp_rise_edge": 70e-12, "xp_fall_edge": 90e-12}
    for name, edge in expected.items():
        assert timing[name] == pytest.approx(0.8 * edge, abs=0.3e-12), name


def test_edge_lag_needs_a_following_edge():
    time = np.arange(0, 40e-9, 5e-12)
    ref = piecewise(time, [(2e-9, 8e-9), (14.5e-9, 20e-9)])
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError, match="follows"):
        lockbench.edge_lag(time, ref, flat, "fall", 0.0, 0.9)


def test_lock_body_resets_with_en_after_a_settled_operating_point(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    body, arm_at = lockbench.lock_body(1, 656, -9, 5, {"o": 0.9, "s": 0.9}, 16)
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
    # 200 steps a period of the 640 MHz output, at which the jitter of the held windows is read
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    trim, _ = lockbench.trim_body(-3, 5, [0.0, 5e-12, 0.0, 0.0], {"o": 0.9, "s": 0.9}, TIMING)
    replica, _ = lockbench.replica_body([0.0, 5e-12, 0.0, 0.0], TIMING)
    lock, _ = lockbench.lock_body(1, 600, -8, 5, {"o": 0.9, "s": 0.9}, 8)
    for body in (trim, replica, lock):
        steps = [line.split()[1] for line in body.splitlines() if line.startswith(".tran ")]
        assert steps == ["7.8p"]


def test_replica_deck_has_the_replicas_alone_with_the_trim_decks_sources(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    body, start = lockbench.replica_body([0.0, 5e-12, 0.0, 0.0], TIMING)
    instances = [line.split()[-1] for line in body.splitlines() if line.startswith("x")]
    # the replicas and the kit buffer of cp_en, which the replicas do not see
    assert [name for name in instances if not name.startswith("sky130_fd_sc_hd__")] == ["replica"]
    assert "cdet_refd refd 0 14f" in body
    trim, trim_start = lockbench.trim_body(-3, 5, [0.0, 5e-12, 0.0, 0.0], {"o": 0.9, "s": 0.9}, TIMING)
    assert start == trim_start
    assert [line for line in body.splitlines() if line.startswith("v_xp ")] == \
        [line for line in trim.splitlines() if line.startswith("v_xp ")]


def test_pump_step_at_the_trim_code_between_the_two_codes():
    codes = lockbench.TRIM_CODES
    middle = (codes[0] + codes[1]) / 2
    assert lockbench.pump_step_at(middle, [4.0e7, 5.0e7]) == pytest.approx(4.5e7)
    assert lockbench.pump_step_at(codes[0], [4.0e7, 5.0e7]) == pytest.approx(4.0e7)
    assert lockbench.pump_step_at(codes[1], [5.0e7, 4.0e7]) == pytest.approx(4.0e7)


def test_lock_needs_every_held_window_to_see_the_reference(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    # the 20th window lies among the last eight; its detector still reads zero error
    lock_run(path, missed=(20,))
    figures = lockbench.analyse(str(path), ARM_AT)
    assert not figures["seen_all"]
    assert figures["locked"] == 0
    lock_run(path, missed=(10,))
    figures = lockbench.analyse(str(path), ARM_AT)
    assert figures["seen_all"] and figures["locked"] == 1


def test_lock_needs_the_first_reference_after_en_held(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    # the pin's first rising edge after en rises at 16 ns opens the third window (27.5 ns)
    lock_run(path, missed=(2,))
    figures = lockbench.analyse(str(path), ARM_AT)
    assert figures["first_held"] == 1
    assert figures["locked"] == 0
    lock_run(path, missed=(1,))
    figures = lockbench.analyse(str(path), ARM_AT)
    assert figures["first_held"] == 0
    assert figures["locked"] == 1


def test_lock_jitter_of_a_ring_off_frequency_against_the_reference(tmp_path, monkeypatch):
    # a ring 1 % slow, restarted by every reference edge: its mean period is within 2 ps of the
    # reference's eighth, but its edges walk 7 x 15.6 ps off the reference's grid in each period
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    lock_run(path, offset=0.01)
    figures = lockbench.analyse(str(path), ARM_AT)
    assert abs(figures["period"] - T_RING) < 2e-12
    assert figures["jitter"] == pytest.approx(7 * 0.01 * T_RING, abs=0.5e-12)
    lock_run(path, offset=-0.01)
    assert lockbench.analyse(str(path), ARM_AT)["jitter"] == pytest.approx(7 * 0.01 * T_RING, abs=0.5e-12)


def test_lock_reads_duty_at_half_the_corners_supply(tmp_path, monkeypatch):
    # at ss a 300 ps rise and a 50 ps fall cross 0.855 V at 50 % duty; at a fixed 0.9 V the rise
    # crosses 7.9 ps later and the fall 1.3 ps sooner, 49.41 %
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    path = tmp_path / "lock.txt"
    lock_run(path, vdd=1.71, clock_edges=(300e-12, 50e-12))
    figures = lockbench.analyse(str(path), ARM_AT)
    assert figures["duty_min"] == pytest.approx(50.0, abs=0.02)
    assert figures["duty_max"] == pytest.approx(50.0, abs=0.02)
    time, values = lockbench.waveform.read_wrdata(str(path), ["v(clk_out)"])
    fixed = measure.duty_cycles(time, values["v(clk_out)"], 0.9)
    assert np.mean(fixed) == pytest.approx(50.0 - 100 * 0.045 / 1.71 * 350e-12 / T_RING, abs=0.02)


def test_lock_fails_for_a_held_window_that_lost_the_reference(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    # the ring's edge falls past the window's close and the ring's window misses the reference
    errors = [0.0] * 21 + [2 * T_RING] + [0.0] * 2
    lock_run(path, errors=errors, missed=(21,))
    figures = lockbench.analyse(str(path), ARM_AT)
    assert np.isnan(figures["armed"][-3])
    assert figures["locked"] == 0


def test_lock_reads_the_windows_margin_over_the_pulses(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    # the window closes 1.5625 ns after it opens, the pulses end 0.95 ns after it opens
    lock_run(path)
    assert lockbench.analyse(str(path), ARM_AT)["window_margin"] == pytest.approx(0.6125e-9, abs=1e-12)
    # pulses that end 0.25 ns after the window closes
    lock_run(path, pulse_end=1.0125e-9)
    assert lockbench.analyse(str(path), ARM_AT)["window_margin"] == pytest.approx(-0.25e-9, abs=1e-12)


def test_window_margins_take_the_later_pulse_in_either_order():
    rises, falls = np.array([0.0, 10.0]), np.array([2.0, 12.0])
    up, dn = np.array([1.5, 11.0]), np.array([1.0, 11.8])
    np.testing.assert_allclose(lockbench.window_margins(rises, falls, up, dn), [0.5, 0.2])
    np.testing.assert_allclose(lockbench.window_margins(rises, falls, dn, up), [0.5, 0.2])
    # a window with no dn pulse before the next opens has no margin
    margins = lockbench.window_margins(rises, falls, up, np.array([11.8]))
    assert np.isnan(margins[0]) and margins[1] == pytest.approx(0.2)


def test_reference_holds_known_answer():
    references = np.array([10.0, 22.5, 35.0, 47.5]) * 1e-9
    seen = np.array([10.3, 35.2, 40.0]) * 1e-9
    np.testing.assert_array_equal(lockbench.reference_holds(references, seen), [True, False, True, False])
    # a rise before its edge does not count for it
    np.testing.assert_array_equal(lockbench.reference_holds([10e-9], [9.9e-9]), [False])


def test_transient_pauses_print_the_analysis_time():
    lines = lockbench.transient(15.6e-12, 100e-9, "lock", ["v(a)"], pauses=(10e-9, 50e-9))
    control = lines[lines.index(".control") + 1:lines.index("set wr_singlescale")]
    assert control == ["stop when time > 1.000000e-08", "run", "rusage time", "delete all",
                       "stop when time > 5.000000e-08", "resume", "rusage time", "delete all",
                       "resume", "rusage time"]
    assert lockbench.transient(15.6e-12, 100e-9, "lock", ["v(a)"])[3] == "run"
    with pytest.raises(measure.MeasurementError, match="in order"):
        lockbench.transient(15.6e-12, 100e-9, "lock", ["v(a)"], pauses=(50e-9, 10e-9))
    with pytest.raises(measure.MeasurementError, match="in order"):
        lockbench.transient(15.6e-12, 100e-9, "lock", ["v(a)"], pauses=(150e-9,))


def write_log(path, times, noise="Reference value :  1.6e-08"):
    lines = ["Circuit: * lock", noise]
    for value in times:
        lines += ["run simulation interrupted", f"Total analysis time (seconds) = {value}", noise]
    path.write_text("\n".join(lines) + "\n")


def test_part_seconds_known_answer(tmp_path):
    log = tmp_path / "lock.log"
    # four parts, then the same total again from rusage all
    write_log(log, [100.5, 400.5, 1300.0, 1600.0, 1600.0])
    np.testing.assert_allclose(lockbench.part_seconds(str(log), 4), [100.5, 300.0, 899.5, 300.0])


def test_part_seconds_fails_on_a_missing_or_garbled_log(tmp_path):
    log = tmp_path / "lock.log"
    write_log(log, [100.5, 400.5, 1300.0, 1600.0])
    with pytest.raises(measure.MeasurementError, match="4 analysis times"):
        lockbench.part_seconds(str(log), 4)
    write_log(log, [100.5, 400.5, 300.0, 1600.0, 1600.0])
    with pytest.raises(measure.MeasurementError, match="do not rise"):
        lockbench.part_seconds(str(log), 4)
    write_log(log, [100.5, "4x0.5", 1300.0, 1600.0, 1600.0])
    with pytest.raises(measure.MeasurementError, match="analysis times"):
        lockbench.part_seconds(str(log), 4)
    with pytest.raises(measure.MeasurementError, match="cannot read"):
        lockbench.part_seconds(str(tmp_path / "none.log"), 4)


def test_lock_body_pauses_between_its_parts(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    body, arm_at = lockbench.lock_body(1, 656, -9, 5, {"o": 0.9, "s": 0.9}, 16)
    _, held_at, stop = lockbench.lock_times(16)
    pauses = [float(line.split()[-1]) for line in body.splitlines() if line.startswith("stop when time > ")]
    assert pauses == pytest.approx([lockbench.EN_AT, arm_at, held_at], abs=1e-15)
    assert held_at == pytest.approx(arm_at + T_REF / 2 + 16 * T_REF)
    assert stop == pytest.approx(held_at + lockbench.HELD * T_REF)
    assert f".tran 7.8p {stop:.4e}" in body


def test_edge_time_needs_a_whole_edge(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.arange(0, 10e-9, 5e-12)
    # a 200 ps rise, then a fall that stops at half the supply
    wave = np.interp(time, [0, 2e-9, 2.2e-9, 6e-9, 6.1e-9], [0, 0, 1.8, 1.8, 0.9])
    assert lockbench.edge_time(time, wave, "rise", 0.0) == pytest.approx(160e-12, abs=0.1e-12)
    with pytest.raises(measure.MeasurementError, match="no whole fall"):
        lockbench.edge_time(time, wave, "fall", 0.0)
    with pytest.raises(measure.MeasurementError, match="no whole rise"):
        lockbench.edge_time(time, wave, "rise", 3e-9)


def test_count_step_known_answer():
    # 2.5 ps/mV over the 80 mV ladder: clk80 shortens by 200 ps, 4096 * 0.2 / 12.5 = 65.5 counts
    print("count step at 2.5 ps/mV and 1.8 V")
    assert lockbench.count_step(-2.5e-9, 1.8) == 66
    assert lockbench.count_step(-5.0e-9, 1.8) == 131


def test_count_step_follows_the_supply():
    # the ladder spans 76 mV at 1.71 V and 84 mV at 1.89 V
    print("count step at 1.71 and 1.89 V")
    assert lockbench.count_step(-2.5e-9, 1.71) == 62
    assert lockbench.count_step(-2.5e-9, 1.89) == 69


def test_count_step_of_a_ring_that_slows_is_negative():
    print("count step of a ring that slows with vc")
    assert lockbench.count_step(2.5e-9, 1.8) == -66


def test_count_step_without_a_gain_or_a_supply_fails():
    print("count step from missing inputs")
    for gain, supply in ((float("nan"), 1.8), (0.0, 1.8), (-2.5e-9, 0.0), (-2.5e-9, float("nan"))):
        with pytest.raises(measure.MeasurementError):
            lockbench.count_step(gain, supply)


def test_pump_gain_known_answers_at_each_corner():
    # the ring gains of the first loop at ss, tt and ff: 51, 74 and 100 counts
    print("gain codes at the first loop's ring gains")
    assert lockbench.pump_gain(-2.03e-9, 1.71) == (51, 7)
    assert lockbench.pump_gain(-2.81e-9, 1.8) == (74, 5)
    assert lockbench.pump_gain(-3.62e-9, 1.89) == (100, 3)


def test_pump_gain_fails_where_the_logic_sets_cal_fail():
    print("gain step of a ring that slows, or barely moves, with vc")
    with pytest.raises(measure.MeasurementError, match="cal_fail"):
        lockbench.pump_gain(2.5e-9, 1.8)
    with pytest.raises(measure.MeasurementError, match="cal_fail"):
        lockbench.pump_gain(-1e-12, 1.8)


def test_ladder_edges_follow_the_supply(monkeypatch):
    print("ladder edges at 1.8 and 1.71 V")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert lockbench.ladder_edges() == pytest.approx((0.86, 0.94))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert lockbench.ladder_edges() == pytest.approx((0.817, 0.893))


def test_pump_deck_sets_the_gain_code(monkeypatch):
    print("pump deck at code 6")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    body = lockbench.pump_body(6)
    assert ".param trim=0 gain=6" in body
    assert "v_gain2 gain2_src 0 {(gain_b2)*vdd}" in body
    assert ".param gain_b0={floor(gain/1)-2*floor(gain/2)}" in body
    pump = next(line for line in body.splitlines() if line.startswith("xcp "))
    assert pump.split()[10:13] == ["gain2", "gain1", "gain0"]


def test_decks_drive_the_gain_code_and_keep_preset_level_zero(monkeypatch):
    print("gain and preset level pins of the trim and lock decks")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    trim, _ = lockbench.trim_body(-3, 6, [0.0, 5e-12, 0.0, 0.0], {"o": 0.9, "s": 0.9}, TIMING)
    lock, _ = lockbench.lock_body(1, 600, -8, 6, {"o": 0.9, "s": 0.9}, 8)
    for body in (trim, lock):
        assert "gain=6" in body
        assert "v_gain2 gain2_src 0 {(gain_b2)*vdd}" in body
    assert "v_level1 level1_src 0 {(0)*vdd}" in trim and "v_level0 level0_src 0 {(0)*vdd}" in trim
    assert "v_preset_level1 preset_level1_src 0 {(0)*vdd}" in lock
    assert "v_preset_level0 preset_level0_src 0 {(0)*vdd}" in lock
