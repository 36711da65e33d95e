import csv

from pewter_arcs.characterise import Options
from pewter_arcs.flow import EVENT_COLUMNS, table_failures, write_events


def test_event_rows_carry_every_column_and_the_split_setting(tmp_path):
    path = tmp_path / "data" / "X_tt_events.csv"
    row = {"cell": "X", "kind": "arc", "E_total_fJ": 1.841734, "method_a_fJ": 0.6437341}
    write_events(path, "X", "tt", [row], Options(split_model=True))
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == EVENT_COLUMNS
    assert rows[0]["corner"] == "tt" and rows[0]["split_model"] == "true"
    assert rows[0]["E_total_fJ"] == "1.84173" and rows[0]["E_clock_fJ"] == ""


def test_a_table_with_a_missing_point_is_named():
    import numpy as np

    class Result:
        tables = {("QN", "CLK", "rising_edge"): {"values": {"cell_rise": np.array([[1.0, np.nan]]),
                                                             "cell_fall": np.array([[1.0, 2.0]])}}}

    assert table_failures(Result()) == ["QN/CLK/rising_edge cell_rise"]
