"""Stops of the ring path by run, and the exits after them."""

import numpy as np

from mocrel import measure, waveform

PHASES = 8
# run rises while the stopped reference is still high, as en does in the lock run, so that the
# reference buffer's release must not count as an edge
RISE_AFTER = 6e-9
# the last stop falls soon after a restart, so the ring runs on until the divider's count drains
MID_FALL = 2e-9
CKP = "v(xpath.ckp)"
VECTORS = ["v(clk_out)", CKP, "v(run)"]


class Stop:
    """One stop: run's fall and rise at the source, and the due edge that should restart the ring."""

    def __init__(self, fall, rise, due):
        self.fall = fall
        self.rise = rise
        self.due = due


def schedule(grid, period):
    """Stops on a grid of due reference edges, each edge a slot.

    PHASES stops of two slots fall at PHASES phases across the ring period that ends at a due
    edge, and rise RISE_AFTER after it; the next due edge restarts the ring. A last stop of three
    slots falls MID_FALL after a restart. grid needs 2 PHASES + 3 slots."""
    if len(grid) < 2 * PHASES + 3:
        raise measure.MeasurementError(f"{len(grid)} slots for the stops, need {2 * PHASES + 3}")
    stops = []
    for phase in range(PHASES):
        slot = 2 * phase
        fall = grid[slot] - period + phase * period / PHASES
        stops.append(Stop(fall, grid[slot] + RISE_AFTER, grid[slot + 1]))
    slot = 2 * PHASES
    stops.append(Stop(grid[slot] + MID_FALL, grid[slot + 1] + RISE_AFTER, grid[slot + 2]))
    return stops


def run_points(first_rise, stops, edge=50e-12):
    """PWL points of run: low, high from first_rise, then low over each stop."""
    points = [(0.0, 0), (first_rise, 0), (first_rise + edge, 1)]
    for stop in stops:
        points += [(stop.fall, 1), (stop.fall + edge, 0), (stop.rise, 0), (stop.rise + edge, 1)]
    return points


def analyse(path, stops, period, level):
    """Output pulses and exit edges around each stop.

    For each stop: the phase of run's fall after ckp's last rise and the last output pulse
    before the gate closed (both in percent of a period), the shortest output pulse from a period before the fall
    to a period before the next stop's fall, and the ring's falling edges between run's rise and
    the due edge. Returns the list and the shortest pulse of all."""
    wave_time, values = waveform.read_wrdata(path, VECTORS)
    run_falls = measure.edges(wave_time, values["v(run)"], level, "fall")
    run_rises = measure.edges(wave_time, values["v(run)"], level, "rise")
    begin = stops[0].fall - period
    run_falls, run_rises = run_falls[run_falls > begin], run_rises[run_rises > begin]
    if len(run_falls) != len(stops) or len(run_rises) != len(stops):
        raise measure.MeasurementError(f"{path}: run fell {len(run_falls)} and rose {len(run_rises)} times, "
                                       f"expected {len(stops)}")
    ckp_rises = measure.edges(wave_time, values[CKP], level, "rise")
    ckp_falls = measure.edges(wave_time, values[CKP], level, "fall")
    out_rises = measure.edges(wave_time, values["v(clk_out)"], level, "rise")
    out_falls = measure.edges(wave_time, values["v(clk_out)"], level, "fall")
    both = np.sort(np.concatenate([out_rises, out_falls]))
    results = []
    for index, (stop, fall, rise) in enumerate(zip(stops, run_falls, run_rises)):
        before = ckp_rises[ckp_rises < fall]
        if len(before) == 0:
            raise measure.MeasurementError(f"{path}: no ring edge before stop {index}")
        phase = 100.0 * (fall - before[-1]) / period

        # the last output pulse before the gate closed
        starts = out_rises[(out_rises > fall - period) & (out_rises < stop.due)]
        if len(starts) == 0:
            raise measure.MeasurementError(f"{path}: no output pulse around stop {index}")
        ends = out_falls[out_falls > starts[-1]]
        if len(ends) == 0:
            raise measure.MeasurementError(f"{path}: the output never falls after stop {index}")
        closing = 100.0 * (ends[0] - starts[-1]) / period

        # every pulse around the stop, and the gate open again after the restart
        end = run_falls[index + 1] - period if index + 1 < len(stops) else wave_time[-1]
        inside = both[(both > fall - period) & (both < end)]
        if np.count_nonzero(out_rises[(out_rises > stop.due) & (out_rises < end)]) < 2:
            raise measure.MeasurementError(f"{path}: the output did not open again after stop {index}")
        shortest = 100.0 * float(np.min(np.diff(inside))) / period

        exits = int(np.count_nonzero((ckp_falls > rise) & (ckp_falls < stop.due)))
        results.append({"phase_pct": phase, "closing_pct": closing, "shortest_pct": shortest, "exit_edges": exits})
    return results, min(result["shortest_pct"] for result in results)


def run_source(points, buffer="sky130_fd_sc_hd__buf_2"):
    """run from PWL points (time, level), through a kit buffer like the benches' other pins."""
    text = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)
    return f"v_run run_src 0 pwl({text})\nx_run run_src 0 0 vdrv vdrv run {buffer}"
