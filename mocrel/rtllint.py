"""Lint of the RTL: no latch and no net with two drivers, by Yosys and Verilator."""

import shutil
import subprocess


class LintError(RuntimeError):
    """A lint tool that is missing."""


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise LintError(f"{name} is not installed")
    return path


def yosys(files, top):
    """Problems that Yosys finds: latches, logic loops and conflicting drivers, before and after synthesis."""
    script = "; ".join([
        f"read_slang {' '.join(files)} --top {top}",
        f"hierarchy -check -top {top}",
        "proc",
        "check -assert",
        "select -assert-none t:$dlatch t:$_DLATCH*",
        f"synth -top {top}",
        "check -assert",
    ])
    result = subprocess.run([_tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    if result.returncode == 0:
        return []
    text = (result.stdout + result.stderr).strip().splitlines()
    return ["yosys: " + line for line in text if line.strip()] or ["yosys: exited with an error"]


def verilator(files, top):
    """Every warning of Verilator's lint with -Wall."""
    command = [_tool("verilator"), "--lint-only", "-Wall", "--top-module", top, *files]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode == 0:
        return []
    text = result.stderr.strip().splitlines()
    return ["verilator: " + line for line in text if line.startswith("%")] or ["verilator: exited with an error"]


def problems(files, top):
    """Every problem that either tool reports."""
    return yosys(files, top) + verilator(files, top)


if __name__ == "__main__":
    import sys
    found = problems(sys.argv[2:], sys.argv[1])
    print("\n".join(found) if found else "lint: no problems")
    sys.exit(1 if found else 0)
