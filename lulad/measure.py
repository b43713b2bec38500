"""Waveform measurements for the LULAD benches.

Time is in seconds, voltage in volts and current in amperes. Supply currents
follow ngspice, where a source's current is positive into its + terminal, so a
source that delivers power reports a negative current.
"""

import math

import numpy as np


def _array(values, label):
    if values is None:
        raise ValueError(f"{label} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{label} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{label} must be one-dimensional, got shape {array.shape}")
    if array.size < 2:
        raise ValueError(f"{label} needs at least two samples, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label} holds NaN or infinite samples")
    return array


def _time(values):
    time = _array(values, "time")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not sorted")
    if time[-1] <= time[0]:
        raise ValueError("time spans no interval")
    return time


def _signal(time, values, label):
    signal = _array(values, label)
    if signal.size != time.size:
        raise ValueError(f"{label} has {signal.size} samples but time has {time.size}")
    return signal


def _number(value, label, positive=False):
    if value is None:
        raise ValueError(f"{label} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{label} is not finite: {value!r}")
    if positive and number <= 0:
        raise ValueError(f"{label} must be positive, got {number}")
    return number


def _window(time, start, stop):
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if stop <= start:
        raise ValueError(f"window [{start}, {stop}] is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] lies outside the data [{time[0]}, {time[-1]}]")
    return start, stop


def _instant(time, at, label):
    at = _number(at, label)
    if at < time[0] or at > time[-1]:
        raise ValueError(f"{label} = {at} lies outside the data [{time[0]}, {time[-1]}]")
    return at


def _clip(time, signal, start, stop):
    # samples strictly inside the window, with both ends interpolated
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                              [np.interp(stop, time, signal)]))
    return clipped_time, clipped


def _last_entry(time, signal, lower, upper):
    """Time of the last entry into [lower, upper], given that the last sample is inside."""
    outside = (signal < lower) | (signal > upper)
    if not outside.any():
        return time[0]
    last = np.flatnonzero(outside)[-1]
    edge = upper if signal[last] > upper else lower
    fraction = (signal[last] - edge) / (signal[last] - signal[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def settle_time(time, out, target, start, stop, tolerance=0.060):
    """Seconds from start to the last entry of out into target +/- tolerance before stop."""
    time = _time(time)
    out = _signal(time, out, "out")
    target = _number(target, "target")
    tolerance = _number(tolerance, "tolerance", positive=True)
    start, stop = _window(time, start, stop)

    window_time, window = _clip(time, out, start, stop)
    if abs(window[-1] - target) > tolerance:
        raise ValueError(f"out is {window[-1]:.4f} V at {stop} s, outside {target} +/- {tolerance} V: "
                         "it never settled")
    return float(_last_entry(window_time, window, target - tolerance, target + tolerance) - start)


def hold_error(time, out, target, at):
    """Distance of out from target at one instant, in volts."""
    time = _time(time)
    out = _signal(time, out, "out")
    target = _number(target, "target")
    at = _instant(time, at, "at")
    return float(abs(np.interp(at, time, out) - target))


def _pairs(time, pairs):
    if pairs is None:
        raise ValueError("pairs is missing")
    pairs = list(pairs)
    if not pairs:
        raise ValueError("pairs is empty")
    power = np.zeros_like(time)
    for index, pair in enumerate(pairs):
        if pair is None or len(pair) != 2:
            raise ValueError(f"pairs[{index}] is not a (voltage, current) pair")
        voltage = _signal(time, pair[0], f"pairs[{index}] voltage")
        current = _signal(time, pair[1], f"pairs[{index}] current")
        power -= voltage * current
    return power


def _mean(time, power, start, stop):
    window_time, window = _clip(time, power, start, stop)
    energy = np.sum(0.5 * (window[1:] + window[:-1]) * np.diff(window_time))
    return float(energy / (stop - start))


def mean_power(time, pairs, start, stop):
    """Mean power delivered by the supplies over [start, stop], in watts."""
    time = _time(time)
    power = _pairs(time, pairs)
    start, stop = _window(time, start, stop)
    return _mean(time, power, start, stop)


def quiescent_power(time, pairs, level_ends, span=0.5e-6):
    """Mean supply power over the last span of each level; returns (worst, each)."""
    time = _time(time)
    power = _pairs(time, pairs)
    span = _number(span, "span", positive=True)
    if level_ends is None:
        raise ValueError("level_ends is missing")
    ends = [_number(end, f"level_ends[{index}]") for index, end in enumerate(level_ends)]
    if not ends:
        raise ValueError("level_ends is empty")

    each = []
    for end in ends:
        start, stop = _window(time, end - span, end)
        each.append(_mean(time, power, start, stop))
    return max(each), each


def settle_after(time, signal, start, tolerance=0.050):
    """Seconds from start until signal stays within tolerance of its value at the end of the data."""
    time = _time(time)
    signal = _signal(time, signal, "signal")
    tolerance = _number(tolerance, "tolerance", positive=True)
    start = _instant(time, start, "start")
    if start >= time[-1]:
        raise ValueError(f"start = {start} leaves no data after it")

    final = signal[-1]
    window_time, window = _clip(time, signal, start, time[-1])
    return float(_last_entry(window_time, window, final - tolerance, final + tolerance) - start)
