"""The committed sample's event data against its method A and method B libraries."""

import csv
from pathlib import Path

import pytest

from pewter_arcs import power
from pewter_arcs.eventcheck import EventCheckError, check, half_unit, read_rows, same

LIB = Path(__file__).resolve().parent.parent / "lib"
EVENTS = LIB / "pewter_asap7_R_tt_sample_events.csv"
LIBRARY_A = LIB / "pewter_asap7_R_tt_sample.lib"
LIBRARY_B = LIB / "pewter_asap7_R_tt_sample_split.lib"


@pytest.fixture(scope="module")
def libraries():
    return power.read_library(LIBRARY_A), power.read_library(LIBRARY_B)


def altered(tmp_path, column, change, kind="arc"):
    with open(EVENTS, newline="") as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
        names = reader.fieldnames
    target = next(row for row in rows if row["kind"] == kind)
    target[column] = change(target[column])
    path = tmp_path / "altered.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)
    return path


def test_every_row_is_an_entry_of_both_libraries(libraries):
    rows = read_rows(EVENTS)
    problems, checked = check(rows, *libraries)
    assert problems == []
    assert checked == len(rows) and {row["kind"] for row in rows} == {"arc", "clock", "hidden"}
    assert any(row["E_excess_fJ"] != 0 for row in rows if row["kind"] == "arc")


@pytest.mark.parametrize("column, kind", [("method_a_fJ", "arc"), ("method_b_fJ", "arc"),
                                          ("method_a_fJ", "clock"), ("E_total_fJ", "arc"),
                                          ("method_b_fJ", "hidden"),
                                          ("E_excess_fJ", "arc")])
def test_a_row_altered_by_a_hundredth_of_a_femtojoule_fails(tmp_path, libraries, column, kind):
    path = altered(tmp_path, column, lambda text: f"{float(text) + 0.01:.6g}", kind)
    problems, _ = check(read_rows(path), *libraries)
    assert problems


def test_libraries_in_the_wrong_order_or_a_garbled_file_fail(tmp_path, libraries):
    with pytest.raises(EventCheckError, match="method A and a method B"):
        check(read_rows(EVENTS), libraries[1], libraries[0])
    with pytest.raises(EventCheckError, match="garbled"):
        read_rows(altered(tmp_path, "method_a_fJ", lambda text: ""))
    with pytest.raises(EventCheckError, match="could not convert"):
        read_rows(altered(tmp_path, "E_total_fJ", lambda text: "1.2.3"))
    with pytest.raises(EventCheckError, match="missing"):
        read_rows(tmp_path / "none.csv")
    (tmp_path / "short.csv").write_text("cell,kind\nX,arc\n")
    with pytest.raises(EventCheckError, match="columns missing"):
        read_rows(tmp_path / "short.csv")


def test_a_row_off_the_grid_fails(tmp_path, libraries):
    path = altered(tmp_path, "slew_ps", lambda text: f"{float(text) * 1.1:g}")
    with pytest.raises(EventCheckError, match="not a point"):
        check(read_rows(path), *libraries)


def test_rounding_bound():
    assert half_unit(12.4991) == pytest.approx(5e-5)
    assert half_unit(0.682022) == pytest.approx(5e-7)
    assert same(0.682022, 12.4991 - 11.2896 - 0.52744, [12.4991, 11.2896, 0.52744])
    assert not same(0.682022, 12.4991 - 11.2896 - 0.52744 + 2e-4, [12.4991, 11.2896, 0.52744])
