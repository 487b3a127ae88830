"""Tests of the stops by run and the exits after them."""

import numpy as np
import pytest

from mocrel import measure, stops, waveform

PERIOD = 1.5625e-9
LAG = 300e-12
CLEAR = 4e-9
LEVEL = 0.9
START = 20e-9


def square(times, values, wave_time, ramp=20e-12):
    """A waveform stepping between 0 and 1.8 V at the listed times, with short ramps."""
    points_t, points_v = [0.0], [values[0]]
    for time, before, after in zip(times, values[:-1], values[1:]):
        points_t += [time - ramp / 2, time + ramp / 2]
        points_v += [before, after]
    return np.interp(wave_time, points_t, points_v)


def synthetic(tmp_path, cuts=None, eager=None, drop_run=False, no_reopen=False):
    """A ring restarted LAG after every due edge, halted at its first rise after run falls (at its
    fourth in the last stop), and an output gate that closes on a low phase or, halted high,
    CLEAR after run fell. cuts maps a stop to how soon its closing pulse is cut; a stop in eager
    restarts the ring as run rises."""
    cuts, eager = cuts or {}, eager or ()
    due = [START + slot * 8 * PERIOD for slot in range(1, 2 * stops.PHASES + 5)]
    cases = stops.schedule(due[1:], PERIOD)
    end = due[-1] + 6 * PERIOD

    # ring: falls at each restart and every period after, held high from its halting rise
    restarts = [due[0] + LAG] + [case.due + LAG for case in cases]
    halts = []
    for index, case in enumerate(cases):
        rises = restarts[index] + PERIOD / 2 + PERIOD * np.arange(40)
        after = rises[rises > case.fall]
        halts.append(after[3] if index == len(cases) - 1 else after[0])
    if eager:
        restarts = [restarts[0]] + [case.rise + LAG if index in eager else case.due + LAG
                                    for index, case in enumerate(cases)]
    ckp_edges = [(restarts[0] - PERIOD, 1)]
    for index, restart in enumerate(restarts):
        stop_at = halts[index] if index < len(halts) else end
        for fall in restart + PERIOD * np.arange(40):
            if fall + PERIOD / 2 > stop_at + 1e-15:
                break
            ckp_edges += [(fall, 0), (fall + PERIOD / 2, 1)]
    ckp_times = [time for time, _ in ckp_edges]
    ckp_levels = [1.8] + [1.8 * level for _, level in ckp_edges]

    # gate: open from the second low phase after each restart; closed at the first low phase after
    # run fell that follows a sampling rise, else CLEAR after run fell
    out_edges = []
    for index, restart in enumerate(restarts[:-1]):
        case = cases[index]
        falls = [time for time, level in ckp_edges if level == 0 and restart + PERIOD <= time]
        rises = [time for time, level in ckp_edges if level == 1 and time > restart + PERIOD]
        sample = min(time for time in rises if time > case.fall)
        close = min((time for time in falls if time > sample), default=None)
        if close is None or close > halts[index]:
            close = case.fall + CLEAR
        for rise in rises:
            if rise >= close:
                break
            fall = min((time for time in falls if time > rise), default=close)
            fall = min(fall, close)
            if index in cuts and fall == close and rise == max(r for r in rises if r < close):
                fall = rise + cuts[index]
            out_edges += [(rise, 1), (fall, 0)]
    if not no_reopen:
        for rise in restarts[-1] + 1.5 * PERIOD + PERIOD * np.arange(3):
            out_edges += [(rise, 1), (rise + PERIOD / 2, 0)]
    out_times = [time for time, _ in out_edges]
    out_levels = [0.0] + [1.8 * level for _, level in out_edges]

    run_times, run_levels = [START - 3e-9], [0.0, 1.8]
    for case in ([] if drop_run else cases):
        run_times += [case.fall, case.rise]
        run_levels += [0.0, 1.8]

    wave_time = np.arange(0, end, 5e-12)
    columns = [square(out_times, out_levels, wave_time), square(ckp_times, ckp_levels, wave_time),
               square(run_times, run_levels, wave_time)]
    path = tmp_path / "early_stop.txt"
    with open(path, "w") as handle:
        handle.write("time " + " ".join(stops.VECTORS) + "\n")
        for row in zip(wave_time, *columns):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return str(path), cases, halts


def test_schedule_spans_a_ring_period_before_the_due_edge():
    due = [slot * 12.5e-9 for slot in range(2 * stops.PHASES + 3)]
    cases = stops.schedule(due, PERIOD)
    leads = [case.due - case.fall for case in cases[:stops.PHASES]]
    assert leads[0] == pytest.approx(12.5e-9 + PERIOD)
    assert leads[-1] == pytest.approx(12.5e-9 + PERIOD / stops.PHASES)
    assert cases[-1].fall == pytest.approx(due[-3] + stops.MID_FALL)
    assert all(case.fall < case.rise < case.due for case in cases)


def test_schedule_needs_its_slots():
    with pytest.raises(measure.MeasurementError, match="slots"):
        stops.schedule([0.0, 12.5e-9], PERIOD)


def test_known_phases_and_closing_pulses(tmp_path):
    path, cases, halts = synthetic(tmp_path)
    results, shortest = stops.analyse(path, cases, PERIOD, LEVEL)
    assert len(results) == len(cases)
    for phase, result in enumerate(results[:stops.PHASES]):
        expected = ((phase * PERIOD / stops.PHASES - LAG - PERIOD / 2) % PERIOD) / PERIOD * 100
        assert result["phase_pct"] == pytest.approx(expected, abs=0.5)
        # halted high: the pulse lasts from the halting rise until the clear
        assert result["closing_pct"] == pytest.approx(100 * (cases[phase].fall + CLEAR - halts[phase]) / PERIOD,
                                                      abs=0.5)
        assert result["exit_edges"] == 0
    # the last stop closes on a low phase, after a whole high phase
    assert results[-1]["closing_pct"] == pytest.approx(50.0, abs=0.5)
    assert shortest == pytest.approx(50.0, abs=0.5)


def test_cut_pulses_give_the_shortest_in_either_order(tmp_path):
    path, cases, _ = synthetic(tmp_path, cuts={1: 300e-12, 6: 500e-12})
    results, shortest = stops.analyse(path, cases, PERIOD, LEVEL)
    assert shortest == pytest.approx(100 * 300e-12 / PERIOD, abs=0.5)
    assert results[6]["shortest_pct"] == pytest.approx(100 * 500e-12 / PERIOD, abs=0.5)
    path, cases, _ = synthetic(tmp_path, cuts={1: 500e-12, 6: 300e-12})
    results, shortest = stops.analyse(path, cases, PERIOD, LEVEL)
    assert shortest == pytest.approx(100 * 300e-12 / PERIOD, abs=0.5)
    assert results[1]["closing_pct"] == pytest.approx(100 * 500e-12 / PERIOD, abs=0.5)


def test_ring_that_does_not_wait_is_counted(tmp_path):
    path, cases, _ = synthetic(tmp_path, eager=(2,))
    results, _ = stops.analyse(path, cases, PERIOD, LEVEL)
    # run rises RISE_AFTER after the missed edge, so the eager ring falls once a period until due
    expected = len([fall for fall in cases[2].rise + LAG + PERIOD * np.arange(20) if fall < cases[2].due])
    assert results[2]["exit_edges"] == expected and expected > 2
    assert sum(result["exit_edges"] for result in results) == expected


def test_missing_run_edges_fail(tmp_path):
    path, cases, _ = synthetic(tmp_path, drop_run=True)
    with pytest.raises(measure.MeasurementError, match="run fell"):
        stops.analyse(path, cases, PERIOD, LEVEL)


def test_output_that_stays_closed_fails(tmp_path):
    path, cases, _ = synthetic(tmp_path, no_reopen=True)
    with pytest.raises(measure.MeasurementError, match="did not open again"):
        stops.analyse(path, cases, PERIOD, LEVEL)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "early_stop.txt"
    path.write_text("time v(clk_out) v(xpath.ckp)\n0 0 0\n1e-9 0 0\n")
    due = [slot * 12.5e-9 for slot in range(2 * stops.PHASES + 3)]
    with pytest.raises(waveform.WaveformError, match="no vector"):
        stops.analyse(str(path), stops.schedule(due, PERIOD), PERIOD, LEVEL)
