"""Tests of the loop model."""

import dataclasses
import math

import numpy as np
import pytest

from mocrel import model

# ring's error a mV (N periods) at tt as the lock bench measured it, and the pump's unit current
TT_ERROR_PER_VOLT = -2.97e-9
UNIT_CURRENT = 98e-6
CAPACITANCE = 2e-12


def parameters(**changes):
    values = dict(k_t=TT_ERROR_PER_VOLT / model.N, unit_current=UNIT_CURRENT, capacitance=CAPACITANCE, beta=1.0)
    values.update(changes)
    return model.Parameters(**values)


def with_gain(gain, beta=1.0, code=4, **changes):
    """Parameters whose loop gain at a gain code is exactly gain."""
    current = gain * CAPACITANCE / (model.N * abs(TT_ERROR_PER_VOLT / model.N))
    return parameters(beta=beta, unit_current=current * 64 / model.MULTIPLIERS[code], **changes)


def linear_bands(bottom=430e6, step=45e6, span=2.1):
    """Sixteen bands a step apart, each with a fine range of span steps."""
    return tuple((bottom + step * band, bottom + step * (band + span)) for band in range(model.BANDS))


def closed(controls=None, **changes):
    base = controls or model.Controls()
    return dataclasses.replace(base, cp_en=True, arm=True, comp_en=True, **changes)


# small-signal response

@pytest.mark.parametrize("gain, beta, expected", [(0.234, 1.0, 3.41e6), (0.19, 1.0, 2.69e6), (0.19, 0.85, 3.38e6)])
def test_bandwidth_known_answers(gain, beta, expected):
    print(f"g {gain}, beta {beta}: {model.bandwidth(gain, beta) / 1e6:.3f} MHz")
    assert model.bandwidth(gain, beta) == pytest.approx(expected, abs=0.02e6)


def test_bandwidth_is_the_half_power_point():
    frequency = model.bandwidth(0.19, 0.85)
    assert abs(model.transfer(frequency, 0.19, 0.85)) == pytest.approx(1 / math.sqrt(2), abs=1e-6)
    assert abs(model.transfer(0.0, 0.19, 0.85)) == pytest.approx(1.0, abs=1e-12)


def test_control_path_pole_known_poles():
    # a 10 MHz pole at g = 0.19 and beta = 1 moves the loop's poles to 0.70 +- 0.11j
    tau = 1 / (2 * math.pi * 10e6)
    poles = sorted(model.closed_loop_poles(0.19, 1.0, tau), key=lambda pole: -abs(pole))
    assert poles[0].real == pytest.approx(0.70, abs=0.005)
    assert abs(poles[0].imag) == pytest.approx(0.11, abs=0.005)
    # and puts the bandwidth past 4.5 MHz at beta = 0.85
    assert model.bandwidth(0.19, 0.85, tau) > 4.5e6
    assert model.bandwidth(0.19, 0.85, 1e-13) == pytest.approx(model.bandwidth(0.19, 0.85), rel=1e-4)


def test_unstable_loop_has_no_bandwidth():
    with pytest.raises(model.ModelError, match="unstable"):
        model.bandwidth(1.9, 1.9)


# loop update

def shrink_ratios(loop_class, gain=0.19, start=-50e-12, windows=8):
    """Ratios of successive window errors of a loop started start from lock at beta = 1."""
    p = with_gain(gain)
    controls = closed(gain=4)
    loop = loop_class(p)
    loop.lock_at(loop.vc, controls)
    loop.drift += start / model.N
    loop.place(start, controls)
    errors = [loop.step(dataclasses.replace(controls)).error for _ in range(windows)]
    return np.array(errors[1:]) / np.array(errors[:-1])


def check_shrinks_by_one_minus_gain(loop_class, gain=0.19):
    ratios = shrink_ratios(loop_class, gain)
    assert np.allclose(ratios, 1 - gain, rtol=1e-6), ratios


class SwappedPumpLoop(model.Loop):
    """Deliberate test bug: the pump's sign swapped, as in an update Vc[k+1] = Vc[k] - (Icp/C) e[k]."""

    def _pump(self, error, controls):
        p = self.parameters
        step = p.pump_current(controls.gain) / p.capacitance * (error - p.pump_error_zero(controls.trim))
        self.vc = min(max(self.vc - step, 0.0), p.supply)


def test_error_shrinks_by_one_minus_gain():
    check_shrinks_by_one_minus_gain(model.Loop)
    check_shrinks_by_one_minus_gain(model.Loop, gain=0.234)


def test_swapped_pump_sign_fails_the_check():
    with pytest.raises(AssertionError):
        check_shrinks_by_one_minus_gain(SwappedPumpLoop)
    # with the sign swapped the error grows by 1 + g a window instead
    assert np.allclose(shrink_ratios(SwappedPumpLoop), 1.19, rtol=1e-6)


@pytest.mark.parametrize("beta, tau", [(0.85, 0.0), (1.15, 0.0), (1.0, 1 / (2 * math.pi * 10e6)), (0.85, 5e-9)])
def test_errors_follow_the_closed_loop_poles(beta, tau):
    # the errors of the stepped loop obey the recurrence whose roots are the z-domain poles
    p = with_gain(0.19, beta=beta, tau=tau)
    errors = model.error_sequence(p, -60e-12, 16, gain=4)
    coefficients = np.poly(model.closed_loop_poles(0.19, beta, tau)).real
    order = len(coefficients) - 1
    residual = [np.dot(coefficients, errors[k:k + order + 1][::-1]) for k in range(2, len(errors) - order)]
    assert max(np.abs(residual)) < 1e-3 * abs(errors[0])
    assert abs(errors[-1]) < 0.1 * abs(errors[0])


def test_error_sequence_starts_at_its_start_error():
    errors = model.error_sequence(parameters(beta=0.85), -123e-12, 4)
    assert errors[0] == pytest.approx(-123e-12, abs=1e-18)
    assert errors[1] > errors[0]


def test_phase_step_response_has_the_step_s_sign():
    p = with_gain(0.19, beta=0.85)
    late = model.error_sequence(p, 0.0, 12, gain=4, phase_step=100e-12, step_at=4)
    early = model.error_sequence(p, 0.0, 12, gain=4, phase_step=-100e-12, step_at=4)
    assert np.allclose(late[:4], 0.0, atol=1e-18)
    # a reference 100 ps late makes the ring's edge early against it, then the loop settles
    assert late[4] == pytest.approx(-100e-12, abs=1e-15)
    assert early[4] == pytest.approx(100e-12, abs=1e-15)
    assert abs(late[-1]) < 20e-12 and abs(early[-1]) < 20e-12


# window and gate

def start_loop(error, cp_en, frequency_error=0.0, p=None):
    p = p or with_gain(0.19)
    controls = dataclasses.replace(closed(gain=4), cp_en=cp_en)
    loop = model.Loop(p)
    loop.lock_at(loop.vc, controls)
    loop.drift += frequency_error / model.N
    loop.place(error, controls)
    return loop, controls


@pytest.mark.parametrize("error", [1.0e-9, 2.5e-9, -1.0e-9, -2.5e-9])
def test_reference_that_misses_the_window_never_pumps_the_wrong_way(error):
    loop, controls = start_loop(error, cp_en=True)
    before = loop.vc
    outputs = loop.step(controls)
    assert not outputs.seen
    # a slow ring (reference before the window) must raise vc, a fast one lower it
    assert np.sign(outputs.vc - before) == np.sign(error)
    half = model.T_REF / (2 * model.N)
    slope = loop.parameters.pump_current(4) / loop.parameters.capacitance
    assert abs(outputs.vc - before) == pytest.approx(slope * half, rel=1e-9)


def test_reference_after_a_fast_window_reads_slow_in_the_next():
    # the detector remembers the late reference, so the next window pumps up for half a period;
    # the logic's rule of two missed windows has to catch this
    loop, controls = start_loop(-1.0e-9, cp_en=True, frequency_error=-1.0e-9)
    loop.step(controls)
    before = loop.vc
    outputs = loop.step(controls)
    assert outputs.vc > before


def test_slow_ring_is_pulled_in_by_the_gate_s_limit():
    loop, controls = start_loop(300e-12, cp_en=False)
    errors = [loop.step(controls).error for _ in range(7)]
    assert np.allclose(errors, [300e-12, 230e-12, 160e-12, 90e-12, 20e-12, 0.0, 0.0], atol=1e-16)


def test_slow_ring_faster_than_the_gate_walks_out():
    # 100 ps slow a cycle against 70 ps of pull-in: the error grows by 30 ps a window
    loop, controls = start_loop(100e-12, cp_en=False, frequency_error=100e-12)
    errors = [loop.step(controls).error for _ in range(5)]
    assert np.allclose(np.diff(errors), 30e-12, atol=1e-16)


def test_fast_ring_is_pulled_in_at_once():
    loop, controls = start_loop(-300e-12, cp_en=False)
    errors = [loop.step(controls).error for _ in range(3)]
    assert np.allclose(errors, [-300e-12, 0.0, 0.0], atol=1e-16)


def test_partial_realignment_keeps_one_minus_beta():
    loop, controls = start_loop(-50e-12, cp_en=False, p=with_gain(0.19, beta=0.85))
    errors = [loop.step(controls).error for _ in range(3)]
    assert np.allclose(errors, [-50e-12, -7.5e-12, -1.125e-12], atol=1e-17)


# cycle outputs for the logic

def test_free_ring_count_and_timeouts():
    p = parameters(bands=linear_bands())
    loop = model.Loop(p)
    # band 4 at fine 324 runs near 640 MHz; band 2 at fine 0 at 520 MHz
    counts = [loop.step(model.Controls(band=2, fine=0)).count for _ in range(200)]
    assert sum(counts[10:]) == pytest.approx(190 * model.T_REF * 520e6 / model.N, abs=1)

    # armed with no reference, the ring waits 20 ns for one, then every window times out half a
    # period after the ring's own edge
    loop = model.Loop(p)
    controls = model.Controls(band=2, fine=0, arm=True, reference=False)
    outputs = [loop.step(controls) for _ in range(200)]
    cycle = model.N / 520e6 + 0.5 / 520e6
    assert sum(output.count for output in outputs[10:]) == pytest.approx(190 * model.T_REF / cycle, abs=1)
    assert not any(output.seen for output in outputs)


def test_standby_stops_clk80_and_keeps_vc():
    loop, controls = start_loop(0.0, cp_en=True)
    loop.step(controls)
    parked = loop.vc
    standby = dataclasses.replace(controls, stby=True, stby_ack=True, cp_en=False)
    outputs = [loop.step(standby) for _ in range(5)]
    assert all(output.count == 0 and not output.seen for output in outputs)
    assert loop.vc == parked
    # stby falling runs the ring again, at once unarmed
    counts = [loop.step(dataclasses.replace(standby, stby=False, arm=False)).count for _ in range(4)]
    assert counts[0] == 0 and sum(counts) >= 2


def test_comparators_follow_vc_and_comp_en():
    p = parameters()
    loop = model.Loop(p, vc=0.95)
    assert loop.step(model.Controls(comp_en=True)).above
    assert not loop.step(model.Controls(comp_en=False)).above
    loop.vc = 0.85
    outputs = loop.step(model.Controls(comp_en=True))
    assert outputs.below and not outputs.above
    outputs = loop.step(model.Controls(comp_en=True, preset=True, preset_level=2))
    assert outputs.vc == pytest.approx(0.94) and not outputs.above


def test_presets_follow_the_supply():
    loop = model.Loop(parameters(supply=1.71))
    levels = [loop.step(model.Controls(preset=True, preset_level=level)).vc for level in (0, 1, 2)]
    assert levels == pytest.approx([0.855, 0.817, 0.893])


def test_sampler_sign():
    loop, controls = start_loop(-20e-12, cp_en=False)
    assert loop.step(controls).early
    loop, controls = start_loop(20e-12, cp_en=False)
    assert not loop.step(controls).early


# loop-gain calibration rule

def test_gain_code_at_tt():
    code, failed = model.gain_code(78, 6500)
    assert (code, failed) == (5, False)
    g = model.calibrated_gain(parameters(), 78, code)
    print(f"dn 78: code {code}, g {g:.4f}")
    assert g == pytest.approx(0.19, rel=0.1)


def test_steeper_ring_gives_a_lower_code():
    assert model.gain_code(156, 6500)[0] < model.gain_code(78, 6500)[0]
    assert model.gain_code(156, 6500) == (1, False)


@pytest.mark.parametrize("index", range(len(model.BOUNDARIES)))
def test_gain_code_on_both_sides_of_each_boundary(index):
    boundary = model.BOUNDARIES[index]
    edge = math.ceil(6500 / boundary)
    # the largest dn with dn * B < P counts the boundary, the next does not
    assert model.gain_code(edge - 1, 6500) == (index + 1, False)
    assert model.gain_code(edge, 6500) == (index, False)


def test_gain_code_boundary_is_strict():
    # 100 * 65 equals P, so boundary 65 is not counted
    assert model.gain_code(100, 6500) == (3, False)
    assert model.gain_code(99, 6500) == (4, False)


def test_gain_code_extremes():
    assert model.gain_code(1, 6500) == (7, False)
    assert model.gain_code(500, 6500) == (0, False)


@pytest.mark.parametrize("difference", [0, -1, -78])
def test_no_rise_fails_calibration(difference):
    assert model.gain_code(difference, 6500) == (3, True)


@pytest.mark.parametrize("difference, product", [(78.0, 6500), (78, 2 ** 15), (78, -1), (None, 6500)])
def test_gain_code_rejects_garbled_inputs(difference, product):
    with pytest.raises(model.ModelError):
        model.gain_code(difference, product)


def test_target_product_of_the_reset_value():
    assert model.target_product(98e-6, 2e-12) == pytest.approx(6500, rel=0.002)


def calibrated_spread(supply):
    """Least and largest g / 0.19 that the rule leaves over rings of 1.5 to 5 ps/mV at a supply,
    with the ladder's span following the supply and P at its reset value."""
    ratios = []
    for error_per_volt in np.linspace(1.5e-9, 5e-9, 351):
        p = parameters(k_t=-error_per_volt / model.N, supply=supply)
        span = p.scaled(model.LADDER_HIGH - model.LADDER_LOW)
        code, _ = model.gain_code(round(model.GAIN_WINDOW * error_per_volt * span / model.T_REF))
        if 0 < code < len(model.MULTIPLIERS) - 1:
            ratios.append(p.gain(code) / model.TARGET_GAIN)
    print(f"{supply} V: g from {min(ratios):.3f} to {max(ratios):.3f} of 0.19")
    return min(ratios), max(ratios)


def test_calibrated_gain_within_ten_percent_at_1v8():
    least, largest = calibrated_spread(1.8)
    assert 0.9 <= least and largest <= 1.1


@pytest.mark.xfail(strict=True, reason="the ladder's span follows the supply while P assumes 80 mV, so dn "
                                       "reads the ring 5 % steep at 1.89 V and 5 % shallow at 1.71 V; with "
                                       "steps of 1.19 g then spans 0.86 to 1.04 and 0.95 to 1.15 of 0.19")
@pytest.mark.parametrize("supply", [1.71, 1.89])
def test_calibrated_gain_within_ten_percent_at_the_supply_corners(supply):
    least, largest = calibrated_spread(supply)
    assert 0.9 <= least and largest <= 1.1


def test_calibration_counts_the_ring_s_gain():
    # dn = W_g N |K_T| dV / T_ref = 4096 * 2.97 ps/mV * 80 mV / 12.5 ns = 77.9
    sequencer = model.Sequencer(parameters())
    code, failed = sequencer.calibrate()
    print(f"calibration: dn {sequencer.difference}, code {code}")
    # each count may be one off the exact 4057.4 and 4135.3
    assert 77 <= sequencer.difference <= 79
    assert (code, failed) == (5, False)


def test_calibration_of_a_ring_that_does_not_speed_up_fails():
    sequencer = model.Sequencer(parameters(k_t=-1e-16))
    code, failed = sequencer.calibrate()
    assert sequencer.difference == 0 and (code, failed) == (3, True)


# start-up sequences

def test_band_search_lands_640_mhz_near_mid_code():
    p = parameters(bands=linear_bands())
    sequencer = model.Sequencer(p)
    assert not sequencer.search()
    c = sequencer.controls
    frequency = 1 / p.free_period(c.band, c.fine)
    step = (p.bands[c.band][1] - p.bands[c.band][0]) / model.FINE_MAX
    print(f"search: band {c.band}, fine {c.fine}, {frequency / 1e6:.3f} MHz in {sequencer.cycles} cycles")
    assert abs(frequency - 640e6) <= step
    assert 256 <= c.fine <= 768


def test_band_search_that_cannot_land_fails():
    sequencer = model.Sequencer(parameters(bands=linear_bands(bottom=300e6, step=10e6)))
    assert sequencer.search()
    assert sequencer.cal_fail
    sequencer = model.Sequencer(parameters(bands=linear_bands(bottom=700e6)))
    assert sequencer.search()


def test_band_map_from_the_ring_bench_s_points():
    p = parameters(bands=linear_bands(), supply=1.71)
    loop = model.Loop(p)
    lows, highs = [], []
    for band in range(model.BANDS):
        lows.append(1 / loop.period(p.scaled(model.LADDER_LOW), model.Controls(band=band, fine=0)))
        highs.append(1 / loop.period(p.scaled(model.LADDER_HIGH), model.Controls(band=band, fine=model.FINE_MAX)))
    # the ring bench's points lie outside the band map at the preset's level, below and above
    assert lows[0] < p.bands[0][0] and highs[0] > p.bands[0][1]
    assert np.allclose(model.bands_from_edges(lows, highs, p.k_t, 1.71), p.bands, rtol=1e-12)


def test_band_map_needs_every_band():
    with pytest.raises(model.ModelError, match="16 low and high points"):
        model.bands_from_edges([500e6] * 15, [600e6] * 16, -3.7e-10)


def test_band_search_needs_a_band_map():
    with pytest.raises(model.ModelError, match="band"):
        model.Parameters(k_t=-3e-10, unit_current=1e-4, capacitance=2e-12, beta=1.0, bands=linear_bands()[:4])


def test_start_up_locks_with_trim_and_gain():
    p = parameters(bands=linear_bands(), pump_zero=-9e-12, trim_step=-2e-12, sampler_zero=1e-12)
    sequencer = model.start_up(p)
    c = sequencer.controls
    print(f"start-up: {sequencer.cycles} cycles, band {c.band}, fine {c.fine}, gain {c.gain}, trim {c.trim}")
    assert not sequencer.cal_fail and sequencer.gate
    assert c.gain == 5
    # the trimmed zero lies within one trim step of the sampler's
    assert abs(p.pump_error_zero(c.trim) - p.sampler_zero) <= abs(p.trim_step)
    # 8 band and fine counts of 256, 6 sampler steps of 17, two gain counts of 4112, 5 trim steps
    # of 16 and a lock count of 32, plus the reset, the close and the gate
    least = 8 * 256 + 6 * 17 + 2 * 4112 + 5 * 16 + 32
    assert least <= sequencer.cycles <= least + 60


def test_start_up_keeps_the_gate_closed_on_cal_fail():
    sequencer = model.start_up(parameters(bands=linear_bands(bottom=300e6, step=10e6)))
    assert sequencer.cal_fail and not sequencer.gate and not sequencer.lock


# standby and loss of reference

def test_relock_from_the_reference_level_counts_the_sequence():
    # restart on the next reference edge, clk80 a window later, two cycles of synchroniser and two
    # of preset, eight seen windows, and the gate a cycle after lock: 15 cycles, or 14 when stby
    # falls on a reference edge, which then restarts the ring itself
    p = parameters()
    level = p.scaled(model.REFERENCE_LEVEL)
    assert model.relock_cycles(p, level, 0.0) == 14
    for phase in (0.3e-9, 6e-9, 12.4e-9):
        assert model.relock_cycles(p, level, phase) == 15


def test_worst_relock_at_either_ladder_edge():
    p = parameters()
    cycles, parked, phase = model.worst_relock(p)
    print(f"worst relock: {cycles} cycles from vc parked at {parked:.3f} V, stby falling {phase * 1e9:.2f} ns after ref")
    assert 15 <= cycles <= 40


def test_relock_from_both_edges_settles():
    p = parameters(beta=0.85)
    for level in (model.LADDER_LOW, model.LADDER_HIGH):
        assert model.relock_cycles(p, level, 1e-9) <= 40


def test_loss_of_reference_flags_and_relocks():
    flagged, relocked = model.reference_loss(parameters(), 0.9, 10)
    print(f"lor after {flagged} cycles, relock {relocked} cycles after the reference returns")
    assert 2 <= flagged <= 4
    assert relocked <= 40


# parameters

def test_negative_capacitor_fails():
    with pytest.raises(model.ModelError, match="capacitance must be positive"):
        parameters(capacitance=-2e-12)


def test_missing_beta_fails():
    values = dict(k_t=-3.7e-10, unit_current=98e-6, capacitance=2e-12)
    with pytest.raises(model.ModelError, match="missing parameters: beta"):
        model.Parameters.from_mapping(values)
    with pytest.raises(model.ModelError, match="beta is missing"):
        model.Parameters(beta=None, **values)


@pytest.mark.parametrize("field", ["k_t", "unit_current", "capacitance", "beta", "tau"])
def test_nan_parameter_fails(field):
    with pytest.raises(model.ModelError, match=f"{field} is not finite"):
        parameters(**{field: float("nan")})


@pytest.mark.parametrize("changes, message", [
    (dict(k_t=3.7e-10), "k_t must be negative"),
    (dict(beta=0.0), "beta must lie"),
    (dict(tau=-1e-9), "tau must not be negative"),
    (dict(beta="0.9"), "beta must be a number"),
    (dict(currents=(1e-4,) * 8), "rise with the gain code"),
    (dict(bands=((600e6, 500e6),) * 16), "does not rise"),
])
def test_garbled_parameter_fails(changes, message):
    with pytest.raises(model.ModelError, match=message):
        parameters(**changes)


def test_unknown_parameter_fails():
    values = dict(k_t=-3.7e-10, unit_current=98e-6, capacitance=2e-12, beta=1.0, betta=0.9)
    with pytest.raises(model.ModelError, match="unknown parameters: betta"):
        model.Parameters.from_mapping(values)


@pytest.mark.parametrize("changes", [dict(band=16), dict(fine=-1), dict(trim=16), dict(gain=8), dict(preset_level=3),
                                     dict(band=1.5), dict(change_at=13e-9)])
def test_garbled_controls_fail(changes):
    loop = model.Loop(parameters())
    with pytest.raises(model.ModelError):
        loop.step(model.Controls(**changes))


def test_slopes_give_the_lock_bench_s_gain():
    # the lock bench at tt: -2.97 ps/mV and 0.0492 mV/ps give g = 0.146
    p = model.parameters_from_slopes(-2.97e-9, 0.0492e-3 / 1e-12, 1.0, 4, 2e-12)
    assert p.gain(4) == pytest.approx(0.146, abs=0.001)


def test_integral_path_steps_fine_once_every_64_cycles():
    # the ring's codes need vc at 0.97 V, above the window, so the fine code must rise
    p = parameters(bands=linear_bands())
    sequencer = model.locked_sequencer(p, 0.97)
    sequencer.controls.band, sequencer.controls.fine = 4, 324
    sequencer.loop.lock_at(0.97, sequencer.controls)
    sequencer.last_step = sequencer.cycles
    fines = []
    for _ in range(330):
        sequencer.tick()
        fines.append(sequencer.controls.fine)
    steps = np.nonzero(np.diff([324] + fines))[0]
    assert np.all(np.diff([324] + fines) >= 0)
    assert list(np.diff(steps)) == [64] * (len(steps) - 1) and len(steps) == 5
    assert fines[-1] == 329


def test_phase_jump_while_locked_drops_lock_and_relocks():
    p = parameters()
    sequencer = model.locked_sequencer(p, 0.9)
    sequencer.run(8)
    jump = sequencer.cycles
    sequencer.loop.reference_phase += 2e-9
    sequencer.run(200)
    dropped = next(index for index in range(jump, sequencer.cycles) if not sequencer.trace[index].lock)
    again = model.held_from(sequencer.trace, dropped)
    print(f"2 ns jump: lock dropped after {dropped - jump + 1} cycles, held again after {again - jump + 1}")
    assert dropped - jump < 4
    assert again is not None and again - jump < 100
    assert 0.5 < min(record.outputs.vc for record in sequencer.trace[jump:]) < max(
        record.outputs.vc for record in sequencer.trace[jump:]) < 1.3


def test_locked_loop_gives_one_clk80_a_cycle_through_a_phase_step():
    loop, controls = start_loop(0.0, cp_en=True)
    counts = []
    for cycle in range(100):
        if cycle == 50:
            loop.reference_phase += 2e-9
        counts.append(loop.step(controls).count)
    assert sum(counts) == 100
