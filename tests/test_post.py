import math

import numpy as np
import pytest

from lulad import post
from rawfile import write

TAU = 100e-9
START = 1e-6
STEP = 2e-6
DELAY = 0.2e-6

# gray code of level1 level0 and the rail each level holds
SEQUENCE = [(1, "v3", 3.0), (3, "v6", 6.0), (2, "v9", 9.0), (3, "v6", 6.0), (1, "v3", 3.0), (0, None, 0.0)]
RAIL_VOLTS = {"vdd": 1.8, "v3": 3.0, "v6": 6.0, "v9": 9.0}
RAIL_AMPS = {"vvdd": -10e-6, "vv3": -1e-6, "vv6": -2e-6, "vv9": -3e-6}


def deck(folder, cards):
    (folder / "run.sp").write_text("test deck\n" + "\n".join(cards) + "\n.end\n")


def drive_vectors(sequence=SEQUENCE, slow_step=2, offset=0.02, extra_amps=-2e-6):
    """0-3-6-9-6-3-0 with one slow step that stops short of its rail, and extra current before that level ends."""
    time = np.linspace(0.0, START + len(sequence) * STEP, 140_001)
    ones = np.ones_like(time)
    vectors = {"time": time}
    for name, volts in RAIL_VOLTS.items():
        vectors[f"v({name})"] = volts * ones
    level0, level1, out = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    previous = 0.0
    for index, (code, _, target) in enumerate(sequence):
        command = START + index * STEP
        after = time >= command
        level0[after] = 1.8 * (code & 1)
        level1[after] = 1.8 * (code >> 1)
        tau = 1.5 * TAU if index == slow_step else TAU
        final = target - math.copysign(offset, target - previous) if index == slow_step else target
        elapsed = np.clip(time - command - DELAY, 0.0, None)
        out[after] = (final + (previous - final) * np.exp(-elapsed / tau))[after]
        previous = final
    vectors.update({"v(level0)": level0, "v(level1)": level1, "v(piezo)": out, "v(out)": out, "v(g9)": 4.5 * ones})
    for source, amps in RAIL_AMPS.items():
        vectors[f"i({source})"] = amps * ones
    slow_end = START + (slow_step + 1) * STEP
    vectors["i(vv9)"] = np.where((time > slow_end - 0.5e-6) & (time <= slow_end), RAIL_AMPS["vv9"] + extra_amps, RAIL_AMPS["vv9"])
    return vectors


@pytest.fixture
def drive_folder(tmp_path):
    write(tmp_path / "drive.raw", drive_vectors())
    deck(tmp_path, ["xs9 out g9 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5"])
    return tmp_path


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


# level commands

def test_commands_decode_gray_code_at_half_supply():
    vectors = drive_vectors()
    found = post.commands(vectors)
    assert [code for _, code in found] == [code for code, _, _ in SEQUENCE]
    for index, (at, _) in enumerate(found):
        assert at == pytest.approx(START + index * STEP, abs=1e-9)


def test_commands_take_both_bits_on_one_edge():
    vectors = drive_vectors([(2, "v9", 9.0), (0, None, 0.0)], slow_step=0)
    assert [code for _, code in post.commands(vectors)] == [2, 0]


# drive

def test_drive_figures(drive_folder):
    result = figures(post.drive(drive_folder))
    slow = DELAY + 1.5 * TAU * math.log(2.98 / 0.04)
    assert result["settle_ns"] == pytest.approx(slow * 1e9, rel=2e-3)
    assert result["hold_error_mv"] == pytest.approx(20.0, rel=1e-3)

    steady = sum(-RAIL_VOLTS[source[1:]] * amps for source, amps in RAIL_AMPS.items())
    assert result["quiescent_uw"] == pytest.approx((steady + 9.0 * 2e-6) * 1e6, rel=1e-3)
    span = len(SEQUENCE) * STEP
    assert result["power_uw"] == pytest.approx((steady + 9.0 * 2e-6 * 0.5e-6 / span) * 1e6, rel=1e-3)

    assert result["vgs_max_v"] == pytest.approx(4.5)
    assert result["vds_max_v"] == pytest.approx(9.0)
    assert result["vgd_max_v"] == pytest.approx(4.5)


def test_drive_worst_step_in_either_order(tmp_path):
    early = figures(post.drive(_folder(tmp_path / "early", drive_vectors(slow_step=0, offset=0.03))))
    late = figures(post.drive(_folder(tmp_path / "late", drive_vectors(slow_step=5, offset=0.03))))
    expected = (DELAY + 1.5 * TAU * math.log(2.97 / 0.03)) * 1e9
    assert early["settle_ns"] == pytest.approx(expected, rel=2e-3)
    assert late["settle_ns"] == pytest.approx(expected, rel=2e-3)
    assert early["hold_error_mv"] == pytest.approx(30.0, rel=1e-3)
    assert late["hold_error_mv"] == pytest.approx(30.0, rel=1e-3)


def _folder(folder, vectors, name="drive.raw"):
    folder.mkdir()
    write(folder / name, vectors)
    deck(folder, ["xs9 out g9 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5"])
    return folder


def test_drive_needs_six_steps(tmp_path):
    folder = _folder(tmp_path / "short", drive_vectors(SEQUENCE[:5]))
    with pytest.raises(ValueError, match="six steps"):
        post.drive(folder)


def test_drive_garbled_or_missing_input(drive_folder):
    (drive_folder / "drive.raw").write_text("not a raw file\n")
    with pytest.raises(ValueError):
        post.drive(drive_folder)
    (drive_folder / "drive.raw").unlink()
    with pytest.raises(ValueError, match="no such"):
        post.drive(drive_folder)


def test_drive_unsaved_terminal_fails(tmp_path):
    folder = _folder(tmp_path / "unsaved", drive_vectors())
    deck(folder, ["xs0 out g0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5"])
    with pytest.raises(ValueError, match="not saved"):
        post.drive(folder)


# supply ramps

def test_supply_up_at_the_end_of_the_ramp():
    time = np.linspace(0.0, 20e-6, 20_001)
    ramp = np.clip(time / 10e-6, 0.0, 1.0) * 9.0
    assert post.supply_up(time, ramp) == pytest.approx(0.999 * 10e-6, abs=2e-9)


def test_supply_up_refuses_a_dead_supply():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(ValueError, match="at or below 0 V"):
        post.supply_up(time, np.zeros_like(time))


@pytest.mark.parametrize("vdd_first", [True, False])
def test_supplies_up_takes_the_later_ramp(vdd_first):
    time = np.linspace(0.0, 40e-6, 40_001)
    early, late = (np.clip((time - start) / 10e-6, 0.0, 1.0) for start in (0.0, 10e-6))
    vdd, rails = (early, late) if vdd_first else (late, early)
    vectors = {"time": time, "v(vdd)": 1.8 * vdd, "v(v3)": 3 * rails, "v(v6)": 6 * rails, "v(v9)": 9 * rails}
    assert post.supplies_up(vectors, post.SUPPLIES) == pytest.approx(10e-6 + 0.999 * 10e-6, abs=2e-9)


# power-up

def power_up_vectors(vdd_first, settle9=4e-6, settle6=6e-6, stop=40e-6):
    time = np.linspace(0.0, stop, 40_001)
    early, late = (np.clip((time - start) / 10e-6, 0.0, 1.0) for start in (0.0, 10e-6))
    vdd, rails = (early, late) if vdd_first else (late, early)
    up = 20e-6
    vectors = {"time": time, "v(vdd)": 1.8 * vdd, "v(v3)": 3 * rails, "v(v6)": 6 * rails, "v(v9)": 9 * rails,
               "v(out)": np.zeros_like(time), "v(g0)": np.zeros_like(time)}
    for name, rail, settle in (("vbias9", 9.0, settle9), ("vbias6", 6.0, settle6)):
        # falls linearly into its 50 mV band exactly settle after the supplies are up
        error = np.where(time < up + settle, 0.05 + (up + settle - time) / settle, 0.0)
        vectors[f"v({name})"] = (rail - 4.5) * rails + error
    return vectors


@pytest.mark.parametrize("vdd_first", [True, False])
def test_power_up_settle_from_the_later_supply(tmp_path, vdd_first):
    write(tmp_path / "power_up.raw", power_up_vectors(vdd_first))
    deck(tmp_path, ["xs0 out g0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5"])
    result = figures(post.power_up(tmp_path))
    ramp_end = 10e-6 + 0.999 * 10e-6
    assert result["vbias9_settle_us"] == pytest.approx((20e-6 + 4e-6 - ramp_end) * 1e6, abs=3e-3)
    assert result["vbias6_settle_us"] == pytest.approx((20e-6 + 6e-6 - ramp_end) * 1e6, abs=3e-3)


def test_power_up_not_shown_settled_fails(tmp_path):
    write(tmp_path / "power_up.raw", power_up_vectors(True, settle6=17e-6))
    deck(tmp_path, ["xs0 out g0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5"])
    with pytest.raises(ValueError, match="vbias6 is not shown settled"):
        post.power_up(tmp_path)


# vdd absent

def absent_vectors(spike_at, hold_drive):
    time = np.linspace(0.0, 100e-6, 10_001)
    rails = np.clip(time / 10e-6, 0.0, 1.0)
    zeros = np.zeros_like(time)
    vectors = {"time": time, "v(vdd)": zeros, "v(v3)": 3 * rails, "v(v6)": 6 * rails, "v(v9)": 9 * rails,
               "v(out)": zeros, "v(piezo)": zeros, "v(vbias9)": 4.5 * rails, "v(vbias6)": 1.5 * rails,
               "v(xdut.g9)": 9 * rails, "v(xdut.xout.g6)": 9 * rails, "v(xdut.xout.g3)": zeros.copy(),
               "v(xdut.g0)": zeros, "i(vvdd)": zeros, "i(vv3)": -1e-6 + zeros, "i(vv6)": -2e-6 + zeros,
               "i(vv9)": -3e-6 + zeros}
    vectors["v(xdut.xout.g3)"][np.argmin(abs(time - spike_at))] = 2.0
    vectors["v(xdut.xout.g6)"] = np.where(time > 50e-6, 6.0 - hold_drive, vectors["v(xdut.xout.g6)"])
    return vectors


def test_vdd_absent_judges_the_hold_only(tmp_path):
    write(tmp_path / "vdd_absent.raw", absent_vectors(spike_at=15e-6, hold_drive=0.2))
    deck(tmp_path, ["xs3 out xdut.xout.g3 v3 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5"])
    result = figures(post.vdd_absent(tmp_path))
    assert result["switch_drive_v"] == pytest.approx(0.2, abs=1e-9)
    assert result["rail_current_ua"] == pytest.approx(6.0, rel=1e-6)
    # the gate spike before the hold is left out of both the drive and the stress
    assert result["vgs_max_v"] == pytest.approx(0.0, abs=1e-9)
    assert result["vds_max_v"] == pytest.approx(3.0, abs=1e-9)


def test_vdd_absent_catches_a_switch_in_the_hold(tmp_path):
    write(tmp_path / "vdd_absent.raw", absent_vectors(spike_at=60e-6, hold_drive=0.0))
    deck(tmp_path, ["xs3 out xdut.xout.g3 v3 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5"])
    result = figures(post.vdd_absent(tmp_path))
    assert result["switch_drive_v"] == pytest.approx(2.0, abs=1e-9)
    assert result["vgs_max_v"] == pytest.approx(2.0, abs=1e-9)


def test_switch_drives_take_the_source_by_potential():
    time = np.array([0.0, 1.0])
    vectors = {"time": time, "v(v9)": np.array([9.0, 9.0]), "v(v6)": np.array([6.0, 6.0]),
               "v(v3)": np.array([3.0, 3.0]), "v(out)": np.array([9.0, 0.0]),
               "v(xdut.g9)": np.array([4.5, 9.0]), "v(xdut.xout.g6)": np.array([4.0, 9.0]),
               "v(xdut.xout.g3)": np.array([0.0, 2.5]), "v(xdut.g0)": np.array([3.0, 0.0])}
    drives = post.switch_drives(vectors)
    # out at 9 V is S6's source, out at 0 V is S3's
    assert drives["S9"].tolist() == [4.5, 0.0]
    assert drives["S6"].tolist() == [5.0, -3.0]
    assert drives["S3"].tolist() == [-3.0, 2.5]
    assert drives["S0"].tolist() == [3.0, 0.0]


# vdd fast

def test_vdd_fast_reports_the_peak_and_the_stress(tmp_path):
    time = np.linspace(0.0, 20e-6, 2_001)
    bump = 1.0 * np.exp(-(((time - 12e-6) / 1e-6) ** 2))
    vectors = {"time": time, "v(v9)": 9.0 + 0 * time, "v(v6)": 6.0 + 0 * time,
               "v(vbias9)": 4.5 - bump, "v(vbias6)": 1.5 - 0.5 * bump, "v(out)": 0 * time}
    write(tmp_path / "vdd_fast.raw", vectors)
    deck(tmp_path, ["xl9 out vbias9 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5"])
    lines = post.vdd_fast(tmp_path)
    assert lines[0] == "v9 - vbias9 peaks at 5.5000 V at 12.000 us"
    assert lines[1] == "v6 - vbias6 peaks at 5.0000 V at 12.000 us"
    assert figures(lines)["vgs_max_v"] == pytest.approx(5.5, abs=1e-6)


def test_vdd_fast_needs_its_raw_file(tmp_path):
    deck(tmp_path, ["xl9 out vbias9 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5"])
    with pytest.raises(ValueError, match="no such"):
        post.vdd_fast(tmp_path)


def test_together_reads_its_own_raw_file(tmp_path):
    time = np.linspace(0.0, 20e-6, 201)
    vectors = {"time": time, "v(v9)": 9.0 + 0 * time, "v(v6)": 6.0 + 0 * time,
               "v(vbias9)": 4.5 + 0 * time, "v(vbias6)": 1.5 + 0 * time, "v(out)": 0 * time}
    write(tmp_path / "vdd_fast.raw", vectors)
    deck(tmp_path, ["xl9 out vbias9 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5"])
    with pytest.raises(ValueError, match="no such"):
        post.together(tmp_path)
    write(tmp_path / "together.raw", vectors)
    assert figures(post.together(tmp_path))["vgs_max_v"] == pytest.approx(4.5, abs=1e-6)


# rails re-applied

def reapplied_vectors(bump9=0.3, early=1.0):
    """rails up, removed, re-applied at 20 us, with a rise of v9 - vbias9 on the way back and a larger one before."""
    time = np.linspace(0.0, 40e-6, 4_001)
    shape = np.interp(time, [0, 5e-6, 10e-6, 15e-6, 20e-6, 25e-6, 40e-6], [0, 1, 1, 0, 0, 1, 1])
    back = bump9 * np.exp(-(((time - 27e-6) / 1e-6) ** 2))
    before = early * np.exp(-(((time - 7e-6) / 1e-6) ** 2))
    level1 = np.where(time >= 35e-6, 1.8, 0.0)
    return {"time": time, "v(vdd)": 1.8 + 0 * time, "v(v9)": 9.0 * shape, "v(v6)": 6.0 * shape,
            "v(vbias9)": 9.0 * shape - 4.8 * shape - back - before, "v(vbias6)": 6.0 * shape - 4.7 * shape,
            "v(level0)": 0 * time, "v(level1)": level1, "v(out)": 0 * time}


def test_rails_reapplied_rise_from_the_return_only(tmp_path):
    write(tmp_path / "rails_reapplied.raw", reapplied_vectors())
    deck(tmp_path, ["xl9 out vbias9 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5"])
    found = figures(post.rails_reapplied(tmp_path))
    assert found["bias9_rise_v"] == pytest.approx(0.3, abs=1e-3)
    assert found["bias9_peak_v"] == pytest.approx(5.1, abs=1e-3)
    assert found["bias6_rise_v"] == pytest.approx(0.0, abs=1e-6)


def test_rails_reapplied_needs_a_command(tmp_path):
    vectors = reapplied_vectors()
    vectors["v(level1)"] = 0 * vectors["time"]
    write(tmp_path / "rails_reapplied.raw", vectors)
    deck(tmp_path, ["xl9 out vbias9 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5"])
    with pytest.raises(ValueError, match="none was found"):
        post.rails_reapplied(tmp_path)


def test_rails_reapplied_needs_a_removal(tmp_path):
    vectors = reapplied_vectors()
    time = vectors["time"]
    vectors["v(v9)"] = np.interp(time, [0, 5e-6, 40e-6], [0, 9.0, 9.0])
    write(tmp_path / "rails_reapplied.raw", vectors)
    deck(tmp_path, ["xl9 out vbias9 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5"])
    with pytest.raises(ValueError, match="never removed"):
        post.rails_reapplied(tmp_path)


# supply order

def supply_order_vectors(settle_late=0.0):
    """VDD up at 10 us, a dip at 40 us and back at 45 us, vref gone at 60 us and back at 65 us;
    vbias9 settles 4 us after each rise, vbias6 6 us."""
    time = np.linspace(0.0, 100e-6, 10_001)
    vdd = np.interp(time, [0, 8e-6, 10e-6, 40e-6, 41e-6, 44e-6, 45e-6, 100e-6], [0, 0, 1.8, 1.8, 1.3, 1.3, 1.8, 1.8])
    vref = np.interp(time, [0, 5e-6, 6e-6, 60e-6, 61e-6, 64e-6, 65e-6, 100e-6], [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    vbias9, vbias6 = 9.0 + 0 * time, 6.0 + 0 * time
    for rise, stop in ((10e-6, 41e-6), (45e-6, 61e-6), (65e-6, 100e-6)):
        inside = (time >= rise) & (time <= stop)
        vbias9[inside] = np.where(time[inside] < rise + 4e-6, 9.0, 4.5)
        late = settle_late if rise > 60e-6 else 0.0
        vbias6[inside] = np.where(time[inside] < rise + 6e-6 + late, 6.0, 1.5)
    return {"time": time, "v(vdd)": vdd, "v(vref)": vref, "v(v9)": 9.0 + 0 * time, "v(v6)": 6.0 + 0 * time,
            "v(vbias9)": vbias9, "v(vbias6)": vbias6, "v(out)": 0 * time}


def test_supply_order_takes_the_worst_settle_of_each_rise(tmp_path):
    write(tmp_path / "supply_order.raw", supply_order_vectors(settle_late=3e-6))
    deck(tmp_path, ["xl9 out vbias9 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5"])
    lines = post.supply_order(tmp_path)
    result = figures(lines)
    # each window opens at 99% of the later supply, so the 1 us returns open a few tens of ns early
    assert result["vbias9_settle_us"] == pytest.approx(4.04, abs=0.005)
    assert result["vbias6_settle_us"] == pytest.approx(9.01, abs=0.005)
    assert sum("supplies up at" in line for line in lines) == 6


def test_supply_order_refuses_a_settle_at_the_end_of_its_window(tmp_path):
    write(tmp_path / "supply_order.raw", supply_order_vectors(settle_late=28e-6))
    deck(tmp_path, ["xl9 out vbias9 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5"])
    with pytest.raises(ValueError, match="vbias6 is not shown settled after the supplies came up at 64.990 us"):
        post.supply_order(tmp_path)


def test_supply_windows_start_at_the_later_rise_and_end_at_each_fall():
    time = np.arange(0.0, 10.0)
    vdd = np.array([0, 1.8, 1.8, 1.8, 1.0, 1.0, 1.8, 1.8, 1.8, 1.8])
    vref = np.array([0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 0, 1.2])
    assert post.supply_windows(time, [vdd, vref]) == [(2.0, 3.0), (6.0, 7.0), (9.0, 9.0)]


def test_supply_windows_need_a_rise():
    with pytest.raises(ValueError, match="must start below"):
        post.supply_windows(np.arange(3.0), [np.array([1.8, 1.8, 1.8])])


# stage bench

def stage_vectors(sequence=SEQUENCE, slow_step=3):
    """The drive stimulus with its level pins replaced by the six drivers: S0 preset, then one edge
    group a step, the first edge of each group 100 ns after the step's start."""
    vectors = drive_vectors(sequence, slow_step=slow_step, offset=0.0)
    time = vectors["time"]
    for name in post.DRIVERS:
        vectors[f"v({name})"] = np.zeros_like(time)
    vectors["v(en0)"] = np.where((time > 0.3e-6) & (time < START + 100e-9), 1.8, 0.0)
    for index in range(len(sequence)):
        edge = START + index * STEP + 100e-9
        name = post.DRIVERS[index % 5]
        vectors[f"v({name})"] = np.where((time > edge) & (time < edge + 150e-9), 1.8, vectors[f"v({name})"])
    return vectors


def test_stage_settle_from_100_ns_before_the_first_driver_edge(tmp_path):
    result = figures(post.stage(_folder(tmp_path / "stage", stage_vectors(), "stage.raw")))
    slow = DELAY + 1.5 * TAU * math.log(3.0 / 0.06)
    assert result["settle_ns"] == pytest.approx(slow * 1e9, rel=2e-3)
    assert result["vgs_max_v"] == pytest.approx(4.5)


def test_stage_sequences_group_close_edges():
    found = post.sequences(stage_vectors())
    assert len(found) == 7
    for index, at in enumerate(found[1:]):
        assert at == pytest.approx(START + index * STEP + 100e-9, abs=2e-9)


def test_stage_needs_a_preset_and_six_sequences(tmp_path):
    folder = _folder(tmp_path / "short", stage_vectors(SEQUENCE[:5], slow_step=0), "stage.raw")
    with pytest.raises(ValueError, match="six sequences"):
        post.stage(folder)


# bias chain alone

def bias_up_vectors(rails_first, settle, across=4.5):
    time = np.linspace(0.0, 60e-6, 60_001)
    vdd_start, rail_start = (10e-6, 0.0) if rails_first else (0.0, 10e-6)
    vectors = {"time": time}
    for name, volts, start in (("vdd", 1.8, vdd_start), ("v6", 6.0, rail_start), ("v9", 9.0, rail_start)):
        vectors[f"v({name})"] = volts * np.clip((time - start) / 10e-6, 0.0, 1.0)
    elapsed = np.clip(time - 20e-6, 0.0, None)
    for rail, bias in (("v9", "vbias9"), ("v6", "vbias6")):
        vectors[f"v({bias})"] = vectors[f"v({rail})"] - across * (1 - np.exp(-elapsed / (settle / math.log(across / 0.05))))
    return vectors


def test_bias_up_takes_the_worse_order(tmp_path):
    write(tmp_path / "bias_up_rails_first.raw", bias_up_vectors(True, 6e-6))
    write(tmp_path / "bias_up_vdd_first.raw", bias_up_vectors(False, 9e-6, 4.6))
    result = figures(post.bias_up(tmp_path))
    assert result["vbias9_settle_us"] == pytest.approx(9.0, rel=2e-3)
    assert result["vbias6_settle_us"] == pytest.approx(9.0, rel=2e-3)
    assert result["bias9_peak_v"] == pytest.approx(4.6, rel=1e-3)
    assert result["bias6_peak_v"] == pytest.approx(4.6, rel=1e-3)


def test_bias_up_needs_both_orders(tmp_path):
    write(tmp_path / "bias_up_rails_first.raw", bias_up_vectors(True, 6e-6))
    with pytest.raises(ValueError, match="no such"):
        post.bias_up(tmp_path)
