import tomllib
from pathlib import Path

import pytest

from lulad import crossings, crossings6
from lulad.crossings import table_rows, variant

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \\|Vgs\\| of any device | at most 5.5 | 5.912 | V | tt_27C_1v62_rails_high | 5.912 | 5.912 | missed on the schematic |
| phase margin | at least 45 | 69.113 | deg | ff_105C_1v62 | 69.113 | 69.113 | met on the schematic |
"""


def test_rows_keep_escaped_pipes_and_their_order():
    rows = table_rows(TABLE)
    assert rows == [("largest |Vgs| of any device", "at most 5.5", "5.912", "V", "missed on the schematic"),
                    ("phase margin", "at least 45", "69.113", "deg", "met on the schematic")]


def test_garbled_or_empty_tables_give_no_rows():
    assert table_rows("") == []
    assert table_rows("| only | three | cells |\nnot a table\n") == []


DECK = """power_up: a deck
.include ../spice/lulad.spice
* trim code 16
rtrim0 trim0 0 1k
rtrim4 trim4 vdd 1k
.end
"""


def test_variant_changes_each_setting_once(tmp_path):
    source = tmp_path / "power_up.sp"
    source.write_text(DECK)
    text = variant("power_up_code17", source, "at trim code 17", [("trim code 16", "trim code 17"),
                                                                  ("rtrim0 trim0 0 1k", "rtrim0 trim0 vdd 1k")])
    lines = text.splitlines()
    assert lines[0] == f"power_up_code17: {source} at trim code 17, written by lulad.crossings"
    assert lines[1:] == [".include ../../spice/lulad.spice", "* trim code 17", "rtrim0 trim0 vdd 1k",
                         "rtrim4 trim4 vdd 1k", ".end"]


@pytest.mark.parametrize("old", ["rtrim1 trim1 0 1k", "1k"])
def test_variant_refuses_a_setting_missing_or_repeated(tmp_path, old):
    source = tmp_path / "power_up.sp"
    source.write_text(DECK)
    with pytest.raises(SystemExit, match="should appear once"):
        variant("broken", source, "changed", [(old, "x")])


def test_provenance_names_each_tree_by_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    (tmp_path / "loop.ff.tree").write_text("abc1234\n")
    (tmp_path / "loop.ss.tree").write_text("abc1234\n")
    (tmp_path / "drive.ss.tree").write_text("def5678 with uncommitted changes\n")
    results = [("loop", "ff", []), ("loop", "ss", []), ("drive", "ss", []), ("trim", "ss", [])]
    assert crossings.provenance(results) == ("Runs of loop from tree abc1234; drive from tree def5678 with "
                                             "uncommitted changes; trim from tree unknown. Every run was made")
    assert crossings.provenance(results[:2]) == "Made from tree abc1234"


def test_circuit_names_extracted_and_schematic_cells(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[library]\ncells = ["lulad_vtoi", "lulad_railgen", "lulad_seq"]\n'
                      '[[cell]]\nname = "lulad_seq"\nschematic = "seq.spice"\n'
                      '[[cell]]\nname = "lulad_vtoi"\nextracted = "vtoi.spice"\n')
    assert crossings.circuit(config) == ("with lulad_vtoi simulated from their extracted layouts, lulad_railgen "
                                         "from their schematics, and the sequencer from its synthesised netlist")


def test_lulad6_runs_name_corners_of_their_configuration():
    config = tomllib.loads(Path(crossings6.CONFIG).read_text())
    corners = {corner["name"] for corner in config["corner"]}
    assert set(crossings6.CROSSINGS) == corners
    assert {corner for _, corner in crossings6.RUNS} <= corners
    assert len(set(crossings6.RUNS)) == len(crossings6.RUNS)
