#!/usr/bin/env python3
"""gm/ID and inverter delay tables from kit sweeps."""

import argparse
import csv
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

DEVICES = {
    "nfet_01v8": {"polarity": "n", "lengths": (0.15, 0.25, 0.35, 0.5, 1.0, 2.0), "width": 1.0},
    "pfet_01v8": {"polarity": "p", "lengths": (0.15, 0.25, 0.35, 0.5, 1.0, 2.0), "width": 1.0},
    "nfet_01v8_lvt": {"polarity": "n", "lengths": (0.15, 0.3, 0.5), "width": 1.0},
}
DRAIN_VOLTAGES = (0.9, 0.3)
VGS_STOP = 1.8
VGS_STEP = 0.005
VTH_GM_ID = 10.0
OVERDRIVE = 0.15
# BSIM4's cgg leaves out the overlap terms, which are about 40 % of the gate
# load at L = 0.15, so add them before fT is computed.
CAPACITANCES = ("cgg", "cgso", "cgdo", "cgbo")

# inverter chain: nfet device, nfet and pfet width, length
INVERTERS = (("nfet_01v8", 1.0, 2.0, 0.15), ("nfet_01v8_lvt", 1.0, 2.0, 0.15))
CHAIN_SIZES = (1, 4, 16, 64)
DELAY_STAGE = 1

LOG_ERRORS = re.compile(
    r"error|could not find a valid modelname|cannot compute substitute|no such vector|"
    r"timestep too small|singular matrix",
    re.IGNORECASE,
)

CURVE_COLUMNS = (
    "vds_v", "l_um", "w_um", "vgs_v", "id_a", "gm_s", "gds_s", "cgg_f",
    "gm_id_per_v", "id_w_a_per_um", "ft_hz", "vth_v",
)
DELAY_COLUMNS = ("corner", "nfet", "wn_um", "wp_um", "l_um", "tphl_ps", "tplh_ps", "tpd_ps")


class SweepError(RuntimeError):
    pass


def progress(message):
    print(f"gmid: {message}", flush=True)


def tag(value):
    return f"{value:g}".replace(".", "p")


def junctions(width):
    return (f"ad={0.29 * width:.4g} as={0.29 * width:.4g} "
            f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


def instance(device, length, vds):
    return f"x{device}_l{tag(length)}_v{tag(vds)}".lower()


def model_vector(device, length, vds, quantity):
    return f"@m.{instance(device, length, vds)}.msky130_fd_pr__{device}[{quantity}]"


def drain_source(device, length, vds):
    return f"vd_{device}_l{tag(length)}_v{tag(vds)}".lower()


def sweep_points():
    return [(device, length, vds)
            for device, spec in DEVICES.items()
            for length in spec["lengths"]
            for vds in DRAIN_VOLTAGES]


# ngspice decks

def kit_header(corner):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "header.py"), corner],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"tools/header.py {corner} failed: {result.stderr.strip()}")
    text = result.stdout
    vdd = re.search(r"^\.param vdd=([-+0-9.eE]+)", text, re.MULTILINE)
    temp = re.search(r"^\.temp ([-+0-9.eE]+)", text, re.MULTILINE)
    if not vdd or not temp:
        raise SweepError(f"tools/header.py {corner} printed no .param vdd or .temp line")
    return text, float(vdd.group(1)), float(temp.group(1))


def sweep_vectors():
    names = []
    for device, length, vds in sweep_points():
        names.append(f"{drain_source(device, length, vds)}#branch")
        for quantity in ("gm", "gds") + CAPACITANCES:
            names.append(model_vector(device, length, vds, quantity))
    return names


def sweep_deck(corner, header):
    lines = [f"* gm/ID sweep, {corner}", header.rstrip(), "", "vg g 0 0"]

    # place the devices under test
    # The pfet sources and bodies ride on the swept node with the gate grounded,
    # so one sweep gives VSG = V(g) and a drain source holds VSD.
    for device, length, vds in sweep_points():
        width = DEVICES[device]["width"]
        name = instance(device, length, vds)
        drain = f"d_{name}"
        source = drain_source(device, length, vds)
        sizes = f"w={width:g} l={length:g} {junctions(width)}"
        if DEVICES[device]["polarity"] == "n":
            lines.append(f"{source} {drain} 0 {vds:g}")
            lines.append(f"{name} {drain} g 0 0 sky130_fd_pr__{device} {sizes}")
        else:
            lines.append(f"{source} g {drain} {vds:g}")
            lines.append(f"{name} {drain} 0 g g sky130_fd_pr__{device} {sizes}")

    # sweep and dump to sweep.txt
    vectors = " ".join(sweep_vectors())
    lines += [
        "", ".control", f"save {vectors}",
        f"dc vg 0 {VGS_STOP:g} {VGS_STEP:g}",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        f"wrdata sweep.txt {vectors}",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def inverter_subckt(device, wn, wp, length):
    return "\n".join([
        f".subckt inv_{device} a y vdd vss",
        f"xn y a vss vss sky130_fd_pr__{device} w={wn:g} l={length:g} {junctions(wn)}",
        f"xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp:g} l={length:g} {junctions(wp)}",
        ".ends",
    ])


def delay_nodes(device):
    return f"n{DELAY_STAGE}_{device}", f"n{DELAY_STAGE + 1}_{device}"


def delay_deck(corner, header, vdd):
    lines = [f"* FO4 inverter delay, {corner}", header.rstrip(), ""]
    lines.append(f"vdd vdd 0 {vdd:g}")
    lines.append(f"vin n0 0 pulse(0 {vdd:g} 100p 40p 40p 600p 1.4n)")

    # build chains of x1, x4, x16, x64 parallel copies
    # Every stage is a whole number of minimum inverters, so the x4 stage behaves as
    # one minimum inverter with an FO4 input edge driving an FO4 load.
    for device, wn, wp, length in INVERTERS:
        lines.append(inverter_subckt(device, wn, wp, length))
        for stage, copies in enumerate(CHAIN_SIZES):
            for copy in range(copies):
                source = "n0" if stage == 0 else f"n{stage}_{device}"
                lines.append(f"x{stage}_{copy}_{device} {source} n{stage + 1}_{device} vdd 0 inv_{device}")

    vectors = " ".join(f"v({node})" for device, *_ in INVERTERS for node in delay_nodes(device))
    lines += [
        "", ".options method=trap", ".control", f"save {vectors}",
        "tran 0.5p 1.4n 0 1p",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        f"wrdata delay.txt {vectors}",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def check_log(text, log):
    for line in text.splitlines():
        if LOG_ERRORS.search(line):
            raise SweepError(f"ngspice reported '{line.strip()}' (see {log})")


def run_ngspice(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    (folder / f"{name}.txt").unlink(missing_ok=True)
    start = time.monotonic()
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise SweepError(f"cannot start ngspice: {error}") from None
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode} on {folder / name}.sp (see {log})")
    check_log(log.read_text(errors="replace"), log)
    return time.monotonic() - start


# ngspice output

def parse_wrdata(text, names, source="wrdata output"):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"{source} is empty")
    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise SweepError(f"{source} lacks {len(missing)} vector(s), first {missing[0]}")
    if not rows:
        raise SweepError(f"{source} has a header and no data rows")
    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise SweepError(f"{source} line {number} has {len(row)} fields, expected {len(header)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise SweepError(f"{source} line {number} is not numeric: {' '.join(row)[:60]}") from None
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise SweepError(f"{source} holds non-finite values")
    return {name: table[:, header.index(name)] for name in [header[0]] + list(names)}


def read_wrdata(path, names):
    if not path.is_file():
        raise SweepError(f"{path} was not written")
    return parse_wrdata(path.read_text(errors="replace"), names, str(path))


# curves and lookups

def curve(vgs, drain_current, gm, gds, cgg, width):
    drain_current = np.abs(np.asarray(drain_current, dtype=float))
    gm = np.abs(np.asarray(gm, dtype=float))
    if np.any(drain_current <= 0):
        raise SweepError("drain current is zero at some sweep point")
    cgg = np.asarray(cgg, dtype=float)
    result = {
        "w_um": width,
        "vgs_v": np.asarray(vgs, dtype=float),
        "id_a": drain_current,
        "gm_s": gm,
        "gds_s": np.abs(np.asarray(gds, dtype=float)),
        "cgg_f": cgg,
        "gm_id_per_v": gm / drain_current,
        "id_w_a_per_um": drain_current / width,
        "ft_hz": gm / (2 * math.pi * cgg),
    }
    result["vth_v"] = vgs_at_gm_id(result, VTH_GM_ID)
    return result


def falling_crossing(x, y, target):
    # Search from the strong-inversion end, because a short pfet shows a hump in
    # weak inversion that crosses the same gm/ID more than once.
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    above = np.nonzero(y >= target)[0]
    if len(above) == 0 or above[-1] == len(y) - 1:
        return math.nan
    index = above[-1]
    fraction = (y[index] - target) / (y[index] - y[index + 1])
    return float(x[index] + fraction * (x[index + 1] - x[index]))


def vgs_at_gm_id(table, target):
    return falling_crossing(table["vgs_v"], table["gm_id_per_v"], target)


def value_at_vgs(table, key, vgs):
    if math.isnan(vgs) or not table["vgs_v"][0] <= vgs <= table["vgs_v"][-1]:
        return math.nan
    return float(np.interp(vgs, table["vgs_v"], table[key]))


def value_at_gm_id(table, key, target):
    return value_at_vgs(table, key, vgs_at_gm_id(table, target))


def crossing_time(time_axis, voltage, level, rising, after=0.0):
    for index in range(len(time_axis) - 1):
        if time_axis[index] < after:
            continue
        low, high = voltage[index], voltage[index + 1]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            fraction = (level - low) / (high - low)
            return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])
    raise SweepError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V")


def inverter_delays(data, device, vdd):
    node_in, node_out = (data[f"v({node})"] for node in delay_nodes(device))
    time_axis = data["time"] if "time" in data else next(iter(data.values()))
    half = vdd / 2
    in_fall = crossing_time(time_axis, node_in, half, rising=False)
    out_rise = crossing_time(time_axis, node_out, half, rising=True, after=in_fall)
    in_rise = crossing_time(time_axis, node_in, half, rising=True, after=out_rise)
    out_fall = crossing_time(time_axis, node_out, half, rising=False, after=in_rise)
    return out_fall - in_rise, out_rise - in_fall


# outputs

def write_curves(path, comment, curves):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle)
        writer.writerow(CURVE_COLUMNS)
        for (length, vds), table in curves.items():
            width = table["w_um"]
            for index in range(len(table["vgs_v"])):
                row = [f"{vds:g}", f"{length:g}", f"{width:g}"]
                row += [f"{table[key][index]:.6g}" for key in CURVE_COLUMNS[3:-1]]
                row.append(f"{table['vth_v']:.4f}")
                writer.writerow(row)


def write_delays(path, corners, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by tools/gmid_sweep.py from kit corners {', '.join(corners)}\n")
        writer = csv.writer(handle)
        writer.writerow(DELAY_COLUMNS)
        writer.writerows(rows)


def plot(path, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colors = {"nfet_01v8": "tab:blue", "pfet_01v8": "tab:red", "nfet_01v8_lvt": "tab:green"}
    for device, color in colors.items():
        for length, style in ((0.15, "-"), (0.5, "--")):
            table = curves[device][(length, 0.9)]
            axes.semilogx(table["id_w_a_per_um"] * 1e6, table["gm_id_per_v"], style,
                          color=color, label=f"{device}, L = {length:g} um")
    axes.set_xlim(1e-3, 1e3)
    axes.set_ylim(0, 32)
    axes.set_xlabel("ID/W (uA/um)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title("tt, 27 C, VDS = 0.9 V, W = 1 um")
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, frameon=False)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


SUMMARY_HEADER = (f"{'corner':6} {'device':14} {'L um':>5} {'Vth V':>6} {'gm/ID':>6} "
                  f"{'ID/W uA/um':>10} {'fT GHz':>7}")


def summary_lines(corner, curves):
    lines = []
    for device, per_length in curves.items():
        for (length, vds), table in per_length.items():
            if vds != 0.9:
                continue
            vgs = table["vth_v"] + OVERDRIVE
            gm_id = value_at_vgs(table, "gm_id_per_v", vgs)
            density = value_at_vgs(table, "id_w_a_per_um", vgs) * 1e6
            ft = value_at_gm_id(table, "ft_hz", VTH_GM_ID) / 1e9
            lines.append(f"{corner:6} {device:14} {length:5.2f} {table['vth_v']:6.3f} "
                         f"{gm_id:6.2f} {density:10.2f} {ft:7.1f}")
    return lines


# corner run

def run_corner(corner, out):
    folder = out / corner
    header, vdd, temp = kit_header(corner)
    comment_line = header.splitlines()[0].lstrip("* ")

    # sweep every device in one deck
    progress(f"{corner}: DC sweep of {len(sweep_points())} devices in {folder}")
    seconds = run_ngspice(sweep_deck(corner, header), folder, "sweep")
    data = read_wrdata(folder / "sweep.txt", sweep_vectors())
    vgs = next(iter(data.values()))
    progress(f"{corner}: sweep done in {seconds:.1f} s, {len(vgs)} points a device")

    # build and write the tables
    curves = {}
    for device, length, vds in sweep_points():
        current = data[f"{drain_source(device, length, vds)}#branch"]
        vector = {quantity: data[model_vector(device, length, vds, quantity)]
                  for quantity in ("gm", "gds") + CAPACITANCES}
        total_cgg = sum(vector[name] for name in CAPACITANCES)
        try:
            table = curve(vgs, current, vector["gm"], vector["gds"], total_cgg,
                          DEVICES[device]["width"])
        except SweepError as error:
            raise SweepError(f"{corner} {device} L={length:g} VDS={vds:g}: {error}") from None
        curves.setdefault(device, {})[(length, vds)] = table
    for device, per_length in curves.items():
        path = out / f"{device}_{corner}.csv"
        write_curves(path, f"Generated by tools/gmid_sweep.py from kit corner {comment_line}",
                     per_length)
        progress(f"{corner}: wrote {path}")

    # time the FO4 inverter chains
    progress(f"{corner}: FO4 inverter transient at {vdd:g} V, {temp:g} C")
    seconds = run_ngspice(delay_deck(corner, header, vdd), folder, "delay")
    names = [f"v({node})" for device, *_ in INVERTERS for node in delay_nodes(device)]
    waves = read_wrdata(folder / "delay.txt", names)
    rows = []
    for device, wn, wp, length in INVERTERS:
        try:
            tphl, tplh = inverter_delays(waves, device, vdd)
        except SweepError as error:
            raise SweepError(f"{corner} inverter {device}: {error}") from None
        rows.append([corner, device, f"{wn:g}", f"{wp:g}", f"{length:g}",
                     f"{tphl * 1e12:.2f}", f"{tplh * 1e12:.2f}", f"{(tphl + tplh) * 0.5e12:.2f}"])
    progress(f"{corner}: transient done in {seconds:.1f} s")
    return curves, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"], choices=["tt", "ss", "ff"])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gmid")
    parser.add_argument("--figure", type=Path, default=ROOT / "doc" / "figures" / "gmid.png")
    args = parser.parse_args()
    start = time.monotonic()
    args.out.mkdir(parents=True, exist_ok=True)

    summaries, delay_rows = [], []
    try:
        for corner in args.corners:
            curves, rows = run_corner(corner, args.out)
            summaries += summary_lines(corner, curves)
            delay_rows += rows
            if corner == "tt":
                plot(args.figure, curves)
                progress(f"tt: wrote {args.figure} ({args.figure.stat().st_size // 1024} kB)")
    except SweepError as error:
        sys.exit(f"gmid: FAILED: {error}")

    # write the delay table and print the summary
    delay_path = args.out / "inverter_delay.csv"
    write_delays(delay_path, args.corners, delay_rows)
    progress(f"wrote {delay_path}")
    print(f"\nVth is VGS at gm/ID = {VTH_GM_ID:g}, gm/ID and ID/W are at VGS = Vth + {OVERDRIVE:g} V, "
          f"fT is at gm/ID = {VTH_GM_ID:g}, VDS = 0.9 V, pfet voltages as magnitudes")
    print(SUMMARY_HEADER)
    print("\n".join(summaries))
    print("\nFO4 inverter delay (ps)")
    print(f"{'corner':6} {'nfet':14} {'tphl':>7} {'tplh':>7} {'tpd':>7}")
    for row in delay_rows:
        print(f"{row[0]:6} {row[1]:14} {row[5]:>7} {row[6]:>7} {row[7]:>7}")
    progress(f"done in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
