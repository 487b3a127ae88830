#!/usr/bin/env python3
"""Kit model header for a hand-run ngspice deck."""

import argparse
import os
import sys

CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "ss": ("ss", 1.71, 125, "high", "high"),
    "ff": ("ff", 1.89, -40, "low", "low"),
}

MODEL_FILES = [
    "models_global.spice",
    "models_fet.spice",
    "models_bjt.spice",
    "models_diodes.spice",
    "models_resistors.spice",
    "models_capacitors.spice",
]


def header(process, vdd, temp, res, cap, seed=1):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("header: PDK_ROOT is not set")
    combined = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(combined):
        sys.exit(f"header: no combined models under {combined}")
    fet = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}[process]
    res_name = {"typical": "nom", "high": "high", "low": "low"}
    lines = [f"* {process}, {vdd} V, {temp} C, res {res}, cap {cap}"]
    for switch in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        lines.append(f".param {switch}=0")
    for factor in ("corner_factor", "process_mc_factor", "mismatch_factor"):
        lines.append(f".param {factor}=1")
    lines.append(f".include {combined}/continuous/parameters_fet_{fet}.spice")
    lines.append(f".include {combined}/continuous/parameters_res_{res_name[res]}.spice")
    lines.append(f".include {combined}/continuous/parameters_cap_{res_name[cap]}.spice")
    for name in MODEL_FILES:
        lines.append(f".include {combined}/continuous/{name}")
    lines.append(f".include {combined}/corners/{fet}.spice")
    lines.append(f".include {combined}/corners/{fet}/specialized_cells.spice")
    rescap = f"res_{res}__cap_{cap}"
    lines.append(f".include {combined}/rescap/{rescap}.spice")
    lines.append(f".include {combined}/rescap/{rescap}__lin.spice")
    lines.append(f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    lines.append(f".option seed={seed}")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--rc", choices=["typical", "high", "low"])
    args = parser.parse_args()
    process, vdd, temp, res, cap = CORNERS[args.corner]
    if args.vdd is not None:
        vdd = args.vdd
    if args.temp is not None:
        temp = args.temp
    if args.rc is not None:
        res = cap = args.rc
    sys.stdout.write(header(process, vdd, temp, res, cap))


if __name__ == "__main__":
    main()
