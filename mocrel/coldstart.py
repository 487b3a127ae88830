"""Cold-start bench: the RTL from reset against the netlists' preset and pump."""

import os
import re
import sys

import numpy as np

from mocrel import logicbench, spice, stimulus, usage, waveform

ROOT = logicbench.ROOT
BENCH = os.path.join(ROOT, "benches", "logic", "coldstart_tb.sv")
TOP = "coldstart_tb"
CODES = range(8)

# ports that the bench can wire, each with its node; the optional groups are wired only where
# a block has every pin of the group
PORTS = {
    "chargepump": {
        "required": ["up", "upb", "dn", "dnb", "trim4", "trim3", "trim2", "trim1", "trim0", "cp_en", "clk80",
                     "vmid", "vc", "vdd", "vss"],
        "optional": {"gain": ["gain2", "gain1", "gain0"]},
    },
    "loopcap": {
        "required": ["vc", "vmid", "preset", "vdd", "vss"],
        "optional": {"levels": ["level1", "level0"], "taps": ["vlow", "vhigh"]},
    },
    "wincomp": {
        "required": ["vc", "clk80", "comp_en", "ladder_en", "vmid", "above", "below", "vdd", "vss"],
        "optional": {"taps": ["vlow", "vhigh"]},
    },
}
NODES = {"vss": "0", "level1": "preset_level1", "level0": "preset_level0"}

# preset deck: levels 1, 2 and 0 in turn, then preset falls and a known current charges vc
SEGMENT = 150e-9
LEVEL_ORDER = (1, 2, 0)
RELEASE = SEGMENT * len(LEVEL_ORDER)
INJECT_START = RELEASE + 20e-9
INJECT_UA = 5.0
CAP_WINDOWS = ((INJECT_START + 15e-9, INJECT_START + 27.5e-9), (INJECT_START + 65e-9, INJECT_START + 77.5e-9))
PRESET_STOP = INJECT_START + 80e-9
PRESET_STEP = 50e-12
SETTLE_TOLERANCE = 1e-3
PERIOD = 12.5e-9
MARGIN = 2.5e-9

# pump deck: after the reference settles with both sources off, up and then dn drive one pulse a
# clk80 cycle, narrow and then wide, into vc held at the preset's mid level
PUMP_SETTLE = 0.7e-6
PULSE_OFFSET = 2e-9
PULSE_WIDTHS = (0.5e-9, 1.5e-9)
TRAIN = 8
TRAINS = (("up", 0), ("up", 1), ("dn", 0), ("dn", 1))
PUMP_STOP = PUMP_SETTLE + len(TRAINS) * TRAIN * PERIOD
PUMP_STEP = 100e-12
PUMP_GUESS = 0.9
PUMP_DRIFT = 0.01

SUMMARY = re.compile(r"^coldstart: result locked (\d) out_en_us (-|[0-9.]+) gain (\d) cal_fail (\d) "
                     r"state (\d+) step (-?\d+)$")


class ColdStartError(RuntimeError):
    """A cold-start run that cannot be built, run or read."""


def subckt_ports(text, name):
    """Ports of one .subckt in a netlist's text, in order, lower case."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = []
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            found.append(words[2:])
    if len(found) != 1:
        raise ColdStartError(f"the netlist has {len(found)} .subckt lines for {name}, not one")
    ports = []
    for token in found[0]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token.lower())
    return ports


def groups(cell, ports):
    """Names of the optional pin groups that a block has; an unknown or missing port fails."""
    known = PORTS[cell]
    expected = set(known["required"]).union(*known["optional"].values())
    unknown = [port for port in ports if port not in expected]
    if unknown:
        raise ColdStartError(f"{cell} has ports the bench does not know: {', '.join(unknown)}")
    missing = [port for port in known["required"] if port not in ports]
    if missing:
        raise ColdStartError(f"{cell} lacks ports {', '.join(missing)}")
    present = set()
    for group, pins in known["optional"].items():
        have = [pin in ports for pin in pins]
        if all(have):
            present.add(group)
        elif any(have):
            raise ColdStartError(f"{cell} has only part of its {group} pins ({', '.join(pins)})")
    return present


def instance(label, cell, ports):
    """An instance line wired by port name."""
    groups(cell, ports)
    return f"{label} " + " ".join(NODES.get(port, port) for port in ports) + f" {cell}"


class Blocks:
    """The three blocks' port lists as the netlist gives them."""

    def __init__(self, text):
        self.ports = {cell: subckt_ports(text, cell) for cell in PORTS}
        self.groups = {cell: groups(cell, ports) for cell, ports in self.ports.items()}
        if "taps" in self.groups["loopcap"] and "taps" not in self.groups["wincomp"]:
            raise ColdStartError("loopcap takes vlow and vhigh but wincomp brings no taps out")
        self.gain = "gain" in self.groups["chargepump"]
        self.levels = "levels" in self.groups["loopcap"]
        self.taps = "taps" in self.groups["wincomp"]

    def line(self, label, cell):
        return instance(label, cell, self.ports[cell])

    def tap_vectors(self):
        """The ladder's edges, on wincomp's own ports or on its inner taps."""
        if self.taps:
            return ["v(vlow)", "v(vhigh)"]
        return ["v(xwc.tapl)", "v(xwc.taph)"]

    def notes(self):
        """Plain lines on what the blocks lack."""
        lines = []
        if not self.gain:
            lines.append("chargepump has no gain pins: every gain code is the same circuit")
        if not self.levels:
            lines.append("loopcap has no level pins: every preset level is the same circuit")
        if not self.taps:
            lines.append("wincomp brings no taps out: the ladder's edges are read on its inner nodes")
        return lines


def clock():
    return "\n".join([
        "* clk80 from a kit clock buffer, 80 MHz",
        "vck ck_src 0 pulse(0 {vdd} 1n 50p 50p 6.2n 12.5n)",
        "xck ck_src 0 0 vdrv vdrv clk80 sky130_fd_sc_hd__clkbuf_2",
    ])


def tail(step, stop, name, vectors):
    return [".options method=trap klu", f".tran {step * 1e12:.1f}p {stop:.4e}", ".control", "run",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt " + " ".join(vectors), "rusage all",
            ".endc"]


def preset_body(blocks):
    """Ladder on and vc preset at each level, then preset low and a known current into vc."""
    lines = [
        stimulus.supply(),
        clock(),
        stimulus.logic_pin("ladder_en", 1),
        stimulus.logic_pin("comp_en", 1),
        stimulus.logic_step("preset", RELEASE, 1, 0),
    ]
    if blocks.levels:
        times = [SEGMENT * index for index in range(len(LEVEL_ORDER))]
        lines.append(stimulus.code_sequence("preset_level", 2, list(LEVEL_ORDER), times,
                                            pins=["preset_level0", "preset_level1"]))
    lines += [
        "* known charge into vc after the release",
        f"iinj 0 vc pulse(0 {INJECT_UA}u {INJECT_START:.6e} 100p 100p 1 2)",
        blocks.line("xwc", "wincomp"),
        blocks.line("xlc", "loopcap"),
        *tail(PRESET_STEP, PRESET_STOP, "preset", ["v(vc)", "v(vmid)", *blocks.tap_vectors()]),
    ]
    return "\n".join(lines)


def train_start(index):
    return PUMP_SETTLE + index * TRAIN * PERIOD


def pulse_edges(side):
    """Rise and fall times of one source's pulses over its narrow and its wide train."""
    rises, falls = [], []
    for index, (name, width) in enumerate(TRAINS):
        if name != side:
            continue
        for cycle in range(TRAIN):
            rise = train_start(index) + cycle * PERIOD + PULSE_OFFSET
            rises.append(rise)
            falls.append(rise + PULSE_WIDTHS[width])
    return rises, falls


def inverted(pin, rises, falls):
    """A pin high but for the listed pulses, through a kit buffer."""
    edge = 50e-12
    points = ["0 {vdd}"]
    for rise, fall in zip(rises, falls):
        points += [f"{rise:.6e} {{vdd}}", f"{rise + edge:.6e} 0", f"{fall:.6e} 0", f"{fall + edge:.6e} {{vdd}}"]
    return "\n".join([f"v_{pin} {pin}_src 0 pwl(" + " ".join(points) + ")",
                      f"x_{pin} {pin}_src 0 0 vdrv vdrv {pin} {stimulus.BUFFER}"])


def pump_body(blocks, code, vmid, level):
    """The pump at one gain code with clk80 running, pulsing into vc held at the preset level.

    A long dn pulse took about 200 ns to settle at tt where up took under 50 ns, and trains of 1
    and 3 ns pulses let the dn current creep by 2 % at ss, so the trains use 0.5 and 1.5 ns."""
    up, dn = pulse_edges("up"), pulse_edges("dn")
    lines = [
        f".param gain={code}",
        ".param trim=0",
        stimulus.supply(),
        clock(),
        stimulus.logic_pin("cp_en", 1),
        stimulus.code("trim", 5),
        stimulus.logic_edges("up", *up),
        inverted("upb", *up),
        stimulus.logic_edges("dn", *dn),
        inverted("dnb", *dn),
    ]
    if blocks.gain:
        lines.append(stimulus.code("gain", 3, pins=["gain0", "gain1", "gain2"]))
    lines += [
        "* vmid and vc held at the preset deck's levels, vc through a current sense",
        f"vvmid vmid 0 {vmid:.6f}",
        f"vheld vheld 0 {level:.6f}",
        "vsense vheld vc 0",
        blocks.line("xcp", "chargepump"),
        # The integrator has no DC path, so it starts at mid-supply rather than where the
        # operating point leaves it.
        f".ic v(xcp.o)={PUMP_GUESS} v(xcp.s)={PUMP_GUESS}",
        *tail(PUMP_STEP, PUMP_STOP, f"pump{code}", ["i(vsense)", "v(vc)"]),
    ]
    return "\n".join(lines)


def window_mean(time, values, start, stop):
    """Time-weighted mean of a waveform over [start, stop]."""
    if stop <= start:
        raise ColdStartError(f"empty window {start:.3e} to {stop:.3e}")
    if len(time) < 2 or time[0] > start or time[-1] < stop:
        raise ColdStartError(f"the waveform does not cover {start:.3e} to {stop:.3e} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2) / (stop - start))


def preset_levels(time, vectors, vc, vmid, low, high):
    """vc at the end of each level's segment, the ladder and vmid, and the capacitance on vc."""
    figures = {}
    names = {1: "preset_low_v", 2: "preset_high_v", 0: "preset_mid_v"}
    for index, level in enumerate(LEVEL_ORDER):
        end = SEGMENT * (index + 1) - MARGIN
        last = window_mean(time, vectors[vc], end - PERIOD, end)
        before = window_mean(time, vectors[vc], end - 2 * PERIOD, end - PERIOD)
        if abs(last - before) > SETTLE_TOLERANCE:
            raise ColdStartError(f"vc moved {1e3 * (last - before):.2f} mV in the last period at level {level}")
        figures[names[level]] = last
    end = RELEASE - MARGIN
    figures["vmid_v"] = window_mean(time, vectors[vmid], end - PERIOD, end)
    figures["ladder_low_v"] = window_mean(time, vectors[low], end - PERIOD, end)
    figures["ladder_high_v"] = window_mean(time, vectors[high], end - PERIOD, end)
    if not figures["ladder_low_v"] < figures["vmid_v"] < figures["ladder_high_v"]:
        raise ColdStartError("the ladder's edges do not enclose vmid")
    (start1, stop1), (start2, stop2) = CAP_WINDOWS
    rise = window_mean(time, vectors[vc], start2, stop2) - window_mean(time, vectors[vc], start1, stop1)
    if rise <= 0:
        raise ColdStartError("vc did not rise under the injected current")
    seconds = (start2 + stop2) / 2 - (start1 + stop1) / 2
    figures["loop_cap_pf"] = INJECT_UA * 1e-6 * seconds / rise * 1e12
    return figures


def pump_currents(time, current):
    """Up and dn currents in uA from the sense source's current over the pulse trains.

    The step in mean current from the narrow to the wide train, over the extra width, gives the
    source's current, and the charge that each pulse injects drops out. The sense source's current
    runs from the held node into vc, so it is negative while up sources current into vc."""
    found = {}
    for side, sign in (("up", -1), ("dn", 1)):
        narrow, wide = [index for index, (name, _) in enumerate(TRAINS) if name == side]
        halves = []
        for first in (TRAIN // 2, 3 * TRAIN // 4):
            means = [window_mean(time, current, train_start(index) + first * PERIOD,
                                 train_start(index) + (first + TRAIN // 4) * PERIOD) for index in (narrow, wide)]
            halves.append(sign * (means[1] - means[0]) * PERIOD / (PULSE_WIDTHS[1] - PULSE_WIDTHS[0]))
        if min(halves) <= 0:
            raise ColdStartError(f"no {side} current into vc")
        if abs(halves[1] - halves[0]) > PUMP_DRIFT * halves[1]:
            raise ColdStartError(f"the {side} current moved {100 * (halves[1] / halves[0] - 1):.2f} % "
                                 "between the halves of its trains (reference not settled)")
        found[side] = halves[1] * 1e6
    return found["up"], found["dn"]


def read(path, names):
    try:
        return waveform.read_wrdata(path, names)
    except waveform.WaveformError as error:
        raise ColdStartError(str(error)) from None


def run(decks, folder):
    """Run decks side by side and say what each cost."""
    print("coldstart: running " + ", ".join(name for _, name in decks), flush=True)
    for result in spice.run_many(decks, folder, hsa=True):
        print(f"coldstart: {os.path.basename(result.log)} took {result.seconds:.0f} s, "
              f"{result.points or 0:.0f} steps", flush=True)


def measure(header, netlist, folder):
    """Preset levels, ladder, capacitance and pump currents at the corner."""
    with open(netlist) as handle:
        blocks = Blocks(handle.read())
    for line in blocks.notes():
        print(f"coldstart: {line}", flush=True)

    # run the preset deck first, since the pump decks hold vc at its level
    text = spice.deck("mocrel cold start: preset levels", header, netlist, preset_body(blocks))
    run([(text, "preset")], folder)
    taps = blocks.tap_vectors()
    time, vectors = read(os.path.join(folder, "preset.txt"), ["v(vc)", "v(vmid)", *taps])
    figures = preset_levels(time, vectors, "v(vc)", "v(vmid)", *taps)

    # run the pump decks two at a time
    codes = list(CODES) if blocks.gain else [0]
    decks = [(spice.deck(f"mocrel cold start: pump at gain code {code}", header, netlist,
                         pump_body(blocks, code, figures["vmid_v"], figures["preset_mid_v"])), f"pump{code}")
             for code in codes]
    for first in range(0, len(decks), 2):
        run(decks[first:first + 2], folder)
    for code in CODES:
        source = code if blocks.gain else 0
        time, vectors = read(os.path.join(folder, f"pump{source}.txt"), ["i(vsense)"])
        up, dn = pump_currents(time, vectors["i(vsense)"])
        figures[f"pump_up_ua_{code}"] = up
        figures[f"pump_dn_ua_{code}"] = dn
    return figures


def plusargs(figures):
    """The measured figures as the loop model reads them."""
    names = ["preset_mid_v", "preset_low_v", "preset_high_v", "ladder_low_v", "ladder_high_v", "loop_cap_pf"]
    names += [f"pump_{side}_ua_{code}" for code in CODES for side in ("up", "dn")]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ColdStartError(f"no figure for {', '.join(missing)}")
    return [f"+{name}={figures[name]:.6g}" for name in names]


def result(lines):
    """Figures from the testbench's one result line."""
    found = [line.strip() for line in lines if line.startswith("coldstart: result")]
    if len(found) != 1:
        raise ColdStartError(f"the testbench printed {len(found)} result lines, not one")
    match = SUMMARY.match(found[0])
    if not match:
        raise ColdStartError(f"cannot read the testbench's result '{found[0]}'")
    locked, out_en_us = int(match.group(1)), match.group(2)
    if locked and out_en_us == "-":
        raise ColdStartError("the testbench reports lock without an out_en time")
    figures = {"locked": locked}
    if locked:
        figures["lock_us"] = float(out_en_us)
    figures.update({"gain_code": int(match.group(3)), "cal_fail": int(match.group(4)),
                    "final_state": int(match.group(5)), "gain_step_counts": int(match.group(6))})
    return figures


def start(folder, figures):
    """The RTL from reset against the loop model with the measured figures."""
    print("coldstart: compiling the testbench", flush=True)
    image = logicbench.build(folder, logicbench.RTL, BENCH, TOP, "coldstart")
    print("coldstart: running the RTL from reset", flush=True)
    return result(logicbench.simulate(folder, image, "coldstart", plusargs(figures)))


def main():
    try:
        header, netlist, folder = spice.environment()
        figures = measure(header, netlist, folder)
        figures.update(start(folder, figures))
    except (ColdStartError, spice.SpiceError, logicbench.LogicBenchError) as error:
        sys.exit(f"coldstart: {error}")
    if not figures["locked"]:
        print("coldstart: no lock, so lock_us is not printed")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    usage.report()


if __name__ == "__main__":
    main()
