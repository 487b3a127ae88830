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


def trim_run(path, zero_charge, zero_sampler, cycles=11, span=60e-12, error_per_volt=None):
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
    steps = (errors - zero_charge) / 10e-12 * 1e-3
    vq = np.full_like(time, 0.9)
    for k, o in enumerate(opened):
        vq[time >= o + 1e-9] += steps[k]
    early = np.zeros_like(time)
    for k, o in enumerate(opened):
        if errors[k] < zero_sampler:
            early[(time >= o + 1.5e-9) & (time < o + T_REF + 1.5e-9)] = 1.8
    names, columns = ["v(refd)", "v(fbp)", "v(sel_pfd)", "v(vq)", "v(early)"], [time, refd, fbp, sel, vq, early]
    if error_per_volt is not None:
        # vc steps at each window so that e = error_per_volt * (vc - 0.9)
        vc = np.full_like(time, 0.9 + errors[0] / error_per_volt)
        for k, o in enumerate(opened):
            vc[time >= o - 1e-9] = 0.9 + errors[k] / error_per_volt
        names, columns = names + ["v(vc)"], columns + [vc]
    write(path, names, columns)


def test_trim_offset_known_zeros(tmp_path):
    path = tmp_path / "trim.txt"
    trim_run(path, zero_charge=8e-12, zero_sampler=-3e-12, span=15e-12)
    offset, sampler = lockbench.trim_offset(str(path))
    # the sampler's zero is known to half a ramp step, 2.1 ps here
    assert offset == pytest.approx(11e-12, abs=2.2e-12)
    assert sampler == pytest.approx(-3e-12, abs=2.2e-12)


def test_trim_offset_other_sign(tmp_path):
    path = tmp_path / "trim.txt"
    trim_run(path, zero_charge=-8e-12, zero_sampler=5e-12, span=15e-12)
    offset, _ = lockbench.trim_offset(str(path))
    assert offset == pytest.approx(-13e-12, abs=2.2e-12)


def test_trim_offset_sampler_that_never_flips_fails(tmp_path):
    path = tmp_path / "trim.txt"
    trim_run(path, zero_charge=0.0, zero_sampler=1e-9)
    with pytest.raises(measure.MeasurementError, match="never flips"):
        lockbench.trim_offset(str(path))


def lock_run(path, tie_edge=None, tie=0.0, duty=0.5, cycles=24):
    """Locked core: ideal 640 MHz output, one output edge moved, errors zero."""
    time = np.arange(0, cycles * T_REF, 5e-12)
    starts = np.arange(int(cycles * 8)) * T_RING + 1e-9
    if tie_edge is not None:
        starts[tie_edge] += tie
    clk = piecewise(time, [(s, s + duty * T_RING) for s in starts])
    opened = np.arange(cycles) * T_REF + 2e-9
    sel = piecewise(time, [(o, o + T_RING) for o in opened])
    refd = piecewise(time, [(o + 0.8e-9, o + 0.8e-9 + T_REF / 2) for o in opened])
    fbp = piecewise(time, [(o + 0.8e-9, o + 0.8e-9 + T_RING / 2) for o in opened])
    vc = np.full_like(time, 0.9)
    current = np.full_like(time, -5e-3)
    write(path, ["v(clk_out)", "v(xcore.refd)", "v(xcore.fbp)", "v(xcore.sel_pfd)", "v(xcore.vc)", "v(early)", "i(vsup)"],
          [time, clk, refd, fbp, sel, vc, np.zeros_like(time), current])


def test_lock_figures_of_a_clean_clock(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    lock_run(path)
    figures = lockbench.analyse(str(path), 2e-9)
    assert figures["locked"] == 1
    assert figures["jitter"] < 0.5e-12
    assert figures["power"] == pytest.approx(9e-3, rel=1e-3)
    assert np.min(figures["duty"]) == pytest.approx(50.0, abs=0.5)


def test_lock_figures_see_one_moved_edge(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    lock_run(path, tie_edge=150, tie=20e-12)
    figures = lockbench.analyse(str(path), 2e-9)
    assert figures["jitter"] == pytest.approx(20e-12, abs=1e-12)


def test_lock_figures_see_duty(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    path = tmp_path / "lock.txt"
    lock_run(path, duty=0.45)
    figures = lockbench.analyse(str(path), 2e-9)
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


def test_probe_error_too_short_fails(tmp_path):
    path = tmp_path / "probe.txt"
    probe_run(path, [-100e-12] * 5)
    with pytest.raises(measure.MeasurementError, match="lost"):
        lockbench.probe_error(str(path))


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


def test_lock_level_from_a_fast_probe():
    # -4 ps a mV: -100 ps at 1.0 V puts lock at 0.975 V
    assert lockbench.lock_level(1.0, -100e-12, -4e-9) == pytest.approx(0.975, abs=1e-6)


def test_lock_level_scales_with_the_gain():
    # twice the gain, half the distance
    assert lockbench.lock_level(1.0, -100e-12, -8e-9) == pytest.approx(0.9875, abs=1e-6)


def test_lock_level_fails_on_the_slow_side():
    # a slow ring is only partly realigned, so its error does not measure the distance
    with pytest.raises(measure.MeasurementError, match="slow"):
        lockbench.lock_level(1.0, 30e-12, -4e-9)


def test_lock_level_fails_when_vc_slows_the_ring():
    with pytest.raises(measure.MeasurementError, match="speed up"):
        lockbench.lock_level(1.0, -100e-12, 4e-9)


def probe_run(path, errors):
    """Probe windows with the ring's edge `error` after the reference's, NaN for a lost one."""
    cycles = len(errors)
    time = np.arange(0, cycles * T_REF, 5e-12)
    opened = np.arange(cycles) * T_REF + 2e-9
    refd_edges = opened + 0.8e-9
    fbp_edges = refd_edges + np.nan_to_num(errors, nan=2 * T_RING)
    sel = piecewise(time, [(o, o + T_RING) for o in opened])
    refd = piecewise(time, [(r, r + T_REF / 2) for r in refd_edges])
    fbp = piecewise(time, [(f, f + T_RING / 2) for f in fbp_edges])
    vc = np.full_like(time, 0.95)
    write(path, ["v(xcore.refd)", "v(xcore.fbp)", "v(xcore.sel_wide)", "v(xcore.vc)"], [time, refd, fbp, sel, vc])


def test_probe_error_known_value(tmp_path):
    path = tmp_path / "probe.txt"
    # only the last four windows count
    probe_run(path, [-400e-12, -250e-12, -180e-12, -150e-12, -120e-12, -100e-12, -110e-12, -100e-12])
    assert lockbench.probe_error(str(path)) == pytest.approx(-105e-12, abs=1e-12)


def test_probe_error_slow_ring_is_positive(tmp_path):
    path = tmp_path / "probe.txt"
    probe_run(path, [80e-12, 70e-12, 60e-12, 60e-12, 60e-12, 60e-12, 60e-12, 60e-12])
    assert lockbench.probe_error(str(path)) == pytest.approx(60e-12, abs=1e-12)


def test_probe_error_lost_window_fails(tmp_path):
    path = tmp_path / "probe.txt"
    probe_run(path, [-100e-12, -100e-12, -100e-12, -100e-12, -100e-12, np.nan, -100e-12, -100e-12])
    with pytest.raises(measure.MeasurementError, match="lost"):
        lockbench.probe_error(str(path))


def test_trim_offset_ring_gain_and_lock_vc(tmp_path):
    path = tmp_path / "trim.txt"
    trim_run(path, zero_charge=8e-12, zero_sampler=-3e-12, span=15e-12, error_per_volt=-4e-9)
    lockbench.trim_offset(str(path))
    assert lockbench.trim_offset.error_per_volt == pytest.approx(-4e-9, rel=0.02)
    # the sampler's zero, -3 ps, lies 0.75 mV above 0.9 V
    # within the ramp's step of about 4 ps, 1 mV
    assert lockbench.trim_offset.vc_at_zero == pytest.approx(0.90075, abs=5e-4)
