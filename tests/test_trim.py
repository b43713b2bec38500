import pytest

from lulad import trim


def linear_die(offset_v, step_v=0.02):
    return lambda code: 4.5 + offset_v + (code - trim.NOMINAL_CODE) * step_v


def log_line(temperature, code, bias9, bias6, feedback=1.2, reference=1.2):
    return f"reading {temperature:g} {code} {bias9} {bias6} {feedback} {reference}"


def full_log(temperatures, feedback=1.2):
    lines = ["Circuit: lulad trim search on one die"]
    for temperature in temperatures:
        for code in trim.CODES:
            bias9 = 4.2 + 0.02 * code + (0.1 if temperature != 27 else 0.0)
            lines.append(log_line(temperature, code, bias9, bias9 - 0.01, feedback))
    bias9 = 4.2 + 0.02 * trim.NOMINAL_CODE
    lines.append("repeat" + log_line(temperatures[0], trim.NOMINAL_CODE, bias9, bias9 - 0.01)[7:])
    return "\n".join(lines) + "\n"


# known answers

def test_nominal_die_keeps_code_16():
    assert trim.search(linear_die(0.0)) == 16


def test_low_die_raises_code():
    # 0.1 v low with 20 mv steps needs exactly five codes up
    assert trim.search(linear_die(-0.1)) == 21


def test_high_die_lowers_code():
    assert trim.search(linear_die(0.062)) == 13


def test_range_ends_clip():
    assert trim.search(linear_die(-1.0)) == 31
    assert trim.search(linear_die(1.0)) == 0


def test_falling_reading_is_followed():
    assert trim.search(lambda code: 5.0 - 0.02 * code) == 25


def test_tie_goes_to_lower_code():
    assert trim.search(lambda code: 4.5 + 0.25 * (code - 10.5)) == 10


def test_search_reads_every_code_once():
    asked = []
    trim.search(lambda code: asked.append(code) or 4.5)
    assert asked == list(range(32))


# code range

@pytest.mark.parametrize("code", [-1, 32, 16.0, "16", True, None])
def test_codes_outside_range_are_refused(code):
    with pytest.raises(ValueError):
        trim.check_code(code)


def test_pin_levels_refuse_code_32():
    with pytest.raises(ValueError):
        trim.pin_levels(32, 1.8)


def test_pin_levels_are_lsb_first():
    assert trim.pin_levels(16, 1.8) == [0.0, 0.0, 0.0, 0.0, 1.8]
    assert trim.pin_levels(5, 1.62) == [1.62, 0.0, 1.62, 0.0, 0.0]


def test_control_script_steps_every_code_at_each_temperature():
    script = trim.control_script(1.8, [27, -40])
    assert script.count("\nop\n") == 65
    assert script.index("option temp=27") < script.index("option temp=-40")
    assert "alter" in script and "alterparam" not in script and "reset" not in script


# parsing ngspice output

def test_parse_and_figures_at_another_corner():
    readings = trim.parse(full_log([27, -40]), [27, -40])
    results = trim.figures(readings, -40)
    assert results["trim_code"] == 15
    assert results["bias9_v"] == pytest.approx(4.2 + 0.3 + 0.1)
    assert results["bias6_v"] == pytest.approx(4.2 + 0.3 + 0.1 - 0.01)
    assert results["untrimmed_bias9_v"] == pytest.approx(4.2 + 0.32 + 0.1)
    assert results["code31_bias9_v"] == pytest.approx(4.2 + 0.62 + 0.1)


def test_missing_output_fails():
    with pytest.raises(trim.TrimError, match="missing"):
        trim.parse("", [27])


def test_one_missing_code_fails():
    text = "\n".join(line for line in full_log([27]).splitlines() if not line.startswith("reading 27 7 "))
    with pytest.raises(trim.TrimError, match="code 7"):
        trim.parse(text, [27])


def test_garbled_reading_fails():
    text = full_log([27]).replace("reading 27 3 4.26", "reading 27 3 4.2x6")
    with pytest.raises(trim.TrimError, match="unreadable"):
        trim.parse(text, [27])


def test_simulator_error_fails():
    text = full_log([27]) + "Error: no such vector vbias9\n"
    with pytest.raises(trim.TrimError, match="ngspice reported an error"):
        trim.parse(text, [27])


def test_gmin_fallback_that_converges_is_accepted():
    text = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n" + full_log([27])
    assert trim.parse(text, [27])[(27.0, 16)]


def test_transient_operating_point_fails():
    text = "Warning: source stepping failed\nNote: Transient op started\n" + full_log([27])
    with pytest.raises(trim.TrimError, match="source stepping failed"):
        trim.parse(text, [27])


def test_changed_die_fails():
    text = full_log([27]).replace("repeat 27 16 4.52", "repeat 27 16 4.53")
    with pytest.raises(trim.TrimError, match="die changed"):
        trim.parse(text, [27])


def test_missing_repeat_fails():
    text = "\n".join(line for line in full_log([27]).splitlines() if not line.startswith("repeat"))
    with pytest.raises(trim.TrimError, match="repeated"):
        trim.parse(text, [27])


def test_ignored_temperature_fails():
    text = full_log([27]) + "\n".join(log_line(-40, code, 4.2 + 0.02 * code, 4.19 + 0.02 * code) for code in trim.CODES)
    with pytest.raises(trim.TrimError, match="temperature change"):
        trim.parse(text, [27, -40])


def test_converter_off_state_fails():
    with pytest.raises(trim.TrimError, match="on state"):
        trim.parse(full_log([27], feedback=0.3), [27])


def test_missing_environment_exits_nonzero(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) != 0


# the undrawn blocks' schematics where the netlist lacks them

def test_deck_takes_each_extraction_only_when_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    merged = tmp_path / "build" / "merged"
    merged.mkdir(parents=True)
    for cell in trim.LULAD.chain:
        (merged / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    alone = tmp_path / "alone.spice"
    alone.write_text(".subckt lulad_vtoi vdd vss vref pg fb itail d1 su\n.ends\n")
    some = tmp_path / "some.spice"
    some.write_text(alone.read_text() + ".SUBCKT lulad_railgen rail vss ia ib ic vbias\n.ends\n")
    whole = tmp_path / "whole.spice"
    whole.write_text(some.read_text() + ".subckt lulad_sinkgate vdd vss vref d1 su nbias ncas hold\n"
                     ".ends\n.subckt lulad_mirror\n.ends\n")
    paths = [str(merged / f"{cell}.spice") for cell in ("lulad_mirror", "lulad_railgen", "lulad_sinkgate")]
    for netlist, expected in ((alone, (1, 1, 1)), (some, (1, 0, 1)), (whole, (0, 0, 0))):
        deck = tmp_path / f"{netlist.stem}.sp"
        trim.write_deck(deck, header, netlist, 1.8, [27.0])
        text = deck.read_text()
        assert tuple(text.count(path) for path in paths) == expected
        assert str(merged / "lulad_vtoi.spice") not in text


def test_deck_refuses_a_missing_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    netlist = tmp_path / "alone.spice"
    netlist.write_text(".subckt lulad_vtoi vdd vss vref pg fb itail d1 su\n.ends\n")
    with pytest.raises(trim.TrimError, match="make netlists"):
        trim.write_deck(tmp_path / "trim.sp", tmp_path / "header.spice", netlist, 1.8, [27.0])


def test_deck_needs_its_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        trim.write_deck(tmp_path / "trim.sp", tmp_path / "header.spice", tmp_path / "absent.spice", 1.8, [27.0])


# the six-level design reads three generators

def test_three_generators_read_and_trim_on_the_first():
    design = trim.DESIGNS["lulad6"]
    lines = []
    for code in trim.CODES:
        lines.append(f"reading 27 {code} {4.2 + 0.02 * code} {4.21 + 0.02 * code} {4.19 + 0.02 * code} 1.2 1.2")
    lines.append(f"repeat 27 16 {4.2 + 0.02 * 16} {4.21 + 0.02 * 16} {4.19 + 0.02 * 16} 1.2 1.2")
    results = trim.figures(trim.parse("\n".join(lines), [27], design), 27, design)
    assert results["trim_code"] == 15
    assert results["bias7_v"] == pytest.approx(4.51)
    assert results["untrimmed_bias5_v"] == pytest.approx(4.51)
    assert "bias6_v" not in results


def test_a_reading_short_of_a_generator_is_refused():
    with pytest.raises(trim.TrimError, match="unreadable"):
        trim.parse("reading 27 0 4.2 4.2 1.2 1.2", [27], trim.DESIGNS["lulad6"])


def test_an_unknown_design_is_refused():
    assert trim.main(["lulad4"]) == 2
