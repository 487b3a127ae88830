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


def ring_fixture(vc="vcv", arm="0", ref_low=True, run=None):
    """vtoi, ring, divider and output gate with their loads; vc from a source at parameter vcv."""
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
        "xbias vc vmid band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0",
        "+ bias_en vbp vbn vdd 0 vtoi",
        "xring ref sel arm run vbp vbn ckp ckn fbp refd seen vdd 0 ring",
        "xdiv ckn ckp run sel clk80 vdd 0 divider",
        "xout ckp ckn out_en run clk_out vdd 0 outgate",
        "* loads: output pin, and the detector and sampler inputs on the replica outputs",
        "cload clk_out 0 1p",
        "cdet_refd refd 0 6f",
        "cdet_fbp fbp 0 6f",
        "cclk80 clk80 0 60f",
    ]
    lines.append(stimulus.logic_pin("arm", arm))
    if ref_low:
        lines.append(stimulus.logic_pin("ref", 0))
    lines.append("* start the ring from a static state, released after the operating point")
    lines.append(ring_start("xring"))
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
                      ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata points.txt v(ckp)",
                      "rusage all", ".endc"])


def frequencies(path, count):
    """Mean ckp frequency in each dwell of a stepped run, after its settling time."""
    time, values = waveform.read_wrdata(path, ["v(ckp)"])
    falls = measure.edges(time, values["v(ckp)"], 0.9, "fall")
    result = []
    for index in range(count):
        begin = index * DWELL + SETTLE
        inside = falls[(falls >= begin) & (falls <= (index + 1) * DWELL)]
        if len(inside) < 3:
            raise measure.MeasurementError(f"{path}: only {len(inside)} falling edges in point {index}, too slow to measure")
        result.append(1.0 / float(np.mean(measure.periods(inside))))
    return result


def measure_points(points, folder, name, header, netlist, processes=1):
    """Frequencies in Hz of the listed (band, fine, vc) points, split over side-by-side runs."""
    share = -(-len(points) // processes)
    decks, counts = [], []
    for part in range(processes):
        chunk = points[part * share:(part + 1) * share]
        if chunk:
            body = band_map_body(chunk).replace("points.txt", f"{name}_{part}.txt")
            decks.append((spice.deck(f"ring {name} {part}", header, netlist, body), f"{name}_{part}"))
            counts.append(len(chunk))
    results = spice.run_many(decks, folder)
    freqs = []
    for part, count in enumerate(counts):
        freqs += frequencies(os.path.join(folder, f"{name}_{part}.txt"), count)
    return freqs, results[0]
