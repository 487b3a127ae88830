"""Wall and CPU time of a bench script and the simulations it ran."""

import resource
import time

_START = time.monotonic()


def seconds():
    """Wall seconds since the bench started, and CPU seconds of it and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return time.monotonic() - _START, cpu


def report():
    """Print the bench's wall and CPU time as figures."""
    wall, cpu = seconds()
    print(f"wall_s = {wall:.0f}")
    print(f"cpu_s = {cpu:.0f}")
