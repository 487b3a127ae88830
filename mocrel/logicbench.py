"""Logic bench: the reset test of the RTL in Icarus."""

import glob
import os
import re
import shutil
import subprocess
import sys

from mocrel import usage

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
LOOP_MODEL = os.path.join(ROOT, "benches", "logic", "loop_model.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "logic", "reset_tb.sv")
RESET_TOP = "reset_tb"
SUMMARY = re.compile(r"^reset test: (\d+) unknown outputs in (\d+) checked cycles$")


class LogicBenchError(RuntimeError):
    """A logic bench that cannot compile, run or be read."""


def tool(name):
    """Path of an Icarus program, or an error naming it."""
    path = shutil.which(name)
    if path is None:
        raise LogicBenchError(f"{name} is not installed (Icarus Verilog)")
    return path


def sources(folder):
    """The RTL files of a folder, one module a file."""
    files = sorted(glob.glob(os.path.join(folder, "*.sv")))
    if not files:
        raise LogicBenchError(f"{folder}: no SystemVerilog files")
    return files


def build(folder, rtl, bench, top, name):
    """Compile the RTL with a testbench and the behavioural loop; the simulation image's path."""
    image = os.path.join(folder, name + ".vvp")
    log = os.path.join(folder, name + "_compile.log")
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", image, *sources(rtl), LOOP_MODEL, bench]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(image):
        raise LogicBenchError(f"{bench} does not compile with {rtl} (see {log}):\n{result.stderr.strip()}")
    return image


def simulate(folder, image, name, arguments=()):
    """Run a simulation image with its plusargs, echoing its lines as they come; its whole output."""
    log = os.path.join(folder, name + ".log")
    lines = []
    with open(log, "w") as handle:
        process = subprocess.Popen([tool("vvp"), "-n", image, *arguments], stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, cwd=folder)
        for line in process.stdout:
            handle.write(line)
            lines.append(line.rstrip("\n"))
            print(line, end="", flush=True)
        code = process.wait()
    if code != 0:
        raise LogicBenchError(f"{image} exited with {code} (see {log})")
    return lines


def reset_figures(lines):
    """unknown_outputs and the cycles checked, from the reset test's one summary line."""
    found = []
    for line in lines:
        if line.startswith("reset test:") and "unknown outputs in" in line:
            match = SUMMARY.match(line.strip())
            if not match:
                raise LogicBenchError(f"cannot read the reset test's summary '{line.strip()}'")
            found.append(match)
    if len(found) != 1:
        raise LogicBenchError(f"the reset test printed {len(found)} summary lines, not one")
    unknown, checked = int(found[0].group(1)), int(found[0].group(2))
    if checked == 0:
        raise LogicBenchError("the reset test checked no cycles")
    return {"unknown_outputs": unknown, "reset_cycles_checked": checked}


def reset_test(folder, rtl=RTL, bench=RESET_BENCH):
    """Hold en low, release it and run the start-up and every mode; count unknown outputs."""
    print("logic bench: compiling the reset test", flush=True)
    image = build(folder, rtl, bench, RESET_TOP, "reset")
    print("logic bench: running the reset test", flush=True)
    return reset_figures(simulate(folder, image, "reset"))


# each case gives its figures; later cases add theirs here
CASES = [("reset", reset_test)]


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    figures = {}
    try:
        for name, case in CASES:
            print(f"logic bench: case {name}", flush=True)
            figures.update(case(folder))
    except LogicBenchError as error:
        sys.exit(f"logic bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    usage.report()


if __name__ == "__main__":
    main()
