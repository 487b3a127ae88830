"""Lock bench on the whole transistor core"""

import concurrent.futures
import os
import re
import sys
import time

import numpy as np

from mocrel import loop, measure, model, oscillator, spice, stimulus, usage, waveform

# en is high at the operating point, so that the bias and vmid start settled, and low from EN_FALL
# to EN_AT: the reset that pins the divider, the output gate and the ring in its window
EN_FALL = 1e-9
EN_AT = 16e-9
LOCK_TOLERANCE = 10e-12
TRIM_LSB = 2e-12
TRIM_RANGE = (-16, 15)
N = 8

# The preset band map runs bands 1 and 2, each band's two ends of fine code in a deck of its own
# with vc at its preset: with bands 0 to 3 mapped, the preset was band 1 at tt and ff and band 2
# at ss (lock bench, CI of ea7bc8e). The choice between bands 0 and 1 was close at ff, where
# 640 MHz lay at 0.24 of band 1's range and 0.77 of band 0's, so a faster ring would have taken
# band 0 under the old map and takes band 1 under this one; the logic's band search replaces the
# rule. Where neither band reaches 640 MHz, the map runs the next band out until one does.
PRESET_BANDS = (1, 2)


def preset_level():
    """vc at the preset: half the corner's supply, as vmid."""
    return oscillator.supply_volts() / 2


def preset_points(bands=PRESET_BANDS):
    """The band map points the preset needs: each band at both ends of its fine code, vc at its preset."""
    level = preset_level()
    return [(band, fine, level) for band in bands for fine in (0, oscillator.FINE_MAX)]


def next_band(ranges):
    """The band to map next where none of the mapped bands reaches 640 MHz, or None where one does.

    ranges maps each mapped band to its (low, high) frequencies."""
    bands = sorted(ranges)
    if any(low <= oscillator.F_OUT <= high for low, high in ranges.values()):
        return None
    if oscillator.F_OUT < ranges[bands[0]][0]:
        band = bands[0] - 1
    elif oscillator.F_OUT > ranges[bands[-1]][1]:
        band = bands[-1] + 1
    else:
        raise measure.MeasurementError("640 MHz falls between two mapped bands, which do not overlap")
    if not 0 <= band < oscillator.BANDS:
        raise measure.MeasurementError("no band reaches 640 MHz")
    return band


def preset(header, netlist, folder):
    """Band and fine code that put the ring path at 640 MHz with vc at its preset, one deck a band
    where the cores allow."""
    ranges, bands, part = {}, list(PRESET_BANDS), 0
    while bands:
        freqs, _ = oscillator.measure_points(preset_points(bands), folder, f"preset{part}", header, netlist,
                                             processes=min(len(bands), oscillator.cores()), hsa=True)
        for band, low, high in zip(bands, freqs[0::2], freqs[1::2]):
            ranges[band] = (low, high)
            print(f"lock: band {band} at vc {preset_level():.3f} V runs {low / 1e6:.1f} to {high / 1e6:.1f} MHz",
                  file=sys.stderr)
        more = next_band(ranges)
        bands, part = ([] if more is None else [more]), part + 1
    mapped = sorted(ranges)
    index, fine = oscillator.operating_point([ranges[band][0] for band in mapped],
                                             [ranges[band][1] for band in mapped])
    return mapped[index], fine


def ladder_edges():
    """The window ladder's two edges at the corner's supply, where the logic's gain step presets vc.

    The ring bench's VC_LOW and VC_HIGH are the edges at 1.8 V and do not follow the supply."""
    scale = oscillator.supply_volts() / model.NOMINAL_SUPPLY
    return model.LADDER_LOW * scale, model.LADDER_HIGH * scale


def error_per_volt(f_low, f_high, low, high):
    """The ring's error a volt of vc, N periods' change, from its frequency at two levels of vc.

    Negative, since a higher vc speeds the ring and brings its edge in earlier."""
    if not high > low:
        raise measure.MeasurementError(f"the two levels of vc are not in order ({low} and {high} V)")
    if not f_high > f_low > 0:
        raise measure.MeasurementError(
            f"the ring does not speed up with vc ({f_low / 1e6:.2f} MHz at {low} V, {f_high / 1e6:.2f} MHz at {high} V)")
    return N * (1.0 / f_high - 1.0 / f_low) / (high - low)


def ring_gain(header, netlist, folder, band, fine):
    """The ring path's error a volt at the preset codes, from vc at the ladder's two edges.

    Each level runs in a deck of its own from its own operating point: with both in one deck the
    bias had 6 ns to follow the step of vc, and the gain read 5 % low."""
    low, high = ladder_edges()
    points = [(band, fine, low), (band, fine, high)]
    (f_low, f_high), _ = oscillator.measure_points(points, folder, "gain", header, netlist, processes=2, hsa=True)
    return error_per_volt(f_low, f_high, low, high)


def count_step(error_per_volt, supply):
    """The logic's clk80 count at the ladder's high edge less that at its low edge over its gain
    window, from the ring's error a volt: the window holds GAIN_WINDOW reference periods, and
    clk80's period shortens by the error a volt times the ladder's span.

    The count keeps its sign, so a ring that slows as vc rises gives a negative step."""
    if not np.isfinite(error_per_volt) or error_per_volt == 0:
        raise measure.MeasurementError(f"no ring gain to count with ({error_per_volt!r} s/V)")
    if not supply > 0:
        raise measure.MeasurementError(f"the supply must be positive, not {supply!r} V")
    span = (model.LADDER_HIGH - model.LADDER_LOW) * supply / model.NOMINAL_SUPPLY
    return int(round(-model.GAIN_WINDOW * error_per_volt * span / model.T_REF))


def pump_gain(error_per_volt, supply):
    """The count step and the pump gain code that the logic's gain step would set; a step that
    the logic fails on (cal_fail) fails the bench."""
    difference = count_step(error_per_volt, supply)
    code, failed = model.gain_code(difference)
    if failed:
        raise measure.MeasurementError(f"the logic's gain step fails (cal_fail) with a count step of {difference}")
    return difference, code


# The trim decks and the lock run take at most STEP a time step, 200 a period of the output, so
# that the held windows give the jitter at that step with the loop settled at it. The lock point
# moves with the step (vc by about 3.6 mV from 15.6 to 7.8 ps at tt), so a finer step for the
# held windows alone moved the loop while they ran (doc/design_notes.rst, "Jitter at a fine
# step", "The lock run at 7.8 ps").
STEP = 7.8e-12
PUMP_NODES = ("o", "s")
PUMP_RUN = 0.5e-6
PUMP_GUESS = 0.9
PUMP_STEP = 100e-12


def transient(step, stop, name, vectors, pauses=()):
    """The deck's tail: a transient of at most `step` to `stop`, writing the vectors to name.txt.

    The run pauses at each of `pauses` (seconds, in order) to print its analysis time so far; a
    pause moved the waveform of an RC test deck by under a microvolt."""
    if any(later <= earlier for earlier, later in zip(pauses, pauses[1:])) or any(not 0 < at < stop for at in pauses):
        raise measure.MeasurementError("the pauses must lie inside the run, in order")
    control = [".control"]
    for at in pauses:
        control += [f"stop when time > {at:.6e}", "resume" if len(control) > 1 else "run", "rusage time", "delete all"]
    control += ["resume" if pauses else "run"]
    if pauses:
        control.append("rusage time")
    return [".options method=trap klu", f".tran {step * 1e12:.1f}p {stop:.4e}", *control,
            "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt " + " ".join(vectors), "rusage all", ".endc"]


ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)


def part_seconds(log, parts):
    """Analysis seconds of each part of a paused run, from the times that its log prints at each
    pause and at the end (the last of them from rusage all)."""
    try:
        with open(log, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise measure.MeasurementError(f"{log}: cannot read ({error.strerror})") from None
    times = [float(value) for value in ANALYSIS_TIME.findall(text)]
    # one time a pause, one at the end, and one more from rusage all
    if len(times) != parts + 1:
        raise measure.MeasurementError(f"{log}: {len(times)} analysis times printed, expected {parts + 1}")
    times = np.array(times[:parts])
    if np.any(np.diff(times) < 0):
        raise measure.MeasurementError(f"{log}: the analysis times printed at the pauses do not rise")
    return np.diff(np.concatenate(([0.0], times)))


def pump_body(gain):
    """The pump alone at its gain code with clk80 running and no detector pulses, long enough for
    its reference to settle.

    At ss, where the levels move farthest from the start, a 50 ps step settled them within 0.3 mV
    of a run at 31 ps, and a 100 ps step within 1.3 mV (hand runs, 2026-12-22). The trim decks
    start from these levels, and 80 mV on them moved the wide ramp's offset at ff by 2.8 ps
    (0.035 ps a mV; design notes, "The set-up under CI's load"), so 1.3 mV moves the trim by
    about 0.05 ps, and the pump deck takes the 100 ps step.

    The reference's integrator has no DC path, so the operating point leaves it anywhere; it starts
    at mid-supply instead, within 0.25 V of where it settles at every corner."""
    return "\n".join([
        f".param trim=0 gain={gain}",
        stimulus.supply(),
        "vvmid vmid 0 {vdd/2}",
        "vvc vc 0 0.9",
        stimulus.logic_pin("pump_en", 1),
        stimulus.logic_pin("up", 0),
        stimulus.logic_pin("upb", 1),
        stimulus.logic_pin("dn", 0),
        stimulus.logic_pin("dnb", 1),
        stimulus.code("trim", 5),
        stimulus.code("gain", 3),
        "* clk80 from a kit clock buffer, 80 MHz",
        "vck ck_src 0 pulse(0 {vdd} 1n 50p 50p 6.2n 12.5n)",
        "xck ck_src 0 0 vdrv vdrv clk80 sky130_fd_sc_hd__clkbuf_2",
        "xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0 pump_en clk80 vmid vc vdd 0 chargepump",
        ".ic " + " ".join(f"v(xcp.{node})={PUMP_GUESS}" for node in PUMP_NODES),
        *transient(PUMP_STEP, PUMP_RUN, "pump", [f"v(xcp.{node})" for node in PUMP_NODES]),
    ])


def pump_levels(path):
    """Settled levels of the pump reference's integrator over the last reference period of its run."""
    names = [f"v(xcp.{node})" for node in PUMP_NODES]
    wave_time, values = waveform.read_wrdata(path, names)
    last = wave_time >= wave_time[-1] - oscillator.T_REF
    return {node: float(np.mean(values[f"v(xcp.{node})"][last])) for node in PUMP_NODES}


# Timing of the core's detector inputs at lock, as the lock run prints it over its held windows
# (sel_lead_ns, sel_close_ns, clk80_rise_ns and the edges' 10 to 90 % times): the divider raises
# sel sel_lead before the ring's own edge (xp falling), sel falls sel_close and clk80 rises
# clk_rise after the reference. The trim decks copy it at each corner. Read from whole lock runs
# at 7.8 ps on the circuit whose replica copies the ring's restart path (lock decks of the bench
# at the set-up's codes, 2026-12-22); the ring's own edges on xp take about 440 to 530 ps, where
# the decks once drove 100 ps.
CORE_TIMING = {
    "tt": {"sel_lead": 1.118e-9, "sel_close": 0.432e-9, "clk_rise": 5.381e-9, "ref_edge": 30.0e-12,
           "xp_rise_edge": 496.4e-12, "xp_fall_edge": 458.9e-12, "sel_rise_edge": 108.9e-12, "sel_fall_edge": 72.0e-12,
           "clk_rise_edge": 316.1e-12, "clk_fall_edge": 183.1e-12},
    "ss": {"sel_lead": 1.048e-9, "sel_close": 0.576e-9, "clk_rise": 5.635e-9, "ref_edge": 38.2e-12,
           "xp_rise_edge": 466.5e-12, "xp_fall_edge": 442.3e-12, "sel_rise_edge": 130.1e-12, "sel_fall_edge": 100.4e-12,
           "clk_rise_edge": 391.0e-12, "clk_fall_edge": 264.3e-12},
    "ff": {"sel_lead": 1.180e-9, "sel_close": 0.339e-9, "clk_rise": 5.234e-9, "ref_edge": 26.0e-12,
           "xp_rise_edge": 531.2e-12, "xp_fall_edge": 484.8e-12, "sel_rise_edge": 94.5e-12, "sel_fall_edge": 56.7e-12,
           "clk_rise_edge": 289.5e-12, "clk_fall_edge": 136.8e-12},
}
# xp falls XP_LAG after the reference rises when the window's error is zero. In the core at lock
# the replicas put refd 252.8 ps after the reference and fbp 254.7 ps after xp falls (whole lock
# run at tt, 7.8 ps), so the two edges coincide; the replicas' own shift on the deck is read by
# the replica deck, and XP_LAG only places the ramps near it.
XP_LAG = 0.0
TRIM_START = 2e-9
TRIM_LEAD = 2
# Each source drives its node through a resistor with linear edges whose 10 to 90 % time is the
# core's. A kit buffer in its place stopped the run near a source's edge (timestep too small,
# doc/design_notes.rst, "A set-up on small decks").
SOURCE_OHMS = 200


def core_timing_at(corner):
    """The core's timing at the detector's inputs at the corner, or an error where none was read."""
    if corner not in CORE_TIMING:
        raise measure.MeasurementError(f"no timing of the core's detector inputs at corner {corner!r}")
    return CORE_TIMING[corner]


def driven_node(pin, rises, falls, rise_edge, fall_edge):
    """A node driven through SOURCE_OHMS by a source that starts low and crosses mid-supply at the
    listed rises and falls, its linear edges 10 to 90 % in the given times."""
    rise_ramp, fall_ramp = rise_edge / 0.8, fall_edge / 0.8
    times, levels = [0.0], ["0"]
    for rise, fall in zip(rises, falls):
        times += [rise - rise_ramp / 2, rise + rise_ramp / 2, fall - fall_ramp / 2, fall + fall_ramp / 2]
        levels += ["0", "{vdd}", "{vdd}", "0"]
    if len(rises) != len(falls) or np.any(np.diff(times) <= 0):
        raise measure.MeasurementError(f"the edges of {pin} overlap or do not alternate")
    points = " ".join(f"{time:.6e} {level}" for time, level in zip(times, levels))
    return [f"v_{pin} {pin}_src 0 pwl({points})", f"r_{pin} {pin}_src {pin} {SOURCE_OHMS}"]


def trim_errors(centre, span, windows):
    """The error of each window: TRIM_LEAD windows at the ramp's fast end, then a ramp through
    centre from +span to -span (seconds)."""
    ramp = np.linspace(centre + span, centre - span, windows)
    return np.concatenate([np.full(TRIM_LEAD, centre + span), ramp])


def detector_sources(errors, timing):
    """The reference at the ring's input, the ring's own edge on xp, sel and clk80 with the core's
    timing and edges, xp set off from the reference by each window's error, and the detector armed
    after the first window.

    Returns the lines, the time the deck stops and the time the ramp starts."""
    period = oscillator.T_REF / N
    refs = [TRIM_START + k * oscillator.T_REF for k in range(len(errors))]
    arm_at = refs[0] + oscillator.T_REF / 2
    xp_rises, xp_falls = [], []
    for ref, error in zip(refs, errors):
        for tap in range(N):
            fall = ref + XP_LAG + error + tap * period
            xp_rises.append(fall - period / 2)
            xp_falls.append(fall)
    clocks = [ref + timing["clk_rise"] for ref in refs]
    lines = [
        "* the reference at the ring's input and the ring's own edge on xp",
        *driven_node("ref", refs, [ref + oscillator.T_REF / 2 for ref in refs], timing["ref_edge"], timing["ref_edge"]),
        *driven_node("xp", xp_rises, xp_falls, timing["xp_rise_edge"], timing["xp_fall_edge"]),
        "* sel and clk80 as the divider makes them",
        *driven_node("sel", [ref + XP_LAG + error - timing["sel_lead"] for ref, error in zip(refs, errors)],
                     [ref + timing["sel_close"] for ref in refs], timing["sel_rise_edge"], timing["sel_fall_edge"]),
        *driven_node("clk80", clocks, [clock + oscillator.T_REF / 2 for clock in clocks], timing["clk_rise_edge"],
                     timing["clk_fall_edge"]),
        stimulus.logic_step("cp_en", arm_at, 0, 1),
    ]
    return lines, refs[-1] + oscillator.T_REF, refs[TRIM_LEAD] - oscillator.T_REF / 2


def trim_body(trim, gain, errors, pump_ic, timing):
    """The loop and the detector replicas with no ring, so that the pump at its gain code sees a
    ramp of errors through lock. vc is released from its preset when the detector is armed.

    Returns the body and the time the ramp starts."""
    sources, stop, start = detector_sources(errors, timing)
    arm_at = TRIM_START + oscillator.T_REF / 2
    lines = [
        f".param trim={trim} gain={gain}",
        stimulus.supply(),
        stimulus.signed_code("trim", 5),
        stimulus.code("trim_u", 5, pins=["trim0", "trim1", "trim2", "trim3", "trim4"]),
        stimulus.code("gain", 3),
        *sources,
        stimulus.logic_pin("bias_en", 1),
        stimulus.logic_pin("comp_en", 1),
        stimulus.logic_pin("ladder_en", 1),
        stimulus.logic_step("preset", arm_at, 1, 0),
        stimulus.logic_pin("level1", 0),
        stimulus.logic_pin("level0", 0),
        "xrep ref sel xp refd fbp vdd 0 replica",
        "xloop refd fbp sel clk80 cp_en bias_en trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0 preset",
        "+ level1 level0 comp_en ladder_en vc vmid early above below vdd 0 loop",
        ".ic " + " ".join(f"v(xloop.xcp.{node})={value:.5f}" for node, value in pump_ic.items()),
        *transient(STEP, stop, "trim", ["v(refd)", "v(fbp)", "v(xloop.sel_pfd)", "v(vc)", "v(early)"]),
    ]
    return "\n".join(lines), start


def replica_body(errors, timing):
    """The detector replicas alone, loaded as in the ring decks, with the trim deck's sources.

    Returns the body and the time the ramp starts."""
    sources, stop, start = detector_sources(errors, timing)
    lines = [
        stimulus.supply(),
        *sources,
        "xrep ref sel xp refd fbp vdd 0 replica",
        *oscillator.detector_loads(),
        *transient(STEP, stop, "replica", ["v(refd)", "v(fbp)", "v(sel)"]),
    ]
    return "\n".join(lines), start


def window_samples(wave_time, values, window, levels):
    """Each window's opening and error, and the listed levels half a reference period after it,
    for the windows whose sample falls inside the run."""
    opened, errors = loop.window_errors(wave_time, values["v(refd)"], values["v(fbp)"], values[window],
                                        oscillator.supply_volts() / 2)
    probe = opened + oscillator.T_REF / 2
    keep = probe < wave_time[-1]
    samples = [np.interp(probe[keep], wave_time, values[level]) for level in levels]
    return opened[keep], errors[keep], samples


def sampler_flip(errors, early):
    """The error at which the sampler flips: midway between the last early and the first late
    window, ordered by error."""
    order = np.argsort(errors)
    e_sorted, early_sorted = errors[order], early[order]
    if early_sorted.all() or not early_sorted.any():
        raise measure.MeasurementError("the sampler never flips over the ramp")
    # early below the zero and late above it, with one flip between
    k = int(np.count_nonzero(early_sorted)) - 1
    if not (early_sorted[:k + 1].all() and not early_sorted[k + 1:].any()):
        raise measure.MeasurementError("the sampler's sign is not monotonic in the error")
    return 0.5 * (e_sorted[k] + e_sorted[k + 1])


def pump_zero(path, after):
    """The error at which the pump's net charge is zero, the pump's step of vc for each second of
    error, the span of errors the fit saw, and each window's error and whether the sampler read
    the ring early, from the windows of a trim run that open after `after` (seconds)."""
    names = ["v(refd)", "v(fbp)", "v(xloop.sel_pfd)", "v(vc)", "v(early)"]
    wave_time, values = waveform.read_wrdata(path, names)
    opened, errors, (charge, early) = window_samples(wave_time, values, "v(xloop.sel_pfd)", ["v(vc)", "v(early)"])
    # the loop capacitor's step in each window, against that window's error
    steps = np.diff(charge)
    e_step = errors[1:]
    good = np.isfinite(e_step) & (opened[1:] > after)
    if good.sum() < 4:
        raise measure.MeasurementError(f"{path}: fewer than four usable cycles")
    slope, intercept = np.polyfit(e_step[good], steps[good], 1)
    if slope <= 0:
        raise measure.MeasurementError(f"{path}: pump charge does not rise with the error (slope {slope:.3g})")
    span = (float(np.min(e_step[good])), float(np.max(e_step[good])))
    sampled = early[1:][good] > oscillator.supply_volts() / 2
    return -intercept / slope, slope, span, (e_step[good], sampled)


def trim_code(points):
    """Trim code that zeroes the offset, from (code, offset) at two codes, and its predicted residual."""
    if len(points) != 2:
        raise measure.MeasurementError(f"trim needs offsets at two codes, got {len(points)}")
    (code_a, offset_a), (code_b, offset_b) = points
    if code_a == code_b:
        raise measure.MeasurementError("trim needs two different codes")
    slope = (offset_b - offset_a) / (code_b - code_a)
    if slope >= 0:
        raise measure.MeasurementError(f"the trim does not move the offset the right way ({slope * 1e12:+.2f} ps a step)")
    trim = int(round(code_a - offset_a / slope))
    trim = min(max(trim, TRIM_RANGE[0]), TRIM_RANGE[1])
    return trim, offset_a + slope * (trim - code_a)


# The replicas' shift of the error set on xp moved from -31.5 ps at ss to +3.2 ps at tt and
# +22.8 ps at ff (the wide trim ramps of CI of ea7bc8e), more than a trim ramp's width, so a deck
# of the replicas alone reads it first, over REPLICA_WINDOWS windows at the error set to zero.
REPLICA_WINDOWS = 4
# The trim decks run the pump at two fixed codes either side of -8 and -9, the codes that the
# pump's offset needed at every corner (signoff sim and CI of ea7bc8e), over five windows each
# about the detector's zero, the two ramps set off by a quarter of their step so that together
# they read the sampler's zero at half of it; between and near the two codes the trim follows
# from the pump's zero at each, which moved by 1.35 to 3.3 ps a code at negative codes (design
# notes, "Offset trim steps not uniform", "The core from its three paths"). The sampler's zero
# had lain within -8 to +3 ps of the detector's zero, and the pump's zeros at these codes lay
# within 13.1 ps of the detector's zero (set-up at each corner, 2026-12-22).
TRIM_CODES = (-12, -4)
TRIM_SPAN = 16e-12
TRIM_WINDOWS = 5


def replica_shift(header, netlist, folder, timing):
    """The detector's error less the error set on xp, from the replicas alone."""
    errors = np.zeros(TRIM_LEAD + REPLICA_WINDOWS)
    body, _ = replica_body(errors, timing)
    spice.run(spice.deck("replica", header, netlist, body), folder, "replica")
    # sel from its source opens the window, which holds both edges
    shift = measured_shift(os.path.join(folder, "replica.txt"), errors, "v(sel)")
    print(f"lock: the replicas shift the error by {shift * 1e12:+.1f} ps", file=sys.stderr)
    return shift


def trim_ramps(centre):
    """The errors set on xp in each trim deck: ramps about centre, set off from each other by a
    quarter of their step."""
    step = 2 * TRIM_SPAN / (TRIM_WINDOWS - 1)
    offsets = np.linspace(step / 4, -step / 4, len(TRIM_CODES))
    return [trim_errors(centre + offset, TRIM_SPAN, TRIM_WINDOWS) for offset in offsets]


def trim_search(header, netlist, folder, gain, pump, shift, timing):
    """Trim code, its predicted residual, the pump's step of vc a second of error and the
    sampler's zero, from the pump's zero at the two codes, each on a ramp about the detector's
    zero, side by side, the pump at its gain code."""
    decks, start = [], None
    for code, errors in zip(TRIM_CODES, trim_ramps(-shift)):
        body, start = trim_body(code, gain, errors, pump, timing)
        name = f"trim_{code:+d}".replace("+", "p").replace("-", "m")
        decks.append((spice.deck(f"trim {code}", header, netlist, body.replace("trim.txt", f"{name}.txt")), name))
    spice.run_many(decks, folder, hsa=False)
    zeros, slopes, seen, early = [], [], [], []
    for (_, name), code in zip(decks, TRIM_CODES):
        path = os.path.join(folder, f"{name}.txt")
        zero, slope, (low, high), (errors, sampled) = pump_zero(path, start)
        # the fit may reach past its ramp by one ramp's width, no further
        width = high - low
        if not low - width <= zero <= high + width:
            raise measure.MeasurementError(f"{path}: the pump's zero at {zero * 1e12:+.1f} ps lies far outside "
                                           f"its ramp ({low * 1e12:+.1f} to {high * 1e12:+.1f} ps)")
        zeros.append(zero)
        slopes.append(slope)
        seen.append(errors)
        early.append(sampled)
    # the sampler does not see the trim, so both ramps' windows find its zero
    try:
        sampler = sampler_flip(np.concatenate(seen), np.concatenate(early))
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"trim decks: {error}") from None
    points = []
    for code, zero, slope in zip(TRIM_CODES, zeros, slopes):
        print(f"lock: trim {code:+d} puts the pump's zero at {zero * 1e12:+.1f} ps, {(zero - sampler) * 1e12:+.1f} ps "
              f"from the sampler's at {sampler * 1e12:+.1f} ps, pump step {slope * 1e-9:.4f} mV/ps", file=sys.stderr)
        points.append((code, zero - sampler))
    trim, residual = trim_code(points)
    return trim, residual, pump_step_at(trim, slopes), sampler


def pump_step_at(trim, slopes):
    """The pump's step of vc a second of error at the trim code, between its steps at TRIM_CODES:
    the trim moves the up source's current, so the step moved by 7 % from code -12 to -4 at tt
    (set-up at tt, 2026-12-22)."""
    (code_a, code_b), (slope_a, slope_b) = TRIM_CODES, slopes
    return float(slope_a + (slope_b - slope_a) * (trim - code_a) / (code_b - code_a))


SHIFT_LIMIT = 100e-12


def measured_shift(path, errors, window="v(xloop.sel_pfd)"):
    """Median of the detector's error less the error set on xp, over the windows of a run from
    detector_sources."""
    wave_time, values = waveform.read_wrdata(path, ["v(refd)", "v(fbp)", window])
    _, measured = loop.window_errors(wave_time, values["v(refd)"], values["v(fbp)"], values[window],
                                     oscillator.supply_volts() / 2)
    # the detector is armed from the second window on
    count = min(len(measured), len(errors) - 1)
    difference = measured[:count] - np.asarray(errors[1:count + 1])
    difference = difference[np.isfinite(difference)]
    if len(difference) < 4:
        raise measure.MeasurementError(f"{path}: fewer than four windows with both edges")
    shift = float(np.median(difference))
    if abs(shift) > SHIFT_LIMIT:
        raise measure.MeasurementError(f"{path}: the detector reads {shift * 1e12:+.0f} ps off the errors set on xp, "
                                       "so its window holds another edge")
    return shift


# The lock run starts as the product does after calibration: a pulse of en low pins the divider's
# and the output gate's flops and halts the ring, then en rises with vc preset to vmid and the
# detector unarmed for UNARMED windows; the last START_WINDOWS of them give the start error. The
# detector is then armed and vc released, and the run lasts until the error, from START_ERROR,
# would come within SETTLE_TARGET at the loop gain measured on the small decks, and then HELD
# windows more. With the ring waiting for the reference after en, it held the first reference
# edge at every corner, and the error then drifted by 10 to 100 ps a window while vmid recovered
# from the pulse of en (lock runs at 7.8 ps, 2026-12-22), so the unarmed windows are the first
# edge, two windows more and the start error's three. The loop takes up the drift that remains
# as it settles (doc/design_notes.rst, "The first reference after en").
UNARMED = 6
START_WINDOWS = 3
HELD = 8
START_ERROR = 100e-12
# a quarter of the tolerance: at tt the error's tail closed more slowly than the measured gain
# gives, and it moves by about 3 ps from window to window (doc/design_notes.rst, "A lock run from
# a pinned start")
SETTLE_TARGET = LOCK_TOLERANCE / 4
SETTLE_RANGE = (8, 32)
REF_START = 2e-9


def settle_windows(gain, start=START_ERROR, target=SETTLE_TARGET):
    """Windows for an error to shrink from start to target when each window removes gain of it."""
    if not 0 < gain < 1:
        raise measure.MeasurementError(f"the loop gain {gain:.3f} lies outside 0 to 1")
    if not start > target > 0:
        raise measure.MeasurementError(f"the start {start:.3g} s must exceed the target {target:.3g} s")
    windows = int(np.ceil(np.log(start / target) / -np.log(1 - gain)))
    return min(max(windows, SETTLE_RANGE[0]), SETTLE_RANGE[1])


def loop_gain(charge_per_error, error_per_volt):
    """Share of the error that one window removes: the pump's step of vc for each second of error
    times the ring's error a volt, both measured."""
    if charge_per_error <= 0:
        raise measure.MeasurementError(f"the pump's step does not rise with the error ({charge_per_error:.3g} V/s)")
    if error_per_volt >= 0:
        raise measure.MeasurementError(f"the ring does not speed up with vc ({error_per_volt * 1e12:+.0f} ps/V)")
    return -charge_per_error * error_per_volt


def arm_time():
    """The detector is armed and vc released half a period before the reference edge that opens
    the first armed window: the first edge after en rises, then UNARMED more."""
    first = REF_START + np.ceil((EN_AT - REF_START) / oscillator.T_REF) * oscillator.T_REF
    return first + UNARMED * oscillator.T_REF - oscillator.T_REF / 2


def lock_times(settle):
    """The instants that part the lock run: the detector armed, the held windows' start, and the end."""
    arm_at = arm_time()
    held_at = arm_at + oscillator.T_REF / 2 + settle * oscillator.T_REF
    return arm_at, held_at, held_at + HELD * oscillator.T_REF


LOCK_VECTORS = ["v(clk_out)", "v(xcore.refd)", "v(xcore.fbp)", "v(xcore.xloop.sel_wide)", "v(xcore.vc)",
                "v(xcore.vmid)", "i(vsup)", "v(ref)", "v(xcore.sel)", "v(clk80)", "v(xcore.xp)", "v(seen)",
                "v(xcore.xloop.sel_pfd)", "v(xcore.xloop.up)", "v(xcore.xloop.dn)", "v(ref_in)"]
LOCK_PARTS = ("reset", "unarmed", "settle", "held")


def lock_body(band, fine, trim, gain, pump_ic, settle):
    """The core from preset codes: reset while en is low, UNARMED windows with vc preset to vmid
    and the detector unarmed, then settle and HELD windows of closed loop, pausing between the
    parts."""
    arm_at, held_at, stop = lock_times(settle)
    lines = [
        f".param band={band} fine={fine} trim={trim} gain={gain}",
        stimulus.supply(),
        stimulus.reference(node="ref_in", delay=f"{REF_START:.4e}"),
        stimulus.code("band", 4),
        stimulus.code("fine", 10),
        stimulus.signed_code("trim", 5),
        stimulus.code("trim_u", 5, pins=["trim0", "trim1", "trim2", "trim3", "trim4"]),
        stimulus.code("gain", 3),
        "* en, high at the operating point, low from EN_FALL to EN_AT: the reset halts the ring in",
        "* its window and clears the divider and the output gate; after en rises the ring waits for",
        "* the first reference edge, and vc follows vmid through the preset until the loop is armed",
        f"v_en en_src 0 pwl(0 {{vdd}} {EN_FALL:.4e} {{vdd}} {EN_FALL + 50e-12:.4e} 0 {EN_AT:.4e} 0 "
        f"{EN_AT + 50e-12:.4e} {{vdd}})",
        "x_en en_src 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2",
        stimulus.logic_pin("stby", 0),
        stimulus.logic_pin("stby_ack", 0),
        stimulus.logic_pin("arm", 1),
        stimulus.logic_step("cp_en", arm_at, 0, 1),
        stimulus.logic_step("preset", arm_at, 1, 0),
        stimulus.logic_pin("preset_level1", 0),
        stimulus.logic_pin("preset_level0", 0),
        stimulus.logic_pin("comp_en", 1),
        stimulus.logic_pin("bias_en", 1),
        stimulus.logic_pin("out_en", 1),
        "xcore ref_in en stby stby_ack arm cp_en preset comp_en bias_en out_en",
        "+ band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0",
        "+ trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0 preset_level1 preset_level0",
        "+ clk_out clk80 ref early seen above below vdd 0 mocrel_core",
        "* output pin and the logic's inputs",
        "cload clk_out 0 1p",
        "clogic clk80 0 40f",
        oscillator.ring_start("xcore." + oscillator.RING) + " "
        + " ".join(f"v(xcore.xloop.xcp.{node})={value:.5f}" for node, value in pump_ic.items()),
        *transient(STEP, stop, "lock", LOCK_VECTORS, pauses=(EN_AT, arm_at, held_at)),
    ]
    return "\n".join(lines), arm_at


def edge_lag(wave_time, first, second, direction, start, level):
    """Median delay from each rise of `first` after start to the next `direction` edge of
    `second`, within a reference period."""
    rises = measure.edges(wave_time, first, level, "rise")
    rises = rises[rises >= start]
    later = measure.edges(wave_time, second, level, direction)
    lags = []
    for rise in rises:
        following = later[(later > rise) & (later < rise + oscillator.T_REF)]
        if following.size:
            lags.append(following[0] - rise)
    if not lags:
        raise measure.MeasurementError(f"no {direction} edge follows a reference edge after {start * 1e9:.1f} ns")
    return float(np.median(lags))


def edge_time(wave_time, values, direction, start):
    """Median 10 to 90 % time of a node's edges after start."""
    swing = oscillator.supply_volts()
    keep = wave_time >= start
    times = measure.transition_times(wave_time[keep], values[keep], 0.1 * swing, 0.9 * swing, direction)
    if not times.size:
        raise measure.MeasurementError(f"no whole {direction} edge after {start * 1e9:.1f} ns")
    return float(np.median(times))


def core_timing(wave_time, values, start, level):
    """The divider's and the ring's timing at the detector's inputs over the held windows, as the
    trim decks copy it: sel's rise before the ring's own edge (xp falling), sel's fall and clk80's
    rise after the reference, and the 10 to 90 % edge times."""
    ref, sel, clk80, xp = values["v(ref)"], values["v(xcore.sel)"], values["v(clk80)"], values["v(xcore.xp)"]
    return {
        "sel_lead": edge_lag(wave_time, sel, xp, "fall", start, level),
        "sel_close": edge_lag(wave_time, ref, sel, "fall", start, level),
        "clk_rise": edge_lag(wave_time, ref, clk80, "rise", start, level),
        "ref_edge": edge_time(wave_time, ref, "rise", start),
        "xp_rise_edge": edge_time(wave_time, xp, "rise", start),
        "xp_fall_edge": edge_time(wave_time, xp, "fall", start),
        "sel_rise_edge": edge_time(wave_time, sel, "rise", start),
        "sel_fall_edge": edge_time(wave_time, sel, "fall", start),
        "clk_rise_edge": edge_time(wave_time, clk80, "rise", start),
        "clk_fall_edge": edge_time(wave_time, clk80, "fall", start),
    }


# seen rises a few gates after the reference edge that its window holds; a quarter of a period
# is far longer than that and far shorter than the time to the next reference edge
SEEN_LAG = oscillator.T_REF / 4


def reference_holds(references, seen_rises, lag=SEEN_LAG):
    """For each reference edge, whether seen rose within lag after it, that is whether the ring's
    window held that edge."""
    references = np.asarray(references, dtype=float)
    seen_rises = np.asarray(seen_rises, dtype=float)
    index = np.searchsorted(seen_rises, references)
    holds = np.zeros(references.size, dtype=bool)
    inside = index < seen_rises.size
    holds[inside] = seen_rises[index[inside]] - references[inside] <= lag
    return holds


def window_margins(window_rises, window_falls, up_falls, dn_falls):
    """For each detector window, its close less the end of the later of its up and dn pulses;
    negative where the window ends a pulse, NaN where a pulse is missing."""
    margins = []
    for index, opened in enumerate(window_rises):
        closing = window_falls[window_falls > opened]
        if not closing.size:
            break
        limit = window_rises[index + 1] if index + 1 < len(window_rises) else np.inf
        ends = []
        for falls in (up_falls, dn_falls):
            inside = falls[(falls > opened) & (falls < limit)]
            ends.append(inside[0] if inside.size else np.nan)
        margins.append(closing[0] - np.max(ends))
    return np.array(margins)


def held_mean(errors):
    """Mean error of the held windows that saw both edges; a window that lost the reference
    already fails lock, and a run with none that saw them has no held error."""
    seen = errors[np.isfinite(errors)]
    if not seen.size:
        raise measure.MeasurementError("no held window saw both edges")
    return float(np.mean(seen))


def analyse(path, arm_at):
    """Start error, per-window error, lock, jitter, duty, power and timing of the held windows.

    Windows that open before arm_at have the detector unarmed; the median of the last
    START_WINDOWS of them is the start error. Every edge is read at half the corner's supply."""
    wave_time, values = waveform.read_wrdata(path, LOCK_VECTORS)
    vdd = oscillator.supply_volts()
    level = vdd / 2
    period = oscillator.T_REF

    # detector windows and their errors
    opened, errors = loop.window_errors(wave_time, values["v(xcore.refd)"], values["v(xcore.fbp)"],
                                       values["v(xcore.xloop.sel_wide)"], level)
    unarmed = errors[opened < arm_at]
    armed_opened, armed = opened[opened > arm_at], errors[opened > arm_at]
    if len(unarmed) < START_WINDOWS or not np.all(np.isfinite(unarmed[-START_WINDOWS:])):
        raise measure.MeasurementError(f"{path}: the ring did not hold the reference in its last "
                                       f"{START_WINDOWS} unarmed windows")
    start_error = float(np.median(unarmed[-START_WINDOWS:]))
    if len(armed) < HELD + 4:
        raise measure.MeasurementError(f"{path}: only {len(armed)} armed windows")
    held_start = armed_opened[-HELD]
    held_stop = min(held_start + HELD * period, wave_time[-1])

    # reference edges at the pin after en rises, and which of them the ring's window held; the
    # buffered reference is left out because it rises as run releases its stop while the pin is high
    references = measure.edges(wave_time, values["v(ref_in)"], level, "rise")
    references = references[references > EN_AT]
    holds = reference_holds(references, measure.edges(wave_time, values["v(seen)"], level, "rise"))
    if not holds.any():
        raise measure.MeasurementError(f"{path}: the ring's window held no reference edge after en rose")
    first_held = int(np.argmax(holds))
    in_held = (references >= held_start) & (references < held_stop)
    held_references = references[in_held]
    seen_all = bool(held_references.size == HELD and holds[in_held].all())
    consecutive = bool(np.all(np.abs(np.diff(armed_opened[-HELD:]) - period) < period / N))

    # a window that lost the reference counts as far from lock
    finite = np.nan_to_num(armed, nan=1.0)
    settled = measure.lock_reached(finite, LOCK_TOLERANCE, HELD)
    locked = measure.locked(finite, LOCK_TOLERANCE, HELD)

    # output clock over the held windows, against the reference's own grid
    rises = measure.edges(wave_time, values["v(clk_out)"], level, "rise")
    rises = rises[(rises >= held_start) & (rises <= held_stop)]
    if len(rises) < N * HELD - 2:
        raise measure.MeasurementError(f"{path}: {len(rises)} output edges in the held windows")
    if held_references.size < 2:
        raise measure.MeasurementError(f"{path}: {held_references.size} reference edges in the held windows")
    reference_period = measure.reference_period(held_references)
    jitter = measure.peak_to_peak(measure.tie_to_reference(rises, held_references, N))
    mean_period = float(np.mean(measure.periods(rises)))
    on_frequency = abs(mean_period - reference_period / N) <= 1e-12
    held = (wave_time >= held_start) & (wave_time <= held_stop)
    duty_min, duty_max = measure.duty_range(measure.duty_cycles(wave_time[held], values["v(clk_out)"][held], level))
    power = measure.average_power(wave_time, -values["i(vsup)"], vdd, held_start, held_stop)

    # the detector window's margin over the detector's pulses in the armed windows
    window = values["v(xcore.xloop.sel_pfd)"]
    window_rises = measure.edges(wave_time, window, level, "rise")
    margins = window_margins(window_rises[window_rises > arm_at], measure.edges(wave_time, window, level, "fall"),
                             measure.edges(wave_time, values["v(xcore.xloop.up)"], level, "fall"),
                             measure.edges(wave_time, values["v(xcore.xloop.dn)"], level, "fall"))
    margins = margins[np.isfinite(margins)]
    if not margins.size:
        raise measure.MeasurementError(f"{path}: no armed window holds both of the detector's pulses")

    locked = int(locked and seen_all and consecutive and on_frequency and first_held == 0)
    return {
        "opened": opened, "errors": errors, "armed": armed, "start_error": start_error, "settled": settled,
        "locked": locked, "seen_all": seen_all, "consecutive": consecutive, "first_held": first_held,
        "jitter": jitter, "period": mean_period, "reference_period": reference_period,
        "duty_min": duty_min, "duty_max": duty_max, "power": power,
        "held_error": held_mean(armed[-HELD:]), "wave_time": wave_time, "vc": values["v(xcore.vc)"],
        "vc_start": float(np.interp(arm_at, wave_time, values["v(xcore.vc)"])),
        "vmid_start": float(np.interp(arm_at, wave_time, values["v(xcore.vmid)"])),
        "vc_end": float(values["v(xcore.vc)"][-1]), "held_start": held_start, "arm_at": arm_at,
        "window_margin": float(np.min(margins)), "timing": core_timing(wave_time, values, held_start, level),
    }


def plot(figures, folder):
    """Lock transient: vc and the per-cycle error."""
    os.environ.setdefault("MPLCONFIGDIR", os.path.join(folder, ".matplotlib"))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4), dpi=100, sharex=True)
    top.plot(figures["wave_time"] * 1e9, figures["vc"], linewidth=0.8)
    top.set_ylabel("vc (V)")
    top.set_title(f"lock transient, {os.environ.get('SIGNOFF_CORNER', '')}")
    bottom.plot(figures["opened"] * 1e9, figures["errors"] * 1e12, "o-", markersize=3)
    bottom.axvspan(figures["held_start"] * 1e9, figures["wave_time"][-1] * 1e9, color="tab:green", alpha=0.15)
    for axis in (top, bottom):
        axis.axvline(figures["arm_at"] * 1e9, color="tab:gray", linewidth=0.8, linestyle="--")
    # the scale follows the armed windows; unarmed windows far off lock are clipped
    finite = figures["armed"][np.isfinite(figures["armed"])]
    limit = max(50.0, 1.2 * float(np.max(np.abs(finite))) * 1e12) if finite.size else 1000.0
    bottom.set_ylim(-limit, limit)
    bottom.set_ylabel("error e (ps)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    path = os.path.join(folder, "lock.png")
    figure.savefig(path)
    return path


def setup(header, netlist, folder):
    """Preset codes, gain code, pump levels, trim code and loop gain from the small decks.

    The gain code waits for the ring gain decks, and the pump deck and the trim decks wait for the
    code, so only the replica deck runs beside the preset band map."""
    began = time.monotonic()
    timing = core_timing_at(os.environ.get("SIGNOFF_CORNER"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        shift_run = pool.submit(replica_shift, header, netlist, folder, timing)
        preset_run = pool.submit(preset, header, netlist, folder)
        band, fine = preset_run.result()
        print(f"lock: preset band {band}, fine {fine}", file=sys.stderr)

        # pick the gain code as the logic would, from the ring path's error a volt
        error_per_volt = ring_gain(header, netlist, folder, band, fine)
        difference, gain = pump_gain(error_per_volt, oscillator.supply_volts())
        print(f"lock: count step {difference} over {model.GAIN_WINDOW} reference cycles, gain code {gain}",
              file=sys.stderr)

        # settle the pump's reference at that code
        spice.run(spice.deck("pump", header, netlist, pump_body(gain)), folder, "pump", (), True)
        pump = pump_levels(os.path.join(folder, "pump.txt"))
        print("lock: pump reference settles at " + ", ".join(f"{k} {v:.4f} V" for k, v in pump.items()),
              file=sys.stderr)

        # find the offset trim and the pump's step on the loop with the replicas alone
        trim, residual, charge_per_error, sampler = trim_search(header, netlist, folder, gain, pump,
                                                                shift_run.result(), timing)
    gain_found = loop_gain(charge_per_error, error_per_volt)
    seconds = time.monotonic() - began
    print(f"lock: ring path {error_per_volt * 1e9:.2f} ps/mV, pump {charge_per_error * 1e-9:.4f} mV/ps, "
          f"loop gain {gain_found:.3f}", file=sys.stderr)
    print(f"lock: trim {trim:+d}, open-loop residual {residual * 1e12:+.1f} ps", file=sys.stderr)
    print(f"lock: set-up took {seconds:.0f} s", file=sys.stderr)
    return {"band": band, "fine": fine, "gain_code": gain, "count_step": difference, "pump": pump, "trim": trim,
            "residual": residual, "sampler": sampler, "error_per_volt": error_per_volt,
            "charge_per_error": charge_per_error, "gain": gain_found, "seconds": seconds}


def main():
    header, netlist, folder = spice.environment()
    found = setup(header, netlist, folder)
    band, fine, trim = found["band"], found["fine"], found["trim"]
    settle = settle_windows(found["gain"])
    print(f"lock: {UNARMED} windows unarmed, then {settle} to settle and {HELD} held", file=sys.stderr)

    # run the closed loop
    body, arm_at = lock_body(band, fine, trim, found["gain_code"], found["pump"], settle)
    result = spice.run(spice.deck("lock", header, netlist, body), folder, "lock")
    parts = part_seconds(result.log, len(LOCK_PARTS))
    figures = analyse(os.path.join(folder, "lock.txt"), arm_at)
    plot(figures, folder)
    for index, (opened, error) in enumerate(zip(figures["opened"], figures["errors"])):
        state = "armed" if opened > arm_at else "unarmed"
        print(f"lock: window {index:2d} {state:7s} e {error * 1e12:+8.1f} ps", file=sys.stderr)
    print(f"lock: the first reference edge held after en rose is edge {figures['first_held']}, every held "
          f"window saw the reference: {figures['seen_all']}, the held windows are consecutive: "
          f"{figures['consecutive']}", file=sys.stderr)

    # report the lock figures
    timing = figures["timing"]
    zero = found["residual"] + found["sampler"]
    print(f"locked = {figures['locked']}")
    print(f"settle_cycles = {figures['settled'] if figures['settled'] is not None else -1}")
    print(f"start_error_ps = {figures['start_error'] * 1e12:.1f}")
    print(f"first_held_window = {figures['first_held']}")
    print(f"held_error_ps = {figures['held_error'] * 1e12:.2f}")
    print(f"trim_zero_ps = {zero * 1e12:.2f}")
    print(f"held_less_zero_ps = {(figures['held_error'] - zero) * 1e12:.2f}")
    print(f"dj_pp_ps = {figures['jitter'] * 1e12:.2f}")
    print(f"power_mw = {figures['power'] * 1e3:.3f}")
    print(f"duty_min_pct = {figures['duty_min']:.2f}")
    print(f"duty_max_pct = {figures['duty_max']:.2f}")
    print(f"window_margin_ps = {figures['window_margin'] * 1e12:.0f}")
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"trim = {trim}")
    print(f"trim_residual_open_ps = {found['residual'] * 1e12:.2f}")
    print(f"loop_gain = {found['gain']:.4f}")
    print(f"gain_code = {found['gain_code']}")
    print(f"count_step = {found['count_step']}")
    print(f"ring_gain_ps_per_mv = {found['error_per_volt'] * 1e9:.3f}")
    print(f"settle_windows = {settle}")
    print(f"vc_start_v = {figures['vc_start']:.4f}")
    print(f"vmid_start_v = {figures['vmid_start']:.4f}")
    print(f"vc_end_v = {figures['vc_end']:.4f}")

    # report the core's timing at the detector, which the trim decks copy
    print(f"sel_lead_ns = {timing['sel_lead'] * 1e9:.3f}")
    print(f"sel_close_ns = {timing['sel_close'] * 1e9:.3f}")
    print(f"clk80_rise_ns = {timing['clk_rise'] * 1e9:.3f}")
    for name in ("ref_edge", "xp_rise_edge", "xp_fall_edge", "sel_rise_edge", "sel_fall_edge", "clk_rise_edge",
                 "clk_fall_edge"):
        print(f"{name.replace('clk_', 'clk80_')}_ps = {timing[name] * 1e12:.1f}")

    # report what each part cost
    print(f"ms_per_step = {result.ms_per_step():.2f}")
    print(f"lock_steps = {int(result.points)}")
    for name, seconds in zip(LOCK_PARTS, parts):
        print(f"lock_{name}_s = {seconds:.0f}")
    print(f"lock_run_s = {result.seconds:.0f}")
    print(f"setup_s = {found['seconds']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasurementError, waveform.WaveformError) as error:
        print(f"lock: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        usage.report()
