from lulad.crossings import table_rows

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
