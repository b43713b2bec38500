import math

import numpy as np
import pytest

from lulad.measure import hold_error, mean_power, quiescent_power, settle_after, settle_time

TAU = 100e-9


def exponential(start_value, final_value, step_at, stop=4e-6, points=400_001):
    time = np.linspace(0.0, stop, points)
    elapsed = np.clip(time - step_at, 0.0, None)
    return time, final_value + (start_value - final_value) * np.exp(-elapsed / TAU)


# settle_time

def test_settle_rising_exponential():
    time, out = exponential(3.0, 6.0, 1e-6)
    assert settle_time(time, out, 6.0, 1e-6, 4e-6) == pytest.approx(TAU * math.log(3.0 / 0.06), rel=1e-3)


def test_settle_falling_exponential():
    time, out = exponential(9.0, 6.0, 1e-6)
    assert settle_time(time, out, 6.0, 1e-6, 4e-6) == pytest.approx(TAU * math.log(3.0 / 0.06), rel=1e-3)


def test_settle_counts_from_the_command():
    time, out = exponential(0.0, 3.0, 1.2e-6)
    expected = 0.2e-6 + TAU * math.log(3.0 / 0.06)
    assert settle_time(time, out, 3.0, 1e-6, 4e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_takes_the_last_entry_and_the_right_edge():
    # enters at 0.919 us, leaves, re-enters from above at 1.35 us, leaves below, last entry from below at 2.7 us
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-6
    out = np.array([0.0, 3.2, 2.8, 3.0, 3.0])
    assert settle_time(time, out, 3.0, 0.0, 4e-6) == pytest.approx(2.7e-6, rel=1e-9)
    assert settle_time(time, out, 3.0, 0.5e-6, 4e-6) == pytest.approx(2.2e-6, rel=1e-9)


def test_settle_tolerance_scales_the_answer():
    time, out = exponential(0.0, 3.0, 0.0)
    assert settle_time(time, out, 3.0, 0.0, 4e-6, tolerance=0.03) == pytest.approx(
        TAU * math.log(3.0 / 0.03), rel=1e-3)


def test_settle_is_zero_when_inside_from_the_start():
    time, out = exponential(3.0, 3.0, 0.0)
    assert settle_time(time, out, 3.02, 1e-6, 2e-6) == 0.0


def test_settle_raises_when_never_settled():
    time, out = exponential(0.0, 3.0, 1e-6)
    with pytest.raises(ValueError, match="never settled"):
        settle_time(time, out, 3.0, 1e-6, 1.2e-6)
    with pytest.raises(ValueError, match="never settled"):
        settle_time(time, out, 6.0, 1e-6, 4e-6)


# hold_error

def test_hold_error_interpolates():
    time = np.array([0.0, 1e-6, 2e-6])
    out = np.array([0.0, 3.0, 6.0])
    assert hold_error(time, out, 4.4, 1.5e-6) == pytest.approx(0.1, abs=1e-12)
    assert hold_error(time, out, 4.6, 1.5e-6) == pytest.approx(0.1, abs=1e-12)
    assert hold_error(time, out, 3.0, 1e-6) == pytest.approx(0.0, abs=1e-12)


# mean_power

def test_mean_power_sign_of_delivered_and_absorbed():
    time = np.linspace(0.0, 1e-6, 11)
    rail = np.full_like(time, 9.0)
    delivering = np.full_like(time, -1e-3)
    absorbing = np.full_like(time, 0.2e-3)
    assert mean_power(time, [(rail, delivering)], 0.0, 1e-6) == pytest.approx(9e-3)
    assert mean_power(time, [(rail, delivering), (rail, absorbing)], 0.0, 1e-6) == pytest.approx(7.2e-3)


def test_mean_power_ramp_with_interpolated_ends():
    # power 9 V * 1 mA/us * t, exact under the trapezoid rule
    time = np.linspace(0.0, 2e-6, 5)
    voltage = np.full_like(time, 9.0)
    current = -1e3 * time
    start, stop = 0.3e-6, 1.7e-6
    assert mean_power(time, [(voltage, current)], start, stop) == pytest.approx(9.0 * 1e3 * (start + stop) / 2)


def test_mean_power_square_wave():
    period = 1e-6
    time = np.linspace(0.0, 4 * period, 40_001)
    current = np.where((time % period) < period / 2, -2e-3, 0.0)
    voltage = np.full_like(time, 1.8)
    assert mean_power(time, [(voltage, current)], period, 3 * period) == pytest.approx(1.8e-3, rel=1e-3)
    assert mean_power(time, [(voltage, current)], 1.0 * period, 1.5 * period) == pytest.approx(3.6e-3, rel=1e-3)


# quiescent_power

def quiescent_case(first, second):
    time = np.linspace(0.0, 4e-6, 4001)
    current = np.where(time <= 2e-6, -first, -second)
    voltage = np.full_like(time, 9.0)
    return time, [(voltage, current)]


@pytest.mark.parametrize("first, second", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_quiescent_picks_the_worst_level(first, second):
    time, pairs = quiescent_case(first, second)
    worst, each = quiescent_power(time, pairs, [2e-6, 4e-6])
    assert each == pytest.approx([9 * first, 9 * second], rel=1e-3)
    assert worst == pytest.approx(27e-6, rel=1e-3)


def test_quiescent_uses_only_the_last_span():
    time, pairs = quiescent_case(1e-6, 3e-6)
    worst, each = quiescent_power(time, pairs, [2.4e-6], span=0.2e-6)
    assert each == pytest.approx([27e-6], rel=1e-3)
    _, each = quiescent_power(time, pairs, [2.4e-6], span=0.8e-6)
    assert each == pytest.approx([(9e-6 * 0.4 + 27e-6 * 0.4) / 0.8], rel=1e-2)


# settle_after

def test_settle_after_exponential():
    time, signal = exponential(0.0, 1.8, 1e-6)
    assert settle_after(time, signal, 1e-6) == pytest.approx(TAU * math.log(1.8 / 0.05), rel=1e-3)
    assert settle_after(time, signal, 1.1e-6) == pytest.approx(TAU * math.log(1.8 / 0.05) - 0.1e-6, rel=1e-3)


def test_settle_after_falling_signal():
    time, signal = exponential(3.0, 1.2, 1e-6)
    assert settle_after(time, signal, 1e-6, tolerance=0.018) == pytest.approx(TAU * math.log(100.0), rel=1e-3)


def test_settle_after_is_zero_when_already_settled():
    time, signal = exponential(0.0, 1.8, 1e-6)
    assert settle_after(time, signal, 2e-6) == 0.0


# garbled input

def good():
    time = np.linspace(0.0, 1e-6, 11)
    return time, np.linspace(0.0, 3.0, 11)


def with_nan(values):
    values = np.array(values, dtype=float)
    values[5] = np.nan
    return values


GARBLED = {
    "missing time": lambda time, out: (None, out),
    "missing out": lambda time, out: (time, None),
    "empty": lambda time, out: ([], []),
    "one sample": lambda time, out: (time[:1], out[:1]),
    "nan in time": lambda time, out: (with_nan(time), out),
    "nan in out": lambda time, out: (time, with_nan(out)),
    "infinite out": lambda time, out: (time, np.where(out > 2.0, np.inf, out)),
    "unequal lengths": lambda time, out: (time, out[:-1]),
    "unsorted time": lambda time, out: (time[::-1], out),
    "text": lambda time, out: (time, ["a"] * time.size),
    "two-dimensional": lambda time, out: (time, np.vstack([out, out])),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_series(case):
    time, out = GARBLED[case](*good())
    pairs = [(out, out)]
    with pytest.raises(ValueError):
        settle_time(time, out, 3.0, 0.0, 1e-6)
    with pytest.raises(ValueError):
        hold_error(time, out, 3.0, 0.5e-6)
    with pytest.raises(ValueError):
        mean_power(time, pairs, 0.0, 1e-6)
    with pytest.raises(ValueError):
        quiescent_power(time, pairs, [1e-6], span=0.5e-6)
    with pytest.raises(ValueError):
        settle_after(time, out, 0.0)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-6), (0.0, 1.1e-6), (0.6e-6, 0.4e-6), (None, 1e-6),
                                         (float("nan"), 1e-6)])
def test_window_outside_the_data(start, stop):
    time, out = good()
    pairs = [(np.full_like(time, 9.0), -out)]
    with pytest.raises(ValueError):
        settle_time(time, out, 3.0, start, stop)
    with pytest.raises(ValueError):
        mean_power(time, pairs, start, stop)


def test_instants_outside_the_data():
    time, out = good()
    pairs = [(np.full_like(time, 9.0), -out)]
    with pytest.raises(ValueError):
        hold_error(time, out, 3.0, 1.5e-6)
    with pytest.raises(ValueError):
        settle_after(time, out, -1e-9)
    with pytest.raises(ValueError):
        settle_after(time, out, 1e-6)
    with pytest.raises(ValueError):
        quiescent_power(time, pairs, [0.3e-6], span=0.5e-6)
    with pytest.raises(ValueError):
        quiescent_power(time, pairs, [], span=0.5e-6)
    with pytest.raises(ValueError):
        quiescent_power(time, pairs, None)
    with pytest.raises(ValueError):
        mean_power(time, [], 0.0, 1e-6)
    with pytest.raises(ValueError):
        mean_power(time, None, 0.0, 1e-6)
    with pytest.raises(ValueError):
        mean_power(time, [(out,)], 0.0, 1e-6)
