import math

import numpy as np
import pytest

from lulad import model


def test_bias_fit_recovers_a_known_quadratic():
    codes = np.arange(32)
    values = 4.5 + 0.019 * (codes - 16) - 2e-5 * (codes - 16) ** 2
    a, b, c, worst = model.fit_bias(codes, values)
    assert a == pytest.approx(4.5, abs=1e-9)
    assert b == pytest.approx(0.019, abs=1e-9)
    assert c == pytest.approx(-2e-5, abs=1e-9)
    assert worst < 1e-9


def test_bias_fit_reports_its_worst_error():
    codes = np.arange(32)
    values = 4.5 + 0.019 * (codes - 16)
    values[5] += 0.004
    assert model.fit_bias(codes, values)[3] > 0.003


@pytest.mark.parametrize("codes, values", [([15, 16], [4.4, 4.5]), ([1, 2, 3], [4.4, float("nan"), 4.5]),
                                           ([1, 2, 3], [4.4, 4.5])])
def test_bias_fit_refuses_short_or_garbled_readings(codes, values):
    with pytest.raises(model.ModelError):
        model.fit_bias(codes, values)


def exponential(before, after, delay, tau, start=1e-6, stop=3e-6):
    time = np.linspace(0, stop, 300001)
    moving = np.clip(time - start - delay, 0, None)
    return time, after + (before - after) * np.exp(-moving / tau)


@pytest.mark.parametrize("before, after", [(0.0, 3.0), (9.0, 6.0)])
def test_step_timing_recovers_delay_and_time_constant(before, after):
    time, out = exponential(before, after, 40e-9, 25e-9)
    delay, tau = model.step_timing(time, out, 1e-6, 3e-6, before, after)
    assert delay == pytest.approx(40e-9, rel=0.01)
    assert tau == pytest.approx(25e-9, rel=0.01)


def test_step_timing_tells_a_slow_step_from_a_late_one():
    time, late = exponential(0.0, 3.0, 80e-9, 25e-9)
    _, slow = exponential(0.0, 3.0, 40e-9, 50e-9)
    late_delay, late_tau = model.step_timing(time, late, 1e-6, 3e-6, 0.0, 3.0)
    slow_delay, slow_tau = model.step_timing(time, slow, 1e-6, 3e-6, 0.0, 3.0)
    assert late_delay > 1.8 * slow_delay
    assert slow_tau > 1.8 * late_tau


def test_step_timing_fails_on_an_output_that_never_moves():
    time = np.linspace(0, 3e-6, 1001)
    with pytest.raises(model.ModelError):
        model.step_timing(time, np.zeros_like(time), 1e-6, 3e-6, 0.0, 3.0)


def test_switch_resistance_takes_the_load_out():
    assert model.switch_resistance(68e-12 * 533) == pytest.approx(500)
    with pytest.raises(model.ModelError):
        model.switch_resistance(68e-12 * 20)


def test_charges_reproduce_each_step():
    levels = (0, 3, 6, 9, 6, 3, 0)
    known = np.array([0.1e-12, 0.3e-12, 0.5e-12, 0.9e-12])
    extra = model.toggles(levels) @ known
    charges, worst = model.fit_charges(levels, extra)
    assert model.toggles(levels) @ charges == pytest.approx(extra, abs=1e-18)
    assert worst < 1e-18
    assert charges[3] == pytest.approx(0.9e-12 - charges[2] + known[2], abs=1e-18)


def test_charges_refuse_a_wrong_count_or_a_still_step():
    with pytest.raises(model.ModelError):
        model.fit_charges((0, 3, 6), [1e-12])
    with pytest.raises(model.ModelError):
        model.toggles((0, 3, 3))


def test_window_charge_counts_drawn_current_as_positive():
    time = np.linspace(0, 2e-6, 2001)
    current = np.full_like(time, -5e-6)
    current[(time > 0.2e-6) & (time < 0.3e-6)] = -1e-3
    charge, quiescent = model.window_charge(time, current, 0.0, 2e-6)
    assert quiescent == pytest.approx(5e-6)
    assert charge == pytest.approx(5e-6 * 2e-6 + (1e-3 - 5e-6) * 0.1e-6, rel=0.02)


def test_window_charge_fails_outside_the_data():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(model.ModelError):
        model.window_charge(time, np.zeros_like(time), 0.5e-6, 2e-6)


def test_drive_power_is_total_less_the_mean_quiescent():
    time = np.linspace(0, 6e-6, 60001)
    volts = np.full_like(time, 9.0)
    amps = np.full_like(time, -10e-6)
    for start in (1e-6, 3e-6):
        amps[(time >= start + 10e-9) & (time < start + 110e-9)] -= 1e-3
    total, quiescent, drive = model.drive_power(time, [(volts, amps)], [1e-6, 3e-6], 6e-6)
    assert quiescent == pytest.approx(90e-6, rel=1e-6)
    assert drive == pytest.approx(9.0 * 1e-3 * 0.2e-6 / 5e-6, rel=0.01)
    assert total == pytest.approx(quiescent + drive)


def test_power_error_is_signed():
    assert model.power_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.power_error_pct(90.0, 100.0) == pytest.approx(-10.0)
    with pytest.raises(model.ModelError):
        model.power_error_pct(1.0, 0.0)


def test_parameters_print_in_their_units():
    assert model.printed("ton9", 5.5e-9) == "ton9_ns = 5.5"
    assert model.printed("q6_v9", 0.45e-12) == "q6_v9_pc = 0.45"
    assert model.printed("bias9_b", 0.019) == "bias9_b_mv = 19"
    assert model.printed("iq_vdd", 6.4e-6) == "iq_vdd_ua = 6.4"
    with pytest.raises(model.ModelError):
        model.printed("gain", 2.0)


def test_model_card_holds_the_sequencer_timing():
    card = model.model_card({"ron0": 350.0})
    assert "tclk=1e-07" in card and "tsample=9.05e-08" in card and "ron0=350" in card
    assert not math.isnan(float(card.split("ron0=")[1]))
