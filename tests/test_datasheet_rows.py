import pytest

import datasheet_rows as rows

LOW = {"name": "bw", "figure": "ac.bw", "min": 5.0, "unit": "MHz"}
HIGH = {"name": "noise", "figure": "noise.in", "max": 150.0, "unit": "pA"}
BOTH = {"name": "echo", "figure": "echo.err", "min": -3.0, "max": 3.0, "unit": "dB"}


def test_worst_is_nearest_the_limit_in_both_orders():
    for measured in ([("tt", 8.5), ("ss_hot", 6.6)], [("ss_hot", 6.6), ("tt", 8.5)]):
        assert rows.worst(LOW, measured) == ("ss_hot", 6.6)
    for measured in ([("tt", 91.0), ("ss_hot", 107.5)], [("ss_hot", 107.5), ("tt", 91.0)]):
        assert rows.worst(HIGH, measured) == ("ss_hot", 107.5)
    for measured in ([("a", 1.2), ("b", -2.5)], [("b", -2.5), ("a", 1.2)]):
        assert rows.worst(BOTH, measured) == ("b", -2.5)


def test_a_missed_row_reads_no():
    text = rows.table([LOW], {"bw": [("tt", 8.5), ("ss_hot", 4.9)]})
    assert "| 4.9 MHz (ss_hot) | no |" in text


def test_row_without_limit_and_garbled_values_fail(tmp_path):
    with pytest.raises(rows.RowsError):
        rows.margin({"name": "x"}, 1.0)
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nbw,tt,eight,MHz,schematic\n")
    with pytest.raises(rows.RowsError):
        rows.read_values(str(path))
    with pytest.raises(rows.RowsError):
        rows.read_values(str(tmp_path / "none.csv"))
