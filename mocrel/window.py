"""Detector window against the detector's pulses, on the ring path and the loop."""

import os
import sys

import numpy as np

from mocrel import measure, oscillator, spice, stimulus, usage, waveform

# the lock bench's preset band and fine code at each corner (CI of 583b98e)
PRESETS = {"tt": (1, 656), "ss": (2, 688), "ff": (1, 249)}
# the logic's gain code out of reset; the window reads the detector's pulses, not the pump's charge
RESET_GAIN = 3
RUN_AT = 16e-9
# reference edges moved against the ring's own grid, so that the windows see errors of about
# +-100 and +-50 ps
SHIFTS = (0.0, 0.0, 100e-12, 0.0, -100e-12, 0.0, 50e-12, 0.0, -50e-12, 0.0)
SEL_PFD = "v(xloop.sel_pfd)"
UP = "v(xloop.up)"
DN = "v(xloop.dn)"
VECTORS = ["v(ref)", SEL_PFD, UP, DN]


def body(band, fine, period):
    """The ring path and the replicas driving the loop's detector, vc held, with reference edges
    set off from the ring's grid by SHIFTS."""
    fixture = oscillator.ring_fixture(arm="1", ref_low=False, run=stimulus.logic_step("run", RUN_AT, 0, 1))
    # the loop's own inputs load the replicas, sel and clk80 here
    for line in oscillator.detector_loads() + ["cclk80 clk80 0 60f", "csel sel 0 15f"]:
        if line not in fixture:
            raise spice.SpiceError(f"ring fixture has no line '{line}'")
        fixture = fixture.replace(line + "\n", "")
    start = RUN_AT + 3e-9
    times = [start + cycle * 8 * period + shift for cycle, shift in enumerate(SHIFTS)]
    stop = times[-1] + 4 * period
    lines = [
        f".param band={band} fine={fine} vcv=0.9 trim=0 gain={RESET_GAIN}",
        fixture,
        stimulus.code("trim", 5),
        stimulus.code("gain", 3),
        stimulus.logic_pin("cp_en", 1),
        stimulus.logic_pin("preset", 0),
        stimulus.logic_pin("level1", 0),
        stimulus.logic_pin("level0", 0),
        stimulus.logic_pin("comp_en", 1),
        stimulus.logic_pin("ladder_en", 1),
        "xloop refd fbp sel clk80 cp_en bias_en trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0 preset",
        "+ level1 level0 comp_en ladder_en vc vmid early above below vdd 0 loop",
        "clogic clk80 0 40f",
        stimulus.reference_edges(times, node="ref_in", width=4 * period),
        ".options method=trap klu",
        f".tran 15.6p {stop:.4e}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata window.txt " + " ".join(VECTORS), "rusage all", ".endc",
    ]
    return "\n".join(lines)


def armed_body(band, fine):
    """The armed ring path restarted by one reference edge, then running on its timeouts."""
    start = RUN_AT + 3e-9
    lines = [
        f".param band={band} fine={fine} vcv=0.9",
        oscillator.ring_fixture(arm="1", ref_low=False, run=stimulus.logic_step("run", RUN_AT, 0, 1)),
        stimulus.reference_edges([start, start + 40e-9], node="ref_in", width=6e-9),
        ".options method=trap klu",
        f".tran 15.6p {start + 30e-9:.4e}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata armed.txt v(xpath.ckp)", "rusage all", ".endc",
    ]
    return "\n".join(lines), start


def armed_period(wave_time, ckp, start, level):
    """The ring's period between its windows: the median interval of ckp's falls after start."""
    falls = measure.edges(wave_time, ckp, level, "fall")
    falls = falls[falls > start]
    if len(falls) < 9:
        raise measure.MeasurementError(f"only {len(falls)} ring edges after the reference edge")
    return float(np.median(np.diff(falls)))


def margins(wave_time, ref, window, up, dn, level, span=3e-9):
    """For each rising reference edge: the window's fall less the later of the falls of up and dn
    (seconds), with the edge's time.

    A pulse that the window cut falls just after the window does, so its margin is negative. Each
    pulse must fall within span of its reference edge."""
    refs = measure.edges(wave_time, ref, level, "rise")
    closes = measure.edges(wave_time, window, level, "fall")
    up_falls = measure.edges(wave_time, up, level, "fall")
    dn_falls = measure.edges(wave_time, dn, level, "fall")
    if len(refs) == 0:
        raise measure.MeasurementError("no reference edge")
    result = []
    for edge in refs:
        close = closes[(closes > edge) & (closes < edge + span)]
        if len(close) == 0:
            raise measure.MeasurementError(f"the window does not close within {span * 1e9:.1f} ns of the "
                                           f"reference edge at {edge * 1e9:.3f} ns")
        ends = []
        for name, falls in (("up", up_falls), ("dn", dn_falls)):
            inside = falls[(falls > edge - span) & (falls < close[0] + span)]
            if len(inside) == 0:
                raise measure.MeasurementError(f"no {name} pulse about the reference edge at {edge * 1e9:.3f} ns")
            ends.append(inside[np.argmin(np.abs(inside - close[0]))])
        result.append((float(edge), float(close[0] - max(ends))))
    return result


def main():
    header, netlist, folder = spice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in PRESETS:
        raise spice.SpiceError(f"no preset for corner '{corner}'")
    band, fine = PRESETS[corner]

    # measure the armed ring's own period at the preset
    # The armed ring ran 4 % slower than the free-running one at tt, so a reference grid of eight
    # free periods fell behind the earliest-restart gate and every window timed out.
    print(f"window: armed ring's period at band {band}, fine {fine}", file=sys.stderr)
    level = oscillator.supply_volts() / 2
    text, start = armed_body(band, fine)
    spice.run(spice.deck("armed ring", header, netlist, text), folder, "armed")
    wave_time, values = waveform.read_wrdata(os.path.join(folder, "armed.txt"), ["v(xpath.ckp)"])
    period = armed_period(wave_time, values["v(xpath.ckp)"], start, level)
    print(f"window: period {period * 1e12:.1f} ps", file=sys.stderr)

    # run the detector's windows
    print("window: detector windows", file=sys.stderr)
    result = spice.run(spice.deck("detector window", header, netlist, body(band, fine, period)), folder, "window")
    wave_time, values = waveform.read_wrdata(os.path.join(folder, "window.txt"), VECTORS)
    found = margins(wave_time, values["v(ref)"], values[SEL_PFD], values[UP], values[DN], level)
    for edge, margin in found:
        print(f"window: reference at {edge * 1e9:8.3f} ns, window closes {margin * 1e12:6.1f} ps after "
              "the later pulse", file=sys.stderr)
    print(f"window_period_ps = {period * 1e12:.1f}")
    print(f"window_margin_ps = {min(margin for _, margin in found) * 1e12:.1f}")
    print(f"window_ms_per_step = {result.ms_per_step():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasurementError, waveform.WaveformError) as error:
        print(f"window: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        usage.report()
