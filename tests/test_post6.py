import numpy as np
import pytest

from lulad import post6
from rawfile import write

TAU = 60e-9
START = 1e-6
STEP = 1.25e-6
DELAY = 0.3e-6
RAILS = {"v1p8": 1.8, "v3p6": 3.6, "v5p4": 5.4, "v7p2": 7.2, "v9": 9.0}
CODES = [0b001, 0b011, 0b010, 0b110, 0b111, 0b110, 0b010, 0b011, 0b001, 0b000]
SHIFTER_DELAY = 5e-9


def vectors(codes=CODES, late=None):
    """The ten steps, every shifter answering its driver after SHIFTER_DELAY, late[0] answering late[1] s later."""
    time = np.linspace(0.0, START + len(codes) * STEP, 200_001)
    ones = np.ones_like(time)
    found = {"time": time, "v(vdd)": 1.8 * ones}
    found.update({f"v({name})": volts * ones for name, volts in RAILS.items()})
    bits = np.zeros((3, time.size))
    out, previous = np.zeros_like(time), 0.0
    for index, code in enumerate(codes):
        command = START + index * STEP
        after = time >= command
        for bit in range(3):
            bits[bit][after] = 1.8 * (code >> bit & 1)
        target = RAILS.get(post6.RAILS[code], 0.0) if post6.RAILS.get(code) else 0.0
        elapsed = np.clip(time - command - DELAY, 0.0, None)
        out[after] = (target + (previous - target) * np.exp(-elapsed / TAU))[after]
        previous = target
    found.update({f"v(level{bit})": bits[bit] for bit in range(3)})
    found["v(piezo)"] = found["v(out)"] = out
    found["v(g9)"] = 4.5 * ones
    for source in post6.SUPPLIES:
        found[f"i({source})"] = -1e-6 * ones
    for domain, pairs in post6.SHIFTERS.items():
        rail = RAILS[post6.DOMAIN_RAILS[domain]]
        for number, (driver, output) in enumerate(pairs):
            drive = 1.8 * ((time // (2e-6 + number * 1e-6)) % 2)
            shift = SHIFTER_DELAY + (late[1] if late and late[0] == output else 0.0)
            answer = 1.8 * (((time - shift) // (2e-6 + number * 1e-6)) % 2)
            found[f"v(xdut.{driver})"] = drive
            found[f"v(xdut.{output})"] = rail - 4.5 * answer / 1.8
    return found


def test_ten_levels_are_read_with_their_rails():
    steps = post6.levels(vectors())
    assert [rail for _, _, rail in steps] == ["v1p8", "v3p6", "v5p4", "v7p2", "v9", "v7p2", "v5p4", "v3p6", "v1p8", None]


def test_a_code_that_names_no_level_is_refused():
    with pytest.raises(ValueError, match="names no level"):
        post6.levels(vectors(CODES[:4] + [0b100] + CODES[5:]))


def test_too_few_steps_are_refused():
    with pytest.raises(ValueError, match="ten|10"):
        post6.levels(vectors(CODES[:9]))


def test_every_domain_takes_its_worst_shifter_edge():
    found = post6.shifter_delays(vectors(late=("p5d", 7e-9)))
    assert found["9"][0] == pytest.approx(SHIFTER_DELAY, abs=0.2e-9)
    assert found["7"][0] == pytest.approx(SHIFTER_DELAY, abs=0.2e-9)
    assert found["5"][0] == pytest.approx(SHIFTER_DELAY + 7e-9, abs=0.2e-9)


def test_a_shifter_that_never_answers_is_refused():
    found = vectors()
    found["v(xdut.p1u)"] = RAILS["v5p4"] * np.ones_like(found["time"])
    with pytest.raises(ValueError, match="p1u never answers"):
        post6.shifter_delays(found)


def test_drive_figures(tmp_path):
    write(tmp_path / "drive.raw", vectors())
    (tmp_path / "run.sp").write_text("test deck\nxs9 out g9 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\n.end\n")
    lines = post6.drive(tmp_path)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}
    assert figures["settle_ns"] == pytest.approx(300 + 60 * np.log(1.8 / 0.06), rel=0.02)
    assert figures["hold_error_mv"] < 1
    assert figures["quiescent_uw"] == pytest.approx(1.8 + 1.8 + 3.6 + 5.4 + 7.2 + 9.0, rel=1e-3)
    assert set(figures) >= {"delay9_ns", "delay7_ns", "delay5_ns", "power_uw", "vgs_max_v"}
