import pytest

from lulad import datasheet


def test_worst_of_a_max_row_is_the_largest_in_either_order():
    row = {"name": "a", "max": 10, "unit": "V"}
    for measured in ([("tt", 4.0), ("ff", 9.0)], [("ff", 9.0), ("tt", 4.0)]):
        assert datasheet.worst(row, measured) == ("9 V", "ff")


def test_worst_of_a_min_row_is_the_smallest_in_either_order():
    row = {"name": "a", "min": 45, "unit": "deg"}
    for measured in ([("tt", 70.0), ("ss", 63.0)], [("ss", 63.0), ("tt", 70.0)]):
        assert datasheet.worst(row, measured) == ("63 deg", "ss")


def test_a_two_sided_row_gives_its_range():
    row = {"name": "a", "min": 4.2, "max": 4.8, "unit": "V"}
    assert datasheet.worst(row, [("ff", 4.52), ("ss", 4.47)]) == ("4.47 to 4.52 V", "ss, ff")


def test_a_row_with_no_value_is_not_measured():
    row = {"name": "gain", "figure": "drive.gain_db", "max": 1}
    text = datasheet.table([row], {})
    assert "not measured" in text


def test_pipes_are_escaped_and_the_source_named():
    row = {"name": "v", "figure": "drive.vgs_max_v", "max": 5.5, "unit": "V", "about": "largest |Vgs|"}
    text = datasheet.table([row], {"v": [("tt", 4.6)]})
    assert "\\|Vgs\\|" in text and "analog extracted" in text and "4.6 V" in text


def test_an_unknown_bench_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table([{"name": "x", "figure": "nokit.x", "max": 1}], {})


def test_values_refuse_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nstep_settle,tt,fast,ns,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(garbled)


def test_values_group_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nstep_settle,tt,516,ns,x\nstep_settle,ff,573,ns,x\n")
    assert datasheet.values(path) == {"step_settle": [("tt", 516.0), ("ff", 573.0)]}


def test_where_names_a_range_lowest_first():
    assert datasheet.where("ss_n40C_1v62, ff_105C_1v98", 3) == "ss_n40C_1v62 (lowest), ff_105C_1v98 (highest)"
    assert datasheet.where("tt_27C_1v80 sample 8, tt_27C_1v80 sample 2", 30) == \
        "30 dies at tt_27C_1v80, sample 8 (lowest), sample 2 (highest)"
    assert datasheet.where("tt_27C_1v80 sample 18", 30) == "30 dies at tt_27C_1v80, worst sample 18"
