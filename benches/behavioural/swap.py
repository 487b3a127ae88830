#!/usr/bin/env python3
"""Bring-up of the first loop: swap behavioural blocks for transistors one at a time."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
ORDER = ["vtoi", "pfd", "chargepump", "loopcap", "divider", "refbuf", "sampler", "wincomp", "outgate"]


def behavioural(name):
    """One behavioural subcircuit from blocks.sp."""
    with open(os.path.join(ROOT, "benches", "behavioural", "blocks.sp")) as handle:
        text = handle.read()
    match = re.search(r"(\.subckt %s .*?\.ends %s)" % (name, name), text, re.S)
    if not match:
        sys.exit(f"swap: no behavioural {name}")
    return match.group(1)


def step_deck(step, band, fine, vc0, stop):
    """Deck of swap step: the first `step` blocks of ORDER on transistors, the rest behavioural."""
    lines = [f"* swap step {step}: {', '.join(ORDER[:step]) or 'ring only'} on transistors",
             f".param band={band} fine={fine} trim=0 vc0={vc0} tstop={stop}"]
    for name in ORDER[step:]:
        lines.append(behavioural(name))
    for name in ORDER[:step]:
        lines.append(f".include $ROOT/analog/{name}.sp")
    with open(os.path.join(ROOT, "benches", "behavioural", "loop.sp")) as handle:
        lines.append(handle.read())
    return "\n".join(lines)


def main():
    step = int(sys.argv[1])
    band, fine, vc0, stop = sys.argv[2], sys.argv[3], sys.argv[4], sys.argv[5]
    folder = os.path.join(ROOT, "build", "swap")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"swap{step}.sp")
    with open(path, "w") as handle:
        handle.write(step_deck(step, band, fine, vc0, stop))
    print(f"swap: step {step} in {path}", flush=True)
    subprocess.run([os.path.join(ROOT, "tools", "simdeck"), path, "tt"], check=True)


if __name__ == "__main__":
    main()
