"""Lock bench: the whole transistor core from preset codes, 60 mV off lock, at one corner."""

import os
import sys
import time

import numpy as np

from mocrel import loop, measure, oscillator, spice, stimulus, waveform

VC_OFFSET = 0.06
CYCLES = 40
EN_AT = 20e-9
CP_AT = 31e-9
HELD = 16
LOCK_TOLERANCE = 10e-12
TRIM_LSB = 2e-12
TRIM_RANGE = (-16, 15)
TRIM_CYCLES = 11
RAMP = 0.06
FINE_RAMP = 0.007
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
    ramp = f"vvc vc 0 pwl(0 {centre - span:.5f} {ramp_start:.4e} {centre - span:.5f} {stop:.4e} {centre + span:.5f})"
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
        f".tran 15p {stop:.4e}",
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
    refd = measure.edges(wave_time, values["v(refd)"], 0.9, "rise")
    fbp = measure.edges(wave_time, values["v(fbp)"], 0.9, "rise")
    sel_rise = measure.edges(wave_time, values["v(sel_pfd)"], 0.9, "rise")
    sel_fall = measure.edges(wave_time, values["v(sel_pfd)"], 0.9, "fall")
    opened, errors = loop.cycle_errors(refd, fbp, sel_rise, sel_fall)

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
        # vc at which the error crosses the sampler's zero, from a straight fit of e against vc
        ring_vc = np.interp(opened[1:][good], wave_time, values["v(vc)"])
        gain, offset = np.polyfit(e_step[good], ring_vc, 1)
        trim_offset.vc_at_zero = gain * zero_sampler + offset
    return zero_charge - zero_sampler, zero_sampler


def find_trim(header, netlist, folder, band, fine, pump):
    """Offset trim in two open-loop runs: a coarse ramp at trim 0, then a fine one at the first guess."""
    body, ramp_start = trim_body(band, fine, 0, TRIM_CENTRE, pump)
    spice.run(spice.deck("trim 0", header, netlist, body), folder, "trim_0")
    path = os.path.join(folder, "trim.txt")
    first, _ = trim_offset(path, after=ramp_start)
    centre = getattr(trim_offset, "vc_at_zero", TRIM_CENTRE)
    guess = min(max(int(round(-first / TRIM_LSB)), TRIM_RANGE[0]), TRIM_RANGE[1])
    print(f"lock: trim 0 leaves {first * 1e12:+.1f} ps; next trim {guess:+d} near vc {centre:.4f} V", file=sys.stderr)

    body, ramp_start = trim_body(band, fine, guess, centre, pump, span=FINE_RAMP)
    spice.run(spice.deck(f"trim {guess}", header, netlist, body), folder, "trim_1")
    second, _ = trim_offset(path, after=ramp_start)
    print(f"lock: trim {guess:+d} leaves {second * 1e12:+.1f} ps", file=sys.stderr)
    slope = (second - first) / guess if guess else -TRIM_LSB
    if slope >= 0:
        raise measure.MeasurementError("the trim does not move the offset the right way")
    trim = min(max(int(round(guess - second / slope)), TRIM_RANGE[0]), TRIM_RANGE[1])
    return trim, second + slope * (trim - guess), centre


def lock_body(band, fine, trim, vc_start, pump_ic):
    """The core from preset codes with vc off lock, run for a fixed count of reference cycles."""
    start = 2e-9
    stop = start + CYCLES * oscillator.T_REF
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
        stimulus.logic_step("cp_en", CP_AT, 0, 1),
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
        f".tran 15p {stop:.4e}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata lock.txt v(clk_out) v(xcore.refd) v(xcore.fbp) v(xcore.sel_pfd) v(xcore.vc) v(early) i(vsup)",
        "rusage all", ".endc",
    ]
    return "\n".join(lines), start


def analyse(path, start):
    """Per-cycle error, lock, jitter, duty and power of the held cycles."""
    names = ["v(clk_out)", "v(xcore.refd)", "v(xcore.fbp)", "v(xcore.sel_pfd)", "v(xcore.vc)", "v(early)", "i(vsup)"]
    wave_time, values = waveform.read_wrdata(path, names)
    refd = measure.edges(wave_time, values["v(xcore.refd)"], 0.9, "rise")
    fbp = measure.edges(wave_time, values["v(xcore.fbp)"], 0.9, "rise")
    sel_rise = measure.edges(wave_time, values["v(xcore.sel_pfd)"], 0.9, "rise")
    sel_fall = measure.edges(wave_time, values["v(xcore.sel_pfd)"], 0.9, "fall")
    opened, errors = loop.cycle_errors(refd, fbp, sel_rise, sel_fall)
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


def main():
    start = time.monotonic()
    header, netlist, folder = spice.environment()

    # preset band and fine code from the band map at this corner
    band, fine = find_band(header, netlist, folder)
    print(f"lock: preset band {band}, fine {fine}", file=sys.stderr)

    # offset trim on the detector, pump, capacitor, sampler and the ring's replica path
    # settled levels of the pump's reference, so that the loop runs need not wait for it
    spice.run(spice.deck("pump", header, netlist, pump_body()), folder, "pump")
    pump = pump_levels(os.path.join(folder, "pump.txt"))
    print("lock: pump reference settles at " + ", ".join(f"{k} {v:.4f} V" for k, v in pump.items()), file=sys.stderr)

    trim, residual, vc_lock = find_trim(header, netlist, folder, band, fine, pump)
    print(f"lock: trim {trim:+d}, open-loop residual {residual * 1e12:+.1f} ps, lock near vc {vc_lock:.4f} V",
          file=sys.stderr)

    # whole core from vc 60 mV above lock
    body, t0 = lock_body(band, fine, trim, vc_lock + VC_OFFSET, pump)
    result = spice.run(spice.deck("lock", header, netlist, body), folder, "lock")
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
    print(f"ms_per_step = {result.ms_per_step():.2f}")
    print(f"lock_steps = {int(result.points)}")
    print(f"lock_run_s = {result.seconds:.0f}")
    print(f"run_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasurementError, waveform.WaveformError) as error:
        print(f"lock: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
