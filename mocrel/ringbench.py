"""Ring bench: tuning range, band overlap and realigning factor at one corner."""

import os
import sys

import numpy as np

from mocrel import measure, oscillator, spice, stimulus, stops, usage, waveform

SHIFT = 20e-12
LATE_CYCLE = 3
EARLY_CYCLE = 6
CYCLES = 8
RUN_AT = 16e-9
CKP = f"v({oscillator.CKP})"
# signoff starts this bench's three corners beside the lock bench's, whose set-up and closed loop
# at ff are CI's longest path; the ring bench's runs yield the cores to them and take what is left
NICE = 10


def band_points():
    """Each band from fine 0 at vc 0.86 V to fine 1023 at vc 0.94 V."""
    points = []
    for band in range(oscillator.BANDS):
        points.append((band, 0, oscillator.VC_LOW))
        points.append((band, oscillator.FINE_MAX, oscillator.VC_HIGH))
    return points


def finite_values(name, values):
    """The values as floats, failing on an empty list or one that is not a number."""
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise measure.MeasurementError(f"{name}: {error}") from None
    if not values:
        raise measure.MeasurementError(f"{name}: no values")
    if not all(np.isfinite(values)):
        raise measure.MeasurementError(f"{name}: a value is not finite")
    return values


def overlaps(lows, highs):
    """Overlap of each pair of adjacent bands, percent of the narrower band."""
    lows, highs = finite_values("lows", lows), finite_values("highs", highs)
    if len(lows) != len(highs) or len(lows) < 2:
        raise measure.MeasurementError(f"{len(lows)} low and {len(highs)} high points, need two bands or more of both")
    result = []
    for band in range(len(lows) - 1):
        narrower = min(highs[band] - lows[band], highs[band + 1] - lows[band + 1])
        if narrower <= 0:
            raise measure.MeasurementError(f"band {band} or {band + 1} does not rise with its code")
        # a band below the one before it would read as a large overlap
        if lows[band + 1] <= lows[band] or highs[band + 1] <= highs[band]:
            raise measure.MeasurementError(f"bands {band} and {band + 1} are out of order")
        result.append(100.0 * (highs[band] - lows[band + 1]) / narrower)
    return result


def least_overlap(lows, highs):
    return min(overlaps(lows, highs))


def lowest(lows):
    """The lowest frequency any band reaches, band 0's low end when the bands are in order."""
    return min(finite_values("lows", lows))


def highest(highs):
    """The highest frequency any band reaches, the top band's high end when they are in order."""
    return max(finite_values("highs", highs))


def smaller_beta(late, early):
    """The realigning factor for the row, the smaller of the late and early shifts."""
    return min(finite_values("beta", [late, early]))


def beta_body(band, fine, period, shifted=True):
    """Armed ring whose reference runs at eight ring periods, one edge late and one early.

    The same deck without the shifts is the baseline, so that any cycle-to-cycle pattern of the
    ring's own cancels.

    The ring halts in its first window while run is low, and the first reference edge after run
    rises restarts it, so every cycle of the run is realigned."""
    start = RUN_AT + 3e-9
    times = []
    for cycle in range(CYCLES):
        shift = SHIFT if cycle == LATE_CYCLE else -SHIFT if cycle == EARLY_CYCLE else 0.0
        shift = shift if shifted else 0.0
        times.append(start + cycle * 8 * period + shift)
    stop = times[-1] + 6 * period
    lines = [
        f".param band={band} fine={fine} vcv=0.9",
        oscillator.ring_fixture(arm="1", ref_low=False, run=stimulus.logic_step("run", RUN_AT, 0, 1)),
        stimulus.reference_edges(times, node="ref_in", width=4 * period),
        ".options method=trap klu",
        f".tran 10p {stop:.4e}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        f"wrdata beta.txt {CKP} v(ref)", "rusage all", ".endc",
    ]
    return "\n".join(lines), times


def beta_from(nominal, shifted, period):
    """Realigning factors from the ring's falling edges, shifted run against the nominal one."""

    def cycle_edges(path):
        wave_time, values = waveform.read_wrdata(path, [CKP, "v(ref)"])
        falls = measure.edges(wave_time, values[CKP], 0.9, "fall")
        refs = measure.edges(wave_time, values["v(ref)"], 0.9, "rise")
        if len(refs) != CYCLES:
            raise measure.MeasurementError(f"{path}: {len(refs)} reference edges, expected {CYCLES}")
        result = []
        for cycle in (LATE_CYCLE, EARLY_CYCLE):
            after = falls[falls > refs[cycle] + period / 4]
            if len(after) < 6:
                raise measure.MeasurementError(f"{path}: too few ring edges after reference edge {cycle}")
            result.append(after[:6] - refs[cycle])
        return result

    base_late, base_early = cycle_edges(nominal)
    late, early = cycle_edges(shifted)
    # edges are relative to their own reference edge, so a ring that follows fully does not move
    beta_late = 1.0 + float(np.mean((late - base_late)[1:])) / SHIFT
    beta_early = 1.0 + float(np.mean((early - base_early)[1:])) / -SHIFT
    return beta_late, beta_early


# reference stopping high before its due edge: (slot, how early); the slot after each stays high
EARLY_STOPS = ((2, 600e-12), (6, 300e-12), (10, 100e-12))
STOP_SLOTS = 13


def early_stop_edges(period):
    """Due edges on a grid of eight ring periods, and the edges as driven with their high times.

    After each early rise the reference stays high over the next slot, as a reference that has
    stopped, then comes back on the grid so that the ring is realigned before the next case."""
    start = RUN_AT + 3e-9
    grid = [start + slot * 8 * period for slot in range(STOP_SLOTS)]
    early = dict(EARLY_STOPS)
    times, widths = [], []
    for slot in range(STOP_SLOTS):
        if slot - 1 in early:
            continue
        times.append(grid[slot] - early.get(slot, 0.0))
        high = 8 * period + 4 * period if slot in early else 4 * period
        widths.append(high + early.get(slot, 0.0))
    stop = grid[-1] + 6 * period
    widths[-1] = min(widths[-1], stop - times[-1] - 1e-9)
    return grid, times, widths, stop


def early_stop_body(band, fine, period):
    """Armed ring whose reference now and then rises early and stays high (early_stop_edges), then
    stopped by run on the same grid (stops.schedule)."""
    grid, times, widths, _ = early_stop_edges(period)
    due = [grid[0] + (STOP_SLOTS + slot) * 8 * period for slot in range(2 * stops.PHASES + 3)]
    cases = stops.schedule(due, period)
    end = due[-1] + 6 * period
    lines = [
        f".param band={band} fine={fine} vcv=0.9",
        oscillator.ring_fixture(arm="1", ref_low=False, run=stops.run_source(stops.run_points(RUN_AT, cases))),
        stimulus.reference_edges(times + due, node="ref_in", width=widths + [4 * period] * len(due)),
        ".options method=trap klu",
        f".tran 15p {end:.4e}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        f"wrdata early_stop.txt v(clk_out) {CKP} v(ref) v(run)", "rusage all", ".endc",
    ]
    return "\n".join(lines), grid, times, cases


def early_stop_from(path, grid, times, period, until=None):
    """Shortest output pulse in percent of a period, the largest restart advance in seconds, and
    the ring's edges between run rising and the first reference edge.

    grid holds the due edges and times the edges as driven. The advance of an early rise is how
    much sooner the ring fell than its usual lag behind an on-time edge puts its fall. A ring
    that waits for the reference after run rises has no edge before the first reference edge.
    With until, the run goes on with other cases from that time, which are left out."""
    wave_time, values = waveform.read_wrdata(path, ["v(clk_out)", CKP, "v(ref)"])
    if until is not None:
        kept = wave_time < until
        wave_time, values = wave_time[kept], {name: wave[kept] for name, wave in values.items()}
    refs = measure.edges(wave_time, values["v(ref)"], 0.9, "rise")
    if len(refs) != len(times):
        raise measure.MeasurementError(f"{path}: {len(refs)} reference edges, expected {len(times)}")
    falls = measure.edges(wave_time, values[CKP], 0.9, "fall")

    def first_fall(after):
        later = falls[falls > after]
        if len(later) == 0:
            raise measure.MeasurementError(f"{path}: no ring edge after {after * 1e9:.2f} ns")
        return float(later[0])

    # the buffer's delay, and the ring's lag behind the edges that came on time
    delay = float(np.median(refs - np.array(times)))
    on_time = [ref for ref, driven in zip(refs, times) if min(abs(driven - due) for due in grid) < 1e-15]
    if len(on_time) < 2:
        raise measure.MeasurementError(f"{path}: too few on-time reference edges")
    lag = float(np.median([first_fall(ref + period / 4) - ref for ref in on_time]))
    advances = []
    for slot, _ in EARLY_STOPS:
        expected = grid[slot] + delay + lag
        advances.append(expected - first_fall(expected - period / 2))

    # every output pulse from the first reference edge on
    rises = measure.edges(wave_time, values["v(clk_out)"], 0.9, "rise")
    drops = measure.edges(wave_time, values["v(clk_out)"], 0.9, "fall")
    both = np.sort(np.concatenate([rises, drops]))
    both = both[both > refs[0]]
    if len(both) < 16:
        raise measure.MeasurementError(f"{path}: only {len(both)} output edges")
    shortest = float(np.min(np.diff(both)))
    before = int(np.count_nonzero((falls > RUN_AT) & (falls < refs[0])))
    return 100.0 * shortest / period, max(advances), before


def plot(lows, highs, folder):
    """Tuning curves, each band as a bar from its low to its high point."""
    os.environ.setdefault("MPLCONFIGDIR", os.path.join(folder, ".matplotlib"))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for band, (low, high) in enumerate(zip(lows, highs)):
        axes.plot([band, band], [low / 1e6, high / 1e6], color="tab:blue", linewidth=5)
    axes.axhspan(480, 720, color="tab:green", alpha=0.15, label="480 to 720 MHz")
    axes.axhline(640, color="tab:red", linewidth=0.8, label="640 MHz")
    axes.set_xlabel("band")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"ring tuning, {os.environ.get('SIGNOFF_CORNER', '')}")
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    path = os.path.join(folder, "tuning.png")
    figure.savefig(path)
    return path


def main():
    header, netlist, folder = spice.environment()
    os.nice(NICE)

    # measure every band at both ends of its fine code
    print("ring: band map, 32 points", file=sys.stderr)
    points = band_points()
    # a quarter of the cores: signoff starts this bench's three corners with the lock bench's,
    # and each ring path deck holds about 0.9 GB
    freqs, _ = oscillator.measure_points(points, folder, "bandmap", header, netlist,
                                         processes=max(1, oscillator.cores() // 4))
    lows, highs = freqs[0::2], freqs[1::2]
    for band in range(oscillator.BANDS):
        print(f"ring: band {band:2d} {lows[band] / 1e6:7.1f} to {highs[band] / 1e6:7.1f} MHz", file=sys.stderr)

    # range and overlap figures
    least = least_overlap(lows, highs)
    print(f"lowest_mhz = {lowest(lows) / 1e6:.2f}")
    print(f"highest_mhz = {highest(highs) / 1e6:.2f}")
    print(f"overlap_pct = {least:.2f}")
    plot(lows, highs, folder)

    # realigning factor at the 640 MHz band, reference 20 ps late and early
    band, fine = oscillator.operating_point(lows, highs)
    print(f"ring: beta at band {band}, fine {fine}", file=sys.stderr)
    (free,), _ = oscillator.measure_points([(band, fine, 0.9)], folder, "operating", header, netlist)
    period = 1.0 / free
    decks = []
    for name, shifted in (("beta_nominal", False), ("beta_shifted", True)):
        body, _ = beta_body(band, fine, period, shifted=shifted)
        decks.append((spice.deck(f"ring {name}", header, netlist, body.replace("beta.txt", f"{name}.txt")), name))
    # the reference stopping high before its due edge, alongside
    body, grid, times, cases = early_stop_body(band, fine, period)
    decks.append((spice.deck("ring early stop", header, netlist, body), "early_stop"))
    result = spice.run_many(decks, folder)[1]
    late, early = beta_from(os.path.join(folder, "beta_nominal.txt"), os.path.join(folder, "beta_shifted.txt"), period)
    pulse, _, before = early_stop_from(os.path.join(folder, "early_stop.txt"), grid, times, period,
                                       until=cases[0].fall)
    print(f"early_stop_pulse_pct = {pulse:.2f}")

    # run falling at each phase, and the exits after those stops
    outcomes, shortest = stops.analyse(os.path.join(folder, "early_stop.txt"), cases, period,
                                       oscillator.supply_volts() / 2)
    for index, outcome in enumerate(outcomes):
        print(f"ring: stop {index} at {outcome['phase_pct']:5.1f} % after ckp rose: closing pulse "
              f"{outcome['closing_pct']:6.1f} %, shortest {outcome['shortest_pct']:5.1f} %, "
              f"{outcome['exit_edges']} ring edges before the reference", file=sys.stderr)
        print(f"stop_phase_pct_{index} = {outcome['phase_pct']:.2f}")
        print(f"stop_closing_pct_{index} = {outcome['closing_pct']:.2f}")
    print(f"stop_min_pulse_pct = {shortest:.2f}")
    print(f"exit_edges_before_ref = {before + sum(outcome['exit_edges'] for outcome in outcomes)}")
    print(f"beta_late = {late:.4f}")
    print(f"beta_early = {early:.4f}")
    print(f"beta = {smaller_beta(late, early):.4f}")
    print(f"beta_band = {band}")
    print(f"beta_fine = {fine}")
    print(f"beta_ms_per_step = {result.ms_per_step():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasurementError, waveform.WaveformError) as error:
        print(f"ring: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        usage.report()
