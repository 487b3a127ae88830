"""Clock and supply measurements"""

import numbers

import numpy as np


class MeasurementError(ValueError):
    """An input that a measurement cannot use."""


def edges(t, v, level, direction, hysteresis=None):
    """Interpolated times where v crosses level, with a hysteresis band in volts (default 10 % of the swing)."""
    t = _series("t", t, least=2)
    v = _series("v", v, least=2)
    _same_length(("t", t), ("v", v))
    _increasing("t", t)
    level = _number("level", level)
    if direction not in ("rise", "fall"):
        raise MeasurementError(f"direction must be 'rise' or 'fall', got {direction!r}")
    if hysteresis is None:
        hysteresis = 0.1 * (v.max() - v.min())
    elif _number("hysteresis", hysteresis) < 0:
        raise MeasurementError(f"hysteresis must not be negative, got {hysteresis}")

    # mirror falling edges onto rising ones
    if direction == "fall":
        v, level = -v, -level
    low = level - hysteresis / 2
    high = level + hysteresis / 2

    # find each pass from below the band to above it
    side = np.zeros(v.size, dtype=np.int8)
    side[v < low] = -1
    side[v > high] = 1
    outside = np.flatnonzero(side)
    passes = np.flatnonzero((side[outside[:-1]] == -1) & (side[outside[1:]] == 1))
    above = outside[passes + 1]

    # take the last level crossing before the signal leaves the band
    crossings = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    index = crossings[np.searchsorted(crossings, above) - 1]
    step = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + step * (t[index + 1] - t[index])


def periods(times):
    """Intervals between successive edge times."""
    times = _series("times", times, least=2)
    _increasing("times", times)
    return np.diff(times)


def tie(times, period=None, start=None):
    """Time-interval error of edge times against an ideal clock, least-squares fitted where not given."""
    times = _series("times", times, least=1 if period is not None else 2)
    _increasing("times", times)
    if period is not None and _number("period", period) <= 0:
        raise MeasurementError(f"period must be positive, got {period}")
    if start is not None:
        start = _number("start", start)
    count = np.arange(times.size, dtype=float)

    # fit what was not given
    if period is None and start is None:
        centred = count - count.mean()
        period = np.dot(centred, times - times.mean()) / np.dot(centred, centred)
        start = times.mean() - period * count.mean()
    elif period is None:
        period = np.dot(count, times - start) / np.dot(count, count)
    elif start is None:
        start = np.mean(times - period * count)

    return times - (start + period * count)


def reference_period(times):
    """Least-squares period of a train of reference edges."""
    times = _series("times", times, least=2)
    _increasing("times", times)
    count = np.arange(times.size, dtype=float)
    centred = count - count.mean()
    return float(np.dot(centred, times - times.mean()) / np.dot(centred, centred))


def tie_to_reference(times, reference, ratio):
    """Time-interval error of edge times against the reference's own grid: its period over ratio,
    with the phase fitted."""
    if isinstance(ratio, (bool, np.bool_)) or not isinstance(ratio, numbers.Integral) or ratio < 1:
        raise MeasurementError(f"ratio must be a positive whole number, got {ratio!r}")
    return tie(times, period=reference_period(reference) / ratio)


def transition_times(t, v, low, high, direction):
    """Time of each edge from one level to the other, low to high for 'rise' and high to low for 'fall'."""
    low = _number("low", low)
    high = _number("high", high)
    if not high > low:
        raise MeasurementError(f"high ({high}) must lie above low ({low})")
    if direction not in ("rise", "fall"):
        raise MeasurementError(f"direction must be 'rise' or 'fall', got {direction!r}")
    first, last = (low, high) if direction == "rise" else (high, low)
    starts = edges(t, v, first, direction)
    ends = edges(t, v, last, direction)

    # pair each end with the last start before it, once
    index = np.searchsorted(starts, ends) - 1
    keep = index >= 0
    ends, index = ends[keep], index[keep]
    keep = np.concatenate(([True], index[1:] != index[:-1]))[:ends.size]
    return ends[keep] - starts[index[keep]]


def peak_to_peak(values):
    """Difference between the largest and smallest value."""
    values = _series("values", values)
    return float(values.max() - values.min())


def duty_cycles(t, v, level, hysteresis=None):
    """Percentage of each whole period (rising edge to rising edge) that v spends above level."""
    v = _series("v", v, least=2)
    if hysteresis is None:
        hysteresis = 0.1 * (v.max() - v.min())
    rises = edges(t, v, level, "rise", hysteresis)
    falls = edges(t, v, level, "fall", hysteresis)
    if rises.size < 2:
        raise MeasurementError(
            f"duty cycle needs a whole period, found {rises.size} rising edge(s)")

    # pair each period with the one falling edge inside it
    first = np.searchsorted(falls, rises[:-1], side="right")
    last = np.searchsorted(falls, rises[1:], side="left")
    if np.any(last - first != 1):
        cycle = np.flatnonzero(last - first != 1)[0]
        raise MeasurementError(
            f"period starting at {rises[cycle]:.6g} s holds {last[cycle] - first[cycle]} "
            "falling edges, expected 1")
    high = falls[first] - rises[:-1]
    return 100.0 * high / np.diff(rises)


def duty_range(duties):
    """Lowest and highest duty cycle of a set of periods."""
    lowest, _ = worst(duties, "min")
    highest, _ = worst(duties, "max")
    return lowest, highest


def lock_reached(errors, tolerance, hold):
    """Index of the first cycle that opens a run of hold cycles with |error| <= tolerance, or None."""
    errors = _series("errors", errors)
    within = _within(errors, tolerance, hold)
    if within.size < hold:
        return None
    count = np.concatenate(([0], np.cumsum(within)))
    runs = np.flatnonzero(count[hold:] - count[:-hold] == hold)
    return int(runs[0]) if runs.size else None


def locked(errors, tolerance, hold):
    """1 when the last hold cycles all have |error| <= tolerance, else 0."""
    errors = _series("errors", errors)
    within = _within(errors, tolerance, hold)
    if within.size < hold:
        raise MeasurementError(f"errors has {within.size} cycles, fewer than hold = {hold}")
    return int(within[-hold:].all())


def average_power(t, i_supply, vdd, t_start, t_stop):
    """Mean of vdd * i_supply over the interval, i_supply being the current the supply delivers (-i(vsource) in ngspice)."""
    t = _series("t", t, least=2)
    current = _series("i_supply", i_supply, least=2)
    _same_length(("t", t), ("i_supply", current))
    _increasing("t", t)
    if np.ndim(vdd) == 0:
        vdd = _number("vdd", vdd)
    else:
        vdd = _series("vdd", vdd)
        _same_length(("t", t), ("vdd", vdd))
    if np.any(np.asarray(vdd) <= 0):
        raise MeasurementError("vdd must be positive")
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if not t_start < t_stop:
        raise MeasurementError(f"empty interval from {t_start:.6g} s to {t_stop:.6g} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasurementError(
            f"interval {t_start:.6g} s to {t_stop:.6g} s lies outside the data "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)")

    # clip the power waveform to the interval
    power = vdd * current
    inside = (t > t_start) & (t < t_stop)
    x = np.concatenate(([t_start], t[inside], [t_stop]))
    y = np.concatenate(([np.interp(t_start, t, power)], power[inside],
                        [np.interp(t_stop, t, power)]))

    # integrate by trapezoids
    energy = np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2)
    return float(energy / (t_stop - t_start))


def worst(values, mode):
    """Largest ('max') or smallest ('min') value and its first index."""
    values = _series("values", values)
    if mode == "max":
        index = int(np.argmax(values))
    elif mode == "min":
        index = int(np.argmin(values))
    else:
        raise MeasurementError(f"mode must be 'max' or 'min', got {mode!r}")
    return float(values[index]), index


def _series(name, values, least=1):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a numeric series") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < least:
        raise MeasurementError(f"{name} has {array.size} samples, needs at least {least}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasurementError(f"{name}[{bad[0]}] is {array[bad[0]]}")
    return array


def _number(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise MeasurementError(f"{name} must be a number, got {value!r}")
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    return float(value)


def _same_length(*named):
    sizes = {name: array.size for name, array in named}
    if len(set(sizes.values())) > 1:
        listed = ", ".join(f"{name} {size}" for name, size in sizes.items())
        raise MeasurementError(f"unequal lengths: {listed}")


def _increasing(name, array):
    stalled = np.flatnonzero(np.diff(array) <= 0)
    if stalled.size:
        index = stalled[0] + 1
        raise MeasurementError(
            f"{name} does not increase at index {index} ({array[index - 1]:.9g} "
            f"then {array[index]:.9g})")


def _within(errors, tolerance, hold):
    if _number("tolerance", tolerance) <= 0:
        raise MeasurementError(f"tolerance must be positive, got {tolerance}")
    if isinstance(hold, (bool, np.bool_)) or not isinstance(hold, numbers.Integral) or hold < 1:
        raise MeasurementError(f"hold must be a positive whole number of cycles, got {hold!r}")
    return np.abs(errors) <= tolerance
