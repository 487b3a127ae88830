"""Tests of the benches' wall and CPU time."""

import subprocess
import sys

from mocrel import usage

BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.4:\n    pass\n"


def test_child_cpu_time_is_counted():
    wall, cpu = usage.seconds()
    subprocess.run([sys.executable, "-c", BUSY], check=True)
    wall_after, cpu_after = usage.seconds()
    # 0.4 s of the child's CPU, plus its start-up
    assert 0.38 < cpu_after - cpu < 0.7
    assert wall_after - wall >= 0.38


def test_sleeping_child_counts_wall_time_only():
    wall, cpu = usage.seconds()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(0.4)"], check=True)
    wall_after, cpu_after = usage.seconds()
    assert wall_after - wall >= 0.4
    assert cpu_after - cpu < 0.2


def test_report_prints_both_figures(capsys):
    usage.report()
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["wall_s", "cpu_s"]
    assert all(float(line.split(" = ")[1]) >= 0 for line in lines)
