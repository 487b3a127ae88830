"""Lock bench: the whole transistor core from preset codes, 60 mV off lock, at one corner.

Its set-up runs on small decks side by side before the closed loop: the preset band map on the
ring path, the pump's settling on the pump alone, the offset trim on the loop and the detector
replicas with no ring, the ring path's error a volt, and a probe of the whole core with its
detector unarmed."""

import concurrent.futures
import os
import sys
import time

import numpy as np

from mocrel import loop, measure, oscillator, spice, stimulus, usage, waveform

VC_OFFSET = 0.06
CYCLES = 58
EN_AT = 20e-9
CP_AT = EN_AT + 8 * 12.5e-9
HELD = 16
LOCK_TOLERANCE = 10e-12
TRIM_LSB = 2e-12
TRIM_RANGE = (-16, 15)
N = 8

# The preset band map runs the lowest bands only: the preset was band 1 or 2 at every corner
# (lock bench, CI at 9f37adb), and a band's fine code spans about two band steps.
PRESET_BANDS = 4
PRESET_VC = 0.9
# the preset pass takes half the cores: signoff starts the three corners of this bench and of
# the ring bench together, and each ring path deck holds about 0.8 GB
PRESET_SHARE = 2


def preset_points():
    """The band map points the preset needs: the low bands at both ends of their fine code, vc 0.9 V."""
    return [(band, fine, PRESET_VC) for band in range(PRESET_BANDS) for fine in (0, oscillator.FINE_MAX)]


def preset(header, netlist, folder):
    """Band and fine code that put the ring path at 640 MHz with vc at 0.9 V, in one parallel pass."""
    freqs, _ = oscillator.measure_points(preset_points(), folder, "preset", header, netlist,
                                         processes=max(1, oscillator.cores() // PRESET_SHARE), hsa=True)
    lows, highs = freqs[0::2], freqs[1::2]
    for band, (low, high) in enumerate(zip(lows, highs)):
        print(f"lock: band {band} at vc {PRESET_VC} V runs {low / 1e6:.1f} to {high / 1e6:.1f} MHz", file=sys.stderr)
    return oscillator.operating_point(lows, highs)


def error_per_volt(f_low, f_high, low=oscillator.VC_LOW, high=oscillator.VC_HIGH):
    """The ring's error a volt of vc, N periods' change, from its frequency at two levels of vc.

    Negative, since a higher vc speeds the ring and brings its edge in earlier."""
    if not high > low:
        raise measure.MeasurementError(f"the two levels of vc are not in order ({low} and {high} V)")
    if not f_high > f_low > 0:
        raise measure.MeasurementError(
            f"the ring does not speed up with vc ({f_low / 1e6:.2f} MHz at {low} V, {f_high / 1e6:.2f} MHz at {high} V)")
    return N * (1.0 / f_high - 1.0 / f_low) / (high - low)


def ring_gain(header, netlist, folder, band, fine):
    """The ring path's error a volt at the preset codes, from vc at the integral window's two edges.

    Each level runs in a deck of its own from its own operating point: with both in one deck the
    bias had 6 ns to follow the step of vc, and the gain read 5 % low."""
    points = [(band, fine, oscillator.VC_LOW), (band, fine, oscillator.VC_HIGH)]
    (f_low, f_high), _ = oscillator.measure_points(points, folder, "gain", header, netlist, processes=2, hsa=True)
    return error_per_volt(f_low, f_high)


PUMP_NODES = ("o", "s")
PUMP_RUN = 0.5e-6
PUMP_GUESS = 0.9


def pump_body():
    """The pump alone with clk80 running and no detector pulses, long enough for its reference to settle.

    The reference's integrator has no DC path, so the operating point leaves it anywhere; it starts
    at mid-supply instead, within 0.25 V of where it settles at every corner."""
    return "\n".join([
        ".param trim=0",
        stimulus.supply(),
        "vvmid vmid 0 {vdd/2}",
        "vvc vc 0 0.9",
        stimulus.logic_pin("pump_en", 1),
        stimulus.logic_pin("up", 0),
        stimulus.logic_pin("upb", 1),
        stimulus.logic_pin("dn", 0),
        stimulus.logic_pin("dnb", 1),
        stimulus.code("trim", 5),
        "* clk80 from a kit clock buffer, 80 MHz",
        "vck ck_src 0 pulse(0 {vdd} 1n 50p 50p 6.2n 12.5n)",
        "xck ck_src 0 0 vdrv vdrv clk80 sky130_fd_sc_hd__clkbuf_2",
        "xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 pump_en clk80 vmid vc vdd 0 chargepump",
        ".ic " + " ".join(f"v(xcp.{node})={PUMP_GUESS}" for node in PUMP_NODES),
        ".options method=trap klu",
        f".tran 50p {PUMP_RUN:.4e}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata pump.txt " + " ".join(f"v(xcp.{node})" for node in PUMP_NODES),
        "rusage all", ".endc",
    ])


def pump_levels(path):
    """Settled levels of the pump reference's integrator over the last reference period of its run."""
    names = [f"v(xcp.{node})" for node in PUMP_NODES]
    wave_time, values = waveform.read_wrdata(path, names)
    last = wave_time >= wave_time[-1] - oscillator.T_REF
    return {node: float(np.mean(values[f"v(xcp.{node})"][last])) for node in PUMP_NODES}


# Timing of the core's detector inputs at the ring's replicas, from the probe of the whole core at
# tt (see doc/design_notes.rst, "Offset trim without the ring"): the divider raises sel SEL_LEAD
# before the ring's own edge (xp falling), sel falls SEL_CLOSE after the reference restarts the
# ring, and clk80 rises CLK_RISE after the reference. With the deck's sources on the nodes, the
# detector's error is zero when xp's source falls XP_LAG after the reference's rises (trim deck
# at tt; 8 ps between the core's own edges).
SEL_LEAD = 1.07e-9
SEL_CLOSE = 0.44e-9
CLK_RISE = 5.25e-9
XP_LAG = 92e-12
TRIM_START = 2e-9
TRIM_LEAD = 2
# edges of the trim deck's sources, which drive their nodes directly: through kit buffers the
# run stopped near a source's edge (timestep too small, see doc/design_notes.rst)
TRIM_EDGE = 100e-12


def trim_errors(centre, span, windows):
    """The error of each window: TRIM_LEAD windows at the ramp's fast end, then a ramp through
    centre from +span to -span (seconds)."""
    ramp = np.linspace(centre + span, centre - span, windows)
    return np.concatenate([np.full(TRIM_LEAD, centre + span), ramp])


def trim_body(trim, errors, pump_ic):
    """The loop and the detector replicas with no ring: the reference and the ring's xp from sources,
    xp set off from the reference by each window's error, so that the pump and the sampler see a
    ramp of errors through lock. The loop is armed after its first window, with vc released from
    its preset.

    Returns the body and the time the ramp starts."""
    period = oscillator.T_REF / N
    refs = [TRIM_START + k * oscillator.T_REF for k in range(len(errors))]
    stop = refs[-1] + oscillator.T_REF
    arm_at = refs[0] + oscillator.T_REF / 2
    xp_rises, xp_falls = [], []
    for ref, error in zip(refs, errors):
        for tap in range(N):
            fall = ref + XP_LAG + error + tap * period
            xp_rises.append(fall - period / 2)
            xp_falls.append(fall)
    lines = [
        f".param trim={trim}",
        stimulus.supply(),
        stimulus.signed_code("trim", 5),
        stimulus.code("trim_u", 5, pins=["trim0", "trim1", "trim2", "trim3", "trim4"]),
        "* the reference at the ring's input and the ring's own edge on xp, from sources on the nodes",
        stimulus.logic_edges("ref", refs, [ref + oscillator.T_REF / 2 for ref in refs], edge=TRIM_EDGE, driver=None),
        stimulus.logic_edges("xp", xp_rises, xp_falls, edge=TRIM_EDGE, driver=None),
        "* sel and clk80 as the divider makes them",
        stimulus.logic_edges("sel", [ref + XP_LAG + error - SEL_LEAD for ref, error in zip(refs, errors)],
                             [ref + SEL_CLOSE for ref in refs], edge=TRIM_EDGE, driver=None),
        f"vck clk80 0 pulse(0 {{vdd}} {TRIM_START + CLK_RISE:.4e} {TRIM_EDGE:.4e} {TRIM_EDGE:.4e} "
        f"{oscillator.T_REF / 2 - TRIM_EDGE:.4e} {oscillator.T_REF:.4e})",
        stimulus.logic_pin("bias_en", 1),
        stimulus.logic_pin("comp_en", 1),
        stimulus.logic_pin("ladder_en", 1),
        stimulus.logic_step("cp_en", arm_at, 0, 1),
        stimulus.logic_step("preset", arm_at, 1, 0),
        "xrep ref xp refd fbp vdd 0 replica",
        "xloop refd fbp sel clk80 cp_en bias_en trim4 trim3 trim2 trim1 trim0 preset comp_en ladder_en",
        "+ vc vmid early above below vdd 0 loop",
        ".ic " + " ".join(f"v(xloop.xcp.{node})={value:.5f}" for node, value in pump_ic.items()),
        ".options method=trap klu",
        f".tran 31p {stop:.4e}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata trim.txt v(refd) v(fbp) v(xloop.sel_pfd) v(vc) v(early)",
        "rusage all", ".endc",
    ]
    return "\n".join(lines), refs[TRIM_LEAD] - oscillator.T_REF / 2


def trim_offset(path, after=None):
    """Error at which the pump's net charge is zero, less the error at which the sampler flips,
    and the sampler's zero.

    Only windows after `after` (seconds) count; by default those from the fourth window on."""
    names = ["v(refd)", "v(fbp)", "v(xloop.sel_pfd)", "v(vc)", "v(early)"]
    wave_time, values = waveform.read_wrdata(path, names)
    opened, errors = loop.window_errors(wave_time, values["v(refd)"], values["v(fbp)"], values["v(xloop.sel_pfd)"])

    # sample the loop capacitor and the sampler half a reference period after each window
    probe = opened + oscillator.T_REF / 2
    keep = probe < wave_time[-1]
    opened, errors, probe = opened[keep], errors[keep], probe[keep]
    charge = np.interp(probe, wave_time, values["v(vc)"])
    early = np.interp(probe, wave_time, values["v(early)"]) > 0.9
    steps = np.diff(charge)
    e_step = errors[1:]
    early_step = early[1:]
    first = opened[0] + 3 * oscillator.T_REF if after is None else after
    good = np.isfinite(e_step) & (opened[1:] > first)
    if good.sum() < 4:
        raise measure.MeasurementError(f"{path}: fewer than four usable cycles")
    slope, intercept = np.polyfit(e_step[good], steps[good], 1)
    if slope <= 0:
        raise measure.MeasurementError(f"{path}: pump charge does not rise with the error (slope {slope:.3g})")
    zero_charge = -intercept / slope

    # the sampler flips between the last early and the first late cycle, ordered by error
    order = np.argsort(e_step[good])
    e_sorted, early_sorted = e_step[good][order], early_step[good][order]
    if early_sorted.all() or not early_sorted.any():
        raise measure.MeasurementError(f"{path}: the sampler never flips over the ramp")
    flips = [k for k in range(len(e_sorted) - 1) if early_sorted[k] and not early_sorted[k + 1]]
    if not flips:
        raise measure.MeasurementError(f"{path}: the sampler's sign is not monotonic in the error")
    k = flips[0]
    zero_sampler = 0.5 * (e_sorted[k] + e_sorted[k + 1])
    return zero_charge - zero_sampler, zero_sampler


TRIM_STEP = 3
COARSE_SPAN = 80e-12
COARSE_WINDOWS = 9
FINE_SPAN = 16e-12
FINE_WINDOWS = 7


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


def trim_decks(header, netlist, codes, errors, pump):
    """Trim decks at each code over the same errors: (text, name) and the ramp's start."""
    decks, start = [], None
    for code in codes:
        body, start = trim_body(code, errors, pump)
        name = f"trim_{code:+d}".replace("+", "p").replace("-", "m")
        decks.append((spice.deck(f"trim {code}", header, netlist, body.replace("trim.txt", f"{name}.txt")), name))
    return decks, start


def search_trim(header, netlist, folder, pump):
    """Trim code from the loop and the replicas alone: a wide ramp at trim 0 gives the first guess
    and the sampler's zero, then two narrow ramps about that zero side by side, at codes either
    side of the guess."""
    errors = trim_errors(0.0, COARSE_SPAN, COARSE_WINDOWS)
    decks, start = trim_decks(header, netlist, [0], errors, pump)
    spice.run_many(decks, folder, hsa=False)
    first, sampler = trim_offset(os.path.join(folder, f"{decks[0][1]}.txt"), after=start)
    print(f"lock: trim +0 leaves {first * 1e12:+.1f} ps on the wide ramp, sampler's zero at {sampler * 1e12:+.1f} ps",
          file=sys.stderr)

    # a step of trim lowers the offset by about TRIM_LSB; the narrow ramps are centred on the
    # sampler's zero, in the errors as set, which the replicas shift by a constant
    guess = min(max(int(round(first / TRIM_LSB)), TRIM_RANGE[0] + TRIM_STEP), TRIM_RANGE[1] - TRIM_STEP)
    codes = (guess - TRIM_STEP, guess + TRIM_STEP)
    shift = measured_shift(os.path.join(folder, f"{decks[0][1]}.txt"), errors)
    decks, start = trim_decks(header, netlist, codes, trim_errors(sampler - shift, FINE_SPAN, FINE_WINDOWS), pump)
    spice.run_many(decks, folder, hsa=False)
    points = []
    for (_, name), code in zip(decks, codes):
        offset, sampler = trim_offset(os.path.join(folder, f"{name}.txt"), after=start)
        print(f"lock: trim {code:+d} leaves {offset * 1e12:+.1f} ps on the narrow ramp, "
              f"sampler's zero at {sampler * 1e12:+.1f} ps", file=sys.stderr)
        points.append((code, offset))
    return trim_code(points)


SHIFT_LIMIT = 100e-12


def measured_shift(path, errors):
    """Median of the detector's error less the error set on xp, over the windows of a trim run."""
    wave_time, values = waveform.read_wrdata(path, ["v(refd)", "v(fbp)", "v(xloop.sel_pfd)"])
    _, measured = loop.window_errors(wave_time, values["v(refd)"], values["v(fbp)"], values["v(xloop.sel_pfd)"])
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


# The probe starts as the lock run does, with en rising at EN_AT, and needs sixteen cycles: vmid
# then settles from its precharge over about ten windows, and at ss the ring takes about eight
# windows to come into its window. Started with en high at the operating point, vmid starts
# settled, but at ss the ring never came into its window (doc/design_notes.rst).
PROBE_CYCLES = 16
PROBE_LEVEL = 1.0
PROBE_WINDOWS = 4
PROBE_START = 4


def probe_error(path):
    """Median error of the probe's last windows, in seconds, once the core's start has settled."""
    names = ["v(xcore.refd)", "v(xcore.fbp)", "v(xcore.xloop.sel_wide)"]
    wave_time, values = waveform.read_wrdata(path, names)
    _, errors = loop.window_errors(wave_time, values["v(xcore.refd)"], values["v(xcore.fbp)"],
                                   values["v(xcore.xloop.sel_wide)"])
    later = errors[-PROBE_WINDOWS:]
    if len(errors) < PROBE_START + PROBE_WINDOWS or not np.all(np.isfinite(later)):
        raise measure.MeasurementError(f"{path}: the probe lost the reference in its windows")
    return float(np.median(later))


def lock_level(level, error, error_per_volt):
    """vc at which the core's error is zero, from a probe on the fast side and the ring's error a volt."""
    if error >= 0:
        raise measure.MeasurementError(f"the core runs slow at the probe's {level:.3f} V ({error * 1e12:+.0f} ps); "
                                       "lock lies above it")
    if error_per_volt >= 0:
        raise measure.MeasurementError(f"the ring does not speed up with vc ({error_per_volt * 1e12:+.0f} ps/V)")
    return level - error / error_per_volt


def lock_body(band, fine, trim, vc_start, pump_ic, cycles=CYCLES, detector=True):
    """The core from preset codes with vc off lock, run for a fixed count of reference cycles.

    With the detector left unarmed, vc holds its start and the run is a probe of the error."""
    start = 2e-9
    stop = start + cycles * oscillator.T_REF
    cp_en = stimulus.logic_step("cp_en", CP_AT, 0, 1) if detector else stimulus.logic_pin("cp_en", 0)
    record = ("wrdata lock.txt v(clk_out) v(xcore.refd) v(xcore.fbp) v(xcore.xloop.sel_pfd) v(xcore.vc) v(early) i(vsup)"
              if detector else "wrdata probe.txt v(xcore.refd) v(xcore.fbp) v(xcore.xloop.sel_wide) v(xcore.vc)")
    lines = [
        f".param band={band} fine={fine} trim={trim}",
        stimulus.supply(),
        stimulus.reference(node="ref_in", delay=f"{start:.4e}"),
        stimulus.code("band", 4),
        stimulus.code("fine", 10),
        stimulus.signed_code("trim", 5),
        stimulus.code("trim_u", 5, pins=["trim0", "trim1", "trim2", "trim3", "trim4"]),
        "* the ring halts in its window while en is low, waits for the first reference",
        "* edge after en rises, and the pump starts once that edge has realigned it",
        stimulus.logic_step("en", EN_AT, 0, 1),
        stimulus.logic_pin("stby", 0),
        stimulus.logic_pin("stby_ack", 0),
        stimulus.logic_pin("arm", 1),
        cp_en,
        stimulus.logic_pin("preset", 0),
        stimulus.logic_pin("comp_en", 1),
        stimulus.logic_pin("bias_en", 1),
        stimulus.logic_pin("out_en", 1),
        "xcore ref_in en stby stby_ack arm cp_en preset comp_en bias_en out_en",
        "+ band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0",
        "+ trim4 trim3 trim2 trim1 trim0 clk_out clk80 ref early seen above below vdd 0 mocrel_core",
        "* output pin and the logic's inputs",
        "cload clk_out 0 1p",
        "clogic clk80 0 40f",
        oscillator.ring_start("xcore." + oscillator.RING) + f" v(xcore.vc)={vc_start:.4f} "
        + " ".join(f"v(xcore.xloop.xcp.{node})={value:.5f}" for node, value in pump_ic.items()),
        ".options method=trap klu",
        f".tran 31p {stop:.4e}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        record,
        "rusage all", ".endc",
    ]
    return "\n".join(lines), start


def analyse(path, start):
    """Per-cycle error, lock, jitter, duty and power of the held cycles."""
    names = ["v(clk_out)", "v(xcore.refd)", "v(xcore.fbp)", "v(xcore.xloop.sel_pfd)", "v(xcore.vc)", "v(early)", "i(vsup)"]
    wave_time, values = waveform.read_wrdata(path, names)
    opened, errors = loop.window_errors(wave_time, values["v(xcore.refd)"], values["v(xcore.fbp)"],
                                       values["v(xcore.xloop.sel_pfd)"])
    if len(errors) < HELD + 4:
        raise measure.MeasurementError(f"{path}: only {len(errors)} windows")
    held_errors = errors[-HELD:]
    held_start = opened[-HELD]
    held_stop = held_start + HELD * oscillator.T_REF
    if held_stop > wave_time[-1]:
        held_start -= held_stop - wave_time[-1]
        held_stop = wave_time[-1]
    finite = np.nan_to_num(errors, nan=1.0)
    settled = measure.lock_reached(finite, LOCK_TOLERANCE, HELD)
    locked = measure.locked(finite, LOCK_TOLERANCE, HELD)

    # output clock over the held cycles
    rises = measure.edges(wave_time, values["v(clk_out)"], 0.9, "rise")
    rises = rises[(rises >= held_start) & (rises <= held_stop)]
    if len(rises) < 8 * HELD - 2:
        raise measure.MeasurementError(f"{path}: {len(rises)} output edges in the held cycles")
    jitter = measure.peak_to_peak(measure.tie(rises))
    mean_period = float(np.mean(measure.periods(rises)))
    if abs(mean_period - oscillator.T_REF / 8) > 1e-12:
        locked = 0
    held = (wave_time >= held_start) & (wave_time <= held_stop)
    duty = measure.duty_cycles(wave_time[held], values["v(clk_out)"][held], 0.9)
    vdd = oscillator.supply_volts()
    power = measure.average_power(wave_time, -values["i(vsup)"], vdd, held_start, held_stop)
    return {
        "opened": opened, "errors": errors, "settled": settled, "locked": locked, "jitter": jitter,
        "period": mean_period, "duty": duty, "power": power, "wave_time": wave_time, "vc": values["v(xcore.vc)"],
        "held_start": held_start,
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
    bottom.set_ylabel("error e (ps)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    path = os.path.join(folder, "lock.png")
    figure.savefig(path)
    return path


def probe(header, netlist, folder, band, fine, pump):
    """Error of the whole core with its detector unarmed and vc held at the probe's level."""
    body, _ = lock_body(band, fine, 0, PROBE_LEVEL, pump, cycles=PROBE_CYCLES, detector=False)
    spice.run(spice.deck("probe", header, netlist, body), folder, "probe")
    return probe_error(os.path.join(folder, "probe.txt"))


def setup(header, netlist, folder):
    """Preset codes, pump levels, trim code and lock point from the small decks, side by side."""
    began = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=5) as pool:
        # the pump's reference settles in a run of its own while the preset band map runs, so
        # that the later runs need not wait for it
        pump_run = pool.submit(spice.run, spice.deck("pump", header, netlist, pump_body()), folder, "pump", (), True)
        preset_run = pool.submit(preset, header, netlist, folder)
        pump_run.result()
        pump = pump_levels(os.path.join(folder, "pump.txt"))
        print("lock: pump reference settles at " + ", ".join(f"{k} {v:.4f} V" for k, v in pump.items()),
              file=sys.stderr)

        # the loop with the replicas alone finds its offset trim, which needs no ring; once the
        # preset is known, the whole core with its detector unarmed shows its error at one level
        # of vc, and the ring path its error a volt
        trim_run = pool.submit(search_trim, header, netlist, folder, pump)
        band, fine = preset_run.result()
        print(f"lock: preset band {band}, fine {fine}", file=sys.stderr)
        core_run = pool.submit(probe, header, netlist, folder, band, fine, pump)
        gain_run = pool.submit(ring_gain, header, netlist, folder, band, fine)
        trim, residual = trim_run.result()
        gain = gain_run.result()
        error = core_run.result()
    vc_lock = lock_level(PROBE_LEVEL, error, gain)
    seconds = time.monotonic() - began
    print(f"lock: core at vc {PROBE_LEVEL:.3f} V runs {error * 1e12:+.1f} ps a cycle, ring path {gain * 1e9:.2f} ps/mV",
          file=sys.stderr)
    print(f"lock: trim {trim:+d}, open-loop residual {residual * 1e12:+.1f} ps, lock near vc {vc_lock:.4f} V",
          file=sys.stderr)
    print(f"lock: set-up took {seconds:.0f} s", file=sys.stderr)
    return {"band": band, "fine": fine, "pump": pump, "trim": trim, "residual": residual, "gain": gain,
            "error": error, "vc_lock": vc_lock, "seconds": seconds}


def main():
    header, netlist, folder = spice.environment()
    found = setup(header, netlist, folder)
    band, fine, trim, residual = found["band"], found["fine"], found["trim"], found["residual"]
    pump, vc_lock = found["pump"], found["vc_lock"]

    # whole core from vc 60 mV above lock
    body, t0 = lock_body(band, fine, trim, vc_lock + VC_OFFSET, pump)
    result = spice.run(spice.deck("lock", header, netlist, body), folder, "lock")
    figures = analyse(os.path.join(folder, "lock.txt"), t0)
    plot(figures, folder)
    for index, error in enumerate(figures["errors"]):
        print(f"lock: cycle {index:2d} e {error * 1e12:+8.1f} ps", file=sys.stderr)

    print(f"locked = {figures['locked']}")
    print(f"settle_cycles = {figures['settled'] if figures['settled'] is not None else -1}")
    print(f"held_error_ps = {float(np.mean(figures['errors'][-HELD:])) * 1e12:.2f}")
    print(f"dj_pp_ps = {figures['jitter'] * 1e12:.2f}")
    print(f"power_mw = {figures['power'] * 1e3:.3f}")
    print(f"duty_min_pct = {float(np.min(figures['duty'])):.2f}")
    print(f"duty_max_pct = {float(np.max(figures['duty'])):.2f}")
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"trim = {trim}")
    print(f"trim_residual_open_ps = {residual * 1e12:.2f}")
    print(f"vc_start_v = {vc_lock + VC_OFFSET:.4f}")
    print(f"vc_end_v = {float(figures['vc'][-1]):.4f}")
    print(f"ms_per_step = {result.ms_per_step():.2f}")
    print(f"lock_steps = {int(result.points)}")
    print(f"lock_run_s = {result.seconds:.0f}")
    print(f"setup_s = {found['seconds']:.0f}")
    print(f"ring_gain_ps_per_mv = {found['gain'] * 1e9:.3f}")
    print(f"probe_error_ps = {found['error'] * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasurementError, waveform.WaveformError) as error:
        print(f"lock: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        usage.report()
