"""Free-running ring measurements shared by the ring and lock benches."""

import os

import numpy as np

from mocrel import measure, spice, stimulus, waveform

F_OUT = 640e6
T_REF = 12.5e-9
VC_LOW = 0.86
VC_HIGH = 0.94
FINE_MAX = 1023
BANDS = 16


def supply_volts():
    """The corner's supply, as signoff sets it."""
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise spice.SpiceError("SIGNOFF_VDD is not set")
    return float(value)


def ring_start(instance):
    """Initial conditions that hold a ring instance in a static state for the operating point."""
    high = supply_volts()
    nodes = {"ap": high, "an": 0, "bp": 0, "bn": high, "cp": high, "cn": 0}
    return ".ic " + " ".join(f"v({instance}.{node})={value}" for node, value in nodes.items())


RING = "xpath.xring"
CKP = "xpath.ckp"


def detector_loads():
    """The detector's and the sampler's inputs and the wires to them, as loads on the replicas."""
    return ["cdet_refd refd 0 14f", "cdet_fbp fbp 0 14f"]


def ring_fixture(vc="vcv", arm="0", ref_low=True, run=None):
    """The core's ring path and detector replicas with the loop's loads; vc from a source at vcv.

    vmid comes from a source at half the supply, the ladder's nominal tap, so that the ring path
    is judged apart from the loop's reference; the lock bench reads its lock point on the whole
    core."""
    lines = [
        stimulus.supply(),
        stimulus.code("band", 4),
        stimulus.code("fine", 10),
        stimulus.logic_pin("bias_en", 1),
        run if run is not None else stimulus.logic_pin("run", 1),
        stimulus.logic_pin("out_en", 1),
        "* vc and vmid as the loop holds them; vmid follows the supply like its ladder",
        f"vvc vc 0 {{{vc}}}",
        "vvmid vmid 0 {vdd/2}",
        "xpath ref_in run arm vc vmid band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4",
        "+ fine3 fine2 fine1 fine0 bias_en out_en ref sel clk80 xp seen clk_out vdd 0 ringpath",
        "xrep ref sel xp refd fbp vdd 0 replica",
        "* loads: output pin, the loop's inputs and the wires to them",
        "cload clk_out 0 1p",
        *detector_loads(),
        "cclk80 clk80 0 60f",
        "csel sel 0 15f",
    ]
    lines.append(stimulus.logic_pin("arm", arm))
    if ref_low:
        lines.append(stimulus.logic_pin("ref_in", 0))
    lines.append("* start the ring from a static state, released after the operating point")
    lines.append(ring_start(RING))
    return "\n".join(lines)


SETTLE = 6e-9
DWELL = 14e-9


def band_map_body(points):
    """Deck body that steps the codes and vc through the points in one run, DWELL apart."""
    times = [index * DWELL for index in range(len(points))]
    bands = [point[0] for point in points]
    fines = [point[1] for point in points]
    levels = [point[2] for point in points]
    fixture = ring_fixture(vc="0.9").replace("vvc vc 0 {0.9}", stimulus.voltage_sequence("vc", "vc", levels, times))
    fixture = fixture.replace(stimulus.code("band", 4), stimulus.code_sequence("band", 4, bands, times))
    fixture = fixture.replace(stimulus.code("fine", 10), stimulus.code_sequence("fine", 10, fines, times))
    stop = len(points) * DWELL
    return "\n".join([".param band=0 fine=0", fixture, ".options method=trap klu", f".tran 25p {stop:.4e}",
                      ".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata points.txt v({CKP})",
                      "rusage all", ".endc"])


def frequencies(path, count):
    """Mean ckp frequency in each dwell of a stepped run, after its settling time."""
    time, values = waveform.read_wrdata(path, [f"v({CKP})"])
    falls = measure.edges(time, values[f"v({CKP})"], 0.9, "fall")
    result = []
    for index in range(count):
        begin = index * DWELL + SETTLE
        inside = falls[(falls >= begin) & (falls <= (index + 1) * DWELL)]
        if len(inside) < 3:
            raise measure.MeasurementError(f"{path}: only {len(inside)} falling edges in point {index}, too slow to measure")
        result.append(1.0 / float(np.mean(measure.periods(inside))))
    return result


def cores():
    """Cores this process may run on."""
    return len(os.sched_getaffinity(0))


def split(points, processes):
    """The points in consecutive runs: as many points a run as one pass over the processes needs,
    and no more runs than those points fill."""
    if not points:
        raise measure.MeasurementError("no points to measure")
    if processes < 1:
        raise measure.MeasurementError(f"{processes} processes")
    share = -(-len(points) // processes)
    return [points[start:start + share] for start in range(0, len(points), share)]


def measure_points(points, folder, name, header, netlist, processes=None, hsa=False):
    """Frequencies in Hz of the listed (band, fine, vc) points, split over side-by-side runs.

    With processes None, the points go in as few runs as the cores allow for one pass: each run
    takes the share of points that the cores leave it."""
    decks, counts = [], []
    for part, chunk in enumerate(split(points, cores() if processes is None else processes)):
        body = band_map_body(chunk).replace("points.txt", f"{name}_{part}.txt")
        decks.append((spice.deck(f"ring {name} {part}", header, netlist, body), f"{name}_{part}"))
        counts.append(len(chunk))
    results = spice.run_many(decks, folder, hsa=hsa)
    freqs = []
    for part, count in enumerate(counts):
        freqs += frequencies(os.path.join(folder, f"{name}_{part}.txt"), count)
    return freqs, results[0]


def operating_point(lows, highs):
    """The band whose range holds 640 MHz nearest its middle, and a fine code by interpolation."""
    best = None
    for band, (low, high) in enumerate(zip(lows, highs)):
        if low <= F_OUT <= high:
            distance = abs((F_OUT - low) / (high - low) - 0.5)
            if best is None or distance < best[0]:
                best = (distance, band, low, high)
    if best is None:
        raise measure.MeasurementError("no band reaches 640 MHz")
    _, band, low, high = best
    fine = int(round(FINE_MAX * (F_OUT - low) / (high - low)))
    return band, min(max(fine, 0), FINE_MAX)
