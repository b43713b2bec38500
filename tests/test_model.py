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
def test_one_step_recovers_delay_and_time_constant(before, after):
    time, out = exponential(before, after, 40e-9, 25e-9)
    t10, settled = model.step_points(time, out, 1e-6, 3e-6, before, after)
    ton, ron, rvolt, worst = model.fit_switch([(after - before, t10, settled)])
    assert ton == pytest.approx(40e-9, rel=0.01)
    assert ron == pytest.approx(25e-9 / 68e-12 - 33, rel=0.01)
    assert rvolt == 0
    assert worst < 0.1e-9


def test_fit_tells_a_slow_step_from_a_late_one():
    time, late = exponential(0.0, 3.0, 80e-9, 25e-9)
    _, slow = exponential(0.0, 3.0, 40e-9, 50e-9)
    late_ton, late_ron, _, _ = model.fit_switch([(3.0, *model.step_points(time, late, 1e-6, 3e-6, 0.0, 3.0))])
    slow_ton, slow_ron, _, _ = model.fit_switch([(3.0, *model.step_points(time, slow, 1e-6, 3e-6, 0.0, 3.0))])
    assert late_ton > 1.8 * slow_ton
    assert slow_ron > 1.8 * late_ron


def test_step_points_fail_on_an_output_that_never_moves():
    time = np.linspace(0, 3e-6, 1001)
    with pytest.raises(model.ModelError):
        model.step_points(time, np.zeros_like(time), 1e-6, 3e-6, 0.0, 3.0)


def test_step_points_fail_on_an_output_that_never_settles():
    time, out = exponential(0.0, 3.0, 40e-9, 25e-9)
    with pytest.raises(model.ModelError):
        model.step_points(time, out - 0.2, 1e-6, 3e-6, 0.0, 3.0)


def test_fit_refuses_a_step_faster_than_the_load():
    time, out = exponential(0.0, 3.0, 40e-9, 68e-12 * 20)
    with pytest.raises(model.ModelError):
        model.fit_switch([(3.0, *model.step_points(time, out, 1e-6, 3e-6, 0.0, 3.0))])


def integrated(size, ton, ron, rvolt, load=68e-12, series=33.0, step=2e-12):
    """10% and settle times of the switch law integrated in time, for comparison with the closed form."""
    remaining, elapsed, t10 = size, 0.0, None
    while remaining > 0.060:
        across = remaining
        for _ in range(30):
            across = remaining - series * across / (ron + rvolt * across)
        remaining -= step * across / (ron + rvolt * across) / load
        elapsed += step
        if t10 is None and remaining <= 0.9 * size:
            t10 = elapsed
    return ton + t10, ton + elapsed


@pytest.mark.parametrize("size, rvolt", [(3.0, 0.0), (9.0, 0.0), (3.0, 200.0), (9.0, 200.0)])
def test_switch_times_agree_with_the_law_integrated(size, rvolt):
    closed = model.switch_times(size, 20e-9, 600.0, rvolt)
    assert closed == pytest.approx(integrated(size, 20e-9, 600.0, rvolt), abs=0.05e-9)


def test_switch_times_without_a_slope_are_the_exponential():
    tau = (600.0 + 33.0) * 68e-12
    t10, settled = model.switch_times(6.0, 20e-9, 600.0, 0.0)
    assert t10 == pytest.approx(20e-9 + tau * math.log(1 / 0.9))
    assert settled == pytest.approx(20e-9 + tau * math.log(6.0 / 0.060))


def test_a_slope_makes_jumps_slower_than_the_exponential():
    _, flat = model.switch_times(9.0, 0.0, 600.0, 0.0)
    _, sloped = model.switch_times(9.0, 0.0, 600.0, 200.0)
    assert sloped > flat + 100e-9


def test_fit_recovers_a_resistance_that_rises_with_voltage():
    rows = [(size, *model.switch_times(size, 20e-9, 600.0, 200.0)) for size in (3.0, 6.0, 9.0)]
    ton, ron, rvolt, worst = model.fit_switch(rows)
    assert ton == pytest.approx(20e-9, rel=1e-3)
    assert ron == pytest.approx(600.0, rel=1e-3)
    assert rvolt == pytest.approx(200.0, rel=1e-3)
    assert worst < 1e-12


def test_fit_of_one_size_keeps_the_plain_exponential():
    rows = [(-3.0, *model.switch_times(3.0, 20e-9, 600.0, 200.0))] * 2
    ton, ron, rvolt, worst = model.fit_switch(rows)
    assert rvolt == 0
    assert worst < 0.1e-9
    assert model.switch_times(3.0, ton, ron, 0.0)[1] == pytest.approx(rows[0][2], abs=0.1e-9)


def test_fit_reports_its_worst_error():
    rows = [(size, *model.switch_times(size, 20e-9, 600.0, 200.0)) for size in (3.0, 6.0, 9.0)]
    rows[1] = (rows[1][0], rows[1][1], rows[1][2] + 20e-9)
    assert model.fit_switch(rows)[3] > 5e-9


def test_fit_keeps_the_delay_at_or_above_zero():
    rows = [(size, *model.switch_times(size, 0.0, 600.0, 200.0)) for size in (3.0, 9.0)]
    rows = [(size, t10 - 5e-9, settled - 5e-9) for size, t10, settled in rows]
    assert model.fit_switch(rows)[0] == 0


@pytest.mark.parametrize("rows", [[], [(3.0, 1e-9)], [(3.0, float("nan"), 100e-9)], [(0.1, 1e-9, 10e-9)]])
def test_fit_refuses_short_or_garbled_rows(rows):
    with pytest.raises(model.ModelError):
        model.fit_switch(rows)


STAGE = """* drivers
ven9 en9_source 0 pwl(0 0 1u 0
+ 2u {vdd})
voff6 off6_source 0 pwl(0 {vdd})
von6 on6_source 0 pwl(0 0)
von3 on3_source 0 pwl(0 0
+ 1u 0)
voff3 off3_source 0 pwl(0 {vdd})
ven0 en0_source 0 pwl(0 0)
ren9 en9_source en9_a 1k
+ 
xout v9 v6 v3 0 vbias6 g9 p6u p6d p3u p3d g0 out lulad_outstage
"""


def test_jump_stage_swaps_every_driver_and_keeps_the_rest():
    text = model.jump_stage(STAGE, "ven9 en9_source 0 0\n")
    lines = text.splitlines()
    assert "ren9 en9_source en9_a 1k" in lines and "xout" in text and "* drivers" in lines
    assert not any(line.split()[0] in model.DRIVERS[1:] for line in lines if line.split())
    assert [line for line in lines if line.startswith("ven9")] == ["ven9 en9_source 0 0"]
    assert "+ 2u {vdd})" not in lines and "+ 1u 0)" not in lines


def test_jump_stage_fails_when_a_driver_is_missing():
    with pytest.raises(model.ModelError):
        model.jump_stage(STAGE.replace("ven0", "vnone"), "")


def test_jump_stage_of_the_block_bench_drives_each_output_once():
    text = model.jump_stage(model.STAGE.read_text(), (model.MODEL / "jump_drivers.sp").read_text())
    names = [line.split()[0] for line in text.splitlines() if line.split() and not line.startswith(("*", "+"))]
    for driver in model.DRIVERS:
        assert names.count(driver) == 1


def level_pins(changes, stop=10e-6):
    """Vectors of the level pins for [(time, level0, level1)], each edge 1 ns."""
    time = np.arange(0, stop, 0.5e-9)
    pins = {"level0": np.zeros_like(time), "level1": np.zeros_like(time)}
    for at, bit0, bit1 in changes:
        for name, bit in (("level0", bit0), ("level1", bit1)):
            pins[name][time >= at] = 1.8 * bit
    return {"time": time, "vdd": np.full_like(time, 1.8), **pins}


def test_period_levels_take_a_skewed_pair_of_bits_as_one_command():
    # 9 to 3: level1 falls 2 ns before level0 rises, so 0 V is commanded for 2 ns
    vectors = level_pins([(1e-6, 1, 1), (3e-6, 0, 0), (5e-6, 0, 1), (7e-6, 0, 0), (7.002e-6, 1, 0)])
    steps = model.period_levels(vectors, (0, 6, 0, 9, 3))
    assert [rail for _, _, rail in steps] == ["v6", None, "v9", "v3"]
    assert [start for start, _, _ in steps] == pytest.approx([1e-6, 3e-6, 5e-6, 7e-6])
    assert steps[-1][1] == pytest.approx(vectors["time"][-1])


def test_period_levels_refuse_another_sequence():
    vectors = level_pins([(1e-6, 1, 0), (3e-6, 1, 1)])
    with pytest.raises(model.ModelError):
        model.period_levels(vectors, (0, 6, 0))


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


def test_settle_error_is_signed():
    assert model.settle_error_pct(615e-9, 660e-9) == pytest.approx(-6.818, abs=1e-3)
    assert model.settle_error_pct(700e-9, 660e-9) == pytest.approx(6.061, abs=1e-3)
    with pytest.raises(model.ModelError):
        model.settle_error_pct(600e-9, 0.0)


def test_parameters_print_in_their_units():
    assert model.printed("ton9", 5.5e-9) == "ton9_ns = 5.5"
    assert model.printed("q6_v9", 0.45e-12) == "q6_v9_pc = 0.45"
    assert model.printed("bias9_b", 0.019) == "bias9_b_mv = 19"
    assert model.printed("iq_vdd", 6.4e-6) == "iq_vdd_ua = 6.4"
    assert model.printed("rvolt9_up", 209.6) == "rvolt9_up_ohm_per_v = 209.6"
    with pytest.raises(model.ModelError):
        model.printed("gain", 2.0)


def test_model_card_holds_the_sequencer_timing():
    card = model.model_card({"ron0": 350.0})
    assert "tclk=1e-07" in card and "tsample=9.05e-08" in card and "ron0=350" in card
    assert not math.isnan(float(card.split("ron0=")[1]))
