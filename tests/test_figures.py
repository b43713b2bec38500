import numpy as np
import pytest
import rawfile

from lulad import figures, trim

STEP_CODES = (1, 3, 2, 3, 1, 0)
RAIL_VOLTS = {0: 0.0, 1: 3.0, 3: 6.0, 2: 9.0}


def drive_vectors(codes=STEP_CODES):
    time = np.arange(0, 14e-6, 5e-9)
    starts = 1e-6 + 2e-6 * np.arange(len(codes))
    code = np.zeros_like(time, dtype=int)
    out = np.zeros_like(time)
    for start, value in zip(starts, codes):
        after = time >= start
        code[after] = value
        previous = out[np.searchsorted(time, start) - 1]
        out[after] = RAIL_VOLTS[value] + (previous - RAIL_VOLTS[value]) * np.exp(-(time[after] - start) / 100e-9)
    vdd = np.full_like(time, 1.8)
    return {
        "time": time, "v(piezo)": out, "v(vdd)": vdd,
        "v(level0)": vdd * (code & 1), "v(level1)": vdd * (code >> 1 & 1),
        "v(v3)": np.full_like(time, 3.0), "v(v6)": np.full_like(time, 6.0), "v(v9)": np.full_like(time, 9.0),
        "i(vvdd)": np.full_like(time, -7e-6), "i(vv3)": np.zeros_like(time),
        "i(vv6)": np.full_like(time, -4e-6), "i(vv9)": np.full_like(time, -4e-6),
    }


def power_up_vectors():
    time = np.arange(0, 40e-6, 20e-9)
    ramp = np.clip(time / 10e-6, 0, 1)
    late = np.clip((time - 10e-6) / 10e-6, 0, 1)
    settled = np.clip((time - 20e-6) / 5e-6, 0, 1)
    return {
        "time": time, "v(vdd)": 1.8 * late, "v(v3)": 3 * ramp, "v(v6)": 6 * ramp, "v(v9)": 9 * ramp,
        "v(vbias9)": 9 * ramp - 4.5 * settled, "v(vbias6)": 6 * ramp - 4.49 * settled,
    }


def trim_log(temperatures, offset=0.0):
    lines = ["Circuit: lulad trim search on one die"]
    for temperature in temperatures:
        shift = 0.01 if temperature != trim.SEARCH_TEMP else 0.0
        for code in trim.CODES:
            bias9 = 4.18 + 0.02 * code + offset + shift
            lines.append(f"reading {temperature:g} {code} {bias9:.5f} {bias9 - 0.007:.5f} 1.2 1.2")
    bias9 = 4.18 + 0.02 * trim.NOMINAL_CODE + offset
    lines.append(f"repeat {temperatures[0]:g} {trim.NOMINAL_CODE} {bias9:.5f} {bias9 - 0.007:.5f} 1.2 1.2")
    return "\n".join(lines) + "\n"


def make_run(root, dies=3):
    spec = root / "spec"
    for corner, (_, temperature, _) in figures.CORNERS.items():
        folder = spec / "drive" / corner
        folder.mkdir(parents=True)
        rawfile.write(folder / "drive.raw", drive_vectors())
        for bench in ("rails_first", "vdd_first"):
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            rawfile.write(folder / "power_up.raw", power_up_vectors())
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        for name, scale in (("period.raw", 1.0), ("period_model.raw", 1.02)):
            vectors = drive_vectors()
            time = vectors["time"]
            edges = np.zeros_like(time)
            for start in 1e-6 + 2e-6 * np.arange(len(STEP_CODES)):
                edges[(time >= start + 10e-9) & (time < start + 110e-9)] = 1e-3
            vectors["i(vv9)"] = (vectors["i(vv9)"] - edges) * scale
            vectors["v(vbias9)"] = vectors["v(v9)"] - 4.5
            vectors["v(vbias6)"] = vectors["v(v6)"] - 4.5
            rawfile.write(folder / name, vectors)
        folder = spec / "trim" / corner
        folder.mkdir(parents=True)
        temperatures = [trim.SEARCH_TEMP] if temperature == trim.SEARCH_TEMP else [trim.SEARCH_TEMP, temperature]
        (folder / "trim.log").write_text(trim_log(temperatures))
    for die in range(1, dies + 1):
        folder = spec / "trim" / f"{figures.TYPICAL}_sample_{die}"
        folder.mkdir(parents=True)
        (folder / "trim.log").write_text(trim_log([trim.SEARCH_TEMP], 0.01 * die))
    return root


def run_main(run, output):
    output.mkdir(exist_ok=True)
    figures.main([str(run), str(output)])


# a complete run

def test_every_plot_is_written(tmp_path):
    run = make_run(tmp_path / "run")
    run_main(run, tmp_path / "doc")
    for name in figures.PLOTS:
        assert (tmp_path / "doc" / name).read_bytes().startswith(b"\x89PNG")


def test_dies_are_found_in_number_order(tmp_path):
    run = make_run(tmp_path / "run", dies=11)
    assert [number for number, _ in figures.trim_samples(run)] == list(range(1, 12))


def test_running_mean_of_one_period():
    time = np.linspace(0, 1e-6, 10001)
    values = 1.0 + np.sin(2 * np.pi * time / 100e-9)
    mean = figures.running_mean(time, values, 100e-9)
    assert np.isnan(mean[0])
    assert np.allclose(mean[time >= 100e-9], 1.0, atol=1e-5)


# missing inputs

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such folder"):
        run_main(tmp_path / "nothing", tmp_path / "doc")


def test_missing_raw_file_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "drive" / "ss_n40C_1v62" / "drive.raw").unlink()
    with pytest.raises(SystemExit, match=r"ss_n40C_1v62/drive.raw: no such file"):
        run_main(run, tmp_path / "doc")


def test_missing_corner_fails(tmp_path):
    run = make_run(tmp_path / "run")
    for path in (run / "spec" / "vdd_first" / "ff_105C_1v98").iterdir():
        path.unlink()
    (run / "spec" / "vdd_first" / "ff_105C_1v98").rmdir()
    with pytest.raises(SystemExit, match=r"power_up.png: .*vdd_first/ff_105C_1v98/power_up.raw: no such file"):
        run_main(run, tmp_path / "doc")


@pytest.mark.parametrize("bench, corner, vector, reason", [
    ("drive", "tt_27C_1v80", "i(vv6)", r"drive.raw: no vector i\(vv6\)"),
    ("rails_first", "ss_n40C_1v62", "v(vbias6)", r"power_up.raw: no vector v\(vbias6\)"),
])
def test_missing_vector_fails(tmp_path, bench, corner, vector, reason):
    run = make_run(tmp_path / "run")
    vectors = drive_vectors() if bench == "drive" else power_up_vectors()
    del vectors[vector]
    name = "drive.raw" if bench == "drive" else "power_up.raw"
    rawfile.write(run / "spec" / bench / corner / name, vectors)
    with pytest.raises(SystemExit, match=reason):
        run_main(run, tmp_path / "doc")


def test_short_drive_fails(tmp_path):
    run = make_run(tmp_path / "run")
    rawfile.write(run / "spec" / "drive" / figures.TYPICAL / "drive.raw", drive_vectors(STEP_CODES[:5]))
    with pytest.raises(SystemExit, match="5 were found"):
        run_main(run, tmp_path / "doc")


def test_missing_trim_log_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "trim" / f"{figures.TYPICAL}_sample_2" / "trim.log").unlink()
    with pytest.raises(SystemExit, match=r"sample_2/trim.log: no such file"):
        run_main(run, tmp_path / "doc")


def test_missing_trim_reading_fails(tmp_path):
    run = make_run(tmp_path / "run")
    path = run / "spec" / "trim" / "ss_n40C_1v62" / "trim.log"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("reading -40 7 ")))
    with pytest.raises(SystemExit, match="trim readings missing, the first at -40 C, code 7"):
        run_main(run, tmp_path / "doc")


def test_missing_dies_fail(tmp_path):
    run = make_run(tmp_path / "run", dies=0)
    with pytest.raises(SystemExit, match="no mismatch dies"):
        run_main(run, tmp_path / "doc")
