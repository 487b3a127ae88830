#!/usr/bin/env python3
"""Wall and CPU time of each bench run of a sign-off, from the figures the benches print."""

import glob
import os
import re
import sys

LINE = re.compile(r"^\s*(wall_s|cpu_s)\s*=(.*)$")


class TimesError(RuntimeError):
    """A sign-off folder or a bench log that cannot be read."""


def figures(log):
    """wall_s and cpu_s printed in one command log; a name missing maps to None."""
    found = {"wall_s": None, "cpu_s": None}
    with open(log, errors="replace") as handle:
        for line in handle:
            match = LINE.match(line)
            if not match:
                continue
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TimesError(f"{log}: cannot read '{line.strip()}'") from None
    return found


def runs(folder):
    """(run, wall, cpu) for every bench run under a sign-off folder, run named BENCH/CORNER."""
    if not os.path.isdir(folder):
        raise TimesError(f"{folder}: no such sign-off folder")
    found = []
    for log in sorted(glob.glob(os.path.join(folder, "**", "command.log"), recursive=True)):
        times = figures(log)
        run = os.path.relpath(os.path.dirname(log), folder)
        found.append((run[5:] if run.startswith("spec" + os.sep) else run, times["wall_s"], times["cpu_s"]))
    return found


def table(found):
    """Table lines, with the sum of the CPU time the benches printed."""
    lines = [f"{'bench run':32s} {'wall s':>8s} {'CPU s':>8s}"]
    total, missing = 0.0, 0
    for run, wall, cpu in found:
        if wall is None or cpu is None:
            missing += 1
            lines.append(f"{run:32s} {'none':>8s} {'none':>8s}  (no time printed: the bench failed or was stopped)")
            continue
        total += cpu
        lines.append(f"{run:32s} {wall:8.0f} {cpu:8.0f}")
    if not found:
        lines.append("no bench runs")
    lines.append(f"{'benches, CPU':32s} {'':8s} {total:8.0f}  ({total / 60:.1f} CPU-minutes"
                 + (f", {missing} runs without a time)" if missing else ")"))
    return lines


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: benchtimes.py SIGNOFF_FOLDER")
    try:
        print("\n".join(table(runs(sys.argv[1]))))
    except TimesError as error:
        sys.exit(f"benchtimes: {error}")


if __name__ == "__main__":
    main()
