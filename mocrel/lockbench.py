"""Lock bench: the whole transistor core from preset codes, 60 mV off lock, at one corner."""

import concurrent.futures
import os
import sys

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
TRIM_CYCLES = 11
RAMP = 0.05
TRIM_CENTRE = 0.87


def find_band(header, netlist, folder):
    """Band by bisection at fine 512 and vc 0.9 V, then the fine code that puts 640 MHz at vc 0.9 V."""
    low, high = 0, oscillator.BANDS - 1
    tried = {}
    for step in range(5):
        band = (low + high) // 2
        (freq,), _ = oscillator.measure_points([(band, 512, 0.9)], folder, f"band_{step}", header, netlist)
        tried[band] = freq
        print(f"lock: band {band} at fine 512 runs at {freq / 1e6:.1f} MHz", file=sys.stderr)
        if freq < oscillator.F_OUT:
            low = band + 1
        else:
            high = band - 1
        if low > high:
            break
    band = min(tried, key=lambda key: abs(tried[key] - oscillator.F_OUT))
    for attempt in range(3):
        (f_low, f_high), _ = oscillator.measure_points(
            [(band, 0, 0.9), (band, oscillator.FINE_MAX, 0.9)], folder, f"fine_{attempt}", header, netlist)
        if f_low > oscillator.F_OUT and band > 0:
            band -= 1
        elif f_high < oscillator.F_OUT and band < oscillator.BANDS - 1:
            band += 1
        else:
            break
    fine = int(round(oscillator.FINE_MAX * (oscillator.F_OUT - f_low) / (f_high - f_low)))
    if not 0 <= fine <= oscillator.FINE_MAX:
        raise measure.MeasurementError(f"640 MHz lies outside band {band} ({f_low / 1e6:.1f} to {f_high / 1e6:.1f} MHz)")
    return band, fine


PUMP_NODES = ("o", "s")


def trim_body(band, fine, trim, centre, pump_ic, span=RAMP):
    """Open-loop deck: the ring's vc ramps through lock while the pump charges its own capacitor.

    The pump's reference starts from its settled levels. The ring halts in its window while run
    is low, waits for the next reference edge after run rises, and only then is the detector armed."""
    start = 2e-9
    run_at = EN_AT
    arm_at = run_at + 1.2 * oscillator.T_REF
    ramp_start = arm_at + 2 * oscillator.T_REF
    stop = arm_at + TRIM_CYCLES * oscillator.T_REF
    run = stimulus.logic_step("run", run_at, 0, 1)
    fixture = oscillator.ring_fixture(vc="0.9", arm="1", ref_low=False, run=run)
    # ramp from a fast ring down through lock, because a slow ring keeps its realignment only
    # within the earliest-restart margin, about 62 ps a cycle
    high, low = centre + span, centre - 0.6 * span
    ramp = f"vvc vc 0 pwl(0 {high:.5f} {ramp_start:.4e} {high:.5f} {stop:.4e} {low:.5f})"
    lines = [
        f".param band={band} fine={fine} trim={trim}",
        fixture.replace("vvc vc 0 {0.9}", ramp),
        stimulus.reference(node="ref_in", delay=f"{start:.4e}"),
        stimulus.signed_code("trim", 5),
        stimulus.code("trim_u", 5, pins=["trim0", "trim1", "trim2", "trim3", "trim4"]),
        stimulus.logic_pin("pump_en", 1),
        stimulus.logic_step("pfd_en", arm_at, 0, 1),
        stimulus.logic_step("preset", arm_at, 1, 0),
        "xrefbuf ref_in stop ref refb vdd 0 refbuf",
        stimulus.logic_pin("stop", 0),
        "* the detector's window as the core makes it: sel stretched, armed by pfd_en",
        "xseld sel 0 0 vdd vdd sel_late sky130_fd_sc_hd__clkdlybuf4s50_1",
        "xselo sel sel_late 0 0 vdd vdd sel_wide sky130_fd_sc_hd__or2_1",
        "xselg sel_wide pfd_en 0 0 vdd vdd sel_pfd sky130_fd_sc_hd__and2_1",
        "xpfd refd fbp sel_pfd up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 pump_en clk80 vmid vq vdd 0 chargepump",
        "xcap vq vmid preset vdd 0 loopcap",
        "xsamp refd fbp early vdd 0 sampler",
    ]
    lines.append(".ic " + " ".join(f"v(xcp.{node})={value:.5f}" for node, value in pump_ic.items()))
    lines += [
        ".options method=trap klu",
        f".tran 31p {stop:.4e}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata trim.txt v(refd) v(fbp) v(sel_pfd) v(vq) v(early) v(vc) "
        + " ".join(f"v(xcp.{node})" for node in PUMP_NODES),
        "rusage all", ".endc",
    ]
    text = "\n".join(lines).replace("cdet_refd refd 0 6f", "").replace("cdet_fbp fbp 0 6f", "")
    return text, ramp_start


PUMP_RUN = 1.0e-6


def pump_body():
    """The pump alone with clk80 running and no detector pulses, long enough for its reference to settle."""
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
        ".options method=trap klu",
        f".tran 50p {PUMP_RUN:.4e}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata pump.txt " + " ".join(f"v(xcp.{node})" for node in PUMP_NODES),
        "rusage all", ".endc",
    ])


def pump_levels(path):
    """Settled levels of the pump reference's integrator at the end of a trim run."""
    names = [f"v(xcp.{node})" for node in PUMP_NODES]
    wave_time, values = waveform.read_wrdata(path, names)
    last = wave_time >= wave_time[-1] - oscillator.T_REF
    return {node: float(np.mean(values[f"v(xcp.{node})"][last])) for node in PUMP_NODES}


def trim_offset(path, after=None):
    """Phase at which the pump's net charge is zero, less the phase at which the sampler flips.

    Only windows after `after` (seconds) count; by default those from the fourth window on."""
    names = ["v(refd)", "v(fbp)", "v(sel_pfd)", "v(vq)", "v(early)"]
    with open(path) as handle:
        has_vc = "v(vc)" in handle.readline()
    wave_time, values = waveform.read_wrdata(path, names + (["v(vc)"] if has_vc else []))
    opened, errors = loop.window_errors(wave_time, values["v(refd)"], values["v(fbp)"], values["v(sel_pfd)"])

    # sample the pump capacitor and the sampler half a reference period after each window
    probe = opened + oscillator.T_REF / 2
    keep = probe < wave_time[-1]
    opened, errors, probe = opened[keep], errors[keep], probe[keep]
    charge = np.interp(probe, wave_time, values["v(vq)"])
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
    if has_vc:
        # vc at the sampler's zero and the ring's error a volt, from the cycles on the fast side,
        # where the reference restarts the ring in full
        fast = good & (e_step < 20e-12)
        if fast.sum() < 3:
            raise measure.MeasurementError(f"{path}: fewer than three cycles on the fast side")
        ring_vc = np.interp(opened[1:][fast], wave_time, values["v(vc)"])
        error_per_volt, error_at_zero = np.polyfit(ring_vc, e_step[fast], 1)
        trim_offset.vc_at_zero = (zero_sampler - error_at_zero) / error_per_volt
        trim_offset.error_per_volt = error_per_volt
    return zero_charge - zero_sampler, zero_sampler


TRIM_STEP = 3
FINE_RAMP = 0.007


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


def coarse_trim(header, netlist, folder, band, fine, pump):
    """Offset at trim 0 from a wide ramp: the first guess, the vc at lock and the error a volt."""
    body, ramp_start = trim_body(band, fine, 0, TRIM_CENTRE, pump)
    spice.run(spice.deck("trim 0", header, netlist, body.replace("trim.txt", "trim_0.txt")), folder, "trim_0")
    offset, _ = trim_offset(os.path.join(folder, "trim_0.txt"), after=ramp_start)
    print(f"lock: trim 0 leaves {offset * 1e12:+.1f} ps on the wide ramp", file=sys.stderr)
    return offset, trim_offset.vc_at_zero, trim_offset.error_per_volt


def fine_trim(header, netlist, folder, band, fine, pump, first, centre):
    """Trim code from two narrow ramps side by side, at codes either side of the first guess."""
    # a step of trim lowers the offset by about TRIM_LSB
    guess = min(max(int(round(first / TRIM_LSB)), TRIM_RANGE[0] + TRIM_STEP), TRIM_RANGE[1] - TRIM_STEP)
    codes = (guess - TRIM_STEP, guess + TRIM_STEP)
    decks, starts = [], []
    for code in codes:
        body, ramp_start = trim_body(band, fine, code, centre, pump, span=FINE_RAMP)
        name = f"trim_{code:+d}".replace("+", "p").replace("-", "m")
        decks.append((spice.deck(f"trim {code}", header, netlist, body.replace("trim.txt", f"{name}.txt")), name))
        starts.append(ramp_start)
    spice.run_many(decks, folder)
    points = []
    for (_, name), code, ramp_start in zip(decks, codes, starts):
        offset, sampler = trim_offset(os.path.join(folder, f"{name}.txt"), after=ramp_start)
        print(f"lock: trim {code:+d} leaves {offset * 1e12:+.1f} ps on the narrow ramp, "
              f"sampler's zero at {sampler * 1e12:+.1f} ps", file=sys.stderr)
        points.append((code, offset))
    return trim_code(points)


PROBE_CYCLES = 16
PROBE_LEVEL = 1.0
PROBE_WINDOWS = 4


def probe_error(path):
    """Median error of the probe's last windows, in seconds, once the core's start has settled."""
    names = ["v(xcore.refd)", "v(xcore.fbp)", "v(xcore.sel_wide)"]
    wave_time, values = waveform.read_wrdata(path, names)
    _, errors = loop.window_errors(wave_time, values["v(xcore.refd)"], values["v(xcore.fbp)"],
                                   values["v(xcore.sel_wide)"])
    later = errors[-PROBE_WINDOWS:]
    if len(errors) < 2 * PROBE_WINDOWS or not np.all(np.isfinite(later)):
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
    record = ("wrdata lock.txt v(clk_out) v(xcore.refd) v(xcore.fbp) v(xcore.sel_pfd) v(xcore.vc) v(early) i(vsup)"
              if detector else "wrdata probe.txt v(xcore.refd) v(xcore.fbp) v(xcore.sel_wide) v(xcore.vc)")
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
        oscillator.ring_start("xcore.xring") + f" v(xcore.vc)={vc_start:.4f} "
        + " ".join(f"v(xcore.xcp.{node})={value:.5f}" for node, value in pump_ic.items()),
        ".options method=trap klu",
        f".tran 31p {stop:.4e}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        record,
        "rusage all", ".endc",
    ]
    return "\n".join(lines), start


def analyse(path, start):
    """Per-cycle error, lock, jitter, duty and power of the held cycles."""
    names = ["v(clk_out)", "v(xcore.refd)", "v(xcore.fbp)", "v(xcore.sel_pfd)", "v(xcore.vc)", "v(early)", "i(vsup)"]
    wave_time, values = waveform.read_wrdata(path, names)
    opened, errors = loop.window_errors(wave_time, values["v(xcore.refd)"], values["v(xcore.fbp)"],
                                       values["v(xcore.sel_pfd)"])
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


def probe(header, netlist, folder, band, fine, pump, core):
    """Error of the whole core with its detector unarmed and vc held at the probe's level."""
    body, _ = lock_body(band, fine, 0, PROBE_LEVEL, pump, cycles=PROBE_CYCLES, detector=False)
    spice.run(spice.deck("probe", header, netlist, body, includes=[core]), folder, "probe")
    return probe_error(os.path.join(folder, "probe.txt"))


def main():
    header, netlist, folder = spice.environment()

    # preset band and fine code from the band map at this corner, while the pump's reference
    # settles in a run of its own, so that the loop runs need not wait for it
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        pump_run = pool.submit(spice.run, spice.deck("pump", header, netlist, pump_body()), folder, "pump")
        band, fine = find_band(header, netlist, folder)
        pump_run.result()
    print(f"lock: preset band {band}, fine {fine}", file=sys.stderr)
    pump = pump_levels(os.path.join(folder, "pump.txt"))
    print("lock: pump reference settles at " + ", ".join(f"{k} {v:.4f} V" for k, v in pump.items()), file=sys.stderr)

    # offset trim on the detector, pump, capacitor, sampler and the ring's replica path: a wide
    # ramp first, while the whole core with its detector unarmed shows its error at one level
    # of vc, then two narrow ramps side by side
    core = os.path.join(os.getcwd(), "analog", "mocrel_core.sp")
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        core_run = pool.submit(probe, header, netlist, folder, band, fine, pump, core)
        first, centre, error_per_volt = coarse_trim(header, netlist, folder, band, fine, pump)
        trim, residual = fine_trim(header, netlist, folder, band, fine, pump, first, centre)
        error = core_run.result()
    vc_lock = lock_level(PROBE_LEVEL, error, error_per_volt)
    print(f"lock: core at vc {PROBE_LEVEL:.3f} V runs {error * 1e12:+.1f} ps a cycle, "
          f"{error_per_volt * 1e9:.2f} ps/mV", file=sys.stderr)
    print(f"lock: trim {trim:+d}, open-loop residual {residual * 1e12:+.1f} ps, lock near vc {vc_lock:.4f} V",
          file=sys.stderr)

    # whole core from vc 60 mV above lock
    body, t0 = lock_body(band, fine, trim, vc_lock + VC_OFFSET, pump)
    result = spice.run(spice.deck("lock", header, netlist, body, includes=[core]), folder, "lock")
    figures = analyse(os.path.join(folder, "lock.txt"), t0)
    plot(figures, folder)
    for index, error in enumerate(figures["errors"]):
        print(f"lock: cycle {index:2d} e {error * 1e12:+8.1f} ps", file=sys.stderr)

    print(f"locked = {figures['locked']}")
    print(f"settle_cycles = {figures['settled'] if figures['settled'] is not None else -1}")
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


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasurementError, waveform.WaveformError) as error:
        print(f"lock: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        usage.report()
