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


def trim_run(path, zero_charge, zero_sampler, cycles=11, span=60e-12):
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
    write(path, ["v(refd)", "v(fbp)", "v(sel_pfd)", "v(vq)", "v(early)"], [time, refd, fbp, sel, vq, early])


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
