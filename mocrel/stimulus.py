"""Netlist fragments that drive the benches: supply, reference and logic pins."""

BUFFER = "sky130_fd_sc_hd__buf_2"


def supply():
    """The core's supply from the corner's vdd through 0.5 ohm, and a separate driver supply."""
    return "\n".join([
        "* supplies: core through 0.5 ohm, bench drivers apart so they stay out of the power figure",
        "vsup vsup 0 {vdd}",
        "rsup vsup vdd 0.5",
        "vdrv vdrv 0 {vdd}",
    ])


def reference(node="ref_in", period="12.5n", delay="2n"):
    """An 80 MHz reference from a 50 ohm source with 200 ps edges into the 0.5 pF pad."""
    return "\n".join([
        "* reference: 50 ohm source, 200 ps edges, 0.5 pF pad",
        f"vref refsrc 0 pulse(0 {{vdd}} {delay} 200p 200p {{{period}/2-200p}} {period})",
        f"rref refsrc {node} 50",
        f"cpad {node} 0 0.5p",
    ])


def reference_edges(times, node="ref_in", edge=200e-12, width=None):
    """A reference from explicit rising-edge times (seconds), for phase-step runs.

    width is the high time of every pulse, or a list with one for each pulse."""
    if len(times) < 2:
        raise ValueError("reference_edges: need at least two edges")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("reference_edges: edge times must increase")
    if width is None:
        width = min(b - a for a, b in zip(times, times[1:])) / 2
    widths = list(width) if isinstance(width, (list, tuple)) else [width] * len(times)
    if len(widths) != len(times):
        raise ValueError("reference_edges: one width for each edge")
    if any(a + w + edge >= b for a, w, b in zip(times, widths, times[1:])):
        raise ValueError("reference_edges: a pulse runs into the next edge")
    points = ["0 0"]
    for start, width in zip(times, widths):
        points.append(f"{start:.6e} 0")
        points.append(f"{start + edge:.6e} {{vdd}}")
        points.append(f"{start + width:.6e} {{vdd}}")
        points.append(f"{start + width + edge:.6e} 0")
    return "\n".join([
        "* reference from listed edges: 50 ohm source, 200 ps edges, 0.5 pF pad",
        "vref refsrc 0 pwl(" + " ".join(points) + ")",
        f"rref refsrc {node} 50",
        f"cpad {node} 0 0.5p",
    ])


def logic_pin(pin, value):
    """A static logic level reaching a pin through a kit buffer; value is 0, 1 or a parameter expression."""
    return "\n".join([
        f"v_{pin} {pin}_src 0 {{({value})*vdd}}",
        f"x_{pin} {pin}_src 0 0 vdrv vdrv {pin} {BUFFER}",
    ])


def logic_step(pin, time, before, after, edge=50e-12):
    """A logic pin that changes once, through a kit buffer."""
    return "\n".join([
        f"v_{pin} {pin}_src 0 pwl(0 {{{before}*vdd}} {time:.6e} {{{before}*vdd}} {time + edge:.6e} {{{after}*vdd}})",
        f"x_{pin} {pin}_src 0 0 vdrv vdrv {pin} {BUFFER}",
    ])


def logic_edges(pin, rises, falls, edge=50e-12, driver=BUFFER):
    """A logic pin that starts low and follows listed rise and fall times, through a kit cell, or
    straight from the source with driver None.

    The rises and falls must alternate, a rise first."""
    if len(rises) != len(falls) or not rises:
        raise ValueError("logic_edges: one fall for each rise")
    times = [time for pair in zip(rises, falls) for time in pair]
    if any(b - a <= edge for a, b in zip(times, times[1:])):
        raise ValueError("logic_edges: edges must alternate, a rise first, further apart than an edge")
    points = ["0 0"]
    for rise, fall in zip(rises, falls):
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + edge:.6e} 0"]
    if driver is None:
        return f"v_{pin} {pin} 0 pwl(" + " ".join(points) + ")"
    return "\n".join([
        f"v_{pin} {pin}_src 0 pwl(" + " ".join(points) + ")",
        f"x_{pin} {pin}_src 0 0 vdrv vdrv {pin} {driver}",
    ])


def code_bits(name, width):
    """Parameters that split a code parameter into bits, most significant first."""
    lines = []
    for bit in range(width):
        lines.append(f".param {name}_b{bit}={{floor({name}/{2 ** bit})-2*floor({name}/{2 ** (bit + 1)})}}")
    return "\n".join(lines)


def code(name, width, pins=None):
    """A static binary code reaching its pins through kit buffers; the code is parameter `name`."""
    lines = [f"* {name} code", code_bits(name, width)]
    for bit in range(width):
        pin = pins[bit] if pins else f"{name}{bit}"
        lines.append(logic_pin(pin, f"{name}_b{bit}"))
    return "\n".join(lines)


def signed_code(name, width):
    """A two's-complement code parameter `name` as an unsigned parameter `name`_u for code()."""
    return f".param {name}_u={{{name} < 0 ? {name}+{2 ** width} : {name}}}"


def _pwl(times, levels, edge):
    """PWL points that hold each level from its time, changing over one edge time."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for time, before, after in zip(times[1:], levels[:-1], levels[1:]):
        points.append(f"{time:.6e} {{{before}*vdd}}")
        points.append(f"{time + edge:.6e} {{{after}*vdd}}")
    return " ".join(points)


def code_sequence(name, width, values, times, pins=None, edge=50e-12):
    """A binary code that steps through values at the given times, each bit through a kit buffer."""
    if len(values) != len(times):
        raise ValueError("code_sequence: one time for each value")
    lines = [f"* {name} code sequence"]
    for bit in range(width):
        pin = pins[bit] if pins else f"{name}{bit}"
        levels = [(value >> bit) & 1 for value in values]
        lines.append(f"v_{pin} {pin}_src 0 pwl({_pwl(times, levels, edge)})")
        lines.append(f"x_{pin} {pin}_src 0 0 vdrv vdrv {pin} {BUFFER}")
    return "\n".join(lines)


def voltage_sequence(name, node, values, times, edge=1e-9):
    """An analog level that steps through values at the given times."""
    points = [f"0 {values[0]}"]
    for time, before, after in zip(times[1:], values[:-1], values[1:]):
        points.append(f"{time:.6e} {before}")
        points.append(f"{time + edge:.6e} {after}")
    return f"v{name} {node} 0 pwl({' '.join(points)})"
