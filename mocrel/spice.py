"""Assemble and run ngspice decks for the project's command benches."""

import os
import re
import subprocess
import sys
import time

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
# ngspice exits 0 after each of these; a failed measure prints an Error line, and whatever uses it
# prints one of the last four
ERROR = re.compile(
    r"^(Error|ERROR)\b|\bfatal error\b|could not find a valid modelname|Simulation interrupted|unknown subckt"
    r"|IC on non-existent node|\bfailed!$|Undefined parameter|no such vector|not available or has zero length"
    r"|no such variable")
# a deck names the measures that its own searches expect to fail on a comment line "* may_fail: NAME ..."
MAY_FAIL = re.compile(r"^\*\s*may_fail:(.*)$", re.IGNORECASE | re.MULTILINE)
FAILED_MEASURE = re.compile(r"^Error: measure\s+(\w+)|^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*failed!$", re.IGNORECASE)


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed less than was asked of it."""


def environment():
    """Header, netlist and run folder given by signoff, or the defaults for a hand run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not folder:
        raise SpiceError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set (run through signoff)")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SpiceError(f"{path}: no such file")
    return header, netlist, folder


def kit_cells():
    """The kit's standard cells, which the benches use as logic drivers."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set")
    path = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not os.path.isfile(path):
        raise SpiceError(f"{path}: no such file")
    return path


CORE = os.path.join("analog", "mocrel_core.sp")


def core_file():
    """The core's hierarchy (ring path, loop, whole core), from the project's root."""
    path = os.path.abspath(CORE)
    if not os.path.isfile(path):
        raise SpiceError(f"{path}: no such file (benches start in the project's root)")
    return path


def deck(title, header, netlist, body, includes=()):
    """Deck text: title, kit header, standard cells, cells under test, the core's hierarchy, then
    the body."""
    lines = [f"* {title}", f".include {header}"]
    with open(header) as handle:
        if "sky130_fd_sc_hd.spice" not in handle.read():
            lines.append(f".include {kit_cells()}")
    lines.append(f".include {netlist}")
    lines.append(f".include {core_file()}")
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n" + body.rstrip() + "\n.end\n"


def run(text, folder, name, expect=(), hsa=False):
    """Run one deck in batch mode; return its figures and its resource counts."""
    return run_many([(text, name)], folder, expect, hsa)[0]


def run_many(decks, folder, expect=(), hsa=False):
    """Run several (text, name) decks side by side, one ngspice thread each, in one folder.

    hsa expands each subcircuit with only the model bins that its devices' sizes need, as the
    kit's own spinit does: parsing takes a sixth of the time but each step costs about a fifth
    more, so it suits the short decks."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    jobs = []
    may_fail = {}
    start = time.monotonic()
    for text, name in decks:
        path = os.path.join(folder, f"{name}.sp")
        log = os.path.join(folder, f"{name}.log")
        with open(path, "w") as handle:
            handle.write(text)
        handle = open(log, "w")
        may_fail[log] = may_fail_in(text)
        command = ["ngspice"] + (["-D", "ngbehavior=hsa"] if hsa else []) + ["-b", os.path.basename(path)]
        process = subprocess.Popen(command, cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        jobs.append((process, handle, log))
    results = []
    for process, handle, log in jobs:
        code = process.wait()
        handle.close()
        results.append(_result(code, log, time.monotonic() - start, expect, may_fail[log]))
    return results


def _result(code, log, seconds, expect, may_fail=()):
    """Check one finished run's log and collect its figures."""
    with open(log, errors="replace") as handle:
        output = handle.read()
    if code != 0:
        raise SpiceError(f"{log}: ngspice exited with {code}")
    check(output, log, may_fail)
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [key for key in expect if key.lower() not in figures]
    if missing:
        raise SpiceError(f"{log}: no value printed for {', '.join(missing)}")
    points = _usage(output, r"Transient timepoints\s*=\s*([0-9]+)")
    analysis = _usage(output, r"Transient analysis time\s*=\s*([0-9.eE+-]+)")
    return Result(figures, seconds, points, analysis, log)


def may_fail_in(text):
    """Lower-case names of the measures that a deck expects to fail."""
    return {name.lower() for line in MAY_FAIL.findall(text) for name in line.split()}


def check(output, log, may_fail=()):
    """Fail on the first line of a log that voids the run although ngspice exited 0."""
    for line in output.splitlines():
        failed = FAILED_MEASURE.search(line)
        if failed and (failed.group(1) or failed.group(2)).lower() in may_fail:
            continue
        if ERROR.search(line):
            raise SpiceError(f"{log}: {line.strip()}")


def _usage(output, pattern):
    """Last value of an rusage line, or None where the deck asked for none."""
    found = re.findall(pattern, output)
    return float(found[-1]) if found else None


class Result:
    """Figures of one run, with its wall time and time-step count."""

    def __init__(self, figures, seconds, points, analysis, log):
        self.figures = figures
        self.seconds = seconds
        self.points = points
        self.analysis = analysis
        self.log = log

    def __getitem__(self, key):
        return self.figures[key.lower()]

    def ms_per_step(self):
        if not self.points or self.analysis is None:
            raise SpiceError(f"{self.log}: no time-step count (rusage missing)")
        return 1e3 * self.analysis / self.points


def main(argv):
    """Check a hand-run deck's log, for the block deck runner."""
    if len(argv) != 3:
        print("usage: python3 -m mocrel.spice DECK LOG", file=sys.stderr)
        return 2
    deck_path, log = argv[1:]
    try:
        with open(deck_path, errors="replace") as handle:
            may_fail = may_fail_in(handle.read())
        with open(log, errors="replace") as handle:
            check(handle.read(), log, may_fail)
    except (OSError, SpiceError) as error:
        print(f"spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
