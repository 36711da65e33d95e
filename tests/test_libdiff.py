from pathlib import Path

import numpy as np
import pytest

from pewter_arcs.libdiff import DiffError, changes, report

TINY = Path(__file__).parent / "cases" / "tiny_flop.lib"


def edited(tmp_path, name, old, new):
    text = TINY.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def row_of(rows, pin, table):
    return next(row for row in rows if row["key"][1] == pin and row["key"][3] == table)


@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_change_in_either_position(tmp_path, order):
    values = '"13, 15, 19"'
    changed = '"13.5, 15, 19"' if order == "first" else '"13, 15, 18.2"'
    after = edited(tmp_path, "after.lib", values, changed)
    found = row_of(changes(TINY, after), "QN", "rise_transition")
    assert found["change"] == pytest.approx(0.5 if order == "first" else -0.8)
    assert found["before"] == pytest.approx(13 if order == "first" else 19)
    unchanged = row_of(changes(TINY, after), "QN", "fall_transition")
    assert unchanged["change"] == 0


def test_summary_names_the_worst_table_of_each_kind(tmp_path):
    after = edited(tmp_path, "after.lib", '"0.70, 0.74, 0.86"', '"0.70, 0.74, 0.89"')
    summary, lines = report(changes(TINY, after), "a", "b")
    energy = next(line for line in summary if line.startswith("| energy"))
    assert "+0.03 fJ" in energy and "CLK" in energy and "fall_power" in energy
    assert any("leakage" in line for line in summary)


def test_missing_table_or_garbled_file_fails(tmp_path):
    after = edited(tmp_path, "after.lib", '''        fall_transition (delay_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("9, 11, 15", "10, 12, 16", "12, 14, 18");
        }
''', "")
    with pytest.raises(DiffError, match="different tables"):
        changes(TINY, after)
    garbled = edited(tmp_path, "garbled.lib", "cell (FLOP) {", "cell (FLOP) {{")
    with pytest.raises(Exception):
        changes(TINY, garbled)
    with pytest.raises(Exception, match="missing"):
        changes(TINY, tmp_path / "none.lib")


def test_tables_with_unlike_points_are_compared_on_their_union(tmp_path):
    # the after table gained slew 30 and load 3, each value on the plane of the before table
    # plus 0.5 ps
    before = '''          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("10, 12, 16", "11, 13, 17", "13, 15, 19");'''
    after = '''          index_1 ("10, 20, 30, 40");
          index_2 ("1, 2, 3, 4");
          values ("10.5, 12.5, 14.5, 16.5", "11.5, 13.5, 15.5, 17.5", "12.5, 14.5, 16.5, 18.5", "13.5, 15.5, 17.5, 19.5");'''
    path = edited(tmp_path, "after.lib", before, after)
    found = row_of(changes(TINY, path), "QN", "rise_transition")
    assert found["change"] == pytest.approx(0.5)


def test_unlike_points_without_an_index_name_the_cell(tmp_path):
    from pewter_arcs.libdiff import on_union

    key = ("FLOP", "QN", "timing rising_edge from CLK, when 1", "cell_rise")
    with pytest.raises(DiffError, match="FLOP QN timing rising_edge"):
        on_union(key, (np.ones((1, 3)), [10.0, 20.0, 40.0], None),
                 (np.ones((1, 4)), None, None))


def test_common_tables_and_those_apart(tmp_path):
    after = edited(tmp_path, "after.lib", '''        fall_transition (delay_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("9, 11, 15", "10, 12, 16", "12, 14, 18");
        }
''', "")
    rows, (before_only, after_only) = changes(TINY, after, common=True)
    assert [key[3] for key in before_only] == ["fall_transition"] and after_only == []
    assert all(row["key"][3] != "fall_transition" for row in rows)
    rows, (before_only, after_only) = changes(after, TINY, common=True)
    assert before_only == [] and [key[3] for key in after_only] == ["fall_transition"]
